# =============================================================================
# synthetic.py : known waveforms and wrdata tables for the tests
# =============================================================================

import math
import random


# ---------------------------------------------------------------- grids
def uniform_grid(stop: float, step: float) -> list[float]:
    return [index * step for index in range(int(stop / step) + 1)]


def ragged_grid(stop: float, shortest: float, longest: float,
                seed: int = 1, repeats: int = 0) -> list[float]:
    """Random steps, with some times written twice as at a breakpoint."""
    draw = random.Random(seed)
    times = [0.0]
    while times[-1] < stop:
        times.append(times[-1] + draw.uniform(shortest, longest))
    for _ in range(repeats):
        index = draw.randrange(1, len(times) - 1)
        times.insert(index, times[index])
    return times


# ---------------------------------------------------------------- signals
def tone(times, frequency, amplitude, lag_deg=0.0, offset=0.0,
         harmonics=()):
    """offset + amplitude sin(w t - lag) + sum of (k, peak, phase_deg)."""
    omega = 2 * math.pi * frequency
    lag = math.radians(lag_deg)
    values = []
    for t in times:
        value = offset + amplitude * math.sin(omega * t - lag)
        for k, peak, phase_deg in harmonics:
            value += peak * math.sin(k * omega * t + math.radians(phase_deg))
        values.append(value)
    return values


# ---------------------------------------------------------------- tables
def write_table(path, names, columns) -> None:
    """Same layout as ngspice wrdata: 8-digit mantissas, padded fields."""
    lines = ["".join(f" {name:<15}" for name in names)]
    for row in zip(*columns):
        lines.append("".join(f" {value:.8e} " if value >= 0
                             else f"{value:.8e} " for value in row))
    path.write_text("\n".join(lines) + "\n")
