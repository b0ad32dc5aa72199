liftone loop bench
* ============================================================================
*  loop.spice      amplitude loop, step of the reference
* ============================================================================

.include ip/liftone.spice
.include rtl/liftone_seq_cosim.spice

* ----------------------------------------------------------------------------
*  Settled macro, reference raised at 6 us
* ----------------------------------------------------------------------------
* 0.15 uA into the upper tap lifts the reference by about 6 %, small against
* the detector's full scale.
.include bench/harness.spice
ven    en    0 pwl(0 0 0.2u 0 0.21u {vdd})
istep  0     xdut.refp pwl(0 0 6u 0 6.01u 0.15u)

* ----------------------------------------------------------------------------
*  Run
* ----------------------------------------------------------------------------
.save v(xdut.xloop.vctl)
.tran 1n 10u 0 1n

.control
set num_threads=1
set control_node = xdut.xloop.vctl
set step_time = 6e-6
set record_end = 10e-6
set grid_step = 1e-9
run
.endc

.include bench/overshoot.spice
.end
