liftone chain bench
* ============================================================================
*  chain.spice      whole macro from power-down to a settled tone
* ============================================================================

.include ip/liftone.spice
.include rtl/liftone_seq_cosim.spice

* ----------------------------------------------------------------------------
*  Macro from power-down, enabled at 0.2 us
* ----------------------------------------------------------------------------
* The sequencer is in reset from the operating point, and no switch gets an
* edge before enable, so the run starts as after a long power-down.
.include bench/harness.spice
ven    en     0 pwl(0 0 0.2u 0 0.21u {vdd})

* ----------------------------------------------------------------------------
*  Run
* ----------------------------------------------------------------------------
.save v(outp) v(outn) v(en) v(tone_valid) v(vdd) i(vdd)
.save v(xdut.o6p) v(xdut.o6n) v(xdut.pre) v(xdut.hold)
.save v(xdut.x1.tail) v(xdut.x2.tail) v(xdut.x3.tail) v(xdut.x4.tail)
.save v(xdut.x5.tail) v(xdut.x6.tail) v(xdut.x7.tail)
.save @m.xdut.xloop.xmsteer.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xloop.xmdump.msky130_fd_pr__pfet_01v8[id]
.tran 0.2n 9u 0 0.5n

.control
set num_threads=1
set record_end = 9e-6
set grid_step = 0.2e-9
set window_start = 0
set window_end = 9e-6
run

* Stage-7 input swing while the loop is held, after the precharge ends
let release_peak_mv = -1
let t_pre_fall  = -1
let t_hold_fall = -1
let v_half = mean(v(vdd))/2
meas tran t_pre_fall  when v(xdut.pre)=$&v_half fall=1
meas tran t_hold_fall when v(xdut.hold)=$&v_half fall=1
if t_pre_fall > 0 & t_hold_fall > t_pre_fall
  let stage7_input = abs(v(xdut.o6p) - v(xdut.o6n))
  meas tran release_peak max stage7_input from=$&t_pre_fall to=$&t_hold_fall
  let release_peak_mv = 1000*release_peak
  echo "release_peak_mv = $&release_peak_mv"
end
set hold_fall = "$&t_hold_fall"

* Trim position at lock, the share of itrim that the steering pair sends
* into the summing node over the last microsecond, 0 at the bottom of the
* range and 1 at the top
let steer_a = -1
let dump_a  = -1
meas tran steer_a avg @m.xdut.xloop.xmsteer.msky130_fd_pr__pfet_01v8[id] from=8u to=9u
meas tran dump_a  avg @m.xdut.xloop.xmdump.msky130_fd_pr__pfet_01v8[id]  from=8u to=9u
if abs(steer_a) + abs(dump_a) > 0
  let trim_position = abs(steer_a)/(abs(steer_a) + abs(dump_a))
  echo "trim_position = $&trim_position"
else
  echo "chain: no current in the trim steering pair"
end

* Tail headroom of every stage, one line each, over the last microsecond
foreach tail xdut.x1.tail xdut.x2.tail xdut.x3.tail xdut.x4.tail xdut.x5.tail xdut.x6.tail xdut.x7.tail
  let tail_vds = -1
  meas tran tail_vds avg v($tail) from=8u to=9u
  if tail_vds < 0
    echo "chain: no voltage at $tail"
  else
    echo "tail_vds_v = $&tail_vds"
  end
end
.endc

.include bench/envelope.spice
.include bench/settle.spice
.include bench/measure.spice

* ----------------------------------------------------------------------------
*  Amplitude when hold falls, as a share of final
* ----------------------------------------------------------------------------
.control
let t_hold = $hold_fall
if record_ok = 1 & t_hold > 0
  let hold_cycle       = floor(t_hold/tone_period)
  let preset_error_pct = 100*(cycle_mvpp[hold_cycle]/final_mvpp - 1)
  echo "preset_error_pct = $&preset_error_pct"
else
  echo "chain: hold never falls, so no preset error"
end

* Envelope for the datasheet's wake-up plot, one cycle a line
if record_ok = 1
  let k = 0
  while k < cycles
    let cycle_amplitude = cycle_mvpp[k]
    echo "envelope $&k $&cycle_amplitude"
    let k = k + 1
  end
end
.endc
.end
