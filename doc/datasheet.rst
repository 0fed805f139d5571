========================================
quadsrc datasheet
========================================

1 Description
=============

quadsrc is a 100 kHz quadrature sine source for bioimpedance measurement on
SKY130. It drives a sine current of about 9 uA peak (8 to 12 uA over
corners and mismatch) into a pair of skin electrodes and gives the
controller's synchronous demodulator two buffered voltages, VOUT_I and
VOUT_Q, which lags VOUT_I by 90 degrees. The electrode current lags VOUT_I
by 5.1 to 7.1 degrees at the corners and by 4.7 to 6.8 degrees over the
mismatch samples at tt (section 6), so a demodulator that takes VOUT_I as
the current's phase must take that lag out of the body's phase angle.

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
     - asynchronous sequencer reset, active low, held low (or EN low)
       while VDDD comes up (section 9)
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
   * - EN
     - raised only once VDDA is within 1.62 to 1.98 V (section 8)
   * - RST_N or EN
     - low while VDDD comes up (section 9)

The three corners of verification are tt (27 C, 1.8 V), slow (ss, -20 C,
1.62 V, resistors and capacitors high) and fast (ff, 85 C, 1.98 V,
resistors and capacitors low). Rows with their own supply and temperature
points run them at each corner.

The macro holds its current over the whole square of supply and
temperature, not only at the corners. The table below gives, at each
point of the square and each corner, the settled IOUT peak (uA), the
output current's THD (%) and READY after the power-down release (us),
from one wake-up and tone run per point at the code trimmed at 27 C and
1.8 V (drift bench in the CI run of commit c4e9ffb, gm_a extracted, the
other blocks schematic). The last column gives the largest |IOUT| over the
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
     - 9.14 / 0.59 / 204
     - 9.18 / 0.62 / 198
     - 9.05 / 1.09 / 233
     - 9.15 / 9.20 / 9.05
   * - -20 C, 1.98 V
     - 9.22 / 0.75 / 111
     - 9.26 / 0.61 / 119
     - 9.16 / 1.37 / 207
     - 9.56 / 11.50 / 9.26
   * - 85 C, 1.62 V
     - 9.17 / 0.61 / 248
     - 9.23 / 0.48 / 213
     - 8.90 / 1.04 / 270
     - 9.27 / 9.31 / 9.59
   * - 85 C, 1.98 V
     - 9.39 / 0.67 / 220
     - 9.44 / 0.51 / 160
     - 9.18 / 1.17 / 254
     - 9.57 / 10.09 / 9.37

A step of VDDA moves the amplitude until the loop has corrected the
transconductors' gm. For a step of +30 mV with 1 us edges, held 80 us and
returned, the IOUT envelope moves at most 1.53% from its settled level at
tt, 10.35% at slow and 2.36% at fast (tone bench in the same CI run). The
specification asks for 3%, so the slow corner misses it (section 12). At
slow the loop takes about 60 us to follow the gm of stages A to C, which
moves with VDDA, and the envelope stays between 8.36 and 10.03 uA through
the step and its return, inside the 8 to 12 uA of the output rows.

4 Electrical characteristics
============================

The table below gives every row of the specification, the project's own
rows and the drawn gm_a's row, with the worst value at each corner over the
row's supply and temperature points. The mismatch column gives the worst
of the fixed-seed mismatch samples: eight at tt, three at slow at 1.62 and
1.98 V for the untrimmed rows, and twenty at slow, -20 C, 1.62 V for
gm_range_sense_mismatch. The netlist column says how each row was
simulated: with gm_a extracted (every whole-circuit bench), on the
schematic alone (the block benches), on the model against the transistors,
on the RTL and the model, or on the routed layout of the sequencer. The
values come from the CI run of commit c4e9ffb (.ci/run on a clean clone
with an empty HOME, 2026-12-26), written by doc/results_table.py with
--rst. Every row is met except line_step, the amplitude's response to a
30 mV step of VDDA, which is missed at slow (section 3) and stands in
signoff/pending. signoff/pending also holds the second stage's rows, cells
and faults that are not built yet, and the trim room at one crossing
(section 13).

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
     - mismatch

   * - freq_trimmed
     - trim.freq_err_pct
     - at most 1.5
     - %
     - gm_a extracted
     - 0.497
     - 0.746
     - 0.0156
     -

   * - freq_drift
     - drift.freq_err_pct
     - at most 10
     - %
     - gm_a extracted
     - 2.516
     - 3.492
     - 2.46
     -

   * - phase
     - tone.phase_deg
     - 86 to 94
     - deg
     - gm_a extracted
     - 89.29
     - 88.89
     - 89.7
     -

   * - thd
     - tone.thd_pct
     - at most 3
     - %
     - gm_a extracted
     - 0.7152
     - 0.8945
     - 0.6426
     -

   * - iout_peak
     - tone.iout_peak_ua
     - 8 to 12
     - uA
     - gm_a extracted
     - 9.2
     - 9.116
     - 9.194
     -

   * - settle
     - wake.settle_us
     - at most 400
     - us
     - gm_a extracted
     - 103.5
     - 86.53
     - 146.9
     -

   * - ipd
     - powerdown.ipd_na
     - at most 100
     - nA
     - gm_a extracted
     -
     -
     - 28.51
     -

   * - iactive
     - tone.iactive_ua
     - at most 200
     - uA
     - gm_a extracted
     - 67.96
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
     - 8.813

   * - phase_mismatch
     - tone.phase_deg
     - 86 to 94
     - deg
     - gm_a extracted
     -
     -
     -
     - 89.25

   * - thd_mismatch
     - tone.thd_pct
     - at most 3
     - %
     - gm_a extracted
     -
     -
     -
     - 1.596

   * - settle_mismatch
     - wake.settle_us
     - at most 400
     - us
     - gm_a extracted
     -
     -
     -
     - 126.4

   * - agc_overshoot_mismatch
     - agcstep.overshoot_pct
     - at most 25
     - %
     - gm_a extracted
     -
     -
     -
     - 0.1871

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
     - 96.65
     -
     -
     -

   * - oscillates
     - osc.freq_khz
     - 60 to 150
     - kHz
     - gm_a extracted
     - 96.65
     - 80.89
     - 122.5
     -

   * - agc_overshoot
     - agcstep.overshoot_pct
     - at most 25
     - %
     - gm_a extracted
     - 0.0335
     - 0.1652
     - 0.0268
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
     - 0.3608
     - 0.1114
     - 0.6636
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
     - 0.7152
     - 0.8945
     - 0.6426
     -

   * - freq_drift_temp_stretch (stretch)
     - drift.freq_err_pct
     - at most 5
     - %
     - gm_a extracted
     - 1.629
     - 3.054
     - 1.511
     -

   * - load_settled
     - tone.load_drift_mv
     - at most 5
     - mV
     - gm_a extracted
     - 0.004768
     - 0.02341
     - 0.01656
     -

   * - load_precharge
     - tone.load_error_abs_mv
     - at most 5
     - mV
     - gm_a extracted
     - 0.08442
     - 0.2689
     - 0.2886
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
     - 3.465
     - 5.711
     - 2.406
     -

   * - iout_entry
     - powerdown.iout_entry_peak_ua
     - at most 12
     - uA
     - gm_a extracted
     - 3.548
     - 5.528
     - 10.97
     -

   * - vmid_source
     - vmid.freq_shift_pct
     - at most 0.3
     - %
     - gm_a extracted
     - 0.02344
     - 0.008595
     - 0.0216
     -

   * - iout_wake
     - wake.iout_wake_peak_ua
     - at most 12
     - uA
     - gm_a extracted
     - 9.293
     - 9.165
     - 9.371
     -

   * - iout_wake_mismatch
     - wake.iout_wake_peak_ua
     - at most 12
     - uA
     - gm_a extracted
     -
     -
     -
     - 10.61

   * - ready_time
     - wake.ready_us
     - at most 400
     - us
     - gm_a extracted
     - 204
     - 188
     - 253
     -

   * - ready_time_mismatch
     - wake.ready_us
     - at most 400
     - us
     - gm_a extracted
     -
     -
     -
     - 232

   * - settle_restart
     - wake.settle_restart_us
     - at most 400
     - us
     - gm_a extracted
     - 103.5
     - 86.53
     - 146.9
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
     - 71.64
     - 79.09
     - 62.82
     -

   * - trim_room
     - trim.trim_room_pct
     - at least 3
     - %
     - gm_a extracted
     - 35.81
     - 10.44
     - 19.26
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
     - 9.137
     - 9.179
     - 8.898
     -

   * - thd_points
     - drift.thd_pct
     - at most 3
     - %
     - gm_a extracted
     - 0.7495
     - 0.6245
     - 1.367
     -

   * - iout_wake_points
     - drift.iout_wake_peak_ua
     - at most 12
     - uA
     - gm_a extracted
     - 9.569
     - 11.5
     - 9.59
     -

   * - ready_points
     - drift.ready_us
     - at most 400
     - us
     - gm_a extracted
     - 248
     - 213
     - 270
     -

   * - line_step
     - tone.line_step_pct
     - at most 3
     - %
     - gm_a extracted
     - 1.528
     - 10.35
     - 2.363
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
     - 1.621
     - 1.508
     - 1.537
     -

   * - gm_range_sense
     - gmrange.range_sense_r
     - at least 1.3
     -
     - gm_a extracted
     - 1.516
     - 1.426
     - 1.456
     -

   * - gm_range_sense_mismatch
     - gmrange.range_sense_r
     - at least 1.2
     -
     - gm_a extracted
     -
     -
     -
     - 1.295

   * - iout_peak_slow_mismatch
     - untrimmed.iout_peak_ua
     - 8 to 12
     - uA
     - gm_a extracted
     -
     -
     -
     - 8.692

   * - ready_slow_mismatch
     - untrimmed.ready_us
     - at most 400
     - us
     - gm_a extracted
     -
     -
     -
     - 213

   * - thd_slow_mismatch
     - untrimmed.thd_pct
     - at most 3
     - %
     - gm_a extracted
     -
     -
     -
     - 2.291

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
  integral share of the A1 tail, clamped at 2.5 uA, so that gmA passes
  1.3/R at the weakest point of the square with the proportional sink
  taking its share at the working amplitude. The reference and the sinks
  are four units each, for matching against the window.
* The proportional path subtracts twice the rectified current from a
  startup boost of about 0.17 uA that comes from the bias, not from IREF.
  A step of IREF therefore reaches only the integrator, and the reference
  step response does not overshoot through the PI zero.
* While kick is asserted the integrator is preset through replicas of its
  V-to-I device, fed with 8.5 uA from IREF less thirteen quarter units of
  the bias (3.25 uA). The loop's settled integral current falls from the
  slow to the fast corner as the bias rises, and the preset follows it,
  set 15% of the proportional sink low, so that the amplitude starts a
  little below its level and the integrator brings it up. A preset at the settled level
  overshot in mismatch samples, because stage A0's mismatch moves the
  settled integral current.
* While kicked, 0.25 uA into each rectifier diode holds the ripple poles a
  little above their settled level, so the proportional sink acts from the
  first period after the release. The DC servo is held at VQ and the
  window's filters are pulled low. Power-down asserts kick as well, so a
  restart after a short power-down starts from the same states as a cold
  start.
* The kick releases both integrating nodes from VQ, and kick's falling
  edge takes a charge step of about 0.17 pF times VDDA out of x through
  50 kohm, below the final swing at every corner, so z+ swings positive
  first. kick then rests at VSS, so a step of VDDA does not reach x.
* The DC servo integrates the sense leg's DC and feeds it back as a
  current into w, stage C's closed node. It moves the output's DC and
  leaves z+ where the stages' own offsets put it.
* amp_ok rises when the filtered rectified current comes within 0.85 to
  1.1 of the reference, and falls only when it leaves 0.8 to 1.15. The 5%
  steps are switched in by amp_ok itself, so the slow creep of the
  amplitude while the DC servo settles does not toggle amp_ok near an
  edge.

Stage A0, whose tail comes from the bias, gives 0.63 to 0.70 of 1/R on
its own at the corners over the square and 27 C, and at most 0.74 over the
mismatch samples (gmrange bench in the CI run of commit c4e9ffb, worst
points slow, 85 C, 1.98 V and tt, -20 C, 1.98 V in sample 1), so the loop
holds gmA from below everywhere. With the integrator at its clamp, stages
A0 and A1 reach 1.51/R at the weakest point, slow, -20 C, 1.62 V. With the
sense leg carrying the rectified mean of a 9 uA tone, so that the
proportional sink takes its working share, they reach 1.43/R there, and
1.29/R at least over 20 mismatch samples at that point. Every current
ratio of the loop is a count of equal single-finger units, except the
rectifier's diodes and their copies, which are multi-finger against
multi-finger of the same finger width.

The rectifier sees the DC offset of the sense leg as well as the sine, so an
offset comparable with the 0.2 uA reference would stop the loop from
starting. The PMOS tails of stage A are therefore copied through a replica of
the PMOS pair, so that the reference device works at the tail's own drain
voltage.

The loop's figures at the three corners are as follows, from the CI run of
commit c4e9ffb, with gm_a extracted and every other block on its
schematic (the tt column with eight mismatch samples where the rows ask
for them).

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - overshoot after a 10% IREF step (%)
     - 0.034
     - 0.165
     - 0.027
   * - overshoot over the mismatch samples (%)
     - 0.031 to 0.187
     -
     -
   * - amplitude change for the 10% step (%)
     - 10.4
     - 10.2
     - 10.7
   * - settling within 10% after power-down release (us)
     - 103.5
     - 86.5
     - 146.9
   * - READY after power-down release (us)
     - 204
     - 188
     - 253
   * - READY falling edges after its first rise (wake and wakeslow)
     - 0
     - 0
     - 0
   * - buffer unity-gain frequency (MHz)
     - 6.70
     - 7.10
     - 6.16
   * - buffer phase margin (deg)
     - 83.4
     - 83.6
     - 83.3

Over three mismatch samples at slow with VDDA at 1.62 and 1.98 V, untrimmed
(untrimmed bench, in the same CI run), IOUT settles at 8.69 to 9.37 uA,
READY rises 114 to 213 us after the release, THD is 1.09 to 2.29%, and the
largest IOUT over the wake-up is 9.39 to 11.77 uA. The same bench at the fast
corner, outside CI (``signoff sim signoff/quadsrc.toml untrimmed --corner
fast --samples 3`` on the sources of commit c4e9ffb), gives 8.57 to
9.19 uA, READY at 247 to 293 us, THD at most 1.18% and at most 11.36 uA
over the wake-up.

6 Output current
================

The electrode current is stage B's output current copied by the push-pull
mirror with a gain of 32. The mirror's units are L=2, so that the single
sense unit matches the 32 output units. The figures below come from the
tone bench at the default code (43), untrimmed, in the CI run of commit
c4e9ffb, with gm_a extracted and every other block on its schematic. The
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
     - 96.63
     - 80.90
     - 122.49
   * - IOUT peak (uA)
     - 9.20
     - 9.12
     - 9.19
   * - THD (%)
     - 0.715
     - 0.895
     - 0.643
   * - phase, VOUT_Q behind VOUT_I (deg)
     - 89.29
     - 88.89
     - 89.70
   * - phase of IOUT against VOUT_I, IOUT behind VOUT_I (deg)
     - 5.80
     - 5.10
     - 7.12
   * - output DC offset current (uA)
     - 0.046
     - -0.048
     - 0.126
   * - gmA ripple (%)
     - 1.96
     - 2.75
     - 1.15
   * - VOUT_I peak, DC offset (mV)
     - 25.8, -0.86
     - 29.2, -1.52
     - 22.6, 0.18
   * - VOUT_Q peak, DC offset (mV)
     - 23.1, 3.02
     - 24.3, 0.47
     - 20.7, 5.46
   * - VDDA current, oscillating (uA)
     - 68.0
     - 55.9
     - 85.8
   * - electrode precharge error (mV)
     - -0.084
     - -0.269
     - -0.289
   * - electrode DC drift over the measurement (mV)
     - 0.0048
     - 0.023
     - 0.017

The eight fixed-seed mismatch samples at tt give the following ranges.

.. list-table::
   :header-rows: 1

   * - figure
     - lowest
     - highest
   * - IOUT peak (uA)
     - 8.81
     - 9.56
   * - phase, VOUT_Q behind VOUT_I (deg)
     - 89.25
     - 89.34
   * - phase of IOUT against VOUT_I, IOUT behind VOUT_I (deg)
     - 4.70
     - 6.75
   * - THD (%)
     - 0.559
     - 1.60
   * - output DC offset current (uA)
     - -1.46
     - 1.24
   * - VOUT_I DC offset (mV)
     - -9.48
     - 3.48
   * - VOUT_Q DC offset (mV)
     - -2.60
     - 9.76
   * - electrode precharge error (mV)
     - -1.10
     - 1.46

The voltage outputs carry DC offsets of several millivolts against VMID.
About 1.5 mV of each is the buffers' systematic offset, and the rest is
where the stages' own offsets hold z+ and x. The amplitude loop's DC servo
nulls the output's offset at w and does not move z+. A demodulator must
therefore take both outputs through a DC block or a multiplier. A
comparator that squares them would see their crossings move by up to 25
degrees. The phase figure is taken from the fundamentals, so the offsets
do not enter it.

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
c4e9ffb (vmid with gm_a extracted and the rest schematic, vref on its
schematic alone).

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - frequency, VMID from 0 ohm, from 1 kohm (kHz)
     - 96.641, 96.663
     - 80.891, 80.898
     - 122.50, 122.53
   * - frequency shift, row vmid_source (%, limit 0.3)
     - 0.023
     - 0.009
     - 0.022
   * - phase shift, VOUT_Q behind VOUT_I (deg)
     - 0.003
     - 0.004
     - 0.033
   * - vref attenuation from VMID at 100 kHz, 50 kHz (dB)
     - 65.7, 48.6
     - 67.2, 50.1
     - 63.5, 46.6
   * - vref output impedance at 100 kHz (ohm)
     - 122
     - 115
     - 132
   * - vref offset, VQ against VMID (mV)
     - 0.23
     - 0.19
     - 0.32
   * - vref buffer phase margin, row vref_margin (deg)
     - 71.6
     - 79.1
     - 62.8
   * - vref supply current (uA)
     - 9.47
     - 9.27
     - 9.63

The tone bench with twelve mismatch samples at slow and VDDA at 1.98 V,
outside CI (``signoff sim signoff/quadsrc.toml tone --corner slow --at
vdd=1.98 --samples 12`` on the sources of commit c4e9ffb), gives THD of
0.87 to 2.47% and VOUT_I DC offsets of -10.8 to 3.3 mV. The THD follows
that offset, since z+ off VQ works stage B off its centre.

The output DC offset of the mismatch samples, up to 1.5 uA, sets the
electrode's DC (up to 146 mV across the 100 kohm shunt), and the tone
bench's precharge holds it to within 1.5 mV. The drift over the
measurement stays below 0.09 mV in every sample.

The make target ``sweep-thd`` runs the tone bench at codes 0 and 63 at the
slow and fast corners (``make sweep-thd`` on the sources of commit c4e9ffb,
gm_a extracted, the other blocks schematic). Code 0 gives 4.04% THD at
52.7 kHz at the slow corner, above the 3% limit, and 2.08% at 85.1 kHz at
the fast corner, because stage B's swing is largest there (65 and 46 mV
peak at VOUT_I). Code 63 gives 0.60% at 114.1 kHz and 0.33% at
168.4 kHz. IOUT stays between 8.96 and 9.21 uA peak at the four points.
The trim bench of the CI run picked codes 46, 59 and 22 at tt, slow and
fast (section 7), so code 0 lies far from the codes that the trim needs.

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
the schematic, from the CI run of commit c4e9ffb. The model's frequency at
code 43 is the curve's own value before the reading scales it. The half
step is half of f(code+1)/f(code) - 1 on the curve at the final code, the
best that a pick can be sure of. At tt the reading at the first pick
confirmed it. At slow and fast the script, given both readings, moved the
pick by one code, and the part was read again there.

.. list-table::
   :header-rows: 1

   * - figure, 27 C, 1.8 V
     - tt
     - slow
     - fast
   * - model at code 43 (kHz)
     - 96.79
     - 78.19
     - 124.15
   * - reading at code 43 (kHz)
     - 96.65
     - 78.13
     - 123.75
   * - first pick, its predicted error (%)
     - 46, 0.569
     - 58, -0.854
     - 23, 0.370
   * - error from 100 kHz read at the first pick (%)
     - 0.497
     - -1.198
     - 0.840
   * - final code, error read there (%)
     - 46, 0.497
     - 59, 0.746
     - 22, -0.016
   * - half of the local code step (%)
     - 0.69
     - 1.06
     - 0.44
   * - trim room left (%)
     - 35.8
     - 10.4
     - 19.3

The drift bench, in the same CI run, gives a worst error over supply and
temperature of 2.52, 3.49 and 2.46% at tt, slow and fast (limit 10%), and
1.63, 3.05 and 1.51% over temperature at 1.8 V (stretch limit 5%). The
worst points are -20 C and 1.98 V at tt and fast (102.52 and 102.46 kHz)
and 85 C and 1.62 V at slow (96.51 kHz).

The code sweep (the osc bench at each corner's own temperature and supply
at the codes of ``make sweep-trim``, run with two codes at a time at each
corner on the sources of commit c4e9ffb, gm_a extracted, the other blocks
schematic) shows the frequency rising faster with code than the DAC's
law. A fit over the counted codes gives about R_trim^-0.61 at the slow
corner, R_trim^-0.58 at tt and R_trim^-0.54 at the fast corner. The table
gives the measured frequency against the law scaled at code 43.

.. list-table::
   :header-rows: 1

   * - code
     - slow, measured (kHz)
     - slow, law (kHz)
     - fast, measured (kHz)
     - fast, law (kHz)
   * - 0
     - no count
     - 57.85
     - 85.16
     - 87.60
   * - 8
     - 56.31
     - 60.67
     - 89.82
     - 91.88
   * - 16
     - 60.44
     - 63.95
     - 95.18
     - 96.85
   * - 24
     - 65.20
     - 67.83
     - 101.46
     - 102.72
   * - 32
     - 70.88
     - 72.51
     - 109.03
     - 109.82
   * - 43
     - 80.89
     - 80.89
     - 122.51
     - 122.51
   * - 48
     - 86.79
     - 85.80
     - 130.52
     - 129.94
   * - 56
     - 98.95
     - 95.93
     - 147.16
     - 145.27
   * - 63
     - 114.16
     - 108.53
     - 168.34
     - 164.36

Code 0 at the slow corner gave no count, because eight of its periods
after the first crossing past 250 us do not fit in the osc bench's run of
410 us. The tone bench counts it at 52.7 kHz (section 6). The law's pick
for 100 kHz would land about 5% high at the slow corner and 1.7% low at the
fast one, which is why the trim bench takes its curve from the model.
Section 10 gives the model's curve against the transistors at every
corner.

8 Power-down and wake-up
========================

The sequencer runs from CLK on VDDD. RST_N low, or EN low, asserts pd and
kick at once, without a clock edge, so power-down takes effect even when the
controller stops CLK in the same cycle as it lowers EN. When EN rises the
sequencer releases pd on the third clock edge, since EN's release passes a
two-flop synchroniser, counts 32 clocks while the bias starts, then releases
kick. READY rises once amp_ok has been high for 64 consecutive clocks, and
any drop of amp_ok restarts the count. FAULT rises
if READY has not risen 1000 clocks after the kick, and the oscillator keeps
running. pd and kick reach VDDA through level shifters that hold both
asserted while VDDD is absent.

EN must rise only once VDDA is within its range. The trim DAC's loop is
started by a one-shot at the power-down release, and a release while VDDA
is still ramping leaves that loop at zero current. Stage B then has no
tail, the oscillator does not start at tt or at slow, READY never rises,
and FAULT follows 1000 clocks after the kick. Taking EN low and high again
on a live VDDA starts the macro normally.

In power-down both gate lines of the output mirror are held at their off
rails. At release the mirror's cascode biases come up within about 1 us,
while the bias feeds stage C's tail reference through four res_high_po
units and about 7 pF of MOS capacitors, so its tail rises over about 15
us. Both halves of the mirror then follow the same tail current, and IOUT
carries only the scaled offset of stage C while they start. At power-down
entry the same gate holds switch both halves off together.

The wake-up at tt is shown below, from ``make main`` on the sources of
commit c4e9ffb (gm_a extracted, the other blocks schematic). EN rises at 2 us, pd falls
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
c4e9ffb, with gm_a extracted and every other block on its schematic. Times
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
     - 3.59
     - 3.50
     - 3.66
   * - amplitude within 10% of final (us)
     - 103.5
     - 86.5
     - 146.9
   * - READY (us)
     - 204
     - 188
     - 253
   * - largest IOUT from release to the kick's release (uA)
     - 3.47
     - 5.71
     - 2.41
   * - largest IOUT from release to the run's end, restart included (uA)
     - 9.29
     - 9.17
     - 9.37
   * - restart after EN low for 3 us: amplitude within 10% (us)
     - 103.5
     - 86.5
     - 146.9
   * - restart: READY (us)
     - 204
     - 193
     - 252
   * - largest IOUT after EN falls, powerdown bench (uA)
     - 3.55
     - 5.53
     - 10.97
   * - power-down VDDA current, EN low (nA)
     - 7.83
     - 6.81
     - 28.5
   * - power-down VDDA current, VDDD absent (nA)
     - 3.33
     - 2.77
     - 5.60

Over the eight mismatch samples at tt, the bias starts within 3.12 to
4.45 us, the amplitude settles within 104.3 to 126.4 us, READY rises 204 to
232 us after the release, the largest IOUT before the kick's release is
2.05 to 7.86 uA, and the largest IOUT over the whole wake run is 9.40 to
10.61 uA. The restart of each sample settles within 0.01 us of its cold
start, and its READY within 4 us. The power-down current is specified at
85 C at the fast corner, which is the fast corner's own temperature.

9 Sequencer logic
=================

The sequencer (rtl/sequencer.sv) is synthesisable SystemVerilog. Every
flop clears asynchronously on RST_N or EN low, and the all-zero state is
OFF, so the outputs are defined from the first instant of reset with or
without a clock. In every whole-circuit run it runs in Verilator
co-simulation on VDDD, with kit standard cells driving the level shifters.

The flops have no power-on reset, so RST_N or EN must be low while VDDD
comes up. With both already high, the flops start in an arbitrary state:
FAULT can come up high and stay high until EN or RST_N falls, or the kick
can be released early.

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

In the CI run of commit c4e9ffb the seqbench bench gave reset_unknowns 0
and failures 0 (55 clock-exact checks on the RTL, and 49 checks on the
model, whose card came from block benches with gm_a extracted). On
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
CI run of commit c4e9ffb (routed layout, extracted).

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
     - 116 s on two threads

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
of the CI run of commit c4e9ffb.

.. list-table::
   :header-rows: 1

   * - parameter
     - tt
     - slow
     - fast
   * - C1 (pF)
     - 19.445
     - 21.708
     - 17.288
   * - C2, less the kick capacitor (pF)
     - 19.625
     - 21.893
     - 17.468
   * - kick capacitor (pF)
     - 0.168
     - 0.191
     - 0.146
   * - R (kohm)
     - 73.56
     - 79.33
     - 67.04
   * - gz, gx (nS)
     - 83.7, 185.0
     - 86.3, 181.0
     - 89.9, 204.9
   * - stage A gm at z+, A1 tail 0, 0.4 and 0.8 uA (uS)
     - 9.19, 13.11, 16.19
     - 9.06, 13.33, 16.97
     - 10.02, 13.60, 16.42
   * - stage A gm at z-, A1 tail 0, 0.4 and 0.8 uA (uS)
     - 9.12, 13.03, 16.10
     - 8.01, 12.20, 15.26
     - 9.98, 13.55, 16.35
   * - stage A linear range vlA (mV)
     - 125.2
     - 109.7
     - 144.6
   * - stage B gm at code 43 (uS)
     - 10.871
     - 9.657
     - 12.349
   * - stage B linear range vlB at code 43 (mV)
     - 105.2
     - 93.8
     - 120.1
   * - kout, ksense
     - 31.37, 0.980
     - 30.96, 0.967
     - 31.49, 0.984
   * - krect, kint
     - 2.0503, 0.2067
     - 2.0014, 0.2055
     - 1.7737, 0.2073
   * - integrator reference per uA of IREF (nA)
     - 82.59
     - 80.57
     - 71.55
   * - Cint (pF)
     - 48.18
     - 48.67
     - 47.45
   * - ripple poles (kHz)
     - 62.5, 349.9
     - 72.1, 313.1
     - 68.4, 323.2
   * - DC servo ksrv (1/ms), its pole fsrv (kHz)
     - 21.08, 959
     - 16.50, 602
     - 23.23, 867
   * - V-to-I kvi (uA/V2), vvi (V)
     - 3.802, 0.520
     - 4.261, 0.575
     - 3.054, 0.447
   * - preset kpre
     - 0.655
     - 0.676
     - 0.564
   * - Iclamp, Iboost (uA)
     - 2.238, 0.153
     - 1.682, 0.119
     - 2.971, 0.141
   * - window low and high edge, hysteresis
     - 0.425, 0.540, 0.029
     - 0.432, 0.549, 0.029
     - 0.407, 0.542, 0.033
   * - VQ filter section rvq (Mohm), cvq (pF)
     - 1.628, 12.02
     - 1.755, 11.85
     - 1.485, 12.10
   * - VQ buffer rbuf_vq (ohm), lbuf_vq (uH)
     - 45.2, 192.7
     - 52.9, 256.9
     - 39.6, 138.0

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
     - 97.00
     - 80.98
     - 123.32
   * - transistors, gm_a extracted (kHz)
     - 96.65
     - 80.89
     - 122.51
   * - model.freq_err_pct (%, limit 2)
     - 0.361
     - 0.111
     - 0.664

The ripple of gmA at 200 kHz moves the frequency by up to 1%, so the model
takes both its gain and its phase from the loop's own ripple. With a single
ripple pole set from an AC response at one DC sense current, the model was
0.5 to 1.3% off, and the pole alone moved its frequency at tt from 100.8 to
102.0 kHz between 200 kHz and 1 MHz. Stage A's z- output gives up to 22%
less gm than its z+ output at the slow corner at the higher A1 tails, so
each output has its own table. The model lies 0.36% above the
transistors at tt, 0.11% above at slow and 0.66% above at fast.

The shape of the model's curve sets the trim's first pick. In the CI run
the reading at the first pick lay 0.07, 0.34 and 0.47% from its prediction
at tt, slow and fast. It confirmed the pick at tt and moved it by one code
at slow and fast (section 7).

The model leaves out the output DC offset current, the
buffers' offset and dynamics (a follower with 200 ohm output resistance),
the supply current's dependence on anything but the bias, and all noise.
The sequencer bench (section 9) takes the model's parameters from its own
block benches at tt.

The records that are too long for CI run on the model, from the
configuration signoff/records/quadsrc.toml, which CI does not run. Each run
simulates the block benches at its corner first, as the model bench does.
The figures below come from the model, by ``make spectrum`` and ``make
sweep-model`` on the sources of commit c4e9ffb at tt, slow and fast, and
the transistor points from the osc bench runs of section 7 (gm_a
extracted, the other blocks schematic) on the same sources.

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
     - 96.98
     - 80.98
     - 123.26
   * - IOUT peak (uA)
     - 9.379
     - 9.401
     - 9.368
   * - THD (%)
     - 0.666
     - 1.136
     - 0.295
   * - H2 (dBc)
     - -138.4
     - -136.5
     - -140.6
   * - H3 (dBc)
     - -43.55
     - -38.91
     - -50.62
   * - H4 (dBc)
     - -172.9
     - -173.8
     - -167.0
   * - H5 (dBc)
     - -66.73
     - -62.21
     - -74.09
   * - largest bin off the harmonics (dBc)
     - -110.7
     - -115.5
     - -109.6
   * - fundamental, last 10 periods against first 10 (%)
     - 0.0000
     - 0.0000
     - 0.0000

.. image:: spectrum.png

The model's harmonics are odd, since the only curvature in its signal path
is the tanh of stages A and B, and H3 follows stage B's swing against its
linear range. The output mirror is a constant gain in the model, so its own
distortion (0.17 to 0.28% at the crossings, section 13) is not in these
figures. Every line off the harmonics lies at -109 dBc or below. The tone
bench of the CI run of commit c4e9ffb gives 0.72, 0.89 and 0.64% THD on
the transistors at tt, slow and fast, against the model's 0.67, 1.14 and
0.30% here, so the model's distortion is a rough guide only. Two earlier
settings of the bench were replaced: with the window from 400 us the slow
corner's amplitude still fell by 0.6% across it, and with a 50 ns maximum
step the solver put lines near -95 dBc.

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
     - 64.70
     - 65.13
     - -0.67
     - 51.89
     - no count
     -
     - 84.89
     - 85.16
     - -0.32
   * - 8
     - 68.75
     - 69.12
     - -0.53
     - 55.63
     - 56.31
     - -1.20
     - 89.66
     - 89.82
     - -0.18
   * - 16
     - 73.39
     - 73.68
     - -0.38
     - 59.86
     - 60.44
     - -0.95
     - 95.15
     - 95.18
     - -0.03
   * - 24
     - 78.79
     - 78.98
     - -0.23
     - 64.73
     - 65.20
     - -0.72
     - 101.58
     - 101.46
     - +0.11
   * - 32
     - 85.28
     - 85.35
     - -0.08
     - 70.53
     - 70.88
     - -0.50
     - 109.33
     - 109.03
     - +0.27
   * - 43
     - 96.79
     - 96.65
     - +0.15
     - 80.73
     - 80.89
     - -0.20
     - 123.13
     - 122.51
     - +0.51
   * - 48
     - 103.63
     - 103.35
     - +0.27
     - 86.75
     - 86.79
     - -0.05
     - 131.34
     - 130.52
     - +0.62
   * - 56
     - 117.85
     - 117.27
     - +0.50
     - 99.18
     - 98.95
     - +0.23
     - 148.40
     - 147.16
     - +0.84
   * - 63
     - 136.02
     - 135.01
     - +0.75
     - 114.76
     - 114.16
     - +0.53
     - 170.15
     - 168.34
     - +1.08

.. image:: freq_code.png

Every counted point lies within 1.2% of the model. The largest errors are
+0.75% at tt (code 63), -1.20% at slow (code 8) and +1.08% at fast
(code 63). Over codes 8 to 63 the model's frequency rises 1.3, 1.8 and
1.3% more than the transistors' at tt, slow and fast. At code 0 of the
slow corner the model gives 51.89 kHz against the tone bench's 52.68 kHz
(section 6). In the CI run the trim bench picked codes 46, 59 and 22 at
tt, slow and fast (section 7).

The osc runs report the row oscillates (60 to 150 kHz, written for the
default code) as met at every code at tt (65.13 to 135.01 kHz) and missed
at fast code 63 (168.34 kHz). At the slow corner code 0 gave no count
(section 7), and code 8 lies below the row at 56.31 kHz. The plot takes
each transistor point from its own osc run.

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
devices (doc/device_area.py, run after ``make all`` on commit c4e9ffb).
The devices of the analog part take 0.049 mm2, of which 0.041 mm2 are
capacitors (C1, C2, the loop's MOS capacitors and vref's filter).
The capacitor arrays are counted with 15% for spacing, and the other
transistors and resistors with gm_a's own ratio of drawn area to device
area, 3.89 (1840 um2 drawn for 474 um2 of devices). The sequencer's routed
die from the flow (section 9) is added as it is. The estimate is given in
the following table. It leaves out the routing between the blocks and the
pin ring. It is above the plan's first target of 0.08 mm2 and within the
0.09 mm2 of its second-stage budget.

.. list-table::
   :header-rows: 1

   * - part
     - area (um2)
   * - gm_a, drawn
     - 1840
   * - devices of the analog part, sum of gate, capacitor and resistor areas
     - 49368
   * - capacitors among them
     - 40994
   * - analog part, estimated (capacitors x 1.15, the rest x 3.89)
     - 79680
   * - sequencer, routed die
     - 3625
   * - macro, estimated
     - 83305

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

* ``signoff run signoff/quadsrc.toml`` in the CI run of commit c4e9ffb,
  whose circuits and benches are this release's and whose figures sections 3
  to 10 give where no other run is named (it ended SIGNOFF OPEN, with
  line_step pending): every row of the specification and the project's own
  rows, with eight fixed-seed mismatch samples at tt, three at slow at 1.62
  and 1.98 V for the untrimmed rows and twenty for the loop's range at slow,
  -20 C, 1.62 V, the model bench, the sequencer's bench and flow, and the
  five planted faults of this configuration: the bias start-up that never
  lets go (bias_supply must catch it), the bias start-up enable on the wrong
  phase of pd (bias_start must catch it), C1 drawn at half its length, which
  moves the model's frequency through its C1 and takes the fast corner
  beyond the trim's reach (freq_trimmed must catch it), the sequencer's
  settle count not restarted when amp_ok drops (sequencer_bench must catch
  it), and C1 returned to VMID instead of VSS (vmid_source must catch it).
* ``signoff run signoff/gm_a.toml`` in the same CI run, the drawn gm_a's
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
the specification's ranges allow (``make crossings`` on the sources of
commit c4e9ffb, gm_a extracted, the rest schematic). Slow and cold is the
slow corner itself, which CI runs for every bench but the output mirror and
the level shifter, so the target runs those two at the slow corner. The
other crossings are fast and hot at low supply (ff, 85 C, 1.62 V, passives
low), fast transistors with passives high (ff, 85 C, 1.98 V) and slow
transistors with passives low (ss, -20 C, 1.62 V). The trim bench is not a
crossing bench, and it was run apart at the two crossings that differ from
the corners at 27 C and 1.8 V (``signoff sim
signoff/crossings/quadsrc.toml trim --corner
fast_passives_high,slow_passives_low`` on the same sources). Its fast and
hot crossing is the fast corner's own run.

The crossings give the following figures.

.. list-table::
   :header-rows: 1

   * - figure
     - fast, hot, 1.62 V
     - fast, passives high
     - slow, passives low
   * - untrimmed frequency at code 43 (kHz)
     - 120.8
     - 72.5
     - 144.6
   * - trimmed error at 27 C, 1.8 V (%)
     - as the fast corner
     - 0.16 (code 62)
     - 0.11 (code 13)
   * - trim room at 27 C, 1.8 V (%)
     - as the fast corner
     - 2.60
     - 10.6
   * - bias start (us)
     - 3.72
     - 4.17
     - 3.15
   * - buffer phase margin (deg)
     - 83.4
     - 83.3
     - 83.6
   * - quiet reference phase margin (deg)
     - 62.3
     - 79.9
     - 61.9
   * - quiet reference, VMID to VQ attenuation at 100 kHz (dB)
     - 62.7
     - 70.9
     - 59.9
   * - quiet reference output impedance at 100 kHz (ohm)
     - 139
     - 161
     - 95.5
   * - quiet reference, VQ less VMID at DC (mV)
     - 0.41
     - 0.23
     - 0.25
   * - stage B tail margin at code 63 (mV)
     - 177
     - 362
     - 27.7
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
carry is met but one. The trim room at fast with passives high is 2.60%,
below the trim_room row's 3%, because the untrimmed frequency at 27 C
(72.7 kHz) needs code 62, next to the end of the range. The trimmed error
there is still within its row. The miss stands in signoff/pending. The
output mirror and the level shifter give the same figures at the slow
corner as at slow with passives low. The other close figures are the
untrimmed frequency at slow with passives low, 5.4 kHz below the 150 kHz
ceiling of the oscillates row, the stage B tail margin at slow with
passives low, and the quiet reference's phase margin at fast and hot and
at slow with passives low, 2.3 and 1.9 degrees above its limit of 60
degrees. The untrimmed frequency spans 72.5 to 144.6 kHz over the
crossings, against 80.9 to 122.5 kHz over the corners (section 7).
