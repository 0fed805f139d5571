# =============================================================================
# test_ngspice_table.py : wrdata from a real ngspice run, end to end
# =============================================================================

import math
import shutil
import subprocess
import sys

import pytest

from wavemeasure import phase_lag_deg, read_table, whole_periods

HEADER = ("time", "v(vout_i)", "v(vout_q)", "i(viout)", "ia", "v(vmid)",
          "v(vdda)")
RC_LAG = math.degrees(math.atan(2 * math.pi * 100e3 * 1e3 * 1.591549e-9))


@pytest.fixture(scope="module")
def rc_run(tmp_path_factory):
    # A machine without ngspice must fail here rather than skip.
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    directory = tmp_path_factory.mktemp("rc_tone")
    return ngspice, directory


def simulate(ngspice, directory, cases):
    result = subprocess.run([ngspice, "-b", str(cases / "rc_tone.sp")],
                            cwd=directory, capture_output=True, text=True,
                            timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    return directory / "tone.dat"


def test_rc_tone(rc_run, cases, root):
    ngspice, directory = rc_run
    path = simulate(ngspice, directory, cases)

    # reader
    table = read_table(path)
    assert table.names == HEADER
    assert table.time[-1] == pytest.approx(0.85e-3, rel=1e-9)
    vout_i, vout_q = table.column("v(vout_i)"), table.column("v(vout_q)")

    # phase through one RC pole
    periods = whole_periods(table.time, vout_i, 0.45e-3, table.time[-1])
    assert periods.frequency == pytest.approx(100e3, rel=1e-6)
    assert phase_lag_deg(table.time, vout_i, vout_q, periods) == \
        pytest.approx(RC_LAG, abs=0.01)
    assert phase_lag_deg(table.time, vout_q, vout_i, periods) == \
        pytest.approx(-RC_LAG, abs=0.01)

    # figures of the post script
    result = subprocess.run([sys.executable, "bench/tone_post.py",
                             str(path)], cwd=root, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    values = {name: float(value) for name, value in values.items()}
    assert values["freq_khz"] == pytest.approx(100.0, abs=1e-4)
    assert values["phase_deg"] == pytest.approx(RC_LAG, abs=0.01)
    assert values["thd_pct"] < 0.01
    assert values["iout_peak_ua"] == pytest.approx(10.0, abs=2e-3)
    assert values["iout_phase_deg"] == pytest.approx(0.0, abs=0.01)
    assert values["iout_offset_ua"] == pytest.approx(10.0, abs=1e-3)
    assert values["gma_ripple_pct"] == pytest.approx(0.4, abs=1e-3)
    assert values["vout_i_peak_mv"] == pytest.approx(25.0, abs=0.01)
    assert values["vout_q_peak_mv"] == pytest.approx(25.0 / math.sqrt(2), abs=0.01)
    assert values["vout_i_offset_mv"] == pytest.approx(2.0, abs=0.01)
    assert values["vout_q_offset_mv"] == pytest.approx(2.0, abs=0.01)
    assert values["line_step_pct"] == pytest.approx(6.0, abs=0.01)
