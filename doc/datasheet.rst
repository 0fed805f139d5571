========================================
quadsrc datasheet
========================================

1 Description
=============

quadsrc is a 100 kHz quadrature sine source for bioimpedance measurement on
SKY130. It drives a sine current of about 9 uA peak (8 to 12 uA over
corners and mismatch) into a pair of skin electrodes and gives the
controller's synchronous demodulator two buffered voltages, VOUT_I in phase
with the electrode current and VOUT_Q lagging it by 90 degrees.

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

The oscillator returns to a quiet node, VQ, and not to VMID. The electrode
current returns through VMID's source resistance, and the voltage that it
leaves there moved the frequency by 4% between a stiff VMID and one of
100 ohm (commit 7b230e6, gm_a extracted, "quadsrc design review", section
6). A leaf of its own, vref, copies VMID onto VQ through three RC sections
(about 66 dB at 100 kHz at tt, section 6) and a buffer. C1 and C2 return to
VSS, and VQ takes R, the kick switches, the reference inputs of stages A,
B and C, the amplitude loop's references and the voltage buffers'
reference. Only the mirror's load current and the electrode's return use
the VMID pin, which may come from a source of 0 to 1 kohm.

A Verilog-A model of the analog part (section 10) takes its parameters
from block benches at each corner. It gives the trim its frequency-against-
code curve, runs the sequencer's bench, and carries the records that are
too long for the transistors.

All figures in this datasheet come from ngspice simulations, except the
sequencer's timing and layout figures, which come from OpenROAD.
Transconductor A (gm_a) is drawn and every whole-circuit run uses its
extracted netlist, while the other blocks are simulated from their
schematics. Each figure names the `signoff` run or make target that
produced it, and says whether it comes from the model.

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
     - mid-supply return, VDDA/2, from a source of 0 to 1 kohm (section 6)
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
     - buffered v(z+), about 25 mV peak around VQ (VMID's DC), load 1 pF
   * - VOUT_Q
     - output
     - buffered v(x), lags VOUT_I by 90 degrees, load 1 pF
   * - READY
     - output
     - amplitude settled
   * - FAULT
     - output
     - amplitude not settled within 1000 clocks of the kick

3 Operating conditions
======================

The macro is specified over the following conditions, which are also the
conditions of every testbench.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - quantity
     - condition
   * - VDDA
     - 1.62 to 1.98 V
   * - VDDD
     - 1.62 to 1.98 V, independent of VDDA, and may be absent
   * - temperature
     - -20 to 85 C
   * - VMID
     - VDDA/2 from a source of 0 to 1 kohm (bench: 100 ohm)
   * - IREF
     - 1 uA sourced into the pin (bench: 10 Mohm in parallel with 1 pF)
   * - CLK
     - 1 MHz, VDDD levels, 5 ns edges, through 50 ohm
   * - electrode load on IOUT
     - 1 kohm in series with 47 nF, shunted by 100 kohm to VMID
   * - VOUT_I and VOUT_Q loads
     - 1 pF each
   * - TRIM[5:0]
     - static while EN is high

The three corners of verification are tt (27 C, 1.8 V), slow (ss, -20 C,
1.62 V, resistors and capacitors high) and fast (ff, 85 C, 1.98 V,
resistors and capacitors low). Rows with their own supply and temperature
points run them at each corner.

The macro holds its current over the whole square of supply and
temperature, not only at the corners. The table below gives, at each
point of the square and each corner, the settled IOUT peak (uA), the
output current's THD (%) and READY after the power-down release (us),
from one merged wake-up and tone run per point at the code trimmed at
27 C and 1.8 V (drift bench on commit a49f5bb, gm_a extracted, the other
blocks schematic). The last column gives the largest |IOUT| over the
wake-up at tt, slow and fast (uA), against the 12 uA rating.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - point
     - tt
     - slow
     - fast
     - wake-up peak
   * - -20 C, 1.62 V
     - 9.14 / 0.38 / 252
     - 9.18 / 0.56 / 261
     - 9.05 / 0.80 / 266
     - 9.20 / 9.21 / 9.07
   * - -20 C, 1.98 V
     - 9.22 / 0.92 / 173
     - 9.26 / 0.67 / 130
     - 9.16 / 1.77 / 234
     - 9.32 / 11.74 / 9.21
   * - 85 C, 1.62 V
     - 9.17 / 0.42 / 302
     - 9.22 / 0.36 / 284
     - 8.90 / 0.83 / 278
     - 9.20 / 9.28 / 9.76
   * - 85 C, 1.98 V
     - 9.39 / 0.73 / 270
     - 9.44 / 0.49 / 201
     - 9.18 / 1.46 / 271
     - 9.46 / 11.39 / 9.15

A step of VDDA moves the amplitude until the loop has corrected the
transconductors' gm. For a step of +30 mV with 1 us edges, held 80 us and
returned, the IOUT envelope moves at most 2.23% from its settled level at
tt, 11.3% at slow and 4.15% at fast (tone bench on commit a49f5bb). At
slow the envelope stays between 8.3 and 10.4 uA through the step and its
return, inside the 8 to 12 uA of the output rows. The specification asks
for 3%, so the slow and fast corners miss it (section 12).

4 Electrical characteristics
============================

The table below gives every row of the specification, the project's own
rows and the drawn gm_a's row, with the worst value at each corner over the
row's supply and temperature points and over the eight fixed-seed mismatch
samples at tt. The netlist column says how each row was simulated: with
gm_a extracted (every whole-circuit bench), on the schematic alone (the
block benches), on the model against the transistors, on the RTL and the
model, or on the routed layout of the sequencer. The values come from the
CI run of commit 1aebffc (.ci/run on a clean clone with an empty HOME,
2026-12-25), written by doc/results_table.py with --rst. Every row is met
except line_step, the amplitude's response to a 30 mV step of VDDA, which
is missed at slow and fast (section 3) and stands in signoff/pending.
signoff/pending also holds the second stage's rows, cells and faults that
are not built yet, and the trim room at one crossing (section 13).

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
     - unit
     - netlist
     - tt
     - slow
     - fast
     - mismatch (8)

   * - freq_trimmed
     - trim.freq_err_pct
     - at most 1.5
     - %
     - gm_a extracted
     - 0.2628
     - 0.297
     - 0.4232
     -

   * - freq_drift
     - drift.freq_err_pct
     - at most 10
     - %
     - gm_a extracted
     - 2.207
     - 4.224
     - 1.904
     -

   * - phase
     - tone.phase_deg
     - 86 to 94
     - deg
     - gm_a extracted
     - 89.28
     - 88.86
     - 89.71
     -

   * - thd
     - tone.thd_pct
     - at most 3
     - %
     - gm_a extracted
     - 0.6994
     - 0.7255
     - 0.6282
     -

   * - iout_peak
     - tone.iout_peak_ua
     - 8 to 12
     - uA
     - gm_a extracted
     - 9.2
     - 9.113
     - 9.191
     -

   * - settle
     - wake.settle_us
     - at most 400
     - us
     - gm_a extracted
     - 104.4
     - 87.51
     - 156
     -

   * - ipd
     - powerdown.ipd_na
     - at most 100
     - nA
     - gm_a extracted
     -
     -
     - 27.89
     -

   * - iactive
     - tone.iactive_ua
     - at most 200
     - uA
     - gm_a extracted
     - 67.97
     -
     -
     -

   * - iout_peak_mismatch
     - tone.iout_peak_ua
     - 8 to 12
     - uA
     - gm_a extracted
     -
     -
     -
     - 8.766

   * - phase_mismatch
     - tone.phase_deg
     - 86 to 94
     - deg
     - gm_a extracted
     -
     -
     -
     - 89.23

   * - thd_mismatch
     - tone.thd_pct
     - at most 3
     - %
     - gm_a extracted
     -
     -
     -
     - 2.268

   * - settle_mismatch
     - wake.settle_us
     - at most 400
     - us
     - gm_a extracted
     -
     -
     -
     - 151.5

   * - agc_overshoot_mismatch
     - agcstep.overshoot_pct
     - at most 25
     - %
     - gm_a extracted
     -
     -
     -
     - 0.0841

   * - bias_start_mismatch
     - biasstart.start_us
     - at most 50
     - us
     - schematic
     -
     -
     -
     - 4.455

   * - oscillates_tt
     - osc.freq_khz
     - 60 to 150
     - kHz
     - gm_a extracted
     - 95.82
     -
     -
     -

   * - oscillates
     - osc.freq_khz
     - 60 to 150
     - kHz
     - gm_a extracted
     - 95.82
     - 79.98
     - 121.8
     -

   * - agc_overshoot
     - agcstep.overshoot_pct
     - at most 25
     - %
     - gm_a extracted
     - 0.0207
     - 0.1173
     - 0.0718
     -

   * - buffer_margin
     - buffer.pm_deg
     - at least 60
     - deg
     - schematic
     - 83.36
     - 83.56
     - 83.27
     -

   * - bias_start
     - biasstart.start_us
     - at most 50
     - us
     - schematic
     - 3.592
     - 3.501
     - 3.66
     -

   * - model_freq
     - model.freq_err_pct
     - at most 2
     - %
     - model, against gm_a extracted
     - 0.0578
     - 0.2579
     - 0.4785
     -

   * - sequencer_bench
     - seqbench.failures
     - at most 0
     -
     - RTL, and the model
     - 0
     -
     -
     -

   * - sequencer_reset
     - seqbench.reset_unknowns
     - at most 0
     -
     - RTL, and the model
     - 0
     -
     -
     -

   * - sequencer_slack
     - seqflow.slack_ns
     - at least 0
     - ns
     - routed layout
     - 0.258
     -
     -
     -

   * - sequencer_violations
     - seqflow.violations
     - at most 0
     -
     - routed layout
     - 0
     -
     -
     -

   * - thd_stretch (stretch)
     - tone.thd_pct
     - at most 1
     - %
     - gm_a extracted
     - 0.6994
     - 0.7255
     - 0.6282
     -

   * - freq_drift_temp_stretch (stretch)
     - drift.freq_err_pct
     - at most 5
     - %
     - gm_a extracted
     - 1.648
     - 1.781
     - 1.014
     -

   * - load_settled
     - tone.load_drift_mv
     - at most 5
     - mV
     - gm_a extracted
     - 0.06054
     - 0.01775
     - 0.01653
     -

   * - load_precharge
     - tone.load_error_abs_mv
     - at most 5
     - mV
     - gm_a extracted
     - 0.05366
     - 0.2002
     - 0.3302
     -

   * - ready_steady
     - wake.ready_falls
     - at most 0
     -
     - gm_a extracted
     - 0
     - 0
     - 0
     -

   * - ready_steady_creep
     - wakeslow.ready_falls
     - at most 0
     -
     - gm_a extracted
     - 0
     - 0
     - 0
     -

   * - iout_release
     - wake.iout_release_peak_ua
     - at most 12
     - uA
     - gm_a extracted
     - 3.828
     - 6.225
     - 2.395
     -

   * - iout_entry
     - powerdown.iout_entry_peak_ua
     - at most 12
     - uA
     - gm_a extracted
     - 3.978
     - 2.857
     - 10.55
     -

   * - vmid_source
     - vmid.freq_shift_pct
     - at most 0.3
     - %
     - gm_a extracted
     - 0.02168
     - 0.007498
     - 0.02422
     -

   * - iout_wake
     - wake.iout_wake_peak_ua
     - at most 12
     - uA
     - gm_a extracted
     - 9.197
     - 9.182
     - 9.265
     -

   * - iout_wake_mismatch
     - wake.iout_wake_peak_ua
     - at most 12
     - uA
     - gm_a extracted
     -
     -
     -
     - 11.3

   * - ready_time
     - wake.ready_us
     - at most 400
     - us
     - gm_a extracted
     - 250
     - 216
     - 278
     -

   * - ready_time_mismatch
     - wake.ready_us
     - at most 400
     - us
     - gm_a extracted
     -
     -
     -
     - 273

   * - settle_restart
     - wake.settle_restart_us
     - at most 400
     - us
     - gm_a extracted
     - 104.4
     - 87.52
     - 156
     -

   * - gmb_tail_margin
     - trimdac.tail_margin_mv
     - at least 0
     - mV
     - schematic
     - 238.5
     - 51.22
     - 331.2
     -

   * - vref_margin
     - vref.pm_deg
     - at least 60
     - deg
     - schematic
     - 71.95
     - 71.78
     - 65.84
     -

   * - trim_room
     - trim.trim_room_pct
     - at least 3
     - %
     - gm_a extracted
     - 35.62
     - 10.18
     - 21.72
     -

   * - bias_supply
     - biasstart.bias_supply_pct
     - at most 2
     - %
     - schematic
     - 0.7671
     - 0.8533
     - 0.705
     -

   * - iout_points
     - drift.iout_peak_ua
     - 8 to 12
     - uA
     - gm_a extracted
     - 9.14
     - 9.181
     - 8.901
     -

   * - thd_points
     - drift.thd_pct
     - at most 3
     - %
     - gm_a extracted
     - 0.9166
     - 0.669
     - 1.766
     -

   * - iout_wake_points
     - drift.iout_wake_peak_ua
     - at most 12
     - uA
     - gm_a extracted
     - 9.457
     - 11.74
     - 9.763
     -

   * - ready_points
     - drift.ready_us
     - at most 400
     - us
     - gm_a extracted
     - 302
     - 284
     - 278
     -

   * - line_step
     - tone.line_step_pct
     - at most 3
     - %
     - gm_a extracted
     - 2.234
     - 11.26
     - 4.152
     -

   * - a0_share
     - gmrange.a0_r
     - at most 0.9
     -
     - gm_a extracted
     - 0.6849
     - 0.7023
     - 0.6648
     -

   * - a0_share_mismatch
     - gmrange.a0_r
     - at most 0.9
     -
     - gm_a extracted
     -
     -
     -
     - 0.7421

   * - gm_range
     - gmrange.range_r
     - at least 1.3
     -
     - gm_a extracted
     - 1.42
     - 1.348
     - 1.403
     -

   * - gma_excess_phase
     - gma.excess_phase_deg
     - -1 to 1
     - deg
     - gm_a extracted
     - 0.2771
     - 0.3366
     - 0.2886
     -

5 Amplitude loop
================

The amplitude loop holds the electrode current by moving the tail current
of slice A1, and with it gmA, around the value that cancels R. A gain-1 copy
of the output current (the sense leg) is rectified in full wave by a class-B
stage held at VQ, filtered by MIM capacitors to VSS on the rectifier's
diodes, so that a step of VDDA does not reach them, and compared with
0.2 IREF. The loop is of I-P form.

* The integrator compares four tenths of the rectified current with 92 nA
  on sixteen MOS capacitors, and a long NMOS turns its voltage into the
  integral share of the A1 tail, clamped at 1.5 uA, so that gmA reaches
1.35/R at the weakest point of the square. The reference and
  the sinks are four units each, for matching against the window.
* The proportional path subtracts twice the rectified current from a
  startup boost of about 0.17 uA that comes from the bias, not from IREF.
  A step of IREF therefore reaches only the integrator, and the reference
  step response does not overshoot through the PI zero.
* While kick is asserted the integrator is preset through replicas of its
  V-to-I device, fed with 8.5 uA from IREF less thirteen quarter units of
the bias (3.25 uA). The
  loop's settled integral current falls from the slow to the fast corner
  as the bias rises, and the preset follows it, set 15% of the
  proportional sink low, so that the amplitude starts a little below its
  level and the integrator brings it up. A preset at the settled level
  overshot in mismatch samples, because stage A0's mismatch moves the
  settled integral current.
* While kicked, 0.25 uA into each rectifier diode holds the ripple poles a
  little above their settled level, so the proportional sink acts from the
  first period after the release. The DC servo is held at VQ and the
  window's filters are pulled low. Power-down asserts kick as well, so a
  restart after a short power-down starts from the same states as a cold
  start.
* The kick releases both integrating nodes from VQ and puts a charge step
  of about 0.17 pF times VDDA on z+ through 50 kohm, below the final swing
  at every corner.
* amp_ok rises when the filtered rectified current comes within 0.9 to 1.1
  of the reference, and falls only when it leaves 0.85 to 1.15. The 5% steps
  are switched in by amp_ok itself, so the slow creep of the amplitude while
  the DC servo settles does not toggle amp_ok near an edge.

Stage A0, whose tail comes from the bias, gives 0.63 to 0.70 of 1/R on
its own at the corners over the square and 27 C, and at most 0.74 over the
mismatch samples (gmrange bench on commit a49f5bb, worst point slow, 85 C,
1.98 V, and tt, -20 C, 1.98 V in sample 1), so the loop holds gmA from
below everywhere. With the integrator at its clamp, stages A0 and A1 reach
1.35/R at slow, -20 C, 1.62 V, the weakest point. Every current ratio of
the loop is a count of equal single-finger units, except the rectifier's
diodes and their copies, which are multi-finger against multi-finger of
the same finger width.

The rectifier sees the DC offset of the sense leg as well as the sine, so an
offset comparable with the 0.2 uA reference would stop the loop from
starting. The PMOS tails of stage A are therefore copied through a replica of
the PMOS pair, so that the reference device works at the tail's own drain
voltage.

The loop's figures at the three corners are as follows, from the CI run of
commit 3239504, with gm_a extracted and every other block on its
schematic (the tt column with eight mismatch samples where the rows ask
for them).

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - overshoot after a 10% IREF step (%)
     - 0.096
     - 2.52
     - 0.446
   * - overshoot over the mismatch samples (%)
     - 0.044 to 0.661
     -
     -
   * - amplitude change for the 10% step (%)
     - 10.3
     - 10.2
     - 11.0
   * - settling within 10% after power-down release (us)
     - 72.9
     - 77.8
     - 88.8
   * - READY after power-down release (us)
     - 182
     - 181
     - 228
   * - READY falling edges after its first rise (wake and wakeslow)
     - 0
     - 0
     - 0
   * - buffer unity-gain frequency (MHz)
     - 6.70
     - 7.30
     - 6.01
   * - buffer phase margin (deg)
     - 83.4
     - 83.5
     - 83.3

6 Output current
================

The electrode current is stage B's output current copied by the push-pull
mirror with a gain of 32. The mirror's units are L=2, so that the single
sense unit matches the 32 output units. The figures below come from the
tone bench at the default code (43), untrimmed, in the CI run of commit
3239504, with gm_a extracted and every other block on its schematic. The
output DC offset current is the mean of IOUT over whole periods, with the
DC servo of the amplitude loop working. The gmA ripple is the ripple of
the summed A0 and A1 tail references. The voltage outputs are taken
against VMID.

The output figures at the three corners are as follows.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - frequency, untrimmed (kHz)
     - 95.97
     - 77.16
     - 123.81
   * - IOUT peak (uA)
     - 9.23
     - 8.97
     - 9.37
   * - THD (%)
     - 0.733
     - 1.13
     - 0.705
   * - phase, VOUT_Q behind VOUT_I (deg)
     - 89.27
     - 87.98
     - 89.75
   * - phase of IOUT against VOUT_I (deg)
     - 5.40
     - 5.07
     - 5.85
   * - output DC offset current (uA)
     - 0.046
     - -0.049
     - 0.126
   * - gmA ripple (%)
     - 1.93
     - 4.20
     - 2.19
   * - VOUT_I peak, DC offset (mV)
     - 26.1, 5.84
     - 30.1, -0.34
     - 22.5, 10.5
   * - VOUT_Q peak, DC offset (mV)
     - 23.4, 2.84
     - 24.6, 0.42
     - 21.0, 4.87
   * - VDDA current, oscillating (uA)
     - 71.7
     - 55.4
     - 103.1
   * - electrode precharge error (mV)
     - 0.065
     - -0.553
     - 0.286
   * - electrode DC drift over the measurement (mV)
     - 0.063
     - 0.0043
     - 0.0023

The eight fixed-seed mismatch samples at tt give the following ranges.

.. list-table::
   :header-rows: 1

   * - figure
     - lowest
     - highest
   * - IOUT peak (uA)
     - 8.74
     - 9.61
   * - phase, VOUT_Q behind VOUT_I (deg)
     - 89.03
     - 89.47
   * - THD (%)
     - 0.318
     - 2.04
   * - output DC offset current (uA)
     - -1.17
     - 1.49
   * - VOUT_I DC offset (mV)
     - -2.23
     - 11.53
   * - VOUT_Q DC offset (mV)
     - 2.25
     - 8.70
   * - electrode precharge error (mV)
     - -15.05
     - 0.52

The voltage outputs carry DC offsets of several millivolts against VMID.
About 1.5 mV of each is the buffers' systematic offset, and the rest at
VOUT_I is the DC that the amplitude loop's servo sets at z+ to null the
output mirror's offset. A demodulator must therefore take both outputs
through a DC block or a multiplier. A comparator that squares them would
see their crossings move by up to 25 degrees. The phase figure
is taken from the fundamentals, so the offsets do not enter it.

VMID may come from a source of 0 to 1 kohm. The electrode current returns
through it and leaves up to 10 mV on VMID at 1 kohm, in phase with the
electrode current. The oscillator does not see it: C1 and C2 return to
VSS, and VQ, which takes everything else that returned to VMID, is VMID
through about 66 dB of filter at 100 kHz. The vmid bench counts the
frequency with the clock stopped after the kick, from a VMID source of
0 ohm and of 1 kohm, and row vmid_source holds the shift within 0.3%
(section 12). The voltage outputs carry that VMID voltage against VMID, so
a demodulator on a VMID of high source resistance should take them
against VSS, or against a VMID of its own.

The vmid and vref benches give the following, from the CI run of commit
3239504 (vmid with gm_a extracted and the rest schematic, vref on its
schematic alone).

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - frequency, VMID from 0 ohm, from 1 kohm (kHz)
     - 95.966, 95.987
     - 77.166, 77.175
     - 123.86, 123.89
   * - frequency shift, row vmid_source (%, limit 0.3)
     - 0.021
     - 0.012
     - 0.025
   * - phase shift, VOUT_Q behind VOUT_I (deg)
     - 0.002
     - 0.010
     - 0.026
   * - vref attenuation from VMID at 100 kHz, 50 kHz (dB)
     - 65.7, 48.6
     - 67.2, 50.1
     - 63.5, 46.6
   * - vref output impedance at 100 kHz (ohm)
     - 122
     - 115
     - 133
   * - vref offset, VQ against VMID (mV)
     - 0.23
     - 0.19
     - 0.32
   * - vref buffer phase margin, row vref_margin (deg)
     - 72.0
     - 71.8
     - 65.8
   * - vref supply current (uA)
     - 9.47
     - 9.27
     - 9.63

The precharge error of the mismatch samples is larger than at the corners
because their output DC offset reaches 1.5 uA, which sets the electrode's
DC (up to 148 mV across the 100 kohm shunt), and the DC servo is still
moving it while the bench takes the mean that the precharge holds. The drift over the
measurement stays below 0.74 mV in every sample.

The make target ``sweep-thd`` runs the tone bench at codes 0 and 63 at the
slow and fast corners (``make sweep-thd`` on commit 3239504, gm_a
extracted, the other blocks schematic). Code 0 gives 4.63% THD at 49.6 kHz
at the slow corner and 3.08% at 86.2 kHz at the fast corner, above the 3%
limit, because stage B's swing is largest there (68 and 46 mV peak at
VOUT_I). Code 63 gives 0.53% at 109.9 kHz and 0.22% at 169.5 kHz. IOUT
stays between 8.79 and 9.37 uA peak at the four points. The code sweep of
section 7 reaches 100 kHz near code 58 at the slow corner and code 21 at
the fast one, so code 0 lies far from the codes that the trim needs. The
trim bench of the CI run of the same commit picked codes 46, 59 and 22 at
tt, slow and fast (section 7).

7 Trim
======

The trim DAC is the resistor of stage B's constant-gm loop: 25 fixed
res_high_po units in series with binary segments of 1 to 32 units, shorted
by switches, so R_trim = 25 + 63 - code units and the frequency rises with
code. The default code is 43. By the DAC's own law, f proportional to
R_trim^-1/2, the range is 0.715 to 1.342 of f(43), with steps of 0.56% at
code 0 and 1.0% at code 63.

The trim bench takes its curve from the model (section 10) at the same
corner, at 27 C and 1.8 V. It runs the block benches, writes the model's
parameters for all 64 codes into its run folder, and runs the model alone
at every code in one simulation, each copy in its own fixture, counting
eight periods from 400 us of an 800 us run. The model carries stage B's
large-signal range at each code and VQ's filter and buffer, so the curve
holds the terms that bend the frequency away from the DAC's law. The curve is
written in the trim script's curve format (code,freq_hz) and read by the
script itself, which rejects a curve that does not rise with code.

A transistor run at the default code, at 27 C and 1.8 V, is the tester's
reading. The trim script scales the curve to it and picks the code, and a
second transistor run reads the picked code, as a tester would to confirm
it. Where the script, given both readings, fits the curve's slope as well
and moves the pick to a neighbour, the part is trimmed again and read once
more. Every run uses the osc bench's count, 8 periods from 250 us on a run
of 410 us, after the amplitude has settled (within 10% by 155 us at most
in the wake bench's corners and samples). In these transistor runs CLK
stops after 60 pulses, once the kick is released, because its edges took
half of the CPU time and READY is not read. The count at tt was the same
to five digits with the clock running. A part whose reading lies beyond
the trim's reach is rejected by the script, and the bench then trims it to
the nearer end code, so that the row is judged on the frequency that the
best code gives. The drift bench picks from the reading alone at 27 C and
1.8 V, then keeps that code and runs at -20 and 85 C with VDDA at 1.62 and
1.98 V.

The trim bench gives the following, with gm_a extracted and the rest on
the schematic, from the CI run of commit 3239504. The model's frequency at
code 43 is the curve's own value before the reading scales it. The half
step is half of f(code+1)/f(code) - 1 on the curve at the final code, the
best that a pick can be sure of. At every corner the reading at the first
pick confirmed it, so no second pick was made.

.. list-table::
   :header-rows: 1

   * - figure, 27 C, 1.8 V
     - tt
     - slow
     - fast
   * - model at code 43 (kHz)
     - 95.83
     - 76.64
     - 123.88
   * - reading at code 43 (kHz)
     - 95.97
     - 76.96
     - 123.72
   * - pick, its predicted error (%)
     - 46, -0.133
     - 59, -0.286
     - 22, -0.399
   * - error from 100 kHz read at the pick (%)
     - -0.204
     - -0.632
     - 0.076
   * - half of the local code step (%)
     - 0.69
     - 1.07
     - 0.44
   * - trim room left (%)
     - 34.8
     - 8.9
     - 19.1

The drift bench, in the same CI run, gives a worst error over supply and
temperature of 3.05, 5.33 and 2.51% at tt, slow and fast (limit 10%), and
1.12, 2.01 and 0.15% over temperature at 1.8 V (stretch limit 5%). The
worst point at tt and slow is -20 C and 1.98 V (96.95 and 94.67 kHz),
while -20 C and 1.62 V reads 98.05 and 100.66 kHz. At -20 C and 1.98 V
the amplitude loop has lost control (section 5), and the frequency falls
with the compression of the larger swing.

The code sweep (``make sweep-trim`` on commit 3239504, osc bench at each
corner's own temperature and supply, gm_a extracted, the other blocks
schematic) shows the frequency rising faster with code than the DAC's law.
A fit over the counted codes gives about R_trim^-0.62 at the slow corner,
R_trim^-0.58 at tt and R_trim^-0.54 at the fast corner. The table gives
the measured frequency against the law scaled at code 43.

.. list-table::
   :header-rows: 1

   * - code
     - slow, measured (kHz)
     - slow, law (kHz)
     - fast, measured (kHz)
     - fast, law (kHz)
   * - 0
     - no count
     - 55.18
     - 86.17
     - 88.57
   * - 8
     - 53.12
     - 57.88
     - 90.92
     - 92.90
   * - 16
     - 57.14
     - 61.01
     - 96.36
     - 97.92
   * - 24
     - 61.79
     - 64.71
     - 102.71
     - 103.86
   * - 32
     - 67.35
     - 69.17
     - 110.34
     - 111.03
   * - 43
     - 77.17
     - 77.17
     - 123.86
     - 123.86
   * - 48
     - 82.97
     - 81.85
     - 131.87
     - 131.38
   * - 56
     - 94.94
     - 91.51
     - 148.46
     - 146.88
   * - 63
     - 109.92
     - 103.53
     - 169.51
     - 166.18

Code 0 at the slow corner gave no count, because eight of its periods
after the first crossing past 250 us do not fit in the osc bench's run of
410 us, which in that run needed at least 50.4 kHz. The tone bench counts
it at 49.6 kHz (section 6). The law's pick for 100 kHz would land about 6%
high at the slow corner and 1.3% low at the fast one, which is why the trim
bench takes its curve from the model. Section 10 gives the model's curve
against the transistors at every corner.

8 Power-down and wake-up
========================

The sequencer runs from CLK on VDDD. RST_N low, or EN low, asserts pd and
kick at once, without a clock edge, so power-down takes effect even when the
controller stops CLK in the same cycle as it lowers EN. When EN rises the
sequencer releases pd on the third clock edge, since EN's release passes a
two-flop synchroniser, counts 32 clocks while the bias starts, then releases
kick. READY rises once amp_ok has been high for 64 consecutive clocks, and
any drop of amp_ok restarts the count. FAULT rises
if READY has not risen 1000 clocks after the kick; the oscillator keeps
running. pd and kick reach VDDA through level shifters that hold both
asserted while VDDD is absent.

In power-down both gate lines of the output mirror are held at their off
rails. At release the mirror's cascode biases come up within about 1 us,
while the bias feeds stage C's tail reference through four res_high_po
units and about 7 pF of MOS capacitors, so its tail rises over about 15
us. Both halves of the mirror then follow the same tail current, and IOUT
carries only the scaled offset of stage C while they start. At power-down
entry the same gate holds switch both halves off together.

The wake-up at tt is shown below, from ``make main`` on commit 3239504
(gm_a extracted, the other blocks schematic). EN rises at 2 us, pd falls
on the third clock edge, kick falls 32 clocks later and the charge step
starts the oscillation, and READY rises once amp_ok has been high for 64
clocks. EN falls at 420 us for 3 us, and the restart repeats the wake-up.

.. image:: wake_tt.png

The wake bench runs one wake-up and a restart: EN rises at 2 us, falls
at 420 us for 3 us and rises again, and the run ends at 830 us. Power-down
asserts kick as well, and kick resets every state of the amplitude loop
(integrator preset, ripple-pole diodes at their start level, the window's
filters low, the DC servo at VQ), so the restart is the same wake-up
again, however long EN was low. Each wake-up ends where EN starts to fall
or at the run's end; its amplitude settles within 10% of its mean over its
last 100 us.

Start-up and power-down figures are as follows, from the CI run of commit
3239504, with gm_a extracted and every other block on its schematic. Times
are from the power-down release, which the sequencer makes on the third
clock edge after EN rises. The powerdown bench runs at the corner's own
temperature and again at 85 C, and drops EN at 200 us, after the amplitude
has settled.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - bias start after power-down release (us)
     - 1.25
     - 10.3
     - 1.26
   * - amplitude within 10% of final (us)
     - 72.9
     - 77.8
     - 88.8
   * - READY (us)
     - 182
     - 181
     - 228
   * - largest IOUT from release to the kick's release (uA)
     - 4.02
     - 6.03
     - 2.69
   * - largest IOUT from release to the run's end, restart included (uA)
     - 9.46
     - 9.67
     - 9.47
   * - restart after EN low for 3 us: amplitude within 10% (us)
     - 72.9
     - 77.8
     - 88.8
   * - restart: READY (us)
     - 182
     - 181
     - 228
   * - largest IOUT after EN falls, powerdown bench (uA)
     - 2.37
     - 1.60
     - 4.73
   * - power-down VDDA current, EN low (nA)
     - 13.8
     - 10.9
     - 36.7
   * - power-down VDDA current, VDDD absent (nA)
     - 2.70
     - 2.26
     - 5.88

Over the eight mismatch samples at tt, the bias starts within 1.16 to
8.36 us, the amplitude settles within 69.1 to 155.2 us, READY rises 124 to
348 us after the release, the largest IOUT before the kick's release is
1.77 to 8.72 uA, and the largest IOUT over the whole wake run is 9.27 to
11.42 uA. The restart of each sample settles within 0.01 us of its cold
start, and its READY within 3 us. The power-down current is specified at
85 C at the fast corner, which is the fast corner's own temperature.

9 Sequencer logic
=================

The sequencer (rtl/sequencer.sv) is synthesisable SystemVerilog. Every
flop clears asynchronously on RST_N or EN low, and the all-zero state is
OFF, so the outputs are defined from the first instant of reset with or
without a clock. In every whole-circuit run it runs in Verilator
co-simulation on VDDD, with kit standard cells driving the level shifters.

The bench seqbench checks the sequencer in three parts, and prints the
failed checks of the last two as one figure, seqbench.failures. The first
part is a reset test in Icarus that starts every input and every flop
unknown, holds RST_N or EN low with and without clock edges, and counts
every output bit that is unknown or has the wrong value
(seqbench.reset_unknowns).

The second part drives the RTL in Icarus (bench/seq_count_tb.sv) with a
1 MHz clock. The inputs change on the falling edge and the outputs are
read after every rising edge, so every count is exact. Each sequence
starts with EN low for three clocks and checks the release of pd and kick
on the way (3 and 32 clocks). READY must rise 66 clocks after amp_ok's
last rise (64 clocks high, after its two-flop synchroniser), and not
before. The sequences are given in the following table, with amp_ok as it
is driven after the kick's release.

.. list-table::
   :header-rows: 1

   * - sequence
     - amp_ok
     - checked
   * - drop during the count
     - high 30 clocks, low 5, then high
     - READY 66 clocks after amp_ok returns
   * - drop on the last count
     - high 63 clocks, low 1, then high
     - READY 66 clocks after amp_ok returns
   * - drop one clock too late
     - high 64 clocks, low 2, then high
     - READY 66 clocks after the rise, its fall 3 clocks after the drop,
       and READY again 66 clocks after amp_ok returns
   * - amp_ok high before the kick's release
     - high
     - READY 64 clocks after the kick's release, held for 1000 clocks with
       FAULT low
   * - drops after READY
     - low 1 clock, later low 23 clocks
     - READY falls 3 clocks after each drop and rises 66 clocks after
       amp_ok returns
   * - EN low during the count
     - high
     - pd and kick asserted at once and released again 3 and 32 clocks
       later, READY 64 clocks after the kick's release
   * - amp_ok never settles
     - high 60 clocks and low 2, 16 times, then low
     - READY low, FAULT 1000 clocks after the kick's release and held
   * - READY on the time-out's edge
     - low 934 clocks, then high
     - READY 1000 clocks after the kick's release, FAULT stays low
   * - READY one clock later
     - low 935 clocks, then high
     - FAULT 1000 clocks after the kick's release

A drop of amp_ok reaches the settle count two clocks after it starts, so
a drop that starts 64 clocks after amp_ok rose no longer holds READY off.

The third part runs the macro's model (the sequencer in co-simulation,
both level shifters and the Verilog-A analog part) through every sequence
of this section, and counts the checks that fail. The model's card
(quadsrc_core_model) is made in each run by the block benches of the model
(bench/model_params.py, section 10) at the default code 43, and is written
into the run folder, so a change to the blocks of the amplitude loop
reaches this bench. Under signoff the block benches run at tt with gm_a
extracted and the other blocks from their schematics. Outside signoff
(``make seqbench``) the script builds its header from the tt section of
the kit's sky130.lib.spice and the kit's ngspice settings, and runs the
block benches on the schematics in build/netlist, gm_a included. The
window's edges and hysteresis are measured as well, so a change to the
window reaches this bench too. After the first
READY, IREF steps from 1 to 1.4 uA so that amp_ok leaves its window, and
IREF is absent for the time-out. The clock counts that it checks are given
in the following table. Counts that start at EN or amp_ok pass a two-flop
synchroniser and have a tolerance here, because amp_ok is an analog
crossing, and counts between two outputs are exact.

.. list-table::
   :header-rows: 1

   * - sequence
     - clock edges
     - tolerance
   * - pd released after EN rises
     - 3
     - 1
   * - kick released after pd
     - 32
     - 0
   * - READY after amp_ok rises, and after it returns
     - 66
     - 2
   * - READY falls after amp_ok falls
     - 3
     - 2
   * - FAULT after the kick's release, IREF absent
     - 1000
     - 0
   * - pd and kick asserted, READY and FAULT low after EN falls, CLK running or stopped
     - 0, within 100 ns
     - 0

The model part also checks that pd and kick stay asserted while VDDD is
absent, with IOUT below 0.5 uA, and that EN high does nothing while CLK is
stopped.

In the CI run of commit 3239504 the seqbench bench gave reset_unknowns 0
and failures 0 (55 clock-exact checks on the RTL, and the checks on the
model, whose card came from block benches with gm_a extracted), in about
60 s of CPU time at tt, of which about 40 s were the block benches. On
commit ef25591, before the quiet reference, ``make seqbench`` gave the
same counts as the bench, with 49 checks on the model. With the planted logic fault applied to a copy (the settle count
not restarted when amp_ok drops), the run on commit ef25591 gave failures
9, of which 8
came from the clock-exact test. A copy in which the settle count ran on
across drops of amp_ok and was cleared only when READY fell gave failures
5, all from the clock-exact test, since its READY came 36 clocks after a
5-clock drop instead of 66.

The sequencer goes through the stock OpenROAD flow scripts on sky130hd by
one short script, flow/seqflow.tcl (``make flow``, and the bench seqflow
in CI). Yosys reads the SystemVerilog with its built-in read_slang. The
flow repairs timing at the slow corner (sky130_fd_sc_hd__ss_100C_1v60) and
the fast corner (sky130_fd_sc_hd__ff_n40C_1v95), and repairs hold after the
clock tree with a margin of 0.25 ns. After routing, each corner is timed in
its own OpenROAD session with only that corner's Liberty loaded and
parasitics extracted with the kit's OpenRCX rules (maximum RC at slow,
minimum at fast), with propagated clocks and a derate of 1.05 late and
0.95 early on cell and net delays. CLK is constrained at 1 MHz. RST_N, EN
and amp_ok are asynchronous and bounded to 10 ns from the pin with no hold
check, and the outputs keep 200 ns outside the block. The violation count
adds the detailed router's DRC errors, the kit's full KLayout DRC deck on
the final GDS, antenna nets, and slew, capacitance and fanout violations
at both corners. Results, logs and the GDS stay in the build folder.

The routed sequencer gives the following, from the seqflow bench of the
CI run of commit 3239504 (routed layout, extracted).

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - worst slack, setup or hold, over both corners (ns)
     - 0.258 (fast hold, a removal check on the reset tree)
   * - slow corner, setup and hold slack (ns)
     - 9.364, 0.934
   * - fast corner, setup and hold slack (ns)
     - 9.802, 0.258
   * - violations: routing DRC, layout DRC, antenna, slew, capacitance and fanout
     - 0, 0, 0, 0
   * - standard cells, with taps
     - 187 (25 flip-flops), and 274 fill cells
   * - cell area, die
     - 1526 um2 on a die of 60.2 um by 60.2 um (3625 um2)
   * - wall time
     - 97 s on two threads

The setup slacks are set by the 10 ns bound on the asynchronous inputs. The
register-to-register setup slack is about 996 ns (flow report of commit
88b8e23).

10 Model
========

The Verilog-A model (module quadsrc_core in model/quadsrc.va, compiled by
OpenVAF with ``make model``) is the analog part of the macro written as its
equations. The wrapper spice/quadsrc_model.spice keeps the real sequencer,
in co-simulation, and the two transistor level shifters around it, so the
model has the pins of the macro. The model is continuous in time: its
integrators, filters, the window comparator and the kick are internal
capacitor nodes and smooth functions.

The quiet reference is written as VMID through three equal RC sections
(rvq, cvq) to VSS, and a buffer of the last section whose output
impedance at the tone is a resistance and an inductance (rbuf_vq,
lbuf_vq), since it carries R's current:

.. code-block:: text

   VQ = v(fc) + rbuf_vq i_R + lbuf_vq di_R/dt

The oscillator is written as follows, with v(z) and v(x) taken against
VSS, C1 and C2 returning to VSS and the rest to VQ.

.. code-block:: text

   C1 dv(z)/dt = iA(VQ - v(x))  - gz (v(z) - VQ)
   C2 dv(x)/dt = iB(v(z) - VQ) - iA-(VQ - v(x)) - (1/R + gx) (v(x) - VQ)
   iA  = gmA(I_A1)  vlA tanh(v / vlA)       gmA, gmA- from tables against I_A1
   iA- = gmA-(I_A1) vlA tanh(v / vlA)
   iB  = gmB(code) vlB tanh(v / vlB)
   i_w = kw iB - i_srv                      into w, B's current and the servo's
   IOUT = kout i_w,   isense = ksense i_w

The amplitude loop is written as follows.

.. code-block:: text

   i_f = krect |isense| through two ripple poles, fp1 and fp2
   Cint dVc/dt   = kref IREF - kint i_f                    integrator
   I_int = kvi (Vc - vvi)^2, clamped at Iclamp             V-to-I
   I_A1  = max(I_int + Iboost - kprop i_f, 0)               proportional path
   di_srv/dt = ksrv isense, through fp1, fp2 and fsrv      DC servo into w
   amp_ok = step(i_w - lo) step(hi - i_w)                   window, i_w filtered
   lo, hi = (win_low, win_high) kwin kref IREF, widened by win_hyst once amp_ok

While kick is asserted, z, x and the filter's sections are held at VMID,
the servo's current is held at zero and Vc is preset to the voltage at
which the V-to-I gives kpre IREF. At the kick's release a charge of ckick
times VDDA leaves x through 50 kohm. The bias comes up with a first-order
lag of 5 us after pd falls, and every tail follows it.

Every parameter but the last group comes from block benches that the model
bench (and the trim and drift benches) run through the corner's models at
the corner being judged, in ngspice with the same cell netlists as the
whole circuit (gm_a extracted). The parameter file is written into each
run's own folder. The block benches are listed below.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - parameters
     - block bench
   * - C1, C2, R, gz, gx, ckick
     - the core's admittance at z and x at 100 kHz, plus the output
       admittance of stages A and B and the input admittance of stages A
       and B and of the buffer. The kick capacitor is measured from kick
       into x and taken out of C2, because the model draws it itself
   * - gmA and gmA- at A1 tails of 0 to 1.6 uA in steps of 0.2 uA, vlA
     - stage A from the bias, its A1 tail set by an ideal source, gm at z+
       and z- at 100 kHz, and DC input steps of 30 and 60 mV at 0.6 uA for
       the large-signal range
   * - gmB(code), vlB(code), kw(code)
     - the trim loop and stage B at each code, gm at x and w at 100 kHz and
       DC input steps of 30 and 60 mV
   * - kout, ksense
     - stage C closing on w, into the output mirror, IOUT and the sense leg
       held at VQ, at 100 kHz
   * - rvq, cvq, rbuf_vq, lbuf_vq
     - vref alone: one fit of three equal sections from the transfer and
       the input admittance at 1 kHz, and the output impedance at 100 kHz
   * - kref, kint, krect, fp1, fp2, Cint, kvi, vvi, Iclamp, Iboost, kpre,
       ksrv, fsrv
     - the amplitude loop with stage A's A1 slice as its load and its
       integrator node held at the preset: reference current, V-to-I sweep,
       integrator capacitance, and a 100 kHz sense current of 0.31 uA peak
       for the rectifier's mean and for the gain and phase of the A1 tail's
       ripple at 200 kHz, which set the two ripple poles, and the kicked
       preset
   * - win_low, win_high, win_hyst
     - the same loop with a DC sense current swept up and then down, each
       point from the last: the currents at which amp_ok rises and falls,
       over the rectifier's DC gain, in units of kwin kref IREF
   * - kwin, bias lag, supply current, buffer resistance
     - design values of the schematic, not measured

The DC servo's output conductance at w, a few nS against stage C's
closing gm, is left out. Its transfer is read in the loop deck, where a
third instance of the loop takes the same 100 kHz sense current once its
kick is released, with its integrator node held at the preset: the current
into w at the tone, over the sense current, gives ksrv and, after the two
ripple poles, fsrv.

The parameters at the three corners are as follows, from the model bench
of the CI run of commit 3239504.

.. list-table::
   :header-rows: 1

   * - parameter
     - tt
     - slow
     - fast
   * - C1 (pF)
     - 19.445
     - 21.708
     - 17.289
   * - C2, less the kick capacitor (pF)
     - 19.627
     - 21.893
     - 17.473
   * - kick capacitor (pF)
     - 0.167
     - 0.191
     - 0.146
   * - R (kohm)
     - 73.56
     - 79.33
     - 67.04
   * - gz, gx (nS)
     - 86.9, 188.1
     - 86.4, 178.1
     - 101.3, 218.9
   * - stage A gm at z+, A1 tail 0, 0.4 and 0.8 uA (uS)
     - 9.73, 13.65, 16.74
     - 8.92, 13.19, 16.83
     - 12.06, 15.64, 18.46
   * - stage A gm at z-, A1 tail 0, 0.4 and 0.8 uA (uS)
     - 9.66, 13.57, 16.63
     - 7.92, 12.11, 15.18
     - 11.99, 15.57, 18.37
   * - stage A linear range vlA (mV)
     - 127.1
     - 109.3
     - 153.6
   * - stage B gm at code 43 (uS)
     - 10.916
     - 9.388
     - 12.723
   * - stage B linear range vlB at code 43 (mV)
     - 105.3
     - 93.5
     - 120.8
   * - kout, ksense
     - 31.41, 0.982
     - 30.96, 0.967
     - 31.59, 0.987
   * - krect, kint
     - 2.0508, 0.2067
     - 2.0133, 0.2059
     - 1.7265, 0.2069
   * - integrator reference per uA of IREF (nA)
     - 82.56
     - 79.17
     - 70.38
   * - Cint (pF)
     - 48.23
     - 48.78
     - 47.17
   * - ripple poles (kHz)
     - 62.4, 341.7
     - 139.9, 233.7
     - 56.5, 336.6
   * - DC servo ksrv (1/ms), its pole fsrv (kHz)
     - 22.14, 1836
     - 14.71, 475
     - 29.23, 2183
   * - V-to-I kvi (uA/V2), vvi (V)
     - 3.965, 0.527
     - 4.650, 0.584
     - 3.207, 0.458
   * - preset kpre
     - 0.685
     - 0.760
     - 0.487
   * - Iclamp, Iboost (uA)
     - 1.223, 0.155
     - 0.856, 0.110
     - 1.940, 0.174
   * - window low and high edge, hysteresis
     - 0.454, 0.541, 0.029
     - 0.462, 0.550, 0.029
     - 0.438, 0.542, 0.034
   * - VQ filter section rvq (Mohm), cvq (pF)
     - 1.628, 12.02
     - 1.755, 11.85
     - 1.485, 12.09
   * - VQ buffer rbuf_vq (ohm), lbuf_vq (uH)
     - 43.0, 169.4
     - 55.2, 263.4
     - 32.2, 91.5

The model bench runs the model wrapper and the transistors at the default
code, in the same fixture, with the same frequency count (eight periods
from 250 us), and prints the difference as model.freq_err_pct. CLK stops
after 60 pulses in both runs, once the kick is released, so that the clock
edges do not take half of the CPU time. The count at tt was the same to
five digits with the clock running and stopped. The results are as
follows, from the same CI run.

.. list-table::
   :header-rows: 1

   * - figure, default code 43
     - tt
     - slow
     - fast
   * - model (kHz)
     - 96.01
     - 76.79
     - 124.42
   * - transistors, gm_a extracted (kHz)
     - 95.97
     - 77.17
     - 123.86
   * - model.freq_err_pct (%, limit 2)
     - 0.039
     - 0.485
     - 0.452

The ripple of gmA at 200 kHz moves the frequency by up to 1%, so the model
takes both its gain and its phase from the loop's own ripple. With a single
ripple pole set from an AC response at one DC sense current, the model was
0.5 to 1.3% off, and the pole alone moved its frequency at tt from 100.8 to
102.0 kHz between 200 kHz and 1 MHz. Stage A's z- output gives up to 22%
less gm than its z+ output at the slow corner at the higher A1 tails, so
each output has its own table. With the DC servo in the model, it lies
0.04% above the transistors at tt, 0.49% below at slow and 0.45% above at
fast.

The shape of the model's curve sets the trim's first pick. In the CI run
the reading at the first pick lay 0.07, 0.35 and 0.48% from its prediction
at tt, slow and fast, and confirmed the pick at every corner (section 7).

The model leaves out the output DC offset current, the
buffers' offset and dynamics (a follower with 200 ohm output resistance),
the supply current's dependence on anything but the bias, and all noise.
The sequencer bench (section 9) takes the model's parameters from its own
block benches at tt.

The records that are too long for CI run on the model, from the
configuration signoff/records/quadsrc.toml, which CI does not run. Each run
simulates the block benches at its corner first, as the model bench does.
The figures below come from the model, by ``make spectrum`` and ``make
sweep-model`` on commit 3239504 at tt, slow and fast, and the transistor
points from the osc bench (gm_a extracted, the other blocks schematic) by
``make sweep-trim`` on the same commit.

The spectrum bench runs the model wrapper in the bench fixture at code 43,
with the electrode precharged until 980 us. IOUT is taken over exactly 200
periods from its first rising crossing after 1 ms, so the frequency comes
from the record itself and every harmonic falls on a bin. The bins are
f/200 apart up to the 10th harmonic, each a trapezoid integral over the
simulator's own time points (maximum step 20 ns), and the THD counts
harmonics 2 to 10. The 200-period spectra of IOUT give the following.

.. list-table::
   :header-rows: 1

   * - figure, model, code 43
     - tt
     - slow
     - fast
   * - frequency (kHz)
     - 96.03
     - 76.86
     - 124.42
   * - IOUT peak (uA)
     - 9.372
     - 9.162
     - 9.487
   * - THD (%)
     - 0.710
     - 2.001
     - 0.288
   * - H2 (dBc)
     - -140.3
     - -135.2
     - -144.3
   * - H3 (dBc)
     - -42.99
     - -33.99
     - -50.83
   * - H4 (dBc)
     - -175.4
     - -161.4
     - -168.4
   * - H5 (dBc)
     - -66.83
     - -57.77
     - -73.72
   * - largest bin off the harmonics (dBc)
     - -118.2
     - -112.3
     - -93.4
   * - fundamental, last 10 periods against first 10 (%)
     - 0.0000
     - -0.0001
     - 0.0008

.. image:: spectrum.png

The model's harmonics are odd, since the only curvature in its signal path
is the tanh of stages A and B, and H3 follows stage B's swing against its
linear range. The output mirror is a constant gain in the model, so its own
distortion (0.17 to 0.28% at the crossings, section 13) is not in these
figures. The largest lines off the harmonics at the fast corner are a pair
14.9 kHz either side of the fundamental (-93.4 and -97.2 dBc). At tt and
slow every such line lies below -112 dBc. The tone bench of the CI run of
the same commit gives 0.73, 1.13 and 0.71% THD on the transistors at tt,
slow and fast, against the model's 0.71, 2.00 and 0.29% here, so the
model's distortion is a rough guide only. Two earlier settings of the bench were replaced:
with the window from 400 us the slow corner's amplitude still fell by 0.6%
across it, and with a 50 ns maximum step the solver put lines near -95 dBc.

The sweep bench runs the model at all 64 codes in one run, each copy in its
own fixture, counted as the osc bench counts VOUT_I, 8 periods from 400 us,
in a run of 640 us. The transistor points are the osc bench's untrimmed
frequency at nine codes, at each corner's own temperature and supply. The
model and the transistors give the following frequencies (kHz), with the
model's error against the transistors (%).

.. list-table::
   :header-rows: 1

   * - code
     - tt, model
     - tt, transistors
     - tt, error
     - slow, model
     - slow, transistors
     - slow, error
     - fast, model
     - fast, transistors
     - fast, error
   * - 0
     - 63.92
     - 64.39
     - -0.74
     - 49.24
     - no count
     -
     - 86.19
     - 86.17
     - +0.01
   * - 8
     - 67.96
     - 68.41
     - -0.66
     - 52.74
     - 53.12
     - -0.71
     - 90.95
     - 90.92
     - +0.03
   * - 16
     - 72.58
     - 73.00
     - -0.58
     - 56.70
     - 57.14
     - -0.77
     - 96.43
     - 96.36
     - +0.07
   * - 24
     - 77.95
     - 78.34
     - -0.49
     - 61.28
     - 61.79
     - -0.83
     - 102.84
     - 102.71
     - +0.12
   * - 32
     - 84.40
     - 84.71
     - -0.36
     - 66.76
     - 67.35
     - -0.87
     - 110.56
     - 110.34
     - +0.20
   * - 43
     - 95.83
     - 95.97
     - -0.14
     - 76.51
     - 77.17
     - -0.85
     - 124.28
     - 123.86
     - +0.34
   * - 48
     - 102.60
     - 102.62
     - -0.02
     - 82.31
     - 82.97
     - -0.80
     - 132.43
     - 131.87
     - +0.42
   * - 56
     - 116.67
     - 116.41
     - +0.22
     - 94.36
     - 94.94
     - -0.61
     - 149.34
     - 148.46
     - +0.59
   * - 63
     - 134.57
     - 133.90
     - +0.50
     - 109.61
     - 109.92
     - -0.29
     - 170.84
     - 169.51
     - +0.78

.. image:: freq_code.png

Every counted point lies within 0.9% of the model. The largest errors are
-0.74% at tt (code 0), -0.87% at slow (code 32) and +0.78% at fast
(code 63). Over codes 8 to 63 the model's frequency rises 1.2, 0.4 and
0.8% more than the transistors' at tt, slow and fast. At the slow
corner the model sits 0.3 to 0.9% below the transistors over the whole
range, and at code 0 it gives 49.24 kHz against the tone bench's 49.56 kHz
(section 6). In the CI run of the same commit the trim bench picked codes
46, 59 and 22 at tt, slow and fast (section 7).

The sweep-trim runs report the row oscillates (60 to 150 kHz, written for
the default code) as met at every code at tt (64.39 to 133.90 kHz) and
missed at fast code 63 (169.51 kHz). At the slow corner the row is not
measured, because code 0 gave no count (section 7), and code 8 lies below
it at 53.12 kHz. The first sweep-model run on this commit failed, since
the records configuration did not give its benches the vref netlist that
the model's block benches need. The plot takes each transistor point from
its own osc run, because the slow corner's run records no row values once
one code gives none.

The following were not run: a 200-period spectrum on the transistors,
mismatch samples of either record, and transistor points at codes other
than the nine listed.

11 Area
=======

Transconductor A is drawn in Magic by layout/gm_a.tcl. Its input pairs of
both slices are interdigitated in common-centroid order with dummy fingers
at the row ends, each tail sits beside its reference, and guard rings
surround the NMOS rows and the n-well. The cell measures 57.9 um by 31.8 um
(1840 um2, the figure gm_a.area_um2 of ``signoff run signoff/gm_a.toml``),
with zero DRC errors and an LVS match. Its excess phase at 100 kHz with the
core's loads, extracted, is 0.28, 0.34 and 0.29 deg at tt, slow and fast
(row gma_excess_phase, limit 1 deg).

.. image:: gm_a_layout.png

The rest of the macro is not drawn yet, so its area is estimated from its
devices (doc/device_area.py, run after ``make all`` on commit 145e80c).
The devices of the analog part take 0.043 mm2, of which 0.036 mm2 are
capacitors (C1, C2, the loop's MOS capacitors and vref's filter).
The capacitor arrays are counted with 15% for spacing, and the other
transistors and resistors with gm_a's own ratio of drawn area to device
area, 3.89 (1840 um2 drawn for 474 um2 of devices). The sequencer's routed
die from the flow (section 9) is added as it is. The estimate is given in
the following table. It leaves out the routing between the blocks and the
pin ring, and is within the 0.08 mm2 that the plan allows.

.. list-table::
   :header-rows: 1

   * - part
     - area (um2)
   * - gm_a, drawn
     - 1840
   * - devices of the analog part, sum of gate, capacitor and resistor areas
     - 43050
   * - capacitors among them
     - 35621
   * - analog part, estimated (capacitors x 1.15, the rest x 3.89)
     - 69825
   * - sequencer, routed die
     - 3625
   * - macro, estimated
     - 73450

12 Verification status
======================

Every analog figure in this datasheet comes from ngspice, at the three
corners of the specification: tt (27 C, 1.8 V), slow (ss, -20 C, 1.62 V, resistors and
capacitors high) and fast (ff, 85 C, 1.98 V, low). Transconductor A is
simulated from its extracted layout (Magic, capacitance only) in every
whole-circuit run. The other blocks are simulated from their schematic
netlists, built from the xschem sources, with junction areas and estimated
wire loads. Every whole-circuit run starts from power-down through the
sequencer, which runs in Verilator co-simulation on VDDD with kit standard
cells driving the level shifters.

The following were run for this release.

* ``signoff run signoff/quadsrc.toml`` in the CI run of commit 1aebffc,
  the final one, whose figures sections 3 and 4 give (it ended SIGNOFF
  OPEN, with line_step pending), and in the earlier CI run of commit
  3239504, whose figures sections 6 to 10 quote where no later run is
  named: every row of the specification and the project's own rows, with
  eight fixed-seed mismatch samples at tt, the model bench, the sequencer's
  bench and flow, and the five planted faults of this configuration: the
  bias start-up that never lets go (bias_supply must catch it), the
  bias start-up enable on the wrong phase of pd (bias_start must catch
  it), C1 drawn at half its length, which moves the model's frequency
  through its C1 and takes the fast corner beyond the trim's reach
  (freq_trimmed must catch it), the sequencer's settle count not restarted
  when amp_ok drops (sequencer_bench must catch it), and C1 returned to
  VMID instead of VSS (vmid_source must catch it).
* ``signoff run signoff/gm_a.toml`` in the same CI runs, the drawn gm_a's
  DRC (KLayout and Magic), LVS, extraction and its excess-phase row, and
  the planted layout fault (one finger's drain strapped to the wrong
  output, which LVS must catch).
* The ``signoff sim`` runs and make targets that sections 5 to 13 quote,
  each with its commit.

The following were not run or not built.

* The blocks other than gm_a and the sequencer are not drawn, so their
  parasitics are estimates, and the macro's area is an estimate from its
  devices (section 11).
* The sequencer has no LVS of its routed layout, since the flow's own LVS
  fails as installed.
* No noise analysis was run.
* ``signoff run --release`` was not run on this commit. Its last run, on
  commit aacb09a, was before the quiet reference.
* The second stage's 50 kHz mode, compliance monitor and further drawn
  cells are not built. Their rows and faults stand in signoff/pending.

13 Crossings
============

Each block's shortest bench was run once, outside CI, at the crossings that
the specification's ranges allow (``make crossings`` on commit 3239504,
gm_a extracted, the rest schematic). Slow and cold is the slow corner
itself, which CI runs for every bench but the output mirror and the level
shifter, so the target runs those two at the slow corner. The other
crossings are fast and hot at low supply (ff, 85 C, 1.62 V, passives low),
fast transistors with passives high (ff, 85 C, 1.98 V) and slow
transistors with passives low (ss, -20 C, 1.62 V). The quiet reference's
bench (vref) is among the crossing benches from this run on. The trim
bench is not a crossing bench, and it was run apart at the two crossings
that differ from the corners at 27 C and 1.8 V (``signoff sim
signoff/crossings/quadsrc.toml trim --corner
fast_passives_high,slow_passives_low`` on the same commit). Its fast and
hot crossing is the fast corner's own run.

The crossings give the following figures.

.. list-table::
   :header-rows: 1

   * - figure
     - fast, hot, 1.62 V
     - fast, passives high
     - slow, passives low
   * - untrimmed frequency at code 43 (kHz)
     - 121.0
     - 61.3
     - 141.7
   * - trimmed error at 27 C, 1.8 V (%)
     - as the fast corner
     - 0.82 (code 63)
     - 0.21 (code 13)
   * - trim room at 27 C, 1.8 V (%)
     - as the fast corner
     - 1.07
     - 10.9
   * - bias start (us)
     - 8.10
     - 1.46
     - 8.53
   * - buffer phase margin (deg)
     - 83.4
     - 83.3
     - 83.5
   * - quiet reference phase margin (deg)
     - 65.6
     - 78.3
     - 63.3
   * - quiet reference, VMID to VQ attenuation at 100 kHz (dB)
     - 62.7
     - 70.9
     - 59.9
   * - quiet reference output impedance at 100 kHz (ohm)
     - 139
     - 162
     - 95.6
   * - quiet reference, VQ less VMID at DC (mV)
     - 0.41
     - 0.23
     - 0.25
   * - stage B tail margin at code 63 (mV)
     - 178
     - 360
     - 31.7
   * - gm_a excess phase (deg)
     - 0.30
     - 0.20
     - 0.44
   * - output mirror gain
     - 31.38
     - 31.40
     - 31.55
   * - output mirror THD (%)
     - 0.28
     - 0.28
     - 0.17
   * - level shifter delay (ns)
     - 2.53
     - 2.27
     - 3.36

Every block works at every crossing, and every row that these benches
carry is met but one. The trim room at fast with passives high is 1.07%,
below the trim_room row's 3%, because the untrimmed frequency at 27 C
(70.8 kHz) needs code 63, the end of the range. The trimmed error there
is still within its row. At that crossing the amplitude loop had lost
control, as at -20 C and 1.98 V before this release's bias: IOUT ran at
33 uA peak with 11% THD in the tone bench, and the frequency fell with the
compression. The table above is from that earlier run and has not been
rewritten from this release's run. On commit 5f5eda5, ``make crossings`` met
every row of its benches, with a stage B tail margin of 27.7 mV at slow
with passives low, and the trim bench at fast with passives high read
71.6 kHz untrimmed at 27 C and 1.8 V, picked code 62 and left a trim room
of 2.15% with a trimmed error of 0.69%. The miss stands in
signoff/pending. The output mirror and the level shifter give the
same figures at the slow corner as at slow with passives low. The other
close figures are the untrimmed frequency at fast with passives high,
1.3 kHz above the 60 kHz floor of the oscillates row, the stage B tail
margin at slow with passives low, and the quiet reference's phase margin at
slow with passives low, 3.3 degrees above its limit of 60 degrees. The
untrimmed frequency spans 61.3 to 141.7 kHz over the crossings, against
77.2 to 123.9 kHz over the corners (section 7).
