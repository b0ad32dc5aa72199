# ============================================================================
#  harmonics.tcl      harmonics of a coherently sampled model dump
# ============================================================================

namespace eval harmonics {}

# ----------------------------------------------------------------------------
#  Dump file
# ----------------------------------------------------------------------------
# A header line "# step_ns S from_ns T", one sample a line, and "# end". A
# dump without its end line was cut short and is refused.
proc harmonics::read_dump {path} {
    if {![file exists $path]} { error "no dump $path" }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {![regexp {^# step_ns (\S+) from_ns (\S+)$} [lindex $lines 0] -> step from]} {
        error "$path: no header line"
    }
    if {[lindex $lines end] ne "# end"} { error "$path: dump ends early" }
    set samples {}
    foreach line [lrange $lines 1 end-1] {
        if {![string is double -strict $line] || [regexp -nocase {nan|inf} $line]} {
            error "$path: sample '$line' is not a number"
        }
        lappend samples [expr {double($line)}]
    }
    list $step $samples
}

# ----------------------------------------------------------------------------
#  ngspice wrdata file
# ----------------------------------------------------------------------------
# Two columns, time and value, on the uniform grid of linearize. Returns
# the step in ns and the samples from from_ns on. A record that stops short
# of to_ns, a gap in the grid or a line that is not two numbers is refused.
proc harmonics::read_columns {path from_ns to_ns} {
    if {![file exists $path]} { error "no record $path" }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set times {}
    set values {}
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} { error "$path: line '$line' is not a time and a value" }
        lassign $fields time value
        if {![string is double -strict $time] || ![string is double -strict $value]
                || [regexp -nocase {nan|inf} $line]} {
            error "$path: line '$line' is not a time and a value"
        }
        lappend times [expr {$time*1e9}]
        lappend values $value
    }
    if {[llength $times] < 3} { error "$path: record too short" }
    set step [expr {[lindex $times 1] - [lindex $times 0]}]
    if {$step <= 0} { error "$path: time does not rise" }
    set last [lindex $times end]
    if {$last < $to_ns - 0.5*$step} { error "$path: record ends at $last ns, short of $to_ns ns" }
    set samples {}
    set previous ""
    foreach time $times value $values {
        if {$previous ne "" && abs($time - $previous - $step) > 1e-3*$step} {
            error "$path: grid breaks at $time ns"
        }
        set previous $time
        if {$time >= $from_ns - 0.5*$step && $time < $to_ns - 0.5*$step} { lappend samples $value }
    }
    list $step $samples
}

# ----------------------------------------------------------------------------
#  DFT over whole periods
# ----------------------------------------------------------------------------
# Complex amplitude {re im} of harmonics 1 to count, peak volts, so that
# the record is the sum of |X| cos(n w t + arg X) with t from its first
# sample. The record must hold a whole number of periods, or leakage would
# pass for distortion.
proc harmonics::phasors {samples step_ns period_ns count} {
    set per_period [expr {$period_ns/$step_ns}]
    if {abs($per_period - round($per_period)) > 1e-6} {
        error "the step does not divide the period"
    }
    set per_period [expr {round($per_period)}]
    set total [llength $samples]
    if {$total < $per_period || $total % $per_period != 0} {
        error "$total samples is not a whole number of $per_period-sample periods"
    }
    set periods [expr {$total/$per_period}]
    set pi 3.14159265358979
    set result {}
    for {set harmonic 1} {$harmonic <= $count} {incr harmonic} {
        set bin [expr {$harmonic*$periods}]
        set re 0.0
        set im 0.0
        set index 0
        foreach value $samples {
            set phase [expr {2*$pi*$bin*$index/$total}]
            set re [expr {$re + $value*cos($phase)}]
            set im [expr {$im - $value*sin($phase)}]
            incr index
        }
        lappend result [list [expr {2*$re/$total}] [expr {2*$im/$total}]]
    }
    return $result
}

# Peak amplitude of harmonics 1 to count
proc harmonics::spectrum {samples step_ns period_ns count} {
    set amplitudes {}
    foreach phasor [phasors $samples $step_ns $period_ns $count] {
        lappend amplitudes [expr {hypot([lindex $phasor 0], [lindex $phasor 1])}]
    }
    return $amplitudes
}

# Third harmonic against the fundamental: magnitude ratio and the phase of
# X3 less three times that of X1, in (-pi, pi]. The phase does not move with
# a shift of the record in time. It is 0 for a triangle and pi for a
# compressed sine.
proc harmonics::third {phasors} {
    lassign [lindex $phasors 0] re1 im1
    lassign [lindex $phasors 2] re3 im3
    set first [expr {hypot($re1, $im1)}]
    if {$first <= 0} { error "no fundamental" }
    set phase [expr {atan2($im3, $re3) - 3*atan2($im1, $re1)}]
    list [expr {hypot($re3, $im3)/$first}] [wrap $phase]
}

proc harmonics::wrap {phase} {
    set pi 3.14159265358979
    set phase [expr {fmod($phase, 2*$pi)}]
    if {$phase <= -$pi} { set phase [expr {$phase + 2*$pi}] }
    if {$phase > $pi}   { set phase [expr {$phase - 2*$pi}] }
    return $phase
}

# ----------------------------------------------------------------------------
#  Envelope drift
# ----------------------------------------------------------------------------
# Peak-to-peak fundamental of each period, and the least-squares slope of
# those figures in percent of their mean a period.
proc harmonics::period_amplitudes {samples step_ns period_ns} {
    set per_period [expr {round($period_ns/$step_ns)}]
    set total [llength $samples]
    if {$total < 2*$per_period || $total % $per_period != 0} {
        error "$total samples is not two or more whole $per_period-sample periods"
    }
    set amplitudes {}
    for {set first 0} {$first < $total} {incr first $per_period} {
        set one [lrange $samples $first [expr {$first + $per_period - 1}]]
        lappend amplitudes [expr {2*[lindex [spectrum $one $step_ns $period_ns 1] 0]}]
    }
    return $amplitudes
}

proc harmonics::drift {amplitudes} {
    set count [llength $amplitudes]
    if {$count < 2} { error "drift needs two or more periods" }
    set mean_x [expr {($count - 1)/2.0}]
    set mean_y 0.0
    foreach value $amplitudes { set mean_y [expr {$mean_y + $value/$count}] }
    if {$mean_y <= 0} { error "no tone in the periods read" }
    set sum_xy 0.0
    set sum_xx 0.0
    set index 0
    foreach value $amplitudes {
        set sum_xy [expr {$sum_xy + ($index - $mean_x)*($value - $mean_y)}]
        set sum_xx [expr {$sum_xx + ($index - $mean_x)*($index - $mean_x)}]
        incr index
    }
    expr {100*$sum_xy/$sum_xx/$mean_y}
}

# ----------------------------------------------------------------------------
#  Settled record
# ----------------------------------------------------------------------------
# Amplitude, HD3 and drift of the periods read
proc harmonics::record {samples step_ns period_ns} {
    set drift [drift [period_amplitudes $samples $step_ns $period_ns]]
    set figures [figures [spectrum $samples $step_ns $period_ns 3]]
    dict set figures drift_pct $drift
    return $figures
}

# A record whose amplitude moves by limit_pct a period or more has not
# settled, and its harmonics are refused.
proc harmonics::check_settled {figures limit_pct} {
    set drift [dict get $figures drift_pct]
    if {abs($drift) >= $limit_pct} {
        error "record not settled: amplitude moves [format %.3f $drift] % a period, limit $limit_pct %"
    }
    return $figures
}

# HD2 to HD(count) in dBc, SFDR and THD from the amplitudes
proc harmonics::figures {amplitudes} {
    set fundamental [lindex $amplitudes 0]
    if {$fundamental <= 0} { error "no fundamental" }
    set result [dict create amplitude_vpp [expr {2*$fundamental}]]
    set power 0.0
    set largest 0.0
    set harmonic 2
    foreach value [lrange $amplitudes 1 end] {
        set ratio [expr {max($value, 1e-12)/$fundamental}]
        dict set result hd${harmonic}_dbc [expr {20*log10($ratio)}]
        set power [expr {$power + $ratio*$ratio}]
        set largest [expr {max($largest, $ratio)}]
        incr harmonic
    }
    dict set result thd_dbc  [expr {10*log10(max($power, 1e-24))}]
    dict set result sfdr_db  [expr {-20*log10(max($largest, 1e-12))}]
    return $result
}

# ----------------------------------------------------------------------------
#  Worst of several corners
# ----------------------------------------------------------------------------
# The largest error over corner/value pairs, with the corner that gave it.
proc harmonics::worst {pairs} {
    if {[llength $pairs] == 0 || [llength $pairs] % 2} { error "no corner figures" }
    set worst_corner ""
    set worst_value ""
    foreach {corner value} $pairs {
        if {![string is double -strict $value]} { error "$corner: '$value' is not a number" }
        if {$worst_value eq "" || $value > $worst_value} {
            set worst_corner $corner
            set worst_value $value
        }
    }
    list $worst_corner $worst_value
}
