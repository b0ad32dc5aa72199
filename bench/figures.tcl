# ============================================================================
#  figures.tcl      figures printed by one bench run
# ============================================================================

# Every "name = number" line of an ngspice log, as a dict of lists. A log
# without the note that ngspice prints after its control section is refused,
# because a run that died part way still leaves the figures it reached.
proc read_figures {log_file} {
    if {![file readable $log_file]} {
        error "no run log $log_file"
    }
    set handle [open $log_file]
    set text [read $handle]
    close $handle

    set figures [dict create]
    set ended 0
    foreach line [split $text \n] {
        if {[regexp {^([a-z][a-z0-9_]*) = (\S+)$} $line -> name value]} {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
                error "$log_file: $name printed as '$value'"
            }
            dict lappend figures $name $value
        }
        if {[string match "Note: Simulation executed from .control section*" $line]} {
            set ended 1
        }
    }
    if {!$ended} {
        error "$log_file: the run did not finish"
    }
    return $figures
}

# One figure that must appear exactly once in a run
proc one_figure {figures name log_file} {
    if {![dict exists $figures $name]} {
        error "$log_file: no $name"
    }
    set values [dict get $figures $name]
    if {[llength $values] != 1} {
        error "$log_file: $name printed [llength $values] times"
    }
    return [lindex $values 0]
}
