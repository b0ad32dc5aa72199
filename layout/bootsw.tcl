# ============================================================================
#  bootsw.tcl      layout of the bootstrapped switch
# ============================================================================

source [file join [file dirname [info script]] draw.tcl]

# ----------------------------------------------------------------------------
#  Bootstrapped switch
# ----------------------------------------------------------------------------
# nfets below the channel, pfets above it in two wells (vdd and the boosted
# node), the boost capacitor on top. The six ports leave the channel on
# metal2 at the right and end on the cell's upper edge, where the parent
# picks them up. Returns the ports as net and x pairs, and the upper edge.
proc bootsw {} {
    global top_cell
    set saved $top_cell
    set top_cell bootsw
    load bootsw -silent

    # Sizes
    set l_short     0.15
    set l_discharge 1
    set w_main      1
    set w_small     0.5
    set l_pfet      0.5
    set w_pass      1
    set cap_boost   10

    # Channel
    set_tracks 1.0 0.9 {b vss control clamp preb a vdd pre gate boost bottom}

    # nfet row
    # The main switch stands at the right end, with pin b on the lowest
    # track, so that b's wiring stays away from the gate. Pin b may sit far
    # from its final level while the switch is off, and any coupling carries
    # that step onto the boosted gate when the switch closes.
    set x 0.8
    foreach {w l gate nets} [list \
            $w_small $l_short     vdd     {clamp gate} \
            $w_small $l_short     gate    {control bottom} \
            $w_small $l_short     gate    {a bottom} \
            $w_small $l_short     pre     {control bottom} \
            $w_small $l_discharge preb    {vss bottom} \
            $w_small $l_short     preb    {clamp vss} \
            $w_main  $l_short     gate    {b a}] {
        set x [expr {$x + $l/2.0}]
        set device [mos nfet $x [expr {-$w/2.0 - 0.7}] $w $l 1]
        wire $device $gate $nets
        set x [expr {[dict get $device right] + 1.2}]
    }
    set row_right $x
    ptap vss -1.2 $row_right -2.6

    # pfet row left of the nfets, vdd well then boost well
    set y_pfet [expr {$::track(boost) + 1.6}]
    set release [mos pfet -9.5 [expr {$y_pfet + $w_small/2.0}] $w_small $l_pfet 1]
    wire $release pre {control vdd}
    ntap vdd -10.9 -8.1 [expr {$y_pfet + 1.8}] right
    rect nwell -11.1 [expr {$y_pfet - 1.0}] -7.8 [expr {$y_pfet + 2.3}]

    set charge [mos pfet -4.0 [expr {$y_pfet + $w_small/2.0}] $w_small $l_pfet 1]
    wire $charge gate {boost vdd}
    set pass [mos pfet -1.5 [expr {$y_pfet + $w_pass/2.0}] $w_pass $l_pfet 1]
    wire $pass control {gate boost}
    ntap boost -5.9 -0.8 [expr {$y_pfet + 2.2}]
    rect nwell -6.2 [expr {$y_pfet - 1.0}] -0.5 [expr {$y_pfet + 2.7}]

    # Boost capacitor
    set y_cap [expr {$y_pfet + 3.2}]
    capacitor -4.5 $y_cap $cap_boost boost bottom

    # Ports out of the right side
    set edge [expr {$y_cap + $cap_boost + 1.2}]
    set x [expr {$row_right + 0.5}]
    set ports {}
    foreach net {a b pre preb vdd vss} {
        hookup $net $x $edge 0
        lappend ports $net $x
        set x [expr {$x + 0.9}]
    }

    draw_tracks
    set top_cell $saved
    load $top_cell -silent
    return [list $ports $edge]
}

# ----------------------------------------------------------------------------
#  Stand-alone build
# ----------------------------------------------------------------------------
# The integrators set top_cell before they source this file.
if {![info exists top_cell]} {
    set top_cell bootsw
    lassign [bootsw] ports edge
    foreach {net x} $ports {
        port $net m2 $x [expr {$edge - 0.3}]
    }
    file mkdir build/layout
    gds write build/layout/bootsw.gds
    quit -noprompt
}
