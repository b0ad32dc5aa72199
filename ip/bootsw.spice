* ============================================================================
*  bootsw.spice      bootstrapped nfet switch for mid-rail nodes
* ============================================================================

.subckt bootsw a b pre preb vdd vss

* ----------------------------------------------------------------------------
*  Main switch and bottom-plate follower
* ----------------------------------------------------------------------------
XMmain      a       gate    b       vss     sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 2 kOhm at ss_cold with Vgs held at vdd
XMbottom    bottom  gate    a       vss     sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58   $ lifts the bottom plate to the node

* ----------------------------------------------------------------------------
*  Boost capacitor and its charge path
* ----------------------------------------------------------------------------
XCboost     boost   bottom  sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                                $ 210 fF, 10x the drawn gate node
* The discharge device is long so that the gate falls before the bottom
* plate does. A fast discharge pulls pin a down through XMbottom on opening.
XMdischarge bottom  preb    vss     vss     sky130_fd_pr__nfet_01v8 w=0.5 l=1    ad=0.15 as=0.15 pd=1.58 ps=1.58
XMcharge    boost   gate    vdd     boost   sky130_fd_pr__pfet_01v8 w=0.5 l=0.5  ad=0.15 as=0.15 pd=1.58 ps=1.58   $ well on the boosted node

* ----------------------------------------------------------------------------
*  Gate drive from the boosted plate
* ----------------------------------------------------------------------------
XMpass      gate    control boost   boost   sky130_fd_pr__pfet_01v8 w=1   l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58   $ long channel, 44 nA at 0.15 um when off at ff_hot
XMrelease   control pre     vdd     vdd     sky130_fd_pr__pfet_01v8 w=0.5 l=0.5  ad=0.15 as=0.15 pd=1.58 ps=1.58   $ holds the pass device off while charging
XMfollow    control gate    bottom  vss     sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58   $ pass gate tracks the bottom plate
* The follower needs the gate high to conduct, so this device starts the boost
* from the discharged bottom plate when pre rises.
XMkick      control pre     bottom  vss     sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* ----------------------------------------------------------------------------
*  Gate pull-down
* ----------------------------------------------------------------------------
XMshield    gate    vdd     clamp   vss     sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58   $ keeps the boosted gate off the lower device
XMpulldown  clamp   preb    vss     vss     sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

.ends bootsw
