#!/usr/bin/env python3
# =============================================================================
# trim_run.py : trim and drift benches on the whole circuit
# =============================================================================

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "trim"))

from quadsrc_trim import (CODE_MAX, CODES, DEFAULT_CODE, TrimError,  # noqa: E402
                          fitted, pick, read_curve, read_records)

TARGET_HZ = 100e3
NUMBER    = r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)"

# ---------------------------------------------------------------- frequency count
# the osc bench's own count, so that every frequency is measured alike
OSC_DECK = (ROOT / "bench" / "osc.sp").read_text()
COUNT = OSC_DECK[OSC_DECK.index(".control"):]


# ---------------------------------------------------------------- decks
def inline(path):
    """The text of a project file with its project includes inlined.

    The deck runs in the run folder, so project paths are made absolute,
    and $ROOT and $PDK_ROOT are written out, as signoff does for a deck."""
    text = path.read_text()
    text = text.replace("$ROOT", str(ROOT))
    text = text.replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))

    def include(match):
        target = Path(match.group(1))
        if target.is_absolute():
            return match.group(0)
        return inline(ROOT / target)

    return re.sub(r"^\.include (\S+)$", include, text, flags=re.MULTILINE)


def header_at_27c(header):
    text = Path(header).read_text()
    text = re.sub(r"^\.temp .*$", ".temp 27", text, flags=re.MULTILINE)
    text = re.sub(r"^\.param vdd\s*=.*$", ".param vdd=1.8", text, flags=re.MULTILINE)
    text = re.sub(r"^\.param vddd\s*=.*$", ".param vddd=1.8", text, flags=re.MULTILINE)
    return text


def ngspice(name, title, body, workdir):
    deck = workdir / f"{name}.sp"
    deck.write_text(f"{name} : {title}\n{body}")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir,
                         capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    log = run.stdout + run.stderr
    (workdir / f"{name}.log").write_text(f"{log}\n* ngspice CPU time {cpu:.1f} s\n")
    if run.returncode != 0:
        sys.exit(f"{name}: ngspice exit {run.returncode}, see {name}.log")
    return log


# ---------------------------------------------------------------- whole circuit
def frequency(name, header_text, code, workdir):
    body = (f"{header_text}\n"
            f".include {os.environ['SIGNOFF_NETLIST']}\n"
            f".param code = {code}\n"
            ".param t_en = 2u\n.param t_dis = 1\n.param t_hold = 30u\n"
            ".param clk_pulses = 1e6\n"
            f"{inline(ROOT / 'bench' / 'fixture.spice')}\n{COUNT}")
    log = ngspice(name, f"quadsrc frequency at code {code}", body, workdir)
    found = re.findall(rf"^freq_khz = {NUMBER}$", log, flags=re.MULTILINE)
    if len(found) != 1:
        sys.exit(f"{name}: no frequency at code {code}, see {name}.log")
    return float(found[0]) * 1e3


# ---------------------------------------------------------------- block run
# Stage B's swing at z is the output current over gmB, from 12 mV at code 63
# to about 50 mV at code 0, and the pair compresses by up to 3% of gm there,
# which moves f by up to 1.5% against the small-signal gm. The curve
# therefore takes stage B's fundamental transconductance at the swing of
# each code, from the small-signal gm and two DC steps each way.
ELECTRODE_PEAK = 10e-6                 # electrode current that the amplitude loop holds
OUTPUT_PEAK    = ELECTRODE_PEAK / 32  # o current, before the x32 mirror

# The electrode current returns through VMID's source resistance, which
# leaves a voltage on VMID in phase with z+. C1 returns to VMID, so it sees
# only 1 - k of z+'s swing, with k = R_vmid ELECTRODE_PEAK / swing, and acts
# as C1 (1 - k). k is 3 to 5% and grows with gmB, so it is part of the curve.
FIXTURE = (ROOT / "bench" / "fixture.spice").read_text()
VMID_SOURCE = float(re.search(r"^Rmid\s+\S+\s+\S+\s+(\S+)", FIXTURE,
                              flags=re.MULTILINE).group(1))
STEPS       = (30e-3, 60e-3)        # DC input steps, both signs


def gm_deck():
    """Trim loop and stage B at every code, the currents at x and w read.

    Stage B senses z against VMID and drives x and w, both held at VMID.
    The bits come from VDDA or VSS as the level shifters give them."""
    lines = ["* supplies",
             "vdda  vdda 0   {vdd}",
             "vmid  vm   0   {vdd/2}",
             "vpd   pd   0   0",
             "vpdb  pd_b 0   {vdd}",
             "",
             "* drive of every stage B input",
             "vz    z    vm  dc 0 ac 1"]
    for code in CODES:
        bits = " ".join("vdda" if code >> bit & 1 else "0"
                        for bit in range(CODE_MAX.bit_length()))
        lines += ["",
                  f"xdac{code} ibn{code} {bits} pd pd_b vdda 0 trimdac",
                  f"xb{code} z vm x{code} w{code} ibn{code} vdda 0 gm_b",
                  f"vx{code} x{code} vm 0",
                  f"vw{code} w{code} vm 0"]

    lines += ["", ".control", "set num_threads=1", "ac lin 1 1k 1k"]
    for code in CODES:
        lines += [f"let gx{code} = real(i(vx{code}))",
                  f"let gw{code} = real(i(vw{code}))",
                  f'echo "ac {code} = $&gx{code} $&gw{code}"']
    low, high = STEPS
    lines += ["option itl2=400", f"dc vz {-high:g} {high:g} {high - low:g}"]
    for code in CODES:
        lines += [f"let dx{code} = i(vx{code})",
                  f"let dw{code} = i(vw{code})",
                  f'echo "dc {code} = $&dx{code} $&dw{code}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def fundamental(small, low, high):
    """Peak fundamental current against peak input, from an odd fit.

    small is the gm at zero input, low and high the odd parts of the
    current at the two steps."""
    step_low, step_high = STEPS
    rest_low = low - small * step_low
    rest_high = high - small * step_high
    # rest = g3 v^3 + g5 v^5 through both steps
    det = step_low ** 3 * step_high ** 5 - step_high ** 3 * step_low ** 5
    g3 = (rest_low * step_high ** 5 - rest_high * step_low ** 5) / det
    g5 = (step_low ** 3 * rest_high - step_high ** 3 * rest_low) / det
    return lambda peak: small * peak + 0.75 * g3 * peak ** 3 + 0.625 * g5 * peak ** 5


def gm_curve(header_text, workdir):
    """Writes curve.csv, f ~ sqrt(stage B's gm at its swing over C1's share
    of that swing), and returns it."""
    body = (f"{header_text}\n"
            f".include {os.environ['SIGNOFF_NETLIST']}\n"
            f"{gm_deck()}")
    log = ngspice("gmb", "stage B transconductance at every trim code",
                  body, workdir)
    small = {int(code): (float(x), float(w)) for code, x, w in re.findall(
        rf"^ac ([0-9]+) = {NUMBER} {NUMBER}$", log, flags=re.MULTILINE)}
    steps = {int(match[0]): [float(value) for value in match[1].split()]
             for match in re.findall(r'^"?dc ([0-9]+) = ([^"]*)"?$', log,
                                    flags=re.MULTILINE)}
    if sorted(small) != list(CODES) or sorted(steps) != list(CODES) \
            or any(len(values) != 10 for values in steps.values()):
        sys.exit("gmb: no transconductance at some codes, see gmb.log")

    gm = {}
    swing = {}
    share = {}
    for code in CODES:
        # sweep points -60, -30, 0, 30, 60 mV, x currents then w currents
        x, w = steps[code][:5], steps[code][5:]
        current_x = fundamental(abs(small[code][0]), abs(x[3] - x[1]) / 2,
                                abs(x[4] - x[0]) / 2)
        current_w = fundamental(abs(small[code][1]), abs(w[3] - w[1]) / 2,
                                abs(w[4] - w[0]) / 2)
        peak = OUTPUT_PEAK / abs(small[code][1])
        for _ in range(50):
            peak *= OUTPUT_PEAK / current_w(peak)
        if not (0 < peak < 2 * STEPS[1] and current_x(peak) > 0):
            sys.exit(f"gmb: no stage B swing found at code {code}, see gmb.log")
        gm[code] = current_x(peak) / peak
        swing[code] = peak
        share[code] = 1 - VMID_SOURCE * ELECTRODE_PEAK / peak

    # A loop that settled at its zero-current state reads no gm here and
    # fails the curve's check that frequency rises with code.
    scale = gm[DEFAULT_CODE] / share[DEFAULT_CODE]
    rows = ["code,freq_hz"] + [
        f"{code},{1e5 * math.sqrt(gm[code] / share[code] / scale):.6f}"
        for code in CODES]
    path = workdir / "curve.csv"
    path.write_text("\n".join(rows) + "\n")
    print(f"gmb_us_default = {abs(small[DEFAULT_CODE][0]) * 1e6:.4f}")
    print(f"swing_mv_default = {swing[DEFAULT_CODE] * 1e3:.3f}")
    return path


# ---------------------------------------------------------------- trim
def pick_from(records, shape, workdir):
    """The trim script's pick from the tester's records so far."""
    path = workdir / "records.csv"
    path.write_text("code,freq_hz\n" + "".join(
        f"{code},{freq:.6g}\n" for code, freq in sorted(records.items())))
    try:
        return pick(read_records(path), TARGET_HZ, shape)
    except TrimError as error:
        sys.exit(f"trim script rejected the records: {error}")


def trim_code(header_text, workdir):
    try:
        shape = read_curve(gm_curve(header_text, workdir))
    except TrimError as error:
        sys.exit(f"trim script rejected the block run's curve: {error}")

    reading = frequency("reading", header_text, DEFAULT_CODE, workdir)
    chosen = pick_from({DEFAULT_CODE: reading}, shape, workdir)
    print(f"reading_khz = {reading / 1e3:.4f}")
    print(f"code = {chosen.code}")
    print(f"predicted_err_pct = {chosen.error_pct:.4f}")

    # how much further this part could lie from 100 kHz and still be trimmed
    predicted = fitted({DEFAULT_CODE: reading}, shape)
    room = min(TARGET_HZ / predicted[0], predicted[CODE_MAX] / TARGET_HZ) - 1
    print(f"trim_room_pct = {room * 100:.4f}")
    return chosen.code, shape, reading


def half_step_pct(shape, code):
    """Half of the local code step, as good as a pick can be sure of."""
    lower = min(code, CODE_MAX - 1)
    return (shape[lower + 1] / shape[lower] - 1) / 2 * 100


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else ""
    if mode not in ("trim", "drift"):
        sys.exit("usage: trim_run.py trim|drift")
    workdir = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]

    if mode == "trim":
        code, shape, reading = trim_code(Path(header).read_text(), workdir)
        freq = frequency("confirm", Path(header).read_text(), code, workdir)

        # The tester reads the picked code as well. With both records the
        # script also fits the curve's slope, and where that moves the pick
        # to a neighbour, the part is trimmed again and read once more.
        if code != DEFAULT_CODE:
            second = pick_from({DEFAULT_CODE: reading, code: freq}, shape,
                               workdir)
            if second.code != code:
                print(f"first_err_pct = {abs(freq - TARGET_HZ) / TARGET_HZ * 100:.4f}")
                code = second.code
                freq = frequency("confirm2", Path(header).read_text(), code,
                                 workdir)
        print(f"final_code = {code}")
        print(f"half_step_pct = {half_step_pct(shape, code):.4f}")
    else:
        # trimmed at 27 C and 1.8 V from the reading alone, run at the
        # bench's own conditions
        code, shape, reading = trim_code(header_at_27c(header), workdir)
        freq = frequency("drift", Path(header).read_text(), code, workdir)

    print(f"freq_khz = {freq / 1e3:.4f}")
    print(f"freq_err_pct = {abs(freq - TARGET_HZ) / TARGET_HZ * 100:.4f}")


if __name__ == "__main__":
    main()
