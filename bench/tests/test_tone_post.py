# =============================================================================
# test_tone_post.py : tone bench figures and refusals
# =============================================================================

import os
import re
import shutil
import subprocess
import sys

import pytest

import tone_post
from synthetic import ragged_grid, tone, write_table

FIGURE = re.compile(r"^([a-z_]+) = (-?[0-9]+\.[0-9]{4})$")
NAMES = ["freq_khz", "phase_deg", "thd_pct", "iout_peak_ua",
         "iout_phase_deg", "iout_offset_ua", "gma_ripple_pct",
         "vout_i_peak_mv", "vout_i_offset_mv", "vout_q_peak_mv",
         "vout_q_offset_mv", "line_step_pct"]
HEADER = ["time", "v(vout_i)", "v(vout_q)", "i(viout)", "ia", "v(vmid)",
          "v(vdda)"]

FREQUENCY = 112.5e3
STOP      = 0.79e-3
SETTLED   = 0.35e-3      # s, start-up ends here, before the window
STEP_UP   = 625e-6       # s, VDDA rises by 30 mV in 1 us
STEP_BACK = 706e-6       # s, and falls back
DIP_END   = 740e-6       # s, end of the amplitude's dip after the step


def run(root, directory=None, args=()):
    env = {key: value for key, value in os.environ.items()
           if key != "SIGNOFF_DIR"}
    if directory is not None:
        env["SIGNOFF_DIR"] = str(directory)
    return subprocess.run([sys.executable, "bench/tone_post.py", *args],
                          cwd=root, env=env, capture_output=True, text=True,
                          timeout=120)


def figures(stdout):
    lines = stdout.splitlines()
    matches = [FIGURE.match(line) for line in lines]
    assert all(matches), stdout
    return {match[1]: float(match[2]) for match in matches}


def supply(times, step=30e-3, back=STEP_BACK):
    def volts(t):
        rise = min(max((t - STEP_UP) / 1e-6, 0), 1)
        fall = min(max((t - back) / 1e-6, 0), 1)
        return 1.8 + step * (rise - fall)
    return [volts(t) for t in times]


def scaled(times, values, offset, during, after):
    """The swing about offset scaled by 1 + during while VDDA is up, and by
    1 + after from its return to DIP_END."""
    def gain(t):
        if STEP_UP + 1e-6 <= t < STEP_BACK:
            return 1 + during
        if STEP_BACK <= t < DIP_END:
            return 1 + after
        return 1
    return [offset + gain(t) * (v - offset) for t, v in zip(times, values)]


def tone_columns(times, during=0.04, after=-0.06):
    # Start-up runs at another level and swing, which the window must drop,
    # and the supply step after the window moves the amplitude, which the
    # tone's figures must not see.
    def settle(early, late):
        return [e if t < SETTLED else l for t, e, l in zip(times, early, late)]

    vout_i = settle(tone(times, FREQUENCY, 60e-3, offset=0.7),
                    tone(times, FREQUENCY, 25e-3, offset=0.9))
    vout_q = settle(tone(times, FREQUENCY, 60e-3, lag_deg=40, offset=0.7),
                    tone(times, FREQUENCY, 24e-3, lag_deg=88.5, offset=0.89))
    iout = settle(tone(times, FREQUENCY, 30e-6),
                  scaled(times, tone(times, FREQUENCY, 10.5e-6, lag_deg=3,
                                     offset=0.2e-6,
                                     harmonics=[(3, 0.21e-6, 10)]),
                         0.2e-6, during, after))
    ia1 = settle(tone(times, 2 * FREQUENCY, 0.1e-6, offset=1.2e-6),
                 tone(times, 2 * FREQUENCY, 3.6e-9, offset=1.2e-6))
    vmid = tone(times, 4 * FREQUENCY, 0.2e-3, offset=0.898)
    return [times, vout_i, vout_q, iout, ia1, vmid, supply(times)]


@pytest.fixture(scope="module")
def good_table(tmp_path_factory):
    directory = tmp_path_factory.mktemp("good")
    times = ragged_grid(STOP, 10e-9, 40e-9, seed=3)
    write_table(directory / "tone.dat", HEADER, tone_columns(times))
    return directory / "tone.dat"


# =============================================================================
# Figures
# =============================================================================
def test_figures(root, good_table):
    result = run(root, good_table.parent)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == NAMES
    assert values["freq_khz"] == pytest.approx(112.5, abs=2e-4)
    assert values["phase_deg"] == pytest.approx(88.5, abs=0.01)
    assert values["thd_pct"] == pytest.approx(2.0, abs=5e-3)
    assert values["iout_peak_ua"] == pytest.approx(10.5, abs=2e-3)
    assert values["iout_phase_deg"] == pytest.approx(3.0, abs=0.01)
    assert values["iout_offset_ua"] == pytest.approx(0.2, abs=2e-4)
    assert values["vout_i_peak_mv"] == pytest.approx(25.0, abs=0.01)
    assert values["vout_q_peak_mv"] == pytest.approx(24.0, abs=0.01)
    assert values["vout_i_offset_mv"] == pytest.approx(2.0, abs=0.01)
    assert values["vout_q_offset_mv"] == pytest.approx(-8.0, abs=0.01)
    assert values["gma_ripple_pct"] == pytest.approx(0.3, abs=2e-4)
    assert values["line_step_pct"] == pytest.approx(6.0, abs=0.02)


# =============================================================================
# Supply step
# =============================================================================
def step_table(path, during, after, settled=1.0, step=30e-3, back=STEP_BACK,
               stop=STOP):
    """IOUT of 10 uA drifting to 10 x settled uA 60 us before the step."""
    times = ragged_grid(stop, 10e-9, 40e-9, seed=5)
    swing = tone(times, FREQUENCY, 10e-6)
    swing = [v * (settled if t >= STEP_UP - 60e-6 else 1.0)
             for t, v in zip(times, swing)]
    write_table(path, ["time", "i(viout)", "v(vdda)"],
                [times, scaled(times, swing, 0.0, during, after),
                 supply(times, step, back)])


@pytest.mark.parametrize("during, after", [
    (0.04, -0.06), (-0.06, 0.04), (0.06, -0.04), (-0.04, 0.06)])
def test_line_step_takes_worst_either_way(tmp_path, during, after):
    step_table(tmp_path / "tone.dat", during, after)
    table = tone_post.read_table(tmp_path / "tone.dat")
    assert tone_post.line_step_pct(table, 1 / FREQUENCY) == pytest.approx(
        6.0, abs=0.02)


def test_line_step_from_the_level_just_before_the_step(tmp_path):
    # 10 uA in the window, 11 uA just before the step: a 4% rise from 11
    step_table(tmp_path / "tone.dat", 0.04, -0.02, settled=1.1)
    table = tone_post.read_table(tmp_path / "tone.dat")
    assert tone_post.line_step_pct(table, 1 / FREQUENCY) == pytest.approx(
        4.0, abs=0.02)


def test_line_step_of_a_falling_supply(tmp_path):
    step_table(tmp_path / "tone.dat", -0.02, 0.03, step=-30e-3)
    table = tone_post.read_table(tmp_path / "tone.dat")
    assert tone_post.line_step_pct(table, 1 / FREQUENCY) == pytest.approx(
        3.0, abs=0.02)


@pytest.mark.parametrize("case, message", [
    ("flat",        "VDDA does not step"),
    ("unreturned",  "expected one step and its return"),
    ("short",       "before the recovery span"),
])
def test_line_step_refuses(tmp_path, case, message):
    if case == "flat":
        step_table(tmp_path / "tone.dat", 0.04, -0.06, step=0.0)
    elif case == "unreturned":
        step_table(tmp_path / "tone.dat", 0.04, -0.06, back=1.0)
    else:
        step_table(tmp_path / "tone.dat", 0.04, -0.06, stop=STEP_BACK + 60e-6)
    table = tone_post.read_table(tmp_path / "tone.dat")
    with pytest.raises(tone_post.WaveError, match=message):
        tone_post.line_step_pct(table, 1 / FREQUENCY)


def test_table_argument(root, good_table):
    result = run(root, None, [str(good_table)])
    assert result.returncode == 0, result.stderr
    assert list(figures(result.stdout)) == NAMES


# =============================================================================
# Refusals
# =============================================================================
def garble(source, target, line):
    lines = source.read_text().splitlines()
    fields = lines[line - 1].split()
    fields[2] = "8.9O000000e-01"
    lines[line - 1] = "  ".join(fields)
    target.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("case, message", [
    ("none",           "no such file"),
    ("missing_column", "no column 'ia'"),
    ("missing_vmid",   "no column 'v(vmid)'"),
    ("garbled",        "line 12000: field '8.9O000000e-01'"),
    ("short_run",      "before the window start"),
    ("before_end",     "before the window end"),
    ("missing_vdda",   "no column 'v(vdda)'"),
    ("flat",           "flat signal"),
])
def test_refuses(root, cases, good_table, tmp_path, case, message):
    target = tmp_path / "tone.dat"
    if case == "missing_column":
        shutil.copy(cases / "missing_column.dat", target)
    elif case == "missing_vmid":
        times = ragged_grid(STOP, 10e-9, 40e-9, seed=3)
        columns = tone_columns(times)
        write_table(target, HEADER[:5] + HEADER[6:], columns[:5] + columns[6:])
    elif case == "before_end":
        times = ragged_grid(0.6e-3, 10e-9, 40e-9, seed=3)
        write_table(target, HEADER, tone_columns(times))
    elif case == "missing_vdda":
        times = ragged_grid(STOP, 10e-9, 40e-9, seed=3)
        write_table(target, HEADER[:-1], tone_columns(times)[:-1])
    elif case == "garbled":
        garble(good_table, target, 12000)
    elif case == "short_run":
        times = ragged_grid(0.3e-3, 10e-9, 40e-9, seed=3)
        write_table(target, HEADER, tone_columns(times))
    elif case == "flat":
        times = [index * 20e-9 for index in range(40001)]
        write_table(target, HEADER, [times] + [[0.9] * len(times)] * 6)

    result = run(root, tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("tone_post: ")
    assert message in result.stderr


def test_refuses_without_signoff_dir(root):
    result = run(root)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_DIR is not set" in result.stderr
