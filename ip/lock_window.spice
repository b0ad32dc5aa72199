* ============================================================================
*  lock_window.spice      window comparator on the detector outputs
* ============================================================================

.subckt lock_window vdd vss vsig vref ibn en lock_ok

* ----------------------------------------------------------------------------
*  Input filters
* ----------------------------------------------------------------------------
* Each input goes through 300 kOhm and 2 pF (270 kHz) to keep the 20 MHz
* ripple of vsig off the pairs.
XRfs  sigf  vsig  vss  sky130_fd_pr__res_high_po w=0.35 l=323                   $ 300 kOhm
XCfs  sigf  vss   sky130_fd_pr__cap_mim_m3_1 w=32 l=32                          $ 2 pF
XRfr  reff  vref  vss  sky130_fd_pr__res_high_po w=0.35 l=323
XCfr  reff  vss   sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* ----------------------------------------------------------------------------
*  Bias from the detector tail
* ----------------------------------------------------------------------------
* ibn is the gate of the detector's 2 uA diode (8/20), so 0.5/20 copies
* 0.125 uA. With ibias open or en low every current below is zero.
* ibn carries the detector's 20 MHz ripple. Mirrored into the tails it is
* rectified by the diode loads, whose filtered gates then copy less than the
* pairs' average current and close the window from both sides, so the
* copy's gate and pb are both filtered near 250 kHz.
XRbf  ibnf  ibn   vss  sky130_fd_pr__res_high_po w=0.35 l=323                   $ 300 kOhm
XCbf  ibnf  vss   sky130_fd_pr__cap_mim_m3_1 w=22 l=22                          $ 1 pF
XMB1  pb    ibnf  vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58    $ 0.125 uA
XMB2  pb    pb    vdd  vdd sky130_fd_pr__pfet_01v8 w=1   l=4  ad=0.29 as=0.29 pd=2.58 ps=2.58
XCpb  vdd   pb    sky130_fd_pr__cap_mim_m3_1 w=32 l=32                          $ 2 pF against about 300 kOhm

* ----------------------------------------------------------------------------
*  Bias check
* ----------------------------------------------------------------------------
* nobias is held high by a fixed 0.1 to 0.3 uA from three long pfets in
* series, and pulled low by a 1 uA copy of the detector bias. It clamps
* both window outputs low, so the window reads "not settled" without bias.
XMC1  nobias ibn  vss  vss sky130_fd_pr__nfet_01v8 w=4    l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ 1 uA copy
XMC2  nobias vss  pc1  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.4  ps=1.4
XMC3  pc1    vss  pc2  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.4  ps=1.4
XMC4  pc2    vss  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.4  ps=1.4

* ----------------------------------------------------------------------------
*  Upper threshold
* ----------------------------------------------------------------------------
* The vsig device is 7.3 % wider, so the pair balances with vsig about
* 4 mV above vref (1.2 times the locked amplitude at a 9 mV detector full
* scale). Pair devices are 300 um2 each for about 0.7 mV of offset sigma.
XMH0  th    pb    vdd  vdd sky130_fd_pr__pfet_01v8 w=2  l=4  ad=0.58 as=0.58 pd=4.58  ps=4.58    $ 0.25 uA tail
XMH1  dh    sigf  th   vdd sky130_fd_pr__pfet_01v8 w=42.9 l=12.5 ad=12.4 as=12.4 pd=86.4 ps=86.4
XMH2  oh    reff  th   vdd sky130_fd_pr__pfet_01v8 w=40 l=12.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMH3  dh    dh    vss  vss sky130_fd_pr__nfet_01v8 w=2  l=20 ad=0.58 as=0.58 pd=4.58  ps=4.58    $ 40 um2 load, moderate inversion
XMH4  oh    dh    vss  vss sky130_fd_pr__nfet_01v8 w=2  l=20 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMH5  inh   oh    vss  vss sky130_fd_pr__nfet_01v8 w=2  l=20 ad=0.58 as=0.58 pd=4.58  ps=4.58    $ same density as the load, no systematic offset
XMH6  inh   pb    vdd  vdd sky130_fd_pr__pfet_01v8 w=1  l=4  ad=0.29 as=0.29 pd=2.58  ps=2.58
XMH7  inh   nobias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4

* ----------------------------------------------------------------------------
*  Lower threshold
* ----------------------------------------------------------------------------
* The vref device is 6 % wider, about 3.3 mV below vref (0.8 times the
* locked amplitude).
XML0  tl    pb    vdd  vdd sky130_fd_pr__pfet_01v8 w=2  l=4  ad=0.58 as=0.58 pd=4.58  ps=4.58
XML1  dl    reff  tl   vdd sky130_fd_pr__pfet_01v8 w=42.4 l=12.5 ad=12.3 as=12.3 pd=85.4 ps=85.4
XML2  ol    sigf  tl   vdd sky130_fd_pr__pfet_01v8 w=40 l=12.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XML3  dl    dl    vss  vss sky130_fd_pr__nfet_01v8 w=2  l=20 ad=0.58 as=0.58 pd=4.58  ps=4.58
XML4  ol    dl    vss  vss sky130_fd_pr__nfet_01v8 w=2  l=20 ad=0.58 as=0.58 pd=4.58  ps=4.58
XML5  inl   ol    vss  vss sky130_fd_pr__nfet_01v8 w=2  l=20 ad=0.58 as=0.58 pd=4.58  ps=4.58
XML6  inl   pb    vdd  vdd sky130_fd_pr__pfet_01v8 w=1  l=4  ad=0.29 as=0.29 pd=2.58  ps=2.58
XML7  inl   nobias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4

* ----------------------------------------------------------------------------
*  Output
* ----------------------------------------------------------------------------
xand  inh inl en vss vss vdd vdd lock_ok sky130_fd_sc_hd__and3_1

* ----------------------------------------------------------------------------
*  Wire loads
* ----------------------------------------------------------------------------
Cw_sigf   sigf   vss 2f
Cw_reff   reff   vss 2f
Cw_ibnf   ibnf   vss 1f
Cw_pb     pb     vss 3f
Cw_nobias nobias vss 2f
Cw_pc1    pc1    vss 1f
Cw_pc2    pc2    vss 1f
Cw_th     th     vss 2f
Cw_dh     dh     vss 2f
Cw_oh     oh     vss 2f
Cw_inh    inh    vss 2f
Cw_tl     tl     vss 2f
Cw_dl     dl     vss 2f
Cw_ol     ol     vss 2f
Cw_inl    inl    vss 2f

.ends lock_window
