#!/usr/bin/env tclsh
# ============================================================================
#  run.tcl      stock OpenROAD flow on the sequencer, and its figures
# ============================================================================
# Usage: tclsh flow/run.tcl ?WORK_HOME?   (default $SIGNOFF_DIR/flow, else build/flow)

set root [file normalize [file join [file dirname [info script]] ..]]
if {[llength $argv] > 0} {
    set work [lindex $argv 0]
} elseif {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set work [file join $::env(SIGNOFF_DIR) flow]
} else {
    set work [file join $root build flow]
}
set work [file normalize $work]

proc fail {message} {
    puts stderr "flow/run.tcl: $message"
    exit 1
}

# ----------------------------------------------------------------------------
#  Flow and kit
# ----------------------------------------------------------------------------
if {![info exists ::env(FLOW_HOME)] || $::env(FLOW_HOME) eq ""} {
    fail "FLOW_HOME is not set, so the OpenROAD flow cannot run"
}
set flow_home $::env(FLOW_HOME)
set stock_deck [file join $flow_home platforms sky130hd drc sky130hd.lydrc]
foreach path [list [file join $flow_home Makefile] $stock_deck] {
    if {![file isfile $path]} { fail "$path is missing, so FLOW_HOME holds no usable flow" }
}
if {![info exists ::env(PDK_ROOT)] || ![file isdirectory $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib]} {
    fail "PDK_ROOT holds no sky130A standard-cell Liberty"
}
foreach tool {make yosys openroad klayout} {
    if {[auto_execok $tool] eq ""} { fail "$tool is not on the PATH" }
}

file delete -force $work
file mkdir $work

# Yosys's abc can hang under a long TMPDIR, so the flow gets /tmp.
set ::env(TMPDIR) /tmp

# KLayout DRC on one thread
# The stock deck asks for four threads. A run-time copy with one is used,
# and the run fails if the deck no longer reads as expected.
set handle [open $stock_deck]
set deck [read $handle]
close $handle
if {[regsub -all -line {^threads\(\d+\)$} $deck {threads(1)} deck] != 1} {
    fail "$stock_deck has no single threads() line to set"
}
set drc_deck [file join $work sky130hd_one_thread.lydrc]
set handle [open $drc_deck w]
puts -nonewline $handle $deck
close $handle

# ----------------------------------------------------------------------------
#  Flow to the final GDS and its DRC
# ----------------------------------------------------------------------------
set log [file join $work flow.log]
set command [list make -f [file join $flow_home Makefile] \
    DESIGN_CONFIG=[file join $root flow config.mk] \
    WORK_HOME=$work LIFTONE_ROOT=$root NUM_CORES=2 \
    KLAYOUT_DRC_FILE=$drc_deck finish drc]
puts "flow: [join $command { }]"
if {[catch {exec {*}$command >& $log} message]} {
    set handle [open $log]
    set lines [split [string trimright [read $handle]] \n]
    close $handle
    puts stderr [join [lrange $lines end-20 end] \n]
    fail "the flow stopped, see $log"
}

# ----------------------------------------------------------------------------
#  Figures from the reports
# ----------------------------------------------------------------------------
if {[catch {exec tclsh [file join $root flow figures.tcl] $work 2>@1} output]} {
    puts stderr $output
    fail "the flow's reports could not be read"
}
puts $output
