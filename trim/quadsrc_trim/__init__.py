# =============================================================================
# __init__.py : production frequency trim of quadsrc
# =============================================================================

from .curve import (TARGET_HZ, Pick, curve, fitted, law_curve, nearest_code,
                    pick, predicted_hz, read_curve)
from .dac import CODE_MAX, CODES, DEFAULT_CODE, FIXED_UNITS
from .errors import ReachError, RecordError, TrimError
from .records import parse_records, read_records

__all__ = [
    "CODE_MAX", "CODES", "DEFAULT_CODE", "FIXED_UNITS", "TARGET_HZ",
    "Pick", "ReachError", "RecordError", "TrimError",
    "curve", "fitted", "law_curve", "nearest_code", "parse_records", "pick",
    "predicted_hz", "read_curve", "read_records",
]
