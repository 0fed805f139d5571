#!/usr/bin/env python3
# =============================================================================
# seqbench_run.py : sequencer reset test and model bench
# =============================================================================

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import seqbench_post  # noqa: E402
from wavemeasure import WaveError  # noqa: E402

PDK_ROOT   = os.environ.get("PDK_ROOT", "/opt/pdk")
RTL        = ROOT / "rtl" / "sequencer.sv"
RESET_TB   = ROOT / "bench" / "seq_reset_tb.sv"
DECK       = ROOT / "bench" / "seqbench.sp"
OSDI       = ROOT / "build" / "model" / "quadsrc.osdi"
LEVELSHIFT = ROOT / "build" / "netlist" / "levelshift.spice"

# header of a run outside signoff: the kit's typical models at 27 C
TYPICAL = f"""\
.lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt
.option wnflag=1
.temp 27
.param vdd=1.8
.param vddd=1.8
"""


class RunError(Exception):
    """A run that did not complete, so no figure can be given."""


def timed(command, workdir, log):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run = subprocess.run(command, cwd=workdir, capture_output=True, text=True,
                         stdin=subprocess.DEVNULL)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = run.stdout + run.stderr
    (workdir / log).write_text(f"{text}\n* CPU time {cpu:.1f} s\n")
    return run, text


# =============================================================================
# Reset test in Icarus
# =============================================================================
def reset_unknowns(workdir):
    run, text = timed(["iverilog", "-g2012", "-Wall", "-Wno-timescale",
                       "-o", "seq_reset.vvp", str(RESET_TB), str(RTL)],
                      workdir, "iverilog.log")
    if run.returncode != 0:
        raise RunError(f"iverilog exit {run.returncode}, see iverilog.log")

    # The testbench stops with $fatal, exit 1, when it counts any bit.
    run, text = timed(["vvp", "-n", "seq_reset.vvp"], workdir, "vvp.log")
    found = re.findall(r"^reset_unknowns = ([0-9]+)$", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise RunError(f"vvp exit {run.returncode} with no count, see vvp.log")
    count = int(found[0])
    if (count == 0) != (run.returncode == 0):
        raise RunError(f"vvp exit {run.returncode} with a count of {count}, "
                       f"see vvp.log")
    return count, [line for line in text.splitlines()
                   if line.startswith("case ")]


# =============================================================================
# Model bench in ngspice
# =============================================================================
def inline(path):
    """A project file with its project includes inlined and paths written out."""
    text = path.read_text()
    text = text.replace("$ROOT", str(ROOT))
    text = text.replace("$PDK_ROOT", PDK_ROOT)

    def include(match):
        target = Path(match.group(1))
        if target.is_absolute():
            return match.group(0)
        return inline(ROOT / target)

    return re.sub(r"^\.include (\S+)$", include, text, flags=re.MULTILINE)


def model_deck():
    header = os.environ.get("SIGNOFF_HEADER")
    header_text = Path(header).read_text() if header else TYPICAL

    # signoff lists levelshift in the bench's cells, a run by hand takes
    # the built netlist
    netlist = os.environ.get("SIGNOFF_NETLIST") or str(LEVELSHIFT)

    for needed in (OSDI, Path(netlist)):
        if not needed.is_file():
            raise RunError(f"{needed} is missing")
    title, body = inline(DECK).split("\n", 1)
    body = body.replace(".control\n", f".control\npre_osdi {OSDI}\n", 1)
    return f"{title}\n{header_text}\n.include {netlist}\n{body}"


def model_failures(workdir):
    (workdir / "seqbench.sp").write_text(model_deck())
    run, _ = timed(["ngspice", "-b", "seqbench.sp"], workdir, "ngspice.log")
    if run.returncode != 0:
        raise RunError(f"ngspice exit {run.returncode}, see ngspice.log")
    try:
        return seqbench_post.failures(DECK, workdir / "seqbench.dat")
    except WaveError as error:
        raise RunError(str(error)) from None


# =============================================================================
# Main
# =============================================================================
def main(argv=None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)

    # --gate also exits 1 on a failed check, for make
    gate = "--gate" in argv
    if gate:
        argv.remove("--gate")
    if argv:
        print("usage: seqbench_run.py [--gate]", file=sys.stderr)
        return 2

    if os.environ.get("SIGNOFF_DIR"):
        workdir = Path(os.environ["SIGNOFF_DIR"])
    else:
        workdir = ROOT / "build" / "seqbench"
    workdir.mkdir(parents=True, exist_ok=True)

    try:
        unknowns, unknown_lines = reset_unknowns(workdir)
        failed, count = model_failures(workdir)
    except (RunError, OSError) as error:
        print(f"seqbench: {error}", file=sys.stderr)
        return 1

    for line in unknown_lines:
        print(f"reset test, {line}")
    for line in failed:
        print(f"failed: {line}")
    print(f"model bench: {count} checks, {len(failed)} failed")
    print(f"reset_unknowns = {unknowns}")
    print(f"failures = {len(failed)}")
    if gate and (unknowns or failed):
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
