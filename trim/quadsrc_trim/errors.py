# =============================================================================
# errors.py : exceptions of the trim script
# =============================================================================


class TrimError(Exception):
    pass


class RecordError(TrimError):
    """Tester records are garbled, incomplete or not monotonic."""


class ReachError(TrimError):
    """The target frequency lies outside the reach of the trim range."""
