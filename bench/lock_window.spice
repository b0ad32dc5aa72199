liftone lock_window bench
* ============================================================================
*  lock_window.spice      thresholds, no-bias output and current of lock_window
* ============================================================================

.include ip/lock_window.spice

* ----------------------------------------------------------------------------
*  Detector outputs and bias
* ----------------------------------------------------------------------------
* vref sits at 0.35 V and vsig is swept 10 mV either side of it, each
* through 100 kOhm with the detector's own capacitance. ibn comes from a
* 2 uA source into a copy of the detector's diode.
vdd    vdd     0 {vdd}
vwin   vddw    0 {vdd}
vnob   vddn    0 {vdd}
ven    en_src  0 {vdd}
ren    en_src  en 1k
vref   ref_src 0 0.35
rref   ref_src vref 100k
cref   vref    0 2p
vsig   sig_src 0 0.35
rsig   sig_src vsig 100k
csig   vsig    0 3.6p
ibn    vdd     ibn 2u
xdiode ibn ibn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Same block with its bias pin on a diode that gets no current
xdiodn ibn_open ibn_open 0 0 sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58

xdut   vddw 0 vsig vref ibn      en lock_ok  lock_window
xnob   vddn 0 vsig vref ibn_open en lock_nob lock_window

* lock_ok drives one kit inverter, as the sequencer's input does.
xload1 lock_ok  0 0 vdd vdd lock_okb  sky130_fd_sc_hd__inv_1
xload2 lock_nob 0 0 vdd vdd lock_nobb sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
*  Run
* ----------------------------------------------------------------------------
.control
set num_threads=1

* Thresholds from a slow sweep, 0.05 mV steps
dc vsig 0.34 0.36 0.00005
let vh    = v(vdd)[0]/2
let delta = 1000*(v(vsig) - v(vref))
meas dc low_cross  when v(lock_ok)=$&vh rise=1
meas dc high_cross when v(lock_ok)=$&vh fall=1
let threshold_low_mv  = 1000*(low_cross - 0.35)
let threshold_high_mv = 1000*(high_cross - 0.35)
echo "threshold_low_mv = $&threshold_low_mv"
echo "threshold_high_mv = $&threshold_high_mv"

* Output without bias, and supply current inside the window
* The sweep's operating points say nothing of a floating node, so the
* no-bias output comes from a transient from power-up.
tran 10n 5u 0 20n
meas tran nobias_max max v(lock_nob) from=1u to=5u
meas tran ok_min     min v(lock_ok)  from=4u to=5u
echo "nobias_lock_ok_v = $&nobias_max"
echo "inside_lock_ok_v = $&ok_min"
let supply = -i(vwin)
meas tran inside_avg avg supply from=4u to=5u
let idd_ua = 1e6*inside_avg
echo "idd_ua = $&idd_ua"
let supply_nob = -i(vnob)
meas tran nob_avg avg supply_nob from=4u to=5u
let idd_nobias_ua = 1e6*nob_avg
echo "idd_nobias_ua = $&idd_nobias_ua"
.endc
.end
