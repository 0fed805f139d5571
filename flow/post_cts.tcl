# =============================================================================
# post_cts.tcl : timing repair after the clock tree
# =============================================================================

# ORFS has dropped SDC_FILE from the environment by this step
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
repair_timing_helper
detailed_placement
