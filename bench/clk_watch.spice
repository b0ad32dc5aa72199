liftone clk_watch bench
* ============================================================================
*  clk_watch.spice      time-out, enable delay and current of clk_watch
* ============================================================================

.include ip/sq_buf.spice
.include ip/clk_watch.spice

* ----------------------------------------------------------------------------
*  Input clock, stopped low and then high
* ----------------------------------------------------------------------------
* en rises at 0.2 us and falls at 7.5 us. The clock stops low from 1.5 to
* 3.5 us and high from 4.5 to 6.5 us, with 10 ns edges through 1 kOhm as
* at the macro's pin. The stops are cut from a free-running pulse in the
* bench source, outside the block.
vdd    vdd     0 {vdd}
vwatch vddw    0 {vdd}
ven    en_src  0 pwl(0 0 0.2u 0 0.21u {vdd} 7.5u {vdd} 7.51u 0)
ren    en_src  en 1k
vclk   clk_src 0 pulse(0 1 0 10n 10n 40n 100n)
vrun   run     0 pwl(0 1 1.5u 1 1.501u 0 3.5u 0 3.501u 1 4.52u 1 4.521u 0 6.52u 0 6.521u 1)
vstuck stuck   0 pwl(0 0 4.52u 0 4.521u 1 6.52u 1 6.521u 0)
bsq    sq_src  0 v = {vdd}*min(1, v(clk_src)*v(run) + v(stuck))
rsq    sq_src  sq_in 1k

xbuf   vdd  0 sq_in en sqp sqn clk phi1 phi2 sq_buf
xdut   vddw 0 clk en clk_ok clk_watch

* ----------------------------------------------------------------------------
*  Loads
* ----------------------------------------------------------------------------
* Stage 1's input pair and the master's switches stand in as small
* capacitors on the sq_buf outputs. clk_ok drives one kit inverter, as the
* sequencer's input does.
csqp   sqp  0 20f
csqn   sqn  0 20f
cphi1  phi1 0 50f
cphi2  phi2 0 50f
xload  clk_ok 0 0 vdd vdd clk_okb sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
*  Run
* ----------------------------------------------------------------------------
.save v(vdd) v(clk) v(clk_ok) v(en) i(vwatch)
.tran 0.2n 11u 0 1n

.control
set num_threads=1
run
let vh = mean(v(vdd))/2

* Delay from en to clk_ok
meas tran t_en    when v(en)=$&vh rise=1
meas tran t_ok_on when v(clk_ok)=$&vh rise=1
let enable_delay_ns = 1e9*(t_ok_on - t_en)
echo "enable_delay_ns = $&enable_delay_ns"

* Clock stopped low
meas tran t_last_lo when v(clk)=$&vh fall=1 td=1.44u
meas tran t_off_lo  when v(clk_ok)=$&vh fall=1 td=1.44u
meas tran t_edge_lo when v(clk)=$&vh rise=1 td=3.4u
meas tran t_on_lo   when v(clk_ok)=$&vh rise=1 td=3.4u
let timeout_lo = (t_off_lo - t_last_lo)/100e-9
let restart_lo = 1e9*(t_on_lo - t_edge_lo)
echo "timeout_periods = $&timeout_lo"
echo "restart_ns = $&restart_lo"

* Clock stopped high
meas tran t_last_hi when v(clk)=$&vh rise=1 td=4.45u
meas tran t_off_hi  when v(clk_ok)=$&vh fall=1 td=4.45u
meas tran t_edge_hi when v(clk)=$&vh fall=1 td=6.4u
meas tran t_on_hi   when v(clk_ok)=$&vh rise=1 td=6.4u
let timeout_hi = (t_off_hi - t_last_hi)/100e-9
let restart_hi = 1e9*(t_on_hi - t_edge_hi)
echo "timeout_periods = $&timeout_hi"
echo "restart_ns = $&restart_hi"

* Supply current, clock running and disabled
let supply = -i(vwatch)
meas tran run_avg  avg supply from=0.6u to=1.4u
meas tran off_avg  avg supply from=10u to=11u
meas tran ok_off   max v(clk_ok) from=7.6u to=11u
let idd_ua     = 1e6*run_avg
let idd_off_na = 1e9*off_avg
echo "idd_ua = $&idd_ua"
echo "idd_off_na = $&idd_off_na"
echo "disabled_clk_ok_v = $&ok_off"
.endc
.end
