* ============================================================================
*  ref_ladder.spice      resistor ladder for the amplitude reference
* ============================================================================

.subckt ref_ladder vdd vss en refp refn refcm vsc

* ----------------------------------------------------------------------------
*  String, 45 kOhm from vdd, 40 uA
* ----------------------------------------------------------------------------
* refcm sits at 0.61 vdd. refp - refn is 0.0328 vdd (59 mV at 1.8 V) rather
* than the 70.7 mV RMS of a 100 mV peak tone, because the detector's coupling
* caps pass 0.83 of the tone and its pairs run near threshold. The tap was set
* from the detector run at tt for a 200 mVpp lock. The string is kept low in
* value because the detector's 8 pF coupling capacitors dump their charge
* into refcm when the outputs move at enable, and refcm must recover within
* the precharge.
XRtop1   vdd    top    vss sky130_fd_pr__res_high_po w=0.35 l=8.16    $ 8.35 kOhm
XRtop2   top    refp   vss sky130_fd_pr__res_high_po w=0.35 l=8.25    $ 8.45 kOhm
XRp      refp   refcm  vss sky130_fd_pr__res_high_po w=4    l=8.77    $ 0.74 kOhm, 35 um2 for matching
XRn      refcm  refn   vss sky130_fd_pr__res_high_po w=4    l=8.77    $ 0.74 kOhm
XRbot1   refn   bottom vss sky130_fd_pr__res_high_po w=0.35 l=13.21   $ 13.4 kOhm
XRbot2   bottom vsc    vss sky130_fd_pr__res_high_po w=0.35 l=6.5     $ 6.65 kOhm
XRbot3   vsc    foot   vss sky130_fd_pr__res_high_po w=0.35 l=6.5     $ 6.65 kOhm, vsc at 0.148 vdd

* ----------------------------------------------------------------------------
*  Enable switch
* ----------------------------------------------------------------------------
XMen     foot   en     vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=36.64 ps=54.96   $ about 20 Ohm on, 0.3 % of the vsc tap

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
