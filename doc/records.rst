11 Model records
================

Records too long for CI are run on the Verilog-A model of the analog part
(model/quadsrc.va), from the configuration signoff/records/quadsrc.toml,
which CI does not run. Each run simulates the block benches at its corner
first and takes the model's parameters from them, as the model bench does,
so the model follows the corner's transistors and passives. The figures in
this section come from the model, by ``make spectrum`` and ``make
sweep-model`` on commit 952f582 at tt, slow and fast. The transistor points
come from the osc bench with gm_a extracted and the other blocks on their
schematics, by ``make sweep-trim`` on commit 26f0c8f, whose circuit and
benches are the same.

The spectrum bench runs the model in the bench fixture at code 43, with the
sequencer in co-simulation and the electrode precharged until 980 us. IOUT
is taken over exactly 200 periods from its first rising crossing after
1 ms, so the frequency comes from the record itself and every harmonic
falls on a bin. The bins are f/200 apart up to the 10th harmonic, each a
trapezoid integral over the simulator's own time points (maximum step
20 ns), and the THD counts harmonics 2 to 10. The spectrum is written to
spectrum.csv in each run folder.

The 200-period spectra of IOUT give the following.

.. list-table::
   :header-rows: 1

   * - figure, model, code 43
     - tt
     - slow
     - fast
   * - frequency (kHz)
     - 100.78
     - 83.12
     - 129.95
   * - IOUT peak (uA)
     - 9.985
     - 10.054
     - 9.901
   * - THD (%)
     - 0.764
     - 1.458
     - 0.385
   * - H2 (dBc)
     - -110.1
     - -107.1
     - -114.5
   * - H3 (dBc)
     - -42.35
     - -36.74
     - -48.31
   * - H4 (dBc)
     - -134.6
     - -129.6
     - -140.2
   * - H5 (dBc)
     - -66.97
     - -60.85
     - -73.77
   * - largest bin off the harmonics (dBc)
     - -104.2
     - -115.5
     - -118.5
   * - fundamental, last 10 periods against first 10 (%)
     - -0.0002
     - -0.0001
     - 0.0000

.. image:: spectrum.png

The model's harmonics are odd. In its signal path the only curvature is
the tanh of stages A and B, and it holds no offset, so the even harmonics
stay below -100 dBc.
H3 follows stage B's swing at z against its linear range. For 10 uA the
swing is about 34 mV against a range of 94 mV at slow, 29 against 105 mV
at tt and 25 against 121 mV at fast, from the parameters of these runs.
The output mirror is a constant gain in the model, so its own distortion,
0.17 to 0.28% at the crossings (section 10), is not in these figures. The
tone bench on the transistors, over its window from 570 to 820 us, gives
0.65, 1.10 and 0.63% at tt, slow and fast (section 3, CI run of commit
f96825c), against the model's 0.76, 1.46 and 0.38%.

Two earlier settings of the bench were run and replaced. With the window
from 400 us, the slow corner's amplitude still fell by 0.6% across it and
left skirts at -44 dBc beside the fundamental. With a 50 ns maximum step,
the solver put lines near -95 dBc at tt, which fall below -120 dBc at
20 ns while H3 and H5 move by less than 0.1 dB.

The sweep_model bench gives the model's frequency at all 64 codes in one
run, each copy of the model core in its own fixture with real-edged pd and
kick. Each copy is counted as the osc bench counts VOUT_I, 8 periods from
400 us, in a run of 640 us. The transistor points are the osc bench's
untrimmed frequency at nine codes, at each corner's own temperature and
supply. The model's frequency at code 43 differs from the spectrum bench's
by 0.17, 0.35 and 0.10% at tt, slow and fast, because the two differ in
fixture and in window.

The model and the transistors give the following frequencies (kHz), with
the model's error against the transistors (%).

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
     - 67.47
     - 68.21
     - -1.08
     - 52.29
     - 52.99
     - -1.31
     - 90.08
     - 90.70
     - -0.68
   * - 8
     - 71.67
     - 72.38
     - -0.98
     - 56.42
     - 56.77
     - -0.61
     - 94.99
     - 95.65
     - -0.69
   * - 16
     - 76.45
     - 77.14
     - -0.90
     - 61.00
     - 61.05
     - -0.08
     - 100.66
     - 101.35
     - -0.68
   * - 24
     - 82.01
     - 82.68
     - -0.82
     - 66.16
     - 65.96
     - +0.30
     - 107.31
     - 108.03
     - -0.67
   * - 32
     - 88.69
     - 89.35
     - -0.74
     - 72.22
     - 71.79
     - +0.59
     - 115.36
     - 116.11
     - -0.64
   * - 43
     - 100.61
     - 101.23
     - -0.62
     - 82.83
     - 82.06
     - +0.94
     - 129.82
     - 130.57
     - -0.58
   * - 48
     - 107.73
     - 108.33
     - -0.55
     - 89.09
     - 88.15
     - +1.08
     - 138.50
     - 139.24
     - -0.53
   * - 56
     - 122.71
     - 123.21
     - -0.41
     - 102.17
     - 100.84
     - +1.32
     - 156.79
     - 157.41
     - -0.40
   * - 63
     - 142.23
     - 142.50
     - -0.19
     - 118.99
     - 116.75
     - +1.92
     - 180.66
     - 181.00
     - -0.19

The largest error is -1.08% at code 0 at tt, +1.92% at code 63 at slow and
-0.69% at code 8 at fast. Every swept code is within 2%, the model's
agreement in the specification, which the model bench holds at code 43
alone. At slow the model's frequency rises faster with code than the
transistors', from -1.31% at code 0 to +1.92% at code 63, so that corner's
top codes are the closest to the limit.

.. image:: freq_code.png

The sweep-trim runs report the row oscillates (60 to 150 kHz, written for
the default code) as missed at slow codes 0 and 8 (52.99 and 56.77 kHz) and
at fast codes 56 and 63 (157.4 and 181.0 kHz). Every swept code oscillated.
The first sweep_model run at slow failed, because the model's curve then
ran to 560 us, whose 8 periods from 400 us do not fit below about 56 kHz.
That run also showed that a count which did not fit printed the previous
copy's crossing time, 59.81 kHz at code 4. A copy that cannot be counted
now prints no frequency and the bench fails, and the sweep runs to 640 us.

The following were not run: a 200-period spectrum on the transistors,
mismatch samples of either record, the crossings, and transistor points at
codes other than the nine listed.
