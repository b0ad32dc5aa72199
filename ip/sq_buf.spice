* ============================================================================
*  sq_buf.spice      input gate and square-wave drivers
* ============================================================================

.subckt sq_buf vdd vss sq_in en sqp sqn clk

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
*  Wire loads
* ----------------------------------------------------------------------------
Cw_gin  gin  vss 2f
Cw_sqp  sqp  vss 4f
Cw_sqn  sqn  vss 4f
Cw_clk  clk  vss 3f

.ends sq_buf
