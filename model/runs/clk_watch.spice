* ============================================================================
*  clk_watch.spice      missing-edge time-out, clock stopped low and high
* ============================================================================

* ----------------------------------------------------------------------------
*  Input clock through sq_buf, as in the macro
* ----------------------------------------------------------------------------
* en rises at 0.2 us. The clock stops low from 1.0 to 2.5 us and high from
* 3.02 to 4.5 us, cut from a free-running pulse in the bench source.
vdd    vdd     0 {vdd}
ven    en_src  0 pwl(0 0 0.2u 0 0.21u {vdd})
ren    en_src  en 1k
vclk   clk_src 0 pulse(0 1 0 10n 10n 40n 100n)
vrun   run     0 pwl(0 1 1.0u 1 1.001u 0 2.5u 0 2.501u 1 3.02u 1 3.021u 0 4.52u 0 4.521u 1)
vstuck stuck   0 pwl(0 0 3.02u 0 3.021u 1 4.52u 1 4.521u 0)
bsq    sq_src  0 v = {vdd}*min(1, v(clk_src)*v(run) + v(stuck))
rsq    sq_src  sq_in 1k

xbuf   vdd 0 sq_in en sqp sqn clk phi1 phi2 sq_buf
xwatch vdd 0 clk en clk_ok clk_watch

* Loads as in the macro: stage 1's pair and the master's switches on the
* sq_buf outputs, one kit inverter on clk_ok
csqp   sqp  0 20f
csqn   sqn  0 20f
cphi1  phi1 0 50f
cphi2  phi2 0 50f
xload  clk_ok 0 0 vdd vdd clk_okb sky130_fd_sc_hd__inv_1

.save v(vdd) v(clk) v(clk_ok)
.tran 0.2n 5u 0 1n

.control
set num_threads=1
run
let vh = mean(v(vdd))/2
meas tran t_last_lo when v(clk)=$&vh fall=1 td=0.94u
meas tran t_off_lo  when v(clk_ok)=$&vh fall=1 td=0.94u
meas tran t_last_hi when v(clk)=$&vh rise=1 td=2.95u
meas tran t_off_hi  when v(clk_ok)=$&vh fall=1 td=2.95u
let timeout_low_ns  = 1e9*(t_off_lo - t_last_lo)
let timeout_high_ns = 1e9*(t_off_hi - t_last_hi)
print timeout_low_ns timeout_high_ns
.endc
.end
