* ============================================================================
*  slew.spice      stage 1 slew current, C1 and leak
* ============================================================================

vdd      vdd     0 {vdd}
ven      en      0 pwl(0 0 0.2u 0 0.21u {vdd})
ibias    0       ibias 10u
ribias   ibias   0 10meg
vsq      sq_src  0 pulse(0 {vdd} 0 10n 10n 40n 100n)
rsq      sq_src  sq_in 1k

xbuf     vdd 0 sq_in en sqp sqn clk phi1 phi2 sq_buf
xbias    vdd 0 ibias en enb phi1 phi2 vsc it1s it2 it3 it4 it5 it6 it7
+        itrim isum vcm ibdet ibloop bias_gen
xladder  vdd 0 en refp refn refcm vsc ref_ladder
vit1     it1s    it1 0
ritrim   itrim   isum 1k
rit3     it3     0 100k
rit4     it4     0 100k
rit5     it5     0 100k
rit6     it6     0 100k
rit7     it7     0 10k
ribdet   ibdet   0 100k
ribloop  ibloop  0 100k

* ----------------------------------------------------------------------------
*  Stage 1 into stage 2
* ----------------------------------------------------------------------------
vpreoff  preoff  0 0
vprebon  prebon  0 {vdd}
x1       vdd 0 sqp sqn o1p o1n cm1 it1 vcm integ_slew
x2       vdd 0 o1p o1n cm1 o2p o2n cm2 it2 vcm preoff prebon integ

.control
set num_threads=1
* From power-down, as the master starts in the chain. Its stage-1 current
* takes up to 1.4 us to settle within 1 %.
tran 0.2n 3u 0 0.2n

* Reference current over the last cycle; the tail is four of its fingers
meas tran slew_ref avg i(vit1) from=2.9u to=3u
let slew_current = 4*abs(slew_ref)

* Triangle over the last cycle, and its slope between 30 and 70 % of a ramp
let vd = v(o1p) - v(o1n)
meas tran tri_max max vd from=2.9u to=3u
meas tran tri_min min vd from=2.9u to=3u
let triangle_pp = tri_max - tri_min
let level_low  = tri_min + 0.3*triangle_pp
let level_high = tri_min + 0.7*triangle_pp
meas tran t_low  when vd=$&level_low  rise=last
meas tran t_high when vd=$&level_high rise=last
let slew_slope = 0.4*triangle_pp/(t_high - t_low)
print slew_current triangle_pp slew_slope

* Triangle over the last five periods, for its harmonics
linearize v(o1p) v(o1n)
let vtri = v(o1p) - v(o1n)
wrdata slew_tone.txt vtri
.endc
.end
