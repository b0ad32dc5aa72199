#!/usr/bin/env tclsh
# ============================================================================
#  bench.tcl      model bench: block runs, model and chain
# ============================================================================
# Runs as the command of the bench model, in the project root, with the
# SIGNOFF_ variables set. Exits non-zero when any simulation fails.

set root [pwd]
source [file join $root model harmonics.tcl]
source [file join $root model params.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD PDK_ROOT} {
    if {![info exists env($name)]} {
        puts stderr "model: $name is not set"
        exit 2
    }
}
set dir     $env(SIGNOFF_DIR)
set corner  $env(SIGNOFF_CORNER)
set vdd     $env(SIGNOFF_VDD)
set started [clock milliseconds]

# ----------------------------------------------------------------------------
#  Record and run settings
# ----------------------------------------------------------------------------
# Both records are read over their last ten periods, and each must move
# less than 0.2 % a period there.
set stop_ns        7500.0
set read_periods   10
set drift_limit    0.2
set slots          4

# make spectrum runs the model alone, for many periods. It then prints no
# hd3_error_db, so the row fails if this is set in a sign-off run.
set model_only [info exists env(LIFTONE_MODEL_ONLY)]
if {[info exists env(LIFTONE_MODEL_PERIODS)]} { set read_periods $env(LIFTONE_MODEL_PERIODS) }
if {[info exists env(LIFTONE_MODEL_STOP_NS)]} { set stop_ns $env(LIFTONE_MODEL_STOP_NS) }

# Trim range of the loop's steering pair, its design range
set trim_low  0.7
set trim_high 1.4

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc spill {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc fail {message} {
    global jobs output
    foreach name [array names jobs] {
        set pid [lindex [split $output($name) \n] 0]
        if {[string is integer -strict $pid]} { catch {exec kill $pid} }
    }
    puts "model: $message"
    exit 1
}

# The top level's own includes would load a second copy of every cell, so
# only the subcircuits named are taken from a file.
proc subckt {text name} {
    if {![regexp -nocase "(\\n\\.subckt $name .*?\\n\\.ends\[^\\n\]*)" "\n$text" -> body]} {
        error "no subcircuit $name"
    }
    return $body
}

proc kit_cells {names} {
    global env
    set library [slurp [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]]
    set body ""
    foreach name $names { append body [subckt $library $name] \n }
    return $body
}

# ----------------------------------------------------------------------------
#  ngspice runs in the background
# ----------------------------------------------------------------------------
# ngspice's model check is off, as in signoff's own runs, so the reference
# is the same circuit that the chain bench runs. hsa picks each device's
# size bin from its finger width, as the kit's own spinit does, and without
# it every multi-finger device is binned wrongly (doc/failures.rst entry 52).
spill [file join $dir .spiceinit] "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"

proc write_deck {name body} {
    global dir env
    spill [file join $dir $name.spice] \
        "liftone model $name run\n.include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n$body"
}

# The shell stays on the pipe until ngspice exits, then prints its status,
# so the pipe's end marks the end of the run. Its first line is the pid.
proc start {name} {
    global dir jobs output
    set command "cd '$dir' && { ngspice -b $name.spice > $name.log 2>&1 & echo \$!; wait \$!; echo \$?; }"
    set channel [open [list | sh -c $command] r]
    fconfigure $channel -blocking 0
    set jobs($name) $channel
    set output($name) ""
    fileevent $channel readable [list finish $name]
}

proc finish {name} {
    global jobs done dir output
    set channel $jobs($name)
    append output($name) [read $channel]
    if {![eof $channel]} { return }
    fconfigure $channel -blocking 1
    catch {close $channel}
    unset jobs($name)
    set lines [split [string trim $output($name)] \n]
    if {[llength $lines] != 2 || [lindex $lines 1] ne "0"} {
        set done($name) "ngspice failed, see $name.log"
        return
    }
    set text [slurp [file join $dir $name.log]]
    foreach pattern {{^Error} {simulation\(s\) aborted} {Fatal}} {
        if {[regexp -line $pattern $text]} {
            set done($name) "ngspice reported '$pattern', see $name.log"
            return
        }
    }
    set done($name) ok
}

# Runs the queue with at most $slots at once, a run starting once the runs
# it needs are done. Returns when every run named in until is done.
proc run_queue {until} {
    global queue jobs done slots
    while 1 {
        foreach name [array names done] {
            if {$done($name) ne "ok"} { fail "$name: $done($name)" }
        }
        set waiting 0
        foreach name $until {
            if {![info exists done($name)]} { set waiting 1 }
        }
        if {!$waiting} { return }
        set left {}
        foreach entry $queue {
            lassign $entry name needs prepare
            set ready 1
            foreach need $needs {
                if {![info exists done($need)]} { set ready 0 }
            }
            if {$ready && [array size jobs] < $slots} {
                if {[catch {uplevel #0 $prepare} message]} { fail "$name: $message" }
                start $name
            } else {
                lappend left $entry
            }
        }
        set queue $left
        if {[array size jobs] == 0} { fail "runs left that cannot start: $queue" }
        vwait done
    }
}

# ----------------------------------------------------------------------------
#  Decks
# ----------------------------------------------------------------------------
proc block_deck {name {extra ""}} {
    global root
    write_deck $name "$extra[slurp [file join $root model runs $name.spice]]"
}

# The window's instance line, on vsig, vref and the detector's bias gate,
# is in model/runs/lock_window.spice.
proc window_deck {} {
    global root dir
    set level [dict get [params::read_figures [file join $dir detector.log] {detector_vref_v}] detector_vref_v]
    set body [slurp [file join $root model runs lock_window.spice]]
    if {![regsub {\n\.param detector_level = \S+} $body "\n.param detector_level = $level" body]} {
        error "no detector_level in model/runs/lock_window.spice"
    }
    write_deck lock_window "[kit_cells sky130_fd_sc_hd__inv_1]$body"
}

proc chain_deck {} {
    global root dir
    set body [kit_cells {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__inv_4}]
    append body [subckt [slurp [file join $root rtl liftone_seq_cosim.spice]] liftone_seq] \n
    append body [subckt [slurp [file join $root ip liftone.spice]] liftone] \n
    append body [slurp [file join $root model chain.spice]]
    file copy -force [file join $root build liftone_seq.vvp] [file join $dir liftone_seq.vvp]
    write_deck chain $body
}

set queue {}
if {!$model_only} { lappend queue {chain {} chain_deck} }
lappend queue \
    {loop        {}         {block_deck loop}} \
    {slew        {}         {block_deck slew}} \
    {integ       {}         {block_deck integ}} \
    {integ_out   {}         {block_deck integ_out}} \
    {slew_load   {}         {block_deck slew_load}} \
    {detector    {}         {block_deck detector}} \
    {clk_watch   {}         {block_deck clk_watch [kit_cells sky130_fd_sc_hd__inv_1]}} \
    {lock_window {detector} window_deck}

run_queue {loop slew integ integ_out slew_load detector clk_watch lock_window}

# ----------------------------------------------------------------------------
#  Parameters from the block runs
# ----------------------------------------------------------------------------
proc figures {name wanted} {
    global dir
    params::read_figures [file join $dir $name.log] $wanted
}

proc tone {name from_ns to_ns} {
    global dir
    lassign [harmonics::read_columns [file join $dir ${name}_tone.txt] $from_ns $to_ns] step samples
    harmonics::phasors $samples $step 100.0 3
}

set stage_figures {h10_re h10_im h30_re h30_im i_short_10 i_short_30 i_short_30_high}

if {[catch {
    set loop [params::loop [figures loop {loop_preset_v loop_k loop_gain loop_tail_ua loop_vcm_v loop_error}]]

    # The stage runs use the stage-2 reference of the tt master. The model's
    # unit trim is the tail at the preset of this corner.
    set tail_ratio [expr {[dict get $loop loop_tail_ua]/2.37}]
    set linear [params::stage [figures integ $stage_figures] [tone integ 500 1000] 0.06 $tail_ratio 125e-6]
    set out    [params::stage [figures integ_out $stage_figures] [tone integ_out 500 1000] 0.04 $tail_ratio 1.3e-3]
    set first  [params::slew [figures slew {slew_current triangle_pp slew_slope}] \
                    [figures slew_load {y10_re y10_im y30_re y30_im}] \
                    [figures integ {y_in10_re y_in10_im}] [tone slew 2500 3000]]
    set det    [params::detector [figures detector {detector_error_0 detector_error_60 detector_error_100
                                                    detector_error_140 detector_tau}]]
    set watch  [params::clk_watch [figures clk_watch {timeout_low_ns timeout_high_ns}]]
    set window [params::lock_window [figures lock_window {window_low_v window_high_v}] \
                    [dict get $det full_scale]]
} message]} {
    fail $message
}

# ----------------------------------------------------------------------------
#  Parameter file
# ----------------------------------------------------------------------------
set values [list \
    DT                  0.1e-9 \
    VDD                 $vdd \
    VCM                 [dict get $loop loop_vcm_v] \
    SLEW_CURRENT        [dict get $first current] \
    SLEW_C              [dict get $first c] \
    SLEW_G              [expr {1/[dict get $first r]}] \
    SLEW_EDGE           [dict get $first edge] \
    SLEW_LOAD_R         [dict get $first load_r] \
    SLEW_LOAD_C         [dict get $first load_c] \
    STAGE_WC            [dict get $linear wc] \
    STAGE_GM            [dict get $linear gm] \
    STAGE_C             [dict get $linear c] \
    STAGE_G             [dict get $linear g] \
    STAGE_K3            [dict get $linear k3] \
    STAGE_GM_EXP        [dict get $linear gm_exp] \
    OUT_WC              [dict get $out wc] \
    OUT_GM              [dict get $out gm] \
    OUT_C               [dict get $out c] \
    OUT_G               [dict get $out g] \
    OUT_K3              [dict get $out k3] \
    OUT_GM_EXP          [dict get $out gm_exp] \
    DET_LAW             [dict get $det law] \
    DET_REF             [dict get $det ref] \
    DET_FULL_SCALE      [dict get $det full_scale] \
    DET_TAU             [dict get $det tau] \
    LOOP_K              [dict get $loop loop_k] \
    LOOP_PRESET         [dict get $loop loop_preset_v] \
    LOOP_GAIN           [dict get $loop loop_gain] \
    TRIM_LOW            $trim_low \
    TRIM_HIGH           $trim_high \
    TIMEOUT_LOW         [dict get $watch low] \
    TIMEOUT_HIGH        [dict get $watch high] \
    LOCK_LOW            [dict get $window low] \
    LOCK_HIGH           [dict get $window high]]
params::write_svh [file join $dir liftone_params.svh] $corner $vdd $values

foreach {name dict key scale} {
    stage_gm_ua_per_v      linear gm            1e6
    stage_corner_mhz       linear corner_mhz    1
    stage_pole_mhz         linear pole_mhz      1
    stage_gain_10mhz       linear gain_10mhz    1
    stage_gain_30mhz       linear gain_30mhz    1
    stage_k3               linear k3            1
    stage_k3_phase_deg     linear k3_phase_deg  1
    out_gm_ua_per_v        out    gm            1e6
    out_corner_mhz         out    corner_mhz    1
    out_pole_mhz           out    pole_mhz      1
    out_gain_10mhz         out    gain_10mhz    1
    out_gain_30mhz         out    gain_30mhz    1
    out_k3                 out    k3            1
    out_k3_phase_deg       out    k3_phase_deg  1
    slew_current_ua        first  current       1e6
    slew_c1_pf             first  c             1e12
    slew_leak_kohm         first  r             1e-3
    slew_edge_ns           first  edge          1e9
    triangle_hd3_dbc       first  hd3_dbc       1
    triangle_hd3_phase_deg first  hd3_phase_deg 1
    detector_full_scale_mv det    full_scale    1e3
    detector_lock_mvpp     det    lock_mvpp     1
    timeout_low_ns         watch  low           1e9
    timeout_high_ns        watch  high          1e9
    window_low_mv          window low           1e3
    window_high_mv         window high          1e3
} {
    puts "$name = [format %.4g [expr {[dict get [set $dict] $key]*$scale}]]"
}
puts "loop_preset_v = [format %.4f [dict get $loop loop_preset_v]]"
puts "loop_gain_per_v = [format %.4f [dict get $loop loop_gain]]"

# ----------------------------------------------------------------------------
#  Model in Icarus
# ----------------------------------------------------------------------------
set from_ns [expr {$stop_ns - 100.0*$read_periods}]
set sources [list model/liftone_blocks.sv model/liftone_model.sv model/liftone_model_tb.sv rtl/liftone_seq.sv]
if {[catch {
    exec iverilog -g2012 -I $dir -s liftone_model_tb -o [file join $dir model.vvp] {*}$sources 2>@1
    set model_log [exec vvp -n [file join $dir model.vvp] +stop_ns=$stop_ns \
        +dump_from_ns=$from_ns +step_ns=0.2 +dump=[file join $dir model_dump.txt] 2>@1]
    spill [file join $dir model.log] $model_log
    lassign [harmonics::read_dump [file join $dir model_dump.txt]] step samples
    set model [harmonics::record $samples $step 100.0]
} message]} {
    fail "model record: $message"
}
puts $model_log
set model_hd3 [dict get $model hd3_dbc]
puts "model_amplitude_mvpp = [format %.2f [expr {1000*[dict get $model amplitude_vpp]}]]"
puts "model_hd3_dbc = [format %.2f $model_hd3]"
puts "model_drift_pct_per_period = [format %.4f [dict get $model drift_pct]]"
if {[catch {harmonics::check_settled $model $drift_limit} message]} { fail "model $message" }
if {$model_only} { exit 0 }

# ----------------------------------------------------------------------------
#  Transistor chain
# ----------------------------------------------------------------------------
run_queue chain
if {[catch {
    set hold [figures chain {chain_hold_us}]
    lassign [harmonics::read_columns [file join $dir chain_tone.txt] $from_ns $stop_ns] step samples
    set chain [harmonics::record $samples $step 100.0]
} message]} {
    fail "chain record: $message"
}
puts "chain_amplitude_mvpp = [format %.2f [expr {1000*[dict get $chain amplitude_vpp]}]]"
puts "chain_hd3_dbc = [format %.2f [dict get $chain hd3_dbc]]"
puts "chain_drift_pct_per_period = [format %.4f [dict get $chain drift_pct]]"
puts "chain_hold_us = [format %.3f [dict get $hold chain_hold_us]]"
if {[catch {harmonics::check_settled $chain $drift_limit} message]} { fail "chain $message" }
puts "wall_time_s = [format %.0f [expr {([clock milliseconds] - $started)/1000.0}]]"
puts "hd3_error_db = [format %.3f [expr {abs($model_hd3 - [dict get $chain hd3_dbc])}]]"
