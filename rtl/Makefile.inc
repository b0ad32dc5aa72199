# ============================================================================
#  Makefile.inc      sequencer for d_cosim, kit cells and its tests
# ============================================================================

SEQ_SOURCE    := rtl/liftone_seq.sv
SEQ_TESTBENCH := tests/seq/liftone_seq_tb.sv
SEQ_CELLS     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

.PHONY: rtl seq-test reset-test logic

rtl: build/liftone_seq.vvp build/liftone_seq.v build/liftone_seq.spice

# ----------------------------------------------------------------------------
#  Icarus image for d_cosim
# ----------------------------------------------------------------------------
# LIFTONE_COSIM gives en a falling edge at 1 ps, so the flip-flops clear at
# power-on as the cells' level-sensitive reset does.
build/liftone_seq.vvp: $(SEQ_SOURCE) rtl/liftone_seq_cosim.sv
	@mkdir -p build
	iverilog -g2012 -DLIFTONE_COSIM -s liftone_seq_cosim -o $@ $^

# ----------------------------------------------------------------------------
#  Kit cells, Verilog and SPICE
# ----------------------------------------------------------------------------
build/liftone_seq.v build/liftone_seq.spice &: $(SEQ_SOURCE) rtl/synth.tcl
	@mkdir -p build
	yosys -q -l build/liftone_seq_synth.log -c rtl/synth.tcl

# ----------------------------------------------------------------------------
#  Testbench on the RTL and on the mapped netlist
# ----------------------------------------------------------------------------
build/liftone_seq_tb.vvp: $(SEQ_SOURCE) $(SEQ_TESTBENCH)
	@mkdir -p build
	iverilog -g2012 -DLIFTONE_COSIM -s liftone_seq_tb -o $@ $^

build/liftone_seq_gl_tb.vvp: build/liftone_seq.v $(SEQ_TESTBENCH)
	@mkdir -p build
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0.1 -s liftone_seq_tb -o $@ \
	    $(SEQ_CELLS)/primitives.v $(SEQ_CELLS)/sky130_fd_sc_hd.v $^

seq-test: build/liftone_seq_tb.vvp build/liftone_seq_gl_tb.vvp
	vvp -n build/liftone_seq_tb.vvp | tee build/liftone_seq_tb.log
	grep -q '^seq: [0-9]* passed, 0 failed$$' build/liftone_seq_tb.log
	vvp -n build/liftone_seq_gl_tb.vvp | tee build/liftone_seq_gl_tb.log
	grep -q '^seq: [0-9]* passed, 0 failed$$' build/liftone_seq_gl_tb.log

# ----------------------------------------------------------------------------
#  Reset test and model testbench, as the logic bench runs them
# ----------------------------------------------------------------------------
reset-test: build/liftone_seq.v
	tclsh bench/logic.tcl reset

logic: build/liftone_seq.v
	tclsh bench/logic.tcl
