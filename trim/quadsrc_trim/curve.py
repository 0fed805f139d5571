# =============================================================================
# curve.py : frequency-versus-code curve and code pick
# =============================================================================

from collections.abc import Mapping, Sequence
from dataclasses import dataclass

from .dac import CODE_MAX, CODES, DEFAULT_CODE, relative_frequency
from .errors import ReachError, RecordError

TARGET_HZ = 100e3


@dataclass(frozen=True)
class Pick:
    code:         int
    predicted_hz: float
    error_pct:    float


# ---------------------------------------------------------------- curve
def predicted_hz(code: int, reading_hz: float) -> float:
    """DAC law scaled to the reading at the default code."""
    return reading_hz * relative_frequency(code)


def curve(reading_hz: float) -> list[float]:
    return [predicted_hz(code, reading_hz) for code in CODES]


# ---------------------------------------------------------------- pick
def nearest_code(frequencies: Sequence[float], target_hz: float) -> int:
    """Index nearest the target; a tie goes to the lower (negative) error."""
    return min(range(len(frequencies)),
               key=lambda code: (abs(frequencies[code] - target_hz),
                                 frequencies[code] - target_hz))


def pick(records: Mapping[int, float], target_hz: float = TARGET_HZ) -> Pick:
    if DEFAULT_CODE not in records:
        raise RecordError(f"missing record of code {DEFAULT_CODE}")
    frequencies = curve(records[DEFAULT_CODE])

    # Past either end of the curve, the target is still accepted within half
    # an end step, so every accepted pick is off by at most half a step.
    low = frequencies[0] - (frequencies[1] - frequencies[0]) / 2
    high = frequencies[CODE_MAX] + (frequencies[CODE_MAX]
                                    - frequencies[CODE_MAX - 1]) / 2
    if not low <= target_hz <= high:
        raise ReachError(
            f"target {target_hz:g} Hz out of trim reach, the curve spans "
            f"{frequencies[0]:g} to {frequencies[CODE_MAX]:g} Hz "
            f"from {records[DEFAULT_CODE]:g} Hz at code {DEFAULT_CODE}")

    code = nearest_code(frequencies, target_hz)
    error_pct = (frequencies[code] - target_hz) / target_hz * 100
    return Pick(code, frequencies[code], error_pct)
