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
EN    = "v(en)"
VDDA  = "v(vdda)"

FINAL_SPAN = 100e-6      # s, amplitude taken as final over a wake-up's last 100 us
TOLERANCE  = 0.10


def wake_ups(table, level):
    """(release, end) of each wake-up: pd falls, and the wake-up lasts until
    EN falls or the run ends. READY falls with EN, before pd rises again
    and about when EN crosses mid-supply, so the end is where EN starts to
    fall."""
    _, released = edges(table.time, table.column(PD), level)
    if not released:
        raise WaveError(f"{table.source}: pd is never released")
    enable = table.column(EN)
    _, disabled = edges(table.time, enable, 0.9 * max(enable))
    spans = []
    for start in released:
        ends = [t for t in disabled if t > start]
        spans.append((start, ends[0] if ends else table.time[-1]))
    return spans


def ready_rises(table, released, end, level) -> tuple[list, list]:
    """READY's rising and falling edges within one wake-up."""
    rising, falling = edges(table.time, table.column(READY), level)
    return ([t for t in rising if released < t < end],
            [t for t in falling if released < t < end])


def ready_figures(table, released, end, level) -> dict[str, float]:
    """READY and the release transient of one wake-up."""
    time = table.time

    # READY rises once and stays
    ready, ready_falls = ready_rises(table, released, end, level)
    if not ready:
        raise WaveError(f"READY never rose after the release at {released:g} s")
    falls = [t for t in ready_falls if t > ready[0]]

    # IOUT while the bias and the mirror start, up to the kick's release
    kicked = falling_edge(time, table.column(KICK), level, released)
    peak = peak_abs(time, table.column(IOUT), released, kicked)

    return {
        "ready_us":             (ready[0] - released) * 1e6,
        "ready_falls":          len(falls),
        "iout_release_peak_ua": peak * 1e6,
    }


def settling(table, released, end) -> tuple[float, float]:
    """Time from release to the amplitude staying within 10% of final, and
    the final amplitude over the wake-up's last FINAL_SPAN."""
    time, iout = table.time, table.column(IOUT)
    final_start = end - FINAL_SPAN
    if final_start <= released:
        raise WaveError(f"wake-up from {released:g} to {end:g} s is shorter "
                        f"than the final span")
    period = 1 / whole_periods(time, iout, final_start, end).frequency

    slices = envelope(time, iout, released, end, period)
    final_slices = [a for stop, a in slices if stop - period >= final_start]
    if not final_slices:
        raise WaveError("no slice inside the final window")
    final = sum(final_slices) / len(final_slices)

    # settled from the end of the last slice outside the band
    settled = released
    for stop, amplitude in slices:
        if abs(amplitude - final) > TOLERANCE * final:
            settled = stop
    return settled - released, final


def figures(path, ready_only=False) -> dict[str, float]:
    table = read_table(path)
    level = table.column(VDDA)[0] / 2
    spans = wake_ups(table, level)
    if len(spans) > 2:
        raise WaveError(f"{table.source}: {len(spans)} wake-ups, at most two")

    released, end = spans[0]
    values = ready_figures(table, released, end, level)
    if not ready_only:
        settle, final = settling(table, released, end)
        values = {
            "settle_us":       settle * 1e6,
            "ready_margin_us": values["ready_us"] - settle * 1e6,
            "final_peak_ua":   final * 1e6,
            **values,
            "iout_wake_peak_ua": peak_abs(table.time, table.column(IOUT),
                                          released, table.time[-1]) * 1e6,
        }

        # restart after a short power-down, where the run holds one
        if len(spans) == 2:
            released, end = spans[1]
            restart = ready_figures(table, released, end, level)
            settle, final = settling(table, released, end)
            values |= {
                "settle_restart_us":     settle * 1e6,
                "ready_restart_us":      restart["ready_us"],
                "final_restart_peak_ua": final * 1e6,
                "iout_restart_peak_ua":  peak_abs(
                    table.time, table.column(IOUT), released, end) * 1e6,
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
