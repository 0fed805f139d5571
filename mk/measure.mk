# =============================================================================
# measure.mk : tests of the bench waveform measurements
# =============================================================================

.PHONY: test-measure

# ngspice must be on PATH for the end-to-end case.
test-measure: venv
	$(PYTHON) -m pytest bench/tests
