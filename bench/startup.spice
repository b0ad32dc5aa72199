liftone startup bench
* ============================================================================
*  startup.spice      amplitude loop released from either rail
* ============================================================================

.include ip/liftone.spice
.include rtl/liftone_seq_cosim.spice

* ----------------------------------------------------------------------------
*  Two enables, control node clamped until hold falls
* ----------------------------------------------------------------------------
* The clamp holds the integrator output, which the replica preset would
* otherwise leave at x = 0.5, so the loop starts from the rail itself. The
* first enable starts from vss, the second from vdd. The Icarus image cannot
* be restarted, so both run in one transient, with en low between them to
* reset the logic.
.include bench/harness.spice
ven    en    0 pwl(0 0 0.2u 0 0.21u {vdd} 9u {vdd} 9.01u 0 9.5u 0 9.51u {vdd})
vrail  rail  0 pwl(0 0 9.2u 0 9.21u {vdd})
srail  xdut.xloop.out rail xdut.hold 0 railclamp
.model railclamp sw(vt={vdd/2} vh=0.05 ron=10 roff=1e12)

* ----------------------------------------------------------------------------
*  Run
* ----------------------------------------------------------------------------
.save v(outp) v(outn) v(en) v(tone_valid) v(vdd) i(vdd) v(xdut.hold)
.tran 1n 18.5u 0 1n

.control
set num_threads=1
set record_end = 18.5e-6
set grid_step = 1e-9
run
let v_half = mean(v(vdd))/2
let t_release_low  = -1
let t_release_high = -1
meas tran t_release_low  when v(xdut.hold)=$&v_half fall=1
meas tran t_release_high when v(xdut.hold)=$&v_half fall=2
set release_low  = "$&t_release_low"
set release_high = "$&t_release_high"
.endc
.include bench/envelope.spice

* ----------------------------------------------------------------------------
*  From vss, first enable
* ----------------------------------------------------------------------------
.control
set window_start = 0
set window_end = 9e-6
set release_time = $release_low
.endc
.include bench/settle.spice
.include bench/release.spice

* ----------------------------------------------------------------------------
*  From vdd, second enable
* ----------------------------------------------------------------------------
.control
set window_start = 9e-6
set window_end = 18.5e-6
set release_time = $release_high
.endc
.include bench/settle.spice
.include bench/release.spice
.end
