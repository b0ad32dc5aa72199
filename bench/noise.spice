liftone output noise bench
* ============================================================================
*  noise.spice      output noise of the linear stages, .noise estimate
* ============================================================================

.include ip/bias_gen.spice
.include ip/bootsw.spice
.include ip/integ.spice
.include ip/integ_out.spice

* ----------------------------------------------------------------------------
*  Bias at the middle of the trim
* ----------------------------------------------------------------------------
* .noise works about an operating point, and the master makes no current
* without its clock. bias_gen therefore supplies vcm only, with its phases
* held, and the tail pins get the master's mid-trim shares at tt from the
* master bench. The master's own noise is left out.
vdd      vdd     0 {vdd}
ven      en      0 {vdd}
ibias    0       ibias 10u
ribias   ibias   0 10meg
vphi1    phi1    0 {vdd}
vphi2    phi2    0 0
vvsc     vsc     0 {0.148*vdd}
xbias    vdd 0 ibias en enb phi1 phi2 vsc it1 bit2 bit3 bit4 bit5 bit6 bit7
+        itrim isum vcm ibdet ibloop bias_gen
rit1     it1     0 100k
rbit2    bit2    0 100k
rbit3    bit3    0 100k
rbit4    bit4    0 100k
rbit5    bit5    0 100k
rbit6    bit6    0 100k
rbit7    bit7    0 10k
ritrim   itrim   isum 1k
ribdet   ibdet   0 100k
ribloop  ibloop  0 100k

iit2     vdd     it2 2.37u
iit3     vdd     it3 2.37u
iit4     vdd     it4 2.37u
iit5     vdd     it5 2.37u
iit6     vdd     it6 2.37u
iit7     vdd     it7 9.48u

* ----------------------------------------------------------------------------
*  Stages 2 to 7 into the receiver load
* ----------------------------------------------------------------------------
* Stage 1's triangle is a large signal, so its input here is a quiet common
* mode through the coupling network of stage 2.
evcm     vcmbuf  0 vcm 0 1
vinp     inp     vcmbuf dc 0 ac 0.5
vinn     inn     vcmbuf dc 0 ac 0.5 180
vpreoff  preoff  0 0
vprebon  prebon  0 {vdd}

x2       vdd 0 inp inn vcm   o2p o2n cm2 it2 vcm preoff prebon integ
x3       vdd 0 o2p o2n cm2   o3p o3n cm3 it3 vcm preoff prebon integ
x4       vdd 0 o3p o3n cm3   o4p o4n cm4 it4 vcm preoff prebon integ
x5       vdd 0 o4p o4n cm4   o5p o5n cm5 it5 vcm preoff prebon integ
x6       vdd 0 o5p o5n cm5   o6p o6n cm6 it6 vcm preoff prebon integ
x7       vdd 0 o6p o6n cm6   outp outn   it7 vcm preoff prebon integ_out
rload    outp    outn    10k
cloadp   outp    0       1p
cloadn   outn    0       1p

* ----------------------------------------------------------------------------
*  Noise over the receiver's band and at the tone
* ----------------------------------------------------------------------------
* The receiver's band is taken as 100 kHz to 100 MHz. The tone is 200 mVpp,
* 70.7 mVrms. ngspice's KLU solver breaks .noise, so the sparse one is set.
.options sparse
.control
set num_threads=1
set sqrnoise

noise v(outp,outn) vinp dec 50 100k 100meg
setplot noise2
let output_noise_uv = 1e6*sqrt(onoise_total)
let snr_db          = 20*log10(70.7e-3/sqrt(onoise_total))
print output_noise_uv
print snr_db

* 10 MHz is point 100 of the sweep, two decades of 50 points above 100 kHz.
setplot noise1
let tone_point = 100
if abs(frequency[tone_point]/10meg - 1) > 1e-6
  echo "noise: point $&tone_point is not at 10 MHz"
else
  let density_nv = 1e9*sqrt(onoise_spectrum[tone_point])
  print density_nv
end
.endc
.end
