# ============================================================================
#  integ.tcl      layout of the linear Gm-C integrator
# ============================================================================

# ----------------------------------------------------------------------------
#  Sizes from ip/integ.spice (um)
# ----------------------------------------------------------------------------
set cap_couple      15.64
set cap_out         18.94
set res_couple      41.3
set res_sense       20.1

set w_diode         2
set l_mirror        1
set w_tail          30
set nf_tail         15
set w_cmtail        4
set nf_cmtail       2

set w_pair          2
set l_pair          1
set w_load          28
set l_load          0.5
set nf_load         16
set w_cmpair        1
set l_cmpair        0.25
set w_cmload        4
set l_cmload        0.5

set output build/layout

set top_cell integ
source [file join [file dirname [info script]] bootsw.tcl]
lassign [bootsw] switch_ports switch_edge
load integ -silent

# ----------------------------------------------------------------------------
#  Channel
# ----------------------------------------------------------------------------
# The gate tracks lie lowest, next to the pair and the switches, and the
# input tracks highest, under their capacitors. Each differential net lies
# between quiet ones, so that no track of one side couples to its twin.
set_tracks 1.0 1.2 {gatep vss gaten tail itail cmtail vcm cmin pre preb
                    outp cmout outn cmdummy cmgate inp inn vdd}

set switch_reach [lindex $switch_ports end]

# ----------------------------------------------------------------------------
#  Left switch and resistors
# ----------------------------------------------------------------------------
switch_at [expr {-1.0 - $switch_reach}] gatep 0
set x [resistors 1.0 [list $res_couple gatep cmin $res_sense outp cmout]]

# ----------------------------------------------------------------------------
#  nfets: mirror, tail, input pair, CMFB pair
# ----------------------------------------------------------------------------
# The input pair is four halves in ABBA order around the shared tail net.
set x_nfet [expr {$x + 1.5}]
set x $x_nfet
set device [nfet_next $w_diode $l_mirror 1]
wire $device itail {vss itail}
set device [nfet_next [expr {$w_cmtail/$nf_cmtail}] $l_mirror $nf_cmtail]
wire $device itail [alternate $device vss cmtail]
set device [nfet_next [expr {$w_tail/$nf_tail}] $l_mirror $nf_tail]
wire $device itail [alternate $device vss tail]

foreach {gate drain} {gatep outn gaten outp gaten outp gatep outn} {
    set device [nfet_next [expr {$w_pair/2.0}] $l_pair 1]
    wire $device $gate [list tail $drain]
}

set device [nfet_next $w_cmpair $l_cmpair 1]
wire $device cmout {cmtail cmdummy}
set device [nfet_next $w_cmpair $l_cmpair 1]
wire $device vcm {cmtail cmgate}

ptap vss [expr {$x_nfet - 0.5}] [expr {$x + 0.5}] -4.5

# ----------------------------------------------------------------------------
#  Right resistors and switch
# ----------------------------------------------------------------------------
set x [resistors [expr {$x + 2.5}] [list $res_sense outn cmout $res_couple gaten cmin]]
switch_at [expr {$x - 0.3 + $switch_reach}] gaten 1

# ----------------------------------------------------------------------------
#  pfets: CMFB loads and the output loads
# ----------------------------------------------------------------------------
# The two loads share one gate and one source, so they are one device whose
# drain columns alternate outp and outn in ABBA order.
set y_pfet [expr {$track(vdd) + 1.2}]
set x [expr {$x_nfet + 2.0}]
set device [mos pfet $x [expr {$y_pfet + $w_cmload/2.0 + 0.5}] $w_cmload $l_cmload 1]
wire $device cmdummy {vdd cmdummy}
set x [expr {$x + 4.0}]
set device [mos pfet $x [expr {$y_pfet + $w_cmload/2.0 + 0.5}] $w_cmload $l_cmload 1]
wire $device cmgate {vdd cmgate}

set y_ntap [load_pair $x $x_nfet $y_pfet $w_load $l_load $nf_load]

# ----------------------------------------------------------------------------
#  Capacitors
# ----------------------------------------------------------------------------
# Each capacitor is two units. The units of each pair stand mirrored about
# the row's centre, C2 outside and Cc inside.
capacitor_row -33.2 [expr {$y_ntap + 2.0}] [list \
    $cap_out    outp  vss   $cap_out    outn  vss \
    $cap_couple gatep inp   $cap_couple gaten inn \
    $cap_couple gaten inn   $cap_couple gatep inp \
    $cap_out    outn  vss   $cap_out    outp  vss]

draw_tracks

# ----------------------------------------------------------------------------
#  Port labels and output
# ----------------------------------------------------------------------------
foreach net {vdd vss inp inn cmin outp outn cmout itail vcm pre preb} {
    port $net m3 [expr {[lindex $span($net) 0] - 0.6}] $track($net)
}

file mkdir $output
gds write $output/integ.gds
quit -noprompt
