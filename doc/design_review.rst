========================================
quadsrc design review
========================================

1 Scope
=======

The plan of the macro was reviewed before design work by hand analysis of
worked cases, without simulation. A second review of the plan added three
cases later, a third review worked nine cases through the results of the
first whole sign-off run, and a fourth review broke the model, the trim on
its curve, the sequencer's bench and flow and the planted faults. The
built first stage was then run against cases of an application, and the
plan of the second stage was reviewed (section 6), and the built second
stage was run over the square of supply and temperature (section 7). Each
finding below names the failing case, its severity, the fix that was made
or the reason for none, and the test or run that covers it.

2 Findings of the first review
==============================

The findings R1 to R5 are serious, R6 to R10 moderate.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - A 35-unit DAC with default code 32 trims only 0.82 to 1.37 of f(32),
       so the fast corner (129 to 134 kHz untrimmed) ends 5 to 9% off.
     - serious
     - Default code at the geometric middle of the range. The first cut had
       28 fixed units and code 41; after the second review's case S2 it has
       25 fixed units and code 43, with the unit resized for 100 kHz at tt.
     - Row freq_trimmed at every corner (trim bench). The code sweep at slow
       and fast is the make target ``sweep-trim`` (results in the datasheet,
       section 6).
   * - R2
     - The oscillates row of 70 to 130 kHz fails the untrimmed fast corner
       that the trim is meant to correct.
     - serious
     - The oscillates rows accept 60 to 150 kHz, the reach of the trim.
     - Rows oscillates_tt and oscillates (osc bench).
   * - R3
     - The amplitude-loop constants cannot hold together: a 1 to 3 kHz
       crossover settles too slowly, the unfiltered 200 kHz ripple exceeds
       0.5% on gmA, and the control range needs volts.
     - serious
     - Current-mode I-P loop: the error is scaled 1:10 into the integrator,
       the rectified current goes 1:1 into the proportional path against a
       startup boost from the bias, rectifier poles on MOS capacitors, the
       integrator preset from IREF while kick is asserted and its share
       clamped at 1.25 uA, and a DC servo that keeps the sense leg's offset
       out of the rectifier (datasheet, section 4).
     - Rows agc_overshoot (agcstep bench) and settle (wake bench), and the
       unlocked figure tone.gma_ripple_pct.
   * - R4
     - Stage B's HD3 reaches IOUT in full, above 6% at the lowest code with
       a square-law pair.
     - serious
     - Mirror gain 32 and a 0.2 IREF loop reference halve the swing, and
       gm_b runs in moderate inversion. Source degeneration was not used;
       THD at the default code is below 1% at every corner (datasheet,
       section 5).
     - Rows thd and thd_mismatch. THD at codes 0 and 63 at slow and fast
       is the make target ``sweep-thd``.
   * - R5
     - Standard-threshold pairs leave 50 mV for the tail at 1.62 V, ss,
       -20 C, and B's tails fall into triode at high codes.
     - serious
     - LVT pairs with standard-threshold tails of low Vdsat.
     - Every row at the slow corner, and the trimdac bench at code 63,
       slow, 1.62 V, -20 C (make target ``crossings``, and the own row
       gmb_tail_margin at every corner). That run first showed the PMOS tail
       of gm_b 4.5 mV into triode at code 63 (schematic); with the tail and pair twice
       as wide the margin is 46 mV.
   * - R6
     - VOUT_Q leads VOUT_I with the old pin table, so the phase row reads
       -90 degrees.
     - moderate
     - VOUT_I buffers v(z+), VOUT_Q buffers v(x), and phase_deg is the lag
       of VOUT_Q behind VOUT_I from the fundamentals over whole periods.
     - Rows phase and phase_mismatch, and the unlocked figure
       tone.iout_phase_deg.
   * - R7
     - The drift budget left out the resistor body tempco and the trim error.
     - moderate
     - Both are counted in the datasheet's budget. No tempco is added to the
       trim loop in this cut, so the 5% stretch row is only printed.
     - Rows freq_drift and freq_drift_temp_stretch (drift bench).
   * - R8
     - With VDDD absent, a cross-coupled shifter lets mismatch pick pd and
       kick, so some parts start without a clock.
     - moderate
     - Each level shifter has a VDDA-side default that asserts its output
       while VDDD is absent.
     - Row ipd, whose figure is the larger of EN low and VDDD absent
       (powerdown bench), and the levelshift block bench.
   * - R9
     - An unfiltered one-sided amp_ok chatters or fires during overshoot.
     - moderate
     - A window comparator on the filtered rectified current, with
       integrating nodes, at 0.9 and 1.1 of the reference, widening to 0.85
       and 1.15 once amp_ok is high (case T5). The sequencer restarts its
       count on any drop.
     - The wake bench prints ready_margin_us (READY after the amplitude has
       settled), and the rows ready_steady and ready_steady_creep count
       READY's falling edges. The sequencer bench is not built yet.
   * - R10
     - 66 whole-circuit runs fit the 30-minute aim only with no margin.
     - moderate
     - Faults go on short benches (the circuit fault on the bias start-up
       bench, the layout fault on gm_a's LVS), the load precharge costs no
       extra run, the frequency counts stop at 560 us, and the wall time of
       each CI run is recorded in the README.
     - CI log.

3 Cases of the second review
============================

Three cases were found later by reading the plan and the specification.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - case
     - failing case
     - fix
     - test or run
   * - S1
     - A 0.7 ms bench hides the DC shift of the electrode's 47 nF, which
       settles with 4.7 ms, so a mismatched part clips unseen.
     - The test fixture holds the 47 nF at 100 kohm times the output's own
       mean current until t_hold, then releases it. The mean is taken over
       the last 100 us before t_hold through three 10 us poles, so the
       start-up and the kick do not enter it. The tone bench holds it until
       550 us, after the amplitude and the DC servo of the amplitude loop
       have settled, so the DC that the oscillation adds is included.
     - The tone bench prints load_error_mv and load_drift_mv. The project
       rows load_precharge and load_settled hold the held voltage's error
       and the drift over the measurement below 5 mV at every corner; the
       mismatch samples print both.
   * - S2
     - With 28 fixed units and default code 41 the fast corner has little
       trim room once the transistors add a few percent.
     - Held: the default code gave 140.9 kHz at the fast corner (85 C) and
       106.4 kHz at tt (osc bench, schematic, ``signoff sim`` runs during
       design). The DAC now has 25 fixed units with default code 43
       (0.715 to 1.34 of the default), and the unit is resized so that the
       default code gives 100 kHz at tt.
     - Row freq_trimmed at every corner, and the code sweep.
   * - S3
     - If the controller stops CLK in the same cycle as it drops EN, a
       sequencer that samples EN never powers down.
     - EN low asserts pd and kick asynchronously in the sequencer, and the
       release is synchronised to CLK.
     - The powerdown bench drops EN from oscillation with CLK stopped at
       that edge.

4 Cases of the third review
===========================

The third review read the results of the first whole sign-off run against
the specification and the plan, and worked each case below through the
circuit or the benches. Each case names the failing case, its severity,
the fix and the run that covers it. Figures are from the schematic with
gm_a extracted, by ``signoff sim`` runs named in the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - case
     - failing case
     - severity
     - fix
     - test or run
   * - T1
     - The trimmed frequency missed by 2.13% at fast and 1.79% at slow,
       because the trim script predicted from f proportional to
       R_trim^-1/2 while the transistors follow about R_trim^-0.57.
     - serious
     - The trim bench takes its curve from a block run of the trim loop and
       stage B at the same corner. The curve is the square root of stage
       B's fundamental transconductance at each code's own swing, over the
       share of that swing that C1 sees (VMID's drop takes the rest).
     - Row freq_trimmed at every corner (trim bench), which also prints
       half_step_pct, half of the local code step.
   * - T2
     - Given a full 64-code sweep of a part off the curve's law, the trim
       script picked a code 3.5% from 100 kHz and printed 0.22%, although
       a code in the sweep measured within 0.3%. Given two readings, it
       used only the default code.
     - serious
     - One reading scales the curve. Two or more fit log f = a + b log
       curve, the fit's residual is interpolated between measured codes,
       and a measured code carries its measured error.
     - pytest cases on synthetic parts of known frequency (tests/cases/trim,
       part_*.csv): a full sweep off the law, two readings, a sweep with
       one code missing.
   * - T3
     - iout_peak_mismatch was met by 0.04 uA (8.04 to 11.07 uA over the
       eight samples), with an output DC offset from -1.52 to +1.61 uA.
     - moderate
     - A static block run over 16 seeds showed the single sense unit
       against the 32 output units setting most of the spread. Mirror units
       at L=2 with four times the area, and a loop reference of 23 nA for
       10 uA peak.
     - Row iout_peak_mismatch (tone, 8 samples), which prints
       iout_offset_ua in every sample.
   * - T4
     - The quadrature was 87.3 deg at tt and 86.82 deg in the worst sample,
       the same 2.7 deg short at every corner.
     - serious
     - One run for each candidate found 2.45 deg from VMID's 100 ohm
       source, through which the electrode current returns. Stage A now
       takes VMID through an 8 kHz low-pass in the core.
     - Rows phase and phase_mismatch. The tone bench prints the amplitude
       and DC offset of VOUT_I and VOUT_Q against VMID at every corner and
       in every sample.
   * - T5
     - READY rose at 164.5 us, fell at 170.5 us and rose again at 275.5 us
       (wake, tt).
     - moderate
     - amp_ok's window widens from 0.9 to 1.1 to 0.85 to 1.15 of the
       reference once amp_ok is high.
     - Rows ready_steady (wake) and ready_steady_creep (wakeslow, an IREF
       ramp that the amplitude follows with lag), each 0 falling edges of
       READY after its first rise, at every corner.
   * - T6
     - At power-down release IOUT swung from -16 to +83 uA within 1 us,
       then carried -1.3 uA until the kick was released.
     - serious
     - Both gate lines of the output mirror are held off in power-down, and
       stage C's tail rises after the mirror's cascode biases.
     - Rows iout_release (wake) and iout_entry (powerdown), each at most
       the rated 12 uA at every corner.
   * - T7
     - The tone bench held the electrode at -27 mV against a settled DC of
       -5.2 mV, and load_settled judged only the drift.
     - moderate
     - The fixture takes the held value from a late mean of the output
       current, and the tone bench holds until 550 us.
     - Row load_precharge (load_error_abs_mv at most 5 mV) beside
       load_settled.
   * - T8
     - VOUT_I and VOUT_Q sat 5.2 and 2.5 mV above VMID on peaks of 26 and
       23 mV (tt), so a demodulator that squares them with a comparator
       would see the crossings move by up to 11 deg.
     - moderate
     - Not fixed. About 1.5 mV of each is the buffers' systematic offset,
       and the rest at VOUT_I is the DC that the amplitude loop's servo
       sets at z+ to null the output mirror's offset. A demodulator should
       take both outputs against VMID through a DC block or a multiplier,
       as the datasheet says.
     - The tone bench prints vout_i_offset_mv and vout_q_offset_mv at
       every corner and in every sample, with no limit.
   * - T9
     - The trim bench kept a cache of readings in build/trim_readings, so
       drift runs shared one simulation.
     - moderate
     - The cache is gone. Every trim and drift run simulates its own block
       run, reading and confirmation, on 560 us runs that count eight
       periods from 400 us.
     - Trim and drift benches at every corner.

5 Cases of the fourth review
============================

The fourth review read the Verilog-A model, its block benches, the trim
bench on the model's curve, the sequencer's bench and flow and the planted
faults, without a part in them. It reran single benches and decks of its
own at the three corners and reported only what it could show. The cases
below carry its figures, which come from the model and from the schematic
with gm_a extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - case
     - failing case
     - severity
     - fix
     - test or run
   * - M1
     - The model counted the kick capacitor at z twice: the core's
       admittance at z already held its 0.295 pF, and the model drew it
       again from its own kick_b node. Counted once, the model was 1.96%
       off the transistors at slow (limit 2%).
     - serious
     - The block bench measures the kick capacitor from kick_b into z and
       takes it out of C1.
     - Row model_freq at every corner.
   * - M2
     - Stage A's fitted law against its A1 tail put the ratio of its z+ and
       z- gm 1.34% high at 0.6 uA at slow, and the frequency follows that
       ratio.
     - moderate
     - Stage A is a table of its measured gm at each output, at A1 tails of
       0 to 1.6 uA in steps of 0.2 uA, interpolated.
     - Row model_freq at every corner.
   * - M3
     - The sequencer bench never dropped amp_ok during a count. A sequencer
       that counts high clocks cumulatively passed it with 0 failures.
     - moderate
     - A clock-exact Icarus test of the RTL (55 checks), whose failures add
       to seqbench.failures, with drops of amp_ok during the count, on its
       last clock and one clock too late, and the time-out's edge.
     - Row sequencer_bench. The same mutant gave 5 failures, and the planted
       logic fault 9.
   * - M4
     - The sequencer bench ran the model on defaults copied from one earlier
       tt run, so a change to the amplitude loop never reached it.
     - moderate
     - The bench takes the model's card from its own block benches, window
       edges included.
     - Row sequencer_bench, whose run folder holds the card.
   * - M5
     - The make targets spectrum and sweep-model did not exist yet while the
       README described them.
     - moderate
     - Both targets were built, run and recorded (datasheet, section 10).
     - make spectrum and make sweep-model, recorded.
   * - M6
     - The planted fault of C1 at half its length is caught at the fast
       corner by the reading at code 43 alone, because a uniform C1 cancels
       from the curve's shape. The datasheet's words that the model's C1
       follows it were untested.
     - minor
     - The datasheet says that the fault moves the model's frequency through
       its C1 (the trim bench prints the model's frequency at code 43) and
       that the reading lies beyond the trim's reach.
     - fault_circuit_model, and the trim bench's model_default_khz.
   * - M7
     - The ripple pole was read from an AC response at one DC sense current,
       where the other half of the class-B rectifier is off. The model gave
       45 nA of A1 ripple at 200 kHz against the transistors' 36.8 nA, and
       the ripple moves the frequency by up to 1%.
     - minor
     - Two ripple poles fitted to the gain and phase of the A1 tail's ripple
       at 200 kHz under a 100 kHz sense current of 10 uA / 32 peak.
     - Row model_freq at every corner.
   * - M8
     - The DC servo's admittance at x was read open-loop, with the servo at
       a rail.
     - minor
     - Left out of gx (4 nS of 190 nS), as the datasheet says.
     - None beyond model_freq.
   * - M9
     - At the fast corner the model curve's f(16)/f(43) was 0.38% below the
       transistors', more than the 0.3% that the plan allots to the curve's
       shape. The first pick missed by 0.44% where 0.06% was predicted.
     - minor
     - Recorded in the datasheet. The trim bench's second reading moves the
       pick to code 15 (0.37%).
     - Row freq_trimmed at fast.
   * - M10
     - The model's parameter fits had no tests, and a reversed or
       sign-swapped DC sweep passed, as did an all-zero one.
     - minor
     - The sweep must rise with the sign of its gm. Tests of the large-signal
       range, the sweep order, the ripple poles, the window and the parsing
       on known answers and garbled inputs (bench/tests/test_model_params.py).
     - make test.

6 Cases of the review of the built first stage and the second-stage plan
========================================================================

The built first stage was run against cases of an application that its
benches did not hold, and the plan of the second stage was reviewed by hand
before design work. Figures of the failing cases come from ngspice on commit
7b230e6 at tt unless another corner is named, with gm_a extracted and the
other blocks on their schematics. V4, P1 and P3 to P5 concern the second
excitation frequency and the compliance monitor, which are not built yet,
and are listed here when those parts are.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - case
     - failing case
     - severity
     - fix
     - test or run
   * - V1
     - The frequency followed the controller's VMID source: untrimmed,
       96.94 kHz from 0 ohm, 101.23 kHz from 100 ohm, 110.11 kHz from
       300 ohm, and no steady oscillation from 1 kohm. C1, C2 and R returned
       to VMID, which carries the electrode's 10 uA, so a part trimmed on a
       100 ohm tester ran 4.2% low on a stiff VMID.
     - serious
     - C1 and C2 return to VSS. A new leaf, vref, drives the quiet node VQ
       from VMID through three RC sections (about 66 dB at 100 kHz) and a
       buffer, and VQ takes R, the kick switches, the reference inputs of
       stages A, B and C and the loop's references. Only the mirror's load
       and the electrode return through VMID.
     - Row vmid_source at every corner (vmid bench, VMID source of 0 and
       1 kohm with the clock stopped), the own row vref_margin, and the
       planted fault fault_vmid_return. In the CI run of commit 3239504
       the shift was 0.021, 0.012 and 0.025% at tt, slow and fast, and
       the fault was caught.
   * - V2
     - After the kick's release |IOUT| peaked at 14.0 uA (tt), 19.3 uA
       (fast) and 17.7 uA (mismatch sample 5) against the 12 uA rating, and
       the envelope then undershot to about 7.5 uA. The row iout_release
       stopped at the kick's release.
     - serious
     - The loop now starts just below its settled state. The ripple-pole
       diodes are held a little above their level while kicked, so the
       proportional sink acts from the first period (left empty, they took
       40 us to charge). The proportional sink is twice the sense current,
       and the integrator's preset follows IREF less a share of the bias,
       as the settled integral current does over the corners, set 15% of
       the proportional sink low, so that the integrator brings the
       amplitude up rather than down. The preset's V-to-I chain is four
       times the area and the integral path four units, for matching, and
       the output is set at about 9.2 uA, so that the mismatch of stage A0
       leaves room under the rating. The kick is 0.17 pF, below the final
       amplitude at the fast corner, and the DC servo is four times faster,
       so the output offset has mostly gone when the amplitude is up.
     - Rows iout_wake and iout_wake_mismatch (largest |IOUT| over the whole
       wake run, restart included), ready_time and ready_time_mismatch. In
       the CI run of commit 3239504, |IOUT| peaked at 9.46, 9.67 and
       9.47 uA at tt, slow and fast and at 11.42 uA over the samples, and
       READY came at most 228 us after the release at the corners and
       348 us in the samples.
   * - V3
     - After EN was low from 400 to 403 us the amplitude settled 394 us
       after the release at slow, READY rose 447 us after EN, and |IOUT|
       reached 12.14 uA at tt, because the loop's states kept what they had
       held.
     - moderate
     - Power-down and kick reset every state of the loop: the integrator is
       preset, the ripple-pole diodes are held at their start level, the
       window's filters are pulled low and the DC servo is held at VQ.
     - Row settle_restart at every corner, on the wake run's restart after
       EN is low for 3 us, and iout_wake over that restart. In the CI run
       of commit 3239504 the restart settled in 72.9, 77.8 and 88.8 us at
       tt, slow and fast, as the cold start did.
   * - P2
     - With C1 and C2 on VQ, a 6 uA output stage would give about 410 kHz
       of bandwidth and 1.3 kohm at 100 kHz, and 0.8 mV on VQ from the
       oscillator's own current.
     - serious
     - C1 and C2 return to VSS, so VQ carries only R's current. vref's
       output impedance at 100 kHz is about 120 ohm, mostly inductive,
       which the model holds. Its filter is three sections of
       res_high_po and MOS capacitors.
     - Row vmid_source, the vref bench's zout_100k_ohm and atten_100k_db,
       and the area estimate in the datasheet.

7 Cases at the limits of supply and temperature
===============================================

The built second stage was run at the four points of the operating square
(VDDA 1.62 and 1.98 V by -20 and 85 C) at tt, slow and fast, which the
locked corners do not reach, and its leaf netlists were read for faults of
the same kind. Figures of the failing cases come from ngspice on commit
cb2c51a with gm_a extracted and the other blocks on their schematics. The
cases R1 to R3 of this section are those of the netlist review and are not
the first review's R1 to R3. Figures after the fix come from ngspice on
commit a49f5bb (``signoff sim signoff/quadsrc.toml BENCH --corner
tt,slow,fast``, with ``--at`` for the points named) unless another run is
named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - case
     - failing case
     - severity
     - fix
     - test or run
   * - V5
     - The bias's start-up never let go. Its inverter, a 0.42/8 PMOS
       pull-up against a 2/1 NMOS on gn, could not pull su low at the
       core's operating gn of 0.64 V, so the start-up device kept sinking
       current from pg. Stage A0's tail was 0.900, 0.971 and 1.364 uA at
       1.62, 1.8 and 1.98 V (tt, 27 C).
     - serious
     - The start-up senses the core with eight core units against four
       long PMOS in series (0.2 to 0.5 uA), far below the core's current,
       so it turns fully off once the core conducts. The core's mirror and
       every output carry an LVT self-cascode, and stage C's start delay
       hangs on a replica diode of its own. The A0 tail then moves 0.41 to
       0.86% from 1.62 to 1.98 V over tt, slow and fast at -20, 27 and
       85 C, and the core starts in 3.2 to 4.0 us.
     - Row bias_supply at -20, 27 and 85 C at every corner (biasstart
       bench), and the planted fault fault_bias_supply, which restores
       the old start-up. On commit 34938c4 the fault gave 40.7, 65.7 and
       20.6% at tt, slow and fast and was caught.
   * - V6
     - From V5, stage A0 alone exceeded 1/R at -20 C and 1.98 V: IOUT
       23.1 uA peak with 5.2% THD at tt, 28.4 uA with 10.8% at slow, and
       READY never rose there. The wake-up reached 15.0 uA at slow, 85 C,
       1.98 V.
     - serious
     - V5's bias. At slow, -20 C, 1.98 V the wake-up still reached
       12.86 uA, because the integrator's preset lay above its settled
       level at the high supply. The preset now takes thirteen bias units
       out of its IREF copy instead of twelve, and the DC servo's pair is
       four times the area. Over the square the drift bench's merged runs
       give IOUT 8.90 to 9.44 uA, THD at most 1.77%, |IOUT| over the
       wake-up at most 11.74 uA (slow, -20 C, 1.98 V) and READY 130 to
       302 us. gmA0 R is at most 0.70 at the corners' points (slow, 85 C,
       1.98 V) and 0.74 over the mismatch samples, and the loop's range
       reaches 1.35/R at its weakest point (slow, -20 C, 1.62 V).
     - Rows iout_points, thd_points, iout_wake_points and ready_points at
       the four points at every corner (drift bench), and a0_share,
       a0_share_mismatch and gm_range (gmrange bench, ``signoff sim
       signoff/quadsrc.toml gmrange --samples 8``).
   * - V7
     - Over mismatch at slow, A1's 1.5 uA clamp left gmA short of range.
       READY never rose in one sample (untrimmed bench, commit 68b38f5).
     - serious
     - Clamp 2.5 uA, window entry edge 0.85.
     - Rows gm_range_sense_mismatch and ready_slow_mismatch.
   * - V8
     - THD reached 3.27% at slow, 1.98 V over mismatch, because the DC
       servo held stage B's input off VQ (commit 68b38f5).
     - serious
     - The servo feeds w, stage C's closed node.
     - Row thd_slow_mismatch.
   * - R1
     - The loop's ripple capacitors on dn and dn2 were PMOS devices to
       VDDA. A 30 mV step of VDDA moved the IOUT envelope by 14.4% at tt.
     - serious
     - The ripple capacitors are MIM to VSS, 8.3 pF each, as the PMOS
       devices gave at tt. The loop's own share of the step is then 0.35%
       at tt and 1.36% at slow, from runs with the step on one block's
       supply at a time. The envelope still moves 1.53, 10.35 and 2.36%
       at tt, slow and fast (CI run of commit c4e9ffb), at slow mostly
       through stage A's gm, which follows VDDA where its headroom is
       least (9.8% from gm_a's supply alone at slow). Not met at slow.
     - Row line_step at every corner, on the tail of the tone run. It
       stands in signoff/pending with its best figure, and the attempts
       are in "quadsrc design failures", section 2.
   * - R2
     - The trim DAC's core and outputs had no cascode. The B tail was
       1.084, 1.103 and 1.120 uA at 1.62, 1.8 and 1.98 V (tt, 27 C).
     - moderate
     - Low-voltage PMOS cascodes on the DAC's core mirror and on each
       output unit, the mirror units at L=8 for headroom when hot. The B
       tail then moves 0.19 to 0.39% from 1.62 to 1.98 V over tt, slow and
       fast at -20, 27 and 85 C. Stage B's gm still rises 3.3 to 4.9% over
       the same supply range from gm_b itself (trimdac bench at the
       square).
     - Row bias_supply, which takes the B tail as well as A0's, and row
       freq_drift.
   * - R3
     - In agc and buffer, ratios were drawn as wide multi-finger devices
       against single units, so they moved with the corner, since the
       kit scales its threshold shift with an instance's total width. A
       single unit copied 5 to 7% less at ss and 6 to 7% more at ff from
       agc's four-finger bias diode.
     - moderate
     - The bias, preset and clamp mirrors of agc and buffer's output
       ratio are counts of equal single-finger instances, which hold
       within 1% over the corners. The rectifier's diodes and their
       copies stay multi-finger against multi-finger of the same finger
       width, which moves about 1%. Splitting those as well took agc from
       106 to 230 devices and its whole-circuit run 27% longer.
     - Rows iout_peak, iout_points and iout_peak_mismatch. IOUT is 9.11 to
       9.20 uA at the corners and 8.93 to 9.29 uA over the samples (tone
       bench at tt with ``--samples 8``).
