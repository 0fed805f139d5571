# =============================================================================
# conftest.py : record cases and worked picks for the trim tests
# =============================================================================

from pathlib import Path

import pytest

from quadsrc_trim import DEFAULT_CODE, FIXED_UNITS

CASES = Path(__file__).resolve().parents[2] / "tests" / "cases" / "trim"

# ---------------------------------------------------------------- worked picks
# Worked out apart from the package, from R = FIXED_UNITS + 63 - code and
# f ~ R^-1/2, for both DAC candidates so that either set of constants can be
# tested. The records follow the 28-unit law with code 41 at 92, 76, 134,
# 200, 50, 74.459 and 73.711 kHz. None marks a target out of trim reach.
WORKED = {
    (28, 41): {
        "span":              (0.74125, 1.33631),
        "good_tt.csv":       (49, +0.3802),
        "good_slow.csv":     (62, -0.2071),
        "good_fast.csv":     (1,  -0.1223),
        "good_shuffled.csv": (49, +0.3802),
        "missing_top.csv":   (49, +0.3802),
        "edge_top_in.csv":   (63, -0.5000),
        "edge_top_out.csv":  None,
        "reach_fast.csv":    None,
        "reach_slow.csv":    None,
        "good_tt.csv@95k":   (44, -0.1150),
        "good_tt.csv@110k":  (56, -0.0354),
    },
    (25, 43): {
        "span":              (0.71510, 1.34164),
        "good_tt.csv":       (48, -0.4071),
        "good_slow.csv":     (61, +0.1388),
        "good_fast.csv":     (4,  +0.1004),
        "good_shuffled.csv": (48, -0.4071),
        "missing_top.csv":   (48, -0.4071),
        "edge_top_in.csv":   (62, -0.0228),
        "edge_top_out.csv":  (63, +0.9324),
        "reach_fast.csv":    None,
        "reach_slow.csv":    None,
        "good_tt.csv@95k":   (44, -0.0441),
        "good_tt.csv@110k":  (55, -0.3198),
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
