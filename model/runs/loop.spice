* ============================================================================
*  loop.spice      loop integrator rate, preset and trim transconductance
* ============================================================================
* No tone reaches the detector, so its error sits at full scale. After hold
* falls the control climbs from the preset at the integrator's rate, and the
* stage-2 tail follows it.

vdd      vdd     0 {vdd}
ibias    0       ibias 10u
ribias   ibias   0 10meg
vsq      sq_src  0 pulse(0 {vdd} 0 10n 10n 40n 100n)
rsq      sq_src  sq_in 1k
ven      ensrc   0 pwl(0 0 0.1u 0 0.11u {vdd})
rven     ensrc   en 1k
vpre     presrc  0 pwl(0 0 0.2u 0 0.201u {vdd} 1u {vdd} 1.001u 0)
vpreb    prebsrc 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0 1u 0 1.001u {vdd})
vhold    holdsrc 0 pwl(0 {vdd} 1.8u {vdd} 1.801u 0)
vholdb   holdbsrc 0 pwl(0 0 1.8u 0 1.801u {vdd})
rpre     presrc  pre   1k
rpreb    prebsrc preb  1k
rhold    holdsrc hold  1k
rholdb   holdbsrc holdb 1k

xbuf     vdd 0 sq_in en sqp sqn clk phi1 phi2 sq_buf
xbias    vdd 0 ibias en enb phi1 phi2 vsc it1 it2s it3 it4 it5 it6 it7
+        itrim isum vcm ibdet ibloop bias_gen
xladder  vdd 0 en refp refn refcm vsc ref_ladder
xdet     vdd 0 outp outn refp refn refcm ibdet vsig vref pre preb hold holdb rms_det
xloop    vdd 0 vsig vref itrim isum ibloop pre preb hold holdb enb loop_amp

* ----------------------------------------------------------------------------
*  Loads
* ----------------------------------------------------------------------------
* The outputs sit at vcm, and each tail pin goes into its stage's diode.
rcmp     vcm     outp 5k
rcmn     vcm     outn 5k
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
tran 0.2n 2.4u 0 0.2n

* Preset over the last cycle before hold falls
meas tran loop_preset_v avg v(xloop.out) from=1.7u to=1.8u
meas tran tail_preset   avg i(vit2) from=1.7u to=1.8u

* Climb from 1.9 to 2.3 us, both ends averaged over a cycle
meas tran out_a  avg v(xloop.out) from=1.9u to=2.0u
meas tran out_b  avg v(xloop.out) from=2.2u to=2.3u
meas tran tail_a avg i(vit2) from=1.9u to=2.0u
meas tran tail_b avg i(vit2) from=2.2u to=2.3u
let err = v(vsig) - v(vref)
meas tran loop_error avg err from=1.9u to=2.3u
let loop_rate  = (out_b - out_a)/0.3u
let loop_k     = -loop_rate/loop_error
let loop_gain  = ((tail_b - tail_a)/tail_preset)/(out_b - out_a)
let loop_tail_ua = abs(tail_preset)/1u
meas tran vcm_v avg v(vcm) from=1.7u to=1.8u
let loop_vcm_v = vcm_v
print loop_preset_v loop_k loop_gain loop_tail_ua loop_error loop_vcm_v
.endc
.end
