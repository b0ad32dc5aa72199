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
* The folding sinks have a diode of their own, so their 20 um gates do not
* slow the start of ibn, which sets the preset replica while pre is high.
XMsinkp  vsink   vbp     vdd     vdd  sky130_fd_pr__pfet_01v8 w=8   l=2  nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74  $ 2 uA from the bias pfet
XMsinkd  vsink   vsink   vss     vss  sky130_fd_pr__nfet_01v8 w=4   l=20 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74   $ 2 uA, twice each sink

* ----------------------------------------------------------------------------
*  Folded-cascode transconductor
* ----------------------------------------------------------------------------
* A telescopic stage with pfet inputs tops out near Vin + |Vtp|, about 0.9 V,
* below the control node's 0.9 to 1.3 V. The folded cascode reaches within
* 0.2 V of either rail, so it is used instead.
XMtail   tail    vbp     vdd     vdd  sky130_fd_pr__pfet_01v8 w=4   l=2  nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16   $ 1 uA, gm 5.5 uA/V
XMinn    foldl   inn     tail    vdd  sky130_fd_pr__pfet_01v8 w=30  l=5  ad=8.7  as=8.7  pd=60.58 ps=60.58   $ 150 um2 for offset
XMinp    foldr   inp     tail    vdd  sky130_fd_pr__pfet_01v8 w=30  l=5  ad=8.7  as=8.7  pd=60.58 ps=60.58
XMsinkl  foldl   vsink   vss     vss  sky130_fd_pr__nfet_01v8 w=2   l=20 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16   $ 1 uA, 20 um long for current matching
XMsinkr  foldr   vsink   vss     vss  sky130_fd_pr__nfet_01v8 w=2   l=20 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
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
XMrepsrc replica vbp     vdd     vdd  sky130_fd_pr__pfet_01v8 w=18  l=2  nf=9  ad=2.9 as=2.9  pd=22.9 ps=22.9   $ 4.5 uA, the ictl of lock at tt
XMrep    replica replica repsrc  vss  sky130_fd_pr__nfet_01v8 w=10  l=1  ad=2.9  as=2.9  pd=20.58 ps=20.58
XRrep    repsrc  vss     vss     sky130_fd_pr__res_high_po w=0.35 l=49.28

* ----------------------------------------------------------------------------
*  Large-signal assist
* ----------------------------------------------------------------------------
* The assist watches the control current itself, not the detected amplitude.
* The amplitude goes as ictl^4 or steeper and reaches the detector 0.2 to
* 0.5 us late, so an assist driven by the detector overshoots and relaxes.
* Two half-size copies of the follower compare ictl with 0.6 and 1.4 of the
* replica's current and clamp the control node into that window at once.
* The lower edge stays at 0.6 because lock sits as low as 0.72 of the
* replica's current at ss_cold.
XMsenlo  lowsense vctl   senlo   vss  sky130_fd_pr__nfet_01v8 w=5   l=1  ad=1.45 as=1.45 pd=10.58 ps=10.58   $ half of the follower
XRsenlo1 senlo   senlom  vss     sky130_fd_pr__res_high_po w=0.35 l=49.28                                    $ 100 kOhm, twice the follower's
XRsenlo2 senlom  vss     vss     sky130_fd_pr__res_high_po w=0.35 l=49.28
XMreflo  lowsense vbp    vdd     vdd  sky130_fd_pr__pfet_01v8 w=6   l=2  nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16   $ 1.5 uA, 0.6 of nominal
XMsenhi  highsense vctl  senhi   vss  sky130_fd_pr__nfet_01v8 w=5   l=1  ad=1.45 as=1.45 pd=10.58 ps=10.58
XRsenhi1 senhi   senhim  vss     sky130_fd_pr__res_high_po w=0.35 l=49.28
XRsenhi2 senhim  vss     vss     sky130_fd_pr__res_high_po w=0.35 l=49.28
XMrefhi  highsense vbp   vdd     vdd  sky130_fd_pr__pfet_01v8 w=14  l=2  nf=4 ad=2.03 as=3.05 pd=15.16 ps=22.74 $ 3.5 uA, 1.4 of nominal

* Full-swing flags, idle switches leak nothing
XMlowp   lowb    lowsense vdd    vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlown   lowb    ibn     vss     vss  sky130_fd_pr__nfet_01v8 w=1   l=8  ad=0.29 as=0.29 pd=2.58  ps=2.58    $ 0.5 uA
XMupfp   upflag  lowb    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMupfn   upflag  ibn     vss     vss  sky130_fd_pr__nfet_01v8 w=1   l=8  ad=0.29 as=0.29 pd=2.58  ps=2.58
XMdnfp   dnflag  highsense vdd   vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdnfn   dnflag  ibn     vss     vss  sky130_fd_pr__nfet_01v8 w=1   l=8  ad=0.29 as=0.29 pd=2.58  ps=2.58

* Assist currents, twice the transconductor's
XMupsw   upmir   upflag  upon    vss  sky130_fd_pr__nfet_01v8 w=1   l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMupgate upon    holdb   upsink  vss  sky130_fd_pr__nfet_01v8 w=1   l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMupsink upsink  ibn     vss     vss  sky130_fd_pr__nfet_01v8 w=4   l=8  nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74   $ 2 uA, 2.7 V/us on Cint
XMupdio  upmir   upmir   vdd     vdd  sky130_fd_pr__pfet_01v8 w=4   l=1  ad=1.16 as=1.16 pd=8.58  ps=8.58    $ small gate, stops within 10 ns
XMupout  vctl    upmir   vdd     vdd  sky130_fd_pr__pfet_01v8 w=4   l=1  ad=1.16 as=1.16 pd=8.58  ps=8.58
* The mirror gate is pulled to vdd as the flag falls, so the up current ends
* at once instead of decaying through the diode.
XMupstop upmir   upflag  vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMdnsw   vctl    dnflag  dnon    vss  sky130_fd_pr__nfet_01v8 w=1   l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdngate dnon    holdb   dnsink  vss  sky130_fd_pr__nfet_01v8 w=1   l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdnsink dnsink  ibn     vss     vss  sky130_fd_pr__nfet_01v8 w=4   l=8  nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74   $ 2 uA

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
Cw_vsink   vsink   vss 1f
Cw_vcn     vcn     vss 1f
Cw_source  source  vss 1f
Cw_lowsense  lowsense  vss 1f
Cw_highsense highsense vss 1f
Cw_lowb    lowb    vss 1f
Cw_upflag  upflag  vss 1f
Cw_dnflag  dnflag  vss 1f
Cw_upmir   upmir   vss 1f

.ends loop_amp
