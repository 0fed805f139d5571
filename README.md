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
           IREF   VMID                               VDDA (1.62-1.98 V)
             |      |
  EN,CLK --> sequencer --pd,kick--> bias: constant-gm core + trim loop <-- TRIM[5:0]
  RST_N      (VDDD)   level shift     |tails A0, B(code), C, out, buf, agc
             |ready           VMID --8 kHz low-pass--> VMIDF
             |            +---------- VDGA -----------+
             |            | A: p=VMIDF, n=x -> z+, z- |--z+--C1--VMID
             |            | B: z+ -> x, w             |--x---R,C2--VMID (z- tied to x)
             |            | C: w -> w, o              |
             |            +---------------------------+
             |               |o                 |z+    |x
             |       push-pull mirror x32      buf    buf
             |         |IOUT      |sense x1     |      |
             |    electrode load  v            VOUT_I VOUT_Q
             +<--amp_ok-- amplitude loop: rectifier, I-P integrator, DC servo --> gmA (slice A1)
```

The electrode current returns through VMID's source resistance, so stage A
takes its reference from a low-pass copy of VMID. Without it the voltage on
VMID turned the quadrature by 2.5 degrees.

## 2 Results

The table gives every row of the specification and the project's own rows
(load_settled, gmb_tail_margin, trim_room), with the worst value at each
corner. All values are on the schematic netlists; no layout is drawn yet.
It was written by doc/results_table.py from the values.csv of the CI run of commit 8996d61 (.ci/run on a clean clone, 2026-12-25).
Rows that are not met, and parts not built yet, stand in signoff/pending
with their best figure and reason, and that run ended SIGNOFF OPEN: not
signed off.

| row | figure | limit | unit | tt | slow | fast | mismatch (8) |
|---|---|---|---|---|---|---|---|
| freq_trimmed | trim.freq_err_pct | at most 1.5 | % | 0.085 | 1.794 | 2.126 |  |
| freq_drift | drift.freq_err_pct | at most 10 | % | 3.348 | 4.339 | 4.019 |  |
| phase | tone.phase_deg | 86 to 94 | deg | 87.3 | 86.86 | 87.21 |  |
| thd | tone.thd_pct | at most 3 | % | 0.5776 | 0.8348 | 0.5654 |  |
| iout_peak | tone.iout_peak_ua | 8 to 12 | uA | 9.537 | 9.487 | 9.562 |  |
| settle | wake.settle_us | at most 400 | us | 156.2 | 248.6 | 213.4 |  |
| ipd | powerdown.ipd_na | at most 100 | nA |  |  | 39.2 |  |
| iactive | tone.iactive_ua | at most 200 | uA | 56.05 |  |  |  |
| iout_peak_mismatch | tone.iout_peak_ua | 8 to 12 | uA |  |  |  | 8.041 |
| phase_mismatch | tone.phase_deg | 86 to 94 | deg |  |  |  | 86.82 |
| thd_mismatch | tone.thd_pct | at most 3 | % |  |  |  | 1.712 |
| oscillates_tt | osc.freq_khz | 60 to 150 | kHz | 102.5 |  |  |  |
| oscillates | osc.freq_khz | 60 to 150 | kHz | 102.5 | 84.35 | 131.1 |  |
| agc_overshoot | agcstep.overshoot_pct | at most 25 | % | 0.0668 | 8.299 | 7.407 |  |
| buffer_margin | buffer.pm_deg | at least 60 | deg | 83.36 | 83.5 | 83.32 |  |
| bias_start | biasstart.start_us | at most 50 | us | 1.179 | 1.151 | 1.201 |  |
| model_freq | model.freq_err_pct | at most 2 | % | not built |  |  |  |
| sequencer_bench | seqbench.failures | at most 0 |  | not built |  |  |  |
| sequencer_reset | seqbench.reset_unknowns | at most 0 |  | not built |  |  |  |
| sequencer_slack | seqflow.slack_ns | at least 0 | ns | not built |  |  |  |
| sequencer_violations | seqflow.violations | at most 0 |  | not built |  |  |  |
| thd_stretch (stretch) | tone.thd_pct | at most 1 | % | 0.5776 | 0.8348 | 0.5654 |  |
| freq_drift_temp_stretch (stretch) | drift.freq_err_pct | at most 5 | % | 1.131 | 3.555 | 2.439 |  |
| load_settled | tone.load_drift_mv | at most 5 | mV | 1.388 | 0.1046 | 2.102 |  |
| gmb_tail_margin | trimdac.tail_margin_mv | at least 0 | mV | 230 | 46.5 | 317.8 |  |
| trim_room | trim.trim_room_pct | at least 3 | % | 36.47 | 10.87 | 6.45 |  |

The whole-circuit transient of 0.7 ms (tone bench at tt) took 110 s of CPU
time (109.1 s user and 0.7 s system, with its post-processing), against an
aim of 2 CPU minutes. signoff's own log gives no CPU time, so this was read
from /usr/bin/time around `signoff sim signoff/quadsrc.toml tone --corner tt
--samples 0` on the same commit, with one other simulation running. CI took
1225 s (20.4 minutes) of wall time on 8 cores in that run, of which the sign-off took 1181 s.

The main job draws doc/tone_tt.png, the electrode current and both voltage
outputs at tt (schematic, `make main`).

![IOUT, VOUT_I and VOUT_Q at tt](doc/tone_tt.png)

## 3 Set-up and use

The project needs the tools that the machine image provides: ngspice 45
with Verilator co-simulation, xschem, Verilator, Magic, Netgen, KLayout,
Tcl, Python 3 with the SKY130 kit under PDK_ROOT, and `signoff`, the
project's sign-off command. `signoff run signoff/quadsrc.toml` judges every
row of the specification on the whole circuit, and `signoff run
signoff/gm_a.toml` judges the drawn gm_a (DRC, LVS and its own row). Only a
last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item stands in signoff/pending, so it is not signed off.

Two commands do all the set-up and work:

| command | what it does |
|---------|--------------|
| `make main` | builds the netlists and the co-simulation library, runs the whole circuit at tt and draws doc/tone_tt.png |
| `make test` | runs the tests of the trim script and of the bench measurements (needs pytest and the trim package, as .ci/run installs them) |

`.ci/run` installs what it needs, builds everything from source, runs
`make test` and `signoff run` on every configuration, and prints
signoff/pending.

The sweeps that are too long for CI are make targets whose results are
recorded in the datasheet: `make sweep-trim` (frequency against code at the
slow and fast corners), `make sweep-thd` (THD at codes 0 and 63 at the slow
and fast corners) and `make crossings` (each block's shortest bench at the
crossings of process, supply, temperature and passives that the
specification's ranges allow, from the configurations in signoff/crossings/).
`make layout` draws gm_a into build/gds/gm_a.gds, and `make layout-png`
renders doc/gm_a_layout.png from it.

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

## 5 Repository

The sources are arranged as follows.

| folder | contents |
|--------|----------|
| xschem/ | leaf schematics and symbols: gm_a drawn by hand, the others generated from the SPICE sources in xschem/src/ by xschem/spice2sch.tcl (make schematics); xschem/src/trimdac.cir and spice/trimcode.spice are generated by xschem/trimdac_gen.py from the DAC constants of the trim package |
| spice/ | the levels above the leaves (vdga, quadsrc) and the sequencer's co-simulation wrapper |
| bench/ | ngspice testbenches, their measurement scripts and tests |
| rtl/ | the sequencer |
| trim/ | the trim script and its tests |
| layout/ | the Magic script of the drawn gm_a and its PNG renderer |
| signoff/ | the sign-off configurations (quadsrc of kind models, gm_a of kind analog), the locked limits, the pending list, and the crossing corners for `make crossings` |
| doc/ | datasheet, design review, design failures and plots |
| tests/cases/ | test inputs written for this project |
| tests/faults/ | the planted faults, patches that the sign-off applies to a copy |
