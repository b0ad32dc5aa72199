liftone chain bench, bias pin open
* ============================================================================
*  chain_no_bias.spice      tone_valid with ibias open
* ============================================================================

.include ip/liftone.spice
.include rtl/liftone_seq_cosim.spice

* ----------------------------------------------------------------------------
*  Macro from power-down, enabled at 0.2 us, no bias current
* ----------------------------------------------------------------------------
* The harness current source is set to zero before the run, which leaves
* the pin on its 10 MOhm only.
.include bench/harness.spice
ven    en     0 pwl(0 0 0.2u 0 0.21u {vdd})

* ----------------------------------------------------------------------------
*  Run
* ----------------------------------------------------------------------------
.save v(outp) v(outn) v(en) v(tone_valid) v(vdd) i(vdd) v(xdut.clk_ok) v(xdut.lock_ok)
.tran 0.2n 7.5u 0 0.5n

.control
set num_threads=1
set record_end = 7.5e-6
set grid_step = 0.2e-9
set window_start = 0
set window_end = 7.5e-6
alter @ibias[dc] = 0
run
meas tran valid_max   max v(tone_valid)     from=0.3u to=7.5u
meas tran lock_ok_max max v(xdut.lock_ok)  from=0.3u to=7.5u
meas tran clk_ok_min  min v(xdut.clk_ok)   from=1u   to=7.5u
* envelope.spice linearizes into a new plot, so the levels are kept
* as strings.
set nobias_valid  = "$&valid_max"
set nobias_lock_ok = "$&lock_ok_max"
set nobias_clk_ok = "$&clk_ok_min"
.endc

* measure.spice is left out, since its wake figures need a rising
* tone_valid and a run where one of them is missing is void.
.include bench/envelope.spice
.include bench/settle.spice

.control
if record_ok = 1
  echo "final_mvpp = $&final_mvpp"
  echo "nobias_valid_v = $nobias_valid"
  echo "nobias_lock_ok_v = $nobias_lock_ok"
  echo "nobias_clk_ok_v = $nobias_clk_ok"
end
.endc
.end
