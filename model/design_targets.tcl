# ============================================================================
#  design_targets.tcl      model figures not yet taken from a block run
# ============================================================================
# The missing-edge timeout and the lock window will come from the blocks
# clk_watch and lock_window once they exist. Until then they are the design
# targets below. The trim bounds are the loop's design range.

set design_targets {
    MISSING_EDGE          300e-9
    LOCK_WINDOW_OF_SCALE  0.5
    TRIM_LOW              0.7
    TRIM_HIGH             1.4
}
