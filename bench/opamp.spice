liftone opamp bench
* ============================================================================
*  opamp.spice      loop op-amp headroom, gain, range and trim slope
* ============================================================================

.include ip/bootsw.spice
.include ip/rms_det.spice
.include ip/loop_amp.spice

* ----------------------------------------------------------------------------
*  Supply, bias and control pins
* ----------------------------------------------------------------------------
vdd      vdd     0 {vdd}
vrefcm   refcm   0 {0.61*vdd}
ibdet    vdd     ibdet  2u
ibloop   vdd     ibloop 2u
itrim    vdd     itrim  3.5u
visum    isum    0 0.7
vpre     pre     0 0
vpreb    preb    0 {vdd}
vhold    hold    0 0
vholdb   holdb   0 {vdd}
venb     enb     0 0

* ----------------------------------------------------------------------------
*  Detector at its operating point, op-amp held at a chosen output
* ----------------------------------------------------------------------------
* The ideal source between vsig and the op-amp input holds the output at
* target through a pole near 1e-9 Hz, so the AC runs see the open loop.
xdet     vdd 0 refcm refcm refcm refcm refcm ibdet vsig vref pre preb holdb enb rms_det
vtarget  target  0      dc 0.9
eerror   error   0      xloop.out target 1
rslow    error   slow   1g
cslow    slow    0      1
eclose   inp     drive  slow 0 1
vac      drive   vsig   dc 0 ac 0
iripple  0       vsig   dc 0 ac 0
xloop    vdd 0 inp vref itrim isum ibloop pre preb hold holdb enb      loop_amp

.control
set num_threads=1

* ----------------------------------------------------------------------------
*  Headroom at the balance on the replica gate
* ----------------------------------------------------------------------------
op
let replica_v = v(xloop.replica)
let ibn_v = v(ibloop)
let vbp_v = v(xloop.vbp)
let out_first_v = v(xloop.out)
print ibn_v vbp_v replica_v out_first_v
set replica = $&replica_v
alter vtarget dc = $replica
op
let opamp_tail_vds_v        = v(vdd) - v(xloop.tail)
let inputl_vsd              = v(xloop.tail) - v(xloop.drainl)
let inputr_vsd              = v(xloop.tail) - v(xloop.drainr)
let opamp_input_headroom_v  = inputl_vsd
if inputr_vsd < inputl_vsd
  let opamp_input_headroom_v = inputr_vsd
end
let opamp_input_cm_v        = v(vref)
let opamp_balance_v         = v(xloop.out)
let itrim_v                 = v(itrim)
let steer_gate_v            = v(xloop.repout)
print opamp_tail_vds_v opamp_input_headroom_v opamp_input_cm_v opamp_balance_v itrim_v steer_gate_v

* ----------------------------------------------------------------------------
*  Output range and trim steering
* ----------------------------------------------------------------------------
* The output range is where the DC gain stays above 40 dB. x is the share of
* itrim that reaches isum.
dc vtarget 0.2 1.7 0.005
let input_diff = v(inp) - v(vref)
let dc_gain    = abs(deriv(v(xloop.out))/deriv(input_diff))
let share      = i(visum)/3.5u
let points     = length(dc_gain)
let output_low_v  = 10
let output_high_v = 0
let k = 1
while k < points - 1
  if dc_gain[k] > 100
    if v(xloop.out)[k] < output_low_v
      let output_low_v = v(xloop.out)[k]
    end
    if v(xloop.out)[k] > output_high_v
      let output_high_v = v(xloop.out)[k]
    end
  end
  let k = k + 1
end
meas dc out_x10 find v(xloop.out) when share=0.1
meas dc out_x50 find v(xloop.out) when share=0.5
meas dc out_x90 find v(xloop.out) when share=0.9
let steer_slope_per_v = 0.8/(out_x90 - out_x10)
let preset_error_v    = out_x50 - $replica
print output_low_v output_high_v steer_slope_per_v preset_error_v

* ----------------------------------------------------------------------------
*  Open-loop gain and integrator at the balance
* ----------------------------------------------------------------------------
alter vtarget dc = $replica
alter vac ac = 1
ac dec 20 1 100meg
let integrator = v(xloop.out)/(v(inp) - v(vref))
let dc_gain_db = db(integrator[0])
let integrator_db = db(integrator)
meas ac integrator_db_200k find integrator_db at=200k
meas ac integrator_phase_200k find vp(xloop.out) at=200k
let integrator_scale_khz = 200*10^(integrator_db_200k/20)
let integrator_lag_200k_deg = 90 - 180*integrator_phase_200k/pi
print dc_gain_db integrator_scale_khz integrator_lag_200k_deg

* ----------------------------------------------------------------------------
*  Ripple pole at vsig
* ----------------------------------------------------------------------------
alter vac ac = 0
alter iripple ac = 1u
ac dec 20 10k 100meg
let vsig_low = mag(v(vsig))[0]
meas ac ripple_pole find frequency when vm(vsig)=vsig_low/sqrt(2)
let ripple_pole_mhz = ripple_pole/1meg
print ripple_pole_mhz
.endc

.end
