* ============================================================================
*  detector.spice      detector law, full scale and ripple pole
* ============================================================================

vdd      vdd     0 {vdd}
ven      en      0 {vdd}
ibias    0       ibias 10u
ribias   ibias   0 10meg
vphi1    phi1    0 {vdd}
vphi2    phi2    0 0
xbias    vdd 0 ibias en enb phi1 phi2 vsc it1 it2 it3 it4 it5 it6 it7
+        itrim isum vcm ibdet ibloop bias_gen
ritrim   itrim   isum 1k
rit1     it1     0 100k
rit2     it2     0 100k
rit3     it3     0 100k
rit4     it4     0 100k
rit5     it5     0 100k
rit6     it6     0 100k
rit7     it7     0 10k
ribloop  ibloop  0 100k
xladder  vdd 0 en refp refn refcm vsc ref_ladder

* ----------------------------------------------------------------------------
*  Tone of 0, 60, 100 and 140 mV differential peak, 1 us each
* ----------------------------------------------------------------------------
* Driven through 100 Ohm, so the figures are against the pin amplitude.
bpeak    peak    0 v = time < 1u ? 0 : (time < 2u ? 0.06 : (time < 3u ? 0.1 : 0.14))
bsrcp    srcp    0 v = v(vcm) + 0.5*v(peak)*sin(2*pi*10e6*time)
bsrcn    srcn    0 v = v(vcm) - 0.5*v(peak)*sin(2*pi*10e6*time)
rsrcp    srcp    outp 100
rsrcn    srcn    outn 100
cloadp   outp    0 1p
cloadn   outn    0 1p
vpreoff  preoff  0 0
vprebon  prebon  0 {vdd}
xdet     vdd 0 outp outn refp refn refcm ibdet vsig vref preoff prebon prebon preoff rms_det

.control
set num_threads=1
tran 0.5n 4u 0 0.5n
let error = v(vsig) - v(vref)
meas tran error_0   avg error from=0.6u to=1u
meas tran error_60  avg error from=1.6u to=2u
meas tran error_100 avg error from=2.6u to=3u
meas tran error_140 avg error from=3.6u to=4u
let detector_error_0   = error_0
let detector_error_60  = error_60
let detector_error_100 = error_100
let detector_error_140 = error_140
print detector_error_0 detector_error_60 detector_error_100 detector_error_140

* Level of the detector outputs near lock, where the window compares them
meas tran vref_100 avg v(vref) from=2.6u to=3u
let detector_vref_v = vref_100
print detector_vref_v

* Ripple pole from the rise after the first step, 63 % of its way
let level_63 = error_0 + 0.632*(error_60 - error_0)
meas tran t_63 when error=$&level_63 rise=1 from=1u
let detector_tau = t_63 - 1u
print detector_tau
.endc
.end
