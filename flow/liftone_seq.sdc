# ============================================================================
#  liftone_seq.sdc      timing constraints of the wake-up sequencer
# ============================================================================

set period 100.0

# ----------------------------------------------------------------------------
#  Input clock
# ----------------------------------------------------------------------------
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_input_transition 1.0 [get_ports clk]

# ----------------------------------------------------------------------------
#  Asynchronous inputs
# ----------------------------------------------------------------------------
# en and clk_ok only clear the reset synchroniser, whose release is retimed
# to clk, and lock_ok enters its own two-stage synchroniser. None of them has
# a relation to clk, so their paths are false.
set async_inputs [get_ports {en clk_ok lock_ok}]
set_input_transition 1.0 $async_inputs
set_false_path -from $async_inputs

# ----------------------------------------------------------------------------
#  Outputs to the analog blocks
# ----------------------------------------------------------------------------
# pre, hold and valid drive switch gates and a latch, not a clocked input.
# A fifth of a period is kept for their wiring and the receiving gates.
set outputs [get_ports {pre hold valid}]
set_output_delay [expr {0.2 * $period}] -clock clk $outputs
set_load 0.02 $outputs

# ----------------------------------------------------------------------------
#  Derate, both corners
# ----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
