# =============================================================================
# measure.mk : tests of the bench waveform measurements
# =============================================================================

.PHONY: test-measure

# Needs pytest, and ngspice on PATH for the end-to-end case.
test-measure:
	python3 -m pytest bench/tests
