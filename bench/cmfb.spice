liftone cmfb bench
* ============================================================================
*  cmfb.spice      common-mode loop phase margin of every OTA
* ============================================================================
* Each OTA compares its sensed common mode with its vcm pin. That pin carries
* the AC drive here, so T = v(sense)/v(vcm pin) is the closed-loop response
* and phase_margin.spice reads the loop gain as T/(1-T).

.include ip/bias_gen.spice
.include ip/bootsw.spice
.include ip/integ_slew.spice
.include ip/integ.spice
.include ip/integ_out.spice

* ----------------------------------------------------------------------------
*  Bias at the middle of the trim
* ----------------------------------------------------------------------------
* The master makes no current without its clock, and .ac starts from an
* operating point. bias_gen therefore supplies vcm only, with its phases
* held, and the tail pins get the mid-trim currents at tt from the master
* bench.
vdd    vdd    0 {vdd}
ven    en     0 {vdd}
ibias  0      ibias 10u
ribias ibias  0 10meg
vphi1  phi1   0 {vdd}
vphi2  phi2   0 0
vvsc   vsc    0 {0.148*vdd}
xbias  vdd 0 ibias en enb phi1 phi2 vsc it1 it2 it3 it4 it5 it6 it7
+      itrim isum vcm ibdet ibloop bias_gen
iit1   vdd    it1 2.7u
iit2   vdd    it2 2.37u
iit3   vdd    it3 2.37u
iit7   vdd    it7 9.5u
ritrim itrim  isum 1k
rit4   it4    0 100k
rit5   it5    0 100k
rit6   it6    0 100k
ribdet ibdet  0 100k
ribloop ibloop 0 100k

* ----------------------------------------------------------------------------
*  Stage 1, a linear stage and stage 7, each with its real load
* ----------------------------------------------------------------------------
* Stage 1 is held with both gates high, the balanced point of its switching.
* Fully steered, it integrates a DC current onto C1 and rails one output.
vsqp   sqp    0 {vdd}
vsqn   sqn    0 {vdd}
vpre   pre    0 0
vpreb  preb   0 {vdd}
evcm   vcmbuf 0 vcm 0 1
vref1  ref1   vcmbuf dc 0 ac 1
vref2  ref2   vcmbuf dc 0 ac 0
vref7  ref7   vcmbuf dc 0 ac 0

x1     vdd 0 sqp sqn         o1p o1n cm1 it1 ref1                 integ_slew
x2     vdd 0 o1p o1n cm1     o2p o2n cm2 it2 ref2 pre preb        integ
x3     vdd 0 o2p o2n cm2     o3p o3n cm3 it3 vcm  pre preb        integ
x7     vdd 0 o3p o3n cm3     outp outn   it7 ref7 pre preb        integ_out
rload  outp   outn 10k
cloadp outp   0 1p
cloadn outn   0 1p

* ----------------------------------------------------------------------------
*  Runs
* ----------------------------------------------------------------------------
.control
set num_threads=1
ac dec 100 10k 1g
let ratio = v(cm1)/v(ref1)
.endc
.include bench/phase_margin.spice

.control
alter vref1 acmag=0
alter vref2 acmag=1
ac dec 100 10k 1g
let ratio = v(cm2)/v(ref2)
.endc
.include bench/phase_margin.spice

.control
alter vref2 acmag=0
alter vref7 acmag=1
ac dec 100 10k 1g
let ratio = v(x7.cmout)/v(ref7)
.endc
.include bench/phase_margin.spice
.end
