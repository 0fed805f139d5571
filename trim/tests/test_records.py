# =============================================================================
# test_records.py : reading and rejecting tester records
# =============================================================================

import pytest

from quadsrc_trim import (DEFAULT_CODE, RecordError, TrimError, parse_records,
                          read_records)


# ---------------------------------------------------------------- accepted
def test_full_record_set(cases):
    records = read_records(cases / "good_tt.csv")
    assert sorted(records) == list(range(64))
    assert records[41] == 92000.0
    assert records[0] == 68194.9
    assert records[63] == 122940.2


def test_line_order_is_free(cases):
    assert (read_records(cases / "good_shuffled.csv")
            == read_records(cases / "good_tt.csv"))


def test_missing_code_not_required(cases):
    records = read_records(cases / "missing_top.csv")
    assert 63 not in records and len(records) == 63


def test_header_and_fields_may_carry_spaces():
    text = " code , freq_hz \r\n 41 , 1e5 \r\n\r\n"
    assert parse_records(text, required=(41,)) == {41: 100e3}


# ---------------------------------------------------------------- rejected
@pytest.mark.parametrize("name, match", [
    ("swapped.csv",  "does not rise with code, code 20 at 77754.2 Hz, "
                     "code 21 at 77204.7 Hz"),
    ("flat.csv",     "does not rise with code, code 30"),
    ("reversed.csv", "does not rise with code, code 0"),
])
def test_frequency_must_rise(cases, name, match):
    with pytest.raises(RecordError, match=match):
        read_records(cases / name)


def test_missing_default_code(cases):
    with pytest.raises(RecordError, match=f"missing record of code "
                                          f"{DEFAULT_CODE}$"):
        read_records(cases / "missing_default.csv")


def test_missing_required_code(cases):
    with pytest.raises(RecordError, match="missing record of code 63$"):
        read_records(cases / "missing_top.csv", required=(0, DEFAULT_CODE, 63))


def test_duplicated_code(cases):
    with pytest.raises(RecordError,
                       match="line 24: duplicate record of code 20"):
        read_records(cases / "duplicate.csv")


def test_empty_file(cases):
    assert (cases / "empty.csv").stat().st_size == 0
    with pytest.raises(RecordError, match="empty"):
        read_records(cases / "empty.csv")


def test_header_only(cases):
    with pytest.raises(RecordError, match="missing record"):
        read_records(cases / "header_only.csv")


def test_wrong_header(cases):
    with pytest.raises(RecordError, match="line 1: header 'code;freq_hz'"):
        read_records(cases / "header_wrong.csv")


@pytest.mark.parametrize("name, match", [
    ("fields_extra",  "3 fields, expected 2"),
    ("fields_short",  "1 fields, expected 2"),
    ("code_float",    "code '40.0' is not an integer"),
    ("code_high",     "code 64 out of range 0..63"),
    ("code_negative", "code -1 out of range 0..63"),
    ("freq_text",     "frequency 'fast' is not a number"),
    ("freq_empty",    "frequency '' is not a number"),
    ("freq_zero",     "frequency '0' is not positive"),
    ("freq_negative", "frequency '-91087.2' is not positive"),
    ("freq_nan",      "frequency 'nan' is not finite"),
    ("freq_inf",      "frequency 'inf' is not finite"),
])
def test_garbled_line(cases, name, match):
    path = cases / f"garbled_{name}.csv"
    with pytest.raises(RecordError, match=f"line 3: {match}") as error:
        read_records(path)
    assert str(path) in str(error.value)
    assert isinstance(error.value, TrimError)
