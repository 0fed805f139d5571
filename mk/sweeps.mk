# =============================================================================
# sweeps.mk : long sweeps outside CI, results recorded in the datasheet
# =============================================================================

SWEEP_CODES := 0,8,16,24,32,43,48,56,63
SIGNOFF_SIM := signoff sim signoff/quadsrc.toml

.PHONY: sweeps sweep-trim sweep-thd crossings

sweeps: sweep-trim sweep-thd crossings

# signoff sim exits 1 when a row misses at a swept code, as code 0 does at the
# slow corner, so each corner's run goes on regardless (leading -)

# Untrimmed frequency against code at every corner. signoff sim takes every
# core unless told, so the codes run two at a time.
SWEEP_JOBS := 2

sweep-trim: all
	-$(SIGNOFF_SIM) osc --corner tt --at code=$(SWEEP_CODES) -j $(SWEEP_JOBS) --out $(BUILD)/sweep-trim/tt
	-$(SIGNOFF_SIM) osc --corner slow --at code=$(SWEEP_CODES) -j $(SWEEP_JOBS) --out $(BUILD)/sweep-trim/slow
	-$(SIGNOFF_SIM) osc --corner fast --at code=$(SWEEP_CODES) -j $(SWEEP_JOBS) --out $(BUILD)/sweep-trim/fast

# distortion at the ends of the trim range
sweep-thd: all
	-$(SIGNOFF_SIM) tone --corner slow --samples 0 --at code=0,63 --out $(BUILD)/sweep-thd/slow
	-$(SIGNOFF_SIM) tone --corner fast --samples 0 --at code=0,63 --out $(BUILD)/sweep-thd/fast

# Each block's shortest bench once at the crossings of process, supply,
# temperature and passives. Slow and cold is the slow corner, which CI runs
# for every bench but the mirror and level shifter. A missed row does not
# stop the others, and doc/datasheet.rst records the results.
CROSSINGS       := fast_hot_low fast_passives_high slow_passives_low
CROSSING_BENCH  := buffer biasstart trimdac outmirror levelshift vref osc
CROSSING_SIM    := signoff sim signoff/crossings/quadsrc.toml

crossings: all
	-$(CROSSING_SIM) outmirror levelshift --corner slow --samples 0 --out $(BUILD)/crossings/slow
	-for corner in $(CROSSINGS); do \
	  $(CROSSING_SIM) $(CROSSING_BENCH) --corner $$corner --samples 0 --out $(BUILD)/crossings/$$corner; \
	  signoff sim signoff/crossings/gm_a.toml gma --corner $$corner --out $(BUILD)/crossings/gma_$$corner; \
	done
