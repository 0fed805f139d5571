# =============================================================================
# dac.py : trim DAC of the stage B constant-gm loop
# =============================================================================

import math

# The DAC resistor is FIXED_UNITS in series with (CODE_MAX - code) switched
# units. These two values are the only place the DAC size is set.
FIXED_UNITS  = 25
DEFAULT_CODE = 43

CODE_MAX = 63
CODES    = range(CODE_MAX + 1)


def resistor_units(code: int) -> int:
    if code not in CODES:
        raise ValueError(f"code {code} out of range 0..{CODE_MAX}")
    return FIXED_UNITS + CODE_MAX - code


def relative_frequency(code: int) -> float:
    """Frequency at code over frequency at the default code (f ~ R^-1/2)."""
    return math.sqrt(resistor_units(DEFAULT_CODE) / resistor_units(code))
