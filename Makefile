# =============================================================================
# Makefile : builds and checks the quadsrc macro
# =============================================================================

PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A
export PDK_ROOT PDK

BUILD    := build
# gm_a and vref are drawn by hand in xschem, with no typed source
CELLS    := $(basename $(notdir $(wildcard xschem/src/*.cir))) gm_a vref
NETLISTS := $(addprefix $(BUILD)/netlist/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlists schematics test main venv clean
.PRECIOUS: xschem/%.sch xschem/%.sym

all: netlists cosim model

-include mk/*.mk

test: test-trim test-measure

# ---------------------------------------------------------------- python
# pytest, the trim package and matplotlib for the tests and the main plot
VENV   := $(BUILD)/venv
PYTHON := $(VENV)/bin/python

$(VENV)/ready: trim/pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q pytest matplotlib -e ./trim
	touch $@

venv: $(VENV)/ready

# ---------------------------------------------------------------- schematics
schematics: $(addprefix xschem/,$(addsuffix .sch,$(CELLS)))

xschem/%.sch xschem/%.sym: xschem/src/%.cir xschem/spice2sch.tcl
	tclsh xschem/spice2sch.tcl $< xschem

# ---------------------------------------------------------------- netlists
netlists: $(NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem folder
$(BUILD)/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem --rcfile xschem/xschemrc -n -s -q -x \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(BUILD)/netlist -N $*.spice $<
	@test -s $@

clean:
	rm -rf $(BUILD)

# ---------------------------------------------------------------- main job
# whole circuit at typical, tone and wake-up, with the plots of both
main: all venv
	signoff sim signoff/quadsrc.toml tone wake --corner tt --samples 0 --out $(BUILD)/main
	$(PYTHON) doc/plot_tone.py $(BUILD)/main/spec/tone/tt/tone.dat doc/tone_tt.png \
	  "quadsrc at tt, gm_a extracted, other blocks schematic (make main)"
	$(PYTHON) doc/plot_wake.py $(BUILD)/main/spec/wake/tt/wake.dat doc/wake_tt.png \
	  "quadsrc wake-up at tt, gm_a extracted, other blocks schematic (make main)"
