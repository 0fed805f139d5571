# =============================================================================
# trim.mk : tests of the production trim script
# =============================================================================

.PHONY: test-trim

test-trim: venv
	$(PYTHON) -m pytest trim/tests
