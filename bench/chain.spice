liftone chain bench
* ============================================================================
*  chain.spice      whole macro from power-down to a settled tone
* ============================================================================

.include ip/liftone.spice
.include rtl/liftone_seq_cosim.spice

* ----------------------------------------------------------------------------
*  Macro from power-down, enabled at 0.2 us
* ----------------------------------------------------------------------------
.include bench/harness.spice
ven    en     0 pwl(0 0 0.2u 0 0.21u {vdd})

* ----------------------------------------------------------------------------
*  Run
* ----------------------------------------------------------------------------
.save v(outp) v(outn) v(en) v(tone_valid) v(vdd) i(vdd)
.save v(xdut.o6p) v(xdut.o6n) v(xdut.pre) v(xdut.hold)
.tran 0.2n 9u 0 0.2n

.control
set num_threads=1
set record_end = 9e-6
set grid_step = 0.2e-9
run

* Stage-7 input swing while the loop is held, after the precharge ends
let release_peak_mv = -1
let t_pre_fall  = -1
let t_hold_fall = -1
meas tran t_pre_fall  when v(xdut.pre)=0.9 fall=1
meas tran t_hold_fall when v(xdut.hold)=0.9 fall=1
if t_pre_fall > 0 & t_hold_fall > t_pre_fall
  let stage7_input = abs(v(xdut.o6p) - v(xdut.o6n))
  meas tran release_peak max stage7_input from=$&t_pre_fall to=$&t_hold_fall
  let release_peak_mv = 1000*release_peak
  echo "release_peak_mv = $&release_peak_mv"
end
.endc

.include bench/envelope.spice
.include bench/measure.spice
.end
