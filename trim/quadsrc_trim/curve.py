# =============================================================================
# curve.py : frequency-versus-code curve and code pick
# =============================================================================

import math
from collections.abc import Mapping, Sequence
from dataclasses import dataclass
from pathlib import Path

from .dac import CODE_MAX, CODES, DEFAULT_CODE, relative_frequency
from .errors import ReachError, RecordError
from .records import read_records

TARGET_HZ = 100e3


@dataclass(frozen=True)
class Pick:
    code:         int
    predicted_hz: float
    error_pct:    float
    measured:     bool


# ---------------------------------------------------------------- curve
def law_curve() -> list[float]:
    """Frequency against code by the DAC law, relative to the default code."""
    return [relative_frequency(code) for code in CODES]


def read_curve(path: str | Path) -> list[float]:
    """Curve file of code,freq_hz with every code, in any scale."""
    records = read_records(path, required=CODES)
    return [records[code] for code in CODES]


def predicted_hz(code: int, reading_hz: float,
                 shape: Sequence[float] | None = None) -> float:
    """Curve scaled to the reading at the default code."""
    shape = law_curve() if shape is None else shape
    return reading_hz * shape[code] / shape[DEFAULT_CODE]


def curve(reading_hz: float, shape: Sequence[float] | None = None
          ) -> list[float]:
    return [predicted_hz(code, reading_hz, shape) for code in CODES]


# ---------------------------------------------------------------- fit
def fitted(records: Mapping[int, float],
           shape: Sequence[float] | None = None) -> list[float]:
    """Frequency at every code, from every record and the curve's shape.

    One record scales the curve. Two or more fit log f = a + b log curve,
    and the fit's residual is interpolated against log curve between
    measured codes and held beyond them, so that the prediction passes
    through every record and still rises with code."""
    shape = law_curve() if shape is None else shape
    if len(shape) != len(CODES):
        raise RecordError(f"curve has {len(shape)} codes, expected {len(CODES)}")
    if not records:
        raise RecordError("no records")

    measured = sorted(records)
    x = [math.log(shape[code]) for code in measured]
    y = [math.log(records[code]) for code in measured]

    # least squares in log-log, scale alone with one record
    if len(measured) == 1:
        slope = 1.0
    else:
        x_mean = sum(x) / len(x)
        y_mean = sum(y) / len(y)
        slope = (sum((xi - x_mean) * (yi - y_mean) for xi, yi in zip(x, y))
                 / sum((xi - x_mean) ** 2 for xi in x))
    offset = sum(yi - slope * xi for xi, yi in zip(x, y)) / len(x)
    residual = [yi - offset - slope * xi for xi, yi in zip(x, y)]

    frequencies = []
    for code in CODES:
        if code in records:
            frequencies.append(records[code])
            continue
        log_shape = math.log(shape[code])
        if code < measured[0]:
            shift = residual[0]
        elif code > measured[-1]:
            shift = residual[-1]
        else:
            upper = next(index for index, known in enumerate(measured)
                         if known > code)
            lower = upper - 1
            weight = (log_shape - x[lower]) / (x[upper] - x[lower])
            shift = residual[lower] + weight * (residual[upper] - residual[lower])
        frequencies.append(math.exp(offset + slope * log_shape + shift))
    return frequencies


# ---------------------------------------------------------------- pick
def nearest_code(frequencies: Sequence[float], target_hz: float) -> int:
    """Index nearest the target; a tie goes to the lower (negative) error."""
    return min(range(len(frequencies)),
               key=lambda code: (abs(frequencies[code] - target_hz),
                                 frequencies[code] - target_hz))


def pick(records: Mapping[int, float], target_hz: float = TARGET_HZ,
         shape: Sequence[float] | None = None) -> Pick:
    if DEFAULT_CODE not in records:
        raise RecordError(f"missing record of code {DEFAULT_CODE}")
    frequencies = fitted(records, shape)

    # Past either end of the curve, the target is still accepted within half
    # an end step, so every accepted pick is off by at most half a step.
    low = frequencies[0] - (frequencies[1] - frequencies[0]) / 2
    high = frequencies[CODE_MAX] + (frequencies[CODE_MAX]
                                    - frequencies[CODE_MAX - 1]) / 2
    if not low <= target_hz <= high:
        raise ReachError(
            f"target {target_hz:g} Hz out of trim reach, the records predict "
            f"{frequencies[0]:g} to {frequencies[CODE_MAX]:g} Hz")

    code = nearest_code(frequencies, target_hz)
    error_pct = (frequencies[code] - target_hz) / target_hz * 100
    return Pick(code, frequencies[code], error_pct, code in records)
