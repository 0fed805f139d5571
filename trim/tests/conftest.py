# =============================================================================
# conftest.py : record cases and worked picks for the trim tests
# =============================================================================

from pathlib import Path

import pytest

from quadsrc_trim import DEFAULT_CODE, FIXED_UNITS

CASES = Path(__file__).resolve().parents[2] / "tests" / "cases" / "trim"

# ---------------------------------------------------------------- worked picks
# Worked out apart from the package. The good_*, edge_*, reach_* and
# missing_top records are full sweeps of the 28-unit law with code 41 at 92,
# 76, 134, 200, 50, 74.459 and 73.711 kHz, so every code near the target is
# measured and the pick is the record nearest the target, or out of reach
# where the target lies more than half an end step past the records. The
# part_* records and their picks come from tests/cases/trim/synthetic_part.py,
# a part that follows f ~ R^-0.6 with a bow: the DAC law scaled to its default
# reading alone, the line through two readings in log f against log curve,
# and the log-log interpolation between the neighbours of a missing code.
# The third field says whether the picked code was measured. None marks a
# target out of trim reach.
WORKED = {
    (25, 43): {
        "span":                   (0.71510, 1.34164),
        "good_tt.csv":            (49, +0.3802, True),
        "good_slow.csv":          (62, -0.2071, True),
        "good_fast.csv":          (1,  -0.1223, True),
        "good_shuffled.csv":      (49, +0.3802, True),
        "missing_top.csv":        (49, +0.3802, True),
        "edge_top_in.csv":        (63, -0.5000, True),
        "edge_top_out.csv":       None,
        "reach_fast.csv":         None,
        "reach_slow.csv":         None,
        "good_tt.csv@95k":        (44, -0.1149, True),
        "good_tt.csv@110k":       (56, -0.0355, True),
        "part_sweep.csv":         (57, +0.2423, True),
        "part_default.csv":       (59, -0.3454, False),
        "part_default.csv+curve": (57, +0.0462, False),
        "part_two.csv":           (57, +0.2310, False),
        "part_two.csv+curve":     (57, +0.2310, False),
        "part_listed.csv":        (57, +0.2428, False),
    },
}


@pytest.fixture
def worked():
    dac = (FIXED_UNITS, DEFAULT_CODE)
    if dac not in WORKED:
        pytest.fail(f"no worked picks for {FIXED_UNITS} fixed units "
                    f"with default code {DEFAULT_CODE}")
    return WORKED[dac]


@pytest.fixture
def cases():
    return CASES
