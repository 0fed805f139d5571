# =============================================================================
# test_tone_post.py : tone bench figures and refusals
# =============================================================================

import os
import re
import shutil
import subprocess
import sys

import pytest

from synthetic import ragged_grid, tone, write_table

FIGURE = re.compile(r"^([a-z_]+) = (-?[0-9]+\.[0-9]{4})$")
NAMES = ["freq_khz", "phase_deg", "thd_pct", "iout_peak_ua",
         "iout_phase_deg", "iout_offset_ua", "gma_ripple_pct",
         "vout_i_peak_mv", "vout_i_offset_mv", "vout_q_peak_mv",
         "vout_q_offset_mv"]
HEADER = ["time", "v(vout_i)", "v(vout_q)", "i(viout)", "ia", "v(vmid)"]

FREQUENCY = 112.5e3
STOP      = 0.7e-3
SETTLED   = 0.35e-3      # s, start-up ends here, before the window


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


def tone_columns(times):
    # Start-up runs at another level and swing, which the window must drop.
    def settle(early, late):
        return [e if t < SETTLED else l for t, e, l in zip(times, early, late)]

    vout_i = settle(tone(times, FREQUENCY, 60e-3, offset=0.7),
                    tone(times, FREQUENCY, 25e-3, offset=0.9))
    vout_q = settle(tone(times, FREQUENCY, 60e-3, lag_deg=40, offset=0.7),
                    tone(times, FREQUENCY, 24e-3, lag_deg=88.5, offset=0.89))
    iout = settle(tone(times, FREQUENCY, 30e-6),
                  tone(times, FREQUENCY, 10.5e-6, lag_deg=3, offset=0.2e-6,
                       harmonics=[(3, 0.21e-6, 10)]))
    ia1 = settle(tone(times, 2 * FREQUENCY, 0.1e-6, offset=1.2e-6),
                 tone(times, 2 * FREQUENCY, 3.6e-9, offset=1.2e-6))
    vmid = tone(times, 4 * FREQUENCY, 0.2e-3, offset=0.898)
    return [times, vout_i, vout_q, iout, ia1, vmid]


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
    ("flat",           "flat signal"),
])
def test_refuses(root, cases, good_table, tmp_path, case, message):
    target = tmp_path / "tone.dat"
    if case == "missing_column":
        shutil.copy(cases / "missing_column.dat", target)
    elif case == "missing_vmid":
        times = ragged_grid(STOP, 10e-9, 40e-9, seed=3)
        write_table(target, HEADER[:-1], tone_columns(times)[:-1])
    elif case == "garbled":
        garble(good_table, target, 12000)
    elif case == "short_run":
        shutil.copy(cases / "good_short.dat", target)
    elif case == "flat":
        times = [index * 20e-9 for index in range(30001)]
        write_table(target, HEADER, [times] + [[0.9] * len(times)] * 5)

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
