* ============================================================================
*  bias_gen.spice      switched-capacitor master, trim sum and fixed bias
* ============================================================================

.subckt bias_gen vdd vss ibias en enb phi1 phi2 vsc it1 it2 it3 it4 it5 it6 it7
+ itrim isum vcm ibdet ibloop

* ----------------------------------------------------------------------------
*  Enable
* ----------------------------------------------------------------------------
XMEN  enb   en    vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58
XMEP  enb   en    vdd  vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
*  Input mirror, 10 uA
* ----------------------------------------------------------------------------
* The pin current keeps flowing through the diode while disabled. It comes
* from the bias source, not from vdd, and only the mirror gates are cut.
XMB0  ibias ibias vss  vss sky130_fd_pr__nfet_01v8 w=4   l=2    ad=1.16 as=1.16 pd=8.58  ps=8.58   $ Vov near 0.19 V at 10 uA
XMBS  ibias en    nbm  vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ gate pass, Vgs 1.1 V when on
XMBZ  nbm   enb   vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58   $ mirror off while disabled
XMB1  pref  nbm   vss  vss sky130_fd_pr__nfet_01v8 w=2   l=2    ad=0.58 as=0.58 pd=4.58  ps=4.58   $ half of the pin current, 5 uA

* ----------------------------------------------------------------------------
*  Fixed currents, 1 uA per um of pfet width
* ----------------------------------------------------------------------------
XMPR  pref  pref  vdd  vdd sky130_fd_pr__pfet_01v8 w=5   l=2    ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 5 uA reference diode
XMPD  ibdet pref  vdd  vdd sky130_fd_pr__pfet_01v8 w=2   l=2    ad=0.58 as=0.58 pd=4.58  ps=4.58   $ detector tails, 2 uA
XMPL  ibloop pref vdd  vdd sky130_fd_pr__pfet_01v8 w=2   l=2    ad=0.58 as=0.58 pd=4.58  ps=4.58   $ loop amplifier, 2 uA
XMPV  vcm   pref  vdd  vdd sky130_fd_pr__pfet_01v8 w=5   l=2    ad=1.45 as=1.45 pd=10.58 ps=10.58  $ vcm replica, 5 uA
XMPO  otail pref  vdd  vdd sky130_fd_pr__pfet_01v8 w=2   l=2    ad=0.58 as=0.58 pd=4.58  ps=4.58   $ stage-1 regulator tail, 2 uA
XMPK  kick  pref  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=8    ad=0.15 as=0.15 pd=1.58  ps=1.58   $ start-up pull-up, about 0.1 uA
XMPRZ pref  en    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58   $ pfet gates to vdd while disabled

* ----------------------------------------------------------------------------
*  vcm replica
* ----------------------------------------------------------------------------
* Same current density as the linear stages' input pairs (2/1 at 17.5 uA), so
* vcm sits 0.35 V above a pair's Vgs at every corner and the NMOS tails keep
* their headroom.
XRV   vcm   vrep  vss sky130_fd_pr__res_high_po w=0.35 l=75                                         $ 70 kOhm, 0.35 V at 5 uA
XMV   vrep  vrep  vss  vss sky130_fd_pr__nfet_01v8 w=1   l=1.75 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ current density of the linear pairs
XCV1  vcm   vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15                                             $ 0.45 pF, holds vcm against gate kicks

* ----------------------------------------------------------------------------
*  Master core, gm set by the switched capacitors
* ----------------------------------------------------------------------------
* Constant-gm core at the linear pairs' current density (1/2 against their
* 2/1 at a quarter of their current). Its resistor is the switched pair plus
* a res_high_po that carries about a third of the drop, so the tails also
* follow the sheet resistance of the stage loads, which sets their gain at
* the tone. A larger res_high_po share lifts the preset at ff_hot and lowers
* it at ss_cold, both against tt, and this split puts the two together.
XMM1  vgn   vgn   vss  vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMM2A vgp   vgn   src  vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ four of M1
XMM2B vgp   vgn   src  vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMM2C vgp   vgn   src  vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMM2D vgp   vgn   src  vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQ1  vgn   vgp   vdd  vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
XMQ2  vgp   vgp   vdd  vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
XRdeg src   sc    vss sky130_fd_pr__res_high_po w=0.35 l=12.5                                $ 13.3 kOhm
* The gate node must hold more charge than the source node, or the core
* latches at high frequency where the capacitors short the resistor. Above
* that it only slows the settling from the preset, so it is kept near 1 pF.
XCgp  vdd   vgp   sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                      $ 1 pF

* Two capacitors on alternate phases, each reset to vss while the other works
XCsa  sca   vss   sky130_fd_pr__cap_mim_m3_1 w=32 l=32                                      $ 2.05 pF, about 16 kOhm as a pair at 10 MHz
XCsb  scb   vss   sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XSA1  sc    phi1  sca  vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSA2  sca   phi2  vss  vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSB1  sc    phi2  scb  vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSB2  scb   phi1  vss  vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Start-up while the core is off
XMKS  kick  vgn   vss  vss sky130_fd_pr__nfet_01v8 w=1   l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
XMK   vgp   kick  vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=4    ad=0.15 as=0.15 pd=1.58 ps=1.58
XMKZ  kick  enb   vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* ----------------------------------------------------------------------------
*  Ripple filter, poles near 2.7 and 9 MHz
* ----------------------------------------------------------------------------
* Keep the filter capacitance small. It hangs on the core's gate below the
* poles and slows the core's settling from the preset, while the core's own
* Cgp already holds most of the ripple. The second pole rests on the share
* gates alone.
XRF1  vgp   vf1   vss sky130_fd_pr__res_high_po w=0.35 l=107                                 $ 100 kOhm
XCF1  vdd   vf1   sky130_fd_pr__cap_mim_m3_1 w=11 l=11                                      $ 0.25 pF
XRF2  vf1   vgf   vss sky130_fd_pr__res_high_po w=0.35 l=430                                 $ 400 kOhm

* ----------------------------------------------------------------------------
*  Preset at enable
* ----------------------------------------------------------------------------
* After a long power-down the core and filter gates start at vdd, and the
* core's 4 uA would take microseconds to move them. For about 0.25 us after
* en rises they are tied to a 90 uA replica at the core's current density.
* One-shot from en
XRD   en    dly   vss sky130_fd_pr__res_high_po w=0.35 l=860                                 $ 800 kOhm
XCD   dly   vss   sky130_fd_pr__cap_mim_m3_1 w=12 l=12                                      $ 0.3 pF
XMDN  dlyb  dly   vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMDP  dlyb  dly   vdd  vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGN1 presetb en   gnd1 vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGN2 gnd1  dlyb  vss  vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGP1 presetb en  vdd  vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGP2 presetb dlyb vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN  preset presetb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMIP  preset presetb vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Replica and gate ties
XMRS  vpre  preset rsink vss sky130_fd_pr__nfet_01v8 w=8  l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRI  rsink nbm   vss  vss sky130_fd_pr__nfet_01v8 w=36 l=2 nf=18 ad=5.22 as=5.51 pd=41.22 ps=43.51 $ 90 uA, eighteen of XMB1
XMRD  vpre  vpre  vdd  vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=80 ad=11.6 as=11.89 pd=103.2 ps=104.6 $ core pfet density, 1 um fingers
XTN1  vpre  preset  vgp  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTP1  vpre  presetb vgp  vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTN2  vpre  preset  vf1  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTP2  vpre  presetb vf1  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTN3  vpre  preset  vgf  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTP3  vpre  presetb vgf  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTN4  vpre  preset  vo   vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTP4  vpre  presetb vo   vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
*  Master shares and trim sum
* ----------------------------------------------------------------------------
* Each share is 0.75 of the core, 3 uA. One goes straight into the summing
* diode, the other leaves as itrim and returns through the loop as isum.
XMSH  isum  vgf   vdd  vdd sky130_fd_pr__pfet_01v8 w=3 l=2 nf=3 ad=0.58 as=0.58 pd=5.16 ps=5.16
XMTR  itrim vgf   vdd  vdd sky130_fd_pr__pfet_01v8 w=3 l=2 nf=3 ad=0.58 as=0.58 pd=5.16 ps=5.16
XMSD  isum  isum  vss  vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16   $ summing diode, 1.05 of nominal at mid-trim
XMSC  vtail isum  vss  vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16

* ----------------------------------------------------------------------------
*  Tail mirrors from the trim sum
* ----------------------------------------------------------------------------
* 2 um long, because the outputs sit 0.6 V from vss while the diode sits a
* Vsg from vdd, and at 1 um the tails moved 2 % per stage with the supply.
XMPC  vtail vtail vdd  vdd sky130_fd_pr__pfet_01v8 w=20  l=2 nf=4 ad=2.9  as=4.35 pd=22.9  ps=34.35
XMP2  it2   vtail vdd  vdd sky130_fd_pr__pfet_01v8 w=10  l=2 nf=2 ad=1.45 as=2.9  pd=10.58 ps=21.16  $ stages 2 to 6, half the sum
XMP3  it3   vtail vdd  vdd sky130_fd_pr__pfet_01v8 w=10  l=2 nf=2 ad=1.45 as=2.9  pd=10.58 ps=21.16
XMP4  it4   vtail vdd  vdd sky130_fd_pr__pfet_01v8 w=10  l=2 nf=2 ad=1.45 as=2.9  pd=10.58 ps=21.16
XMP5  it5   vtail vdd  vdd sky130_fd_pr__pfet_01v8 w=10  l=2 nf=2 ad=1.45 as=2.9  pd=10.58 ps=21.16
XMP6  it6   vtail vdd  vdd sky130_fd_pr__pfet_01v8 w=10  l=2 nf=2 ad=1.45 as=2.9  pd=10.58 ps=21.16
XMP7  it7   vtail vdd  vdd sky130_fd_pr__pfet_01v8 w=40  l=2 nf=8 ad=5.8  as=7.25 pd=45.8  ps=57.25  $ stage 7, twice the sum

* ----------------------------------------------------------------------------
*  Stage-1 current, f Csc1 vsc
* ----------------------------------------------------------------------------
* The regulator holds vx at vsc while two capacitors on alternate phases
* drain it, so its source carries 2 f Csc1 vsc and it1 is half of that.
XMOA  oleft  vx   otail vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOB  vo     vsc  otail vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOL  oleft  oleft vss  vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOR  vo     oleft vss  vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCO   vdd    vo   sky130_fd_pr__cap_mim_m3_1 w=40 l=40                                      $ 3.2 pF, dominant pole
XMX   vx     vo   vdd  vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74   $ 15 uA at tt, density of the core pfet
XMI1  it1    vo   vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16   $ half of it to stage 1
XC1A  s1a    vss  sky130_fd_pr__cap_mim_m3_1 w=33.3 l=33.3                                  $ 2.2 pF, preset within 10 % of final with the detector as load
XC1B  s1b    vss  sky130_fd_pr__cap_mim_m3_1 w=33.3 l=33.3
XCX   vx     vss  sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                      $ 1 pF, holds vx between dumps
XS1A1 vx     phi1 s1a  vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1A2 s1a    phi2 vss  vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1B1 vx     phi2 s1b  vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1B2 s1b    phi1 vss  vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
*  Power-down
* ----------------------------------------------------------------------------
XMZ1  vgp   en    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58
XMZ2  vf1   en    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58
XMZ3  vgf   en    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58
XMZ4  vo    en    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58
XMZ5  vtail en    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58
XMZ6  vgn   enb   vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58
XMZ7  isum  enb   vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58

* ----------------------------------------------------------------------------
*  Wire loads
* ----------------------------------------------------------------------------
Cw_enb    enb    vss 5f
Cw_nbm    nbm    vss 3f
Cw_pref   pref   vss 4f
Cw_vcm    vcm    vss 10f
Cw_vgn    vgn    vss 3f
Cw_vgp    vgp    vss 5f
Cw_src    src    vss 2f
Cw_sc     sc     vss 10f
Cw_sca    sca    vss 5f
Cw_scb    scb    vss 5f
Cw_vf1    vf1    vss 3f
Cw_vgf    vgf    vss 5f
Cw_kick   kick   vss 1f
Cw_dly    dly    vss 1f
Cw_preset preset vss 5f
Cw_presetb presetb vss 5f
Cw_vpre   vpre   vss 5f
Cw_isum   isum   vss 5f
Cw_itrim  itrim  vss 5f
Cw_vtail  vtail  vss 10f
Cw_it1    it1    vss 5f
Cw_it2    it2    vss 5f
Cw_it3    it3    vss 5f
Cw_it4    it4    vss 5f
Cw_it5    it5    vss 5f
Cw_it6    it6    vss 5f
Cw_it7    it7    vss 5f
Cw_ibdet  ibdet  vss 5f
Cw_ibloop ibloop vss 5f
Cw_otail  otail  vss 2f
Cw_oleft  oleft  vss 1f
Cw_vo     vo     vss 3f
Cw_vx     vx     vss 5f
Cw_s1a    s1a    vss 3f
Cw_s1b    s1b    vss 3f

.ends bias_gen
