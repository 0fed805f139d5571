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
transistor-level xschem schematic on the kit's devices.

```
           IREF   VMID                               VDDA (1.62-1.98 V)
             |      |
  EN,CLK --> sequencer --pd,kick--> bias: constant-gm core + trim loop <-- TRIM[5:0]
  RST_N      (VDDD)   level shift     |tails A0, B(code), C, out, buf, agc
             |ready                   v
             |            +---------- VDGA ----------+
             |            | A: p=VMID, n=x -> z+, z- |--z+--C1--VMID
             |            | B: z+ -> x, w            |--x---R,C2--VMID (z- tied to x)
             |            | C: w -> w, o             |
             |            +--------------------------+
             |               |o                 |z+    |x
             |       push-pull mirror x32      buf    buf
             |         |IOUT      |sense x1     |      |
             |    electrode load  v            VOUT_I VOUT_Q
             +<--amp_ok-- amplitude loop: rectifier, PI integrator --> gmA (slice A1)
```

## 2 Results

RESULTS_TABLE

## 3 Set-up and use

The project needs the tools that the machine image provides: ngspice 45
with Verilator co-simulation, xschem, Verilator, Tcl, Python 3 with the
SKY130 kit under PDK_ROOT, and `signoff`, the project's sign-off command.
`signoff run signoff/quadsrc.toml` judges every row of the specification.
Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that
every failing item stands in signoff/pending.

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
and fast corners) and `make crossings` (the trim loop and stage B at code
63, ss, 1.62 V and -20 C).

## 4 Trim

The trim script (package quadsrc_trim under trim/) reads the tester's
records of code and frequency, rejects a missing, garbled or duplicated
record and a frequency that does not rise with code, scales a
frequency-against-code curve to the reading at the default code, and picks
the code nearest 100 kHz. Until the Verilog-A model exists, the curve is the
DAC's own law, f proportional to R_trim(code)^-1/2, with R_trim = 25 + 63 -
code units and the default code 43.

## 5 Repository

The sources are arranged as follows.

| folder | contents |
|--------|----------|
| xschem/ | leaf schematics and symbols, their SPICE sources in xschem/src/ |
| spice/ | the levels above the leaves (vdga, quadsrc) and the sequencer's co-simulation wrapper |
| bench/ | ngspice testbenches, their measurement scripts and tests |
| rtl/ | the sequencer |
| trim/ | the trim script and its tests |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, design failures and plots |
| tests/cases/ | test inputs written for this project |
