# =============================================================================
# flow.mk : sequencer through the stock OpenROAD flow
# =============================================================================

.PHONY: flow

# results, layout and timing reports in build/flow
flow:
	tclsh flow/seqflow.tcl
