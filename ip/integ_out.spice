* ============================================================================
*  integ_out.spice      output integrator, stage 7
* ============================================================================

.subckt integ_out vdd vss inp inn cmin outp outn itail vcm pre preb

* ----------------------------------------------------------------------------
*  Input coupling and precharge
* ----------------------------------------------------------------------------
XCcp1       gatep   inp     sky130_fd_pr__cap_mim_m3_1 w=15.64 l=15.64                                          $ 1 pF in two units, corner 3.2 MHz with R_C
XCcp2       gatep   inp     sky130_fd_pr__cap_mim_m3_1 w=15.64 l=15.64
XCcn1       gaten   inn     sky130_fd_pr__cap_mim_m3_1 w=15.64 l=15.64
XCcn2       gaten   inn     sky130_fd_pr__cap_mim_m3_1 w=15.64 l=15.64
XRcp        gatep   cmin    vss     sky130_fd_pr__res_high_po w=0.35 l=49.2                                     $ 50 kOhm
XRcn        gaten   cmin    vss     sky130_fd_pr__res_high_po w=0.35 l=49.2
Xprep       gatep   cmin    pre     preb    vdd     vss     bootsw                                              $ shorts R_C while pre is high
Xpren       gaten   cmin    pre     preb    vdd     vss     bootsw

* ----------------------------------------------------------------------------
*  Bias mirror
* ----------------------------------------------------------------------------
XMdiode     itail   itail   vss     vss     sky130_fd_pr__nfet_01v8 w=8   l=1           ad=2.32  as=2.32  pd=16.58  ps=16.58    $ 10 uA reference
XMtail      tail    itail   vss     vss     sky130_fd_pr__nfet_01v8 w=224 l=1    nf=28  ad=32.48 as=34.80 pd=232.12 ps=248.70   $ x26 in effect, 260 uA
XMcmtail    cmtail  itail   vss     vss     sky130_fd_pr__nfet_01v8 w=8   l=1           ad=2.32  as=2.32  pd=16.58  ps=16.58    $ 10 uA
XMbleed     cmgate  itail   vss     vss     sky130_fd_pr__nfet_01v8 w=8   l=1           ad=2.32  as=2.32  pd=16.58  ps=16.58    $ lowers the CMFB loop gain

* ----------------------------------------------------------------------------
*  Input pair and loads
* ----------------------------------------------------------------------------
XMinp       outn    gatep   tail    vss     sky130_fd_pr__nfet_01v8 w=20  l=0.5  nf=10  ad=3.48  as=3.48  pd=27.48  ps=27.48    $ gm 1.45 mA/V at 130 uA, short for little Cgs
XMinn       outp    gaten   tail    vss     sky130_fd_pr__nfet_01v8 w=20  l=0.5  nf=10  ad=3.48  as=3.48  pd=27.48  ps=27.48
XMloadp     outp    cmgate  vdd     vdd     sky130_fd_pr__pfet_01v8 w=68  l=0.5  nf=8   ad=9.86  as=11.09 pd=70.32  ps=79.11    $ x8.5 of the CMFB diode, in its width bin
XMloadn     outn    cmgate  vdd     vdd     sky130_fd_pr__pfet_01v8 w=68  l=0.5  nf=8   ad=9.86  as=11.09 pd=70.32  ps=79.11

* ----------------------------------------------------------------------------
*  Output network
* ----------------------------------------------------------------------------
* Nothing holds outp and outn while en is low. They float where the loads'
* leakage leaves them, and a receiver terminated to its own common mode
* holds them there and draws leakage only.
XRsp        outp    cmout   vss     sky130_fd_pr__res_high_po w=0.35 l=49.2                                     $ 50 kOhm, light against the 5 kOhm load
XRsn        outn    cmout   vss     sky130_fd_pr__res_high_po w=0.35 l=49.2
XC3p1       outp    vss     sky130_fd_pr__cap_mim_m3_1 w=21.87 l=21.87                                          $ C3 3.9 pF in four units, gain 3.3 as drawn
XC3p2       outp    vss     sky130_fd_pr__cap_mim_m3_1 w=21.87 l=21.87
XC3p3       outp    vss     sky130_fd_pr__cap_mim_m3_1 w=21.87 l=21.87
XC3p4       outp    vss     sky130_fd_pr__cap_mim_m3_1 w=21.87 l=21.87
XC3n1       outn    vss     sky130_fd_pr__cap_mim_m3_1 w=21.87 l=21.87
XC3n2       outn    vss     sky130_fd_pr__cap_mim_m3_1 w=21.87 l=21.87
XC3n3       outn    vss     sky130_fd_pr__cap_mim_m3_1 w=21.87 l=21.87
XC3n4       outn    vss     sky130_fd_pr__cap_mim_m3_1 w=21.87 l=21.87

* ----------------------------------------------------------------------------
*  Output lift in the precharge
* ----------------------------------------------------------------------------
* The outputs float well under their common mode in power-down, and rising
* from there they drag refcm through the detector's coupling caps. While pre
* is high these followers lift them to about a threshold under vdd, close to
* their common mode. They are off at any other time.
XMliftp     vdd     pre     outp    vss     sky130_fd_pr__nfet_01v8 w=1   l=0.5         ad=0.29  as=0.29  pd=2.58   ps=2.58
XMliftn     vdd     pre     outn    vss     sky130_fd_pr__nfet_01v8 w=1   l=0.5         ad=0.29  as=0.29  pd=2.58   ps=2.58

* ----------------------------------------------------------------------------
*  Common-mode feedback
* ----------------------------------------------------------------------------
XMcmsense   cmdummy cmout   cmtail  vss     sky130_fd_pr__nfet_01v8 w=2   l=0.25        ad=0.58  as=0.58  pd=4.58   ps=4.58     $ short channel for a high Vgs
XMcmref     cmgate  vcm     cmtail  vss     sky130_fd_pr__nfet_01v8 w=2   l=0.25        ad=0.58  as=0.58  pd=4.58   ps=4.58
XMcmdummy   cmdummy cmdummy vdd     vdd     sky130_fd_pr__pfet_01v8 w=4   l=0.5         ad=1.16  as=1.16  pd=8.58   ps=8.58     $ matches the pair's drain voltages
XMcmdiode   cmgate  cmgate  vdd     vdd     sky130_fd_pr__pfet_01v8 w=8   l=0.5         ad=2.32  as=2.32  pd=16.58  ps=16.58    $ 15 uA at balance

.ends integ_out
