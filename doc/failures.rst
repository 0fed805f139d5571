========================================
quadsrc design failures
========================================

1 Failures met during design
============================

Each failure below was met in simulation on the way to the first cut, with
its cause and the fix that was made. All runs are on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - block
     - failure and cause
     - fix
   * - bias
     - The start-up pull-up (pfet_01v8 W=0.42 L=20) stopped the slow-corner
       run with a model error (negative Pclm in that bin).
     - L=8, the longest length the ss bin accepts there.
   * - agc
     - The clamp of the integral share sat in series with the PMOS copy only,
       and its 28 mV drop cut the copy from 0.53 to 0.33 uA in weak inversion.
     - The clamp is repeated in the diode leg, so both legs see equal drops.
   * - agc
     - An NMOS cascode used as the upper clamp pushed the V-to-I device into
       triode and halved its current.
     - Replaced by the matched PMOS clamps above.
   * - agc
     - With a stand-in output mirror, the DC offset of the sense leg flowed
       through the rectifier and the proportional path starved slice A1, so
       the oscillator stayed damped.
     - The real cascoded mirror keeps the sense offset small against the
       0.2 uA reference; the rectifier's DC response is a known limit of
       this loop (datasheet, section 5).
   * - buffer
     - With a standard-threshold PMOS mirror load (Vth about 1.0 V) the
       diode-side input device fell into triode at the slow corner.
     - pfet_01v8_lvt load.
   * - levelshift
     - After VDDD fell, the internal complementary input sat part-way on and
       drew 0.38 nA from VDDA.
     - The VDDA-side default also clears that node.
   * - outmirror
     - Copies made as one device of many fingers did not hold a ratio of 32
       at ss and ff, because the kit scales its corner threshold shift with
       the total width of an instance (33.9 at ss, 30.9 at ff).
     - The x32 outputs are 32 repeated unit instances.
   * - trimdac
     - A plain beta multiplier at stage B's current density compressed the
       gm span to 0.576 and 1.68 of the default (the law wants 0.549 and
       1.786), and DIBL moved its current by 4% over the supply range.
     - Degeneration under the unit device and an NMOS cascode on the K
       branch.
   * - trimdac
     - Standard PMOS mirrors left the cascode 9 mV at the slow corner.
     - LVT PMOS mirrors behind a standard-threshold header, so power-down
       still has an off standard device in series.
   * - quadsrc
     - The first whole-circuit run oscillated at 143 kHz at tt. The trim
       bits of the test fixture came out as 1.8 V times the wrong number,
       because braces inside a B-source expression are not evaluated as a
       parameter expression, so every segment was shorted (code 63).
     - The bits are computed as parameters first.
   * - quadsrc
     - The slow-corner run stopped at 4 ps with a time step too small on a
       trim input driven by a B-source with no source impedance.
     - Every fixture input has 50 ohm of source impedance.
   * - biasstart
     - The bench read 90 us (never settled) because trapezoidal integration
       rang by 9% on the probed diode currents.
     - The bench integrates with gear; the bias itself settles in about
       1 us.
   * - tone
     - Iterating the electrode precharge took three whole-circuit runs of
       up to 8 CPU minutes with mismatch.
     - The fixture holds the 47 nF at 100 kohm times the output's own DC
       current until the bias settles, so one run does.
   * - quadsrc
     - The slow corner did not oscillate. The kit's models are binned, and
       without the simulator option wnflag a device of several fingers took
       the bin of its total width; the preset source of the amplitude loop
       (pfet_01v8 W=4 L=2 nf=2) then fell in pshort_model.20, whose Vsat is
       negative at -20 C, and carried no current.
     - Every simulation sets wnflag=1, so bins are chosen by finger width,
       as the kit's own xschem test benches do.
   * - gm_a
     - Still no oscillation at the slow corner: the PMOS tail of slice A0
       (W=2 L=4) had 0.17 V left at ss, 1.62 V, -20 C, carried 669 nA
       against 881 nA in the NMOS tail, and the difference set a 9 mV
       offset at z+ and 0.2 uA of DC in the sense leg, which the amplitude
       loop read as amplitude.
     - Both PMOS tails are W=8 L=4, deeper in weak inversion; the tails
       then differ by 8% and the offset is 4 mV.
   * - agc
     - The slow corner still sat still: the integral share was clamped at
       0.55 uA there, which gave gmA R = 1.11 against losses of about 1.05,
       and the 0.5 uA preset charged Cint for 54 us, longer than the 32 us
       kick, so the loop started low and climbed for hundreds of us.
     - Clamps at 1.25 uA, and a 2 uA preset into four replicas of the
       V-to-I device, so the preset value is unchanged and reached within
       the kick. The slow corner then oscillates at 85.7 kHz (osc, slow).
   * - trimdac
     - The default code gave 106.4 kHz at tt and 140.9 kHz at the fast
       corner, so code 0 (0.74 of the default) could not reach 100 kHz
       there: the second review's case on trim room held, and worse.
     - 25 fixed units with default code 43 (0.715 to 1.34 of the default),
       and a unit of 7.3 um in place of 5.8 um, so the default code gives
       100 kHz at tt.
   * - powerdown
     - The bench printed no figure: the EN-low current was a vector of the
       first transient's plot, which the second transient no longer sees.
     - Its value is carried over in a variable.
   * - agc
     - After these fixes the wake bench settled in 606 us at the slow corner
       and the agcstep bench overshot by 28% at tt. The loop was preset
       above the need at tt and fast and below it at slow, and a
       proportional gain of 1/2 could not hold back the startup overshoot,
       which the integrator then unwound with the 110 us time constant of
       its zero.
     - Proportional gain 1 (error current straight into the A1 diode), a
       0.3 pF kick through 50 kohm that starts z+ near its final swing,
       and a 3 uA preset into eight replicas (0.375 uA each) that settles
       within 10 us. Settling became 199, 313 and 314 us at tt, slow and
       fast.
   * - agc
     - A 10% step of IREF then overshot by 38% at the slow corner, because
       the reference entered the proportional path as well as the
       integrator, and the PI zero shows in the step response.
     - The proportional path's startup boost comes from the bias (0.25 uA)
       and not from IREF, so a reference step reaches the integrator alone
       (I-P structure). The overshoot fell to 0.1% at tt and 5.6% at slow.
   * - quadsrc
     - With the larger kick, tt runs stopped at 33 us with a time step too
       small, where the bench's precharge switch opened within a clock of
       the kick release.
     - The precharge opens at 30 us over 1 us.
   * - quadsrc
     - The fast corner then stopped at the power-down release (3 us) with a
       time step too small on the VDDD source.
     - Every simulation integrates with gear, which at 200 steps a period
       adds no damping that the amplitude loop does not absorb. A 10 ns
       step limit also passed, at five times the CPU time.
   * - osc
     - The osc bench found no frequency at the slow corner once the trim
       was recentred (81 kHz): 20 periods from 450 us did not fit before
       700 us.
     - The count starts at 350 us, which fits 60 kHz, and uses crossings of
       the mean of VOUT_I, so that an offset cannot hide them.
   * - agcstep
     - At the slow corner the amplitude was still settling from start-up in
       the bench's window before the step (450 to 550 us), which spoiled
       the overshoot figure.
     - The step is at 650 us and the bench runs to 1.2 ms.
   * - agc
     - The preset and the startup boost both came from the bias, whose
       current is lowest at the slow corner, where the loop needs the most
       A1 current, so the slow corner settled in 481 us and the fast one
       overshot.
     - The preset is fed from IREF (18 units of its 0.2 uA diode) and the
       boost, still from the bias, is cut to about 0.17 uA, with eight
       integrator capacitors. Settling became 90, 265 and 228 us.
   * - gm_b
     - The crossing run put the PMOS tail of stage B 4.5 mV into triode at
       code 63, ss, 1.62 V, -20 C.
     - PMOS tail and pair twice as wide; the margin is 46 mV there.
   * - agc
     - The first whole sign-off run left four of eight mismatch samples at
       tt without oscillation, and a nominal output offset of -2.6 uA. The
       sense leg's DC reached the 0.2 uA reference, so the rectifier read
       it as amplitude and the loop never released A1.
     - A DC servo integrates the difference of the rectifier's two halves
       on 14 pF and feeds it back as a current into x, which moves the
       output DC one for one. The nominal offset fell to 0.06 uA and every
       sample oscillates.
   * - agc
     - With the servo, the mismatch samples ranged from 6.3 to 12.5 uA
       peak. The integrator's copies and references were single units of
       W=1 L=2, each with about 10% current mismatch in weak inversion.
     - Units of four times the area (W=2 L=4 on the rectifier's diodes,
       W=4 L=4 on the reference, W=4 L=8 on the IREF diode).
   * - osc, trim, drift
     - The drift bench read 143 kHz at tt, 85 C, 1.98 V while z+ ran at
       100.0 kHz: the buffer's output carried a ripple of about 0.5 mV near
       7 MHz, whose slope exceeds the signal's at the crossings and added
       crossings.
     - The frequency is counted on a bench probe of VOUT_I through two
       1.6 MHz poles.
   * - outmirror
     - A trial with a mirror gain of 64 (and a sense leg of two units),
       which halves the swing at z+, brought the fast corner's trim error
       from 2.13% to 0.76%, but moved the phase to 84.4 to 84.8 degrees at
       every corner. Halving the DC servo's gain did not change that, and
       the cause was not found.
     - Reverted to a gain of 32; the trim row stays open.
   * - outmirror, bias
     - At the power-down release IOUT swung from -16 to +83 uA within 1 us
       (wake, tt). In power-down om_n floated near 0.7 V, so the mirror's
       PMOS gates were on. The NMOS half came up first on its fast cascode
       bias, and once the PMOS cascode bias (1 uA into about 2 pF) came
       down, the PMOS diode recharged om_n through its x32 copy. Holding
       the gate lines at their off rails alone still gave +27 and -15 uA,
       because the halves then came on at different times, and holding
       om_n alone left -16 uA at power-down entry.
     - Both gate lines are held off in power-down, and stage C's tail is fed
       through about 2 us of RC, so it rises after the cascode biases and
       both halves follow one tail current. With the holds sized as in the
       next entry, the release peak is 1.6, 2.2 and 5.1 uA at tt, slow and
       fast.
   * - outmirror
     - With equal holds (W=0.42 L=0.5 on both gate lines) power-down entry
       at the fast corner put 11.7 uA into the electrode (powerdown, fast,
       EN falling at 300 us), because the NMOS line, with half the PMOS
       line's capacitance, switched off first. Weaker holds on both lines
       (L=8) gave 20 uA.
     - The PMOS hold is W=2 L=0.5 and the NMOS hold W=0.42 L=4. The entry
       peak became 5.0 uA at fast, where the sine stood at 3.3 uA at the
       edge.
   * - agc
     - READY rose at 164.5 us, fell at 170.5 us and rose again at 275.5 us
       (wake, tt). The amplitude dipped by about 10% while the DC servo
       settled, and the window's lower comparator node sat near the NOR's
       threshold for tens of microseconds.
     - The window widens from 0.9 to 1.1 to 0.85 to 1.15 of the reference
       once amp_ok is high.
   * - agc
     - The first cut of that hysteresis built its pull-ups from fingers of
       2.2 um against the reference's 4.4 um, and amp_ok never rose at tt:
       the narrow fingers carried more current per um than the reference.
     - Every window pull-up uses the reference's finger, and each 5% step is
       a stacked pair of units.
   * - tone
     - The tone bench held the electrode at -27 mV against a DC of -5.2 mV.
       The fixture's mean ran through an RC from time zero over a third of
       t_hold, so the kick phase (-1.3 uA) and the start-up weighed in. The
       reference DC was a plain average over 250 us, which a part period of
       the 9.5 uA tone moved by about 9 mV. With a late mean the hold at
       350 us still missed by 19 mV, because the DC servo brings the output
       DC from -2.8 uA to about +0.04 uA with a time constant of about
       100 us.
     - The fixture averages over the last 100 us before t_hold through
       three 10 us poles, the tone bench holds until 550 us and measures
       from 570 us, and its reference DC comes through the same filter. The
       error became -3.0 mV at tt.
   * - trim
     - With a curve of stage B's small-signal gm from the block run, the
       fast corner's trim still landed 1.44% low (code 11, half step
       0.33%), while the slow corner came to 0.011%. The swing at z is the
       o current over gmB, 41 mV at code 11 against 23 mV at code 43, and
       the pair's fundamental gm at that swing is 1.5% below its
       small-signal gm.
     - The curve takes stage B's fundamental transconductance at each
       code's own swing, from the small-signal gm and DC steps of 30 and
       60 mV each way. The fast corner came to 0.017%.
   * - trim, drift
     - A count of 12 periods from 300 us on a shorter run missed the osc
       bench's 700 us count by 0.28% at the slow corner's -20 C and
       1.62 V, where the amplitude loop still rings and moves the
       frequency by about 0.4% between 300 and 450 us.
     - The count starts at 400 us and takes 8 periods, which agrees with
       the 700 us count within 0.01% at tt, slow and fast.
   * - quadsrc
     - VOUT_Q lagged VOUT_I by 87.3 deg at every corner. One run for each
       candidate placed the causes (tone bench at tt, schematic). Removing
       the gmA ripple at 2f with a bench filter on the A1 reference moved
       the lag by 0.54 deg. An AC run gave 0.08 deg of excess phase in
       stage A and 81 nS at z+ (gm_a's outputs), worth 0.37 deg. The two
       buffers lagged by 0.76 deg each, which cancels. The other 2.45 deg
       came from VMID's 100 ohm source. The electrode current returns
       through it and leaves 1 mV on VMID in phase with z+, which reached
       stage A's p input and acted as a negative conductance of gmA/26 at
       z+. With VMID's source at 0.01 ohm the lag was 89.75 deg. The same
       drop explains the 84.4 deg of the earlier trial with a mirror gain
       of 64.
     - Stage A takes VMID through a 1 Mohm, 20 pF low-pass in the core
       (8 kHz), which carries no DC and is shorted while kicked. The lag
       became 89.6 deg at tt.
   * - trimdac
     - With the quiet VMID the default code ran at 107.0 kHz at tt, since
       the loop no longer needs the extra gmA that the drop had taken.
     - A trim unit of 8.2 um in place of 7.3 um: 101.4 kHz at tt and
       130.7 kHz at the fast corner (osc, schematic).
   * - outmirror
     - The output peak ranged from 8.04 to 11.07 uA over the eight mismatch
       samples. A static block run of stage C, the output mirror, the bias
       and the amplitude loop over 16 fixed seeds, which solves for the
       swing at which the integrator's input current averages to zero over
       a sine, put the spread at 6.9% (one sigma). Four times the area on
       every mirror unit brought it to 4.0%, and nine times the area on the
       rectifier's 1:10 copies as well to 3.2%. The single sense unit
       against the 32 output units set most of it.
     - Mirror units at L=2 (NMOS W=4, PMOS W=8), with the cascodes as
       before. The samples then ranged from 8.90 to 10.14 uA.
   * - tone
     - With gm_a extracted the tone bench stopped at every corner with no
       vector ia, because the extracted netlist renumbers its devices and
       the bench probed stage A's tail devices.
     - The bench reads the tails' references where they are made, in the
       bias and the amplitude loop.
   * - biasstart
     - Planting a start-up enable on the wrong phase of pd left the bias
       core at 1.4 pA, and the bench still read a start-up of 1.25 us,
       because a core that never starts settles at once to zero current.
     - A final current below a quarter of 1 uA counts as not started within
       the run (90 us). The planted fault then fails bias_start at every
       corner.
   * - trim
     - With the quiet VMID, the curve of stage B's fundamental gm alone left
       the trim at 1.23% at slow and 1.00% at fast (half steps 0.93 and
       0.38%). The electrode current's drop on VMID is in phase with z+, and
       C1 returns to VMID, so C1 sees only 1 - k of the swing, with k = R_vmid
       times 10 uA over the swing, 3 to 5% and rising with gmB. Before the
       quiet VMID the same drop at stage A's input had cancelled it.
     - The curve takes f as the square root of gmB over 1 - k, with R_vmid
       the fixture's 100 ohm. The trim came to 0.08, 0.63 and 0.24% at tt,
       slow and fast, each within half of the local step.

   * - model
     - The model's bias, rectifier, window and amp_ok states settled at half
       their value in the whole-circuit fixture, and the oscillation died
       after the kick. Each state was an internal node with a conductance of
       1 nS or 1 pS, and the sign-off's rshunt of 1e12 ohm on every node
       took its share.
     - The states use 1 uS, so the 1 pS shunt is negligible.
   * - model
     - At the slow corner the model run stopped at the kick's release with a
       time step too small, because the kick's charge step followed the
       level shifter's nanosecond edge through a tanh of 50 mV width.
     - The step reaches z through an internal node with the schematic's
       50 kohm and 0.3 pF, as in the core.
   * - model bench
     - Stage C and the mirror gave IOUT over the current into w of 13.7
       instead of 31.4, with the mirror's input at 0.48 V. In the block
       deck, the trim loop of stage B's admittance instance took the node
       name of the mirror's bias, so the mirror's cascodes were starved.
     - Node names of every block instance are now distinct. The ratio came
       to 31.4 at tt, as the whole circuit shows (IOUT over stage B's
       current at VOUT_I's 28.4 mV).
   * - model
     - The model ran 3.9% above the transistors at the slow corner. Stage
       A's z- output gives up to 22% less gm than its z+ output there at the
       higher A1 tails, and the model had used one ratio averaged over all
       tails.
     - Each output has its own law against the A1 tail. The slow corner
       came to 1.24%.
   * - trim
     - At the slow corner the trim script rejected the model's curve,
       because codes 1 and 2 read 59.6 and 58.2 kHz between 53.3 and 54.6
       kHz. Their ninth crossing fell after the 560 us end of the run, and
       the failed measure kept the previous code's time.
     - The model curve runs to 800 us, both times are cleared before each
       code, and a code without them prints nothing, so the bench stops.
   * - seqflow
     - With a hold margin of 0.1 ns, the extracted fast-corner hold slack
       was 0.097 ns on removal checks from the reset synchroniser through the
       reset buffers. The flow repairs from estimated parasitics.
     - A hold margin of 0.25 ns, which gave 0.258 ns extracted at the cost of
       ten more repair buffers.
   * - seqflow
     - OpenROAD crashed with signal 11 in the fanout violation count when no
       fanout limit was set.
     - The constraints set a fanout limit of 10, and the script runs the
       check-type report first.

   * - model bench
     - The window's edges read at the fast corner put the loop's settled
       level (0.946 of the window's reference) below the low edge (1.016),
       which the transistors' READY contradicts. The edges were read as the
       DC sense current times the rectifier's slope below the window, and
       the rectifier's dead band offsets that product.
     - The edges are read as the rectified current that the proportional
       path takes at each edge, which the comparators take too. The fast
       corner then gave 0.86 to 1.07 around 0.946.
   * - model bench
     - Under the sign-off the window's DC sweep lost its hysteresis (the
       high edge read the same with amp_ok low and high), and the first CI
       run spent 230 to 290 s of CPU time in each loop deck, 41.8 minutes in
       all. The sign-off runs ngspice in HSPICE compatibility, in which every
       point of a DC sweep is solved from scratch: 287 gmin-stepping runs a
       deck, and no state carried from one point to the next.
     - The window is read with amp_ok held low and held high, and both it
       and the V-to-I on slow transient ramps in a deck of their own. The
       loop decks take 5 and 9 s.

   * - vmid bench
     - The first count took both outputs against VMID and read 24 deg of
       phase shift at 1 kohm, while the frequency moved by 0.027%. With
       1 kohm behind it VMID carries 10 mV of the electrode current, in
       phase with VOUT_I.
     - Both outputs are taken against VSS, as the tone bench takes them.
       The datasheet says that a demodulator must not take them against a
       VMID with a high source resistance.
   * - vref
     - The first cut gave 42.4 dB at 50 kHz at the fast corner, where a
       res_high_po_0p35 unit of L=90 is 82.5 kohm, so each section was
       14.9 us.
     - 18 units and four MOS capacitors a section, 17.8 us at fast and
       46.6 dB.
   * - vref
     - The first cut's output impedance was 730 to 820 ohm at 100 kHz. The
       drain conductance of its L=1 pair set the first stage's gain.
     - L=4 pair, an 8 uA output stage near weak inversion, 0.33 pF of
       compensation with 70 kohm in series. About 120 ohm.
   * - vref
     - A PMOS load of W=1 L=0.5 units gave up to 24 mV of offset in eight
       samples, and an LVT pair a sigma of 2.7 mV (the kit's LVT NMOS
       matching is 5.5 mV um against 3.4 mV um).
     - W=4 L=2 load units and a standard-threshold pair, sigma about 2 mV.
   * - vref bench
     - A parameter in braces inside .control is not evaluated, and a
       parameter named ln collides with the ln() function.
     - Literal times in the control block and other names.
   * - agc
     - After the kick the amplitude overshot to 14 uA at tt and 19 uA at
       fast. The ripple-pole diodes started empty, and their MOS
       capacitors took 40 us to charge, so the proportional sink was
       missing while the envelope grew.
     - The diodes take 0.25 uA each while kicked, which holds them a little
       above their settled level. A first try with 0.5 uA starved the A1
       tail for 10 us after the release and halved the amplitude.
   * - agc
     - At the slow corner the integrator reached only 0.37 of the 0.54 uA
       that its preset replicas carried, because the standard-threshold
       preset switches at mid-rail left 42 mV across them.
     - LVT switches of W=2.
   * - agc
     - A preset from IREF alone was 10% high at tt and 40% high at fast
       against the integral current that the loop settles at, while the
       slow corner needed more. The settled integral current falls as the
       bias, which sets stage A0, rises.
     - The preset is IREF less a share of the bias through the same
       replicas.
   * - agc
     - With the preset at the settled level, mismatch samples overshot by
       up to 26%, because stage A0 carries 80% of gmA and its mismatch
       moves the settled A1 tail by several times its own error.
     - Twice the proportional sink and a preset 15% of it low, so the
       amplitude starts below its level and the integrator brings it up.
   * - agc
     - The integrator's reference and sinks made as two units in series for
       matching moved the settled amplitude up by 13%, because stacked
       units in weak inversion do not carry the current of one.
     - Four parallel units of the same length for the reference and the
       sinks, with Cint four times as large.
   * - core
     - The 0.3 pF kick put 1.4 times the final amplitude on z+ at the fast
       corner, where the kick scales with VDDA and the final amplitude
       falls with gmB.
     - A 0.17 pF kick, below the final amplitude at every corner.
   * - bias
     - In a mismatch sample IOUT reached 12.1 uA for 1 us when stage C's
       tails came up after the power-down release.
     - Stage C's tail reference starts through twice the resistance, over
       about 15 us.
   * - wake bench
     - READY falls with EN, before pd rises again, and the first count took
       that fall as a drop of READY while enabled.
     - A wake-up ends where EN starts to fall.
   * - model bench
     - The blocks deck still had the old pin counts of core and bias and
       failed in ngspice.
     - New pins in the blocks deck and the loop instances.
   * - model
     - vref's output impedance is mostly inductive at the tone (about
       1 mH with the first cut). Modelled as its resistance alone, the
       model ran 0.8% high.
     - Its resistance and inductance are read at 100 kHz and put in the
       model through a branch.
   * - model
     - The filter's sections load one another, so they are not three
       separate poles.
     - One fit of three equal sections from the transfer and the input
       admittance at 1 kHz.
   * - biasstart bench
     - The bench failed once bias gained the output for vref.
     - The bench loads that output with a diode as the others.
   * - model
     - After the loop's changes for the wake-up the model ran 6.3% high at
       tt (101.59 kHz against 95.53 kHz). The DC servo, four times faster
       than before, feeds x a current in quadrature with the tone that
       lowers the frequency, and the model left the servo out.
     - The loop deck reads the servo's current into x against a sense
       current at 100 kHz, and the model integrates the sense current
       through the ripple poles and one pole of its own into x. The model
       bench then gave 0.04, 0.49 and 0.45% at tt, slow and fast.
   * - agc
     - An integrator preset above the settled level, and a window that
       read one unit of the integral path against its own units, left
       mismatch sample 6 with READY never rising: its settled level lay
       outside the window.
     - The integral path is four units (reference and sinks) and Cint
       sixteen MOS capacitors, so the integral rate holds.
   * - tone bench test
     - The synthetic tone of the bench's test settled at 0.4 ms, after the
       window start moved to 0.37 ms, and the test failed on too few
       crossings.
     - The test's tone settles at 0.35 ms, before the window.
   * - amplitude loop
     - At -20 C and 1.98 V the amplitude loop loses control: IOUT runs at
       22.8 uA peak with 5.2% THD at tt and 26.9 uA at slow, and at the
       fast, passives high crossing (ff, 85 C, 1.98 V, resistors and
       capacitors high) at 33 uA with 11% THD. The drift bench reads only
       the frequency, which falls with the tanh compression (94.67 kHz at
       slow), and the amplitude rows are judged at the corners, so no row
       failed. Runs of a copy of the tone bench with more saved nodes
       (tt and slow at -20 C and 1.98 V, commit 8ae856e) show the
       integrator at its floor (0.17 V at tt, 0.01 V at slow), so the A1
       tail's integral share is zero, while the summed stage A tails have
       risen with the supply (1.83 uA against 1.64 uA at 1.62 V): stage A0,
       from the bias, gives more gmA than 1/R on its own. The rectifier
       amplifier's output then runs into VDDA. The same runaway leaves the
       crossing at 61.3 kHz untrimmed and 70.8 kHz at 27 C and 1.8 V, so
       the trim needs code 63 and leaves 1.07% of room, below the 3% of
       row trim_room.
     - The bias's start-up never let go, so stage A0's tail rose 44% from
       1.8 to 1.98 V. With a start-up that turns off once the core
       conducts, cascodes in the bias and the trim DAC and the loop's
       changes below, the drift bench's merged runs on commit a49f5bb give
       IOUT 8.90 to 9.44 uA and THD at most 1.77% over the square at every
       corner, and gmA0 R at most 0.70 (gmrange bench, slow, 85 C,
       1.98 V). The crossing's trim room is 2.15% (``make crossings`` and
       the trim bench at that crossing on commit 5f5eda5, pending as
       crossing_trim_room).
   * - records
     - ``make sweep-model`` and ``make spectrum`` failed on commit 3239504
       with an unknown subcircuit vref, because the records configuration
       left vref out of its benches' cells. The freq_code plot then found
       no transistor points at the slow corner, since code 0 there is too
       slow to count in the osc bench's window and signoff then writes no
       row values for that corner.
     - vref in the records configuration's cell lists, and the plot reads
       each osc run's own count and leaves out a code without one.
   * - powerdown bench
     - When the bench was shortened, EN's fall moved from 300 to 200 us
       while CLK still ran 300 pulses, so the clock ran 100 us into
       power-down and through the window of the power-down current, against
       the bench's own condition that CLK stops at EN's fall. The CI runs
       of commits 3239504 and 8ae856e used it.
     - The pulse count follows t_dis, one a microsecond. Rerun at tt, slow
       and fast, the figures were the same to four digits (36.65 against
       36.66 nA at fast and 85 C).
   * - CI time
     - The CI run of commit 145e80c on a clean clone passed both
       configurations but took 1913 s of wall time and 211.5 CPU-minutes,
       over the 30 minutes and 200 CPU-minutes allowed. The wake bench's
       restart and the vmid and vref benches had been added, and the tone
       and agcstep benches ran the 1 MHz clock through the whole run,
       whose edges took about half of their CPU time.
     - The osc, tone and agcstep benches, which do not read READY, stop
       CLK after 60 pulses, once the kick is released, as the frequency
       runs of the trim, drift and model benches already did. At tt the
       tone bench's figures were the same to four digits (THD 0.7333%,
       95.974 kHz, 71.70 uA), its CPU time fell from 125 to 63 s, and
       agcstep's from 168 to 94 s (overshoot 0.056% before, 0.096% after).
       Counting the osc bench's frequency from 160 us instead of 250 us
       would have saved more, but read 0.39% low at the slow corner, where
       the amplitude is still rising, so the count stays at 250 us.
   * - bias
     - The first start-up that lets go (four long PMOS in series against a
       sense device of eight core units) made the core take 14 to 20 us to
       start, against 1.2 us before. Stage C's delay network, two resistors
       and two MOS capacitors, hung on the core's PMOS gate line pg and held
       it low while it charged.
     - The delay network hangs on a replica diode of its own (pr), which
       power-down pulls to VDDA. The biasstart bench then gave 1.1 to 1.4 us
       at tt, slow and fast over -20, 27 and 85 C, and 1.1 to 1.7 us over
       eight mismatch samples at tt.
   * - trimdac
     - The first cascoded trim DAC met the B tail's supply change (0.17 to
       0.27%), but an operating-point sweep of codes 0, 43 and 63 found the
       diode-side cascode in triode when hot (Vds - Vdsat down to -134 mV at
       fast, 85 C). With pg taken at the cascode's drain, the mirror's own
       Vds and the cascode's share one VSG, which falls to 0.30 V at fast
       and 85 C.
     - Mirror and output units at L=8 raise VSG by about 80 mV, the
       cascodes are W=4 L=2 for a lower Vdsat, and the cascode bias diode
       is two units of L=4.5. The least margin is then 66 mV (XM8, slow,
       -20 C, 1.62 V, code 0) and 30 mV at the slow, passives low crossing.
   * - trimdac
     - With the cascodes the outputs lost the extra current that their
       larger Vds had given. The B tail at 27 C and 1.8 V fell 4.1% at tt,
       1.7% at slow and 6.0% at fast, and the trim room at the fast,
       passives high crossing fell from 1.77 to 0.04%.
     - The DAC's resistor unit is 7.9 um instead of 8.2 um (about
       8.8 kohm), which brings the untrimmed frequency at tt back to
       95.8 kHz and the crossing's room to 1.76%. The code law is the same.
   * - bench fixture
     - The supply step's time parameter was first named t_step in the
       common fixture. The agcstep bench sets its own t_step before it
       includes the fixture, and ngspice keeps the last .param of a name,
       so the step of IREF would never have come.
     - The fixture's parameters are t_supply, dv_supply and t_supply_hold.
       agcstep at tt gave the figures of the previous commit again.
   * - drift bench
     - The first clock gate of the merged run, which stops CLK once READY
       has risen, capped its latch node inside the source's condition, so
       the source switched on and off around 1 V and the run took 104 s
       instead of 97 s at tt.
     - The latch node charges in proportion to 1.2 V less its voltage. The
       clock then stopped about 0.5 us after READY, after a whole pulse.
   * - agc
     - After the bias's fix the wake-up at slow, -20 C, 1.98 V still
       reached 12.86 uA (wake bench at that point), because the
       integrator's preset lay above its settled level at the high supply.
     - The preset takes thirteen bias units out of its IREF copy instead
       of twelve, 31 nA less of A1 tail. The peak is then 11.40 uA there.
   * - agc
     - Once the loop's ratios were split into units, their mismatch draws
       changed and wake sample 4 peaked at 12.14 uA. That sample carries
       4.5 uA of output DC at the kick's release, and the DC servo's
       offset current into x adds to it.
     - The DC servo's pair at four times the area (11.81 uA), and the
       thirteenth preset unit above. All eight samples then stay at or
       below 11.22 uA.
   * - gmrange bench
     - The first bench read the loop's range on stage A's z+ output. At
       slow, -20 C, 1.62 V that read 13% high and hid a range of 1.29/R
       with the clamp at 1.25 uA.
     - The bench reads the current that z- delivers into x, net of its
       own output conductance, and the integrator's clamp is 1.5 uA
       (six units a leg). The weakest point then gives 1.35/R.
   * - agc
     - The rectifier's diodes and their copies, split into single units,
       took agc from 106 to 230 devices and its whole-circuit run from
       69 to 87 s at tt. Stacks of wide units in series instead lowered
       IOUT by 4.6%.
     - Those ratios stay multi-finger against multi-finger of the same
       finger width, which moves about 1% over the corners.
   * - agc
     - Over mismatch at slow, -20 C, 1.62 V the loop ran out of range.
       With the sense leg at a 9 uA tone's mean, the proportional sink
       took its share of A1's tail and the 1.5 uA clamp left gmA at
       1.197/R (1.045/R in the worst of 20 samples). Whole-circuit
       samples settled low with READY never rising.
     - The clamp is ten units a leg, 2.5 uA. gmrange's third section
       then gives 1.426/R at slow, -20 C, 1.62 V and 1.295/R at least
       over the 20 samples.
   * - agc
     - In one sample at slow, 1.62 V, IOUT settled at 8.7 uA but its
       filtered level stayed outside the window's entry range of 0.9 to
       1.1, so READY never rose.
     - The entry edge is 0.85 and the held edge 0.8. READY then rose
       114 to 213 us after the release in the three samples at slow at
       1.62 and 1.98 V.
   * - agc
     - THD reached 3.27% at slow, 1.98 V in one sample, mostly HD2. The
       DC servo fed x, so it nulled the output's offset by holding z, and
       with it stage B's input, off VQ.
     - The servo feeds w, stage C's closed node, which moves the output
       DC alone. THD is then 2.29% at most over the three samples at
       slow, where the stages' own offsets still hold z up to 11 mV from
       VQ.
   * - agc, vref, core
     - With the servo on w the 30 mV step of VDDA moved the IOUT envelope
       3.08% at tt. During the step's 1 us edge VQ rose 0.6 mV, because
       the buffer's Miller capacitor had to be charged as o1 followed
       VDDA, and kick_b coupled the step into z through the kick
       capacitor. Both kicked the oscillator, by about 0.8 mV at x.
     - vref's C2 on the mirror diode, equal to its Miller capacitor,
       makes the mirror carry o1 with VDDA, and the kick capacitor is
       driven from kick, which rests at VSS, into x, so z+ still swings
       positive first. The step then gives 1.53% at tt. vref's phase
       margin falls to 62.3 deg at fast, hot and 1.62 V and 61.9 deg at
       slow with passives low (crossings), against 65.6 and 63.3 in the
       crossings run of commit 3239504.
   * - vref
     - The first try at the VQ rise was a capacitor from o1 to VDDA
       (0.2 and 0.5 pF). It took the buffer's phase margin at tt from
       72.0 to 49.8 and 40.7 deg (vref bench) and left the step at 2.84%
       at tt with 0.2 pF (tone bench, both on a copy of the tree). C2 on
       the mirror diode alone, with the kick still from kick_b, gave
       2.98%, and 0.64 pF there 3.32%.
     - C2 of 0.32 pF on the mirror diode together with the kick from kick
       into x, as above.

2 Missed limits
===============

Row line_step is missed at slow after five attempts and stands in
signoff/pending with its best figure. Rows that are still unmet stand there
with their best figure, and the attempts at every row that has missed are
counted below.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - row
     - attempts
     - what was tried
   * - freq_trimmed
     - 3
     - (1) 25 fixed units, default code 43 and a longer unit, after 28 units
       and code 41 could not reach 100 kHz at the fast corner; (2) a mirror
       gain of 64 against stage B's compression at low codes, reverted for
       the phase. The code sweeps show f following about R_trim^-0.57 rather than
       the law's R_trim^-1/2, so the law's pick lands 1.8% high at the slow
       corner and 2.1% low at the fast one. (3) The trim bench takes the
       curve from a block run of the trim loop and stage B at the same
       corner, the square root of stage B's fundamental transconductance at
       the swing of each code over C1's share of that swing, and the trim
       script fits it to the reading. Where the reading at the picked code
       moves the pick, the script picks again from both readings. The trim
       bench (``signoff sim signoff/quadsrc.toml trim --corner CORNER
       --samples 0``, gm_a extracted, the rest schematic, on commit
       ae13199) then gave the figures in the table below, each within half
       of the local code step, and the row left signoff/pending.

The third attempt at freq_trimmed gave the following, at 27 C and 1.8 V.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - reading at code 43 (kHz)
     - 101.23
     - 81.25
     - 130.58
   * - first pick, error read there (%)
     - 42, 0.016
     - 57, 1.16
     - 15, 0.37
   * - final code, error (%)
     - 42, 0.016
     - 56, 0.71
     - 15, 0.37
   * - half of the local code step (%)
     - 0.62
     - 0.93
     - 0.41
   * - trim room (%)
     - 42.5
     - 14.7
     - 11.8

The wake-up rows of the second stage missed in these attempts before they
were met, each a run of the wake bench at tt, slow and fast and over the
eight samples (``signoff sim signoff/quadsrc.toml wake``, schematic). The
figures are the largest |IOUT| over the wake run in the samples.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - row
     - attempts
     - what was tried
   * - iout_wake_mismatch
     - 6
     - (1) Diodes precharged while kicked, a preset that tracks the
       corners, a 0.17 pF kick: up to 12.36 uA.
       (2) Twice the proportional sink and a slower start of stage C:
       up to 13.09 uA. (3) The preset's V-to-I chain at four times the
       area and the output at 9.5 uA: 11.91 uA, and READY failed in one
       sample. (4) Back to one proportional sink: up to 13.08 uA.
       (5) Twice the sink, the preset 15% of it low, the output at 9 uA:
       up to 11.89 uA, with READY never rising in sample 6. (6) The
       integral path in four units: met, 11.42 uA at most (sample 2),
       settle 155 us and READY 348 us at most.
   * - ready_time_mismatch
     - 2
     - Missed with attempts (3) and (5) above, where one sample's settled
       level lay outside the window; met with attempt (6).

On the circuit before the quiet VMID, the curve of the fundamental gm alone
gave 0.083, 0.011 and 0.017% at tt, slow and fast, and the small-signal gm
gave 1.44% at fast (section 1).

The supply step was run on a copy of the tone bench with the same step,
+30 mV of VDDA for 80 us from 625 us (``signoff sim`` of that copy, schematic
with gm_a extracted), and then on the tone bench itself. The figure is the
largest change of the IOUT envelope from its level before the step.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14

   * - attempt
     - tt (%)
     - slow (%)
     - fast (%)
   * - (1) ripple capacitors PMOS to VDDA, as before
     - 14.37
     - 8.79
     - not run
   * - (2) ripple capacitors MIM to VSS
     - 3.00
     - 12.69
     - not run
   * - (3) as (2), with the loop's ratios in single-finger units
     - 2.51
     - 13.52
     - 4.04
   * - (4) as (3), with the cascoded trim DAC (tone bench)
     - 2.23
     - 11.26
     - 4.15
   * - (5) as (4), with the DC servo into w, vref's C2 and the kick from
       kick into x (tone bench, CI run of commit c4e9ffb)
     - 1.53
     - 10.35
     - 2.36

At slow, runs of the copy with the step applied to one block's supply at a
time gave 10.12% from the VDGA's supply alone, 2.02% from the amplitude
loop's, 0.54% from the bias's and 0.08% from the output mirror's. The step
moves the gm of stages A to C, the oscillation's excess gain follows, and
the envelope moves until the loop's integrator has caught up, which at slow
takes about 60 us. Meeting 3% at slow needs transconductors whose gm does
not follow VDDA.

