liftone offset bench
* ============================================================================
*  offset.spice      net offset of the amplitude loop and detector scale
* ============================================================================

.include ip/bootsw.spice
.include ip/rms_det.spice
.include ip/loop_amp.spice

* ----------------------------------------------------------------------------
*  Supply, bias and control pins
* ----------------------------------------------------------------------------
vdd      vdd     0 {vdd}
vrefcm   refcm   0 {0.61*vdd}
ibdet    vdd     ibdet  2u
ibloop   vdd     ibloop 2u
itrim    vdd     itrim  3.5u
visum    isum    0 0.7
vpre     pre     0 0
vpreb    preb    0 {vdd}
vhold    hold    0 0
vholdb   holdb   0 {vdd}
venb     enb     0 0

* ----------------------------------------------------------------------------
*  Detector and loop at zero tone and zero reference
* ----------------------------------------------------------------------------
* The op-amp integrates, so the bench closes its DC loop with an ideal source
* between vsig and the op-amp input that holds the output on the replica
* gate (x = 0.5). The net offset is then vsig - vref less the op-amp's own
* input difference.
xdet     vdd 0 refcm refcm refcm refcm refcm ibdet vsig vref pre preb holdb enb rms_det
eclose   inp     vsig   xloop.out xloop.replica 1
xloop    vdd 0 inp vref itrim isum ibloop pre preb hold holdb enb     loop_amp

* ----------------------------------------------------------------------------
*  Second detector with a 100 mV peak tone, for its full scale
* ----------------------------------------------------------------------------
ibscale  vdd     ibscale 2u
vtonep   tonep   refcm  dc 0 sin(0  0.05 10meg)
vtonen   tonen   refcm  dc 0 sin(0 -0.05 10meg)
vstep    toneon  0      pwl(0 0 1u 0 1.001u 1)
btonep   sigp    refcm  v = v(toneon)*v(tonep, refcm)
btonen   sign    refcm  v = v(toneon)*v(tonen, refcm)
xscale   vdd 0 sigp sign refcm refcm refcm ibscale scalesig scaleref pre preb holdb enb rms_det

.save v(xscale.gatep) v(sigp) v(vsig) v(vref) v(inp) v(xloop.out) v(xloop.replica) v(scalesig) v(scaleref)

.control
set num_threads=1

* ----------------------------------------------------------------------------
*  Net offset at the op-amp's balance
* ----------------------------------------------------------------------------
op
let detector_offset_mv = 1000*(v(vsig) - v(vref))
let opamp_offset_mv    = 1000*(v(inp) - v(vref))
let offset_mv          = detector_offset_mv - opamp_offset_mv
let balance_v          = v(xloop.out)
let vsig_v             = v(vsig)
print detector_offset_mv opamp_offset_mv offset_mv balance_v vsig_v

* ----------------------------------------------------------------------------
*  Full scale, tone switched on at 1 us
* ----------------------------------------------------------------------------
tran 1n 4u 0 1n
let scale_diff = v(scalesig) - v(scaleref)
meas tran scale_before avg scale_diff from=0.6u to=1u
meas tran scale_after  avg scale_diff from=3.6u to=4u
let vfs_mv = 1000*(scale_after - scale_before)
meas tran gate_pp pp v(xscale.gatep) from=3.6u to=4u
print vfs_mv gate_pp
.endc

.end
