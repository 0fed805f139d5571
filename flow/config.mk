# =============================================================================
# config.mk : ORFS design configuration of the sequencer
# =============================================================================

SEQUENCER_FLOW := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
SEQUENCER_ROOT := $(patsubst %/,%,$(dir $(SEQUENCER_FLOW)))
HD_LIB         := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---------------------------------------------------------------- design
export DESIGN_NAME        = sequencer
export DESIGN_NICKNAME    = sequencer
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(SEQUENCER_ROOT)/rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(SEQUENCER_FLOW)/sequencer.sdc

# ---------------------------------------------------------------- corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---------------------------------------------------------------- floorplan
export CORE_UTILIZATION = 40
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.60

# ---------------------------------------------------------------- timing repair
# The tree moves the register clock pins, so the SDC is read again and
# setup and hold are repaired once the tree is built.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SEQUENCER_FLOW)/post_cts.tcl
export SEQUENCER_SDC          = $(SDC_FILE)
# With 0.1 ns the reset tree's removal checks kept only 0.1 ns after
# extraction at the fast corner
export HOLD_SLACK_MARGIN      = 0.25
