liftone loop plant bench
* ============================================================================
*  loop_plant.spice      loop design against an ideal chain and master
* ============================================================================

.include ip/bootsw.spice
.include ip/rms_det.spice
.include ip/loop_amp.spice

* ----------------------------------------------------------------------------
*  Supply, bias, sequence
* ----------------------------------------------------------------------------
vdd      vdd     0 {vdd}
vrefcm   refcm   0 {0.61*vdd}
ibdet    vdd     ibdet  2u
ibloop   vdd     ibloop 2u
itrim    vdd     itrim  3.5u
visum    isum    0 0.7
vpre     pre     0 pwl(0 {vdd} 0.8u {vdd} 0.81u 0)
vpreb    preb    0 pwl(0 0 0.8u 0 0.81u {vdd})
vhold    hold    0 pwl(0 {vdd} 1.6u {vdd} 1.61u 0)
vholdb   holdb   0 pwl(0 0 1.6u 0 1.61u {vdd})
venb     enb     0 0
* The detector's switches close at enable from a charged boost, as in the
* macro, so its own enable rises just after the operating point.
vdetenb  detenb  0 pwl(0 {vdd} 10n {vdd} 11n 0)

* ----------------------------------------------------------------------------
*  Ideal chain and master
* ----------------------------------------------------------------------------
* The tails run at 0.7 + 0.7 x of nominal and the tone goes as their 3.5th
* power, 100 mV peak at x = 0.5, reaching the detector 0.25 us later through
* a lossless line. The reference is 0.0328 vdd wide, which balances the
* detector at 100 mV peak, and rises by 2 % at 6 us in the first run only.
bplant   plant   0      v = 0.1*pow((0.7 + 0.7*min(max(i(visum)/3.5u, 0), 1))/1.05, 3.5)
rline    plant   linein 1k
tdelay   linein  0      lineout 0 z0=1k td=0.25u
rterm    lineout 0      1k
vstepon  stepon  0      dc 1
bstep    stepped 0      v = 1 + 0.02*v(stepon)*(time > 6u ? 1 : 0)
btonep   sigp    0      v = v(refcm) + v(lineout)*sin(2*pi*10meg*time)
btonen   sign    0      v = v(refcm) - v(lineout)*sin(2*pi*10meg*time)
brefp    refp    0      v = v(refcm) + 0.0164*{vdd}*v(stepped)
brefn    refn    0      v = v(refcm) - 0.0164*{vdd}*v(stepped)

* ----------------------------------------------------------------------------
*  Loop under test
* ----------------------------------------------------------------------------
xdet     vdd 0 sigp sign refp refn refcm ibdet vsig vref pre preb holdb detenb rms_det
xloop    vdd 0 vsig vref itrim isum ibloop pre preb hold holdb enb      loop_amp

* ----------------------------------------------------------------------------
*  Clamp for the starts from either rail
* ----------------------------------------------------------------------------
vclamp   clampon 0      dc 0
vrail    rail    0      dc 0
bclamp   clampgate 0    v = v(clampon)*v(hold)
sclamp   xloop.out rail clampgate 0 railclamp
.model railclamp sw(vt={vdd/2} vh=0.05 ron=10 roff=1e12)

.save v(xloop.out) v(plant) v(vsig) v(vref) i(visum) v(vdd)
.tran 1n 10u 0 1n

.control
set num_threads=1

* ----------------------------------------------------------------------------
*  From the preset, step at 6 us
* ----------------------------------------------------------------------------
run
let share = i(visum)/3.5u
meas tran lock_share avg share from=5.5u to=6u
meas tran lock_out   avg v(xloop.out) from=5.5u to=6u
meas tran plant_final avg v(plant) from=5.5u to=6u
print lock_share lock_out
.endc
.control
set control_node = xloop.out
set step_time = 6e-6
set record_end = 10e-6
set grid_step = 1e-9
.endc
.include bench/overshoot.spice

* ----------------------------------------------------------------------------
*  From vss, output clamped until hold falls
* ----------------------------------------------------------------------------
.control
alter vclamp dc = 1
alter vstepon dc = 0
run
meas tran final avg v(plant) from=9.5u to=10u
let k = length(time) - 1
let last_out = 0
while k > 0
  if abs(v(plant)[k]/final - 1) > 0.05
    let last_out = time[k]
    break
  end
  let k = k - 1
end
let vss_settle_us = (last_out - 1.6u)/1u
print vss_settle_us
.endc

* ----------------------------------------------------------------------------
*  From vdd, output clamped until hold falls
* ----------------------------------------------------------------------------
.control
let supply = v(vdd)[0]
alter vrail dc = $&supply
run
meas tran final avg v(plant) from=9.5u to=10u
let k = length(time) - 1
let last_out = 0
while k > 0
  if abs(v(plant)[k]/final - 1) > 0.05
    let last_out = time[k]
    break
  end
  let k = k - 1
end
let vdd_settle_us = (last_out - 1.6u)/1u
print vdd_settle_us
.endc

.end
