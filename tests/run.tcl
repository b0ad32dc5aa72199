#!/usr/bin/env tclsh
# ============================================================================
#  run.tcl      project tests: measurement include and sequencer RTL
# ============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build tests]
file mkdir $work

# ----------------------------------------------------------------------------
#  Known misses
# ----------------------------------------------------------------------------
# tests/misses.txt lists cases that fail today, one name and reason a line.
# They are run and reported, and do not fail the suite.
set misses {}
set missfile [file join $root tests misses.txt]
if {[file exists $missfile]} {
    set handle [open $missfile]
    foreach line [split [read $handle] \n] {
        if {[regexp {^\s*([A-Za-z0-9_.]+)\s} "$line " -> name]} { lappend misses $name }
    }
    close $handle
}

set passed 0
set failed 0
set missed 0

proc report {name ok detail} {
    global passed failed missed misses
    if {$ok} {
        incr passed
        puts "PASS $name"
    } elseif {$name in $misses} {
        incr missed
        puts "MISS $name (listed): $detail"
    } else {
        incr failed
        puts "FAIL $name: $detail"
    }
}

# ----------------------------------------------------------------------------
#  Measurement includes on synthetic records
# ----------------------------------------------------------------------------
proc run_case {source case params stop} {
    global root work
    set dir [file join $work $case]
    file delete -force $dir
    file mkdir $dir
    set handle [open [file join $root tests cases $source]]
    set deck [read $handle]
    close $handle
    foreach {key value} $params {
        if {[regsub "(\\nset $key = )\\S+" $deck "\\1$value" deck]} { continue }
        if {![regsub "(\\.param \[^\\n\]*\\m$key=)\\S+" $deck "\\1$value" deck]} {
            error "$case: no parameter or variable $key in $source"
        }
    }
    regsub {set record_stop = \S+} $deck "set record_stop = $stop" deck
    set handle [open [file join $dir case.spice] w]
    puts $handle $deck
    close $handle
    set handle [open [file join $dir .spiceinit] w]
    puts $handle "set num_threads=1\nset ngbehavior=hsa\nsetcs sourcepath = ( \$sourcepath $root )"
    close $handle
    set status [catch {exec sh -c "cd '$dir' && ngspice -b case.spice > run.log 2>&1"} message]
    set handle [open [file join $dir run.log]]
    set log [read $handle]
    close $handle
    set figures [dict create]
    foreach line [split $log \n] {
        if {[regexp {^([a-z0-9_]+) = (\S+)$} $line -> name value]} {
            dict lappend figures $name $value
        }
    }
    return [list $status $figures $log]
}

proc expect_figures {source case params stop expected absent says} {
    lassign [run_case $source $case $params $stop] status figures log
    set problems {}
    if {$status != 0} { lappend problems "ngspice failed" }
    foreach {name value tolerance} $expected {
        if {![dict exists $figures $name]} {
            lappend problems "$name missing"
        } else {
            set got [dict get $figures $name]
            if {[llength $got] != [llength $value]} {
                lappend problems "$name printed as '$got', expected [llength $value] values"
                continue
            }
            foreach one $got want $value {
                if {![string is double -strict $one]} {
                    lappend problems "$name printed as '$one'"
                } elseif {abs($one - $want) > $tolerance} {
                    lappend problems "$name = $one, expected $want +- $tolerance"
                }
            }
        }
    }
    foreach name $absent {
        if {[dict exists $figures $name]} { lappend problems "$name printed, expected none" }
    }
    foreach text $says {
        if {[string first $text $log] < 0} { lappend problems "no line '$text'" }
    }
    report $case [expr {[llength $problems] == 0}] [join $problems "; "]
}

# The deck settles twice, once from enable (measure) and once from the
# release (release), so settle_us comes twice where both apply.
#
# A 9 % deficit at the flag reads 8.74 % over the cycle that holds the flag,
# since the cycle averages the exponential (0.45*(e^0.06 - e^-0.14) = 8.66 %)
# and the changing envelope adds a little.
proc expect_tone {args} { expect_figures tone_synthetic.spice {*}$args }
proc expect_step {args} { expect_figures step_synthetic.spice {*}$args }

expect_tone measure.settling_deficit {} 9e-6 {
    amplitude_mvpp  200.0   0.5
    hd2_dbc         -50.0   0.1
    hd3_dbc         -45.0   0.1
    power_mw        1.000   0.003
    valid_us        4.425   0.005
    valid_error_pct 8.74    0.15
    settle_us       {4.695 4.695} 0.01
} {} {}

expect_tone measure.overshoot_swapped_harmonics {deficit -0.09 h2 5.62341325e-3 h3 3.16227766e-3} 9e-6 {
    amplitude_mvpp  200.0   0.5
    hd2_dbc         -45.0   0.1
    hd3_dbc         -50.0   0.1
    valid_error_pct 8.74    0.15
    settle_us       {4.695 4.695} 0.01
} {} {}

expect_tone measure.late_enable_low_supply {t_on 1.0u vsup 1.71 a_final 0.0925 release_time 1.5e-6} 9e-6 {
    amplitude_mvpp  185.0   0.5
    power_mw        0.9025  0.003
    valid_us        3.625   0.005
    settle_us       {3.895 3.4} 0.01
} {} {}

expect_tone release.never_released {release_time -1} 9e-6 {
    settle_us       4.695   0.01
} {} {{release: the loop is never released}}

expect_tone measure.flag_never_rises {t_rise 20u} 9e-6 {
    amplitude_mvpp  200.0   0.5
} {valid_us valid_error_pct} {{measure: tone_valid never rises}}

expect_tone measure.truncated_record {} 3e-6 {} {
    amplitude_mvpp hd2_dbc hd3_dbc power_mw valid_us valid_error_pct settle_us
} {{measure: record ends} {release: record ends}}

# A 20 % second-order overshoot reads 19.7 % after the one-period average.
expect_step overshoot.rising {} 9e-6 {
    overshoot_pct   19.7    0.5
} {} {}

expect_step overshoot.falling {step -10m} 9e-6 {
    overshoot_pct   19.7    0.5
} {} {}

expect_step overshoot.damped {zeta 0.9} 9e-6 {
    overshoot_pct   0.15    0.3
} {} {}

expect_step overshoot.no_step {step 0} 9e-6 {} {
    overshoot_pct
} {{overshoot: step of}}

expect_step overshoot.truncated_record {} 7e-6 {} {
    overshoot_pct
} {{overshoot: record ends}}

# An integrator at 1 MHz with a second pole p2: 65.5 degrees at p2 = 2 MHz,
# 38.7 degrees at p2 = 0.5 MHz.
proc expect_loop {args} { expect_figures loop_synthetic.spice {*}$args }

expect_loop phase_margin.second_pole_high {} 0 {
    phase_margin_deg 65.53  0.3
} {} {}

expect_loop phase_margin.second_pole_low {p2 0.5meg} 0 {
    phase_margin_deg 38.67  0.3
} {} {}

expect_loop phase_margin.sweep_ends_early {f_stop 500e3} 0 {} {
    phase_margin_deg
} {{phase_margin: loop gain above 1 at the last frequency}}

expect_loop phase_margin.sweep_starts_late {f_start 2e6} 0 {} {
    phase_margin_deg
} {{phase_margin: loop gain below 1 at the first frequency}}

# ----------------------------------------------------------------------------
#  Mismatch and crossing summaries on synthetic logs
# ----------------------------------------------------------------------------
proc run_summary {case script arguments} {
    global root work
    set out [file join $work $case.rst]
    file delete -force $out
    set status [catch {exec tclsh [file join $root bench $script] {*}$arguments 2>@1} log]
    set figures [dict create]
    foreach line [split $log \n] {
        if {[regexp {^([a-z0-9_]+) = (\S+)$} $line -> name value]} { dict set figures $name $value }
    }
    list $status $figures $log $out
}

proc expect_summary {case script arguments expected says} {
    lassign [run_summary $case $script $arguments] status figures log out
    set problems {}
    if {[llength $expected] > 0} {
        if {$status != 0} { lappend problems "failed: $log" }
        if {![file exists $out]} { lappend problems "no document written" }
        foreach {name value} $expected {
            if {![dict exists $figures $name]} {
                lappend problems "$name missing"
            } elseif {abs([dict get $figures $name] - $value) > 0.01} {
                lappend problems "$name = [dict get $figures $name], expected $value"
            }
        }
    } else {
        if {$status == 0} { lappend problems "passed on a broken input" }
        if {[file exists $out]} { lappend problems "wrote a document from a broken input" }
    }
    foreach text $says {
        if {[string first $text $log] < 0} { lappend problems "no line '$text'" }
    }
    report $case [expr {[llength $problems] == 0}] [join $problems "; "]
}

set cases  [file join $root tests cases]
set limits [file join $cases mismatch limits.toml]

# Three samples of 190, 200 and 230 mVpp: mean 206.67, sigma 20.82, and the
# 230 mVpp sample is outside 178.9 to 219. The second folder holds the same
# values on other seeds, so a pick that keeps the first or last seen fails.
foreach case {rising falling} {
    expect_summary mismatch.$case mismatch.tcl \
        [list [file join $cases mismatch $case] test schematic [file join $work mismatch.$case.rst] $limits] {
        mismatch_samples        3
        mismatch_mean_mvpp      206.667
        mismatch_sigma_mvpp     20.817
        mismatch_least_mvpp     190.0
        mismatch_greatest_mvpp  230.0
        mismatch_worst_hd2_dbc  -50.0
        mismatch_failing        1
    } {}
}
foreach {case says} {
    truncated {the run did not finish}
    missing   {no hd2_dbc}
    garbled   {printed as 'nan'}
} {
    expect_summary mismatch.$case mismatch.tcl \
        [list [file join $cases mismatch $case] test schematic [file join $work mismatch.$case.rst] $limits] {} [list $says]
}
expect_summary mismatch.empty mismatch.tcl \
    [list [file join $cases crossings] test schematic [file join $work mismatch.empty.rst] $limits] {} {{no sample folders}}

# Two corners, the second with two missed rows
expect_summary crossings.good crossings.tcl \
    [list [file join $cases crossings good] test [file join $work crossings.good.rst] hot cold] {
    crossings_corners     2
    crossings_missed_rows 2
} {}
expect_summary crossings.swapped crossings.tcl \
    [list [file join $cases crossings good] test [file join $work crossings.swapped.rst] cold hot] {
    crossings_corners     2
    crossings_missed_rows 2
} {}
foreach {case says} {
    truncated {the run did not finish}
    error     {SIGNOFF ERROR}
} {
    expect_summary crossings.$case crossings.tcl \
        [list [file join $cases crossings $case] test [file join $work crossings.$case.rst] hot] {} [list $says]
}
expect_summary crossings.missing_corner crossings.tcl \
    [list [file join $cases crossings good] test [file join $work crossings.missing_corner.rst] hot warm] {} {{no log}}

# Stopped clock and open bias at two corners. The cold corner holds the
# larger amplitude error (3.4 against 1.2 %), fall time (0.48 against 0.31
# us) and no-bias level (0.03 V, printed as a range), so a pick of the first
# or last corner fails in one of the two orders.
foreach {case order} {forward {hot cold} reverse {cold hot}} {
    expect_summary dr8.$case dr8.tcl \
        [list [file join $cases dr8 good] test abc1234 schematic [file join $work dr8.$case.rst] {*}$order] {
        dr8_runs                  4
        dr8_missed                0
        dr8_worst_again_error_pct 3.4
        dr8_worst_valid_fall_us   0.48
        dr8_worst_nobias_valid_v  0.03
    } {}
}
expect_summary dr8.missed dr8.tcl \
    [list [file join $cases dr8 missed] test abc1234 schematic [file join $work dr8.missed.rst] hot] {
    dr8_runs   2
    dr8_missed 1
} {}
foreach {case says} {
    truncated {the run did not finish}
    garbled   {printed as 'nan'}
} {
    expect_summary dr8.$case dr8.tcl \
        [list [file join $cases dr8 $case] test abc1234 schematic [file join $work dr8.$case.rst] hot] {} [list $says]
}
expect_summary dr8.missing_corner dr8.tcl \
    [list [file join $cases dr8 good] test abc1234 schematic [file join $work dr8.missing_corner.rst] hot warm] {} {{no log}}

# ----------------------------------------------------------------------------
#  Sequencer testbench, on the RTL and on the kit-cell netlist
# ----------------------------------------------------------------------------
foreach {name image} {seq.rtl build/liftone_seq_tb.vvp seq.cells build/liftone_seq_gl_tb.vvp} {
    if {[catch {exec make -s -C $root $image 2>@1} message]} {
        report $name 0 "build failed: $message"
        continue
    }
    catch {exec vvp -n [file join $root $image] 2>@1} log
    puts $log
    if {[regexp -line {^seq: (\d+) passed, (\d+) failed$} $log -> good bad]} {
        report $name [expr {$bad == 0 && $good > 0}] "$good passed, $bad failed"
    } else {
        report $name 0 "no closing line from the testbench"
    }
}

# ----------------------------------------------------------------------------
#  Summary
# ----------------------------------------------------------------------------
if {$missed > 0} { puts "listed misses: $missed" }
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
