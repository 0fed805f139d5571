# =============================================================================
# conftest.py : paths and cases for the waveform measurement tests
# =============================================================================

import sys
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parents[1]
ROOT = BENCH.parent

sys.path.insert(0, str(BENCH))


@pytest.fixture
def cases() -> Path:
    return ROOT / "tests" / "cases" / "measure"


@pytest.fixture
def root() -> Path:
    return ROOT
