#!/usr/bin/env python3
# =============================================================================
# wake_post.py : amplitude settling figures from wake.dat
# =============================================================================

import math
import os
import sys
from pathlib import Path

from wavemeasure import (WaveError, edges, envelope, falling_edge,
                         peak_abs, read_table, whole_periods)

IOUT  = "i(viout)"
PD    = "v(xdut.pd)"
KICK  = "v(xdut.kick)"
READY = "v(ready)"
VDDA  = "v(vdda)"

FINAL_START = 0.65e-3    # s, amplitude taken as final from here
TOLERANCE   = 0.10


def ready_figures(table) -> dict[str, float]:
    """READY and the release transient, for any wake-up run."""
    time = table.time
    supply = table.column(VDDA)[0]
    released = falling_edge(time, table.column(PD), supply / 2)

    # READY rises once and stays
    ready, ready_falls = edges(time, table.column(READY), supply / 2)
    if not ready:
        raise WaveError("READY never rose")
    falls = [t for t in ready_falls if t > ready[0]]

    # IOUT while the bias and the mirror start, up to the kick's release
    kicked = falling_edge(time, table.column(KICK), supply / 2, released)
    peak = peak_abs(time, table.column(IOUT), released, kicked)

    return {
        "released":             released,
        "ready_us":             (ready[0] - released) * 1e6,
        "ready_falls":          len(falls),
        "iout_release_peak_ua": peak * 1e6,
    }


def figures(path, ready_only=False) -> dict[str, float]:
    table = read_table(path)
    time = table.time
    iout = table.column(IOUT)
    ready = ready_figures(table)
    released = ready.pop("released")

    if ready_only:
        values = ready
    else:
        periods = whole_periods(time, iout, FINAL_START, time[-1])
        period = 1 / periods.frequency

        slices = envelope(time, iout, released, time[-1], period)
        final_slices = [a for end, a in slices if end - period >= FINAL_START]
        if not final_slices:
            raise WaveError("no slice inside the final window")
        final = sum(final_slices) / len(final_slices)

        # Settled from the end of the last slice outside the band
        settled = released
        for end, amplitude in slices:
            if abs(amplitude - final) > TOLERANCE * final:
                settled = end

        values = {
            "settle_us":       (settled - released) * 1e6,
            "ready_margin_us": ready["ready_us"] - (settled - released) * 1e6,
            "final_peak_ua":   final * 1e6,
            **ready,
        }

    for name, value in values.items():
        if not math.isfinite(value):
            raise WaveError(f"{table.source}: {name} is {value}")
    return values


def main(argv=None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)

    # A run whose amplitude is moved on purpose has no final amplitude
    ready_only = "--ready-only" in argv
    if ready_only:
        argv.remove("--ready-only")
    if len(argv) > 1:
        print("usage: wake_post.py [--ready-only] [TABLE]  "
              "(default $SIGNOFF_DIR/wake.dat)", file=sys.stderr)
        return 2

    if argv:
        path = Path(argv[0])
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / "wake.dat"
    else:
        print("wake_post: SIGNOFF_DIR is not set and no table was given",
              file=sys.stderr)
        return 1
    try:
        values = figures(path, ready_only)
    except WaveError as error:
        print(f"wake_post: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
