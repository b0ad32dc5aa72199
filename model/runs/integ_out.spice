* ============================================================================
*  integ_out.spice      output stage gm, pole, gain and cubic term
* ============================================================================

* ----------------------------------------------------------------------------
*  Bias
* ----------------------------------------------------------------------------
* Fixed tail references as in the linear stage run, four times theirs as
* the mirrors in bias_gen give stage 7.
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

.param tail_ref = 9.48u
iref     vdd     iref  {tail_ref}
iref2    vdd     iref2 {tail_ref}

* ----------------------------------------------------------------------------
*  Loaded stage: receiver load, detector and ladder
* ----------------------------------------------------------------------------
evcm     vcmbuf  0 vcm 0 1
vinp     inp     vcmbuf dc 0 ac 0.5 sin(0 {amp/2} 10meg)
vinn     inn     vcmbuf dc 0 ac 0.5 180 sin(0 {-amp/2} 10meg)
.param amp = 0.04
vpreoff  preoff  0 0
vprebon  prebon  0 {vdd}

xstage   vdd 0 inp inn vcm outp outn iref vcm preoff prebon integ_out
rload    outp    outn 10k
cloadp   outp    0 1p
cloadn   outn    0 1p
xladder  vdd 0 en refp refn refcm vsc ref_ladder
xdet     vdd 0 outp outn refp refn refcm ibdet vsig vref preoff prebon prebon preoff rms_det

* ----------------------------------------------------------------------------
*  Stage with its outputs shorted for ac
* ----------------------------------------------------------------------------
xshort   vdd 0 inp inn vcm shp shn iref2 vcm preoff prebon integ_out
cshp     shp     shpac 1
cshn     shn     shnac 1
vshp     shpac   0 0
vshn     shnac   0 0

.control
set num_threads=1

* Loaded gain and short-circuit current at the tone and its third harmonic
foreach f 10meg 30meg
  ac lin 1 $f $f
end
let h10    = ac1.v(outp) - ac1.v(outn)
let h30    = ac2.v(outp) - ac2.v(outn)
let h10_re = real(h10)
let h10_im = imag(h10)
let h30_re = real(h30)
let h30_im = imag(h30)
let i_short_10 = abs(ac1.i(vshp) - ac1.i(vshn))
let i_short_30 = abs(ac2.i(vshp) - ac2.i(vshn))
print h10_re h10_im h30_re h30_im i_short_10 i_short_30

alterparam tail_ref = 12.324u
reset
ac lin 1 30meg 30meg
let i_short_30_high = abs(i(vshp) - i(vshn))
print i_short_30_high
alterparam tail_ref = 9.48u
reset

* Large-signal tone, five periods after the coupling network settles
tran 0.1n 1u 0.5u 0.1n
linearize v(outp) v(outn)
let vout = v(outp) - v(outn)
wrdata integ_out_tone.txt vout
.endc
.end
