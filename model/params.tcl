# ============================================================================
#  params.tcl      block-run figures to model parameters
# ============================================================================

namespace eval params {}

# ----------------------------------------------------------------------------
#  Figures from an ngspice log
# ----------------------------------------------------------------------------
# Only "name = number" lines count. A wanted figure that is missing, printed
# twice or not a number is an error, because a failed meas keeps old values.
proc params::read_figures {path wanted} {
    if {![file exists $path]} { error "no log $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^([a-z0-9_]+) = (\S+)$} [string trim $line] -> name value]} {
            dict lappend found $name $value
        }
    }
    set figures [dict create]
    foreach name $wanted {
        if {![dict exists $found $name]} { error "$path: no $name" }
        set values [dict get $found $name]
        if {[llength $values] != 1} { error "$path: $name printed [llength $values] times" }
        set value [lindex $values 0]
        if {![regexp {^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$} $value]} {
            error "$path: $name printed as '$value'"
        }
        dict set figures $name [expr {double($value)}]
    }
    return $figures
}

# ----------------------------------------------------------------------------
#  Physical ranges
# ----------------------------------------------------------------------------
# A block run that misleads gives a parameter no circuit of that block can
# have, so every parameter is held to a range that its devices allow.
proc params::check {name value low high} {
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]
            || $value < $low || $value > $high} {
        catch {set value [format %.4g $value]}
        error "$name = $value, outside its physical range $low to $high"
    }
    return $value
}

# ----------------------------------------------------------------------------
#  Bisection on a monotonic function
# ----------------------------------------------------------------------------
proc params::solve {function target low high} {
    set f_low  [expr {[{*}$function $low] - $target}]
    set f_high [expr {[{*}$function $high] - $target}]
    if {$f_low*$f_high > 0} { error "no root of $function for $target in $low to $high" }
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {sqrt($low*$high)}]
        set f_mid  [expr {[{*}$function $middle] - $target}]
        if {$f_mid*$f_low > 0} {
            set low $middle
            set f_low $f_mid
        } else {
            set high $middle
        }
    }
    expr {sqrt($low*$high)}
}

# ----------------------------------------------------------------------------
#  Linear stage
# ----------------------------------------------------------------------------
# A stage is the coupling high-pass jw/(wc + jw) ahead of a lossy
# integrator wu/(wp + jw). Its loaded gain at 10 and 30 MHz fixes the three
# figures that shape a tone (the two magnitudes and the phase of H30 less
# three times that of H10). A pure delay leaves that phase alone, so the
# stage's excess delay does not enter the fit.
namespace eval params {
    variable w10 [expr {2*3.14159265358979*10e6}]
}

proc params::stage_shape {wc wp} {
    variable w10
    set w30 [expr {3*$w10}]
    set hp10 [expr {1/hypot(1, $wc/$w10)}]
    set hp30 [expr {1/hypot(1, $wc/$w30)}]
    set ratio [expr {$hp30/$hp10*hypot($wp, $w10)/hypot($wp, $w30)}]
    set phase [expr {atan($wc/$w30) - atan($w30/$wp) - 3*(atan($wc/$w10) - atan($w10/$wp))}]
    list $ratio [harmonics::wrap $phase]
}

proc params::stage_pole_for {wc ratio} {
    variable w10
    set low 1e3
    set high 1e11
    lassign [stage_shape $wc $low] r_low
    lassign [stage_shape $wc $high] r_high
    if {$ratio <= $r_low || $ratio >= $r_high} { return "" }
    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {sqrt($low*$high)}]
        lassign [stage_shape $wc $middle] r_mid
        if {$r_mid < $ratio} { set low $middle } else { set high $middle }
    }
    expr {sqrt($low*$high)}
}

# Along a grid of wc, the pole that gives the magnitude ratio, and the
# roots of the phase miss between them. Where two fit, the one nearest the
# guess is taken.
proc params::stage_fit {ratio phase guess} {
    set pi 3.14159265358979
    set roots {}
    set previous ""
    for {set index 0} {$index <= 600} {incr index} {
        set wc [expr {2*$pi*1e5*pow(10, $index/200.0)}]
        set wp [stage_pole_for $wc $ratio]
        set miss ""
        if {$wp ne ""} {
            set miss [harmonics::wrap [expr {[lindex [stage_shape $wc $wp] 1] - $phase}]]
        }
        if {$previous ne "" && $miss ne ""} {
            lassign $previous wc_low miss_low
            if {$miss_low*$miss <= 0 && abs($miss_low - $miss) < $pi/2} {
                set low $wc_low
                set high $wc
                for {set step 0} {$step < 60} {incr step} {
                    set middle [expr {sqrt($low*$high)}]
                    set wp_mid [stage_pole_for $middle $ratio]
                    set miss_mid [harmonics::wrap [expr {[lindex [stage_shape $middle $wp_mid] 1] - $phase}]]
                    if {$miss_mid*$miss_low > 0} {
                        set low $middle
                        set miss_low $miss_mid
                    } else {
                        set high $middle
                    }
                }
                set wc_root [expr {sqrt($low*$high)}]
                lappend roots [list $wc_root [stage_pole_for $wc_root $ratio]]
            }
        }
        set previous [expr {$miss eq "" ? "" : [list $wc $miss]}]
    }
    if {[llength $roots] == 0} { error "no lossy integrator has these 10 and 30 MHz gains" }
    set best [lindex $roots 0]
    foreach root $roots {
        if {abs(log([lindex $root 0]/$guess)) < abs(log([lindex $best 0]/$guess))} { set best $root }
    }
    return $best
}

# The cubic term of the pair, referred to its gate: i = gm (v - k3 v^3).
# With the gate-to-output gain L = wu/(wp + jw), V3/V1^3 = -(k3/4) L30/L10^3,
# which is real for a memoryless cubic. Its sign says whether the pair
# compresses (k3 > 0) or expands.
proc params::cubic {v1 v3 wu wp} {
    variable w10
    lassign $v1 re1 im1
    lassign $v3 re3 im3
    set m1 [expr {hypot($re1, $im1)}]
    set p1 [expr {atan2($im1, $re1)}]
    set m10 [expr {$wu/hypot($wp, $w10)}]
    set p10 [expr {-atan($w10/$wp)}]
    set m30 [expr {$wu/hypot($wp, 3*$w10)}]
    set p30 [expr {-atan(3*$w10/$wp)}]
    set magnitude [expr {4*hypot($re3, $im3)/pow($m1, 3)*pow($m10, 3)/$m30}]
    set phase [harmonics::wrap [expr {3.14159265358979 + atan2($im3, $re3) - 3*$p1 + 3*$p10 - $p30}]]
    list [expr {cos($phase) >= 0 ? $magnitude : -$magnitude}] \
        [expr {min(abs($phase), 3.14159265358979 - abs($phase))}]
}

# figures: the stage run's; tone: phasors of its output record; amplitude:
# the input tone's differential peak; design_gm: the stage's design gm.
proc params::stage {figures tone amplitude tail_ratio design_gm} {
    variable w10
    dict with figures {}
    set pi 3.14159265358979
    set m10 [expr {hypot($h10_re, $h10_im)}]
    set m30 [expr {hypot($h30_re, $h30_im)}]
    set phase [harmonics::wrap [expr {atan2($h30_im, $h30_re) - 3*atan2($h10_im, $h10_re)}]]

    # Coupling corner from the short-circuit current. It reads low, because
    # the pair's own capacitance divides the gate, so it only picks among roots.
    set isc_ratio [expr {$i_short_10/$i_short_30}]
    if {$isc_ratio >= 1} { error "stage: short-circuit current does not rise from 10 to 30 MHz" }
    set x [expr {sqrt((1/($isc_ratio*$isc_ratio) - 1)/(9 - 1/($isc_ratio*$isc_ratio)))}]
    set wc_isc [expr {$w10*$x}]
    if {!($wc_isc > 0)} { error "stage: no coupling corner from the short-circuit current" }

    lassign [stage_fit [expr {$m30/$m10}] $phase $wc_isc] wc wp
    set hp10 [expr {1/hypot(1, $wc/$w10)}]
    set hp30 [expr {1/hypot(1, $wc/(3*$w10))}]
    set wu   [expr {$m10*hypot($wp, $w10)/$hp10}]
    set gm   [expr {$i_short_30/$hp30}]
    set cap  [expr {$gm/$wu}]
    set exponent [expr {log($i_short_30_high/$i_short_30)/log(1.3)}]
    lassign [cubic [lindex $tone 0] [lindex $tone 2] $wu $wp] k3 k3_phase

    check stage_gm [expr {$gm/$design_gm}] 0.5 2.0
    check coupling_corner_mhz [expr {$wc/2/$pi/1e6}] 1.0 10.0
    check stage_pole_mhz [expr {$wp/2/$pi/1e6}] 1.0 20.0
    check stage_gm_exponent $exponent 0.2 1.2
    check stage_k3_per_v2 [expr {abs($k3)}] 0.0 50.0
    check stage_k3_phase_deg [expr {$k3_phase*180/$pi}] 0.0 60.0

    dict create \
        wc         $wc \
        gm         [expr {$gm*pow($tail_ratio, $exponent)}] \
        c          $cap \
        g          [expr {$wp*$cap}] \
        k3         $k3 \
        k3_phase_deg [expr {$k3_phase*180/$pi}] \
        gm_exp     $exponent \
        pole_mhz   [expr {$wp/2/$pi/1e6}] \
        corner_mhz [expr {$wc/2/$pi/1e6}] \
        gain_10mhz $m10 \
        gain_30mhz $m30 \
        shape_deg  [expr {$phase*180/$pi}]
}

# ----------------------------------------------------------------------------
#  Stage 1
# ----------------------------------------------------------------------------
# +-I1 with linear edges of Ts into C1, its loss G1 and stage 2's coupling
# network, a series RL and CL. Harmonic n of the drive is
# 4 I1/(n pi) sinc(n w Ts/2) in sine phase. C1 and G1 come from the
# stage's own admittance, RL and CL from stage 2's input admittance, both
# at 10 MHz, and Ts from the size of the triangle's third harmonic. The
# phase of that harmonic and the fundamental are then checks.
proc params::sinc {x} {
    expr {$x == 0 ? 1.0 : sin($x)/$x}
}

proc params::edge_ratio {x} {
    expr {[sinc [expr {3*$x}]]/[sinc $x]}
}

proc params::slew_admittance {g1 c1 rl cl w} {
    set d [expr {1 + pow($w*$rl*$cl, 2)}]
    list [expr {$g1 + $w*$w*$rl*$cl*$cl/$d}] [expr {$w*$c1 + $w*$cl/$d}]
}

proc params::slew {figures own load tone} {
    variable w10
    dict with figures {}
    set pi 3.14159265358979
    set w30 [expr {3*$w10}]

    set g1 [dict get $own y10_re]
    set c1 [expr {[dict get $own y10_im]/$w10}]
    set c1_30 [expr {[dict get $own y30_im]/$w30}]
    set y_re [dict get $load y_in10_re]
    set y_im [dict get $load y_in10_im]
    set y2 [expr {$y_re*$y_re + $y_im*$y_im}]
    if {$y2 <= 0 || $y_im <= 0} { error "slew: stage 2 input admittance $y_re + j$y_im is not a coupling network" }
    set rl [expr {$y_re/$y2}]
    set cl [expr {$y2/($w10*$y_im)}]

    lassign [slew_admittance $g1 $c1 $rl $cl $w10] re1 im1
    lassign [slew_admittance $g1 $c1 $rl $cl $w30] re3 im3
    set z_ratio [expr {hypot($re3, $im3)/hypot($re1, $im1)}]

    lassign [harmonics::third $tone] ratio phase
    lassign [lindex $tone 0] v1_re v1_im
    set v1 [expr {hypot($v1_re, $v1_im)}]
    set edge [expr {3*$ratio*$z_ratio}]
    if {$edge > 1} { error "slew: triangle third harmonic larger than a sharp triangle's" }
    set x  [solve params::edge_ratio $edge 1e-6 [expr {$pi/3 - 1e-6}]]
    set ts [expr {2*$x/$w10}]

    # Checks: phase of the third harmonic and the fundamental
    set model_phase [harmonics::wrap [expr {$pi - atan2($im3, $re3) + 3*atan2($im1, $re1)}]]
    set phase_miss [expr {abs([harmonics::wrap [expr {$model_phase - $phase}]])*180/$pi}]
    set v1_model [expr {4*$slew_current/$pi*[sinc $x]/hypot($re1, $im1)}]

    check slew_current_ua [expr {$slew_current*1e6}] 10 60
    check slew_c1_pf [expr {$c1*1e12}] 4 10
    check slew_c1_30mhz_ratio [expr {$c1_30/$c1}] 0.95 1.05
    check slew_c1_slope_ratio [expr {$c1*$slew_slope/$slew_current}] 0.8 1.25
    check slew_leak_kohm [expr {1e-3/$g1}] 30 250
    check slew_load_kohm [expr {$rl/1e3}] 25 70
    check slew_load_pf [expr {$cl*1e12}] 0.3 1.5
    check slew_edge_ns [expr {$ts*1e9}] 0 15
    check slew_phase_miss_deg $phase_miss 0 10
    check slew_fundamental_ratio [expr {$v1_model/$v1}] 0.9 1.1

    dict create current $slew_current c $c1 r [expr {1/$g1}] load_r $rl load_c $cl edge $ts \
        hd3_dbc [expr {20*log10($ratio)}] hd3_phase_deg [expr {$phase*180/$pi}] \
        phase_miss_deg $phase_miss fundamental_ratio [expr {$v1_model/$v1}]
}

# ----------------------------------------------------------------------------
#  Detector
# ----------------------------------------------------------------------------
# error = c2 A^2 - e0 by least squares through the zero-tone point. The
# model squares the tone, so its law is 2 c2 against the mean square.
proc params::detector {figures} {
    dict with figures {}
    set e0 [expr {-$detector_error_0}]
    if {$e0 <= 0} { error "detector: error at zero tone is $detector_error_0, not below vref" }
    set sum_xy 0.0
    set sum_xx 0.0
    foreach amplitude {0.06 0.1 0.14} value [list $detector_error_60 $detector_error_100 $detector_error_140] {
        set x [expr {$amplitude*$amplitude}]
        set sum_xy [expr {$sum_xy + $x*($value + $e0)}]
        set sum_xx [expr {$sum_xx + $x*$x}]
    }
    set c2 [expr {$sum_xy/$sum_xx}]
    if {$c2 <= 0} { error "detector: law $c2 does not rise with the tone" }
    dict create law [expr {2*$c2}] ref $e0 full_scale $e0 tau $detector_tau \
        lock_mvpp [expr {2000*sqrt($e0/$c2)}]
}

# ----------------------------------------------------------------------------
#  Loop
# ----------------------------------------------------------------------------
# The run applies 2 mV at the integrator input. An error far from that, or
# a rate of the wrong sign, means the op-amp was not in regulation and the
# rate is not the integrator's.
proc params::loop {figures} {
    dict with figures {}
    if {abs($loop_error) < 0.5e-3 || abs($loop_error) > 4e-3} {
        error "loop: integrator input error $loop_error V, not near the 2 mV applied"
    }
    if {$loop_k <= 0} { error "loop: integrator rate $loop_k has the wrong sign" }
    if {$loop_gain <= 0} { error "loop: trim gain $loop_gain has the wrong sign" }
    return $figures
}

# ----------------------------------------------------------------------------
#  Missing-edge detector and lock window
# ----------------------------------------------------------------------------
# Time-outs from the last clock edge, clock stopped low and high. The ramps
# are 3.4 MOhm into 0.1 pF, so a time-out far outside one to ten periods is
# not this block.
proc params::clk_watch {figures} {
    dict with figures {}
    check timeout_low_ns  $timeout_low_ns  100 1000
    check timeout_high_ns $timeout_high_ns 100 1000
    dict create low [expr {$timeout_low_ns*1e-9}] high [expr {$timeout_high_ns*1e-9}]
}

# Thresholds of vsig against vref. Each must lie inside the detector's own
# full scale, or the window could never open or never close.
proc params::lock_window {figures full_scale} {
    dict with figures {}
    set scale_mv [expr {$full_scale*1e3}]
    check window_low_mv  [expr {$window_low_v*1e3}]  [expr {-$scale_mv}] -0.3
    check window_high_mv [expr {$window_high_v*1e3}] 0.3 $scale_mv
    dict create low $window_low_v high $window_high_v
}

# ----------------------------------------------------------------------------
#  Parameter file
# ----------------------------------------------------------------------------
proc params::write_svh {path corner vdd values} {
    set handle [open $path w]
    puts $handle "// liftone_params.svh, written by model/params.tcl for corner $corner"
    foreach {name value} $values {
        puts $handle [format "`define %-26s %.9g" LIFTONE_$name $value]
    }
    close $handle
}
