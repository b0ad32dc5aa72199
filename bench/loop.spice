liftone loop bench
* ============================================================================
*  loop.spice      amplitude loop, step of the reference
* ============================================================================

.include ip/liftone.spice
.include rtl/liftone_seq_cosim.spice

* ----------------------------------------------------------------------------
*  Settled macro, reference raised at 6 us
* ----------------------------------------------------------------------------
* 0.5 uA into the upper tap and out of the lower one widens the reference a
* little. A current into one tap alone mostly moves the ladder's common mode,
* which the detector rejects.
.include bench/harness.spice
ven    en    0 pwl(0 0 0.2u 0 0.21u {vdd})
istepp 0         xdut.refp pwl(0 0 6u 0 6.01u 0.5u)
istepn xdut.refn 0         pwl(0 0 6u 0 6.01u 0.5u)

* ----------------------------------------------------------------------------
*  Run
* ----------------------------------------------------------------------------
.save v(xdut.xloop.out)
.tran 1n 10u 0 1n

.control
set num_threads=1
set control_node = xdut.xloop.out
set step_time = 6e-6
set record_end = 10e-6
set grid_step = 1e-9
run
.endc

.include bench/overshoot.spice
.end
