# =============================================================================
# test_drift.py : drift run figures on known waveforms
# =============================================================================

import math
import re

import pytest

import tone_post
import trim_run
from synthetic import uniform_grid, write_table
from wavemeasure import WaveError

FREQ     = 97.3e3
STEP     = 20e-9
RELEASE  = 10e-6       # s, pd falls
KICKED   = 40e-6       # s, kick falls
READY_AT = 250e-6      # s, READY rises, 240 us after the release
HEADER   = ["time", *trim_run.DRIFT_VECTORS]


def drift_table(path, ready_at=READY_AT, glitches=(), stop=trim_run.DRIFT_STOP,
                restart=None, drop=None):
    """IOUT ramps from the release to 10 uA peak 200 us later, with a third
    harmonic of 2%. glitches: (time, current) pulses; restart: (EN low, EN
    high) of a short power-down; drop: a column left out."""
    times = uniform_grid(stop, STEP)
    omega = 2 * math.pi * FREQ

    def enabled(t):
        return t >= 2e-6 and not (restart and restart[0] <= t < restart[1])

    def powered_down(t):
        return t < RELEASE or (restart and restart[0] <= t < restart[1] + 5e-6)

    def amplitude(t):
        return 0.0 if t < RELEASE else min(10e-6, 10e-6 * (t - RELEASE) / 200e-6)

    iout = [amplitude(t) * (math.sin(omega * t) + 0.02 * math.sin(3 * omega * t))
            for t in times]
    for at, current in glitches:
        iout[round(at / STEP)] = current

    columns = {
        "v(vout_i)":    [0.9 + 25e-3 * math.sin(omega * t) for t in times],
        "v(vout_q)":    [0.9 - 25e-3 * math.cos(omega * t) for t in times],
        "i(viout)":     iout,
        "v(vmid)":      [0.9] * len(times),
        "v(xdut.pd)":   [1.8 if powered_down(t) else 0.0 for t in times],
        "v(xdut.kick)": [1.8 if t < KICKED else 0.0 for t in times],
        "v(ready)":     [1.8 if ready_at and t >= ready_at else 0.0
                         for t in times],
        "v(en)":        [1.8 if enabled(t) else 0.0 for t in times],
        "v(vdda)":      [1.8] * len(times),
    }
    names = [name for name in HEADER[1:] if name != drop]
    write_table(path, ["time", *names], [times, *(columns[n] for n in names)])
    return path


# ---------------------------------------------------------------- figures
def test_drift_figures(tmp_path):
    # the pulse before the release does not count
    path = drift_table(tmp_path / "drift.dat",
                       glitches=[(5e-6, 50e-6), (100e-6, -11.5e-6)])
    values, missing = trim_run.drift_figures(path)
    assert missing is None
    assert list(values) == ["thd_pct", "iout_peak_ua", "iout_wake_peak_ua",
                            "ready_us"]
    assert values["thd_pct"] == pytest.approx(2.0, abs=2e-3)
    assert values["iout_peak_ua"] == pytest.approx(10.0, rel=1e-4)
    assert values["iout_wake_peak_ua"] == pytest.approx(11.5, rel=1e-6)
    assert values["ready_us"] == pytest.approx(240, abs=0.1)


def test_drift_wake_peak_to_the_end(tmp_path):
    path = drift_table(tmp_path / "drift.dat",
                       glitches=[(100e-6, 11e-6), (615e-6, -13e-6)])
    values, _ = trim_run.drift_figures(path)
    assert values["iout_wake_peak_ua"] == pytest.approx(13, rel=1e-6)


def test_drift_without_ready(tmp_path):
    path = drift_table(tmp_path / "drift.dat", ready_at=None)
    values, missing = trim_run.drift_figures(path)
    assert "ready_us" not in values
    assert missing.startswith("no ready_us: READY never rose in the 610 us")
    assert "=" not in missing
    assert values["iout_peak_ua"] == pytest.approx(10.0, rel=1e-4)


# ---------------------------------------------------------------- refusals
@pytest.mark.parametrize("case, message", [
    ("restart",  "2 wake-ups, expected one"),
    ("short",    "before the window end"),
    ("no_kick",  "no column 'v(xdut.kick)'"),
    ("no_vout",  "no column 'v(vout_q)'"),
])
def test_drift_refuses(tmp_path, case, message):
    path = tmp_path / "drift.dat"
    if case == "restart":
        drift_table(path, restart=(300e-6, 303e-6))
    elif case == "short":
        drift_table(path, stop=600e-6)
    elif case == "no_kick":
        drift_table(path, drop="v(xdut.kick)")
    else:
        drift_table(path, drop="v(vout_q)")
    with pytest.raises(WaveError, match=re.escape(message)):
        trim_run.drift_figures(path)


# ---------------------------------------------------------------- deck
def test_drift_deck_counts_as_the_osc_bench(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    deck = trim_run.drift_deck("* header", 31)
    count = trim_run.osc_count()
    assert count[0].startswith("let vi = v(vfi)")
    assert count[-1] == "end"
    assert "\n".join(count) in deck

    # the run covers the osc bench's count and the tone bench's window
    stop = re.search(r"^tran 20n (\S+)u 0 50n$", deck, flags=re.MULTILINE)
    windows = [float(value) for value in re.findall(r"(?:td|to)=(\d+)u",
                                                    "\n".join(count))]
    assert float(stop[1]) * 1e-6 >= tone_post.WINDOW_END
    assert float(stop[1]) >= max(windows)
    assert re.search(r"^save .* v\(vfi\)$", deck, flags=re.MULTILINE)
    assert ".param code = 31\n" in deck
    assert f".param clk_pulses = {trim_run.DRIFT_CLOCK_PULSES}\n" in deck


def test_drift_clock_stops_after_ready(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    deck = trim_run.drift_deck("* header", 31)
    sources = re.findall(r"^Bclk .*$", deck, flags=re.MULTILINE)
    assert sources == ["Bclk  clk_s 0 v = v(seen) < 0.5 ? v(vddd)*v(clk_u) : 0"]
    assert re.search(r"^Bseen 0 seen i = v\(ready\) > v\(vddd\)/2 "
                     r"&& v\(clk_u\) < 0\.5 \?", deck, flags=re.MULTILINE)
    with pytest.raises(SystemExit, match="0 CLK sources"):
        trim_run.clock_until_ready("Vclk clk_u 0 1\n")
