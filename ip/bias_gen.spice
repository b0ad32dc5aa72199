* ============================================================================
*  bias_gen.spice      bias mirrors, vcm replica and enable gating
* ============================================================================

.subckt bias_gen vdd vss ibias en enb ictl vcm it1 it2 it3 it4 it5 it6 it7 ibdet ibloop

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
XMPL  ibloop pref vdd  vdd sky130_fd_pr__pfet_01v8 w=2   l=2    ad=0.58 as=0.58 pd=4.58  ps=4.58   $ op-amp and assist, 2 uA
XMPV  vcm   pref  vdd  vdd sky130_fd_pr__pfet_01v8 w=5   l=2    ad=1.45 as=1.45 pd=10.58 ps=10.58  $ vcm replica, 5 uA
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
*  Tail mirrors from the control current
* ----------------------------------------------------------------------------
* ictl is 5 uA at lock; the outputs feed each stage's own diode.
XMPC  ictl  ictl  vdd  vdd sky130_fd_pr__pfet_01v8 w=10  l=1    ad=2.9  as=2.9  pd=20.58 ps=20.58  $ low Vsg keeps the follower drain up
XMP1  it1   ictl  vdd  vdd sky130_fd_pr__pfet_01v8 w=4   l=1    ad=1.16 as=1.16 pd=8.58  ps=8.58   $ stage 1, 2 uA
XMP2  it2   ictl  vdd  vdd sky130_fd_pr__pfet_01v8 w=5   l=1    ad=1.45 as=1.45 pd=10.58 ps=10.58  $ stages 2 to 6, 2.5 uA
XMP3  it3   ictl  vdd  vdd sky130_fd_pr__pfet_01v8 w=5   l=1    ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP4  it4   ictl  vdd  vdd sky130_fd_pr__pfet_01v8 w=5   l=1    ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP5  it5   ictl  vdd  vdd sky130_fd_pr__pfet_01v8 w=5   l=1    ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP6  it6   ictl  vdd  vdd sky130_fd_pr__pfet_01v8 w=5   l=1    ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP7  it7   ictl  vdd  vdd sky130_fd_pr__pfet_01v8 w=20  l=1    ad=5.8  as=5.8  pd=40.58 ps=40.58  $ stage 7, 10 uA
XMPCZ ictl  en    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58   $ tails off while disabled

* ----------------------------------------------------------------------------
*  Wire loads
* ----------------------------------------------------------------------------
Cw_enb   enb   vss 5f
Cw_nbm   nbm   vss 2f
Cw_pref  pref  vss 3f
Cw_vcm   vcm   vss 10f
Cw_ictl  ictl  vss 10f
Cw_it1   it1   vss 5f
Cw_it2   it2   vss 5f
Cw_it3   it3   vss 5f
Cw_it4   it4   vss 5f
Cw_it5   it5   vss 5f
Cw_it6   it6   vss 5f
Cw_it7   it7   vss 5f
Cw_ibdet ibdet vss 5f
Cw_ibloop ibloop vss 5f

.ends bias_gen
