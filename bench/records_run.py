#!/usr/bin/env python3
# =============================================================================
# records_run.py : long model records, spectrum and code sweep
# =============================================================================

import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "trim"))

import numpy as np  # noqa: E402

from linespectrum import Harmonics, first_periods, line_spectrum  # noqa: E402
from model_params import (block_parameters, card,  # noqa: E402
                          header_and_cells, ngspice)
from model_run import (CLOCK_PULSES, fixture, model_curve,  # noqa: E402
                       with_osdi, write_parameters)
from quadsrc_trim import CODES, DEFAULT_CODE  # noqa: E402
from wavemeasure import Periods, WaveError, fundamental, read_table  # noqa: E402

# ---------------------------------------------------------------- spectrum
PERIODS    = 200
HIGHEST    = 10        # harmonics in the THD and the spectrum file
PRINTED    = (2, 3, 4, 5)
LENGTH_PAD = 1.25      # on the estimated 200 periods
ENDS       = 10        # periods at each end for the amplitude drift

# The window starts at 1 ms, because at the slow corner IOUT's amplitude still
# falls by 1% between 400 and 600 us. The electrode is precharged until T_HOLD.
T_START    = 1e-3      # s
T_HOLD     = 0.98e-3   # s

# At 50 ns the solver's step pattern put lines at -95 dBc beside the
# fundamental at tt. At 20 ns they fall below -120 dBc, and H3 and H5 move
# by less than 0.1 dB.
TIME_STEP  = 10e-9     # s
MAX_STEP   = 20e-9     # s

# ---------------------------------------------------------------- code sweep
# The slow corner runs at 52 kHz at code 0, below the 56 kHz whose 8 periods
# from 400 us fit in the curve's usual 560 us. 640 us counts down to 38 kHz.
SWEEP_STOP    = 640e-6    # s
SWEEP_PRINTED = (0, DEFAULT_CODE, 63)


# ---------------------------------------------------------------- figures
def show(name, value, digits=4):
    # rounded first, so that a tiny negative value does not print as -0
    print(f"{name} = {round(value, digits) + 0.0:.{digits}f}")


# ---------------------------------------------------------------- spectrum run
def estimated_hz(params):
    """f = sqrt(gmA gmB / C1 C2) / 2 pi, with gmA at 1/R, only to size the run."""
    gmb = params["codes"][DEFAULT_CODE]["gmb"]
    return math.sqrt(gmb / (params["r"] * params["c1"] * params["c2"])) / (2 * math.pi)


def spectrum_deck(header_text, params, t_stop):
    control = "\n".join([
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save i(viout)",
        f"tran {TIME_STEP:g} {t_stop:.4g} 0 {MAX_STEP:g}",
        "wrdata iout.dat i(viout)",
        ".endc",
        ".end",
        ""])
    return (header_and_cells(header_text)
            + f".param code = {DEFAULT_CODE}\n"
            + f".param t_en = 2u\n.param t_dis = 1\n.param t_off = 1\n.param t_hold = {T_HOLD:g}\n"
            + f".param clk_pulses = {CLOCK_PULSES}\n"
            + card(params, DEFAULT_CODE)
            + fixture(True) + "\n"
            + with_osdi(control))


def write_spectrum(path, phasors, periods):
    span = periods.end - periods.start
    base = abs(phasors[periods.count])
    # An exactly empty bin is written at -240 dBc rather than minus infinity
    levels = np.maximum(np.abs(phasors), base * 1e-12)
    lines = ["bin,freq_hz,harmonic,iout_peak_a,dbc"]
    for index, level in enumerate(levels):
        dbc = 20 * math.log10(level / base)
        lines.append(f"{index},{index / span:.6f},{index / periods.count:.4f},"
                     f"{level:.6e},{dbc:.3f}")
    path.write_text("\n".join(lines) + "\n")


def spectrum(header_text, workdir):
    params = block_parameters(header_text, workdir, [DEFAULT_CODE])
    write_parameters(params, workdir)
    t_stop = T_START + LENGTH_PAD * PERIODS / estimated_hz(params)
    ngspice("spectrum", f"quadsrc model, {PERIODS} periods at code {DEFAULT_CODE}",
            spectrum_deck(header_text, params, t_stop), workdir)

    try:
        table = read_table(workdir / "iout.dat")
        time, iout = table.time, table.column("i(viout)")
        periods = first_periods(time, iout, T_START, PERIODS)
        phasors = line_spectrum(time, iout, periods, HIGHEST)
        harmonics = Harmonics(phasors, PERIODS)

        # fundamental over the first and last periods of the window
        period = (periods.end - periods.start) / PERIODS
        head = Periods(periods.start, periods.start + ENDS * period, ENDS)
        tail = Periods(periods.end - ENDS * period, periods.end, ENDS)
        first = fundamental(time, iout, head).amplitude
        last = fundamental(time, iout, tail).amplitude
    except WaveError as error:
        sys.exit(f"spectrum: {error}")
    write_spectrum(workdir / "spectrum.csv", phasors, periods)

    show("freq_khz", periods.frequency / 1e3)
    show("iout_peak_ua", harmonics.base * 1e6)
    show("thd_pct", harmonics.thd_pct())
    for k in PRINTED:
        show(f"h{k}_dbc", harmonics.dbc(k), 2)
    show("spur_dbc", harmonics.spur_dbc(), 2)
    show("iout_drift_pct", (last - first) / first * 100)
    show("window_start_us", periods.start * 1e6, 2)


# ---------------------------------------------------------------- code sweep run
def sweep_model(header_text, workdir):
    curve, _ = model_curve(header_text, workdir, stop=SWEEP_STOP)
    (workdir / "freq_code.csv").write_text("code,freq_hz\n" + "".join(
        f"{code},{curve[code]:.6f}\n" for code in CODES))
    for code in SWEEP_PRINTED:
        show(f"freq_code{code}_khz", curve[code] / 1e3)


def main():
    benches = {"spectrum": spectrum, "sweep_model": sweep_model}
    if len(sys.argv) != 2 or sys.argv[1] not in benches:
        sys.exit(f"usage: records_run.py {'|'.join(benches)}")
    workdir = Path(os.environ["SIGNOFF_DIR"])
    header_text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    benches[sys.argv[1]](header_text, workdir)


if __name__ == "__main__":
    main()
