* ============================================================================
*  ref_ladder.spice      resistor ladder for the amplitude reference
* ============================================================================

.subckt ref_ladder vdd vss en refp refn refcm vsc

* ----------------------------------------------------------------------------
*  String, 180 kOhm from vdd, 10 uA
* ----------------------------------------------------------------------------
* refcm sits at 0.61 vdd. refp - refn is 0.0328 vdd (59 mV at 1.8 V) rather
* than the 70.7 mV RMS of a 100 mV peak tone, because the detector's coupling
* caps pass 0.83 of the tone and its pairs run near threshold. The tap was set
* from the detector run at tt for a 200 mVpp lock.
XRtop1   vdd    top    vss sky130_fd_pr__res_high_po w=0.35 l=32.63   $ 33.4 kOhm
XRtop2   top    refp   vss sky130_fd_pr__res_high_po w=0.35 l=33.0    $ 33.8 kOhm
XRp      refp   refcm  vss sky130_fd_pr__res_high_po w=2    l=17.54   $ 2.95 kOhm, 2 um wide for matching
XRn      refcm  refn   vss sky130_fd_pr__res_high_po w=2    l=17.54   $ 2.95 kOhm
XRbot1   refn   bottom vss sky130_fd_pr__res_high_po w=0.35 l=52.83   $ 53.6 kOhm
XRbot2   bottom vsc    vss sky130_fd_pr__res_high_po w=0.35 l=25.98   $ 26.6 kOhm
XRbot3   vsc    foot   vss sky130_fd_pr__res_high_po w=0.35 l=25.98   $ 26.6 kOhm, vsc at 0.148 vdd

* ----------------------------------------------------------------------------
*  Enable switch
* ----------------------------------------------------------------------------
XMen     foot   en     vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ about 75 Ohm on, 0.3 % of the vsc tap

* ----------------------------------------------------------------------------
*  Wire loads
* ----------------------------------------------------------------------------
Cw_refp   refp   vss 3f
Cw_refn   refn   vss 3f
Cw_refcm  refcm  vss 3f
Cw_vsc    vsc    vss 3f
Cw_top    top    vss 1f
Cw_bottom bottom vss 1f
Cw_foot   foot   vss 1f

.ends ref_ladder
