# =============================================================================
# trim.mk : tests of the production trim script
# =============================================================================

.PHONY: test-trim

# Installs nothing, so pytest must already be present.
test-trim:
	python3 -m pytest trim/tests
