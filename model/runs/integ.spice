* ============================================================================
*  integ.spice      linear stage gm, pole, gain and cubic term
* ============================================================================

* ----------------------------------------------------------------------------
*  Bias
* ----------------------------------------------------------------------------
* The master needs its clock, and .ac starts from an operating point, so
* bias_gen supplies vcm alone and the tail pins get a fixed reference. The
* second reference, 1.3 times the first, gives gm against tail current.
vdd      vdd     0 {vdd}
ven      en      0 {vdd}
ibias    0       ibias 10u
ribias   ibias   0 10meg
vphi1    phi1    0 {vdd}
vphi2    phi2    0 0
vvsc     vsc     0 {0.148*vdd}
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
ribdet   ibdet   0 100k
ribloop  ibloop  0 100k

.param tail_ref = 2.37u
iref     vdd     iref  {tail_ref}
iref2    vdd     iref2 {tail_ref}
iref3    vdd     iref3 {tail_ref}

* ----------------------------------------------------------------------------
*  Loaded stage, the next stage as its load
* ----------------------------------------------------------------------------
evcm     vcmbuf  0 vcm 0 1
vinp     inp     vcmbuf dc 0 ac 0.5 sin(0 {amp/2} 10meg)
vinn     inn     vcmbuf dc 0 ac 0.5 180 sin(0 {-amp/2} 10meg)
.param amp = 0.06
vpreoff  preoff  0 0
vprebon  prebon  0 {vdd}

vmeasp   inp     stinp 0
vmeasn   inn     stinn 0
xstage   vdd 0 stinp stinn vcm outp  outn  cmout  iref vcm preoff prebon integ
xnext    vdd 0 outp outn cmout nextp nextn nextcm iref3 vcm preoff prebon integ

* ----------------------------------------------------------------------------
*  Stage with its outputs shorted for ac
* ----------------------------------------------------------------------------
xshort   vdd 0 inp  inn  vcm   shp   shn   shcm   iref2 vcm preoff prebon integ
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

* Input admittance, the load that this stage puts on the one before it
let y_in10 = ac1.i(vmeasp) - ac1.i(vmeasn)
let y_in30 = ac2.i(vmeasp) - ac2.i(vmeasn)
let y_in10_re = real(y_in10)
let y_in10_im = imag(y_in10)
let y_in30_re = real(y_in30)
let y_in30_im = imag(y_in30)
print y_in10_re y_in10_im y_in30_re y_in30_im

* Same at 1.3 times the tail
alterparam tail_ref = 3.081u
reset
ac lin 1 30meg 30meg
let i_short_30_high = abs(i(vshp) - i(vshn))
print i_short_30_high
alterparam tail_ref = 2.37u
reset

* Large-signal tone, five periods after the coupling network settles
tran 0.1n 1u 0.5u 0.1n
linearize v(outp) v(outn)
let vout = v(outp) - v(outn)
wrdata integ_tone.txt vout
.endc
.end
