#!/usr/bin/env python3
# =============================================================================
# trim_run.py : trim and drift benches on the whole circuit
# =============================================================================
"""Command bench for the trim and drift rows.

trim:  transistor run at the default code as the tester reading, the trim
       script picks the code, a second run at that code confirms it.
drift: the same trim at 27 C and 1.8 V, then a run at the bench's own
       temperature and supplies with that code.
"""

import fcntl
import hashlib
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "trim"))

from quadsrc_trim import DEFAULT_CODE, TrimError, read_records, pick  # noqa: E402
from quadsrc_trim.dac import CODE_MAX, relative_frequency  # noqa: E402

TARGET_HZ = 100e3
FIGURE = re.compile(r"^freq_khz = (\S+)$", re.MULTILINE)
CACHE  = ROOT / "build" / "trim_readings"

# The frequency count is the osc bench's own, so both benches measure alike
OSC_DECK = (ROOT / "bench" / "osc.sp").read_text()
CONTROL = OSC_DECK[OSC_DECK.index(".control"):]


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


def fixture_text():
    return inline(ROOT / "bench" / "fixture.spice")


def header_at_27c(header):
    text = Path(header).read_text()
    text = re.sub(r"^\.temp .*$", ".temp 27", text, flags=re.MULTILINE)
    text = re.sub(r"^\.param vdd\s*=.*$", ".param vdd=1.8", text, flags=re.MULTILINE)
    text = re.sub(r"^\.param vddd\s*=.*$", ".param vddd=1.8", text, flags=re.MULTILINE)
    return text


def simulate(name, header_text, code, workdir):
    netlist = os.environ["SIGNOFF_NETLIST"]
    body = (f"{header_text}\n"
            f".include {netlist}\n"
            f".param code = {code}\n"
            ".param t_en = 2u\n.param t_dis = 1\n.param t_hold = 30u\n"
            ".param clk_pulses = 1e6\n"
            f"{fixture_text()}\n{CONTROL}")
    deck = workdir / f"{name}.sp"
    deck.write_text(f"{name} : quadsrc frequency at code {code}\n{body}")

    # Every drift run of a corner repeats the same 27 C reading, so equal
    # decks on equal netlists share one simulation.
    key = hashlib.sha256((body.replace(netlist, "") +
                          Path(netlist).read_text()).encode()).hexdigest()
    CACHE.mkdir(parents=True, exist_ok=True)
    with open(CACHE / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        done = CACHE / f"{key}.log"
        if done.exists():
            stdout, returncode = done.read_text(), 0
        else:
            run = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir,
                                 capture_output=True, text=True)
            stdout, returncode = run.stdout + run.stderr, run.returncode
            if returncode == 0 and len(FIGURE.findall(stdout)) == 1:
                done.write_text(stdout)
    (workdir / f"{name}.log").write_text(stdout)
    found = FIGURE.findall(stdout)
    if returncode != 0 or len(found) != 1:
        sys.exit(f"{name}: simulation at code {code} gave no frequency "
                 f"(exit {returncode}), see {name}.log")
    return float(found[0]) * 1e3


def trim_code(header_text, workdir):
    reading = simulate("reading", header_text, DEFAULT_CODE, workdir)
    records = workdir / "records.csv"
    records.write_text(f"code,freq_hz\n{DEFAULT_CODE},{reading:.6g}\n")
    try:
        chosen = pick(read_records(records), TARGET_HZ)
    except TrimError as error:
        sys.exit(f"trim script rejected the reading: {error}")
    print(f"reading_khz = {reading / 1e3:.4f}")
    print(f"code = {chosen.code}")

    # how much further this part could lie from 100 kHz and still be trimmed
    lowest = reading * relative_frequency(0)
    highest = reading * relative_frequency(CODE_MAX)
    room = min(TARGET_HZ / lowest, highest / TARGET_HZ) - 1
    print(f"trim_room_pct = {room * 100:.4f}")
    return chosen.code


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else ""
    if mode not in ("trim", "drift"):
        sys.exit("usage: trim_run.py trim|drift")
    workdir = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]

    if mode == "trim":
        code = trim_code(Path(header).read_text(), workdir)
        freq = simulate("confirm", Path(header).read_text(), code, workdir)
    else:
        code = trim_code(header_at_27c(header), workdir)
        freq = simulate("drift", Path(header).read_text(), code, workdir)

    print(f"freq_khz = {freq / 1e3:.4f}")
    print(f"freq_err_pct = {abs(freq - TARGET_HZ) / TARGET_HZ * 100:.4f}")


if __name__ == "__main__":
    main()
