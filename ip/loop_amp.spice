* ============================================================================
*  loop_amp.spice      fixed-middle stand-in for the loop amplifier
* ============================================================================
* Stand-in with the loop amplifier's ports. It steers exactly half of itrim
* into isum and leaves the amplitude unregulated, so the chain runs at the
* middle of the trim.

.subckt loop_amp vdd vss vsig vref itrim isum ibloop pre preb hold holdb enb

* ----------------------------------------------------------------------------
*  Gate bias, a tenth of vdd
* ----------------------------------------------------------------------------
* The pair's common source then sits near 1.2 V, inside the trim interface.
XMen     head    enb     vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XRtop    head    vmid    vss  sky130_fd_pr__res_high_po w=0.35 l=540   $ 500 kOhm, 3.3 uA
XRbot    vmid    vss     vss  sky130_fd_pr__res_high_po w=0.35 l=60    $ 55 kOhm

* ----------------------------------------------------------------------------
*  Steering pair
* ----------------------------------------------------------------------------
XMkeep   isum    vmid    itrim vdd  sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMdump   vss     vmid    itrim vdd  sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ----------------------------------------------------------------------------
*  Wire loads
* ----------------------------------------------------------------------------
Cw_vmid  vmid    vss 2f
Cw_head  head    vss 1f
Cw_itrim itrim   vss 3f

.ends loop_amp
