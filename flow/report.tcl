# ============================================================================
#  report.tcl      slack by corner, antennas and ERC of the routed sequencer
# ============================================================================
# Sourced by the flow's final report (POST_FINAL_REPORT_TCL), after the
# parasitics are read back. flow/figures.tcl reads the file that it writes.

set report [open $::env(REPORTS_DIR)/6_liftone.rpt w]
puts $report "# 6_liftone.rpt      written by flow/report.tcl"

# ----------------------------------------------------------------------------
#  Worst slack of each corner
# ----------------------------------------------------------------------------
# worst_slack_scene answers in seconds, whatever the Liberty's time unit.
foreach corner $::env(CORNERS) {
    set scene [sta::find_scene $corner]
    foreach {check min_max} {setup max hold min} {
        set slack [sta::worst_slack_scene $scene $min_max]
        puts $report [format "corner %-6s %-6s slack_ns %.4f" $corner $check [expr {$slack * 1e9}]]
    }
}

# ----------------------------------------------------------------------------
#  Antennas and electrical rules
# ----------------------------------------------------------------------------
puts $report "antenna_nets [check_antennas]"
puts $report "max_slew_violations [sta::max_slew_violation_count]"
puts $report "max_capacitance_violations [sta::max_capacitance_violation_count]"
puts $report "end"
close $report
