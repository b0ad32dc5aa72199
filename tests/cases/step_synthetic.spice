* step_synthetic.spice      known step response for the overshoot include
* A second-order step of 10 mV at 6 us (natural frequency 1 MHz, damping
* 0.456, so 20 % overshoot) on a 0.9 V level, with 2 mV of 20 MHz ripple.
* The test runner overrides the parameters and the record length.

.param level=0.9 step=10m zeta=0.456 fn=1meg t_step=6u ripple=2m

bstep control 0 v = level + ripple*sin(2*pi*20e6*time) + (time < t_step ? 0 : step*(1 - exp(-zeta*2*pi*fn*(time - t_step))*(cos(2*pi*fn*sqrt(1 - zeta*zeta)*(time - t_step)) + zeta/sqrt(1 - zeta*zeta)*sin(2*pi*fn*sqrt(1 - zeta*zeta)*(time - t_step)))))
rstep control 0 1k

.control
set num_threads=1
set control_node = control
set step_time = 6e-6
set record_end = 9e-6
set grid_step = 1e-9
set record_stop = 9e-6
tran 1n $record_stop 0 1n
.endc
.include bench/overshoot.spice
.end
