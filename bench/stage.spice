liftone stage bench
* ============================================================================
*  stage.spice      integ gain, DR1 ratio and bootsw on-resistance
* ============================================================================

.include ip/bias_gen.spice
.include ip/bootsw.spice
.include ip/integ.spice

* ----------------------------------------------------------------------------
*  Bias at the middle of the trim
* ----------------------------------------------------------------------------
* The master makes no current without its clock, and .ac starts from an
* operating point. bias_gen therefore supplies vcm only, with its phases
* held, and the two tail pins get the master's mid-trim share at tt from
* the master bench (tails near 33 uA).
vdd      vdd     0 {vdd}
ven      en      0 {vdd}
ibias    0       ibias 10u
ribias   ibias   0 10meg
vphi1    phi1    0 {vdd}
vphi2    phi2    0 0
vvsc     vsc     0 {0.148*vdd}
xbias    vdd 0 ibias en enb phi1 phi2 vsc it1 it2 it3 it4 it5 it6 it7
+        itrim isum vcm ibdet ibloop bias_gen
iit2     vdd     it2 2.37u
iit3     vdd     it3 2.37u
ritrim   itrim   isum 1k
rit1     it1     0 100k
rit4     it4     0 100k
rit5     it5     0 100k
rit6     it6     0 100k
rit7     it7     0 10k
ribdet   ibdet   0 100k
ribloop  ibloop  0 100k

* ----------------------------------------------------------------------------
*  Stage under test and the next stage as its load
* ----------------------------------------------------------------------------
evcm     vcmbuf  0 vcm 0 1
vinp     inp     vcmbuf dc 0 ac 0.5
vinn     inn     vcmbuf dc 0 ac 0.5 180
vpreoff  preoff  0 0
vprebon  prebon  0 {vdd}

xstage   vdd 0 inp  inn  vcm   outp  outn  cmout  it2 vcm preoff prebon integ
xnext    vdd 0 outp outn cmout nextp nextn nextcm it3 vcm preoff prebon integ

* ----------------------------------------------------------------------------
*  Precharge switch at the coupling node's bias
* ----------------------------------------------------------------------------
* pre stays low for 200 ns to charge the boost capacitor from power-up, then
* high for 1.05 us. The on-resistance is read at the end of that hold. The
* probe current starts after the switch closes, because into the open switch
* it would drive pin b tens of volts high.
vpresrc  presrc  0 pwl 0 0 200n 0 201n {vdd}
vprebsrc prebsrc 0 pwl 0 {vdd} 200n {vdd} 201n 0
rpre     presrc  pre 1k
rpreb    prebsrc preb 1k
xswitch  vcm far pre preb vdd 0 bootsw
iprobe   0       far pwl(0 0 300n 0 310n 1u)
rfar     far     vcm 100meg

.control
set num_threads=1

tran 1n 1.25u
let last = length(time) - 1
let ron_kohm = (v(far)[last] - v(vcm)[last])/1u/1k
print ron_kohm

ac lin 1 10meg 10meg
let gain10 = abs(v(outp)-v(outn))/abs(v(inp)-v(inn))
ac lin 1 2meg 2meg
let gain_10mhz = ac1.gain10
let gain_ratio_2mhz = abs(v(outp)-v(outn))/abs(v(inp)-v(inn))/gain_10mhz
print gain_10mhz
print gain_ratio_2mhz
.endc
.end
