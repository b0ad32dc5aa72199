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

xstage   vdd 0 inp  inn  vcm   outp  outn  cmout  iref vcm preoff prebon integ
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

* Short-circuit current at 2 and 30 MHz, loaded gain at 10 MHz
foreach f 2meg 10meg 30meg
  ac lin 1 $f $f
end
let i_short_2  = abs(ac1.i(vshp) - ac1.i(vshn))
let i_short_30 = abs(ac3.i(vshp) - ac3.i(vshn))
let h10        = ac2.v(outp) - ac2.v(outn)
let h10_re     = real(h10)
let h10_im     = imag(h10)
print i_short_2 i_short_30 h10_re h10_im

* Same at 1.3 times the tail
alterparam tail_ref = 3.081u
reset
ac lin 1 30meg 30meg
let i_short_30_high = abs(i(vshp) - i(vshn))
print i_short_30_high
alterparam tail_ref = 2.37u
reset

* Cubic term from the large-signal tone, last period of 1 us
tran 0.2n 1u 0 0.2n
let vout = v(outp) - v(outn)
fourier 10meg vout
let hd3_out = fourier11[1][3]/fourier11[1][1]
let fund_out = fourier11[1][1]
print hd3_out fund_out
.endc
.end
