* ============================================================================
*  overshoot.spice      step response of the loop control
* ============================================================================
* Included after a run that steps the loop at step_time. The bench sets the
* variables control_node, step_time, record_end and grid_step. The control is
* averaged over one tone period first, so the 20 MHz ripple does not count as
* overshoot.

.control

* ----------------------------------------------------------------------------
*  Record on a uniform grid, one-period average
* ----------------------------------------------------------------------------
linearize v($control_node)
let tone_period = 100n
let grid_step   = $grid_step
let record_end  = $record_end
let step_time   = $step_time
let t_stop      = time[length(time)-1]
let span        = floor(tone_period/grid_step + 0.5)
let points      = length(time)
let running     = integ(v($control_node))
let average     = (running[span,points-1] - running[0,points-1-span])/tone_period
let average_end = time[span,points-1]

* ----------------------------------------------------------------------------
*  Levels before and after the step
* ----------------------------------------------------------------------------
let before_first = floor((step_time - 0.5u - time[span])/grid_step)
let before_last  = floor((step_time - time[span])/grid_step)
let after_first  = floor((step_time - time[span])/grid_step) + span
let final_first  = length(average) - 1 - floor(0.5u/grid_step)
let last         = length(average) - 1
let initial      = mean(average[before_first,before_last])
let final        = mean(average[final_first,last])
let delta        = final - initial
let ripple       = vecmax(average[final_first,last]) - vecmin(average[final_first,last])

* ----------------------------------------------------------------------------
*  Figure
* ----------------------------------------------------------------------------
if t_stop < record_end - grid_step
  echo "overshoot: record ends at $&t_stop s, short of $&record_end s"
else
  if abs(delta) < 5*ripple + 10u
    echo "overshoot: step of $&delta V is lost in $&ripple V of ripple"
  else
    if delta > 0
      let extreme = vecmax(average[after_first,last])
    else
      let extreme = vecmin(average[after_first,last])
    end
    let overshoot_pct = 100*(extreme - final)/delta
    echo "overshoot_pct = $&overshoot_pct"
  end
end

.endc
