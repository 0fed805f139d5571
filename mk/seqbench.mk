# =============================================================================
# seqbench.mk : sequencer reset test and sequences on the model
# =============================================================================

.PHONY: seqbench

# Runs outside signoff with the kit's typical models and every block's
# schematic, in build/seqbench, and fails on any unknown output or failed
# check.
seqbench: cosim model netlists
	python3 bench/seqbench_run.py --gate
