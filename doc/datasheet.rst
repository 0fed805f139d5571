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

The amplitude loop holds the electrode current by moving the tail current
of slice A1, and with it gmA, around the value that cancels R. A gain-1 copy
of the output current (the sense leg) is rectified in full wave by a class-B
stage held at VMID, filtered by MOS capacitors on the rectifier's diodes and
compared with 0.2 IREF. The loop is of I-P form.

* The integrator compares one tenth of the rectified current with 20 nA on
  eight MOS capacitors, and a long NMOS turns its voltage into the integral
  share of the A1 tail, clamped at 1.25 uA.
* The proportional path subtracts the rectified current from a startup boost
  of about 0.17 uA that comes from the bias, not from IREF. A step of IREF
  therefore reaches only the integrator, and the reference step response
  does not overshoot through the PI zero.
* While kick is asserted the integrator is preset through a replica of its
  V-to-I device, fed with 3.6 uA from IREF, so the preset does not fall with
  the bias current at the slow corner.
* The kick releases both integrating nodes from VMID and puts a charge step
  of about 0.3 pF times VDDA on z+ through 50 kohm, so the oscillation starts
  near its final swing.
* amp_ok is high while the filtered rectified current lies between 0.9 and
  1.1 of the reference. It has no hysteresis yet.

The rectifier sees the DC offset of the sense leg as well as the sine, so an
offset comparable with the 0.2 uA reference would stop the loop from
starting. The PMOS tails of stage A are therefore copied through a replica of
the PMOS pair, so that the reference device works at the tail's own drain
voltage.

LOOPTABLE

5 Output current
================

OUTPUT

6 Trim
======

TRIM

7 Power-down and wake-up
========================

The sequencer runs from CLK on VDDD. RST_N low, or EN low, asserts pd and
kick at once, without a clock edge, so power-down takes effect even when the
controller stops CLK in the same cycle as it lowers EN. When EN rises the
sequencer releases pd on the next clock, counts 32 clocks while the bias
starts, then releases kick. READY rises once amp_ok has been high for 64
consecutive clocks, and any drop of amp_ok restarts the count. FAULT rises
if READY has not risen 1000 clocks after the kick; the oscillator keeps
running. pd and kick reach VDDA through level shifters that hold both
asserted while VDDD is absent.

WAKETABLE

8 Area
======

No layout has been drawn yet. The devices alone take AREA_DEV mm2, of which
the capacitors (C1, C2, the loop's MOS capacitors and the window
capacitors) take AREA_CAP mm2. The figure is the sum of gate, capacitor and
resistor areas over the built netlists (doc/device_area.py, run after
``make all``), so it is a floor for the macro's area, which will include
spacing, wells and routing.

9 Verification status
=====================

STATUS
