liftone chain bench, input clock stopped after tone_valid
* ============================================================================
*  chain_clock_stop.spice      tone_valid over a 3 us stop of sq_in
* ============================================================================

.include ip/liftone.spice
.include rtl/liftone_seq_cosim.spice

* ----------------------------------------------------------------------------
*  Macro from power-down, enabled at 0.2 us, sq_in held low from 4.9 to 7.9 us
* ----------------------------------------------------------------------------
* The clock is cut at the start of a cycle, where it sits at 0 V, so the
* stop and the restart put no step on sq_in. The bench source still drives
* sq_in through 1 kOhm with 10 ns edges.
.include bench/harness_core.spice
ven    en      0 pwl(0 0 0.2u 0 0.21u {vdd})
vclk   clk_src 0 pulse(0 1 0 10n 10n 40n 100n)
vrun   run     0 pwl(0 1 4.9u 1 4.901u 0 7.9u 0 7.901u 1)
bsq    sq_src  0 v = {vdd}*v(clk_src)*v(run)
rsq    sq_src  sq_in 1k

* ----------------------------------------------------------------------------
*  Run
* ----------------------------------------------------------------------------
.save v(outp) v(outn) v(en) v(tone_valid) v(vdd) i(vdd)
.tran 0.2n 14.5u 0 0.5n

.control
set num_threads=1
set record_end = 14.5e-6
set grid_step = 0.2e-9
set window_start = 7.9e-6
set window_end = 14.5e-6
let t_stop_clock    = 4.9e-6
let t_restart_clock = 7.9e-6
run
.endc

.include bench/envelope.spice
.include bench/settle.spice
.include bench/measure.spice

* ----------------------------------------------------------------------------
*  tone_valid across the stop
* ----------------------------------------------------------------------------
.control
let t_valid_fall  = -1
let t_valid_again = -1
meas tran t_valid_fall  when v(tone_valid)=$&v_half fall=1
meas tran t_valid_again when v(tone_valid)=$&v_half rise=2
meas tran stopped_valid_max max v(tone_valid) from=5.5u to=7.9u
if record_ok = 1
  if t_valid_fall < t_stop_clock
    echo "chain_clock_stop: tone_valid does not fall after the clock stops"
  else
    let valid_fall_us = (t_valid_fall - t_stop_clock)/1u
    echo "valid_fall_us = $&valid_fall_us"
  end
  let stopped_valid_v = stopped_valid_max
  echo "stopped_valid_v = $&stopped_valid_v"
  if t_valid_again < t_restart_clock
    echo "chain_clock_stop: tone_valid does not rise again after the restart"
  else
    let again_us        = (t_valid_again - t_restart_clock)/1u
    let again_cycle     = floor(t_valid_again/tone_period)
    let again_error_pct = 100*abs(cycle_mvpp[again_cycle]/final_mvpp - 1)
    echo "again_us = $&again_us"
    echo "again_error_pct = $&again_error_pct"
  end
end
.endc
.end
