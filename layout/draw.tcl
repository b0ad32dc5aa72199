# ============================================================================
#  draw.tcl      drawing helpers of the drawn cells
# ============================================================================
# Every cell is drawn the same way. Devices stand in rows and each device pin
# goes straight up or down on metal2 to its net's metal3 track in a channel.
# Capacitors sit above the rows and drop to their tracks on metal4.

units microns

# ----------------------------------------------------------------------------
#  Drawing primitives
# ----------------------------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    set coords {}
    foreach value [list [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] \
                        [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]] {
        lappend coords [format %.3f [expr {round($value*200.0)/200.0}]]
    }
    box values {*}$coords
    paint $layer
}

proc via1 {x y} {
    rect m1   [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    rect m2   [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}

proc via2 {x y} {
    rect m2   [expr {$x-0.14}] [expr {$y-0.185}] [expr {$x+0.14}] [expr {$y+0.185}]
    rect m3   [expr {$x-0.2}]  [expr {$y-0.2}]   [expr {$x+0.2}]  [expr {$y+0.2}]
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}]  [expr {$x+0.14}] [expr {$y+0.14}]
}

proc via3 {x y} {
    rect m3   [expr {$x-0.2}]  [expr {$y-0.2}]  [expr {$x+0.2}]  [expr {$y+0.2}]
    rect m4   [expr {$x-0.2}]  [expr {$y-0.2}]  [expr {$x+0.2}]  [expr {$y+0.2}]
    rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}

# ----------------------------------------------------------------------------
#  Channel tracks and pin hookups
# ----------------------------------------------------------------------------
# Tracks are laid out by set_tracks and drawn by draw_tracks once every pin
# has widened its net's span. Vertical metal2 runs are kept in a list, and two
# that would touch stop the script, because they would short two nets.
proc set_tracks {y0 pitch nets} {
    global track span vertical
    array unset track
    array unset span
    set vertical {}
    foreach net $nets {
        set track($net) $y0
        set y0 [expr {$y0 + $pitch}]
    }
}

proc widen {net x} {
    global span
    if {![info exists span($net)]} {
        set span($net) [list $x $x]
    }
    lassign $span($net) low high
    set span($net) [list [expr {min($low,$x)}] [expr {max($high,$x)}]]
}

proc hookup {net x y {pad 1}} {
    global track vertical
    if {![info exists track($net)]} {error "no track for net $net"}
    set yt $track($net)
    set low  [expr {min($y,$yt) - 0.2}]
    set high [expr {max($y,$yt) + 0.2}]
    foreach run $vertical {
        lassign $run other xo lo hi
        if {$other ne $net && abs($xo - $x) < 0.42 && $lo < $high + 0.15 && $hi > $low - 0.15} {
            error "metal2 of $net at $x meets $other at $xo"
        }
    }
    lappend vertical [list $net $x $low $high]
    if {$pad} {via1 $x $y}
    rect m2 [expr {$x-0.1}] $y [expr {$x+0.1}] $yt
    via2 $x $yt
    widen $net $x
}

# A metal4 drop from a capacitor terminal, landing on the net's track.
proc drop {net x y} {
    global track
    set yt $track($net)
    rect m4 [expr {$x-0.2}] $y [expr {$x+0.2}] $yt
    via3 $x $yt
    widen $net $x
}

proc draw_tracks {} {
    global track span
    foreach net [array names span] {
        lassign $span($net) low high
        rect m3 [expr {$low-0.9}] [expr {$track($net)-0.2}] \
                [expr {$high+0.3}] [expr {$track($net)+0.2}]
    }
}

# ----------------------------------------------------------------------------
#  Kit devices
# ----------------------------------------------------------------------------
# Each size is drawn once into its own cell by the kit's generator, which
# works in internal units, and placed with its origin at (x, y).
proc device {kind x y args} {
    global top_cell bounds
    set name [string map {. p} "[string map {sky130_fd_pr__ {}} $kind]_[join $args _]"]
    if {![info exists bounds($name)]} {
        load $name -silent
        units default
        box values 0 0 0 0
        set params [sky130::${kind}_defaults]
        foreach {key value} $args {dict set params $key $value}
        sky130::${kind}_draw $params
        units microns
        select top cell
        set bounds($name) [box values]

        # Magic extracts metal4 over the capm plate as coupling to the metal3
        # plate, about 5 % of the MIM on top of the device itself. The top
        # plate keeps its vias on a narrow strip at its left edge only.
        if {[string match *cap_mim* $kind]} {
            lassign $bounds($name) x1 y1 x2 y2
            box values [expr {$x1 + 1.4}] $y1 [expr {$x2 - 1.2}] $y2
            erase m4
            erase via3
        }
        load $top_cell -silent
    }
    box values $x $y $x $y
    getcell $name child 0 0 parent $x $y
    lassign $bounds($name) x1 y1 x2 y2
    return [dict create x $x y $y bounds \
        [list [expr {$x+$x1}] [expr {$y+$y1}] [expr {$x+$x2}] [expr {$y+$y2}]]]
}

# A MOSFET with its gate bar and gate pin on the channel side: the top for
# nfets, the bottom for pfets. Returns its pins as a dict.
proc mos {type x y w l nf} {
    if {$type eq "nfet"} {
        set geometry [device sky130_fd_pr__nfet_01v8 $x $y w $w l $l nf $nf guard 0 botc 0]
        set yd [expr {[lindex [dict get $geometry bounds] 1] + $w/2.0 + 0.13}]
        set yg [expr {$yd + $w/2.0 + 0.275}]
    } else {
        set geometry [device sky130_fd_pr__pfet_01v8 $x $y w $w l $l nf $nf guard 0 topc 0]
        set yd [expr {[lindex [dict get $geometry bounds] 3] - $w/2.0 - 0.31}]
        set yg [expr {$yd - $w/2.0 - 0.32}]
    }
    set pitch [expr {$l + 0.29}]
    set columns {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend columns [expr {$x + ($k - $nf/2.0)*$pitch}]
    }
    set xg [expr {[lindex $columns 0] - 0.65}]
    rect m1 [expr {$xg-0.13}] [expr {$yg-0.115}] \
            [expr {[lindex $columns end] - 0.2}] [expr {$yg+0.115}]
    dict set geometry y $yd
    dict set geometry columns $columns
    dict set geometry gate [list $xg $yg]
    dict set geometry left [expr {$xg - 0.3}]
    dict set geometry right [expr {[lindex $columns end] + 0.3}]
    return $geometry
}

# Gate, then one net for each source or drain column from left to right.
proc wire {geometry gate nets} {
    lassign [dict get $geometry gate] xg yg
    hookup $gate $xg $yg
    set y [dict get $geometry y]
    foreach x [dict get $geometry columns] net $nets {
        hookup $net $x $y
    }
}

# Alternating source and drain nets over every column.
proc alternate {geometry even odd} {
    set nets {}
    set k 0
    foreach x [dict get $geometry columns] {
        lappend nets [expr {$k % 2 ? $odd : $even}]
        incr k
    }
    return $nets
}

# res_high_po standing upright, pins near both ends. The lower pin steps
# aside on metal1 so that its metal2 clears the upper pin.
proc resistor {x y l net_top net_bottom} {
    set geometry [device sky130_fd_pr__res_high_po_0p35 $x $y w 0.35 l $l guard 0]
    lassign [dict get $geometry bounds] x1 y1 x2 y2
    hookup $net_top $x [expr {$y2 - 1.08}]
    set yb [expr {$y1 + 1.08}]
    rect m1 [expr {$x-0.125}] [expr {$yb-0.16}] [expr {$x+0.8}] [expr {$yb+0.16}]
    hookup $net_bottom [expr {$x+0.7}] $yb
}

# MIM capacitor with its lower edge at y, both terminals dropped to tracks.
# Returns the x of the top plate drop, for a port label there.
proc capacitor {x y size net_top net_bottom} {
    set geometry [device sky130_fd_pr__cap_mim_m3_1 $x [expr {$y + $size/2.0 + 0.4}] \
                      w $size l $size]
    lassign [dict get $geometry bounds] x1 y1 x2 y2
    set top_x [expr {$x1 + 0.9}]
    drop $net_top $top_x [expr {$y1 + 0.8}]
    drop $net_bottom [expr {$x2 - 0.26}] [expr {$y1 + 0.3}]
    return $top_x
}

# ----------------------------------------------------------------------------
#  Substrate and well taps
# ----------------------------------------------------------------------------
proc ptap {net x1 x2 y {side left}} {
    rect psd  $x1 [expr {$y-0.3}] $x2 [expr {$y+0.3}]
    rect psc  [expr {$x1+0.2}] [expr {$y-0.085}] [expr {$x2-0.2}] [expr {$y+0.085}]
    rect li   $x1 [expr {$y-0.2}] $x2 [expr {$y+0.2}]
    rect mcon [expr {$x1+0.2}] [expr {$y-0.085}] [expr {$x2-0.2}] [expr {$y+0.085}]
    rect m1   $x1 [expr {$y-0.15}] $x2 [expr {$y+0.15}]
    hookup $net [expr {$side eq "left" ? $x1+0.3 : $x2-0.3}] $y
}

proc ntap {net x1 x2 y {side left}} {
    rect nsd  $x1 [expr {$y-0.3}] $x2 [expr {$y+0.3}]
    rect nsc  [expr {$x1+0.2}] [expr {$y-0.085}] [expr {$x2-0.2}] [expr {$y+0.085}]
    rect li   $x1 [expr {$y-0.2}] $x2 [expr {$y+0.2}]
    rect mcon [expr {$x1+0.2}] [expr {$y-0.085}] [expr {$x2-0.2}] [expr {$y+0.085}]
    rect m1   $x1 [expr {$y-0.15}] $x2 [expr {$y+0.15}]
    hookup $net [expr {$side eq "left" ? $x1+0.3 : $x2-0.3}] $y
}

# ----------------------------------------------------------------------------
#  Port labels
# ----------------------------------------------------------------------------
proc port {name layer x y} {
    box values $x $y $x $y
    label $name c $layer
}

# ----------------------------------------------------------------------------
#  Integrator placement
# ----------------------------------------------------------------------------
# The next nfet of the row that grows rightwards from x, gate on top.
proc nfet_next {w l nf} {
    upvar x x
    set half [expr {$nf * ($l + 0.29) / 2.0}]
    set x [expr {$x + $half + 1.0}]
    set device [mos nfet $x [expr {-$w/2.0 - 1.0}] $w $l $nf]
    set x [expr {$x + $half + 0.5}]
    return $device
}

# Upright resistors at a 3 um pitch, given as length, upper and lower net.
# Returns the x beyond the last one.
proc resistors {x entries} {
    foreach {length upper lower} $entries {
        resistor $x [expr {-$length/2.0 - 2.6}] $length $upper $lower
        set x [expr {$x + 3.0}]
    }
    return $x
}

# A precharge switch hangs below the channel with its ports on its upper
# edge, its pin a on node and pin b on cmin. A mirrored one has its ports on
# its left.
proc switch_at {x node mirror} {
    global switch_ports switch_edge
    set y [expr {-0.3 - $switch_edge}]
    box values $x $y $x $y
    if {$mirror} {
        getcell bootsw h child 0 0 parent $x $y
    } else {
        getcell bootsw child 0 0 parent $x $y
    }
    foreach {net offset} $switch_ports {
        set wired [dict get {a cmin b cmin pre pre preb preb vdd vdd vss vss} $net]
        if {$net eq "a"} {set wired $node}
        hookup $wired [expr {$mirror ? $x - $offset : $x + $offset}] -0.3 0
    }
}

# Output loads as one multi-finger pfet whose drain columns run ABBA, with
# the well tap above it. Returns the height of the tap row.
proc load_pair {x x_nfet y_pfet w_load l_load nf_load} {
    set w_finger [expr {2.0*$w_load/$nf_load}]
    set x [expr {$x + 4.0 + $nf_load*($l_load + 0.29)/2.0}]
    set device [mos pfet $x [expr {$y_pfet + $w_finger/2.0 + 0.5}] $w_finger $l_load $nf_load]
    set nets {}
    set k 0
    foreach column [dict get $device columns] {
        if {$k % 2 == 0} {
            lappend nets vdd
        } else {
            lappend nets [lindex {outp outn outn outp} [expr {($k/2) % 4}]]
        }
        incr k
    }
    wire $device cmgate $nets
    set x_load_right [dict get $device right]

    set y_ntap [expr {$y_pfet + $w_finger + 2.4}]
    ntap vdd [expr {$x_nfet + 2.5}] [expr {$x_load_right + 0.5}] $y_ntap right
    rect nwell [expr {$x_nfet - 0.5}] [expr {$y_pfet - 0.3}] \
               [expr {$x_load_right + 1.0}] [expr {$y_ntap + 0.6}]
    return $y_ntap
}

# MIM units in one row from x, given as size, top net and bottom net. A pair
# is common-centroid when its units stand mirrored about the row's centre.
proc capacitor_row {x y units} {
    foreach {size upper lower} $units {
        set x [expr {$x + $size/2.0 + 1.0}]
        capacitor $x $y $size $upper $lower
        set x [expr {$x + $size/2.0 + 3.0}]
    }
    return $x
}
