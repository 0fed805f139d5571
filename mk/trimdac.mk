# =============================================================================
# trimdac.mk : generated trim DAC cell and default trim code
# =============================================================================

TRIMDAC_GEN := xschem/trimdac_gen.py
TRIMDAC_OUT := xschem/src/trimdac.cir spice/trimcode.spice

# listed even before the cell list has been generated
CELLS    := $(sort $(CELLS) trimdac)
NETLISTS := $(sort $(NETLISTS) $(BUILD)/netlist/trimdac.spice)

.PHONY: trimdac

trimdac: $(TRIMDAC_OUT) $(BUILD)/netlist/trimdac.spice

$(TRIMDAC_OUT) &: $(TRIMDAC_GEN) trim/quadsrc_trim/dac.py
	python3 $(TRIMDAC_GEN)
