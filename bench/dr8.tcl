#!/usr/bin/env tclsh
# ============================================================================
#  dr8.tcl      stopped-clock and open-bias chain runs into one document
# ============================================================================
#  tclsh bench/dr8.tcl LOG_DIR COMMAND COMMIT NETLIST OUT.rst CORNER...
#  LOG_DIR holds clock_stop_CORNER.log and no_bias_CORNER.log, the output
#  of one signoff sim of each variant at that corner.

source [file join [file dirname [info script]] rst.tcl]

# ----------------------------------------------------------------------------
#  Limits of the variants
# ----------------------------------------------------------------------------
# tone_valid must fall within 1 us of the last edge (the time-out is at most
# five periods, then the clear), stay under 0.1 V while the clock is stopped
# or the bias is open, and rise again with the amplitude within 5 % of final.
set limit(valid_fall_us)   1.0
set limit(stopped_valid_v) 0.1
set limit(again_error_pct) 5.0
set limit(nobias_valid_v)  0.1

set variants {
    clock_stop chain_clock_stop {valid_fall_us stopped_valid_v again_us again_error_pct}
    no_bias    chain_no_bias    {nobias_valid_v nobias_lock_ok_v}
}

# ----------------------------------------------------------------------------
#  One variant's log
# ----------------------------------------------------------------------------
# Returns a dict of figures, or the key void with signoff's reason when a
# measure found nothing, which is a result of the design and is recorded.
proc read_variant {log_file bench corner} {
    if {![file readable $log_file]} {
        error "no log $log_file"
    }
    set handle [open $log_file]
    set text [read $handle]
    close $handle

    set figures [dict create]
    set seen    0
    set closed  0
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {[regexp {^SIGNOFF (ERROR|FAIL)} $line]} {
            error "$log_file: $line"
        }
        if {[string match "Not a sign-off.*" $line]} {
            set closed 1
            continue
        }
        if {![regexp "^$bench $corner: (.*)\$" $line -> values]} { continue }
        set seen 1
        if {[regexp {^the measure (.+) found nothing} $values -> which]} {
            dict set figures void "no value from $which"
            continue
        }
        foreach pair [split $values ,] {
            set pair [string trim $pair]
            if {![regexp {^([a-z_0-9]+)=(.*)$} $pair -> name value]} {
                error "$log_file: unreadable figure '$pair'"
            }
            if {[regexp {^(\S+)\.\.(\S+)$} $value -> low high]} {
                set value [list $low $high]
            }
            foreach number $value {
                if {![string is double -strict $number] || [string match -nocase *nan* $number]} {
                    error "$log_file: $name printed as '$value'"
                }
            }
            dict set figures $name $value
        }
    }
    if {!$closed} {
        error "$log_file: the run did not finish"
    }
    if {!$seen} {
        error "$log_file: no line from $bench at $corner"
    }
    return $figures
}

# Worst of a figure that may be printed as a range
proc greatest {value} {
    tcl::mathfunc::max {*}$value
}

# ----------------------------------------------------------------------------
#  Judgement of one corner
# ----------------------------------------------------------------------------
proc judge {variant figures} {
    global limit
    if {[dict exists $figures void]} {
        return [list 0 [dict get $figures void]]
    }
    set notes {}
    if {$variant eq "clock_stop"} {
        foreach name {valid_fall_us stopped_valid_v again_us again_error_pct} {
            if {![dict exists $figures $name]} { lappend notes "no $name" }
        }
        if {[llength $notes] > 0} { return [list 0 [join $notes "; "]] }
        foreach name {valid_fall_us stopped_valid_v again_error_pct} {
            if {[greatest [dict get $figures $name]] > $limit($name)} {
                lappend notes "$name above $limit($name)"
            }
        }
    } else {
        if {![dict exists $figures nobias_valid_v]} { return [list 0 "no nobias_valid_v"] }
        if {[greatest [dict get $figures nobias_valid_v]] > $limit(nobias_valid_v)} {
            lappend notes "tone_valid rises"
        }
    }
    list [expr {[llength $notes] == 0}] [join $notes "; "]
}

proc cell {figures name} {
    if {[dict exists $figures $name]} { return [join [dict get $figures $name] " to "] }
    return "none"
}

# ----------------------------------------------------------------------------
#  Document
# ----------------------------------------------------------------------------
proc main {log_dir command commit netlist out_file corners} {
    global variants limit

    set results {}
    set missed  0
    set worst(again_error_pct) {}
    set worst(valid_fall_us)   {}
    set worst(nobias_valid_v)  {}
    foreach corner $corners {
        foreach {variant bench names} $variants {
            set figures [read_variant [file join $log_dir ${variant}_$corner.log] $bench $corner]
            lassign [judge $variant $figures] ok note
            if {!$ok} { incr missed }
            lappend results [list $corner $variant $figures $ok $note]
            foreach name [array names worst] {
                if {[dict exists $figures $name]} {
                    set value [greatest [dict get $figures $name]]
                    if {$worst($name) eq "" || $value > $worst($name)} { set worst($name) $value }
                }
            }
        }
    }

    set lines {}
    lappend lines ".. Generated by bench/dr8.tcl from the output of `$command` on commit $commit; do not edit."
    lappend lines ""
    set title "liftone tone_valid over a lost clock or bias"
    set rule  [string repeat = [string length $title]]
    lappend lines $rule $title $rule
    lappend lines ""
    lappend lines "tone_valid is cleared by clk_watch when the input clock stops, and it\
        waits for lock_ok from lock_window, which reads vsig against vref and stays\
        low without bias. Two variants of the chain bench test both paths. In the\
        first, sq_in is held low from 4.9 to 7.9 us, after tone_valid has risen,\
        and then runs again. tone_valid must fall within $limit(valid_fall_us) us,\
        stay under $limit(stopped_valid_v) V while the clock is stopped, and rise\
        again with the amplitude within\
        $limit(again_error_pct) % of final. In the second, ibias is open from the\
        start and tone_valid must stay under $limit(nobias_valid_v) V. The runs\
        simulate the $netlist netlist."
    lappend lines ""

    lappend lines "1. Results" "==========" ""
    lappend lines "The table gives each run's figures and its result against these limits."
    lappend lines ""
    set body {}
    foreach result $results {
        lassign $result corner variant figures ok note
        if {$variant eq "clock_stop"} {
            set shown "fall [cell $figures valid_fall_us] us, level [cell $figures stopped_valid_v] V,\
                again [cell $figures again_us] us at [cell $figures again_error_pct] %"
        } else {
            set shown "tone_valid [cell $figures nobias_valid_v] V, lock_ok [cell $figures nobias_lock_ok_v] V"
        }
        set verdict [expr {$ok ? "met" : "missed ($note)"}]
        lappend body [list $corner $variant $shown $verdict]
    }
    set lines [table $lines {Corner Variant Figures Result} $body]

    lappend lines "2. Worst case" "=============" ""
    lappend lines "The worst of each figure over the corners run is listed below."
    lappend lines ""
    set body {}
    foreach name {valid_fall_us again_error_pct nobias_valid_v} {
        set value [expr {$worst($name) eq "" ? "none" : $worst($name)}]
        lappend body [list $name $value $limit($name)]
    }
    set lines [table $lines {Figure Worst Limit} $body]

    set handle [open $out_file w]
    puts $handle [join $lines \n]
    close $handle
    puts "dr8_runs = [llength $results]"
    puts "dr8_missed = $missed"
    foreach name {valid_fall_us again_error_pct nobias_valid_v} {
        if {$worst($name) ne ""} { puts "dr8_worst_$name = $worst($name)" }
    }
}

if {[llength $argv] < 6} {
    puts stderr "usage: tclsh bench/dr8.tcl LOG_DIR COMMAND COMMIT NETLIST OUT.rst CORNER..."
    exit 2
}
if {[catch {main {*}[lrange $argv 0 4] [lrange $argv 5 end]} message]} {
    puts stderr "dr8: $message"
    exit 1
}
