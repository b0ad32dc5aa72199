* ============================================================================
*  sq_buf.spice      input gate, square-wave drivers and clock phases
* ============================================================================

.subckt sq_buf vdd vss sq_in en sqp sqn clk phi1 phi2

* ----------------------------------------------------------------------------
*  Input gate
* ----------------------------------------------------------------------------
* Gate and drain areas kept small: sq_in arrives through 1 kOhm.
XMN1 gin  sq_in ns1 vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ stacked pair, threshold near vdd/2
XMN2 ns1  en    vss vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1 gin  sq_in vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58   $ 1.5x for the stacked nfets
XMP2 gin  en    vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58

* ----------------------------------------------------------------------------
*  Complementary drive for stage 1
* ----------------------------------------------------------------------------
XMN3 sqp  gin   vss vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ drives the stage-1 pair gate
XMP3 sqp  gin   vdd vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN4 sqn  sqp   vss vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ one stage later, 30 ps skew
XMP4 sqn  sqp   vdd vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
*  Sequencer clock
* ----------------------------------------------------------------------------
XMN5 clk  gin   vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58   $ own inverter keeps the bridge off the drive
XMP5 clk  gin   vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
*  Non-overlapping phases for the switched capacitors
* ----------------------------------------------------------------------------
* Own input inverter, so the phase generator puts no load on the stage-1 drive
XMN6 ph_in gin  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMP6 ph_in gin  vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN7 ph_inb ph_in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMP7 ph_inb ph_in vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NOR latch, each side waits until the other phase has fallen
XMA1 nor1  ph_inb ns_a vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA2 ns_a  phi2   vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA3 nor1  ph_inb vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMA4 nor1  phi2   vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMB1 nor2  ph_in  ns_b vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB2 ns_b  phi1   vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB3 nor2  ph_in  vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMB4 nor2  phi1   vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

XMC1 mid1  nor1  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMC2 mid1  nor1  vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC3 late1 mid1  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMC4 late1 mid1  vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD1 mid2  nor2  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMD2 mid2  nor2  vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD3 late2 mid2  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMD4 late2 mid2  vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Phase drivers
XME1 phib1 late1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XME2 phib1 late1 vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XME3 phi1  phib1 vss vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XME4 phi1  phib1 vdd vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMF1 phib2 late2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMF2 phib2 late2 vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMF3 phi2  phib2 vss vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMF4 phi2  phib2 vdd vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
*  Wire loads
* ----------------------------------------------------------------------------
Cw_gin    gin    vss 2f
Cw_sqp    sqp    vss 4f
Cw_sqn    sqn    vss 4f
Cw_clk    clk    vss 3f
Cw_ph_in  ph_in  vss 1f
Cw_ph_inb ph_inb vss 1f
Cw_nor1   nor1   vss 1f
Cw_nor2   nor2   vss 1f
Cw_late1  late1  vss 1f
Cw_late2  late2  vss 1f
Cw_phi1   phi1   vss 8f
Cw_phi2   phi2   vss 8f

.ends sq_buf
