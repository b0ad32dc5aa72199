liftone integ_out gain bench
* ============================================================================
*  integ_out_gain.spice      drawn integ_out gain into the receiver load
* ============================================================================

.include ip/bootsw.spice
.include ip/integ_out.spice

* ----------------------------------------------------------------------------
*  Supply, common mode and tail reference
* ----------------------------------------------------------------------------
* vcm is held at the bias block's replica output for the corner (parameter
* vcm), and the stage gets its nominal 10 uA reference in its itail pin.
vdd      vdd     0 {vdd}
vvcm     vcm     0 {vcm}
iit7     vdd     it7 10u
vpreoff  preoff  0 0
vprebon  prebon  0 {vdd}

* ----------------------------------------------------------------------------
*  Stage under test and the receiver load
* ----------------------------------------------------------------------------
vinp     inp     vcm dc 0 ac 0.5
vinn     inn     vcm dc 0 ac 0.5 180

xstage   vdd 0 inp inn vcm outp outn it7 vcm preoff prebon integ_out
rload    outp    outn 10k
cloadp   outp    0 1p
cloadn   outn    0 1p

* ----------------------------------------------------------------------------
*  Gain at 10 MHz
* ----------------------------------------------------------------------------
.control
set num_threads=1
ac lin 1 10meg 10meg
let gain_10mhz = abs(v(outp)-v(outn))/abs(v(inp)-v(inn))
print gain_10mhz
.endc
.end
