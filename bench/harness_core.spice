* ============================================================================
*  harness_core.spice      supply, bias source, macro and receiver load
* ============================================================================
* The bench adds the enable source ven on node en and the input clock on
* node sq_in.

vdd    vdd    0 {vdd}
ibias  0      ibias 10u
ribias ibias  0 10meg

xdut   vdd 0 sq_in ibias en outp outn tone_valid liftone

rload  outp outn 10k
cloadp outp 0 1p
cloadn outn 0 1p
