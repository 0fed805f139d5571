# =============================================================================
# model.mk : Verilog-A model compiled with OpenVAF
# =============================================================================

MODEL_DIR  := $(BUILD)/model
MODEL_OSDI := $(MODEL_DIR)/quadsrc.osdi

.PHONY: model

model: $(MODEL_OSDI)

$(MODEL_OSDI): model/quadsrc.va
	@mkdir -p $(MODEL_DIR)
	openvaf $< -o $@
