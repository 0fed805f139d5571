# =============================================================================
# test_pick.py : frequency curve and code pick
# =============================================================================

import math

import pytest

from quadsrc_trim import (CODES, DEFAULT_CODE, FIXED_UNITS, ReachError,
                          RecordError, TrimError, curve, fitted, law_curve,
                          nearest_code, pick, predicted_hz, read_curve,
                          read_records)

GOOD = ["good_tt.csv", "good_slow.csv", "good_fast.csv", "good_shuffled.csv",
        "missing_top.csv", "edge_top_in.csv"]
OUT_OF_REACH = ["reach_fast.csv", "reach_slow.csv", "edge_top_out.csv"]
PART = ["part_sweep.csv", "part_default.csv", "part_two.csv",
        "part_listed.csv"]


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
    code, error_pct, measured = worked[name]
    result = pick(read_records(cases / name))
    assert (result.code, result.measured) == (code, measured)
    assert result.error_pct == pytest.approx(error_pct, abs=1e-3)
    assert result.predicted_hz == pytest.approx(100e3 * (1 + error_pct / 100),
                                                abs=1.0)


@pytest.mark.parametrize("target_hz, key", [(95e3, "good_tt.csv@95k"),
                                            (110e3, "good_tt.csv@110k")])
def test_pick_other_target(cases, worked, target_hz, key):
    code, error_pct, _ = worked[key]
    result = pick(read_records(cases / "good_tt.csv"), target_hz)
    assert (result.code, round(result.error_pct, 4)) == (code, error_pct)


def test_pick_is_nearest_record(cases):
    records = read_records(cases / "good_tt.csv")
    result = pick(records)
    assert result.predicted_hz == records[result.code]
    for code in CODES:
        assert abs(result.predicted_hz - 100e3) <= abs(records[code] - 100e3)


@pytest.mark.parametrize("name", OUT_OF_REACH)
def test_out_of_reach(cases, worked, name):
    assert worked[name] is None
    records = read_records(cases / name)
    with pytest.raises(ReachError, match="out of trim reach") as error:
        pick(records)
    assert isinstance(error.value, TrimError)


def test_default_reading_alone_follows_law(cases):
    # the edge_top_out part is in reach by the law from its default reading
    records = read_records(cases / "edge_top_out.csv")
    result = pick({DEFAULT_CODE: records[DEFAULT_CODE]})
    assert result.code == 63 and not result.measured
    assert result.predicted_hz == pytest.approx(
        curve(records[DEFAULT_CODE])[63], rel=1e-12)


# ---------------------------------------------------------------- every record
@pytest.mark.parametrize("name", PART)
def test_part_off_the_law(cases, worked, name):
    code, error_pct, measured = worked[name]
    result = pick(read_records(cases / name))
    assert (result.code, result.measured) == (code, measured)
    assert result.error_pct == pytest.approx(error_pct, abs=1e-3)


@pytest.mark.parametrize("name", ["part_default.csv", "part_two.csv"])
def test_part_with_curve_file(cases, worked, name):
    code, error_pct, measured = worked[f"{name}+curve"]
    shape = read_curve(cases / "part_curve.csv")
    result = pick(read_records(cases / name), shape=shape)
    assert (result.code, result.measured) == (code, measured)
    assert result.error_pct == pytest.approx(error_pct, abs=1e-3)


def test_measured_code_beats_prediction(cases):
    records = read_records(cases / "part_sweep.csv")
    assert pick(records).measured
    alone = pick({DEFAULT_CODE: records[DEFAULT_CODE]})
    assert alone.code != pick(records).code
    assert abs(records[alone.code] / 100e3 - 1) > 0.03


@pytest.mark.parametrize("name", PART)
def test_fit_passes_through_records(cases, name):
    records = read_records(cases / name)
    frequencies = fitted(records)
    assert len(frequencies) == 64
    for code, frequency in records.items():
        assert frequencies[code] == frequency
    assert all(b > a for a, b in zip(frequencies, frequencies[1:]))


def test_fit_scale_does_not_matter(cases):
    records = read_records(cases / "part_listed.csv")
    shape = read_curve(cases / "part_curve.csv")
    scaled = [value * 7.5 for value in shape]
    for a, b in zip(fitted(records, shape), fitted(records, scaled)):
        assert a == pytest.approx(b, rel=1e-12)


def test_fit_of_one_record_is_the_scaled_curve():
    shape = [1.0 + 0.01 * code for code in CODES]
    frequencies = fitted({DEFAULT_CODE: 90e3}, shape)
    for code in CODES:
        assert frequencies[code] == pytest.approx(
            90e3 * shape[code] / shape[DEFAULT_CODE], rel=1e-12)


# ---------------------------------------------------------------- curve file
def test_curve_file(cases):
    shape = read_curve(cases / "part_curve.csv")
    assert len(shape) == 64 and shape[DEFAULT_CODE] == 100000.0


@pytest.mark.parametrize("name, match", [
    ("missing_top.csv",        "missing record of code 63"),
    ("part_two.csv",           "missing record of code 0, 1, 2"),
    ("swapped.csv",            "does not rise with code"),
    ("duplicate.csv",          "duplicate record of code 20"),
    ("garbled_freq_text.csv",  "frequency 'fast' is not a number"),
])
def test_curve_file_rejected(cases, name, match):
    with pytest.raises(RecordError, match=match):
        read_curve(cases / name)


def test_curve_length():
    with pytest.raises(RecordError, match="curve has 63 codes"):
        fitted({DEFAULT_CODE: 90e3}, law_curve()[:63])


def test_tie_goes_to_lower_error():
    assert nearest_code([90e3, 110e3], 100e3) == 0
    assert nearest_code([80e3, 90e3, 110e3, 120e3], 100e3) == 1
    assert nearest_code([90e3, 99e3, 101e3], 100e3) == 1
    assert nearest_code([90e3, 99.5e3, 100.4e3], 100e3) == 2
