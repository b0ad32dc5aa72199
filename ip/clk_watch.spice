* ============================================================================
*  clk_watch.spice      missing-edge detector on the sequencer clock
* ============================================================================

.subckt clk_watch vdd vss clk en clk_ok

* ----------------------------------------------------------------------------
*  Clock complement
* ----------------------------------------------------------------------------
XMN1 clkb  clk   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMP1 clkb  clk   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ----------------------------------------------------------------------------
*  Ramp charged while clk is low
* ----------------------------------------------------------------------------
* Each ramp charges through its resistor only while its own clock phase is
* low and is emptied by the other edge, so a clock stopped at either level
* lets one of them reach the trip point. The pfet cuts the resistor off
* while the nfet discharges, so no current flows from vdd to vss.
XMPA toplo clk   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XRA1 toplo ra1   vss sky130_fd_pr__res_high_po w=0.35 l=900                   $ 4 x 0.84 MOhm, trips near 3 periods at tt
XRA2 ra1   ra2   vss sky130_fd_pr__res_high_po w=0.35 l=900 
XRA3 ra2   ra3   vss sky130_fd_pr__res_high_po w=0.35 l=900 
XRA4 ra3   ramplo vss sky130_fd_pr__res_high_po w=0.35 l=900 
XCA  ramplo vss  sky130_fd_pr__cap_mim_m3_1 w=7 l=7                            $ 0.1 pF
XMNA ramplo clk  vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ empties 0.1 pF within 2 ns

* ----------------------------------------------------------------------------
*  Ramp charged while clk is high
* ----------------------------------------------------------------------------
XMPB tophi clkb  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XRB1 tophi rb1   vss sky130_fd_pr__res_high_po w=0.35 l=900 
XRB2 rb1   rb2   vss sky130_fd_pr__res_high_po w=0.35 l=900 
XRB3 rb2   rb3   vss sky130_fd_pr__res_high_po w=0.35 l=900 
XRB4 rb3   ramphi vss sky130_fd_pr__res_high_po w=0.35 l=900 
XCB  ramphi vss  sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XMNB ramphi clkb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ----------------------------------------------------------------------------
*  Trip inverters
* ----------------------------------------------------------------------------
* Long channels keep the crossover current small while a ramp passes the
* trip point slowly, which happens once for each time-out.
XMNS1 oklo ramplo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMPS1 oklo ramplo vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNS2 okhi ramphi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMPS2 okhi ramphi vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ----------------------------------------------------------------------------
*  Output, low while disabled
* ----------------------------------------------------------------------------
xand oklo okhi en vss vss vdd vdd clk_ok sky130_fd_sc_hd__and3_1

* ----------------------------------------------------------------------------
*  Wire loads
* ----------------------------------------------------------------------------
Cw_clkb   clkb   vss 2f
Cw_toplo  toplo  vss 1f
Cw_tophi  tophi  vss 1f
Cw_ramplo ramplo vss 2f
Cw_ramphi ramphi vss 2f
Cw_ra1    ra1    vss 1f
Cw_ra2    ra2    vss 1f
Cw_ra3    ra3    vss 1f
Cw_rb1    rb1    vss 1f
Cw_rb2    rb2    vss 1f
Cw_rb3    rb3    vss 1f
Cw_oklo   oklo   vss 1f
Cw_okhi   okhi   vss 1f

.ends clk_watch
