liftone lock_window bench
* ============================================================================
*  lock_window.spice      lock_window on the detector from enable
* ============================================================================

.include ip/bootsw.spice
.include ip/ref_ladder.spice
.include ip/rms_det.spice
.include ip/lock_window.spice

* ----------------------------------------------------------------------------
*  Supplies, enable and sequencer timing
* ----------------------------------------------------------------------------
* pre and hold follow the sequencer's count from the first clock edge after
* enable: pre for 8 periods, hold for 16. hold is high from the operating
* point, as in reset after any power-down.
vdd    vdd     0 {vdd}
vwin   vddw    0 {vdd}
vnob   vddn    0 {vdd}
ven    en      0 pwl(0 0 0.2u 0 0.21u {vdd})
venb   enb     0 pwl(0 {vdd} 0.2u {vdd} 0.21u 0)
vpre   pre     0 pwl(0 0 0.4u 0 0.41u {vdd} 1.2u {vdd} 1.21u 0)
vpreb  preb    0 pwl(0 {vdd} 0.4u {vdd} 0.41u 0 1.2u 0 1.21u {vdd})
vhold  hold    0 pwl(0 {vdd} 2.0u {vdd} 2.01u 0)
vholdb holdb   0 pwl(0 0 2.0u 0 2.01u {vdd})

* ----------------------------------------------------------------------------
*  Detector and ladder as in the macro
* ----------------------------------------------------------------------------
* bias_gen's 2 uA detector current starts with enable. The loop amplifier's
* 1200 um2 input gate on vref is a capacitor here.
ibdet  vdd     ibdet pwl(0 0 0.2u 0 0.3u 2u)
xladder vdd 0 en refp refn refcm vsc                                     ref_ladder
xdet    vdd 0 outp outn refp refn refcm ibdet vsig vref pre preb holdb enb rms_det
cloop  vref    0 5p

* ----------------------------------------------------------------------------
*  Tone at the detector inputs
* ----------------------------------------------------------------------------
* The tone reaches the detector when hold falls, and a loop in the bench
* holds its amplitude so that vsig settles on vref at this corner, as the
* macro's loop does. The loop freezes at 4.6 us. The scale then steps the
* tone to 1.5 times its amplitude from 5 to 7 us and to zero from 8 to
* 10 us, each time long enough for lock_ok to read the tone as outside.
vstart start   0 0.2
rstart start   amp 1g
camp   amp     0 1n
vloop  loop_on 0 pwl(0 0 2.0u 0 2.01u 1 4.6u 1 4.61u 0)
gloop  0 amp   cur = {50m}*v(loop_on)*(v(vref) - v(vsig))
vscale scale   0 pwl(0 1 5u 1 5.01u 1.5 7u 1.5 7.01u 1 8u 1 8.01u 0 10u 0 10.01u 1)
bswing swing   0 v = 0.25*max(v(amp), 0)*v(scale)*v(holdb)/{vdd}
btonep outp    0 v = {vdd/2} + v(swing)*sin(2*pi*10e6*time)
btonen outn    0 v = {vdd/2} - v(swing)*sin(2*pi*10e6*time)

* ----------------------------------------------------------------------------
*  Window under test
* ----------------------------------------------------------------------------
xdut   vddw 0 vsig vref ibdet en pre hold holdb lock_ok lock_window
xload  lock_ok 0 0 vdd vdd lock_okb sky130_fd_sc_hd__inv_1

* Same block with its bias pin on a diode that gets no current
xdiodn ibn_open ibn_open 0 0 sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnob   vddn 0 vsig vref ibn_open en pre hold holdb lock_nob lock_window
xnobld lock_nob 0 0 vdd vdd lock_nobb sky130_fd_sc_hd__inv_1

* Same block for the threshold sweep
* A DC sweep of the whole bench needs gmin stepping at every point, so the
* thresholds come from a copy on its own sources, at the detector's vref
* from the transient and with a copy of the detector's 2 uA diode.
vref_dc ref_dc   0 0.5
voff    sig_dc   ref_dc 0
ithr    vdd      ibn_thr 2u
xdiodt  ibn_thr  ibn_thr 0 0 sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xthr    vdd 0 sig_dc ref_dc ibn_thr vdd 0 0 vdd lock_thr lock_window
xthrld  lock_thr 0 0 vdd vdd lock_thrb sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
*  Run
* ----------------------------------------------------------------------------
.save v(vdd) v(en) v(vsig) v(vref) v(lock_ok) v(lock_nob) v(sig_dc) v(ref_dc) v(lock_thr)
.save i(vwin) i(vnob)

.control
set num_threads=1

* Transient from power-down
tran 1n 11u 0 2n
let vh     = mean(v(vdd))/2
let error  = v(vsig) - v(vref)
let supply = -i(vwin)

* Detector outputs at lock, with the loop frozen
meas tran lock_vref  avg v(vref) from=4.2u to=4.6u
meas tran lock_error avg error   from=4.2u to=4.6u
let detector_error_mv = 1000*lock_error
echo "detector_vref_v = $&lock_vref"
echo "detector_error_mv = $&detector_error_mv"

* Current inside the window, and the no-bias output
meas tran inside_avg avg supply from=4.2u to=4.6u
let idd_ua = 1e6*inside_avg
echo "idd_ua = $&idd_ua"
meas tran nobias_max max v(lock_nob) from=0.3u to=11u
echo "nobias_lock_ok_v = $&nobias_max"

* Enable to the first rise of lock_ok with the tone locked
let lock_high = v(lock_ok) gt vh
let settled   = vecmin(time + 1 - (time gt 2.0u)*lock_high)
let lock_us   = (settled - 0.2u)/1u
if settled < 1
  echo "lock_us = $&lock_us"
else
  echo "lock_window: lock_ok never rises after hold"
end

* lock_ok late in each interval outside the window
meas tran above_max max v(lock_ok) from=6.8u to=7u
meas tran below_max max v(lock_ok) from=9.8u to=10u
echo "outside_lock_ok_v = $&above_max"
echo "outside_lock_ok_v = $&below_max"

* Thresholds from a slow sweep of the copy at the detector's vref
alter vref_dc dc = $&lock_vref
dc voff -12m 12m 0.1m
let vh_dc = v(vdd)[0]/2
let delta = 1000*(v(sig_dc) - v(ref_dc))
meas dc low_cross  find delta when v(lock_thr)=$&vh_dc rise=1
meas dc high_cross find delta when v(lock_thr)=$&vh_dc fall=1
let threshold_low_mv  = low_cross
let threshold_high_mv = high_cross
echo "threshold_low_mv = $&threshold_low_mv"
echo "threshold_high_mv = $&threshold_high_mv"
let low_v  = threshold_low_mv/1000
let high_v = threshold_high_mv/1000
set low_level  = "$&low_v"
set high_level = "$&high_v"

* Response from vsig entering the window to lock_ok rising
* Entry is the first time the detector error lies inside the window, so the
* detector's ripple can only lengthen the figure. The response ends at the
* last time lock_ok is low before the next step, and counts only when
* lock_ok was low as vsig came back. Vector arithmetic stands in for meas,
* which would void the whole run when lock_ok never reads the tone as
* outside, and that case is reported instead.
setplot tran1
let lock_high = v(lock_ok) gt vh
let window_in = (error lt $high_level) * (error gt $low_level)
let in_start  = vector(2)
let in_end    = vector(2)
let in_start[0]  = 7u
let in_end[0]    = 8u
let in_start[1]  = 10u
let in_end[1]    = 11u
let k = 0
while k < 2
  let t_back = in_start[k]
  let t_next = in_end[k]
  let entered  = (time gt t_back) * (time lt t_next) * window_in
  let t_in     = vecmin(time + (1 - entered))
  let read_out = 1 - vecmax((time gt t_back - 20n) * (time lt t_back) * lock_high)
  let low_last = vecmax(time * (time gt t_in) * (time lt t_next) * (1 - lock_high))
  let end_low  = vecmax((time gt t_next - 50n) * (time lt t_next) * (1 - lock_high))
  if t_in > t_next
    echo "lock_window: vsig does not return into the window after $&t_back s"
  else
    if read_out = 0
      echo "lock_window: lock_ok is still high when vsig returns at $&t_back s"
    else
      if end_low > 0
        echo "lock_window: lock_ok does not rise before $&t_next s"
      else
        let response = (low_last - t_in)/1u
        echo "response_us = $&response"
      end
    end
  end
  let k = k + 1
end
.endc
.end
