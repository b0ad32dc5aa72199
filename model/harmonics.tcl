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
#  DFT over whole periods
# ----------------------------------------------------------------------------
# Returns the peak amplitude of harmonics 1 to count. The record must hold
# a whole number of periods, or leakage would pass for distortion.
proc harmonics::spectrum {samples step_ns period_ns count} {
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
    set amplitudes {}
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
        lappend amplitudes [expr {2*hypot($re, $im)/$total}]
    }
    return $amplitudes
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
