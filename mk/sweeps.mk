# =============================================================================
# sweeps.mk : long sweeps outside CI, results recorded in the datasheet
# =============================================================================

SWEEP_CODES := 0,8,16,24,32,43,48,56,63
SIGNOFF_SIM := signoff sim signoff/quadsrc.toml

.PHONY: sweeps sweep-trim sweep-thd crossings

sweeps: sweep-trim sweep-thd crossings

# signoff sim exits 1 when a row misses at a swept code, as code 0 does at the
# slow corner, so each corner's run goes on regardless (leading -)

# untrimmed frequency against code at both extremes
sweep-trim: all
	-$(SIGNOFF_SIM) osc --corner slow --at code=$(SWEEP_CODES) --out $(BUILD)/sweep-trim/slow
	-$(SIGNOFF_SIM) osc --corner fast --at code=$(SWEEP_CODES) --out $(BUILD)/sweep-trim/fast

# distortion at the ends of the trim range
sweep-thd: all
	-$(SIGNOFF_SIM) tone --corner slow --samples 0 --at code=0,63 --out $(BUILD)/sweep-thd/slow
	-$(SIGNOFF_SIM) tone --corner fast --samples 0 --at code=0,63 --out $(BUILD)/sweep-thd/fast

# trim loop and stage B tails at code 63, ss, 1.62 V, -20 C
crossings: all
	$(SIGNOFF_SIM) trimdac --corner slow --out $(BUILD)/crossings
