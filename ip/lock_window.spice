* ============================================================================
*  lock_window.spice      window comparator on the detector outputs
* ============================================================================

.subckt lock_window vdd vss vsig vref ibn en pre hold holdb lock_ok

* ----------------------------------------------------------------------------
*  Input filters
* ----------------------------------------------------------------------------
* The pair gates add 1 to 4 pF on each input, so the resistor is kept at
* 20 kOhm. At 300 kOhm the inputs lagged the detector by microseconds.
XRfs  sigf  vsig  vss  sky130_fd_pr__res_high_po w=0.35 l=21.5                  $ 20 kOhm
XCfs  sigf  vss   sky130_fd_pr__cap_mim_m3_1 w=16 l=16                          $ 0.5 pF
XRfr  reff  vref  vss  sky130_fd_pr__res_high_po w=0.35 l=21.5
XCfr  reff  vss   sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* ----------------------------------------------------------------------------
*  Bias from the detector tail
* ----------------------------------------------------------------------------
* ibn is the gate of the detector's 2 uA diode (8/20). With ibias open or
* en low every current below is zero. The copy's gate is filtered near
* 2 MHz against the detector's 20 MHz ripple on ibn.
XRbf  ibnf  ibn   vss  sky130_fd_pr__res_high_po w=0.35 l=323                   $ 300 kOhm
XCbf  ibnf  vss   sky130_fd_pr__cap_mim_m3_1 w=11 l=11                          $ 0.25 pF
XMB1  pb    ibnf  vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58    $ 0.125 uA
XMB2  pb    pb    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2  ad=0.15 as=0.15 pd=1.58 ps=1.58

* Start-up while pre is high
* ibn itself takes about 1 us to come up on the detector's gates, so while
* pre is high pb is pulled from two long nfets on vdd instead. The tails
* then run at several microamperes and charge the load gates, and after pre
* falls they return to their copy of ibn before hold falls.
XMS1  pb    pre   ps   vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5  ad=0.15 as=0.15 pd=1.58 ps=1.58
XMS2  ps    vdd   psm  vss sky130_fd_pr__nfet_01v8 w=0.5 l=20   ad=0.15 as=0.15 pd=1.58 ps=1.58    $ about 2 uA
XMS3  psm   vdd   vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=20   ad=0.15 as=0.15 pd=1.58 ps=1.58

* ----------------------------------------------------------------------------
*  Power-down
* ----------------------------------------------------------------------------
* Every node between two off devices is tied while en is low. Left floating
* they kept the chain's operating point from converging at ss_cold. The
* tails go to vss with the loads, because with the tails at vdd the lvt
* pairs leaked 1.4 uA at ff_hot with 1.8 V across them.
XMEP  enb   en    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.4 ps=1.4
XMEN  enb   en    vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.4 ps=1.4
XMZB  pb    en    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.4 ps=1.4
XMZH  th    enb   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.4 ps=1.4
XMZL  tl    enb   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.4 ps=1.4
XMZMH mh    en    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.4 ps=1.4
XMZML ml    en    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.4 ps=1.4
XMZS  ps    enb   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.4 ps=1.4
XMZ1  dh    enb   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.4 ps=1.4
XMZ2  oh    enb   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.4 ps=1.4
XMZ3  dl    enb   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.4 ps=1.4
XMZ4  ol    enb   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.4 ps=1.4

* ----------------------------------------------------------------------------
*  Bias check
* ----------------------------------------------------------------------------
* nobias is held high by a fixed 20 to 100 nA from four long pfets in
* series, and pulled low by a 1 uA copy of the detector bias. It clamps
* both window outputs low, so the window reads "not settled" without bias.
XMC1  nobias ibn  vss  vss sky130_fd_pr__nfet_01v8 w=4    l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ 1 uA copy
XMC2  nobias vss  pc1  vdd sky130_fd_pr__pfet_01v8 w=0.5  l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMC3  pc1    vss  pc2  vdd sky130_fd_pr__pfet_01v8 w=0.5  l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMC4  pc2    vss  pc3  vdd sky130_fd_pr__pfet_01v8 w=0.5  l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMC5  pc3    vss  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.5  l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58

* ----------------------------------------------------------------------------
*  Upper threshold
* ----------------------------------------------------------------------------
* The vsig device is 9.4 % wider, so the pair balances with vsig near
* n VT ln 1.094 above vref, a width ratio in weak inversion. The pair is
* lvt because a standard pfet at ss_cold needs 1.1 V of Vsg, which left the
* tail 0.2 V at the chain's 0.40 V and none while the detector outputs stand
* 0.3 V high during the precharge.
XMH0  th    pb    vdd  vdd sky130_fd_pr__pfet_01v8 w=1.6  l=2    ad=0.46 as=0.46 pd=3.18  ps=3.18    $ 0.4 uA tail
XMH1  dh    sigf  th   vdd sky130_fd_pr__pfet_01v8_lvt w=43.75 l=12.5 ad=12.7 as=12.7 pd=88.1 ps=88.1
XMH2  oh    reff  th   vdd sky130_fd_pr__pfet_01v8_lvt w=40   l=12.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* Loads
* dh and oh carry the same devices, a 2/20 and a 0.5/20 each, so they stand
* at one voltage exactly when the pair currents are equal. oh is held by its
* own 0.5/20 diode, so its swing stays bounded and it recovers in a fraction
* of a microsecond.
XMH3  dh    dh    vss  vss sky130_fd_pr__nfet_01v8 w=2    l=20   ad=0.58 as=0.58 pd=4.58  ps=4.58
XMH9  dh    dh    vss  vss sky130_fd_pr__nfet_01v8 w=0.5  l=20   ad=0.15 as=0.15 pd=1.58  ps=1.58
XMH4  oh    dh    vss  vss sky130_fd_pr__nfet_01v8 w=2    l=20   ad=0.58 as=0.58 pd=4.58  ps=4.58
XMH8  oh    oh    vss  vss sky130_fd_pr__nfet_01v8 w=0.5  l=20   ad=0.15 as=0.15 pd=1.58  ps=1.58

* Second stage on oh against dh
* MH5 and MH6 are equal devices on oh and dh, and a pfet mirror turns the
* dh copy round, so inh trips where oh crosses dh whatever the currents. A
* trip set by a current against a copy of the tail moved with channel
* length and temperature.
XMH6  mh    dh    vss  vss sky130_fd_pr__nfet_01v8 w=1    l=10   ad=0.29 as=0.29 pd=2.58  ps=2.58
XMHM  mh    mh    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.5  l=5    ad=0.15 as=0.15 pd=1.58  ps=1.58
XMHN  inh   mh    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.5  l=5    ad=0.15 as=0.15 pd=1.58  ps=1.58
XMH5  inh   oh    vss  vss sky130_fd_pr__nfet_01v8 w=1    l=10   ad=0.29 as=0.29 pd=2.58  ps=2.58
XMH7  inh   nobias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.4   ps=1.4

* Load preset while hold is high
* oh is tied to dh until hold falls, so the four load devices share the
* pair's whole current whatever the inputs, which is the share that each
* carries at balance. A preset from a separate current left dh high, and as
* it decayed MH4 held oh near vss for microseconds. mh is pulled down with
* pb while pre is high.
XMHE  oh    hold   dh   vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.5  ad=0.15 as=0.15 pd=1.58  ps=1.58
XMHU  mh    pre   ps    vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.5  ad=0.15 as=0.15 pd=1.58  ps=1.58

* ----------------------------------------------------------------------------
*  Lower threshold
* ----------------------------------------------------------------------------
* The vref device is 7.1 % wider, so the pair balances with vsig near
* n VT ln 1.071 below vref.
XML0  tl    pb    vdd  vdd sky130_fd_pr__pfet_01v8 w=1.6  l=2    ad=0.46 as=0.46 pd=3.18  ps=3.18
XML1  dl    reff  tl   vdd sky130_fd_pr__pfet_01v8_lvt w=42.82 l=12.5 ad=12.4 as=12.4 pd=86.2 ps=86.2
XML2  ol    sigf  tl   vdd sky130_fd_pr__pfet_01v8_lvt w=40   l=12.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XML3  dl    dl    vss  vss sky130_fd_pr__nfet_01v8 w=2    l=20   ad=0.58 as=0.58 pd=4.58  ps=4.58
XML9  dl    dl    vss  vss sky130_fd_pr__nfet_01v8 w=0.5  l=20   ad=0.15 as=0.15 pd=1.58  ps=1.58
XML4  ol    dl    vss  vss sky130_fd_pr__nfet_01v8 w=2    l=20   ad=0.58 as=0.58 pd=4.58  ps=4.58
XML8  ol    ol    vss  vss sky130_fd_pr__nfet_01v8 w=0.5  l=20   ad=0.15 as=0.15 pd=1.58  ps=1.58
XML6  ml    dl    vss  vss sky130_fd_pr__nfet_01v8 w=1    l=10   ad=0.29 as=0.29 pd=2.58  ps=2.58
XMLM  ml    ml    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.5  l=5    ad=0.15 as=0.15 pd=1.58  ps=1.58
XMLN  inl   ml    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.5  l=5    ad=0.15 as=0.15 pd=1.58  ps=1.58
XML5  inl   ol    vss  vss sky130_fd_pr__nfet_01v8 w=1    l=10   ad=0.29 as=0.29 pd=2.58  ps=2.58
XML7  inl   nobias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.4   ps=1.4
XMLE  ol    hold   dl   vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.5  ad=0.15 as=0.15 pd=1.58  ps=1.58
XMLU  ml    pre   ps    vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.5  ad=0.15 as=0.15 pd=1.58  ps=1.58

* ----------------------------------------------------------------------------
*  Output
* ----------------------------------------------------------------------------
* lock_ok is held low through the precharge, while the loads are tied.
xand  inh inl en holdb vss vss vdd vdd lock_ok sky130_fd_sc_hd__and4_1

* ----------------------------------------------------------------------------
*  Wire loads
* ----------------------------------------------------------------------------
Cw_sigf   sigf   vss 2f
Cw_reff   reff   vss 2f
Cw_ibnf   ibnf   vss 1f
Cw_pb     pb     vss 3f
Cw_ps     ps     vss 1f
Cw_psm    psm    vss 1f
Cw_enb    enb    vss 2f
Cw_nobias nobias vss 2f
Cw_pc1    pc1    vss 1f
Cw_pc2    pc2    vss 1f
Cw_pc3    pc3    vss 1f
Cw_th     th     vss 2f
Cw_dh     dh     vss 2f
Cw_oh     oh     vss 2f
Cw_mh     mh     vss 1f
Cw_inh    inh    vss 2f
Cw_tl     tl     vss 2f
Cw_dl     dl     vss 2f
Cw_ol     ol     vss 2f
Cw_ml     ml     vss 1f
Cw_inl    inl    vss 2f

.ends lock_window
