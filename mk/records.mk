# =============================================================================
# records.mk : long model records outside CI, and their plots
# =============================================================================

RECORD_CORNERS := tt slow fast
RECORD_SIM     := signoff sim signoff/records/quadsrc.toml -j 1 --samples 0
SPECTRUM_RUNS  := $(addprefix spectrum-,$(RECORD_CORNERS))
SWEEP_RUNS     := $(addprefix sweep-model-,$(RECORD_CORNERS))

.PHONY: spectrum sweep-model $(SPECTRUM_RUNS) $(SWEEP_RUNS)

# Each corner is a target of its own, so that make -j2 runs two at once.
# The plots read only the run folders below build/.

# IOUT spectrum of the model over 200 periods at code 43
spectrum: $(SPECTRUM_RUNS) venv
	$(PYTHON) doc/plot_records.py spectrum $(BUILD) doc/spectrum.png

$(SPECTRUM_RUNS): spectrum-%: all
	$(RECORD_SIM) spectrum --corner $* --out $(BUILD)/spectrum/$*

# model frequency at every code, against the transistor points of sweep-trim
sweep-model: $(SWEEP_RUNS) venv
	$(PYTHON) doc/plot_records.py freq_code $(BUILD) doc/freq_code.png

$(SWEEP_RUNS): sweep-model-%: all
	$(RECORD_SIM) sweep_model --corner $* --out $(BUILD)/sweep-model/$*
