========================================
quadsrc design review
========================================

1 Scope
=======

The plan of the macro was reviewed before design work by hand analysis of
worked cases, without simulation. A second review of the plan added three
cases later. Each finding below names the failing case, its severity, the fix
that was made or the reason for none, and the test or run that covers it.
Where a run is not built yet, the finding stays open in signoff/pending.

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
     - A window comparator at 0.9 and 1.1 of the reference on the filtered
       rectified current, with integrating nodes, and the sequencer restarts
       its count on any drop. Hysteresis is not built yet.
     - The wake bench prints ready_margin_us (READY after the amplitude has
       settled). The sequencer bench is not built yet.
   * - R10
     - 66 whole-circuit runs fit the 30-minute aim only with no margin.
     - moderate
     - Faults go on short benches, the load precharge costs no extra run,
       and the wall time of each CI run is recorded in the README.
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
