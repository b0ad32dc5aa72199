* ============================================================================
*  rms_det.spice      source-coupled RMS detector and reference pair
* ============================================================================

.subckt rms_det vdd vss sigp sign refp refn refcm ibn vsig vref pre preb holdb enb

* ----------------------------------------------------------------------------
*  Input coupling
* ----------------------------------------------------------------------------
* The 400 um2 gates load the coupling node with about 1.7 pF, so each
* coupling capacitor is 8 pF and passes 0.83 of the tone.
XCcp    sigp    gatep   sky130_fd_pr__cap_mim_m3_1 w=63 l=63                   $ 8 pF
XCcn    sign    gaten   sky130_fd_pr__cap_mim_m3_1 w=63 l=63
XRbp    gatep   refcm   vss sky130_fd_pr__res_high_po w=0.35 l=49.28           $ 50 kOhm, corner 0.33 MHz
XRbn    gaten   refcm   vss sky130_fd_pr__res_high_po w=0.35 l=49.28
* The coupling nodes stay on refcm until hold falls, not only until pre
* falls. Left on the 50 kOhm resistors they settle with about 0.7 us, and a
* few mV of common mode then reads as a fifth of the amplitude.
Xprep   gatep   refcm   couple  coupleb vdd vss bootsw
Xpren   gaten   refcm   couple  coupleb vdd vss bootsw

* ----------------------------------------------------------------------------
*  Coupling switch control, hold and en
* ----------------------------------------------------------------------------
* hold is high all through power-down, and a switch left on that long loses
* its boost to leakage within milliseconds. en opens the switches while the
* macro is off, so every enable closes them from a freshly charged boost.
* The gates are 0.5 um long, because the off pfet of the NOR stands with
* the whole supply across it in power-down.
XMcnp1  cn1     holdb   vdd     vdd sky130_fd_pr__pfet_01v8 w=1   l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcnp2  couple  enb     cn1     vdd sky130_fd_pr__pfet_01v8 w=1   l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcnn1  couple  holdb   vss     vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5  ad=0.15 as=0.15 pd=1.58 ps=1.58
XMcnn2  couple  enb     vss     vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5  ad=0.15 as=0.15 pd=1.58 ps=1.58
XMcip   coupleb couple  vdd     vdd sky130_fd_pr__pfet_01v8 w=1   l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcin   coupleb couple  vss     vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5  ad=0.15 as=0.15 pd=1.58 ps=1.58

* ----------------------------------------------------------------------------
*  Signal and reference pairs
* ----------------------------------------------------------------------------
* Each device runs at 1 uA near threshold, where the voff term counts in
* full (7.8 mV um in all), so 400 um2 gives 0.39 mV between vsig and vref.
XMsp    vdd     gatep   vsig    vss sky130_fd_pr__nfet_01v8 w=80 l=5 ad=23.2 as=23.2 pd=160.58 ps=160.58   $ 400 um2
XMsn    vdd     gaten   vsig    vss sky130_fd_pr__nfet_01v8 w=80 l=5 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMrp    vdd     refp    vref    vss sky130_fd_pr__nfet_01v8 w=80 l=5 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMrn    vdd     refn    vref    vss sky130_fd_pr__nfet_01v8 w=80 l=5 ad=23.2 as=23.2 pd=160.58 ps=160.58

* ----------------------------------------------------------------------------
*  Tails from ibn
* ----------------------------------------------------------------------------
* A tail mismatch dI/I moves its output by n VT dI/I. Vov is kept near
* 0.2 V (not higher) because vsig sits at 0.25 V at ss_cold.
XMdiode ibn     ibn     vss     vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ 2 uA, 160 um2
XMtails vsig    ibn     vss     vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ 0.1 mV at the output
XMtailr vref    ibn     vss     vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ----------------------------------------------------------------------------
*  Pull-down at the start of the precharge
* ----------------------------------------------------------------------------
* The op-amp's 1200 um2 gate on vref, and the filter on vsig, are kicked up
* near vdd as the biases start, and 2 uA tails would take microseconds to
* bring them down. Both are pulled down for about 0.25 us after pre rises,
* and end early enough that they have settled on their tails when pre falls,
* since the integrator keeps any later step of vref.
XRdly   pre     dly     vss sky130_fd_pr__res_high_po w=0.35 l=860              $ 800 kOhm
XCdly   dly     vss     sky130_fd_pr__cap_mim_m3_1 w=12 l=12                    $ 0.3 pF, about 0.25 us
XMdlyn  dlyb    dly     vss     vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMdlyp  dlyb    dly     vdd     vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpsr   vref    pre     pullr   vss sky130_fd_pr__nfet_01v8 w=1   l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpsr2  pullr   dlyb    vss     vss sky130_fd_pr__nfet_01v8 w=1   l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58   $ tens of uA, limited by the follower
XMpss   vsig    pre     pulls   vss sky130_fd_pr__nfet_01v8 w=1   l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpss2  pulls   dlyb    vss     vss sky130_fd_pr__nfet_01v8 w=1   l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
*  Ripple filter, pole near 2 MHz with 1/(2 gm)
* ----------------------------------------------------------------------------
* vref already carries the op-amp's 1200 um2 input gate, so only vsig gets
* a capacitor.
XCfs1   vsig    vss     sky130_fd_pr__cap_mim_m3_1 w=30 l=30                   $ 1.8 pF
XCfs2   vsig    vss     sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ----------------------------------------------------------------------------
*  Wire loads
* ----------------------------------------------------------------------------
Cw_gatep gatep  vss 3f
Cw_gaten gaten  vss 3f
Cw_vsig  vsig   vss 3f
Cw_vref  vref   vss 3f
Cw_ibn   ibn    vss 1f
Cw_dly   dly    vss 1f
Cw_dlyb  dlyb   vss 1f
Cw_pullr pullr  vss 1f
Cw_pulls pulls  vss 1f
Cw_couple  couple  vss 2f
Cw_coupleb coupleb vss 2f
Cw_cn1     cn1     vss 1f

.ends rms_det
