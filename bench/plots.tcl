#!/usr/bin/env tclsh
# ============================================================================
#  plots.tcl      datasheet plots from sign-off and model runs
# ============================================================================
#  tclsh bench/plots.tcl SIGNOFF_DIR SPECTRUM_FILE OUT_DIR
#
#  SIGNOFF_DIR is the folder of a sign-off run of signoff/liftone.toml
#  (build/signoff/liftone), SPECTRUM_FILE the harmonic table that
#  `make spectrum` writes, OUT_DIR the folder for the PNG files.

set corners {tt ss_cold ff_hot}

# ----------------------------------------------------------------------------
#  Readers
# ----------------------------------------------------------------------------
proc read_text {path} {
    if {![file readable $path]} {
        error "no file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# A plain decimal number; Tcl's own test also takes nan and inf
proc is_number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# Envelope lines of a chain run log, one cycle a line from cycle 0. A run
# that did not finish, or a gap in the cycles, is refused.
proc read_envelope {log_file} {
    set text [read_text $log_file]
    if {![string match "*Note: Simulation executed from .control section*" $text]} {
        error "$log_file: the run did not finish"
    }
    set points {}
    foreach line [split $text \n] {
        if {![string match "envelope *" $line]} continue
        if {![regexp {^envelope (\d+) (\S+)$} $line -> cycle value] || ![is_number $value]} {
            error "$log_file: unreadable line '$line'"
        }
        if {$cycle != [llength $points]} {
            error "$log_file: envelope cycle $cycle out of order"
        }
        lappend points $value
    }
    if {[llength $points] < 10} {
        error "$log_file: [llength $points] envelope cycles, too few for a plot"
    }
    return $points
}

# Amplitude of every corner and mismatch sample from spec/values.csv
proc read_amplitudes {csv_file} {
    set text [read_text $csv_file]
    set lines [split [string trim $text] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$csv_file: unexpected header '[lindex $lines 0]'"
    }
    set corners [dict create]
    set samples {}
    foreach line [lrange $lines 1 end] {
        lassign [split $line ,] row where value
        if {$row ni {amplitude amplitude_mismatch}} continue
        if {![is_number $value]} {
            error "$csv_file: $row at $where printed as '$value'"
        }
        if {$row eq "amplitude"} {
            dict set corners $where $value
        } elseif {[regexp {sample (\d+)} $where -> sample]} {
            lappend samples [list $sample $value]
        }
    }
    return [list $corners [lsort -integer -index 0 $samples]]
}

# Harmonic table of the model from make spectrum: "harmonic frequency_mhz
# level_dbc" lines, the fundamental first, then 2 to 9
proc read_spectrum {path} {
    set harmonics {}
    foreach line [split [read_text $path] \n] {
        if {[regexp {^\s*(#|$)} $line]} continue
        if {![regexp {^\s*(\d+)\s+(\S+)\s+(\S+)\s*$} $line -> order frequency level]
                || ![is_number $frequency] || ![is_number $level]} {
            error "$path: unreadable line '$line'"
        }
        if {$order != [llength $harmonics] + 1} {
            error "$path: harmonic $order out of order"
        }
        lappend harmonics [list $order $level]
    }
    if {[llength $harmonics] < 9} {
        error "$path: [llength $harmonics] harmonics, expected 1 to 9"
    }
    return [lrange $harmonics 1 end]
}

# ----------------------------------------------------------------------------
#  gnuplot
# ----------------------------------------------------------------------------
proc plot {script} {
    if {[catch {exec gnuplot << $script} message]} {
        error "gnuplot: $message"
    }
}

set common {
    set terminal pngcairo size 640,400 font "DejaVu Sans,10" noenhanced
    set grid lc rgb "#d0d0d0"
    set key top right
}

# ----------------------------------------------------------------------------
#  Plots
# ----------------------------------------------------------------------------
if {$argc != 3} {
    puts stderr "usage: tclsh bench/plots.tcl SIGNOFF_DIR SPECTRUM_FILE OUT_DIR"
    exit 2
}
lassign $argv signoff_dir spectrum_file out_dir
file mkdir $out_dir
set data_dir [file join $out_dir data]
file mkdir $data_dir

if {[catch {
    # Every input is read before the first plot, so a broken one leaves none.
    set envelopes [dict create]
    foreach corner $corners {
        dict set envelopes $corner [read_envelope [file join $signoff_dir spec chain $corner run.log]]
    }
    lassign [read_amplitudes [file join $signoff_dir spec values.csv]] corner_values samples
    if {[llength $samples] == 0 || [dict size $corner_values] != [llength $corners]} {
        error "values.csv holds [dict size $corner_values] corners and [llength $samples] samples"
    }
    set harmonics [read_spectrum $spectrum_file]

    # Wake-up envelope at the three corners
    set series {}
    foreach corner $corners {
        set points [dict get $envelopes $corner]
        set data [file join $data_dir envelope_$corner.txt]
        set handle [open $data w]
        set cycle 0
        foreach value $points {
            puts $handle "[format %.2f [expr {($cycle + 0.5)*0.1}]] $value"
            incr cycle
        }
        close $handle
        lappend series "'$data' using 1:2 with lines lw 2 title '$corner'"
    }
    plot "$common
        set output '[file join $out_dir wakeup.png]'
        set xlabel 'time (us)'
        set ylabel 'amplitude, one input cycle (mVpp)'
        set yrange \[0:260\]
        set arrow from 0.2,0 to 0.2,260 nohead dt 2
        set label 'en' at 0.25,245
        plot [join $series {, }]"

    # Amplitude over the corners and the mismatch samples
    set data [file join $data_dir amplitude.txt]
    set handle [open $data w]
    set position 0
    foreach corner $corners {
        puts $handle "$position [dict get $corner_values $corner] $corner"
        incr position
    }
    puts $handle "\n"
    foreach pair $samples {
        lassign $pair sample value
        puts $handle "[expr {3 + 2.0*($sample - 1)/[llength $samples]}] $value sample"
    }
    close $handle
    plot "$common
        set output '[file join $out_dir amplitude.png]'
        set ylabel 'differential amplitude (mVpp)'
        set yrange \[160:240\]
        set xrange \[-0.5:5.5\]
        set xtics ('tt' 0, 'ss_cold' 1, 'ff_hot' 2, 'mismatch samples, tt' 4)
        set arrow from -0.5,170 to 5.5,170 nohead dt 2 lc rgb 'red'
        set arrow from -0.5,230 to 5.5,230 nohead dt 2 lc rgb 'red'
        plot '$data' index 0 using 1:2 with points pt 7 ps 1.5 title 'corners', \
             '$data' index 1 using 1:2 with points pt 6 title 'mismatch'"

    # Model output spectrum
    set data [file join $data_dir spectrum.txt]
    set handle [open $data w]
    foreach pair $harmonics {
        puts $handle [join $pair " "]
    }
    close $handle
    plot "$common
        set output '[file join $out_dir spectrum.png]'
        set xlabel 'harmonic of 10 MHz'
        set ylabel 'model level (dBc)'
        set yrange \[-200:0\]
        set xrange \[0.5:9.5\]
        set xtics 1
        plot '< echo 1 0' using 1:(-200):(0):(\$2+200) with vectors nohead lw 10 lc rgb '#204080' title 'fundamental', \
             '$data' using 1:(-200):(0):(\$2+200) with vectors nohead lw 10 lc rgb '#a04020' title 'harmonics'"
} message]} {
    puts stderr "plots: $message"
    exit 1
}
puts "plots: wakeup.png amplitude.png spectrum.png in $out_dir"
