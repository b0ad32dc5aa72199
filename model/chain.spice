* ============================================================================
*  chain.spice      short transistor chain for the model comparison
* ============================================================================
* Enabled at 0.2 us. hold falls near 2 us and the record runs 1.5 us past
* it, so the loop starts from its preset and the tone is read on the last
* two periods.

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
.tran 0.2n 3.5u 0 0.5n

.control
set num_threads=1
run
meas tran t_hold_fall when v(xdut.hold)=0.9 fall=1
let chain_hold_us = t_hold_fall/1u
print chain_hold_us

* fourier takes the last period of its fundamental, so 5 MHz spans two tone
* periods and the tone and HD3 sit in bins 2 and 6.
linearize v(outp) v(outn)
set nfreqs       = 7
set fourgridsize = 1000
let vout = v(outp) - v(outn)
fourier 5e6 vout
let harmonic = fourier11[1]
let chain_amplitude_mvpp = 2000*harmonic[2]
let chain_hd3_dbc = 20*log10(harmonic[6]/harmonic[2])
print chain_amplitude_mvpp chain_hd3_dbc
.endc
.end
