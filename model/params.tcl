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

proc params::highpass_ratio {corner} {
    set x2  [expr {2e6/$corner}]
    set x30 [expr {30e6/$corner}]
    expr {($x2/sqrt(1 + $x2*$x2))/($x30/sqrt(1 + $x30*$x30))}
}

# ----------------------------------------------------------------------------
#  Linear stage
# ----------------------------------------------------------------------------
# The short-circuit current carries gm times the coupling high-pass, whose
# corner comes from its 2 MHz to 30 MHz ratio. The loaded gain at 10 MHz,
# divided by that high-pass, is gm/(G + jwC).
proc params::stage {figures amplitude tail_ratio} {
    dict with figures {}
    set pi 3.14159265358979
    set corner [solve params::highpass_ratio [expr {$i_short_2/$i_short_30}] 1e4 1e9]
    set x30    [expr {30e6/$corner}]
    set gm     [expr {$i_short_30*sqrt(1 + $x30*$x30)/$x30}]

    # 10 MHz high-pass jx/(1 + jx) = (x^2 + jx)/(1 + x^2)
    set x      [expr {10e6/$corner}]
    set hp_re  [expr {$x*$x/(1 + $x*$x)}]
    set hp_im  [expr {$x/(1 + $x*$x)}]
    set hp_mag [expr {hypot($hp_re, $hp_im)}]

    # 1/core = HP/H
    set h2     [expr {$h10_re*$h10_re + $h10_im*$h10_im}]
    set inv_re [expr {($hp_re*$h10_re + $hp_im*$h10_im)/$h2}]
    set inv_im [expr {($hp_im*$h10_re - $hp_re*$h10_im)/$h2}]
    set omega  [expr {2*$pi*10e6}]
    set cap    [expr {$gm*$inv_im/$omega}]
    set loss   [expr {$gm*$inv_re}]
    if {$cap <= 0 || $loss <= 0} { error "stage: no lossy integrator fits (C $cap, G $loss)" }
    set exponent [expr {log($i_short_30_high/$i_short_30)/log(1.3)}]

    # Cubic term from the output HD3, referred back through the load
    set gate   [expr {$amplitude*$hp_mag}]
    set z_ratio [expr {hypot($loss, 3*$omega*$cap)/hypot($loss, $omega*$cap)}]
    set k3     [expr {4*$hd3_out*$z_ratio/($gate*$gate)}]

    dict create \
        wc       [expr {2*$pi*$corner}] \
        gm       [expr {$gm*pow($tail_ratio, $exponent)}] \
        c        $cap \
        g        $loss \
        k3       $k3 \
        gm_exp   $exponent \
        pole_mhz [expr {$loss/$cap/(2*$pi)/1e6}] \
        corner_mhz [expr {$corner/1e6}] \
        gain_10mhz [expr {sqrt($h2)}]
}

# ----------------------------------------------------------------------------
#  Stage 1
# ----------------------------------------------------------------------------
# A ramp of +-I into C1 with leak R1 gives a peak-to-peak of
# 2 I R1 tanh(T/(4 R1 C1)) over a period T.
proc params::triangle_pp {current cap period r} {
    expr {2*$current*$r*tanh($period/(4*$r*$cap))}
}

proc params::slew {figures} {
    dict with figures {}
    set cap [expr {$slew_current/$slew_slope}]
    set lossless [expr {$slew_current*100e-9/(2*$cap)}]
    if {$triangle_pp >= $lossless} {
        set r 1e12
    } else {
        set r [solve [list params::triangle_pp $slew_current $cap 100e-9] $triangle_pp 1e3 1e12]
    }
    dict create current $slew_current c $cap r $r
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
