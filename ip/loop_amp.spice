* ============================================================================
*  loop_amp.spice      amplitude loop integrator and control current
* ============================================================================

.subckt loop_amp vdd vss inp inn ictl ibn pre preb hold holdb enb

* ----------------------------------------------------------------------------
*  Bias from ibn
* ----------------------------------------------------------------------------
XMbn     ibn     ibn     vss     vss  sky130_fd_pr__nfet_01v8 w=4   l=8  nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74   $ 2 uA, 1 um fingers like every nfet mirror
XMbp     vbp     ibn     vss     vss  sky130_fd_pr__nfet_01v8 w=4   l=8  nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74   $ 2 uA, slews the pfet gates in 0.15 us
XMpd     vbp     vbp     vdd     vdd  sky130_fd_pr__pfet_01v8 w=8   l=2  nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74  $ 2 uA, 2 um fingers like every pfet mirror
XMcn     vcn     vcn     vss     vss  sky130_fd_pr__nfet_01v8 w=0.5 l=4  ad=0.15 as=0.15 pd=1.58  ps=1.58    $ cascode gate, folding nodes near 0.3 V
XMcnp    vcn     vbp     vdd     vdd  sky130_fd_pr__pfet_01v8 w=2   l=2  ad=0.58 as=0.58 pd=4.58  ps=4.58    $ 0.5 uA

* ----------------------------------------------------------------------------
*  Folded-cascode transconductor
* ----------------------------------------------------------------------------
* A telescopic stage with pfet inputs tops out near Vin + |Vtp|, about 0.9 V,
* below the control node's 0.9 to 1.3 V. The folded cascode reaches within
* 0.2 V of either rail, so it is used instead.
XMtail   tail    vbp     vdd     vdd  sky130_fd_pr__pfet_01v8 w=4   l=2  nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16   $ 1 uA, gm 5.5 uA/V
XMinn    foldl   inn     tail    vdd  sky130_fd_pr__pfet_01v8 w=30  l=5  ad=8.7  as=8.7  pd=60.58 ps=60.58   $ 150 um2 for offset
XMinp    foldr   inp     tail    vdd  sky130_fd_pr__pfet_01v8 w=30  l=5  ad=8.7  as=8.7  pd=60.58 ps=60.58
XMsinkl  foldl   ibn     vss     vss  sky130_fd_pr__nfet_01v8 w=2   l=8  nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16   $ 1 uA
XMsinkr  foldr   ibn     vss     vss  sky130_fd_pr__nfet_01v8 w=2   l=8  nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMcasl   mirror  vcn     foldl   vss  sky130_fd_pr__nfet_01v8 w=2   l=1  ad=0.58 as=0.58 pd=4.58  ps=4.58    $ 0.5 uA at balance
XMcasr   out     vcn     foldr   vss  sky130_fd_pr__nfet_01v8 w=2   l=1  ad=0.58 as=0.58 pd=4.58  ps=4.58
XMloadl  mirror  mirror  vdd     vdd  sky130_fd_pr__pfet_01v8 w=2   l=8  ad=0.58 as=0.58 pd=4.58  ps=4.58
XMloadr  out     mirror  vdd     vdd  sky130_fd_pr__pfet_01v8 w=2   l=8  ad=0.58 as=0.58 pd=4.58  ps=4.58

* ----------------------------------------------------------------------------
*  Integrating capacitor and hold steering
* ----------------------------------------------------------------------------
* While hold is high the transconductor output is parked on the replica node,
* which sits at the preset, so no charge is shared with vctl when hold falls.
XCint    vctl    vss     sky130_fd_pr__cap_mim_m3_1 w=19 l=19                                                $ 0.73 pF, crossover 200 kHz at tt
* The bootsw bottom-plate side (pin a) faces the low-impedance node, so its
* turn-on and turn-off charge never lands on vctl.
Xrun     out     vctl    holdb hold vdd vss bootsw
Xpark    replica out     hold holdb vdd vss bootsw
Xpreset  replica vctl    pre   preb vdd vss bootsw

* ----------------------------------------------------------------------------
*  Control current and replica
* ----------------------------------------------------------------------------
XMfollow ictl    vctl    source  vss  sky130_fd_pr__nfet_01v8 w=10  l=1  ad=2.9  as=2.9  pd=20.58 ps=20.58   $ Vdsat 0.1 V, ictl pin down to 0.65 V
XRfollow source  vss     vss     sky130_fd_pr__res_high_po w=0.35 l=49.28                                    $ 50 kOhm, 0.25 V at 5 uA
XMrepsrc replica vbp     vdd     vdd  sky130_fd_pr__pfet_01v8 w=20  l=2  nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48  $ 5 uA, the nominal ictl
XMrep    replica replica repsrc  vss  sky130_fd_pr__nfet_01v8 w=10  l=1  ad=2.9  as=2.9  pd=20.58 ps=20.58
XRrep    repsrc  vss     vss     sky130_fd_pr__res_high_po w=0.35 l=49.28

* ----------------------------------------------------------------------------
*  Large-signal assist
* ----------------------------------------------------------------------------
* Each window comparator trips about 5 mV from balance, half the detector's
* full scale, through a 12:11 mirror on one side of its pair.
XMctu    tailu   vbp     vdd     vdd  sky130_fd_pr__pfet_01v8 w=2   l=2  ad=0.58 as=0.58 pd=4.58  ps=4.58    $ 0.5 uA
XMupi    trigup  inp     tailu   vdd   sky130_fd_pr__pfet_01v8 w=8   l=2  ad=2.32 as=2.32 pd=16.58 ps=16.58
XMupr    diodeu  inn     tailu   vdd   sky130_fd_pr__pfet_01v8 w=8   l=2  ad=2.32 as=2.32 pd=16.58 ps=16.58
XMupd    diodeu  diodeu  vss     vss  sky130_fd_pr__nfet_01v8 w=11  l=4  nf=11 ad=1.45 as=1.74 pd=12.9 ps=15.48  $ 1 um fingers
XMupm    trigup  diodeu  vss     vss  sky130_fd_pr__nfet_01v8 w=12  l=4  nf=12 ad=1.74 as=2.03 pd=15.48 ps=18.06 $ ratio 12/11, trips near 5 mV
XMctd    taild   vbp     vdd     vdd  sky130_fd_pr__pfet_01v8 w=2   l=2  ad=0.58 as=0.58 pd=4.58  ps=4.58
XMdni    dioded  inp     taild   vdd   sky130_fd_pr__pfet_01v8 w=8   l=2  ad=2.32 as=2.32 pd=16.58 ps=16.58
XMdnr    trigdn  inn     taild   vdd   sky130_fd_pr__pfet_01v8 w=8   l=2  ad=2.32 as=2.32 pd=16.58 ps=16.58
XMdnd    dioded  dioded  vss     vss  sky130_fd_pr__nfet_01v8 w=11  l=4  nf=11 ad=1.45 as=1.74 pd=12.9 ps=15.48
XMdnm    trigdn  dioded  vss     vss  sky130_fd_pr__nfet_01v8 w=12  l=4  nf=12 ad=1.74 as=2.03 pd=15.48 ps=18.06

XMupsw   upmir   trigup  upon    vss  sky130_fd_pr__nfet_01v8 w=1   l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMupgate upon    holdb   upsink  vss  sky130_fd_pr__nfet_01v8 w=1   l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMupsink upsink  ibn     vss     vss  sky130_fd_pr__nfet_01v8 w=1   l=8  ad=0.29 as=0.29 pd=2.58  ps=2.58    $ 0.5 uA, 0.7 V/us on Cint
XMupdio  upmir   upmir   vdd     vdd  sky130_fd_pr__pfet_01v8 w=2   l=4  ad=0.58 as=0.58 pd=4.58  ps=4.58
XMupout  vctl    upmir   vdd     vdd  sky130_fd_pr__pfet_01v8 w=2   l=4  ad=0.58 as=0.58 pd=4.58  ps=4.58
XMdnsw   vctl    trigdn  dnon    vss  sky130_fd_pr__nfet_01v8 w=1   l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdngate dnon    holdb   dnsink  vss  sky130_fd_pr__nfet_01v8 w=1   l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdnsink dnsink  ibn     vss     vss  sky130_fd_pr__nfet_01v8 w=1   l=8  ad=0.29 as=0.29 pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
*  Power-down
* ----------------------------------------------------------------------------
XMeninvp enable  enb     vdd     vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMeninvn enable  enb     vss     vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMoffbn  ibn     enb     vss     vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMoffbp  vbp     enable  vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMoffup  upmir   enable  vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMoffctl vctl    enb     vss     vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* ----------------------------------------------------------------------------
*  Wire loads
* ----------------------------------------------------------------------------
Cw_vctl    vctl    vss 3f
Cw_out     out     vss 2f
Cw_replica replica vss 2f
Cw_tail    tail    vss 2f
Cw_foldl   foldl   vss 1f
Cw_foldr   foldr   vss 1f
Cw_mirror  mirror  vss 1f
Cw_vbp     vbp     vss 2f
Cw_vcn     vcn     vss 1f
Cw_source  source  vss 1f
Cw_trigup  trigup  vss 1f
Cw_trigdn  trigdn  vss 1f
Cw_upmir   upmir   vss 1f

.ends loop_amp
