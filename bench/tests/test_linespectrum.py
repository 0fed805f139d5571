# =============================================================================
# test_linespectrum.py : known answers for the fine spectrum
# =============================================================================

import math

import numpy as np
import pytest

from linespectrum import Harmonics, first_periods, line_spectrum
from synthetic import ragged_grid, tone
from wavemeasure import Periods, WaveError, spectrum, thd_pct

FREQUENCY = 97.3e3       # Hz
PEAK      = 10e-6        # A
COUNT     = 20
START     = 21e-6        # s, not on a crossing
STOP      = 260e-6       # s, 25 periods


@pytest.fixture(scope="module")
def grid():
    return ragged_grid(STOP, 5e-9, 60e-9, seed=11, repeats=10)


def record(times, harmonics=(), offset=0.0):
    return tone(times, FREQUENCY, PEAK, offset=offset, harmonics=harmonics)


def harmonics_of(times, values):
    periods = first_periods(times, values, START, COUNT)
    return periods, Harmonics(line_spectrum(times, values, periods, 10), COUNT)


# =============================================================================
# Periods
# =============================================================================
def test_exact_count_from_first_rising_crossing(grid):
    values = record(grid, offset=2e-6)
    periods = first_periods(grid, values, START, COUNT)
    assert periods.count == COUNT
    assert periods.frequency == pytest.approx(FREQUENCY, rel=1e-6)
    assert periods.end - periods.start == pytest.approx(COUNT / FREQUENCY, rel=1e-6)

    # the sine rises through its mean at whole periods of t = 0
    period = 1 / FREQUENCY
    assert periods.start == pytest.approx(math.ceil(START / period) * period,
                                          abs=1e-10)


def test_too_short_a_record_fails(grid):
    with pytest.raises(WaveError, match="need 30"):
        first_periods(grid, record(grid), START, 30)


# =============================================================================
# Spectrum
# =============================================================================
@pytest.mark.parametrize("second, third", [(0.1e-6, 0.3e-6), (0.3e-6, 0.1e-6)])
def test_known_harmonics(grid, second, third):
    values = record(grid, harmonics=[(2, second, 30), (3, third, -60)],
                    offset=0.9e-6)
    _, levels = harmonics_of(grid, values)
    assert levels.base == pytest.approx(PEAK, rel=1e-4)
    assert levels.dbc(2) == pytest.approx(20 * math.log10(second / PEAK), abs=0.01)
    assert levels.dbc(3) == pytest.approx(20 * math.log10(third / PEAK), abs=0.01)
    assert levels.thd_pct() == pytest.approx(
        100 * math.hypot(second, third) / PEAK, rel=1e-3)
    assert levels.dbc(4) < -90


def test_same_harmonics_as_wavemeasure(grid):
    values = record(grid, harmonics=[(2, 0.2e-6, 10), (5, 0.05e-6, 80),
                                     (9, 0.02e-6, -20)])
    periods, levels = harmonics_of(grid, values)
    reference = spectrum(grid, values, periods, 10)
    for k in range(1, 11):
        assert abs(levels.phasors[k * COUNT] - reference[k]) < 1e-12 * PEAK
    assert levels.thd_pct() == pytest.approx(thd_pct(grid, values, periods),
                                             rel=1e-9)


def test_bins_between_harmonics(grid):
    # a tone at 1.5 f lands on bin 30 of 20 periods, and is the largest spur
    values = record(grid, harmonics=[(1.5, 0.1e-6, 0)])
    periods, levels = harmonics_of(grid, values)
    assert abs(levels.phasors[30]) == pytest.approx(0.1e-6, rel=1e-3)
    assert levels.spur_dbc() == pytest.approx(-40, abs=0.01)
    assert (periods.end - periods.start) * FREQUENCY == pytest.approx(COUNT)


def test_pure_tone_has_no_spur(grid):
    # The trapezoid rule on steps of up to 60 ns leaves a floor near -78 dBc
    # at the top bins, where a window of 19.5 periods would leak at -30 dBc.
    _, levels = harmonics_of(grid, record(grid, offset=5e-6))
    assert levels.spur_dbc() < -70
    assert levels.thd_pct() < 0.03


# =============================================================================
# Bad input
# =============================================================================
def test_coarse_grid_fails():
    times = [index * 300e-9 for index in range(900)]
    values = record(times)
    periods = first_periods(times, values, START, COUNT)
    with pytest.raises(WaveError, match="too coarse for harmonic 10"):
        line_spectrum(times, values, periods, 10)


def test_value_not_finite_fails(grid):
    values = record(grid)
    periods = first_periods(grid, values, START, COUNT)
    values[len(values) // 2] = float("nan")
    with pytest.raises(WaveError, match="not finite"):
        line_spectrum(grid, values, periods, 10)


def test_time_backwards_fails(grid):
    values = record(grid)
    periods = first_periods(grid, values, START, COUNT)
    times = list(grid)
    times[100], times[101] = times[101], times[100]
    with pytest.raises(WaveError, match="time goes back"):
        line_spectrum(times, values, periods, 10)


def test_window_outside_record_fails(grid):
    with pytest.raises(WaveError, match="outside the data"):
        line_spectrum(grid, record(grid), Periods(100e-6, 300e-6, 20), 10)


def test_lengths_differ_fails(grid):
    with pytest.raises(WaveError, match="times but"):
        line_spectrum(grid, record(grid)[:-1], Periods(START, 200e-6, 10), 10)


def test_no_fundamental_fails():
    with pytest.raises(WaveError, match="no fundamental"):
        Harmonics(np.zeros(10 * COUNT + 1, dtype=complex), COUNT)


def test_harmonic_out_of_range_fails(grid):
    _, levels = harmonics_of(grid, record(grid))
    with pytest.raises(WaveError, match="outside 1 to 10"):
        levels.dbc(11)
