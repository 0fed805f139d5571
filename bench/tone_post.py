#!/usr/bin/env python3
# =============================================================================
# tone_post.py : tone bench figures from tone.dat
# =============================================================================

import math
import os
import sys
from pathlib import Path

from wavemeasure import (WaveError, fundamental, mean, phase_lag_deg,
                         read_table, ripple_pct, thd_pct, whole_periods)

WINDOW_START = 0.37e-3   # s, after start-up, the DC servo and the precharge

VOUT_I = "v(vout_i)"
VOUT_Q = "v(vout_q)"
IOUT   = "i(viout)"
IA     = "ia"      # stage A tail current, A0 plus A1
VMID   = "v(vmid)"


def figures(path) -> dict[str, float]:
    table = read_table(path)
    time = table.time
    vout_i, vout_q = table.column(VOUT_I), table.column(VOUT_Q)
    iout, tail = table.column(IOUT), table.column(IA)

    if time[-1] <= WINDOW_START:
        raise WaveError(f"{table.source}: ends at {time[-1]:g} s, before "
                        f"the window start {WINDOW_START:g} s")
    periods = whole_periods(time, vout_i, WINDOW_START, time[-1])

    values = {
        "freq_khz":       periods.frequency / 1e3,
        "phase_deg":      phase_lag_deg(time, vout_i, vout_q, periods),
        "thd_pct":        thd_pct(time, iout, periods),
        "iout_peak_ua":   fundamental(time, iout, periods).amplitude * 1e6,
        "iout_phase_deg": phase_lag_deg(time, vout_i, iout, periods),
        "iout_offset_ua": mean(time, iout, periods) * 1e6,
        "gma_ripple_pct": ripple_pct(time, tail, periods),
    }

    # voltage outputs against VMID, for the demodulator
    vmid = table.column(VMID)
    for name, column in (("vout_i", vout_i), ("vout_q", vout_q)):
        against = [v - m for v, m in zip(column, vmid)]
        values[f"{name}_peak_mv"] = fundamental(time, against, periods).amplitude * 1e3
        values[f"{name}_offset_mv"] = mean(time, against, periods) * 1e3
    for name, value in values.items():
        if not math.isfinite(value):
            raise WaveError(f"{table.source}: {name} is {value}")
    return values


def _text(value: float) -> str:
    text = f"{value:.4f}"
    return f"{0:.4f}" if float(text) == 0 else text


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
        print(f"{name} = {_text(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
