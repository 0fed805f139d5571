# =============================================================================
# wavemeasure.py : tone figures from ngspice wrdata tables
# =============================================================================

import cmath
import math
from bisect import bisect_left, bisect_right
from pathlib import Path
from typing import NamedTuple, Sequence

HYSTERESIS        = 0.1   # of the half swing, re-arms the rising edge
SAMPLES_PER_CYCLE = 4     # least, at the coarsest step, of the top harmonic
THD_HIGHEST       = 10


class WaveError(Exception):
    """A table or waveform that cannot give the figure asked for."""


# =============================================================================
# Table
# =============================================================================
class Table:
    """Columns of a wrdata table written after wr_singlescale, wr_vecnames."""

    def __init__(self, source: str, names: Sequence[str],
                 columns: Sequence[Sequence[float]]):
        self.source = source
        self.names = tuple(names)
        self._columns = {name.lower(): list(values)
                         for name, values in zip(names, columns)}

    @property
    def time(self) -> list[float]:
        return self._columns[self.names[0].lower()]

    def column(self, name: str) -> list[float]:
        try:
            return self._columns[name.lower()]
        except KeyError:
            raise WaveError(f"{self.source}: no column {name!r}, columns are "
                            f"{' '.join(self.names)}") from None


def _number(text: str, where: str) -> float:
    try:
        value = float(text)
    except ValueError:
        value = None
    if value is None or "_" in text:
        raise WaveError(f"{where}: field {text!r} is not a number")
    if not math.isfinite(value):
        raise WaveError(f"{where}: field {text!r} is not finite")
    return value


def read_table(path) -> Table:
    source = str(path)
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise WaveError(f"{source}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise WaveError(f"{source}: cannot be read ({error})") from None

    lines = [(number, line.split())
             for number, line in enumerate(text.splitlines(), start=1)
             if line.strip()]
    if not lines:
        raise WaveError(f"{source}: empty, expected a header of vector names")

    # header
    number, names = lines[0]
    if names[0].lower() != "time":
        raise WaveError(f"{source} line {number}: first column {names[0]!r}, "
                        f"expected 'time' (set wr_singlescale, wr_vecnames)")
    if len(names) < 2:
        raise WaveError(f"{source} line {number}: no vector after time")
    seen = set()
    for name in names:
        if name.lower() in seen:
            hint = " (set wr_singlescale)" if name.lower() == "time" else ""
            raise WaveError(f"{source} line {number}: column {name!r} "
                            f"twice{hint}")
        seen.add(name.lower())

    # rows
    columns: list[list[float]] = [[] for _ in names]
    for number, fields in lines[1:]:
        where = f"{source} line {number}"
        if len(fields) != len(names):
            raise WaveError(f"{where}: {len(fields)} fields, expected "
                            f"{len(names)}")
        for values, field in zip(columns, fields):
            values.append(_number(field, where))
        time = columns[0]
        if len(time) > 1 and time[-1] < time[-2]:
            raise WaveError(f"{where}: time {time[-1]:g} goes back from "
                            f"{time[-2]:g}")

    if len(columns[0]) < 2:
        raise WaveError(f"{source}: {len(columns[0])} data rows, expected at "
                        f"least 2")
    return Table(source, names, columns)


# =============================================================================
# Periods
# =============================================================================
class Periods(NamedTuple):
    """Whole periods between the first and last chosen rising crossing."""
    start: float
    end:   float
    count: int

    @property
    def frequency(self) -> float:
        return self.count / (self.end - self.start)


def _interpolate(time, values, index, at):
    t0, t1 = time[index - 1], time[index]
    v0, v1 = values[index - 1], values[index]
    if t1 == t0:
        return v1
    return v0 + (v1 - v0) * (at - t0) / (t1 - t0)


def _samples(time, values, start, end):
    """Samples strictly inside (start, end) plus interpolated end points."""
    if len(time) != len(values):
        raise WaveError(f"{len(time)} times but {len(values)} values")
    if not time[0] <= start < end <= time[-1]:
        raise WaveError(f"span {start:g} to {end:g} s is outside the data, "
                        f"{time[0]:g} to {time[-1]:g} s")
    low = max(bisect_right(time, start), 1)
    high = max(bisect_left(time, end), 1)
    times = [start, *time[low:high], end]
    points = [_interpolate(time, values, low, start), *values[low:high],
              _interpolate(time, values, high, end)]
    return times, points


def _average(times, points):
    area = sum((t1 - t0) * (v0 + v1)
               for t0, t1, v0, v1 in zip(times, times[1:], points, points[1:]))
    return area / (2 * (times[-1] - times[0]))


def rising_crossings(time, values, t_start, t_end,
                     level: float | None = None) -> list[float]:
    """Rising crossings of level (the window's mean unless given)."""
    if not t_start < t_end:
        raise WaveError(f"window {t_start:g} to {t_end:g} s is empty")
    times, points = _samples(time, values, t_start, t_end)

    # level and hysteresis
    if level is None:
        level = _average(times, points)
    half_swing = (max(points) - min(points)) / 2
    if half_swing == 0:
        raise WaveError(f"flat signal over {t_start:g} to {t_end:g} s")
    arm = level - HYSTERESIS * half_swing

    # A rising edge only counts after the signal has been below the arming
    # level, so that ripple or solver noise near the mean adds no crossing.
    crossings = []
    armed = points[0] < arm
    for t0, t1, v0, v1 in zip(times, times[1:], points, points[1:]):
        if armed and v0 < level <= v1:
            crossings.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
            armed = False
        if v1 < arm:
            armed = True
    return crossings


def _periods(crossings, t_start, t_end):
    if len(crossings) < 2:
        raise WaveError(f"{len(crossings)} rising crossings in {t_start:g} "
                        f"to {t_end:g} s, need 2 for a whole period")
    return Periods(crossings[0], crossings[-1], len(crossings) - 1)


def whole_periods(time, values, t_start, t_end) -> Periods:
    # The window's mean is off by its part period, so the crossings are
    # taken again about the mean over the whole periods first found.
    first = _periods(rising_crossings(time, values, t_start, t_end),
                     t_start, t_end)
    level = mean(time, values, first)
    return _periods(rising_crossings(time, values, t_start, t_end, level),
                    t_start, t_end)


# =============================================================================
# Spectrum
# =============================================================================
class Tone(NamedTuple):
    amplitude: float   # peak
    phase_deg: float   # of the cosine, at the first chosen crossing


def wrap_deg(angle: float) -> float:
    wrapped = math.fmod(angle + 180.0, 360.0)
    if wrapped <= 0:
        wrapped += 360.0
    return wrapped - 180.0


def mean(time, values, periods: Periods) -> float:
    return _average(*_samples(time, values, periods.start, periods.end))


def spectrum(time, values, periods: Periods, highest: int) -> list[complex]:
    """Mean at index 0, then the phasor of harmonics 1 to highest.

    Each phasor is the trapezoid integral of the samples times
    exp(-j k w (t - start)) on the simulator's own grid. The product is
    integrated rather than a linear interpolant of the signal, because the
    interpolant alone would lower harmonic k by about (k w h)^2 / 12.
    """
    if highest < 1:
        raise WaveError(f"highest harmonic {highest}, expected at least 1")
    times, points = _samples(time, values, periods.start, periods.end)
    span = periods.end - periods.start
    period = span / periods.count

    # grid check
    step = max(t1 - t0 for t0, t1 in zip(times, times[1:]))
    if step > period / (SAMPLES_PER_CYCLE * highest):
        raise WaveError(f"time step {step:g} s is too coarse for harmonic "
                        f"{highest} of a {period:g} s period")

    # Remove the mean first, because on an uneven grid the trapezoid sum
    # of a DC level over whole periods is not exactly zero.
    average = _average(times, points)
    points = [value - average for value in points]

    omega = 2 * math.pi / period
    sums = [0j] * (highest + 1)
    turn1 = cmath.exp(-1j * omega * (times[0] - periods.start))
    for t0, t1, v0, v1 in zip(times, times[1:], points, points[1:]):
        turn0, turn1 = turn1, cmath.exp(-1j * omega * (t1 - periods.start))
        half = (t1 - t0) / 2
        rotor0, rotor1 = turn0, turn1
        for k in range(1, highest + 1):
            sums[k] += half * (v0 * rotor0 + v1 * rotor1)
            rotor0 *= turn0
            rotor1 *= turn1

    return [complex(average)] + [2 * total / span for total in sums[1:]]


def harmonic(time, values, periods: Periods, k: int) -> Tone:
    phasor = spectrum(time, values, periods, k)[k]
    return Tone(abs(phasor), math.degrees(cmath.phase(phasor)))


def fundamental(time, values, periods: Periods) -> Tone:
    return harmonic(time, values, periods, 1)


def phase_lag_deg(time, leading, lagging, periods: Periods) -> float:
    """Lag of the second signal behind the first, in (-180, 180]."""
    first = fundamental(time, leading, periods)
    second = fundamental(time, lagging, periods)
    if first.amplitude == 0 or second.amplitude == 0:
        raise WaveError("no fundamental, phase undefined")
    return wrap_deg(first.phase_deg - second.phase_deg)


def thd_pct(time, values, periods: Periods,
            highest: int = THD_HIGHEST) -> float:
    phasors = spectrum(time, values, periods, highest)
    base = abs(phasors[1])
    if base == 0:
        raise WaveError("no fundamental, THD undefined")
    return 100 * math.sqrt(sum(abs(p) ** 2 for p in phasors[2:])) / base


def ripple_pct(time, values, periods: Periods) -> float:
    """(max - min) / (2 |mean|), so an ammeter's polarity does not matter."""
    times, points = _samples(time, values, periods.start, periods.end)
    average = _average(times, points)
    if average == 0:
        raise WaveError("mean is zero, ripple undefined")
    return 100 * (max(points) - min(points)) / (2 * abs(average))


# =============================================================================
# Envelope
# =============================================================================
def envelope(time, values, t_start, t_end, period):
    """Half the peak-to-peak value in consecutive slices of one period.

    Returns (slice end, amplitude) pairs. A slice of one period holds one
    whole cycle wherever it starts, and the load's slow DC drift across
    one period is negligible.
    """
    if period <= 0:
        raise WaveError(f"period {period:g} s is not positive")
    slices = []
    start = t_start
    while start + period <= t_end:
        _, points = _samples(time, values, start, start + period)
        slices.append((start + period, (max(points) - min(points)) / 2))
        start += period
    if not slices:
        raise WaveError(f"no whole slice of {period:g} s in {t_start:g} "
                        f"to {t_end:g} s")
    return slices


def edges(time, values, level):
    """Rising and falling crossings of level, linearly interpolated.

    Returns (rising, falling) lists of times. A sample exactly at level
    counts as below it, so a signal that only touches level makes no edge.
    """
    if len(time) != len(values):
        raise WaveError(f"{len(time)} times but {len(values)} values")
    if len(time) < 2:
        raise WaveError(f"{len(time)} samples, need 2 for an edge")
    rising, falling = [], []
    for index in range(1, len(time)):
        v0, v1 = values[index - 1], values[index]
        if (v0 > level) == (v1 > level):
            continue
        t0, t1 = time[index - 1], time[index]
        at = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        (rising if v1 > level else falling).append(at)
    return rising, falling


def peak_abs(time, values, t_start, t_end):
    """Largest magnitude over t_start to t_end, end points interpolated."""
    if not t_start < t_end:
        raise WaveError(f"window {t_start:g} to {t_end:g} s is empty")
    _, points = _samples(time, values, t_start, t_end)
    return max(abs(value) for value in points)


def falling_edge(time, values, level, t_start=None):
    """First time the signal falls through level, linearly interpolated."""
    for index in range(1, len(time)):
        if t_start is not None and time[index] < t_start:
            continue
        v0, v1 = values[index - 1], values[index]
        if v0 >= level > v1:
            t0, t1 = time[index - 1], time[index]
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    raise WaveError(f"signal never falls through {level:g}")
