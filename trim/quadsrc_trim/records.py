# =============================================================================
# records.py : reading and checking tester records
# =============================================================================

import math
import re
from collections.abc import Iterable
from pathlib import Path

from .dac import CODE_MAX, CODES, DEFAULT_CODE
from .errors import RecordError

HEADER = ("code", "freq_hz")

_CODE = re.compile(r"[+-]?[0-9]+")


# ---------------------------------------------------------------- fields
def _code(text: str, where: str) -> int:
    if not _CODE.fullmatch(text):
        raise RecordError(f"{where}: code {text!r} is not an integer")
    code = int(text)
    if code not in CODES:
        raise RecordError(f"{where}: code {code} out of range 0..{CODE_MAX}")
    return code


def _frequency(text: str, where: str) -> float:
    try:
        value = float(text)
    except ValueError:
        value = None
    if value is None or "_" in text:
        raise RecordError(f"{where}: frequency {text!r} is not a number")
    if not math.isfinite(value):
        raise RecordError(f"{where}: frequency {text!r} is not finite")
    if value <= 0:
        raise RecordError(f"{where}: frequency {text!r} is not positive")
    return value


# ---------------------------------------------------------------- records
def parse_records(text: str, required: Iterable[int] = (DEFAULT_CODE,),
                  source: str = "records") -> dict[int, float]:
    """Return {code: freq_hz} from CSV text, or raise RecordError."""
    lines = [(number, line.strip())
             for number, line in enumerate(text.splitlines(), start=1)
             if line.strip()]
    if not lines:
        raise RecordError(f"{source}: empty, expected header "
                          f"'{','.join(HEADER)}'")

    number, header = lines[0]
    if tuple(field.strip() for field in header.split(",")) != HEADER:
        raise RecordError(f"{source} line {number}: header {header!r}, "
                          f"expected '{','.join(HEADER)}'")

    records: dict[int, float] = {}
    for number, line in lines[1:]:
        where = f"{source} line {number}"
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != len(HEADER):
            raise RecordError(f"{where}: {len(fields)} fields, expected "
                              f"{len(HEADER)} in {line!r}")
        code = _code(fields[0], where)
        frequency = _frequency(fields[1], where)
        if code in records:
            raise RecordError(f"{where}: duplicate record of code {code}")
        records[code] = frequency

    missing = sorted(set(required) - set(records))
    if missing:
        raise RecordError(f"{source}: missing record of code "
                          f"{', '.join(map(str, missing))}")

    codes = sorted(records)
    for lower, upper in zip(codes, codes[1:]):
        if records[upper] <= records[lower]:
            raise RecordError(
                f"{source}: frequency does not rise with code, "
                f"code {lower} at {records[lower]:g} Hz, "
                f"code {upper} at {records[upper]:g} Hz")
    return records


def read_records(path: str | Path, required: Iterable[int] = (DEFAULT_CODE,)
                 ) -> dict[int, float]:
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8-sig")
    except UnicodeDecodeError as error:
        raise RecordError(f"{path}: not a text file ({error.reason})") from None
    return parse_records(text, required, source=str(path))
