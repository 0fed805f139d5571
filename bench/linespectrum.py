# =============================================================================
# linespectrum.py : fine spectrum of a record over whole periods
# =============================================================================

import math

import numpy as np

from wavemeasure import (SAMPLES_PER_CYCLE, Periods, WaveError, mean,
                         rising_crossings, whole_periods)


def first_periods(time, values, t_start: float, count: int) -> Periods:
    """Exactly count whole periods from the first rising crossing after
    t_start, the crossings taken about the mean of every whole period."""
    if count < 1:
        raise WaveError(f"{count} periods asked for, expected at least 1")
    level = mean(time, values, whole_periods(time, values, t_start, time[-1]))
    crossings = rising_crossings(time, values, t_start, time[-1], level)
    if len(crossings) < count + 1:
        raise WaveError(f"{len(crossings) - 1} whole periods from {t_start:g} "
                        f"to {time[-1]:g} s, need {count}")
    return Periods(crossings[0], crossings[count], count)


def _window(time, values, start, end):
    """Samples inside (start, end) with interpolated end points, as arrays."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1:
        raise WaveError(f"{time.size} times but {values.size} values")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise WaveError("record holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise WaveError("time goes back in the record")
    if not time[0] <= start < end <= time[-1]:
        raise WaveError(f"span {start:g} to {end:g} s is outside the data, "
                        f"{time[0]:g} to {time[-1]:g} s")
    inside = (time > start) & (time < end)
    times = np.concatenate(([start], time[inside], [end]))
    points = np.concatenate(([np.interp(start, time, values)], values[inside],
                             [np.interp(end, time, values)]))
    return times, points


def line_spectrum(time, values, periods: Periods, highest: int) -> np.ndarray:
    """Mean at bin 0, then the peak phasors of bins 1 to highest * count.

    Bin m lies at m / (end - start), so harmonic k of the record is bin
    k * count. Each phasor is the trapezoid integral of the samples times
    exp(-j w_m (t - start)) on the simulator's own grid, the integral that
    wavemeasure.spectrum takes for the harmonics alone.
    """
    if highest < 1:
        raise WaveError(f"highest harmonic {highest}, expected at least 1")
    times, points = _window(time, values, periods.start, periods.end)
    span = periods.end - periods.start
    period = span / periods.count

    # grid check
    step = float(np.max(np.diff(times)))
    if step > period / (SAMPLES_PER_CYCLE * highest):
        raise WaveError(f"time step {step:g} s is too coarse for harmonic "
                        f"{highest} of a {period:g} s period")

    # trapezoid weights, mean removed first as in wavemeasure.spectrum
    steps = np.diff(times)
    weights = np.zeros_like(times)
    weights[:-1] += steps / 2
    weights[1:] += steps / 2
    average = float(np.dot(weights, points) / span)
    weighted = weights * (points - average)

    # Each bin's rotor is the last one times the first bin's, which costs one
    # complex product a sample instead of an exponential.
    bins = highest * periods.count
    turn = np.exp(-2j * math.pi * (times - periods.start) / span)
    rotor = np.ones_like(turn)
    phasors = np.empty(bins + 1, dtype=complex)
    phasors[0] = average
    for index in range(1, bins + 1):
        rotor *= turn
        phasors[index] = 2 * np.dot(weighted, rotor) / span
    return phasors


class Harmonics:
    """Harmonic levels of a line spectrum taken over count whole periods."""

    def __init__(self, phasors: np.ndarray, count: int):
        self.phasors = phasors
        self.count = count
        self.highest = (len(phasors) - 1) // count
        self.base = abs(phasors[count])
        if self.base == 0:
            raise WaveError("no fundamental, harmonic levels undefined")

    def amplitude(self, k: int) -> float:
        if not 1 <= k <= self.highest:
            raise WaveError(f"harmonic {k} is outside 1 to {self.highest}")
        return abs(self.phasors[k * self.count])

    def dbc(self, k: int) -> float:
        level = self.amplitude(k)
        if level == 0:
            raise WaveError(f"harmonic {k} is exactly zero")
        return 20 * math.log10(level / self.base)

    def thd_pct(self) -> float:
        total = sum(self.amplitude(k) ** 2 for k in range(2, self.highest + 1))
        return 100 * math.sqrt(total) / self.base

    def spur_dbc(self) -> float:
        """Largest bin other than DC and the harmonics, against the
        fundamental: leakage of a drifting amplitude and the solver's floor."""
        others = np.abs(self.phasors[1:]).copy()
        others[self.count - 1::self.count] = 0
        return 20 * math.log10(float(np.max(others)) / self.base)
