# =============================================================================
# cli.py : quadsrc-trim command line
# =============================================================================

import argparse
import math
import sys
from collections.abc import Sequence
from pathlib import Path

from .curve import TARGET_HZ, pick, read_curve
from .dac import CODE_MAX, CODES, DEFAULT_CODE
from .errors import TrimError
from .records import read_records


def _codes(text: str) -> list[int]:
    try:
        codes = [int(field) for field in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(
            f"{text!r} is not a comma-separated list of codes") from None
    for code in codes:
        if code not in CODES:
            raise argparse.ArgumentTypeError(
                f"code {code} out of range 0..{CODE_MAX}")
    return codes


def _target(text: str) -> float:
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value) or value <= 0:
        raise argparse.ArgumentTypeError(f"{text!r} is not a positive frequency")
    return value


def main(argv: Sequence[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="quadsrc-trim",
        description="Pick the quadsrc frequency trim code from tester records.")
    parser.add_argument("records", type=Path,
                        help="CSV with header code,freq_hz")
    parser.add_argument("--codes", type=_codes, default=[],
                        help=f"codes that must be recorded, besides "
                             f"{DEFAULT_CODE}")
    parser.add_argument("--target-hz", type=_target, default=TARGET_HZ,
                        help=f"target frequency (default {TARGET_HZ:g})")
    parser.add_argument("--curve", type=Path,
                        help="CSV with header code,freq_hz and all 64 codes, "
                             "the predicted frequency against code in any "
                             "scale (default: the DAC law)")
    args = parser.parse_args(argv)

    try:
        records = read_records(args.records, {DEFAULT_CODE, *args.codes})
        shape = None if args.curve is None else read_curve(args.curve)
        result = pick(records, args.target_hz, shape)
    except (TrimError, OSError) as error:
        print(f"quadsrc-trim: {error}", file=sys.stderr)
        return 1

    print(f"code = {result.code}")
    print(f"predicted_err_pct = {result.error_pct:.4f}")
    return 0
