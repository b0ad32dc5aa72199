* ============================================================================
*  slew_load.spice      stage 1 output admittance at 10 and 30 MHz
* ============================================================================

* ----------------------------------------------------------------------------
*  Bias
* ----------------------------------------------------------------------------
* .ac needs an operating point, so the pair is balanced with both gates at
* vcm and its tail comes from a fixed reference near the master's. The
* pair's drains are a small share of the output conductance, which the
* sense resistors and C1 set.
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
iref     vdd     iref 7u

* ----------------------------------------------------------------------------
*  Stage 1 alone, driven by a differential test current
* ----------------------------------------------------------------------------
evcm     vcmbuf  0 vcm 0 1
x1       vdd 0 vcmbuf vcmbuf outp outn cmout iref vcm integ_slew
itest    outn    outp dc 0 ac 1

.control
set num_threads=1

* Admittance in the model's differential convention, twice the test
* current over the differential voltage
foreach f 10meg 30meg
  ac lin 1 $f $f
end
let y10 = 2/(ac1.v(outp) - ac1.v(outn))
let y30 = 2/(ac2.v(outp) - ac2.v(outn))
let y10_re = real(y10)
let y10_im = imag(y10)
let y30_re = real(y30)
let y30_im = imag(y30)
print y10_re y10_im y30_re y30_im
.endc
.end
