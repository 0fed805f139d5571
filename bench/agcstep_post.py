#!/usr/bin/env python3
# =============================================================================
# agcstep_post.py : amplitude-loop overshoot from agcstep.dat
# =============================================================================

import math
import os
import sys
from pathlib import Path

from wavemeasure import WaveError, envelope, read_table, whole_periods

IOUT = "i(viout)"

STEP_AT     = 400e-6     # s, IREF step, as in agcstep.sp
BEFORE      = 300e-6     # s, start of the settled window before the step
FINAL_START = 850e-6     # s, start of the settled window after it


def figures(path) -> dict[str, float]:
    table = read_table(path)
    time = table.time
    iout = table.column(IOUT)
    if time[-1] <= FINAL_START:
        raise WaveError(f"{table.source}: ends before {FINAL_START:g} s")

    period = 1 / whole_periods(time, iout, BEFORE, STEP_AT).frequency
    slices = envelope(time, iout, BEFORE, time[-1], period)
    before = [a for end, a in slices if end <= STEP_AT]
    after = [a for end, a in slices if end - period >= STEP_AT]
    final = [a for end, a in slices if end - period >= FINAL_START]
    if not before or not final:
        raise WaveError("too few slices before the step or at the end")
    level_before = sum(before) / len(before)
    level_final = sum(final) / len(final)
    if level_final <= level_before:
        raise WaveError(f"amplitude did not rise with the reference "
                        f"({level_before:g} to {level_final:g})")

    values = {
        "overshoot_pct": 100 * (max(after) - level_final)
                         / (level_final - level_before),
        "step_pct":      100 * (level_final / level_before - 1),
    }
    for name, value in values.items():
        if not math.isfinite(value):
            raise WaveError(f"{table.source}: {name} is {value}")
    return values


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        path = Path(argv[0])
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / "agcstep.dat"
    else:
        print("agcstep_post: SIGNOFF_DIR is not set and no table was given",
              file=sys.stderr)
        return 1
    try:
        values = figures(path)
    except WaveError as error:
        print(f"agcstep_post: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
