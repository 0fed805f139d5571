# quadsrc

quadsrc is a SKY130 hard macro that drives a 100 kHz sine current of about
9 uA peak (8 to 12 uA over corners and mismatch) into a pair of skin
electrodes for bioimpedance measurement, and hands the controller's
synchronous demodulator two voltages 90 degrees apart. Its oscillator is
the single-VDGA dual-mode quadrature oscillator of "Single VDGA-Based
Mixed-Mode Universal Filter and Dual-Mode Quadrature Oscillator" (Sensors,
2022), built from three Arbel-Goldminz transconductors. A constant-gm bias
with a 6-bit resistor trim sets the frequency, an amplitude loop holds the
output current, and a cascoded push-pull mirror copies it to the electrode.
A SystemVerilog sequencer on its own supply wakes it up.

## 1 Block diagram

The macro is built from the blocks below. Every analog block is a
transistor-level xschem schematic on the kit's devices. Transconductor A
(gm_a) is also drawn in Magic, and every whole-circuit run simulates its
extracted netlist.

```
           IREF   VMID (source 0 to 1 kohm)                VDDA (1.62-1.98 V)
             |      |
  EN,CLK --> sequencer --pd,kick--> bias: constant-gm core + trim loop <-- TRIM[5:0]
  RST_N      (VDDD)   level shift     |tails A0, B(code), C, out, buf, agc, vref
             |ready           VMID --vref: 3 RC sections + buffer--> VQ (quiet)
             |            +---------- VDGA -----------+
             |            | A: p=VQ, n=x -> z+, z-    |--z+--C1--VSS
             |            | B: z+ -> x, w (ref VQ)    |--x---C2--VSS, R--VQ
             |            | C: w -> w, o  (ref VQ)    |     (z- tied to x)
             |            +---------------------------+
             |               |o                 |z+    |x
             |       push-pull mirror x32      buf    buf
             |         |IOUT      |sense x1     |      |
             |    electrode load  v            VOUT_I VOUT_Q
             |    (returns to VMID)
             +<--amp_ok-- amplitude loop: rectifier, I-P integrator, DC servo --> gmA (slice A1)
```

The electrode current returns through VMID's source resistance, so the
oscillator returns to a quiet node, VQ, instead: C1 and C2 go to VSS, and
vref copies VMID onto VQ through about 66 dB of filter at 100 kHz (vref
bench at tt, schematic, in the CI run of section 2) for R, the kick
switches, the stages' references and the loop's. Only the mirror's load
current and the electrode's return use VMID. With the oscillator on VMID,
the untrimmed frequency moved from 96.9 kHz on a stiff VMID to 101.2 kHz
on 100 ohm (commit 7b230e6, gm_a extracted, "quadsrc design review",
section 6). On VQ the vmid bench measures a shift of 0.012 to 0.025%
between a VMID source of 0 ohm and one of 1 kohm over the corners (row
vmid_source, at most 0.3%, gm_a extracted, in the CI run of section 2).

## 2 Results

The table gives every row of the specification, the project's own rows and
the drawn gm_a's row, with the worst value at each corner over the row's
supply and temperature points and over the eight fixed-seed mismatch
samples at tt. The netlist column says how each row was simulated: every
whole-circuit bench runs gm_a extracted from its layout (Magic,
capacitance only) with the other blocks on their schematics, the block
benches run on schematics, model_freq compares the Verilog-A model with
the transistors, the sequencer's bench runs the RTL and the model, and its
flow rows come from the routed layout. The table was written by
doc/results_table.py from the values.csv files of the CI run of commit
3cecd1e (.ci/run on a clean clone with an empty HOME, 2026-12-25), the
final run of this release. In that
run `signoff run signoff/gm_a.toml` and `signoff run signoff/quadsrc.toml`
both ended SIGNOFF PASS, with every row met and the five planted faults
caught. signoff/pending holds the second stage's rows, cells and faults
that are not built yet (50 kHz mode, compliance monitor, further drawn
cells), each printed by CI, and two findings outside the rows' corners.
At -20 C and 1.98 V the amplitude loop loses control, because stage A0
alone then gives more gmA than 1/R: IOUT runs at 22.8 uA peak at tt and
26.9 uA at slow, above the 12 uA rating (datasheet, section 5). The same
runaway at the crossing of fast transistors, hot, high supply and high
passives (`make crossings`) leaves the trim 1.07% of room against the 3%
of row trim_room (datasheet, section 13). Neither is fixed in this
release. The stretch row thd_stretch is missed at the slow corner
(1.13% against 1%), which gates nothing.

| row | figure | limit | unit | netlist | tt | slow | fast | mismatch (8) |
|---|---|---|---|---|---|---|---|---|
| freq_trimmed | trim.freq_err_pct | at most 1.5 | % | gm_a extracted | 0.2041 | 0.6324 | 0.076 |  |
| freq_drift | drift.freq_err_pct | at most 10 | % | gm_a extracted | 3.05 | 5.33 | 2.511 |  |
| phase | tone.phase_deg | 86 to 94 | deg | gm_a extracted | 89.27 | 87.98 | 89.75 |  |
| thd | tone.thd_pct | at most 3 | % | gm_a extracted | 0.7333 | 1.13 | 0.705 |  |
| iout_peak | tone.iout_peak_ua | 8 to 12 | uA | gm_a extracted | 9.228 | 8.97 | 9.369 |  |
| settle | wake.settle_us | at most 400 | us | gm_a extracted | 72.94 | 77.75 | 88.83 |  |
| ipd | powerdown.ipd_na | at most 100 | nA | gm_a extracted |  |  | 36.65 |  |
| iactive | tone.iactive_ua | at most 200 | uA | gm_a extracted | 71.7 |  |  |  |
| iout_peak_mismatch | tone.iout_peak_ua | 8 to 12 | uA | gm_a extracted |  |  |  | 8.738 |
| phase_mismatch | tone.phase_deg | 86 to 94 | deg | gm_a extracted |  |  |  | 89.03 |
| thd_mismatch | tone.thd_pct | at most 3 | % | gm_a extracted |  |  |  | 2.037 |
| settle_mismatch | wake.settle_us | at most 400 | us | gm_a extracted |  |  |  | 155.2 |
| agc_overshoot_mismatch | agcstep.overshoot_pct | at most 25 | % | gm_a extracted |  |  |  | 0.6609 |
| bias_start_mismatch | biasstart.start_us | at most 50 | us | schematic |  |  |  | 8.358 |
| oscillates_tt | osc.freq_khz | 60 to 150 | kHz | gm_a extracted | 95.97 |  |  |  |
| oscillates | osc.freq_khz | 60 to 150 | kHz | gm_a extracted | 95.97 | 77.17 | 123.9 |  |
| agc_overshoot | agcstep.overshoot_pct | at most 25 | % | gm_a extracted | 0.0959 | 2.523 | 0.4463 |  |
| buffer_margin | buffer.pm_deg | at least 60 | deg | schematic | 83.36 | 83.5 | 83.32 |  |
| bias_start | biasstart.start_us | at most 50 | us | schematic | 1.251 | 10.29 | 1.265 |  |
| model_freq | model.freq_err_pct | at most 2 | % | model, against gm_a extracted | 0.0394 | 0.4853 | 0.4521 |  |
| sequencer_bench | seqbench.failures | at most 0 |  | RTL, and the model | 0 |  |  |  |
| sequencer_reset | seqbench.reset_unknowns | at most 0 |  | RTL, and the model | 0 |  |  |  |
| sequencer_slack | seqflow.slack_ns | at least 0 | ns | routed layout | 0.258 |  |  |  |
| sequencer_violations | seqflow.violations | at most 0 |  | routed layout | 0 |  |  |  |
| thd_stretch (stretch) | tone.thd_pct | at most 1 | % | gm_a extracted | 0.7333 | 1.13 | 0.705 |  |
| freq_drift_temp_stretch (stretch) | drift.freq_err_pct | at most 5 | % | gm_a extracted | 1.116 | 2.009 | 0.1526 |  |
| load_settled | tone.load_drift_mv | at most 5 | mV | gm_a extracted | 0.06287 | 0.004274 | 0.0023 |  |
| load_precharge | tone.load_error_abs_mv | at most 5 | mV | gm_a extracted | 0.06521 | 0.5534 | 0.2858 |  |
| ready_steady | wake.ready_falls | at most 0 |  | gm_a extracted | 0 | 0 | 0 |  |
| ready_steady_creep | wakeslow.ready_falls | at most 0 |  | gm_a extracted | 0 | 0 | 0 |  |
| iout_release | wake.iout_release_peak_ua | at most 12 | uA | gm_a extracted | 4.019 | 6.033 | 2.69 |  |
| iout_entry | powerdown.iout_entry_peak_ua | at most 12 | uA | gm_a extracted | 2.371 | 1.599 | 4.727 |  |
| vmid_source | vmid.freq_shift_pct | at most 0.3 | % | gm_a extracted | 0.02124 | 0.01158 | 0.02462 |  |
| iout_wake | wake.iout_wake_peak_ua | at most 12 | uA | gm_a extracted | 9.464 | 9.672 | 9.466 |  |
| iout_wake_mismatch | wake.iout_wake_peak_ua | at most 12 | uA | gm_a extracted |  |  |  | 11.42 |
| ready_time | wake.ready_us | at most 400 | us | gm_a extracted | 182 | 181 | 228 |  |
| ready_time_mismatch | wake.ready_us | at most 400 | us | gm_a extracted |  |  |  | 348 |
| settle_restart | wake.settle_restart_us | at most 400 | us | gm_a extracted | 72.94 | 77.75 | 88.83 |  |
| gmb_tail_margin | trimdac.tail_margin_mv | at least 0 | mV | schematic | 239.7 | 54.46 | 330 |  |
| vref_margin | vref.pm_deg | at least 60 | deg | schematic | 71.95 | 71.78 | 65.84 |  |
| trim_room | trim.trim_room_pct | at least 3 | % | gm_a extracted | 34.77 | 8.906 | 19.12 |  |
| gma_excess_phase | gma.excess_phase_deg | -1 to 1 | deg | gm_a extracted | 0.2771 | 0.3366 | 0.2886 |  |

The rows vmid_source, iout_wake, ready_time and settle_restart are new in
this release. vmid_source counts the frequency with CLK stopped after the
kick, from a VMID source of 0 ohm and of 1 kohm. iout_wake is the largest
|IOUT| from the power-down release to the end of the wake run, which
holds a restart after EN is low for 3 us. settle_restart is the restart's
settling, which equals the cold start's within 0.01 us at every corner,
because power-down and kick reset every state of the amplitude loop.

Transconductor A measures 57.9 um by 31.8 um (gm_a.area_um2 = 1840 um2 in
that run), with zero DRC errors in KLayout's and Magic's rules and an LVS
match.

![gm_a layout](doc/gm_a_layout.png)

CI took 1364 s (22.7 minutes) of wall time on 8 cores and 146.8 CPU
minutes (144.8 user and 2.1 system, from the shell's `times` at the end of
.ci/run) in that run: 1055 s for the whole-circuit rows, 251 s for the
four planted faults of quadsrc (each reruns its row at every corner) and
the rest for the build, the tests and gm_a's sign-off. On a 2-core machine
that is about 75 minutes. The earlier CI runs of commits 3239504 and
8ae856e, whose benches differed only in the powerdown bench's clock
("quadsrc design failures", section 1), gave the same values.csv figures
but for the power-down current in its fifth digit, and took 1583 s with
168.0 CPU minutes and 1614 s with 174.4 CPU minutes, on the same machine.
The table below gives each bench's runs in CI (sign-off and planted
faults), the simulated time of one run and the CPU time of one run at tt,
read from /usr/bin/time around `signoff sim signoff/quadsrc.toml BENCH
--corner tt --samples 0 -j 1` (user and system, with signoff's own work)
on the sources of commit 3239504, with up to eight simulations running at
once. The powerdown figure is from before its clock was stopped at EN's
fall, which shortens the clocked part of the run. The sum of the last
column is 147 minutes at tt's rates. The slow and fast corners take
longer, while the figures of the table were measured with up to eight
simulations at once, which can slow each, so the sum lies close to the final
run's 146.8 CPU minutes only by the balance of the two.

| bench | runs in CI | simulated time of one run (ms) | CPU at tt, one run
(s) | runs x CPU at tt (min) | |---|---|---|---|---| | drift | 18 | 0.82
on transistors, 0.8 on the model | 145 | 43.4 | | wake | 11 | 0.83 | 165 |
30.3 | | agcstep | 11 | 0.95 | 94 | 17.2 | | trim | 6 | 0.82 to 1.23 on
transistors, 0.8 on the model | 145 | 14.5 | | tone | 11 | 0.62 | 63 |
11.6 | | vmid | 6 | 0.82, two runs of 0.41 | 83 | 8.3 | | wakeslow | 3 |
0.60 | 104 | 5.2 | | powerdown | 4 | 0.41, runs of 0.31 and 0.10 | 68 |
4.6 | | model | 3 | 0.41 on transistors, 0.41 on the model | 90 | 4.5 | |
osc | 3 | 0.41 | 50 | 2.5 | | seqbench | 2 | 2.4 on the model | 60 | 2.0 |
| seqflow | 1 | none, OpenROAD flow | 107 | 1.8 | | biasstart | 14 | 0.10
| 4 | 0.9 | | trimdac | 3 | 0.06 | 7 | 0.3 | | vref | 3 | 0.06, and AC | 2
| 0.1 | | buffer | 3 | AC only | 1 | 0.1 | | gma | 3 | AC only | 2 | 0.1 |

The model-based benches (trim, drift, model, seqbench) also run the
block benches that give the model its parameters, about 58 s of ngspice
CPU time at tt. The osc, tone, agcstep and vmid benches and the frequency
runs of trim, drift and model stop CLK after 60 pulses, once the kick is
released, because they do not read READY and the clock's edges took half
of their CPU time. The tone bench's figures at tt were the same to four
digits with the clock running. The wake benches keep the clock, which
READY needs. The CI run of commit 145e80c, before the clock stopped in
the tone and agcstep benches, took 1913 s and 211.5 CPU minutes
("quadsrc design failures", section 1).

The main job draws doc/tone_tt.png and doc/wake_tt.png, the electrode
current and both voltage outputs at tt and the wake-up from power-down
with its restart (gm_a extracted, other blocks schematic, `make main` on
commit 3239504). The model's records draw doc/freq_code.png and
doc/spectrum.png (datasheet, section 10).

![IOUT, VOUT_I and VOUT_Q at tt](doc/tone_tt.png)

![wake-up at tt](doc/wake_tt.png)

![frequency against code, model and transistors](doc/freq_code.png)

## 3 Set-up and use

The project needs the tools that the machine image provides: ngspice 45
with Verilator co-simulation, xschem, Verilator, OpenVAF, Icarus Verilog,
Yosys, OpenROAD with the OpenROAD flow scripts under FLOW_HOME, Magic,
Netgen, KLayout, Tcl, Python 3 with the SKY130 kit under PDK_ROOT, and
`signoff`, the project's sign-off command. `signoff run
signoff/quadsrc.toml` judges every row of the specification on the whole
circuit, the model and the sequencer, and `signoff run signoff/gm_a.toml`
judges the drawn gm_a (DRC, LVS and its own row). Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item
stands in signoff/pending, so it is not signed off.

Two commands do all the set-up and work:

| command | what it does |
|---------|--------------|
| `make main` | builds the netlists, the co-simulation library and the model, runs the whole circuit at tt and draws doc/tone_tt.png and doc/wake_tt.png |
| `make test` | runs the tests of the trim script and of the bench measurements (needs pytest and the trim package, as .ci/run installs them) |

`.ci/run` installs what it needs, builds everything from source, runs
`make test` and `signoff run` on every configuration, and prints
signoff/pending.

The records that are too long for CI are make targets whose results are
recorded in the datasheet, failures too: `make sweep-trim` (frequency
against code on the transistors at tt, slow and fast), `make sweep-thd`
(THD at codes 0 and 63 at the slow and fast corners) and `make crossings`
(each block's shortest bench at the
crossings of process, supply, temperature and passives that the
specification's ranges allow, from the configurations in signoff/crossings/).
The long records of the Verilog-A model come from
signoff/records/quadsrc.toml at tt, slow and fast, each with the model's
parameters from that run's block benches. `make spectrum` takes the IOUT
spectrum over 200 periods at code 43 and draws doc/spectrum.png, and
`make sweep-model` takes the model's frequency at all 64 codes and draws
doc/freq_code.png against the transistor points of `make sweep-trim`,
which must have run first. `make -j2` runs two corners at once.
`make layout` draws gm_a into build/gds/gm_a.gds, and `make layout-png`
renders doc/gm_a_layout.png from it. `make model` compiles the Verilog-A
model with OpenVAF. `make seqbench` runs the sequencer's reset and
clock-exact tests in Icarus and its sequences on the model outside signoff,
with the kit's typical models and the model's parameters from the block
schematics, and fails on any unknown output or failed check. `make flow`
takes the sequencer through the stock OpenROAD flow on sky130hd into
build/flow.

## 4 Trim

The trim script (package quadsrc_trim under trim/) reads the tester's
records of code and frequency, rejects a missing, garbled or duplicated
record and a frequency that does not rise with code, and picks the code
nearest 100 kHz from every record it is given. A frequency-against-code
curve gives the shape between and beyond the records. A single record (the
default code 43 must always be read) scales the curve. With two or more
records, log f = a + b log curve is fitted to all of them, and the fit's
residual is interpolated between measured codes, so the prediction passes
through every record. A measured code is therefore judged by its measured
frequency, and the printed error of a measured pick is its measured error.
A target more than half an end step beyond the prediction at code 0 or 63
is rejected as out of reach.

The command line is used as follows.

| command | what it does |
|---------|--------------|
| `quadsrc-trim RECORDS.csv` | picks the code with the DAC's own law as the curve, f proportional to R_trim(code)^-1/2 with R_trim = 25 + 63 - code units |
| `quadsrc-trim RECORDS.csv --curve CURVE.csv` | uses the curve file, a predicted frequency for each of the 64 codes in any scale |
| `--codes 0,63` | also requires the listed codes in the records |
| `--target-hz 95000` | picks for another target frequency |

Records and curve files are CSV with the header `code,freq_hz`. The script
prints `code = N` and `predicted_err_pct = E` and exits 1 with the reason on
a rejected record or a target out of reach.

The trim bench gives the script the model's curve at the same corner: the
Verilog-A model, with its parameters from block benches run at that corner,
simulated at every code (datasheet, section 7). The tester's reading at code
43 scales it, and the reading at the picked code either confirms the pick
or, fitted together with the first, moves it to a neighbour that is then
read again. A part out of reach is rejected by the script, and the bench
then judges it at the nearer end code.

## 5 Repository

The sources are arranged as follows.

| folder | contents |
|--------|----------|
| xschem/ | leaf schematics and symbols: gm_a and vref drawn by hand, the others generated from the SPICE sources in xschem/src/ by xschem/spice2sch.tcl (make schematics); xschem/src/trimdac.cir and spice/trimcode.spice are generated by xschem/trimdac_gen.py from the DAC constants of the trim package |
| spice/ | the levels above the leaves (vdga, quadsrc), the sequencer's co-simulation wrapper and the model's wrapper |
| bench/ | ngspice testbenches, their measurement scripts and tests |
| rtl/, flow/ | the sequencer, and its script for the stock OpenROAD flow |
| model/ | the Verilog-A model of the analog part |
| trim/ | the trim script and its tests |
| layout/ | the Magic script of the drawn gm_a and its PNG renderer |
| signoff/ | the sign-off configurations (quadsrc of kind models, gm_a of kind analog), the locked limits, the pending list, the crossing corners for `make crossings` and the model records for `make spectrum` and `make sweep-model` |
| doc/ | datasheet, design review, design failures and plots |
| tests/cases/ | test inputs written for this project |
| tests/faults/ | the planted faults, patches that the sign-off applies to a copy |
