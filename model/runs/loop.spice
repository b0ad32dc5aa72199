* ============================================================================
*  loop.spice      loop integrator rate, preset and trim transconductance
* ============================================================================
* The detector runs on a 180 mVpp tone and sets vref, but the integrator's
* input is vref plus 2 mV through the follower's impedance. The detector's
* vsig takes microseconds to come down after enable, and read directly it
* drove the integrator to its rail within this run. hold falls at 2 us
* because at ss_cold vref is still settling at 1.2 us and the op-amp is not
* yet in regulation. After hold falls the
* control falls from the preset and the stage-2 tail follows it.

vdd      vdd     0 {vdd}
ibias    0       ibias 10u
ribias   ibias   0 10meg
vsq      sq_src  0 pulse(0 {vdd} 0 10n 10n 40n 100n)
rsq      sq_src  sq_in 1k
ven      ensrc   0 pwl(0 0 0.1u 0 0.11u {vdd})
rven     ensrc   en 1k
vpre     presrc  0 pwl(0 0 0.2u 0 0.201u {vdd} 0.6u {vdd} 0.601u 0)
vpreb    prebsrc 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0 0.6u 0 0.601u {vdd})
vhold    holdsrc 0 pwl(0 {vdd} 2.0u {vdd} 2.001u 0)
vholdb   holdbsrc 0 pwl(0 0 2.0u 0 2.001u {vdd})
rpre     presrc  pre   1k
rpreb    prebsrc preb  1k
rhold    holdsrc hold  1k
rholdb   holdbsrc holdb 1k

xbuf     vdd 0 sq_in en sqp sqn clk phi1 phi2 sq_buf
xbias    vdd 0 ibias en enb phi1 phi2 vsc it1 it2s it3 it4 it5 it6 it7
+        itrim isum vcm ibdet ibloop bias_gen
xladder  vdd 0 en refp refn refcm vsc ref_ladder
xdet     vdd 0 outp outn refp refn refcm ibdet vsigdet vref pre preb holdb enb rms_det
evsig    vsigsrc 0 vref 0 1
vstep    vsigsrc vsigoff -2m
rvsig    vsigoff vsig 20k
xloop    vdd 0 vsig vref itrim isum ibloop pre preb hold holdb enb loop_amp

* ----------------------------------------------------------------------------
*  Loads
* ----------------------------------------------------------------------------
* The tone is centred on vcm, and each tail pin goes into its stage's diode.
bsrcp    srcp    0 v = v(vcm) + 0.045*sin(2*pi*10e6*time)
bsrcn    srcn    0 v = v(vcm) - 0.045*sin(2*pi*10e6*time)
rsrcp    srcp    outp 100
rsrcn    srcn    outn 100
cop      outp    0 1p
con      outn    0 1p
vit2     it2s    it2 0
xd1      it1 it1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2      it2 it2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd3      it3 it3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd4      it4 it4 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd5      it5 it5 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd6      it6 it6 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd7      it7 it7 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

.control
set num_threads=1
tran 0.2n 2.5u 0 0.2n

* Preset over the last cycle before hold falls
meas tran loop_preset_v avg v(xloop.out) from=1.9u to=2.0u
meas tran tail_preset   avg i(vit2) from=1.9u to=2.0u

* Climb from 2.1 to 2.5 us, both ends averaged over a cycle. The error is
* the integrator's own input, vsig against the summing node, and the
* summing node's own drift is taken off the output's.
meas tran out_a  avg v(xloop.out) from=2.1u to=2.2u
meas tran out_b  avg v(xloop.out) from=2.4u to=2.5u
meas tran sum_a  avg v(xloop.sum) from=2.1u to=2.2u
meas tran sum_b  avg v(xloop.sum) from=2.4u to=2.5u
meas tran tail_a avg i(vit2) from=2.1u to=2.2u
meas tran tail_b avg i(vit2) from=2.4u to=2.5u
let err = v(vsig) - v(xloop.sum)
meas tran loop_error avg err from=2.1u to=2.5u
let loop_rate  = ((out_b - out_a) - (sum_b - sum_a))/0.3u
let loop_k     = -loop_rate/loop_error
let loop_gain  = ((tail_b - tail_a)/tail_preset)/(out_b - out_a)
let loop_tail_ua = abs(tail_preset)/1u
meas tran vcm_v avg v(vcm) from=1.9u to=2.0u
let loop_vcm_v = vcm_v
print loop_preset_v loop_k loop_gain loop_tail_ua loop_error loop_vcm_v
.endc
.end
