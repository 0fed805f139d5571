#!/usr/bin/env python3
# =============================================================================
# trim_run.py : trim and drift benches on the whole circuit
# =============================================================================

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "trim"))

from model_run import frequency, model_curve  # noqa: E402
from quadsrc_trim import (CODE_MAX, CODES, DEFAULT_CODE, Pick,  # noqa: E402
                          ReachError, TrimError, fitted, pick, read_curve,
                          read_records)

TARGET_HZ = 100e3


def header_at_27c(header):
    text = Path(header).read_text()
    text = re.sub(r"^\.temp .*$", ".temp 27", text, flags=re.MULTILINE)
    text = re.sub(r"^\.param vdd\s*=.*$", ".param vdd=1.8", text, flags=re.MULTILINE)
    text = re.sub(r"^\.param vddd\s*=.*$", ".param vddd=1.8", text, flags=re.MULTILINE)
    return text


# ---------------------------------------------------------------- curve
def shape_from_model(header_text, workdir):
    """The model's frequency against code at this corner, from this run's
    block benches, as the trim script's curve file."""
    curve, params = model_curve(header_text, workdir)
    path = workdir / "curve.csv"
    path.write_text("code,freq_hz\n" + "".join(
        f"{code},{curve[code]:.6f}\n" for code in CODES))
    print(f"model_default_khz = {curve[DEFAULT_CODE] / 1e3:.4f}")
    print(f"gmb_us_default = {params['codes'][DEFAULT_CODE]['gmb'] * 1e6:.4f}")
    try:
        return read_curve(path)
    except TrimError as error:
        sys.exit(f"trim script rejected the model's curve: {error}")


# ---------------------------------------------------------------- trim
def pick_from(records, shape, workdir):
    """The trim script's pick from the tester's records so far."""
    path = workdir / "records.csv"
    path.write_text("code,freq_hz\n" + "".join(
        f"{code},{freq:.6g}\n" for code, freq in sorted(records.items())))
    try:
        records = read_records(path)
    except TrimError as error:
        sys.exit(f"trim script rejected the records: {error}")

    # A part out of reach is rejected by the script. The bench then trims it
    # to the nearer end code, so that the row is judged on the frequency
    # that the best code gives.
    try:
        return pick(records, TARGET_HZ, shape)
    except ReachError as error:
        print(f"out of reach: {error}".replace("=", ":"))
        frequencies = fitted(records, shape)
        code = 0 if TARGET_HZ < frequencies[0] else CODE_MAX
        error_pct = (frequencies[code] - TARGET_HZ) / TARGET_HZ * 100
        return Pick(code, frequencies[code], error_pct, code in records)
    except TrimError as error:
        sys.exit(f"trim script rejected the records: {error}")


def trim_code(header_text, workdir):
    shape = shape_from_model(header_text, workdir)

    reading = frequency("reading", header_text, DEFAULT_CODE, workdir)
    chosen = pick_from({DEFAULT_CODE: reading}, shape, workdir)
    print(f"reading_khz = {reading / 1e3:.4f}")
    print(f"code = {chosen.code}")
    print(f"predicted_err_pct = {chosen.error_pct:.4f}")

    # how much further this part could lie from 100 kHz and still be trimmed
    predicted = fitted({DEFAULT_CODE: reading}, shape)
    room = min(TARGET_HZ / predicted[0], predicted[CODE_MAX] / TARGET_HZ) - 1
    print(f"trim_room_pct = {room * 100:.4f}")
    return chosen.code, shape, reading


def half_step_pct(shape, code):
    """Half of the local code step, as good as a pick can be sure of."""
    lower = min(code, CODE_MAX - 1)
    return (shape[lower + 1] / shape[lower] - 1) / 2 * 100


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else ""
    if mode not in ("trim", "drift"):
        sys.exit("usage: trim_run.py trim|drift")
    workdir = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]

    if mode == "trim":
        code, shape, reading = trim_code(Path(header).read_text(), workdir)
        freq = frequency("confirm", Path(header).read_text(), code, workdir)

        # The tester reads the picked code as well. With both records the
        # script also fits the curve's slope, and where that moves the pick
        # to a neighbour, the part is trimmed again and read once more.
        if code != DEFAULT_CODE:
            second = pick_from({DEFAULT_CODE: reading, code: freq}, shape,
                               workdir)
            if second.code != code:
                print(f"first_err_pct = {abs(freq - TARGET_HZ) / TARGET_HZ * 100:.4f}")
                code = second.code
                freq = frequency("confirm2", Path(header).read_text(), code,
                                 workdir)
        print(f"final_code = {code}")
        print(f"half_step_pct = {half_step_pct(shape, code):.4f}")
    else:
        # trimmed at 27 C and 1.8 V from the reading alone, run at the
        # bench's own conditions
        code, shape, reading = trim_code(header_at_27c(header), workdir)
        freq = frequency("drift", Path(header).read_text(), code, workdir)

    print(f"freq_khz = {freq / 1e3:.4f}")
    print(f"freq_err_pct = {abs(freq - TARGET_HZ) / TARGET_HZ * 100:.4f}")


if __name__ == "__main__":
    main()
