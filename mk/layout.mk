# =============================================================================
# layout.mk : Magic layout of the drawn cells
# =============================================================================

BUILD        ?= build
MAGIC_RC     := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
LAYOUT_CELLS := gm_a
LAYOUT_GDS   := $(addprefix $(BUILD)/gds/,$(addsuffix .gds,$(LAYOUT_CELLS)))

.PHONY: layout layout-png

all: layout

layout: $(LAYOUT_GDS)

# Magic exits 0 after a Tcl error, so the GDS is removed first and tested for
$(BUILD)/gds/%.gds: layout/%.tcl
	@mkdir -p $(dir $@) $(BUILD)/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) $< < /dev/null > $(BUILD)/layout/$*.log 2>&1
	@grep -E 'Magic DRC errors|^Error' $(BUILD)/layout/$*.log || true
	@test -s $@ || { cat $(BUILD)/layout/$*.log; exit 1; }

# doc/gm_a_layout.png is committed, and remade here from the GDS
layout-png: $(BUILD)/gds/gm_a.gds
	klayout -zz -r layout/gm_a_png.py
