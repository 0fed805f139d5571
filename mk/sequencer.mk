# ============================================================================
# sequencer.mk : Verilator co-simulation library of the sequencer
# ============================================================================

BUILD         ?= build
VLNGGEN       ?= /usr/local/share/ngspice/scripts/vlnggen
SEQUENCER_RTL := rtl/sequencer_cosim.v rtl/sequencer.sv
COSIM_DIR     := $(BUILD)/cosim
COSIM_LIB     := $(COSIM_DIR)/sequencer_cosim.so

.PHONY: cosim

cosim: $(COSIM_LIB)

# vlnggen names the library after the first .v file, builds in the current
# folder and exits 0 when Verilator fails, so the old library goes first
# and the new one is tested for.
$(COSIM_LIB): $(SEQUENCER_RTL)
	@mkdir -p $(COSIM_DIR)
	rm -rf $@ $(COSIM_DIR)/sequencer_cosim_obj_dir
	cd $(COSIM_DIR) && ngspice $(VLNGGEN) -- -Wall --top-module sequencer_cosim \
	  $(abspath $(SEQUENCER_RTL)) < /dev/null > vlnggen.log 2>&1
	@test -s $@ || { cat $(COSIM_DIR)/vlnggen.log; exit 1; }
