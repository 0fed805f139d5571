# =============================================================================
# test_wavemeasure.py : known answers for the waveform measurements
# =============================================================================

import math
import re

import pytest

from synthetic import ragged_grid, tone, uniform_grid
from wavemeasure import (WaveError, fundamental, harmonic, mean,
                         phase_lag_deg, read_table, ripple_pct, thd_pct,
                         whole_periods, wrap_deg)

FREQUENCY = 97.3e3       # Hz, 274.66 samples a period at STEP
STEP      = 37e-9        # s
STOP      = 200e-6       # s
WINDOW    = (40e-6, 190e-6)


@pytest.fixture(scope="module")
def grid():
    return uniform_grid(STOP, STEP)


@pytest.fixture(scope="module")
def ragged():
    return ragged_grid(STOP, 5e-9, 80e-9, seed=7, repeats=20)


def periods_of(times, frequency=FREQUENCY):
    return whole_periods(times, tone(times, frequency, 25e-3, offset=0.9),
                         *WINDOW)


# =============================================================================
# Reader
# =============================================================================
def test_reads_wrdata_table(cases):
    table = read_table(cases / "good_short.dat")
    assert table.names == ("time", "v(vout_i)", "v(vout_q)", "i(viout)",
                           "ia")
    assert table.time == [0.0, 1e-9, 2e-9, 4e-9]
    assert table.column("v(vout_q)")[1] == pytest.approx(8.74125879e-01,
                                                         rel=1e-12)
    assert table.column("IA")[3] == pytest.approx(1.75000016e-05,
                                                       rel=1e-12)


@pytest.mark.parametrize("name, message", [
    ("no_such_file.dat",    "no such file"),
    ("empty.dat",           "empty"),
    ("header_only.dat",     "0 data rows"),
    ("one_row.dat",         "1 data rows"),
    ("garbled_text.dat",    "line 3: field '8.7412587x-01' is not a number"),
    ("garbled_short.dat",   "line 3: 4 fields, expected 5"),
    ("garbled_long.dat",    "line 3: 6 fields, expected 5"),
    ("garbled_nan.dat",     "line 3: field 'nan' is not finite"),
    ("time_backwards.dat",  "line 4: time 1e-09 goes back"),
    ("not_singlescale.dat", "column 'time' twice (set wr_singlescale)"),
    ("no_header.dat",       "expected 'time'"),
    ("two_plots.dat",       "line 5: field 'time' is not a number"),
])
def test_reader_rejects(cases, name, message):
    with pytest.raises(WaveError, match=re.escape(message)):
        read_table(cases / name)


def test_missing_column(cases):
    table = read_table(cases / "missing_column.dat")
    assert table.column("i(viout)")[0] == pytest.approx(8.90207715e-06)
    with pytest.raises(WaveError, match=r"no column 'i\(via1\)'"):
        table.column("i(via1)")


# =============================================================================
# Frequency and whole periods
# =============================================================================
@pytest.mark.parametrize("frequency", [60e3, FREQUENCY, 150e3])
def test_frequency(grid, frequency):
    periods = periods_of(grid, frequency)
    assert periods.frequency == pytest.approx(frequency, rel=1e-6)
    assert periods.end - periods.start == pytest.approx(
        periods.count / frequency, rel=1e-6)
    cycles = math.floor((WINDOW[1] - WINDOW[0]) * frequency)
    assert cycles - 2 <= periods.count <= cycles


def test_frequency_ragged_grid(ragged):
    assert periods_of(ragged).frequency == pytest.approx(FREQUENCY, rel=1e-6)


def test_span_starts_on_rising_edge(grid):
    # A cosine rises through its mean a quarter period after its peak, and
    # the start must land there, not on the falling edge.
    cosine = tone(grid, FREQUENCY, 25e-3, lag_deg=-90, offset=0.9)
    periods = whole_periods(grid, cosine, *WINDOW)
    omega = 2 * math.pi * FREQUENCY
    assert math.sin(omega * periods.start + math.pi / 2) == pytest.approx(
        0, abs=1e-6)
    assert math.cos(omega * periods.start + math.pi / 2) > 0.99
    assert fundamental(grid, cosine, periods).phase_deg == pytest.approx(
        -90, abs=0.01)


def test_ripple_at_crossing_adds_no_period(grid):
    clean = periods_of(grid)
    # At 180 degrees the 37th harmonic turns the slope back at each crossing.
    wobbly = tone(grid, FREQUENCY, 25e-3, offset=0.9,
                  harmonics=[(37, 0.05 * 25e-3, 180)])
    periods = whole_periods(grid, wobbly, *WINDOW)
    assert periods.count == clean.count
    assert periods.frequency == pytest.approx(FREQUENCY, rel=1e-4)


def test_less_than_a_period_fails(grid):
    values = tone(grid, FREQUENCY, 25e-3, offset=0.9)
    with pytest.raises(WaveError, match="rising crossings"):
        whole_periods(grid, values, 100e-6, 100e-6 + 0.6 / FREQUENCY)


def test_flat_signal_fails(grid):
    with pytest.raises(WaveError, match="flat signal"):
        whole_periods(grid, [0.9] * len(grid), *WINDOW)


@pytest.mark.parametrize("window, message", [
    ((40e-6, 2 * STOP), "outside the data"),
    ((-1e-6, STOP),     "outside the data"),
    ((STOP, 40e-6),     "is empty"),
])
def test_bad_window_fails(grid, window, message):
    values = tone(grid, FREQUENCY, 25e-3, offset=0.9)
    with pytest.raises(WaveError, match=message):
        whole_periods(grid, values, *window)


# =============================================================================
# Phase
# =============================================================================
@pytest.mark.parametrize("lag", [90, -90, 45, -45, 135, -170, 300])
@pytest.mark.parametrize("grid_name", ["grid", "ragged"])
def test_phase_lag(request, grid_name, lag):
    times = request.getfixturevalue(grid_name)
    leading = tone(times, FREQUENCY, 25e-3, offset=0.9)
    lagging = tone(times, FREQUENCY, 23e-3, lag_deg=lag, offset=0.87)
    periods = whole_periods(times, leading, *WINDOW)
    expected = wrap_deg(lag)
    assert phase_lag_deg(times, leading, lagging, periods) == pytest.approx(
        expected, abs=0.01)
    assert phase_lag_deg(times, lagging, leading, periods) == pytest.approx(
        -expected, abs=0.01)


def test_phase_lag_over_other_signals_periods(grid):
    # IOUT against VOUT_I, both measured over the periods of VOUT_I
    vout_i = tone(grid, FREQUENCY, 25e-3, offset=0.9)
    iout = tone(grid, FREQUENCY, 10e-6, lag_deg=-7.5, offset=-2e-6)
    periods = whole_periods(grid, vout_i, *WINDOW)
    assert phase_lag_deg(grid, vout_i, iout, periods) == pytest.approx(
        -7.5, abs=0.01)


@pytest.mark.parametrize("angle, wrapped", [
    (0, 0), (180, 180), (-180, 180), (270, -90), (-270, 90), (540, 180),
    (359, -1), (-190, 170), (90, 90), (-90, -90),
])
def test_wrap(angle, wrapped):
    assert wrap_deg(angle) == pytest.approx(wrapped, abs=1e-12)


# =============================================================================
# Amplitude and distortion
# =============================================================================
@pytest.mark.parametrize("grid_name", ["grid", "ragged"])
def test_known_thd(request, grid_name):
    times = request.getfixturevalue(grid_name)
    periods = periods_of(times)
    iout = tone(times, FREQUENCY, 10e-6, offset=5e-6,
                harmonics=[(2, 0.1e-6, 30), (3, 0.2e-6, -60)])

    # The random grid alone leaves a floor of about 0.02% THD.
    assert thd_pct(times, iout, periods) == pytest.approx(math.sqrt(5),
                                                          abs=5e-3)
    assert fundamental(times, iout, periods).amplitude == pytest.approx(
        10e-6, rel=1e-4)
    assert harmonic(times, iout, periods, 2).amplitude == pytest.approx(
        0.1e-6, rel=1e-3)
    assert harmonic(times, iout, periods, 3).amplitude == pytest.approx(
        0.2e-6, rel=1e-3)
    assert mean(times, iout, periods) == pytest.approx(5e-6, rel=1e-6)


@pytest.mark.parametrize("offset", [0.0, 0.9, -3.0])
def test_offset_enters_no_amplitude(grid, offset):
    periods = periods_of(grid)
    values = tone(grid, FREQUENCY, 25e-3, offset=offset)
    assert fundamental(grid, values, periods).amplitude == pytest.approx(
        25e-3, rel=1e-4)
    assert thd_pct(grid, values, periods) < 1e-3
    assert mean(grid, values, periods) == pytest.approx(offset, abs=1e-9)


@pytest.mark.parametrize("k, expected", [(10, 1.0), (11, 0.0)])
def test_thd_counts_harmonics_to_ten(grid, k, expected):
    periods = periods_of(grid)
    values = tone(grid, FREQUENCY, 10e-6, harmonics=[(k, 0.1e-6, 0)])
    assert thd_pct(grid, values, periods) == pytest.approx(expected,
                                                           abs=2e-3)


def test_coarse_grid_fails_for_thd():
    times = uniform_grid(STOP, 1 / (30 * FREQUENCY))
    values = tone(times, FREQUENCY, 10e-6)
    periods = whole_periods(times, values, *WINDOW)
    assert fundamental(times, values, periods).amplitude == pytest.approx(
        10e-6, rel=2e-3)
    with pytest.raises(WaveError, match="too coarse for harmonic 10"):
        thd_pct(times, values, periods)


# =============================================================================
# Mean and ripple
# =============================================================================
@pytest.mark.parametrize("sign", [1, -1])
def test_known_ripple(grid, sign):
    periods = periods_of(grid)
    tail = tone(grid, 2 * FREQUENCY, sign * 0.004e-6, offset=sign * 1e-6,
                lag_deg=20)
    assert mean(grid, tail, periods) == pytest.approx(sign * 1e-6, rel=1e-6)
    assert ripple_pct(grid, tail, periods) == pytest.approx(0.4, abs=1e-4)


def test_mean_over_whole_periods_only(grid):
    # A window of 15.3 periods carries a part period, whose mean is off.
    values = tone(grid, FREQUENCY, 25e-3, offset=0.9)
    periods = whole_periods(grid, values, 40e-6, 40e-6 + 15.3 / FREQUENCY)
    assert periods.count in (14, 15)
    assert mean(grid, values, periods) == pytest.approx(0.9, abs=1e-8)


def test_ripple_of_zero_mean_fails(grid):
    periods = periods_of(grid)
    with pytest.raises(WaveError, match="mean is zero"):
        ripple_pct(grid, [0.0] * len(grid), periods)
