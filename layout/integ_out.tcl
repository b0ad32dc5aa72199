# ============================================================================
#  integ_out.tcl      layout of the output integrator
# ============================================================================

# ----------------------------------------------------------------------------
#  Sizes from ip/integ_out.spice (um)
# ----------------------------------------------------------------------------
set cap_couple      15.64
set cap_out         21.87
set res_couple      49.2
set res_sense       49.2

set w_mirror        8
set l_mirror        1
set nf_diode        1
set nf_tail         28
set nf_cmtail       1
set nf_bleed        1

set w_pair          20
set nf_pair         10
set l_pair          0.5
set w_load          68
set l_load          0.5
set nf_load         16
set w_lift          1
set l_lift          0.5
set w_cmpair        2
set l_cmpair        0.25
set w_cmdummy       4
set w_cmdiode       8
set l_cmload        0.5

set output build/layout

set top_cell integ_out
source [file join [file dirname [info script]] bootsw.tcl]
lassign [bootsw] switch_ports switch_edge
load integ_out -silent

# ----------------------------------------------------------------------------
#  Channel
# ----------------------------------------------------------------------------
# Each differential net lies between quiet ones, so that no track of one side
# couples to its twin of the other side.
set_tracks 1.0 1.2 {vss tail itail cmtail inp gatep vcm cmin pre gaten inn preb
                    outp cmout cmdummy outn cmgate vdd}

# ----------------------------------------------------------------------------
#  Coupling and sense resistors, mirrored about their centre
# ----------------------------------------------------------------------------
set x [resistors 1.0 [list \
    $res_couple gatep cmin    $res_sense  outp  cmout \
    $res_sense  outn  cmout   $res_couple gaten cmin]]

# ----------------------------------------------------------------------------
#  nfets: mirror, tail, input pair, output lift, CMFB pair
# ----------------------------------------------------------------------------
# The input pair is four halves in ABBA order around the shared tail net.
set x_nfet [expr {$x + 1.5}]
set x $x_nfet
set device [nfet_next $w_mirror $l_mirror $nf_diode]
wire $device itail [alternate $device vss itail]
set device [nfet_next $w_mirror $l_mirror $nf_cmtail]
wire $device itail [alternate $device vss cmtail]
set device [nfet_next $w_mirror $l_mirror $nf_bleed]
wire $device itail [alternate $device vss cmgate]
set device [nfet_next $w_mirror $l_mirror $nf_tail]
wire $device itail [alternate $device vss tail]

set w_finger [expr {$w_pair/$nf_pair}]
foreach {gate drain} {gatep outn gaten outp gaten outp gatep outn} {
    set device [nfet_next $w_finger $l_pair [expr {$nf_pair/2}]]
    wire $device $gate [alternate $device tail $drain]
}

foreach node {outp outn} {
    set device [nfet_next $w_lift $l_lift 1]
    wire $device pre [list vdd $node]
}

set device [nfet_next $w_cmpair $l_cmpair 1]
wire $device cmout {cmtail cmdummy}
set device [nfet_next $w_cmpair $l_cmpair 1]
wire $device vcm {cmtail cmgate}

set y_ptap [expr {-max($w_mirror, $w_finger) - 2.5}]
ptap vss [expr {$x_nfet - 0.5}] [expr {$x + 0.5}] $y_ptap

# ----------------------------------------------------------------------------
#  Precharge switches
# ----------------------------------------------------------------------------
set x [expr {$x + 15.0}]
switch_at $x gatep 0
switch_at [expr {$x + 33.0}] gaten 0

# ----------------------------------------------------------------------------
#  pfets: CMFB loads and the output loads
# ----------------------------------------------------------------------------
# The two loads share one gate and one source, so they are one device whose
# drain columns alternate outp and outn in ABBA order.
set y_pfet [expr {$track(vdd) + 1.2}]
set x [expr {$x_nfet + 2.0}]
set device [mos pfet $x [expr {$y_pfet + $w_cmdummy/2.0 + 0.5}] $w_cmdummy $l_cmload 1]
wire $device cmdummy {vdd cmdummy}
set x [expr {$x + 4.5}]
set device [mos pfet $x [expr {$y_pfet + $w_cmdiode/2.0 + 0.5}] $w_cmdiode $l_cmload 1]
wire $device cmgate {vdd cmgate}

set y_ntap [load_pair $x $x_nfet $y_pfet $w_load $l_load $nf_load]

# ----------------------------------------------------------------------------
#  Capacitors
# ----------------------------------------------------------------------------
# C3 is four units a side and Cc two. The units of each pair stand mirrored
# about the row's centre, Cc in the middle.
capacitor_row -27.8 [expr {$y_ntap + 2.0}] [list \
    $cap_out    outp  vss   $cap_out    outn  vss \
    $cap_out    outn  vss   $cap_out    outp  vss \
    $cap_couple gatep inp   $cap_couple gaten inn \
    $cap_couple gaten inn   $cap_couple gatep inp \
    $cap_out    outp  vss   $cap_out    outn  vss \
    $cap_out    outn  vss   $cap_out    outp  vss]

draw_tracks

# ----------------------------------------------------------------------------
#  Port labels and output
# ----------------------------------------------------------------------------
foreach net {vdd vss inp inn cmin outp outn itail vcm pre preb} {
    port $net m3 [expr {[lindex $span($net) 0] - 0.6}] $track($net)
}

file mkdir $output
gds write $output/integ_out.gds
quit -noprompt
