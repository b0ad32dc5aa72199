#!/usr/bin/env tclsh
# ============================================================================
#  logic.tcl      sequencer reset test and model testbench in Icarus
# ============================================================================
# Usage: tclsh bench/logic.tcl ?all|reset?     runs in $SIGNOFF_DIR or build/logic
#        tclsh bench/logic.tcl --logs DIR      reduces the logs in DIR only

set root [file normalize [file join [file dirname [info script]] ..]]

set model_sources [list [file join $root model liftone_model.sv] [file join $root model liftone_blocks.sv]]

# Netlist, clear input and image of each reset run
set reset_runs {
    rtl   en     reset_rtl.vvp
    rtl   clk_ok reset_rtl.vvp
    cells en     reset_cells.vvp
    cells clk_ok reset_cells.vvp
}

proc fail {message} {
    puts stderr "logic.tcl: $message"
    exit 1
}

proc read_log {path} {
    if {![file isfile $path]} { fail "no log $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# One closing line, matched whole
proc closing {path pattern} {
    set text [read_log $path]
    set count [regexp -all -line $pattern $text]
    if {$count == 0} { fail "[file tail $path] has no closing line" }
    if {$count > 1}  { fail "[file tail $path] has $count closing lines" }
    return [lrange [regexp -line -inline $pattern $text] 1 end]
}

proc run {log args} {
    if {[catch {exec {*}$args > $log 2>@1}]} {
        fail "[lindex $args 0] failed, see $log"
    }
}

# ----------------------------------------------------------------------------
#  Reduction of the logs
# ----------------------------------------------------------------------------
# Every reset run must check the same number of outputs, so a run cut short
# cannot pass with fewer unknowns.
proc reset_figure {dir} {
    global reset_runs
    set unknown 0
    set counts {}
    foreach {netlist clear image} $reset_runs {
        set log [file join $dir reset_${netlist}_$clear.log]
        lassign [closing $log {^reset: (\d+) checked, (\d+) unknown$}] checked bad
        if {$checked == 0} { fail "[file tail $log] checked no output" }
        lappend counts $checked
        incr unknown $bad
    }
    if {[llength [lsort -unique $counts]] != 1} {
        fail "the reset runs checked unequal numbers of outputs ([join $counts {, }])"
    }
    puts "unknown_outputs = $unknown"
}

proc model_figure {dir} {
    set log [file join $dir logic.log]
    lassign [closing $log {^logic: (\d+) passed, (\d+) failed$}] passed failed
    if {$passed + $failed == 0} { fail "logic.log made no check" }
    puts "failures = $failed"
}

if {[lindex $argv 0] eq "--logs"} {
    if {[llength $argv] != 2} { fail "usage: tclsh bench/logic.tcl --logs DIR" }
    set dir [lindex $argv 1]
    reset_figure $dir
    model_figure $dir
    exit 0
}

if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
    fail "PDK_ROOT is not set, so the kit's cell models cannot be found"
}
set cells [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]

set mode [expr {[llength $argv] > 0 ? [lindex $argv 0] : "all"}]
if {$mode ni {all reset}} { fail "unknown mode '$mode'" }
if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $::env(SIGNOFF_DIR)]
} else {
    set work [file join $root build logic]
}
file mkdir $work
cd $root

# ----------------------------------------------------------------------------
#  Reset test, RTL and kit cells
# ----------------------------------------------------------------------------
# The images leave out LIFTONE_COSIM, so the flip-flops start unknown and
# only a clear through en or clk_ok can define them. make remakes the mapped
# netlist when the RTL is newer.
if {[catch {exec make -s build/liftone_seq.v 2>@1} message]} {
    fail "the kit-cell netlist could not be built: $message"
}
set reset_bench tests/seq/liftone_seq_reset_tb.sv
run [file join $work build_reset_rtl.log] iverilog -g2012 -s liftone_seq_reset_tb \
    -o [file join $work reset_rtl.vvp] rtl/liftone_seq.sv $reset_bench
run [file join $work build_reset_cells.log] iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0.1 \
    -s liftone_seq_reset_tb -o [file join $work reset_cells.vvp] \
    [file join $cells primitives.v] [file join $cells sky130_fd_sc_hd.v] \
    build/liftone_seq.v $reset_bench

foreach {netlist clear image} $reset_runs {
    run [file join $work reset_${netlist}_$clear.log] vvp -n [file join $work $image] +clear=$clear
}
reset_figure $work
if {$mode eq "reset"} { exit 0 }

# ----------------------------------------------------------------------------
#  Model testbench
# ----------------------------------------------------------------------------
foreach source $model_sources {
    if {![file isfile $source]} {
        fail "the model is missing ($source), so the model testbench cannot run"
    }
}

# Model parameters at tt
# The model's own bench makes liftone_params.svh from the block runs in the
# run folder. LIFTONE_MODEL_ONLY keeps it from the transistor chain, which
# the logic bench does not need.
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD} {
    if {![info exists ::env($name)]} {
        fail "$name is not set, so the model's block runs cannot make its parameters"
    }
}
set ::env(SIGNOFF_DIR) $work
set ::env(LIFTONE_MODEL_ONLY) 1
run [file join $work model_params.log] tclsh [file join $root model bench.tcl]
if {![file isfile [file join $work liftone_params.svh]]} {
    fail "the model's block runs wrote no liftone_params.svh, see [file join $work model_params.log]"
}

run [file join $work build_logic.log] iverilog -g2012 -I $work -s liftone_logic_tb \
    -o [file join $work logic.vvp] {*}$model_sources rtl/liftone_seq.sv tests/seq/liftone_logic_tb.sv
run [file join $work logic.log] vvp -n [file join $work logic.vvp]
model_figure $work
