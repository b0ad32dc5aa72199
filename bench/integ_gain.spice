liftone integ gain bench
* ============================================================================
*  integ_gain.spice      drawn integ gain ratio, next stage as load
* ============================================================================

.include ip/bootsw.spice
.include ip/integ.spice

* ----------------------------------------------------------------------------
*  Supply, common mode and tail references
* ----------------------------------------------------------------------------
* vcm is held at the bias block's replica output for the corner (parameter
* vcm), and each stage gets its nominal 2.5 uA reference in its itail pin.
vdd      vdd     0 {vdd}
vvcm     vcm     0 {vcm}
iit2     vdd     it2 2.5u
iit3     vdd     it3 2.5u
vpreoff  preoff  0 0
vprebon  prebon  0 {vdd}

* ----------------------------------------------------------------------------
*  Stage under test and the next stage as its load
* ----------------------------------------------------------------------------
vinp     inp     vcm dc 0 ac 0.5
vinn     inn     vcm dc 0 ac 0.5 180

xstage   vdd 0 inp  inn  vcm   outp  outn  cmout  it2 vcm preoff prebon integ
xnext    vdd 0 outp outn cmout nextp nextn nextcm it3 vcm preoff prebon integ

* ----------------------------------------------------------------------------
*  Gain at 10 MHz and 2 MHz
* ----------------------------------------------------------------------------
.control
set num_threads=1
ac lin 1 10meg 10meg
let gain10 = abs(v(outp)-v(outn))/abs(v(inp)-v(inn))
ac lin 1 2meg 2meg
let gain_10mhz = ac1.gain10
let gain_ratio_2mhz = abs(v(outp)-v(outn))/abs(v(inp)-v(inn))/gain_10mhz
print gain_10mhz
print gain_ratio_2mhz
.endc
.end
