* ============================================================================
*  envelope.spice      tone amplitude of every input cycle
* ============================================================================
* Included after a run. It reads v(outp), v(outn), v(en), v(tone_valid),
* v(vdd) and the current of the source vdd, with sq_in starting its first
* cycle at t = 0 and a maximum step of 1 ns or less. The bench sets the
* variables record_end and grid_step first. A record that stops short of
* record_end sets record_ok to 0, because a failed transient still hands its
* partial record to the scripts that follow. settle.spice then judges one
* window of the record.

.control

* ----------------------------------------------------------------------------
*  Record on a uniform grid
* ----------------------------------------------------------------------------
linearize v(outp) v(outn) v(en) v(tone_valid) v(vdd) i(vdd)
let tone_period = 100n
let grid_step   = $grid_step
let record_end  = $record_end
let t_stop      = time[length(time)-1]
let record_ok   = 0
if t_stop > record_end - grid_step
  let record_ok = 1
end

* ----------------------------------------------------------------------------
*  One-bin DFT over each 100 ns cycle
* ----------------------------------------------------------------------------
let per_cycle  = floor(tone_period/grid_step + 0.5)
let cycles     = floor((length(time)-1)/per_cycle)
let phase      = 2*pi*time/tone_period
let in_phase   = (v(outp) - v(outn))*cos(phase)
let quadrature = (v(outp) - v(outn))*sin(phase)
let cycle_mvpp = 0*vector($&cycles)
let k = 0
while k < cycles
  let first = k*per_cycle
  let last  = first + per_cycle - 1
  let cycle_mvpp[k] = 4000*sqrt(mean(in_phase[first,last])^2 + mean(quadrature[first,last])^2)
  let k = k + 1
end

.endc
