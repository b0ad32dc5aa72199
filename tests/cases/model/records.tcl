#!/usr/bin/env tclsh
# ============================================================================
#  records.tcl      synthetic wrdata records for the model tests
# ============================================================================
# Writes the records beside this file. Each is time and value in two
# columns on a 1 ns grid, as ngspice's wrdata writes them.

set here [file dirname [info script]]
set pi 3.14159265358979

proc write_record {name samples expression {skip {}}} {
    global here pi
    set handle [open [file join $here $name] w]
    for {set index 0} {$index < $samples} {incr index} {
        if {$index in $skip} { continue }
        set t [expr {$index*1e-9}]
        set w [expr {2*$pi*10e6}]
        puts $handle [format " %.8e %.10e " $t [expr $expression]]
    }
    close $handle
}

# 100 mV peak at 0.3 rad with a third harmonic of 2 mV at -1.1 rad, two
# periods: HD3 -33.98 dBc, third-harmonic phase -1.1 - 0.9 = -2.0 rad
write_record harmonic.txt 201 {0.1*cos($w*$t + 0.3) + 0.002*cos(3*$w*$t - 1.1)}

# Ten periods each. Settled, rising 0.5 % a period, falling 0.5 % a
# period, and rising 0.1 % a period, all with the envelope stepped once a
# period so that the slope is exact.
set envelope {(1 + $rate*floor($t/100e-9))}
foreach {name rate} {settled.txt 0 rising.txt 0.005 falling.txt -0.005 creeping.txt 0.001} {
    write_record $name 1001 [string map [list \$rate $rate] "0.1*$envelope*sin(\$w*\$t)"]
}

# A record with a sample missing, and one cut short
write_record gap.txt 1001 {0.1*sin($w*$t)} {417}
write_record short.txt 640 {0.1*sin($w*$t)}
