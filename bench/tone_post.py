#!/usr/bin/env python3
# =============================================================================
# tone_post.py : tone bench figures from tone.dat
# =============================================================================

import math
import os
import sys
from pathlib import Path

from wavemeasure import (WaveError, edges, envelope, fundamental, mean,
                         phase_lag_deg, read_table, ripple_pct, thd_pct,
                         whole_periods)

WINDOW_START = 0.37e-3   # s, after start-up, the DC servo and the precharge
WINDOW_END   = 0.62e-3   # s, before the supply step

SETTLED_SPAN  = 40e-6    # s, envelope before the supply step
RECOVERY_SPAN = 80e-6    # s, least run after VDDA is back
STEP_LEAST    = 1e-3     # V, smaller departures of VDDA are no step

VOUT_I = "v(vout_i)"
VOUT_Q = "v(vout_q)"
IOUT   = "i(viout)"
IA     = "ia"      # stage A tail current, A0 plus A1
VMID   = "v(vmid)"
VDDA   = "v(vdda)"
COLUMNS = (VOUT_I, VOUT_Q, IOUT, IA, VMID, VDDA)


# ---------------------------------------------------------------- steady tone
def window_periods(table, start=WINDOW_START, end=WINDOW_END):
    """Whole periods of VOUT_I inside the tone window."""
    if table.time[-1] <= start:
        raise WaveError(f"{table.source}: ends at {table.time[-1]:g} s, "
                        f"before the window start {start:g} s")
    if table.time[-1] < end:
        raise WaveError(f"{table.source}: ends at {table.time[-1]:g} s, "
                        f"before the window end {end:g} s")
    return whole_periods(table.time, table.column(VOUT_I), start, end)


def output_figures(table, periods) -> dict[str, float]:
    """THD and peak of the output current."""
    iout = table.column(IOUT)
    return {
        "thd_pct":      thd_pct(table.time, iout, periods),
        "iout_peak_ua": fundamental(table.time, iout, periods).amplitude * 1e6,
    }


def tone_figures(table, periods) -> dict[str, float]:
    time = table.time
    vout_i, iout = table.column(VOUT_I), table.column(IOUT)
    values = {
        "freq_khz":       periods.frequency / 1e3,
        "phase_deg":      phase_lag_deg(time, vout_i, table.column(VOUT_Q),
                                        periods),
        **output_figures(table, periods),
        "iout_phase_deg": phase_lag_deg(time, vout_i, iout, periods),
        "iout_offset_ua": mean(time, iout, periods) * 1e6,
        "gma_ripple_pct": ripple_pct(time, table.column(IA), periods),
    }

    # voltage outputs against VMID, for the demodulator
    vmid = table.column(VMID)
    for name in ("vout_i", "vout_q"):
        against = [v - m for v, m in zip(table.column(f"v({name})"), vmid)]
        values[f"{name}_peak_mv"] = fundamental(time, against, periods).amplitude * 1e3
        values[f"{name}_offset_mv"] = mean(time, against, periods) * 1e3
    return values


# ---------------------------------------------------------------- supply step
def supply_step(table):
    """(start, back) of the one step of VDDA, where it has left its first
    value and where it has returned, each by a tenth of the step."""
    vdda = table.column(VDDA)
    departure = [abs(v - vdda[0]) for v in vdda]
    size = max(departure)
    if size < STEP_LEAST:
        raise WaveError(f"{table.source}: VDDA does not step")
    rising, falling = edges(table.time, departure, size / 10)
    if len(rising) != 1 or len(falling) != 1 or falling[0] < rising[0]:
        raise WaveError(f"{table.source}: VDDA leaves its first value "
                        f"{len(rising)} times and returns {len(falling)} "
                        f"times, expected one step and its return")
    return rising[0], falling[0]


def line_step_pct(table, period) -> float:
    """Largest change of the IOUT envelope from its level just before the
    step, over the step and the recovery, in % of that level."""
    start, back = supply_step(table)
    end = table.time[-1]
    if end < back + RECOVERY_SPAN:
        raise WaveError(f"{table.source}: ends {(end - back) * 1e6:.1f} us "
                        f"after VDDA returns, before the recovery span of "
                        f"{RECOVERY_SPAN * 1e6:g} us")
    if start - SETTLED_SPAN < table.time[0]:
        raise WaveError(f"{table.source}: VDDA steps at {start:g} s, before "
                        f"the settled span")

    iout = table.column(IOUT)
    settled = [a for _, a in envelope(table.time, iout, start - SETTLED_SPAN,
                                      start, period)]
    settled = sum(settled) / len(settled)
    if settled == 0:
        raise WaveError(f"{table.source}: no output current before the step")
    moved = envelope(table.time, iout, start, end, period)
    return 100 * max(abs(a - settled) for _, a in moved) / settled


# ---------------------------------------------------------------- bench
def figures(path) -> dict[str, float]:
    table = read_table(path)
    for name in COLUMNS:
        table.column(name)

    periods = window_periods(table)
    values = tone_figures(table, periods)
    values["line_step_pct"] = line_step_pct(table, 1 / periods.frequency)
    for name, value in values.items():
        if not math.isfinite(value):
            raise WaveError(f"{table.source}: {name} is {value}")
    return values


def text(value: float) -> str:
    written = f"{value:.4f}"
    return f"{0:.4f}" if float(written) == 0 else written


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1:
        print("usage: tone_post.py [TABLE]  (default $SIGNOFF_DIR/tone.dat)",
              file=sys.stderr)
        return 2
    if argv:
        path = Path(argv[0])
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / "tone.dat"
    else:
        print("tone_post: SIGNOFF_DIR is not set and no table was given",
              file=sys.stderr)
        return 1

    # Every figure is measured before any is printed, so a bad table
    # leaves no partial set behind.
    try:
        values = figures(path)
    except WaveError as error:
        print(f"tone_post: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {text(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
