========================================
quadsrc datasheet
========================================

1 Description
=============

quadsrc is a 100 kHz quadrature sine source for bioimpedance measurement
on SKY130. It drives a sine current of 10 uA peak into a pair of skin
electrodes and gives the controller's synchronous demodulator two buffered
voltages, VOUT_I in phase with the electrode current and VOUT_Q lagging it
by 90 degrees.

The oscillator is the single-VDGA dual-mode quadrature oscillator of
"Single VDGA-Based Mixed-Mode Universal Filter and Dual-Mode Quadrature
Oscillator" (Sensors, 2022, section 4). Its VDGA is built from three
Arbel-Goldminz transconductors A, B and C, each a source-coupled NMOS pair
and a source-coupled PMOS pair with crossed drains. C1 on z+ and R with C2
on x are the only passives. The frequency is

    f = sqrt(gmA gmB / (C1 C2)) / (2 pi)

with gmA held by the amplitude loop at the value that cancels R and every
other loss. gmB comes from a constant-gm loop whose resistor is the 6-bit
trim DAC, so f follows 1/(R C) and the trim code. The electrode current is
stage B's own output current, copied by a cascoded push-pull mirror with a
gain of 32.

All figures in this datasheet come from ngspice simulations of the
schematic (no layout has been drawn yet). Each names the `signoff` run or
make target that produced it.

2 Pins
======

The macro has the following pins.

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - pin
     - direction
     - function
   * - VDDA
     - supply
     - analog supply, 1.62 to 1.98 V
   * - VDDD
     - supply
     - sequencer supply, 1.62 to 1.98 V, independent of VDDA
   * - VSS
     - ground
     - common ground
   * - VMID
     - input
     - mid-supply return, VDDA/2
   * - IREF
     - input
     - 1 uA bias reference sourced into the pin, shunted to VSS in power-down
   * - CLK
     - input
     - 1 MHz clock on VDDD
   * - RST_N
     - input
     - asynchronous sequencer reset, active low
   * - EN
     - input
     - enable, low is power-down (asserted at once, released on CLK)
   * - TRIM[5:0]
     - input
     - frequency code, static while enabled, default 43
   * - IOUT
     - output
     - sine current into the electrode load
   * - VOUT_I
     - output
     - buffered v(z+), about 25 mV peak around VMID, load 1 pF
   * - VOUT_Q
     - output
     - buffered v(x), lags VOUT_I by 90 degrees, load 1 pF
   * - READY
     - output
     - amplitude settled
   * - FAULT
     - output
     - amplitude not settled within 1000 clocks of the kick

3 Electrical characteristics
============================

RESULTS

4 Amplitude loop
================

LOOP

5 Output current
================

OUTPUT

6 Trim
======

TRIM

7 Power-down and wake-up
========================

WAKE

8 Area
======

AREA

9 Verification status
=====================

STATUS
