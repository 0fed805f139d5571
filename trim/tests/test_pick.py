# =============================================================================
# test_pick.py : frequency curve and code pick
# =============================================================================

import math

import pytest

from quadsrc_trim import (CODES, DEFAULT_CODE, FIXED_UNITS, ReachError,
                          TrimError, curve, nearest_code, pick, predicted_hz,
                          read_records)

GOOD = ["good_tt.csv", "good_slow.csv", "good_fast.csv", "good_shuffled.csv",
        "missing_top.csv", "edge_top_in.csv"]
OUT_OF_REACH = ["reach_fast.csv", "reach_slow.csv"]


# ---------------------------------------------------------------- curve
def test_curve_follows_dac_law():
    frequencies = curve(90e3)
    assert len(frequencies) == 64
    assert frequencies[DEFAULT_CODE] == 90e3

    # own statement of the law, kept apart from the package
    units = [FIXED_UNITS + 63 - code for code in CODES]
    for code in CODES:
        expected = 90e3 * math.sqrt(units[DEFAULT_CODE] / units[code])
        assert frequencies[code] == pytest.approx(expected, rel=1e-12)
        assert predicted_hz(code, 90e3) == frequencies[code]


def test_curve_span(worked):
    low, high = worked["span"]
    frequencies = curve(1.0)
    assert frequencies[0] == pytest.approx(low, abs=1e-5)
    assert frequencies[63] == pytest.approx(high, abs=1e-5)
    assert all(b > a for a, b in zip(frequencies, frequencies[1:]))


# ---------------------------------------------------------------- pick
@pytest.mark.parametrize("name", GOOD)
def test_pick_known_code(cases, worked, name):
    code, error_pct = worked[name]
    result = pick(read_records(cases / name))
    assert result.code == code
    assert result.error_pct == pytest.approx(error_pct, abs=1e-3)
    assert result.predicted_hz == pytest.approx(100e3 * (1 + error_pct / 100),
                                                abs=1.0)


@pytest.mark.parametrize("target_hz, key", [(95e3, "good_tt.csv@95k"),
                                            (110e3, "good_tt.csv@110k")])
def test_pick_other_target(cases, worked, target_hz, key):
    code, error_pct = worked[key]
    result = pick(read_records(cases / "good_tt.csv"), target_hz)
    assert (result.code, round(result.error_pct, 4)) == (code, error_pct)


def test_pick_error_within_half_step(cases):
    records = read_records(cases / "good_tt.csv")
    result = pick(records)
    frequencies = curve(records[DEFAULT_CODE])
    for code in CODES:
        assert abs(result.predicted_hz - 100e3) <= abs(frequencies[code] - 100e3)


@pytest.mark.parametrize("name", OUT_OF_REACH + ["edge_top_out.csv"])
def test_out_of_reach(cases, worked, name):
    records = read_records(cases / name)
    if worked[name] is not None:
        code, error_pct = worked[name]
        assert (pick(records).code, round(pick(records).error_pct, 4)) \
            == (code, error_pct)
        return
    with pytest.raises(ReachError, match="out of trim reach") as error:
        pick(records)
    assert isinstance(error.value, TrimError)


def test_tie_goes_to_lower_error():
    assert nearest_code([90e3, 110e3], 100e3) == 0
    assert nearest_code([80e3, 90e3, 110e3, 120e3], 100e3) == 1
    assert nearest_code([90e3, 99e3, 101e3], 100e3) == 1
    assert nearest_code([90e3, 99.5e3, 100.4e3], 100e3) == 2
