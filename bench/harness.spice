* ============================================================================
*  harness.spice      supply, input, bias source and receiver load
* ============================================================================
* The bench adds the enable source ven on node en.

vdd    vdd    0 {vdd}
vsq    sq_src 0 pulse(0 {vdd} 0 10n 10n 40n 100n)
rsq    sq_src sq_in 1k
ibias  0      ibias 10u
ribias ibias  0 10meg

xdut   vdd 0 sq_in ibias en outp outn tone_valid liftone

rload  outp outn 10k
cloadp outp 0 1p
cloadn outn 0 1p
