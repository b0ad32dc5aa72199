#!/usr/bin/env tclsh
# ============================================================================
#  run.tcl      project tests: measurements, model reductions, sequencer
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
    macro_power_mw  1.000   0.003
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
    macro_power_mw  0.9025  0.003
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
    amplitude_mvpp hd2_dbc hd3_dbc macro_power_mw valid_us valid_error_pct settle_us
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

# Sequencer supply beside the chain: a run folder without the chain's macro
# power or without the corner header must fail before any simulation.
foreach {case says} {
    no_macro  {the chain printed no macro_power_mw}
    no_header {no corner header in run.sp}
} {
    set status [catch {exec env SIGNOFF_DIR=[file join $cases seq_supply $case] \
        tclsh [file join $root bench seq_supply.tcl] 2>@1} log]
    report seq_supply.$case [expr {$status != 0 && [string first $says $log] >= 0 \
        && ![regexp {(?n)^power_mw = } $log]}] $log
}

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
# The same corners with the second in the grid, summary line only
expect_summary crossings.grid crossings.tcl \
    [list [file join $cases crossings good] test [file join $work crossings.grid.rst] hot -- cold] {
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
#  Datasheet plots
# ----------------------------------------------------------------------------
# Envelopes of 100 + k, 200 + k and 300 + k mVpp in cycle k, corners of 203,
# 196 and 210 mVpp, and two mismatch samples listed as 2 then 1, which the
# plot must put back in order.
proc read_lines {path} {
    if {![file readable $path]} { return {} }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    return $lines
}

proc expect_plots {case expected says} {
    global root work
    set source [file join $root tests cases plots $case]
    set out [file join $work plots.$case]
    file delete -force $out
    set status [catch {exec tclsh [file join $root bench plots.tcl] $source \
        [file join $root tests cases plots good spectrum.txt] $out 2>@1} log]
    set problems {}
    if {[llength $expected] > 0} {
        if {$status != 0} { lappend problems "failed: $log" }
        foreach {file line want} $expected {
            set got [lindex [read_lines [file join $out data $file]] $line]
            if {$got ne $want} { lappend problems "$file line $line is '$got', expected '$want'" }
        }
        foreach png {wakeup amplitude spectrum} {
            if {![file exists [file join $out $png.png]]} { lappend problems "no $png.png" }
        }
    } else {
        if {$status == 0} { lappend problems "passed on a broken input" }
        if {[file exists [file join $out wakeup.png]]} { lappend problems "plotted a broken input" }
    }
    foreach text $says {
        if {[string first $text $log] < 0} { lappend problems "no '$text' in: $log" }
    }
    report plots.$case [expr {[llength $problems] == 0}] [join $problems "; "]
}

expect_plots good {
    envelope_tt.txt      0 {0.05 100}
    envelope_ss_cold.txt 3 {0.35 203}
    envelope_ff_hot.txt  11 {1.15 311}
    amplitude.txt        1 {1 196 ss_cold}
    amplitude.txt        5 {3.0 215 sample}
    amplitude.txt        6 {4.0 190 sample}
    spectrum.txt         1 {3 -58.00}
} {}
foreach {case says} {
    gap       {envelope cycle 6 out of order}
    truncated {the run did not finish}
    garbled   {printed as 'nan'}
} {
    expect_plots $case {} [list $says]
}

# ----------------------------------------------------------------------------
#  Flow figures and logic logs on synthetic reports
# ----------------------------------------------------------------------------
# Each case copies a good set of reports and edits it. An edit is
# {FILE PATTERN REPLACEMENT}, or {FILE} alone to delete the file.
proc edited_copy {case source edits} {
    global root work
    set dir [file join $work $case]
    file delete -force $dir
    file copy [file join $root tests cases $source] $dir
    foreach edit $edits {
        set path [file join $dir [lindex $edit 0]]
        if {[llength $edit] == 1} {
            file delete $path
            continue
        }
        lassign $edit name pattern replacement
        set handle [open $path]
        set text [read $handle]
        close $handle
        if {![regsub -line -- $pattern $text $replacement text]} {
            error "$case: no '$pattern' in $name"
        }
        set handle [open $path w]
        puts -nonewline $handle $text
        close $handle
    }
    return $dir
}

proc expect_reduction {case script arguments expected says} {
    global root
    set status [catch {exec tclsh [file join $root {*}$script] {*}$arguments 2>@1} log]
    set figures [dict create]
    foreach line [split $log \n] {
        if {[regexp {^([a-z0-9_]+) = (\S+)$} $line -> name value]} { dict set figures $name $value }
    }
    set problems {}
    if {[llength $expected] > 0} {
        if {$status != 0} { lappend problems "failed: $log" }
        foreach {name value} $expected {
            if {![dict exists $figures $name]} {
                lappend problems "$name missing"
            } elseif {abs([dict get $figures $name] - $value) > 1e-3} {
                lappend problems "$name = [dict get $figures $name], expected $value"
            }
        }
    } elseif {$status == 0} {
        lappend problems "passed on a broken input"
    }
    foreach text $says {
        if {[string first $text $log] < 0} { lappend problems "no line '$text'" }
    }
    report $case [expr {[llength $problems] == 0}] [join $problems "; "]
}

set flow_report  reports/sky130hd/liftone_seq/base/6_liftone.rpt
set flow_drc     reports/sky130hd/liftone_seq/base/6_drc.lyrdb
set flow_route   logs/sky130hd/liftone_seq/base/5_2_route.log
set flow_sdc     results/sky130hd/liftone_seq/base/6_1_fill.sdc

proc expect_flow {case edits expected says} {
    set dir [edited_copy $case flow/good $edits]
    expect_reduction $case {flow figures.tcl} [list $dir] $expected $says
}

# Setup worst at slow and hold worst at fast, then the other way round
expect_flow flow.good {} {
    violations     0
    setup_slack_ns 12.5
    hold_slack_ns  0.15
} {}
expect_flow flow.swapped [list \
    [list $flow_report {^(corner slow\s+setup\s+slack_ns) 12.5000$} {\1 30.0000}] \
    [list $flow_report {^(corner fast\s+setup\s+slack_ns) 30.0000$} {\1 12.5000}] \
    [list $flow_report {^(corner slow\s+hold\s+slack_ns) 0.4000$}   {\1 0.1500}] \
    [list $flow_report {^(corner fast\s+hold\s+slack_ns) 0.1500$}   {\1 0.4000}]] {
    violations     0
    setup_slack_ns 12.5
    hold_slack_ns  0.15
} {}
expect_flow flow.negative_setup [list \
    [list $flow_report {^(corner fast\s+setup\s+slack_ns) 30.0000$} {\1 -0.2500}]] {
    setup_slack_ns -0.25
    hold_slack_ns  0.15
} {}

# The router's last count is taken, not its first
expect_flow flow.violations [list \
    [list $flow_route {= 0\.$} {= 1.}] \
    [list $flow_drc {^ <items>$} " <items>\n  <item>a</item>\n  <item>b</item>"] \
    [list $flow_report {^antenna_nets 0$} {antenna_nets 1}]] {
    violations 4
} {}

foreach {case edit says} [list \
    truncated_report [list $flow_report {^end$} {}]                       {truncated} \
    garbled_slack    [list $flow_report {slack_ns 0.1500$} {slack_ns nan}] {printed as 'nan'} \
    missing_corner   [list $flow_report {^corner fast\s+hold.*$} {}]      {no hold slack at corner fast} \
    missing_count    [list $flow_report {^antenna_nets 0$} {}]            {no antenna_nets} \
    unread_line      [list $flow_report {^end$} "worst 1\nend"]           {unread line} \
    missing_drc      [list $flow_drc]                                     {no file} \
    truncated_drc    [list $flow_drc {^</report-database>$} {}]           {truncated} \
    route_unfinished [list $flow_route {^.*DRT-0198.*$} {}]               {ends before the routing completes} \
    missing_route    [list $flow_route]                                   {no file} \
    weak_derate      [list $flow_sdc {-late 1.0500} {-late 1.0200}]       {weaker than 1.05} \
] {
    expect_flow flow.$case [list $edit] {} [list $says]
}

proc expect_logic {case edits expected says} {
    set dir [edited_copy $case logic/good $edits]
    expect_reduction $case {bench logic.tcl} [list --logs $dir] $expected $says
}

expect_logic logic.good {} {
    unknown_outputs 0
    failures        0
} {}
expect_logic logic.counts {
    {reset_cells_en.log {0 unknown} {2 unknown}}
    {reset_rtl_clk_ok.log {0 unknown} {1 unknown}}
    {logic.log {50 passed, 0 failed} {46 passed, 4 failed}}
} {
    unknown_outputs 3
    failures        4
} {}
foreach {case edit says} {
    truncated_reset {reset_cells_clk_ok.log {^reset:.*$} {}}                      {has no closing line}
    short_reset     {reset_rtl_en.log {27 checked} {24 checked}}                 {unequal numbers}
    garbled_reset   {reset_rtl_en.log {0 unknown} {x unknown}}                   {has no closing line}
    twice_closed    {logic.log {^logic:.*$} "logic: 50 passed, 0 failed\nlogic: 1 passed, 0 failed"} {2 closing lines}
    missing_model   {logic.log}                                                  {no log}
    empty_model     {logic.log {50 passed} {0 passed}}                           {made no check}
} {
    expect_logic logic.$case [list $edit] {} [list $says]
}

# ----------------------------------------------------------------------------
#  Model reductions: block-run figures and the model's dump
# ----------------------------------------------------------------------------
source [file join $root model params.tcl]
source [file join $root model harmonics.tcl]
set model_cases [file join $root tests cases model]

proc expect_close {name pairs} {
    set problems {}
    foreach {label got want tolerance} $pairs {
        if {abs($got - $want) > $tolerance} { lappend problems "$label = $got, expected $want +- $tolerance" }
    }
    report $name [expr {[llength $problems] == 0}] [join $problems "; "]
}

proc expect_error {name script says} {
    set failed [catch {uplevel #0 $script} message]
    report $name [expr {$failed && [string first $says $message] >= 0}] \
        [expr {$failed ? "wrong error: $message" : "no error"}]
}

# 200 mVpp with HD2 at -50 dBc and HD3 at -45 dBc (opposite sign), two periods
lassign [harmonics::read_dump [file join $model_cases tone.txt]] step samples
set tone [harmonics::figures [harmonics::spectrum $samples $step 100.0 9]]
expect_close model.dft_known_tone [list \
    amplitude [dict get $tone amplitude_vpp] 0.2   1e-6 \
    hd2       [dict get $tone hd2_dbc]      -50.0 0.01 \
    hd3       [dict get $tone hd3_dbc]      -45.0 0.01 \
    sfdr      [dict get $tone sfdr_db]       45.0 0.01 \
    thd       [dict get $tone thd_dbc]      -43.81 0.02]

expect_error model.dump_truncated {harmonics::read_dump [file join $model_cases truncated.txt]} {dump ends early}
expect_error model.dump_garbled   {harmonics::read_dump [file join $model_cases garbled.txt]} {is not a number}
expect_error model.dump_partial_period {
    lassign [harmonics::read_dump [file join $model_cases partial_period.txt]] step samples
    harmonics::spectrum $samples $step 100.0 3
} {not a whole number}
expect_error model.dump_missing {harmonics::read_dump [file join $model_cases absent.txt]} {no dump}

# Worst model error over the corners, fed in both orders
foreach {case pairs} {
    model.worst_rising  {tt 0.8 ff_hot 1.2 ss_cold 2.1}
    model.worst_falling {ss_cold 2.1 ff_hot 1.2 tt 0.8}
} {
    lassign [harmonics::worst $pairs] corner value
    report $case [expr {$corner eq "ss_cold" && $value == 2.1}] "picked $corner $value"
}
expect_error model.worst_garbled {harmonics::worst {tt 0.8 ss_cold nan?}} {is not a number}

# Detector law e = 0.7 A^2 - 8 mV, so the model's law is 1.4 and lock is
# 213.8 mVpp. A log cut short or printing a figure twice must fail.
set detector [params::detector [params::read_figures [file join $model_cases good.log] \
    {detector_error_0 detector_error_60 detector_error_100 detector_error_140 detector_tau}]]
expect_close model.detector_law [list \
    law        [dict get $detector law]        1.4     1e-6 \
    full_scale [dict get $detector full_scale] 0.008   1e-9 \
    lock_mvpp  [dict get $detector lock_mvpp]  213.809 0.01]
expect_error model.log_truncated {params::read_figures [file join $model_cases truncated.log] \
    {detector_error_0 detector_error_60 detector_error_100 detector_error_140 detector_tau}} {no detector_error_100}
expect_error model.log_twice {params::read_figures [file join $model_cases twice.log] {detector_error_0}} {printed 2 times}

# A stage with known coupling corner, pole, unity-gain frequency and cubic
# term, forward computed, must come back, with the sign of its cubic term.
# A 10 MHz phase of the wrong sign gives no lossy integrator and must fail.
proc complex_mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]
}
proc complex_div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br*$br + $bi*$bi}]
    list [expr {($ar*$br + $ai*$bi)/$d}] [expr {($ai*$br - $ar*$bi)/$d}]
}

proc synthetic_stage {fc fp gm cap k3 amplitude exponent} {
    set pi 3.14159265358979
    set wc [expr {2*$pi*$fc}]
    set wp [expr {2*$pi*$fp}]
    set wu [expr {$gm/$cap}]
    foreach n {1 3} {
        set w [expr {2*$pi*10e6*$n}]
        set hp($n) [complex_div [list 0 $w] [list $wc $w]]
        set lg($n) [complex_div [list $wu 0] [list $wp $w]]
        set h($n)  [complex_mul $hp($n) $lg($n)]
        set isc($n) [expr {$gm*hypot([lindex $hp($n) 0], [lindex $hp($n) 1])}]
    }
    set gate [complex_mul $hp(1) [list $amplitude 0]]
    set v1 [complex_mul $lg(1) $gate]
    set cube [complex_mul $gate [complex_mul $gate $gate]]
    set v3 [complex_mul [list [expr {-$k3/4}] 0] [complex_mul $cube $lg(3)]]
    list [dict create h10_re [lindex $h(1) 0] h10_im [lindex $h(1) 1] \
              h30_re [lindex $h(3) 0] h30_im [lindex $h(3) 1] \
              i_short_10 $isc(1) i_short_30 $isc(3) \
              i_short_30_high [expr {$isc(3)*pow(1.3, $exponent)}]] \
         [list $v1 {0 0} $v3]
}

foreach {case k3} {model.stage_compressive 2.0 model.stage_expansive -1.5} {
    lassign [synthetic_stage 3.5e6 6e6 120e-6 1.6e-12 $k3 0.06 0.5] known tone
    set stage [params::stage $known $tone 0.06 1.0 125e-6]
    expect_close $case [list \
        corner [dict get $stage corner_mhz] 3.5    1e-3 \
        pole   [dict get $stage pole_mhz]   6.0    1e-3 \
        gm     [dict get $stage gm]         120e-6 1e-9 \
        c      [dict get $stage c]          1.6e-12 1e-15 \
        g      [dict get $stage g]          [expr {2*3.14159265358979*6e6*1.6e-12}] 1e-9 \
        k3     [dict get $stage k3]         $k3    1e-3 \
        gm_exp [dict get $stage gm_exp]     0.5    1e-6]
}
lassign [synthetic_stage 3.5e6 6e6 120e-6 1.6e-12 2.0 0.06 0.5] known tone
set scaled [params::stage $known $tone 0.06 2.0 125e-6]
expect_close model.stage_tail_scaled [list gm [dict get $scaled gm] [expr {120e-6*sqrt(2)}] 1e-9]
set swapped [dict replace $known h10_im [expr {-[dict get $known h10_im]}]]
expect_error model.stage_swapped_phase {params::stage $swapped $tone 0.06 1.0 125e-6} {no lossy integrator}

# gm of 300 uA/V against a 125 uA/V design, and a pole at 30 MHz, are no
# stage of this chain.
lassign [synthetic_stage 3.5e6 6e6 300e-6 4e-12 2.0 0.06 0.5] strong strong_tone
expect_error model.stage_gm_range {params::stage $strong $strong_tone 0.06 1.0 125e-6} {stage_gm = 2.4}
lassign [synthetic_stage 3.5e6 30e6 120e-6 1.6e-12 2.0 0.06 0.5] fast fast_tone
expect_error model.stage_pole_range {params::stage $fast $fast_tone 0.06 1.0 125e-6} {stage_pole_mhz = 30}

# Loop run: a rate of the wrong sign or an error far from the 2 mV applied
set loop_good [dict create loop_preset_v 0.89 loop_k 3e7 loop_gain 2.0 loop_tail_ua 2.3 loop_vcm_v 1.17 loop_error 1.3e-3]
report model.loop_good [expr {![catch {params::loop $loop_good}]}] "refused a good loop run"
expect_error model.loop_wrong_sign {params::loop [dict replace $loop_good loop_k -1.2e8]} {wrong sign}
expect_error model.loop_not_regulating {params::loop [dict replace $loop_good loop_error 5.6e-3]} {not near the 2 mV}

# Stage 1: 30 uA into 6.5 pF with a 150 kOhm leak, stage 2's 40 kOhm and
# 0.8 pF as its load and 4 ns edges, forward computed. Its triangle has a
# third harmonic above that of a sharp triangle if the edges are dropped.
proc synthetic_slew {current cap leak load_r load_c edge} {
    set pi 3.14159265358979
    set w [expr {2*$pi*10e6}]
    set own [dict create y10_re [expr {1/$leak}] y10_im [expr {$w*$cap}] \
                 y30_re [expr {1/$leak}] y30_im [expr {3*$w*$cap}]]
    set y_in [complex_div {1 0} [list $load_r [expr {-1/($w*$load_c)}]]]
    set load [dict create y_in10_re [lindex $y_in 0] y_in10_im [lindex $y_in 1]]
    set tone {}
    foreach n {1 2 3} {
        if {$n == 2} {
            lappend tone {0 0}
            continue
        }
        set x [expr {$n*$w*$edge/2}]
        set drive [list 0 [expr {-4*$current/($n*$pi)*[params::sinc $x]}]]
        lappend tone [complex_div $drive [params::slew_admittance [expr {1/$leak}] $cap $load_r $load_c [expr {$n*$w}]]]
    }
    list [dict create slew_current $current triangle_pp 0.2 slew_slope [expr {$current/$cap}]] $own $load $tone
}

lassign [synthetic_slew 30e-6 6.5e-12 150e3 40e3 0.8e-12 4e-9] figures own load tone
set slew [params::slew $figures $own $load $tone]
expect_close model.slew_known [list \
    c      [dict get $slew c]      6.5e-12 1e-17 \
    r      [dict get $slew r]      150e3   1e-3 \
    load_r [dict get $slew load_r] 40e3    1e-3 \
    load_c [dict get $slew load_c] 0.8e-12 1e-18 \
    edge   [dict get $slew edge]   4e-9    1e-13 \
    phase  [dict get $slew phase_miss_deg] 0 1e-6]
lassign [synthetic_slew 30e-6 6.5e-12 150e3 40e3 0.8e-12 0] figures own load tone
set sharp [lreplace $tone 2 2 [complex_mul [lindex $tone 2] {1.05 0}]]
expect_error model.slew_sharper_than_triangle {params::slew $figures $own $load $sharp} {larger than a sharp triangle}
lassign [synthetic_slew 30e-6 6.5e-12 20e3 40e3 0.8e-12 4e-9] figures own load tone
expect_error model.slew_leak_range {params::slew $figures $own $load $tone} {slew_leak_kohm = 20}

# Missing-edge time-outs and window thresholds
set watch [params::clk_watch {timeout_low_ns 290 timeout_high_ns 310}]
expect_close model.clk_watch [list low [dict get $watch low] 290e-9 1e-15 high [dict get $watch high] 310e-9 1e-15]
expect_error model.clk_watch_range {params::clk_watch {timeout_low_ns 290 timeout_high_ns 3000}} {timeout_high_ns = 3000}
set window [params::lock_window {window_low_v -3.5e-3 window_high_v 4.2e-3} 8e-3]
expect_close model.lock_window [list low [dict get $window low] -3.5e-3 1e-12 high [dict get $window high] 4.2e-3 1e-12]
expect_error model.lock_window_swapped {params::lock_window {window_low_v 3.5e-3 window_high_v -4.2e-3} 8e-3} {window_low_mv = 3.5}
expect_error model.lock_window_range {params::lock_window {window_low_v -3.5e-3 window_high_v 9e-3} 8e-3} {window_high_mv = 9}
expect_error model.check_garbled {params::check stage_pole_mhz nan 1 20} {stage_pole_mhz}

# ----------------------------------------------------------------------------
#  Records read over whole periods
# ----------------------------------------------------------------------------
# 100 mV at 0.3 rad with 2 mV of third harmonic at -1.1 rad
lassign [harmonics::read_columns [file join $model_cases harmonic.txt] 0 200] step samples
set phasors [harmonics::phasors $samples $step 100.0 3]
lassign [lindex $phasors 0] re1 im1
lassign [harmonics::third $phasors] ratio phase
expect_close model.harmonic_known [list \
    step      $step                   1.0     1e-9 \
    amplitude [expr {hypot($re1, $im1)}] 0.1  1e-9 \
    phase1    [expr {atan2($im1, $re1)}] 0.3  1e-6 \
    ratio     $ratio                  0.02    1e-8 \
    phase3    $phase                  -2.0    1e-6]

# Envelope drift over ten periods is the slope over the mean: 0.4890 % a
# period for steps of +0.5 %, -0.5115 % for -0.5 % and 0.09955 % for 0.1 %
foreach {case file want} {
    model.drift_settled  settled.txt  0.0
    model.drift_creeping creeping.txt 0.09955
    model.drift_rising   rising.txt   0.48900
    model.drift_falling  falling.txt  -0.51151
} {
    lassign [harmonics::read_columns [file join $model_cases $file] 0 1000] step samples
    set record [harmonics::record $samples $step 100.0]
    expect_close $case [list drift [dict get $record drift_pct] $want 1e-4 \
        amplitude [dict get $record amplitude_vpp] [expr {$file eq "settled.txt" ? 0.2 : [dict get $record amplitude_vpp]}] 1e-9]
}
foreach {case file} {model.unsettled_rising rising.txt model.unsettled_falling falling.txt} {
    lassign [harmonics::read_columns [file join $model_cases $file] 0 1000] step samples
    set record [harmonics::record $samples $step 100.0]
    expect_error $case {harmonics::check_settled $record 0.2} {record not settled}
}
lassign [harmonics::read_columns [file join $model_cases creeping.txt] 0 1000] step samples
set record [harmonics::record $samples $step 100.0]
report model.settled_creeping [expr {![catch {harmonics::check_settled $record 0.2}]}] "refused a settled record"

expect_error model.record_gap     {harmonics::read_columns [file join $model_cases gap.txt] 0 1000} {grid breaks}
expect_error model.record_short   {harmonics::read_columns [file join $model_cases short.txt] 0 1000} {short of 1000}
expect_error model.record_garbled {harmonics::read_columns [file join $model_cases garbled.txt] 0 100} {not a time and a value}
expect_error model.record_missing {harmonics::read_columns [file join $model_cases absent.txt] 0 100} {no record}
expect_error model.record_one_period {
    lassign [harmonics::read_columns [file join $model_cases harmonic.txt] 0 100] step samples
    harmonics::record $samples $step 100.0
} {two or more whole}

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
