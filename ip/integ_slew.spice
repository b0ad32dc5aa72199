* ============================================================================
*  integ_slew.spice      stage 1, slewing Gm-C integrator
* ============================================================================

.subckt integ_slew vdd vss inp inn outp outn cmout itail vcm

* ----------------------------------------------------------------------------
*  Tail mirror
* ----------------------------------------------------------------------------
* Every mirror here is built from fingers of its diode's width. Plain width
* ratios fall into other width bins of the kit's model and put the output
* common mode 40 mV low.
XMD0  itail itail vss  vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58  ps=2.58    $ reference from the switched current
XMT   tail  itail vss  vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ x4 in 1 um fingers like the diode
XMTC  ctail itail vss  vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ x2 for the CMFB pair

* ----------------------------------------------------------------------------
*  Switching pair
* ----------------------------------------------------------------------------
* Driven rail to rail, so the pair steers the whole tail and sizes only set
* the gate charge kicked into C1.
XM1   outn  inp   tail vss  sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58  ps=4.58
XM2   outp  inn   tail vss  sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58  ps=4.58

* ----------------------------------------------------------------------------
*  Loads and common-mode feedback
* ----------------------------------------------------------------------------
* The loads run near 1 uA per um. At ss_cold, narrower loads need more Vsg
* than the CMFB can give, cm1 falls and takes stage 2's tail into triode.
XML1  outn  vload vdd  vdd  sky130_fd_pr__pfet_01v8 w=16 l=1 nf=8 ad=2.32 as=2.9  pd=18.32 ps=22.9  $ 2x the CMFB diode in its own finger width
XML2  outp  vload vdd  vdd  sky130_fd_pr__pfet_01v8 w=16 l=1 nf=8 ad=2.32 as=2.9  pd=18.32 ps=22.9
XMLD  vload vload vdd  vdd  sky130_fd_pr__pfet_01v8 w=8  l=1 nf=4 ad=1.16 as=1.74 pd=9.16  ps=13.74
XMCA  vdum  cmout ctail vss sky130_fd_pr__nfet_01v8 w=2  l=0.5      ad=0.58 as=0.58 pd=4.58  ps=4.58   $ sense side, rising cmout cuts the loads
XMLA  vdum  vdum  vdd  vdd  sky130_fd_pr__pfet_01v8 w=8  l=1 nf=4 ad=1.16 as=1.74 pd=9.16  ps=13.74  $ matches the drain of XMCB, no offset
XMCB  vload vcm   ctail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58  ps=4.58

* Sense resistors, 200 kOhm a side, keep R*C1 at 1 us so the ramp stays straight.
XRS1  outp  cmout vss sky130_fd_pr__res_high_po w=0.35 l=215
XRS2  outn  cmout vss sky130_fd_pr__res_high_po w=0.35 l=215

* ----------------------------------------------------------------------------
*  C1, 5 pF a side
* ----------------------------------------------------------------------------
* Three units a side. With four, stage 1 and its regulator took a third
* more current for the same triangle.
XC1P1 outp vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XC1P2 outp vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XC1P3 outp vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XC1N1 outn vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XC1N2 outn vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XC1N3 outn vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29

* ----------------------------------------------------------------------------
*  Wire loads
* ----------------------------------------------------------------------------
Cw_outp  outp  vss 5f
Cw_outn  outn  vss 5f
Cw_cmout cmout vss 3f
Cw_tail  tail  vss 2f
Cw_ctail ctail vss 1f
Cw_vload vload vss 2f
Cw_vdum  vdum  vss 1f

.ends integ_slew
