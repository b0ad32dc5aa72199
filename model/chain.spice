* ============================================================================
*  chain.spice      transistor chain for the model comparison
* ============================================================================
* Stimulus, load and record as in the chain bench: enabled at 0.2 us, run
* to 7.5 us, where the amplitude has settled. The bench reads the record.

vdd    vdd    0 {vdd}
vsq    sq_src 0 pulse(0 {vdd} 0 10n 10n 40n 100n)
rsq    sq_src sq_in 1k
ibias  0      ibias 10u
ribias ibias  0 10meg
ven    en     0 pwl(0 0 0.2u 0 0.21u {vdd})

xdut   vdd 0 sq_in ibias en outp outn tone_valid liftone

rload  outp outn 10k
cloadp outp 0 1p
cloadn outn 0 1p

.save v(outp) v(outn) v(xdut.hold)
.tran 0.2n 7.5u 0 0.5n

.control
set num_threads=1
run
meas tran t_hold_fall when v(xdut.hold)=0.9 fall=1
let chain_hold_us = t_hold_fall/1u
print chain_hold_us

linearize v(outp) v(outn)
let vout = v(outp) - v(outn)
wrdata chain_tone.txt vout
.endc
.end
