* ============================================================================
*  settle.spice      final amplitude and settling within a window
* ============================================================================
* Included after envelope.spice. The bench sets the variables window_start
* and window_end, on cycle boundaries. The final amplitude is that of the
* last two cycles of the window, and drift_pct is how far it still moves,
* in percent of final a period, over the window's last ten periods.

.control
let window_first = floor($window_start/tone_period + 0.5)
let window_last  = floor($window_end/tone_period + 0.5) - 1
if window_last > cycles - 1
  let window_last = cycles - 1
end
let final_mvpp   = (cycle_mvpp[window_last] + cycle_mvpp[window_last-1])/2

* Drift, pairs of cycles at both ends so the detector ripple averages out
let drift_start = (cycle_mvpp[window_last-10] + cycle_mvpp[window_last-11])/2
let drift_pct   = 100*abs(final_mvpp - drift_start)/final_mvpp/10

* The settling time ends with the last cycle outside 5 % of final.
let settle_cycle = window_first - 1
let k = window_first
while k <= window_last
  if abs(cycle_mvpp[k]/final_mvpp - 1) > 0.05
    let settle_cycle = k
  end
  let k = k + 1
end
let settled = 0
if settle_cycle < window_last - 1
  let settled = 1
end
.endc
