#!/usr/bin/env tclsh
# ============================================================================
#  figures.tcl      violations and worst slack from the flow's reports
# ============================================================================
# Usage: tclsh flow/figures.tcl WORK_HOME
# Prints violations, setup_slack_ns and hold_slack_ns, or exits with 1 when
# a report or a section of one is missing or cannot be read.

set design  sky130hd/liftone_seq/base
set corners {slow fast}
set derate  {early 0.95 late 1.05}

proc fail {message} {
    puts stderr "figures.tcl: $message"
    exit 1
}

proc read_file {path} {
    if {![file isfile $path]} { fail "no file $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

if {[llength $argv] != 1} { fail "usage: tclsh flow/figures.tcl WORK_HOME" }
set work [lindex $argv 0]
set reports [file join $work reports $design]
set logs    [file join $work logs $design]
set results [file join $work results $design]

# ----------------------------------------------------------------------------
#  Derate in the constraints of the final stage
# ----------------------------------------------------------------------------
set sdc [read_file [file join $results 6_1_fill.sdc]]
foreach {side least} $derate {
    set values [regexp -all -line -inline "^set_timing_derate\\s+-$side\\s+(\\S+)\\s*\$" $sdc]
    if {[llength $values] != 2} { fail "6_1_fill.sdc holds no single $side derate" }
    set value [lindex $values 1]
    if {![string is double -strict $value]} { fail "$side derate printed as '$value'" }
    if {($side eq "early" && $value > $least) || ($side eq "late" && $value < $least)} {
        fail "$side derate is $value, weaker than $least"
    }
}

# ----------------------------------------------------------------------------
#  Own report: slack by corner, antennas, electrical rules
# ----------------------------------------------------------------------------
set text [read_file [file join $reports 6_liftone.rpt]]
set lines [split [string trimright $text] \n]
if {[lindex $lines end] ne "end"} { fail "6_liftone.rpt is truncated" }

set slack [dict create]
set counts [dict create]
foreach line [lrange $lines 0 end-1] {
    if {[string match "#*" $line] || [string trim $line] eq ""} continue
    if {[regexp {^corner\s+(\S+)\s+(setup|hold)\s+slack_ns\s+(\S+)$} $line -> corner check value]} {
        if {![string is double -strict $value] || $value ne [string trim $value] \
                || [string match -nocase *inf* $value] || [string match -nocase *nan* $value]} {
            fail "slack of $corner $check printed as '$value'"
        }
        if {[dict exists $slack $check $corner]} { fail "$corner $check slack given twice" }
        dict set slack $check $corner $value
    } elseif {[regexp {^(antenna_nets|max_slew_violations|max_capacitance_violations)\s+(\S+)$} $line -> name value]} {
        if {![string is digit -strict $value]} { fail "$name printed as '$value'" }
        dict set counts $name $value
    } else {
        fail "unread line in 6_liftone.rpt: $line"
    }
}

foreach check {setup hold} {
    set worst {}
    foreach corner $corners {
        if {![dict exists $slack $check $corner]} { fail "no $check slack at corner $corner" }
        set value [dict get $slack $check $corner]
        if {$worst eq "" || $value < $worst} { set worst $value }
    }
    dict set slack $check worst $worst
}
foreach name {antenna_nets max_slew_violations max_capacitance_violations} {
    if {![dict exists $counts $name]} { fail "no $name in 6_liftone.rpt" }
}

# ----------------------------------------------------------------------------
#  Detailed router, last count
# ----------------------------------------------------------------------------
set log [read_file [file join $logs 5_2_route.log]]
set route_counts [regexp -all -inline {\[INFO DRT-0199\]\s+Number of violations = (\d+)\.} $log]
if {[llength $route_counts] == 0} { fail "5_2_route.log gives no violation count" }
set last [string last {Number of violations =} $log]
set done [string last {[INFO DRT-0198] Complete detail routing.} $log]
if {$done < $last} { fail "5_2_route.log ends before the routing completes" }
set route_violations [lindex $route_counts end]

# ----------------------------------------------------------------------------
#  KLayout DRC of the final GDS
# ----------------------------------------------------------------------------
set database [read_file [file join $reports 6_drc.lyrdb]]
if {![regexp {</report-database>\s*$} $database]} { fail "6_drc.lyrdb is truncated" }
if {![regexp {<generator>drc:} $database]} { fail "6_drc.lyrdb was not written by a DRC run" }
set drc_items [regexp -all {<item>} $database]

# ----------------------------------------------------------------------------
#  Figures
# ----------------------------------------------------------------------------
set violations [expr {$route_violations + $drc_items + [dict get $counts antenna_nets] \
    + [dict get $counts max_slew_violations] + [dict get $counts max_capacitance_violations]}]
puts "route_violations = $route_violations"
puts "drc_violations = $drc_items"
puts "antenna_nets = [dict get $counts antenna_nets]"
puts "violations = $violations"
puts [format "setup_slack_ns = %.3f" [dict get $slack setup worst]]
puts [format "hold_slack_ns = %.3f" [dict get $slack hold worst]]
