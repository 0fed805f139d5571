#!/usr/bin/env python3
# =============================================================================
# trim_run.py : trim and drift benches on the whole circuit
# =============================================================================

import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "trim"))

import tone_post  # noqa: E402
import wake_post  # noqa: E402
from model_params import NUMBER, header_and_cells, ngspice  # noqa: E402
from model_run import COUNT, fixture, frequency, model_curve  # noqa: E402
from quadsrc_trim import (CODE_MAX, CODES, DEFAULT_CODE, Pick,  # noqa: E402
                          ReachError, TrimError, fitted, pick, read_curve,
                          read_records)
from wavemeasure import WaveError, peak_abs, read_table  # noqa: E402

TARGET_HZ = 100e3

# The drift run wakes the part and holds its tone, as the product runs. CLK
# stops once READY has risen, or after 450 pulses where READY has missed its
# 400 us limit, because the clock's edges took 40% of the run's CPU time.
DRIFT_CLOCK_PULSES = 450
DRIFT_STOP         = 620e-6
DRIFT_VECTORS      = ("v(vout_i)", "v(vout_q)", "i(viout)", "v(vmid)",
                      "v(xdut.pd)", "v(xdut.kick)", "v(ready)", "v(en)",
                      "v(vdda)")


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


# ---------------------------------------------------------------- drift run
def osc_count():
    """The osc bench's frequency count, the lines after its tran."""
    lines = COUNT.splitlines()
    tran = next(index for index, line in enumerate(lines)
                if line.startswith("tran "))
    return lines[tran + 1:lines.index(".endc")]


def clock_until_ready(text):
    """The fixture with CLK held low from its first low phase after READY
    rises. seen charges only while CLK is low, so no pulse is cut short."""
    gated = ("Bclk  clk_s 0 v = v(seen) < 0.5 ? v(vddd)*v(clk_u) : 0\n"
             "Bseen 0 seen i = v(ready) > v(vddd)/2 && v(clk_u) < 0.5 ? "
             "1e-5*(1.2 - v(seen)) : 0\n"
             "Cseen seen 0 1p")
    text, count = re.subn(r"^Bclk .*$", gated, text, flags=re.MULTILINE)
    if count != 1:
        sys.exit(f"fixture: {count} CLK sources, expected one")
    return text


def drift_deck(header_text, code):
    """The trimmed part woken at the bench's own supply and temperature,
    load precharged as in the tone bench, frequency counted as in the osc
    bench."""
    vectors = " ".join(DRIFT_VECTORS)
    control = [".control", "set num_threads=1", "set wr_singlescale",
               "set wr_vecnames", f"save {vectors} v(vfi)",
               f"tran 20n {DRIFT_STOP * 1e6:g}u 0 50n", *osc_count(),
               f"linearize {vectors}", f"wrdata drift.dat {vectors}",
               ".endc", ".end"]
    return (header_and_cells(header_text)
            + f".param code = {code}\n"
            + ".param t_en = 2u\n.param t_dis = 1\n.param t_off = 1\n"
            + ".param t_hold = 350u\n"
            + f".param clk_pulses = {DRIFT_CLOCK_PULSES}\n"
            + clock_until_ready(fixture(False)) + "\n"
            + "\n".join(control) + "\n")


def drift_figures(path):
    """Output current over the tone bench's window and the wake-up from
    the power-down release. Where READY never rose, ready_us is left out
    and the second value says so."""
    table = read_table(path)
    for name in DRIFT_VECTORS:
        table.column(name)

    values = tone_post.output_figures(table, tone_post.window_periods(table))

    # wake-up
    level = table.column(wake_post.VDDA)[0] / 2
    spans = wake_post.wake_ups(table, level)
    if len(spans) != 1:
        raise WaveError(f"{table.source}: {len(spans)} wake-ups, expected one")
    released, end = spans[0]
    values["iout_wake_peak_ua"] = peak_abs(
        table.time, table.column(wake_post.IOUT), released, end) * 1e6
    rises, _ = wake_post.ready_rises(table, released, end, level)
    if not rises:
        return values, (f"no ready_us: READY never rose in the "
                        f"{(end - released) * 1e6:.0f} us after the release")
    values["ready_us"] = (rises[0] - released) * 1e6
    return values, None


def drift_run(header_text, code, workdir):
    """Frequency and output figures of one drift run, and what is missing."""
    log = ngspice("drift", f"quadsrc wake-up and tone at code {code}",
                  drift_deck(header_text, code), workdir)
    found = re.findall(rf"^freq_khz = {NUMBER}$", log, flags=re.MULTILINE)
    if len(found) != 1:
        sys.exit(f"drift: no frequency at code {code}, see drift.log")
    try:
        values, missing = drift_figures(workdir / "drift.dat")
    except WaveError as error:
        sys.exit(f"drift: {error}")
    for name, value in values.items():
        if not math.isfinite(value):
            sys.exit(f"drift: {name} is {value}")
    return float(found[0]) * 1e3, values, missing


def half_step_pct(shape, code):
    """Half of the local code step, as good as a pick can be sure of."""
    lower = min(code, CODE_MAX - 1)
    return (shape[lower + 1] / shape[lower] - 1) / 2 * 100


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else ""
    if mode not in ("trim", "drift", "untrimmed"):
        sys.exit("usage: trim_run.py trim|drift|untrimmed")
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
        values, missing = {}, None
    elif mode == "untrimmed":
        # the drift run at the default code, as a part leaves the wafer
        freq, values, missing = drift_run(Path(header).read_text(),
                                          DEFAULT_CODE, workdir)
    else:
        # trimmed at 27 C and 1.8 V from the reading alone, run at the
        # bench's own conditions
        code, shape, reading = trim_code(header_at_27c(header), workdir)
        freq, values, missing = drift_run(Path(header).read_text(), code,
                                          workdir)

    print(f"freq_khz = {freq / 1e3:.4f}")
    if mode != "untrimmed":
        print(f"freq_err_pct = {abs(freq - TARGET_HZ) / TARGET_HZ * 100:.4f}")
    for name, value in values.items():
        print(f"{name} = {tone_post.text(value)}")
    if missing:
        print(missing)


if __name__ == "__main__":
    main()
