liftone integ_out gain bench
* ============================================================================
*  integ_out_gain.spice      drawn integ_out gain into the chain's load
* ============================================================================

.include ip/bootsw.spice
.include ip/integ_out.spice
.include ip/ref_ladder.spice
.include ip/rms_det.spice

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
*  Stage under test, receiver load, detector and ladder
* ----------------------------------------------------------------------------
* The detector's coupling network hangs on the outputs as in the chain,
* with its bias and the ladder's taps, and its switches released as after
* hold falls.
vinp     inp     vcm dc 0 ac 0.5
vinn     inn     vcm dc 0 ac 0.5 180

xstage   vdd 0 inp inn vcm outp outn it7 vcm preoff prebon integ_out
rload    outp    outn 10k
cloadp   outp    0 1p
cloadn   outn    0 1p

iibdet   vdd     ibdet 2u
xladder  vdd 0 en refp refn refcm vsc                                        ref_ladder
xdet     vdd 0 outp outn refp refn refcm ibdet vsig vref preoff prebon prebon preoff rms_det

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
