# ============================================================================
#  Makefile.inc      OpenROAD flow of the sequencer
# ============================================================================

.PHONY: flow

# Writes build/flow only, and prints the figures that the flow rows judge.
flow:
	tclsh flow/run.tcl build/flow
