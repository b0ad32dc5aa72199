liftone startup bench
* ============================================================================
*  startup.spice      amplitude loop released from either rail
* ============================================================================

.include ip/liftone.spice
.include rtl/liftone_seq_cosim.spice

* ----------------------------------------------------------------------------
*  Macro from power-down, control node clamped until hold falls
* ----------------------------------------------------------------------------
* The clamp overrides the replica preset, which ends with pre before hold
* falls, so the loop starts from the rail itself.
.include bench/harness.spice
ven    en    0 pwl(0 0 0.2u 0 0.21u {vdd})
vrail  rail  0 0
srail  xdut.xloop.vctl rail xdut.hold 0 railclamp
.model railclamp sw(vt={vdd/2} vh=0.05 ron=10 roff=1e12)

* ----------------------------------------------------------------------------
*  From vss
* ----------------------------------------------------------------------------
.save v(outp) v(outn) v(en) v(tone_valid) v(vdd) i(vdd) v(xdut.hold)
.tran 1n 9u 0 1n

.control
set num_threads=1
set record_end = 9e-6
set grid_step = 1e-9
run
let t_release = -1
let v_half = mean(v(vdd))/2
meas tran t_release when v(xdut.hold)=$&v_half fall=1
set release_time = "$&t_release"
.endc
.include bench/envelope.spice
.include bench/release.spice

* ----------------------------------------------------------------------------
*  From vdd
* ----------------------------------------------------------------------------
.control
let rail_high = mean(v(vdd))
alter vrail dc = $&rail_high
run
let t_release = -1
let v_half = mean(v(vdd))/2
meas tran t_release when v(xdut.hold)=$&v_half fall=1
set release_time = "$&t_release"
.endc
.include bench/envelope.spice
.include bench/release.spice
.end
