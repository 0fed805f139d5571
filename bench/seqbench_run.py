#!/usr/bin/env python3
# =============================================================================
# seqbench_run.py : sequencer tests in Icarus and model bench
# =============================================================================

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "trim"))

import seqbench_post  # noqa: E402
from model_params import block_parameters, card  # noqa: E402
from model_run import OSDI, inline, with_osdi  # noqa: E402
from quadsrc_trim import DEFAULT_CODE  # noqa: E402
from wavemeasure import WaveError  # noqa: E402

PDK_ROOT   = os.environ.get("PDK_ROOT", "/opt/pdk")
RTL        = ROOT / "rtl" / "sequencer.sv"
RESET_TB   = ROOT / "bench" / "seq_reset_tb.sv"
COUNT_TB   = ROOT / "bench" / "seq_count_tb.sv"
DECK       = ROOT / "bench" / "seqbench.sp"
NETLISTS   = ROOT / "build" / "netlist"
KIT        = Path(PDK_ROOT) / "sky130A" / "libs.tech"
KIT_LIB    = KIT / "combined" / "sky130.lib.spice"
KIT_SPINIT = KIT / "ngspice" / "spinit"
CARD       = "quadsrc_core_model.spice"

# every block that the block benches use, as signoff lists them
CELLS = ("gm_a", "gm_b", "gm_c", "bias", "trimdac", "core", "outmirror", "agc",
         "buffer", "levelshift", "vref")

# header of a run outside signoff, after the kit's tt section
TYPICAL = """\
.option wnflag=1 rshunt=1e12
.temp 27
.param vdd=1.8
.param vddd=1.8
"""

# ngspice settings of a run outside signoff, after the kit's own
SETTINGS = """\
set num_threads=1
set numdgt=10
set xtrtol=7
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
# Icarus tests
# =============================================================================
def icarus(bench, name, workdir):
    """Compiles one testbench with the RTL and runs it."""
    run, text = timed(["iverilog", "-g2012", "-Wall", "-Wno-timescale",
                       "-o", f"{name}.vvp", str(bench), str(RTL)],
                      workdir, f"{name}_iverilog.log")
    if run.returncode != 0:
        raise RunError(f"iverilog exit {run.returncode}, see {name}_iverilog.log")
    return timed(["vvp", "-n", f"{name}.vvp"], workdir, f"{name}_vvp.log")


def reset_unknowns(workdir):
    # The testbench stops with $fatal, exit 1, when it counts any bit.
    run, text = icarus(RESET_TB, "seq_reset", workdir)
    found = re.findall(r"^reset_unknowns = ([0-9]+)$", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise RunError(f"vvp exit {run.returncode} with no count, see seq_reset_vvp.log")
    count = int(found[0])
    if (count == 0) != (run.returncode == 0):
        raise RunError(f"vvp exit {run.returncode} with a count of {count}, "
                       f"see seq_reset_vvp.log")
    return count, [line for line in text.splitlines()
                   if line.startswith("case ")]


def count_failures(workdir):
    """Failed checks of the clock-exact test, and the number of checks."""
    run, text = icarus(COUNT_TB, "seq_count", workdir)
    if run.returncode != 0:
        raise RunError(f"vvp exit {run.returncode}, see seq_count_vvp.log")
    checks = re.findall(r"^count_checks = ([0-9]+)$", text, flags=re.MULTILINE)
    failures = re.findall(r"^count_failures = ([0-9]+)$", text, flags=re.MULTILINE)
    if len(checks) != 1 or len(failures) != 1:
        raise RunError("no check count from the clock-exact test, see seq_count_vvp.log")
    failed = [line.removeprefix("check failed: ") for line in text.splitlines()
              if line.startswith("check failed: ")]
    if len(failed) != int(failures[0]) or not int(checks[0]):
        raise RunError(f"{checks[0]} checks and {failures[0]} failures with "
                       f"{len(failed)} failed lines, see seq_count_vvp.log")
    return failed, int(checks[0])


# =============================================================================
# Model bench in ngspice
# =============================================================================
def kit_typical():
    """The kit's tt section with its includes made absolute, because a .lib
    call makes ngspice read the whole library in every run."""
    found = re.search(r"^\.lib tt\n(.*?)^\.endl tt", KIT_LIB.read_text(),
                      flags=re.MULTILINE | re.DOTALL)
    if not found:
        raise RunError(f"{KIT_LIB}: no tt section")
    section = re.sub(r"^\.include (\S+)",
                     lambda match: f".include {KIT_LIB.parent / match.group(1)}",
                     found.group(1), flags=re.MULTILINE)
    return f"* tt, from {KIT_LIB}\n{section}{TYPICAL}"


def models_and_cells(workdir):
    """Header text and cell netlist, from signoff or made here."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if header and netlist:
        return Path(header).read_text(), Path(netlist)
    if header or netlist:
        raise RunError("SIGNOFF_HEADER and SIGNOFF_NETLIST are set one without the other")

    # outside signoff, the schematics from build/netlist and the kit's settings
    missing = [str(NETLISTS / f"{cell}.spice") for cell in CELLS
               if not (NETLISTS / f"{cell}.spice").is_file()]
    if missing:
        raise RunError(f"{' '.join(missing)} missing, run make netlists")
    cells = workdir / "cells.spice"
    cells.write_text("* block schematics from build/netlist\n" + "".join(
        f".include {NETLISTS / cell}.spice\n" for cell in CELLS))
    (workdir / ".spiceinit").write_text(KIT_SPINIT.read_text() + SETTINGS)

    # model_params reads the netlist's path from the environment
    os.environ["SIGNOFF_NETLIST"] = str(cells)
    return kit_typical(), cells


def model_card(header_text, workdir):
    """The model's card at the default code, from this run's block benches."""
    try:
        params = block_parameters(header_text, workdir, [DEFAULT_CODE])
    except SystemExit as error:
        raise RunError(f"block benches: {error.code}") from None
    (workdir / CARD).write_text(
        f"* quadsrc_core_model at code {DEFAULT_CODE}, from the block benches "
        f"of this run\n{card(params, DEFAULT_CODE)}")


def model_deck(header_text, netlist, workdir):
    if not OSDI.is_file():
        raise RunError(f"{OSDI} is missing")
    title, body = inline(DECK, workdir).split("\n", 1)
    return f"{title}\n{header_text}\n.include {netlist}\n{with_osdi(body)}"


def model_failures(workdir):
    header_text, netlist = models_and_cells(workdir)
    model_card(header_text, workdir)
    (workdir / "seqbench.sp").write_text(model_deck(header_text, netlist, workdir))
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
        counts_failed, counts = count_failures(workdir)
        model_failed, checks = model_failures(workdir)
    except (RunError, OSError) as error:
        print(f"seqbench: {error}", file=sys.stderr)
        return 1

    for line in unknown_lines:
        print(f"reset test, {line}")
    for line in counts_failed:
        print(f"failed: {line}")
    for line in model_failed:
        print(f"failed: {line}")
    failures = len(counts_failed) + len(model_failed)
    print(f"clock-exact test: {counts} checks, {len(counts_failed)} failed")
    print(f"model bench: {checks} checks, {len(model_failed)} failed")
    print(f"reset_unknowns = {unknowns}")
    print(f"failures = {failures}")
    if gate and (unknowns or failures):
        return 1
    return 0

if __name__ == "__main__":
    sys.exit(main())
