* ============================================================================
*  rms_det.spice      source-coupled RMS detector and reference pair
* ============================================================================

.subckt rms_det vdd vss sigp sign refp refn refcm ibn vsig vref pre preb

* ----------------------------------------------------------------------------
*  Input coupling
* ----------------------------------------------------------------------------
XCcp    sigp    gatep   sky130_fd_pr__cap_mim_m3_1 w=30 l=30                   $ 1.8 pF, 14x the gate node
XCcn    sign    gaten   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* Gate bias kept low in value so that the signal pair's common mode follows
* refcm within 0.1 us, as the reference pair's does at once.
XRbp    gatep   refcm   vss sky130_fd_pr__res_high_po w=0.35 l=49.28           $ 50 kOhm, corner 1.7 MHz
XRbn    gaten   refcm   vss sky130_fd_pr__res_high_po w=0.35 l=49.28
Xprep   gatep   refcm   pre preb vdd vss bootsw
Xpren   gaten   refcm   pre preb vdd vss bootsw

* ----------------------------------------------------------------------------
*  Signal and reference pairs
* ----------------------------------------------------------------------------
* Each device runs at 1 uA near threshold (Vov about 0). A 100 mV peak tone
* lifts the common source by about 10 mV at tt.
XMsp    vdd     gatep   vsig    vss sky130_fd_pr__nfet_01v8 w=10 l=2.5 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ 25 um2, 1 mV sigma between pairs
XMsn    vdd     gaten   vsig    vss sky130_fd_pr__nfet_01v8 w=10 l=2.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMrp    vdd     refp    vref    vss sky130_fd_pr__nfet_01v8 w=10 l=2.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMrn    vdd     refn    vref    vss sky130_fd_pr__nfet_01v8 w=10 l=2.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ----------------------------------------------------------------------------
*  Tails from ibn
* ----------------------------------------------------------------------------
XMdiode ibn     ibn     vss     vss sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58      $ 2 uA, Vov 0.15 for tail matching
XMtails vsig    ibn     vss     vss sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMtailr vref    ibn     vss     vss sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58

* The filter caps start near refcm and 2 uA would take over 1 us to pull them
* down, so each tail gets 10 uA more while pre is high.
XMbsts  boosts  pre     vss     vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbstr  boostr  pre     vss     vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbsis  vsig    ibn     boosts  vss sky130_fd_pr__nfet_01v8 w=15 l=6 ad=4.35 as=4.35 pd=30.58 ps=30.58   $ 10 uA
XMbsir  vref    ibn     boostr  vss sky130_fd_pr__nfet_01v8 w=15 l=6 ad=4.35 as=4.35 pd=30.58 ps=30.58

* ----------------------------------------------------------------------------
*  Ripple filter, pole near 2 MHz with 1/(2 gm)
* ----------------------------------------------------------------------------
XCfs1   vsig    vss     sky130_fd_pr__cap_mim_m3_1 w=30 l=30                   $ 3.7 pF with the op-amp gates
XCfs2   vsig    vss     sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCfr1   vref    vss     sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCfr2   vref    vss     sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ----------------------------------------------------------------------------
*  Wire loads
* ----------------------------------------------------------------------------
Cw_gatep gatep  vss 2f
Cw_gaten gaten  vss 2f
Cw_vsig  vsig   vss 3f
Cw_vref  vref   vss 3f
Cw_ibn   ibn    vss 1f

.ends rms_det
