* ============================================================================
*  integ.spice      linear Gm-C integrator, stages 2 to 6
* ============================================================================

.subckt integ vdd vss inp inn cmin outp outn cmout itail vcm pre preb

* ----------------------------------------------------------------------------
*  Input coupling and precharge
* ----------------------------------------------------------------------------
XCcp1       gatep   inp     sky130_fd_pr__cap_mim_m3_1 w=15.64 l=15.64                                          $ 1 pF in two units
XCcp2       gatep   inp     sky130_fd_pr__cap_mim_m3_1 w=15.64 l=15.64
XCcn1       gaten   inn     sky130_fd_pr__cap_mim_m3_1 w=15.64 l=15.64
XCcn2       gaten   inn     sky130_fd_pr__cap_mim_m3_1 w=15.64 l=15.64
XRcp        gatep   cmin    vss     sky130_fd_pr__res_high_po w=0.35 l=41.3                                     $ 42 kOhm, corner near 3.8 MHz keeps the 2 MHz gain down
XRcn        gaten   cmin    vss     sky130_fd_pr__res_high_po w=0.35 l=41.3
Xprep       gatep   cmin    pre     preb    vdd     vss     bootsw                                              $ shorts R_C while pre is high
Xpren       gaten   cmin    pre     preb    vdd     vss     bootsw

* ----------------------------------------------------------------------------
*  Bias mirror
* ----------------------------------------------------------------------------
XMdiode     itail   itail   vss     vss     sky130_fd_pr__nfet_01v8 w=2   l=1    ad=0.58 as=0.58 pd=4.58  ps=4.58    $ 2.5 uA reference
XMtail      tail    itail   vss     vss     sky130_fd_pr__nfet_01v8 w=30  l=1    nf=15 ad=4.64 as=4.64 pd=36.64 ps=36.64   $ x14 in effect, 35 uA
XMcmtail    cmtail  itail   vss     vss     sky130_fd_pr__nfet_01v8 w=4   l=1    nf=2  ad=0.58 as=1.16 pd=4.58  ps=9.16    $ x2, 5 uA

* ----------------------------------------------------------------------------
*  Input pair and loads
* ----------------------------------------------------------------------------
XMinp       outn    gatep   tail    vss     sky130_fd_pr__nfet_01v8 w=2   l=1    nf=2  ad=0.58 as=0.58 pd=5.16  ps=5.16    $ gm 125 uA/V at 17.5 uA, Vov 0.24
XMinn       outp    gaten   tail    vss     sky130_fd_pr__nfet_01v8 w=2   l=1    nf=2  ad=0.58 as=0.58 pd=5.16  ps=5.16
XMloadp     outp    cmgate  vdd     vdd     sky130_fd_pr__pfet_01v8 w=28  l=0.5  nf=8  ad=4.06 as=4.57 pd=30.32 ps=34.11   $ x7 of the CMFB diode
XMloadn     outn    cmgate  vdd     vdd     sky130_fd_pr__pfet_01v8 w=28  l=0.5  nf=8  ad=4.06 as=4.57 pd=30.32 ps=34.11

* ----------------------------------------------------------------------------
*  Output network
* ----------------------------------------------------------------------------
XRsp        outp    cmout   vss     sky130_fd_pr__res_high_po w=0.35 l=20.1                                     $ 21 kOhm, pole near 5 MHz with C2
XRsn        outn    cmout   vss     sky130_fd_pr__res_high_po w=0.35 l=20.1
XC2p1       outp    vss     sky130_fd_pr__cap_mim_m3_1 w=18.94 l=18.94                                          $ 1.46 pF in two units, less the wiring of the row
XC2p2       outp    vss     sky130_fd_pr__cap_mim_m3_1 w=18.94 l=18.94
XC2n1       outn    vss     sky130_fd_pr__cap_mim_m3_1 w=18.94 l=18.94
XC2n2       outn    vss     sky130_fd_pr__cap_mim_m3_1 w=18.94 l=18.94

* ----------------------------------------------------------------------------
*  Common-mode feedback
* ----------------------------------------------------------------------------
XMcmsense   cmdummy cmout   cmtail  vss     sky130_fd_pr__nfet_01v8 w=1   l=0.25       ad=0.29 as=0.29 pd=2.58  ps=2.58    $ short channel for a high Vgs
XMcmref     cmgate  vcm     cmtail  vss     sky130_fd_pr__nfet_01v8 w=1   l=0.25       ad=0.29 as=0.29 pd=2.58  ps=2.58
XMcmdummy   cmdummy cmdummy vdd     vdd     sky130_fd_pr__pfet_01v8 w=4   l=0.5        ad=1.16 as=1.16 pd=8.58  ps=8.58    $ matches the pair's drain voltages
XMcmdiode   cmgate  cmgate  vdd     vdd     sky130_fd_pr__pfet_01v8 w=4   l=0.5        ad=1.16 as=1.16 pd=8.58  ps=8.58    $ 2.5 uA at balance

.ends integ
