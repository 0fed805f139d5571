# quadsrc

quadsrc is a SKY130 hard macro that drives a 100 kHz sine current of 10 uA
peak into a pair of skin electrodes for bioimpedance measurement, and hands
the controller's synchronous demodulator two voltages 90 degrees apart. Its
oscillator is the single-VDGA dual-mode quadrature oscillator of "Single
VDGA-Based Mixed-Mode Universal Filter and Dual-Mode Quadrature Oscillator"
(Sensors, 2022), built from three Arbel-Goldminz transconductors. A
constant-gm bias with a 6-bit resistor trim sets the frequency, an amplitude
loop holds the output current, and a cascoded push-pull mirror copies it to
the electrode. A SystemVerilog sequencer on its own supply wakes it up.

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
vref copies VMID onto VQ through about 66 dB of filter at 100 kHz for R,
the kick switches, the stages' references and the loop's. Only the
mirror's load current and the electrode's return use VMID. With the
oscillator on VMID, the untrimmed frequency moved from 96.9 kHz on a stiff
VMID to 101.2 kHz on 100 ohm ("quadsrc design review", section 6); on VQ the vmid
bench holds the shift from 0 ohm to 1 kohm within 0.3%.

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
aacb09a (.ci/run on a clean clone with an empty HOME, 2026-12-25). In that
run `signoff run signoff/gm_a.toml` and `signoff run signoff/quadsrc.toml`
both ended SIGNOFF PASS, with every row met, the four planted faults
caught and signoff/pending empty. `signoff run --release` on both
configurations in the same clone also ended SIGNOFF PASS. The stretch row thd_stretch is missed at
the slow corner (1.10% against 1%), which gates nothing.

| row | figure | limit | unit | netlist | tt | slow | fast | mismatch (8) |
|---|---|---|---|---|---|---|---|---|
| freq_trimmed | trim.freq_err_pct | at most 1.5 | % | gm_a extracted | 0.0161 | 0.7118 | 0.374 |  |
| freq_drift | drift.freq_err_pct | at most 10 | % | gm_a extracted | 2.457 | 3.423 | 1.648 |  |
| phase | tone.phase_deg | 86 to 94 | deg | gm_a extracted | 89.58 | 88.97 | 89.77 |  |
| thd | tone.thd_pct | at most 3 | % | gm_a extracted | 0.6474 | 1.104 | 0.6308 |  |
| iout_peak | tone.iout_peak_ua | 8 to 12 | uA | gm_a extracted | 9.703 | 9.619 | 9.74 |  |
| settle | wake.settle_us | at most 400 | us | gm_a extracted | 217.3 | 255.2 | 99.57 |  |
| ipd | powerdown.ipd_na | at most 100 | nA | gm_a extracted |  |  | 35.29 |  |
| iactive | tone.iactive_ua | at most 200 | uA | gm_a extracted | 56.02 |  |  |  |
| iout_peak_mismatch | tone.iout_peak_ua | 8 to 12 | uA | gm_a extracted |  |  |  | 9.104 |
| phase_mismatch | tone.phase_deg | 86 to 94 | deg | gm_a extracted |  |  |  | 89.51 |
| thd_mismatch | tone.thd_pct | at most 3 | % | gm_a extracted |  |  |  | 2.026 |
| settle_mismatch | wake.settle_us | at most 400 | us | gm_a extracted |  |  |  | 245.6 |
| agc_overshoot_mismatch | agcstep.overshoot_pct | at most 25 | % | gm_a extracted |  |  |  | 3.192 |
| bias_start_mismatch | biasstart.start_us | at most 50 | us | schematic |  |  |  | 5.449 |
| oscillates_tt | osc.freq_khz | 60 to 150 | kHz | gm_a extracted | 101.2 |  |  |  |
| oscillates | osc.freq_khz | 60 to 150 | kHz | gm_a extracted | 101.2 | 82.06 | 130.6 |  |
| agc_overshoot | agcstep.overshoot_pct | at most 25 | % | gm_a extracted | 0.0676 | 6.184 | 3.69 |  |
| buffer_margin | buffer.pm_deg | at least 60 | deg | schematic | 83.36 | 83.5 | 83.32 |  |
| bias_start | biasstart.start_us | at most 50 | us | schematic | 1.246 | 6.855 | 1.275 |  |
| model_freq | model.freq_err_pct | at most 2 | % | model, against gm_a extracted | 0.5532 | 0.8 | 0.6433 |  |
| sequencer_bench | seqbench.failures | at most 0 |  | RTL, and the model | 0 |  |  |  |
| sequencer_reset | seqbench.reset_unknowns | at most 0 |  | RTL, and the model | 0 |  |  |  |
| sequencer_slack | seqflow.slack_ns | at least 0 | ns | routed layout | 0.258 |  |  |  |
| sequencer_violations | seqflow.violations | at most 0 |  | routed layout | 0 |  |  |  |
| thd_stretch (stretch) | tone.thd_pct | at most 1 | % | gm_a extracted | 0.6474 | 1.104 | 0.6308 |  |
| freq_drift_temp_stretch (stretch) | drift.freq_err_pct | at most 5 | % | gm_a extracted | 1.2 | 2.284 | 0.783 |  |
| load_settled | tone.load_drift_mv | at most 5 | mV | gm_a extracted | 0.1379 | 0.07372 | 0.04062 |  |
| load_precharge | tone.load_error_abs_mv | at most 5 | mV | gm_a extracted | 2.424 | 1.601 | 0.3766 |  |
| ready_steady | wake.ready_falls | at most 0 |  | gm_a extracted | 0 | 0 | 0 |  |
| ready_steady_creep | wakeslow.ready_falls | at most 0 |  | gm_a extracted | 0 | 0 | 0 |  |
| iout_release | wake.iout_release_peak_ua | at most 12 | uA | gm_a extracted | 4.644 | 7.026 | 3.703 |  |
| iout_entry | powerdown.iout_entry_peak_ua | at most 12 | uA | gm_a extracted | 2.266 | 6.679 | 4.199 |  |
| gmb_tail_margin | trimdac.tail_margin_mv | at least 0 | mV | schematic | 239.7 | 54.46 | 330 |  |
| trim_room | trim.trim_room_pct | at least 3 | % | gm_a extracted | 43.27 | 15.64 | 12.57 |  |
| gma_excess_phase | gma.excess_phase_deg | -1 to 1 | deg | gm_a extracted | 0.2771 | 0.3366 | 0.2886 |  |


Transconductor A measures 57.9 um by 31.8 um (gm_a.area_um2 = 1840 um2 in
that run), with zero DRC errors in KLayout's and Magic's rules and an LVS
match.

![gm_a layout](doc/gm_a_layout.png)

CI took 1698 s (28.3 minutes) of wall time on 8 cores in that run: 1444 s
for the whole-circuit sign-off, 210 s for the three planted faults of
quadsrc (each reruns its row at every corner) and the rest for the build,
the tests and gm_a's sign-off. A CI run before it, of commit 318264a, was
green but took 2506 s, because the model's loop deck spent four minutes
in DC sweeps under the sign-off's HSPICE compatibility (doc/failures.rst).
The longest bench is agcstep, a 1.2 ms whole-circuit transient, which took
212.6 s of CPU time at tt (211.7 s user and 0.9 s system, with its
post-processing). The tone bench, 0.82 ms, took 144.0 s, or 123 s for
0.7 ms against an aim of 2 CPU minutes. Both were read from /usr/bin/time
around `signoff sim signoff/quadsrc.toml BENCH --corner tt --samples 0
-j 1` on commit 4f90ff9 while other simulations ran, because signoff's own
log gives no CPU time. The model bench took 80 s of ngspice CPU time at tt
in the CI run (17.5 s of block benches, 2.5 s for the model and 59.6 s for
the transistor run), read from the CPU times that its decks' logs record.

The main job draws doc/tone_tt.png and doc/wake_tt.png, the electrode
current and both voltage outputs at tt and the wake-up from power-down
(gm_a extracted, other blocks schematic, `make main` on commit c09330c).
The model's records draw doc/freq_code.png and doc/spectrum.png (datasheet,
section 10).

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
| xschem/ | leaf schematics and symbols: gm_a drawn by hand, the others generated from the SPICE sources in xschem/src/ by xschem/spice2sch.tcl (make schematics); xschem/src/trimdac.cir and spice/trimcode.spice are generated by xschem/trimdac_gen.py from the DAC constants of the trim package |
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
