#!/usr/bin/env tclsh
# ============================================================================
#  bench.tcl      model bench: block runs, model and short chain
# ============================================================================
# Runs as the command of the bench model, in the project root, with the
# SIGNOFF_ variables set. Exits non-zero when any simulation fails.

set root [pwd]
source [file join $root model params.tcl]
source [file join $root model harmonics.tcl]
source [file join $root model design_targets.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD} {
    if {![info exists env($name)]} {
        puts stderr "model: $name is not set"
        exit 2
    }
}
set dir    $env(SIGNOFF_DIR)
set corner $env(SIGNOFF_CORNER)
set vdd    $env(SIGNOFF_VDD)
set stop_ns 3500.0
set periods 2
if {[info exists env(LIFTONE_MODEL_PERIODS)]} { set periods $env(LIFTONE_MODEL_PERIODS) }

# make spectrum runs the model alone, for many periods. It then prints no
# hd3_error_db, so the row fails if this is set in a sign-off run.
set model_only [info exists env(LIFTONE_MODEL_ONLY)]
if {[info exists env(LIFTONE_MODEL_STOP_NS)]} { set stop_ns $env(LIFTONE_MODEL_STOP_NS) }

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

# ----------------------------------------------------------------------------
#  ngspice runs
# ----------------------------------------------------------------------------
spill [file join $dir .spiceinit] "set num_threads=1\nset ngbehavior=hsa\n"

proc run_deck {name body} {
    global dir env
    set deck [file join $dir $name.spice]
    spill $deck "liftone model $name run\n.include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n$body"
    if {[catch {exec sh -c "cd '$dir' && ngspice -b $name.spice > $name.log 2>&1"} message]} {
        error "$name: ngspice failed, see $name.log"
    }
    set log [slurp [file join $dir $name.log]]
    foreach pattern {{^Error} {simulation\(s\) aborted} {Fatal}} {
        if {[regexp -line $pattern $log]} { error "$name: ngspice reported '$pattern', see $name.log" }
    }
    file join $dir $name.log
}

proc block_run {name wanted} {
    global root
    set log [run_deck $name [slurp [file join $root model runs $name.spice]]]
    params::read_figures $log $wanted
}

set stage_figures {i_short_2 i_short_30 h10_re h10_im i_short_30_high hd3_out}

if {[catch {
    set loop     [params::loop [block_run loop {loop_preset_v loop_k loop_gain loop_tail_ua loop_vcm_v loop_error}]]
    set stage    [block_run integ $stage_figures]
    set output   [block_run integ_out $stage_figures]
    set slew     [block_run slew {slew_current triangle_pp slew_slope}]
    set detector [block_run detector {detector_error_0 detector_error_60 detector_error_100
                                      detector_error_140 detector_tau}]

    # The stage runs use the stage-2 reference of the tt master. The model's
    # unit trim is the tail at the preset of this corner.
    set tail_ratio [expr {[dict get $loop loop_tail_ua]/2.37}]
    set linear [params::stage $stage 0.06 $tail_ratio]
    set out    [params::stage $output 0.04 $tail_ratio]
    set first  [params::slew $slew]
    set det    [params::detector $detector]
} message]} {
    puts "model: $message"
    exit 1
}

# ----------------------------------------------------------------------------
#  Parameter file
# ----------------------------------------------------------------------------
dict with design_targets {}
set values [list \
    DT                  0.1e-9 \
    VDD                 $vdd \
    VCM                 [dict get $loop loop_vcm_v] \
    SLEW_CURRENT        [dict get $first current] \
    SLEW_C              [dict get $first c] \
    SLEW_R              [dict get $first r] \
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
    TRIM_LOW            $TRIM_LOW \
    TRIM_HIGH           $TRIM_HIGH \
    MISSING_EDGE        $MISSING_EDGE \
    LOCK_WINDOW         [expr {$LOCK_WINDOW_OF_SCALE*[dict get $det full_scale]}]]
params::write_svh [file join $dir liftone_params.svh] $corner $vdd $values

foreach {name dict key} {
    stage_gm_ua_per_v linear gm  stage_pole_mhz linear pole_mhz  stage_gain_10mhz linear gain_10mhz
    stage_k3 linear k3  out_gm_ua_per_v out gm  out_pole_mhz out pole_mhz  out_gain_10mhz out gain_10mhz
    out_k3 out k3  slew_current_ua first current  detector_full_scale_mv det full_scale
    detector_lock_mvpp det lock_mvpp
} {
    set value [dict get [set $dict] $key]
    if {[string match *_ua* $name]} { set value [expr {$value*1e6}] }
    if {[string match *_mv $name]}  { set value [expr {$value*1e3}] }
    puts "$name = [format %.4g $value]"
}
puts "loop_preset_v = [format %.4f [dict get $loop loop_preset_v]]"
puts "loop_gain_per_v = [format %.4f [dict get $loop loop_gain]]"

# ----------------------------------------------------------------------------
#  Model in Icarus
# ----------------------------------------------------------------------------
set sources [list model/liftone_blocks.sv model/liftone_model.sv model/liftone_model_tb.sv rtl/liftone_seq.sv]
if {[catch {
    exec iverilog -g2012 -I $dir -s liftone_model_tb -o [file join $dir model.vvp] {*}$sources 2>@1
    set model_log [exec vvp -n [file join $dir model.vvp] +stop_ns=$stop_ns \
        +dump_from_ns=[expr {$stop_ns - 100.0*$periods}] +step_ns=0.2 +dump=[file join $dir model_dump.txt] 2>@1]
    spill [file join $dir model.log] $model_log
    lassign [harmonics::read_dump [file join $dir model_dump.txt]] step samples
    set model [harmonics::figures [harmonics::spectrum $samples $step 100.0 3]]
} message]} {
    puts "model: Icarus run failed: $message"
    exit 1
}
puts $model_log
set model_hd3 [dict get $model hd3_dbc]
set model_mvpp [expr {1000*[dict get $model amplitude_vpp]}]
puts "model_amplitude_mvpp = [format %.2f $model_mvpp]"
puts "model_hd3_dbc = [format %.2f $model_hd3]"
if {$model_only} { exit 0 }

# ----------------------------------------------------------------------------
#  Transistor chain
# ----------------------------------------------------------------------------
# The top level's own includes would load a second copy of every cell, so
# only its subcircuit is taken, with the sequencer's and the kit inverters.
proc subckt {text name} {
    if {![regexp -nocase "(\\n\\.subckt $name .*?\\n\\.ends\[^\\n\]*)" "\n$text" -> body]} {
        error "no subcircuit $name"
    }
    return $body
}

if {[catch {
    set cells [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set library [slurp $cells]
    set body ""
    foreach cell {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__inv_4} {
        append body [subckt $library $cell] \n
    }
    append body [subckt [slurp [file join $root rtl liftone_seq_cosim.spice]] liftone_seq] \n
    append body [subckt [slurp [file join $root ip liftone.spice]] liftone] \n
    append body [slurp [file join $root model chain.spice]]
    file copy -force [file join $root build liftone_seq.vvp] [file join $dir liftone_seq.vvp]
    set chain [params::read_figures [run_deck chain $body] {chain_amplitude_mvpp chain_hd3_dbc chain_hold_us}]
} message]} {
    puts "model: $message"
    exit 1
}
dict with chain {}
puts "chain_amplitude_mvpp = [format %.2f $chain_amplitude_mvpp]"
puts "chain_hd3_dbc = [format %.2f $chain_hd3_dbc]"
puts "chain_hold_us = [format %.3f $chain_hold_us]"
puts "hd3_error_db = [format %.3f [expr {abs($model_hd3 - $chain_hd3_dbc)}]]"
