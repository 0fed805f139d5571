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
             +<--amp_ok-- amplitude loop: rectifier, I-P integrator --> gmA (slice A1),
                                          DC servo --> w
```

The electrode current returns through VMID's source resistance, so the
oscillator returns to a quiet node, VQ, instead: C1 and C2 go to VSS, and
vref copies VMID onto VQ through about 66 dB of filter at 100 kHz (vref
bench at tt, schematic, in the CI run of section 2) for R, the kick
switches, the stages' references and the loop's. Only the mirror's load
current and the electrode's return use VMID. With the oscillator on VMID,
the untrimmed frequency moved from 96.9 kHz on a stiff VMID to 101.2 kHz
on 100 ohm (commit 7b230e6, gm_a extracted, "quadsrc design review",
section 6). On VQ the vmid bench measures a shift of 0.009 to 0.023%
between a VMID source of 0 ohm and one of 1 kohm over the corners (row
vmid_source, at most 0.3%, gm_a extracted, in the CI run of section 2).

## 2 Results

The table gives every row of the specification, the project's own rows and
the drawn gm_a's row, with the worst value at each corner over the row's
supply and temperature points. The mismatch column gives the worst of the
fixed-seed mismatch samples: eight at tt, three at slow at 1.62 and 1.98 V
for the untrimmed rows, and twenty at slow, -20 C, 1.62 V for
gm_range_sense_mismatch. The netlist column says how each row was
simulated: every whole-circuit bench runs gm_a extracted from its layout
(Magic, capacitance only) with the other blocks on their schematics, the
block benches run on schematics, model_freq compares the Verilog-A model
with the transistors, the sequencer's bench runs the RTL and the model,
and its flow rows come from the routed layout. The table was written by
doc/results_table.py from the values.csv files of the CI run of commit
c4e9ffb (.ci/run on a clean clone with an empty HOME, 2026-12-26), whose
circuits and benches are this release's. In that run `signoff run signoff/gm_a.toml`
ended SIGNOFF PASS and `signoff run signoff/quadsrc.toml` ended SIGNOFF
OPEN: every row is met except line_step, which stands in signoff/pending,
and the five planted faults of quadsrc were caught. Only SIGNOFF PASS is
signed off. signoff/pending also holds the second stage's rows, cells and
faults that are not built yet (50 kHz mode, compliance monitor, further
drawn cells) and one finding outside CI, each printed by CI.

The point rows (iout_points, thd_points, iout_wake_points, ready_points)
hold the amplitude over the whole square of supply (1.62 to 1.98 V) and
temperature (-20 to 85 C), from one wake-up and tone run per point in the
drift bench at the code trimmed at 27 C and 1.8 V. gm_range_sense reads
the amplitude loop's range with the proportional sink at its share for a
9 uA tone, and the untrimmed rows run the whole macro over mismatch at
slow, where that range is thinnest and stage B's swing largest. line_step,
the IOUT envelope's largest change for a 30 mV step of VDDA, is met at tt
(1.53%) and fast (2.36%) and missed at slow (10.35%), where the
transconductors' gm follows VDDA and the loop takes about 60 us to catch
up ("quadsrc design failures", section 2).

| row | figure | limit | unit | netlist | tt | slow | fast | mismatch |
|---|---|---|---|---|---|---|---|---|
| freq_trimmed | trim.freq_err_pct | at most 1.5 | % | gm_a extracted | 0.497 | 0.746 | 0.0156 |  |
| freq_drift | drift.freq_err_pct | at most 10 | % | gm_a extracted | 2.516 | 3.492 | 2.46 |  |
| phase | tone.phase_deg | 86 to 94 | deg | gm_a extracted | 89.29 | 88.89 | 89.7 |  |
| thd | tone.thd_pct | at most 3 | % | gm_a extracted | 0.7152 | 0.8945 | 0.6426 |  |
| iout_peak | tone.iout_peak_ua | 8 to 12 | uA | gm_a extracted | 9.2 | 9.116 | 9.194 |  |
| settle | wake.settle_us | at most 400 | us | gm_a extracted | 103.5 | 86.53 | 146.9 |  |
| ipd | powerdown.ipd_na | at most 100 | nA | gm_a extracted |  |  | 28.51 |  |
| iactive | tone.iactive_ua | at most 200 | uA | gm_a extracted | 67.96 |  |  |  |
| iout_peak_mismatch | tone.iout_peak_ua | 8 to 12 | uA | gm_a extracted |  |  |  | 8.813 |
| phase_mismatch | tone.phase_deg | 86 to 94 | deg | gm_a extracted |  |  |  | 89.25 |
| thd_mismatch | tone.thd_pct | at most 3 | % | gm_a extracted |  |  |  | 1.596 |
| settle_mismatch | wake.settle_us | at most 400 | us | gm_a extracted |  |  |  | 126.4 |
| agc_overshoot_mismatch | agcstep.overshoot_pct | at most 25 | % | gm_a extracted |  |  |  | 0.1871 |
| bias_start_mismatch | biasstart.start_us | at most 50 | us | schematic |  |  |  | 4.455 |
| oscillates_tt | osc.freq_khz | 60 to 150 | kHz | gm_a extracted | 96.65 |  |  |  |
| oscillates | osc.freq_khz | 60 to 150 | kHz | gm_a extracted | 96.65 | 80.89 | 122.5 |  |
| agc_overshoot | agcstep.overshoot_pct | at most 25 | % | gm_a extracted | 0.0335 | 0.1652 | 0.0268 |  |
| buffer_margin | buffer.pm_deg | at least 60 | deg | schematic | 83.36 | 83.56 | 83.27 |  |
| bias_start | biasstart.start_us | at most 50 | us | schematic | 3.592 | 3.501 | 3.66 |  |
| model_freq | model.freq_err_pct | at most 2 | % | model, against gm_a extracted | 0.3608 | 0.1114 | 0.6636 |  |
| sequencer_bench | seqbench.failures | at most 0 |  | RTL, and the model | 0 |  |  |  |
| sequencer_reset | seqbench.reset_unknowns | at most 0 |  | RTL, and the model | 0 |  |  |  |
| sequencer_slack | seqflow.slack_ns | at least 0 | ns | routed layout | 0.258 |  |  |  |
| sequencer_violations | seqflow.violations | at most 0 |  | routed layout | 0 |  |  |  |
| thd_stretch (stretch) | tone.thd_pct | at most 1 | % | gm_a extracted | 0.7152 | 0.8945 | 0.6426 |  |
| freq_drift_temp_stretch (stretch) | drift.freq_err_pct | at most 5 | % | gm_a extracted | 1.629 | 3.054 | 1.511 |  |
| load_settled | tone.load_drift_mv | at most 5 | mV | gm_a extracted | 0.004768 | 0.02341 | 0.01656 |  |
| load_precharge | tone.load_error_abs_mv | at most 5 | mV | gm_a extracted | 0.08442 | 0.2689 | 0.2886 |  |
| ready_steady | wake.ready_falls | at most 0 |  | gm_a extracted | 0 | 0 | 0 |  |
| ready_steady_creep | wakeslow.ready_falls | at most 0 |  | gm_a extracted | 0 | 0 | 0 |  |
| iout_release | wake.iout_release_peak_ua | at most 12 | uA | gm_a extracted | 3.465 | 5.711 | 2.406 |  |
| iout_entry | powerdown.iout_entry_peak_ua | at most 12 | uA | gm_a extracted | 3.548 | 5.528 | 10.97 |  |
| vmid_source | vmid.freq_shift_pct | at most 0.3 | % | gm_a extracted | 0.02344 | 0.008595 | 0.0216 |  |
| iout_wake | wake.iout_wake_peak_ua | at most 12 | uA | gm_a extracted | 9.293 | 9.165 | 9.371 |  |
| iout_wake_mismatch | wake.iout_wake_peak_ua | at most 12 | uA | gm_a extracted |  |  |  | 10.61 |
| ready_time | wake.ready_us | at most 400 | us | gm_a extracted | 204 | 188 | 253 |  |
| ready_time_mismatch | wake.ready_us | at most 400 | us | gm_a extracted |  |  |  | 232 |
| settle_restart | wake.settle_restart_us | at most 400 | us | gm_a extracted | 103.5 | 86.53 | 146.9 |  |
| gmb_tail_margin | trimdac.tail_margin_mv | at least 0 | mV | schematic | 238.5 | 51.22 | 331.2 |  |
| vref_margin | vref.pm_deg | at least 60 | deg | schematic | 71.64 | 79.09 | 62.82 |  |
| trim_room | trim.trim_room_pct | at least 3 | % | gm_a extracted | 35.81 | 10.44 | 19.26 |  |
| bias_supply | biasstart.bias_supply_pct | at most 2 | % | schematic | 0.7671 | 0.8533 | 0.705 |  |
| iout_points | drift.iout_peak_ua | 8 to 12 | uA | gm_a extracted | 9.137 | 9.179 | 8.898 |  |
| thd_points | drift.thd_pct | at most 3 | % | gm_a extracted | 0.7495 | 0.6245 | 1.367 |  |
| iout_wake_points | drift.iout_wake_peak_ua | at most 12 | uA | gm_a extracted | 9.569 | 11.5 | 9.59 |  |
| ready_points | drift.ready_us | at most 400 | us | gm_a extracted | 248 | 213 | 270 |  |
| line_step | tone.line_step_pct | at most 3 | % | gm_a extracted | 1.528 | 10.35 | 2.363 |  |
| a0_share | gmrange.a0_r | at most 0.9 |  | gm_a extracted | 0.6849 | 0.7023 | 0.6648 |  |
| a0_share_mismatch | gmrange.a0_r | at most 0.9 |  | gm_a extracted |  |  |  | 0.7421 |
| gm_range | gmrange.range_r | at least 1.3 |  | gm_a extracted | 1.621 | 1.508 | 1.537 |  |
| gm_range_sense | gmrange.range_sense_r | at least 1.3 |  | gm_a extracted | 1.516 | 1.426 | 1.456 |  |
| gm_range_sense_mismatch | gmrange.range_sense_r | at least 1.2 |  | gm_a extracted |  |  |  | 1.295 |
| iout_peak_slow_mismatch | untrimmed.iout_peak_ua | 8 to 12 | uA | gm_a extracted |  |  |  | 8.692 |
| ready_slow_mismatch | untrimmed.ready_us | at most 400 | us | gm_a extracted |  |  |  | 213 |
| thd_slow_mismatch | untrimmed.thd_pct | at most 3 | % | gm_a extracted |  |  |  | 2.291 |
| gma_excess_phase | gma.excess_phase_deg | -1 to 1 | deg | gm_a extracted | 0.2771 | 0.3366 | 0.2886 |  |

Worst value at each corner over the row's supply and temperature points, from c4e9ffb.

Transconductor A measures 57.7 um by 31.6 um, with zero DRC errors in
KLayout's and Magic's rules and an LVS match.

![gm_a layout](doc/gm_a_layout.png)

CI took 3959 s (66.0 minutes) of wall time on 8 cores and 412.9 CPU
minutes (408.8 user and 4.1 system, from the shell's `times` at the end of
.ci/run) in that run: 2935 s for the whole-circuit rows, 940 s for the
five planted faults of quadsrc (each reruns its row at every corner) and
the rest for the build, the tests and gm_a's sign-off. Both are over the
30 minutes and 200 CPU minutes allowed, and on a 2-core machine of this
speed the run would take about 3.5 hours, beyond the 120 minutes at which
CI stops. The miss stands in signoff/pending. The machine of this run is slower than that of the
previous release's CI run (commit 1aebffc, 1957 s and 185.6 CPU minutes):
the osc and tone benches took 2.7 and 2.8 times the CPU time of the
earlier table under the same load. The untrimmed bench and the runs of
gmrange's third section, new in this release, add about 6% to the sum
below.

The table below gives each bench's runs in CI (sign-off and planted
faults, counted in the run folders of the CI run of commit c4e9ffb), the
simulated time of one run and the CPU time of one run, read from
/usr/bin/time around `signoff sim signoff/quadsrc.toml BENCH --corner tt
--samples 0 -j 1` (user and system, with signoff's own work, divided by
the runs of that call) on the sources of commit c4e9ffb, with sixteen
benches started at once on the 8 cores of the same machine. The untrimmed
figure is one run at slow, its only corner, and the drift figure is one
call at 85 C and 1.98 V, which ran that point and its 1.8 V VDDD variant.
The drift call was repeated a few minutes later beside ten other runs,
because a concurrent build had rewritten the model under its first call.
The sequencer's bench and flow, the build, the tests and gm_a's sign-off
are not in the table. The slow and fast corners take longer than tt, so
the sum is an estimate beside the CI run's 412.9 CPU minutes.

| bench | runs in CI | simulated time of one run (ms) | CPU of one run at tt (s) | runs x CPU at tt (min) |
|---|---|---|---|---|
| drift | 18 | 0.41 on transistors (reading) and 0.62 on transistors, with model runs | 478.8 | 143.6 |
| wake | 11 | 0.83 | 357.3 | 65.5 |
| agcstep | 11 | 0.95 | 249.5 | 45.7 |
| tone | 11 | 0.79 | 208.5 | 38.2 |
| vmid | 6 | 0.82, two runs of 0.41 | 365.7 | 36.6 |
| trim | 6 | 0.82 to 1.23 on transistors, with model runs | 345.7 | 34.6 |
| untrimmed | 6 | 0.62 on transistors | 253.2 (slow) | 25.3 |
| wakeslow | 3 | 0.60 | 310.4 | 15.5 |
| model | 3 | 0.41 on transistors, 0.41 on the model | 236.1 | 11.8 |
| powerdown | 4 | 0.31 and 0.10 | 159.4 | 10.6 |
| gmrange | 79 | DC, three points | 7.4 | 9.7 |
| osc | 3 | 0.41 | 132.0 | 6.6 |
| biasstart | 32 | 0.10, then 0.06 at 1.62 V and at 1.98 V | 11.4 | 6.1 |
| trimdac | 3 | 0.06 and an operating point | 20.1 | 1.0 |
| buffer | 3 | AC | 1.5 | 0.1 |
| vref | 3 | AC | 2.2 | 0.1 |
| all of the above | | | | 451.0 |

The main job draws doc/tone_tt.png and doc/wake_tt.png, the electrode
current and both voltage outputs at tt and the wake-up from power-down
with its restart (gm_a extracted, other blocks schematic, `make main` on
the sources of commit c4e9ffb). The model's records draw doc/freq_code.png
and doc/spectrum.png (datasheet, section 10).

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
