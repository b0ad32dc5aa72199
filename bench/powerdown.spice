liftone power-down bench
* ============================================================================
*  powerdown.spice      supply current with enable held low
* ============================================================================

.include ip/liftone.spice
.include build/liftone_seq.spice

* ----------------------------------------------------------------------------
*  Macro disabled, input running
* ----------------------------------------------------------------------------
* The harness feeds ibias from ground, so its current stays out of vdd.
.include bench/harness.spice
ven    en_src 0 0
ren    en_src en 1k

* ----------------------------------------------------------------------------
*  Run
* ----------------------------------------------------------------------------
.save i(vdd)
.tran 0.1n 3u 0 0.5n

.control
set num_threads=1
run

* Average over the last 2 us, about 20 input cycles
* The integral runs on the simulator's own time points, so no measure
* line prints a second figure.
let window_start = 1e-6
let supply       = -i(vdd)
let gate         = time ge window_start
let charge       = integ(supply*gate)
let last         = length(time) - 1
let idd_ua       = 1e6*charge[last]/(time[last] - window_start)
if time[last] < 3u - 0.5n
  echo "powerdown: record ends at $&time[last] s, short of 3 us"
else
  echo "idd_ua = $&idd_ua"
end
.endc

.end
