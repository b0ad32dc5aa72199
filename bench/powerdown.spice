liftone power-down bench
* ============================================================================
*  powerdown.spice      supply current with enable held low
* ============================================================================

.include ip/liftone.spice
.include build/liftone_seq.spice

* ----------------------------------------------------------------------------
*  Macro disabled, input running
* ----------------------------------------------------------------------------
* The harness feeds ibias from ground, so its current stays out of vdd.
.include bench/harness.spice
ven    en_src 0 0
ren    en_src en 1k

* ----------------------------------------------------------------------------
*  Second macro into a terminated receiver
* ----------------------------------------------------------------------------
* The receiver's termination has a common-mode path, 2 x 5 kOhm to 0.9 V.
* This macro has its own supply source, so that its current stays apart.
vdd_term    vdd_term    0 {vdd}
ibias_term  0           ibias_term 10u
ribias_term ibias_term  0 10meg
rsq_term    sq_src      sq_term 1k

xterm  vdd_term 0 sq_term ibias_term en outp_term outn_term valid_term liftone

rtermp      outp_term   centre  5k
rtermn      outn_term   centre  5k
vcentre     centre      0       0.9
ctermp      outp_term   0       1p
ctermn      outn_term   0       1p

* ----------------------------------------------------------------------------
*  Run
* ----------------------------------------------------------------------------
.save i(vdd) i(vdd_term) v(outp) v(outn)
.tran 0.1n 3u 0 0.5n

.control
set num_threads=1
run

* Average over the last 2 us, about 20 input cycles
* The integral runs on the simulator's own time points, so no measure
* line prints a second figure.
let window_start      = 1e-6
let gate              = time ge window_start
let last              = length(time) - 1
let span              = time[last] - window_start
let charge            = integ(-i(vdd)*gate)
let idd_ua            = 1e6*charge[last]/span
let charge            = integ(-i(vdd_term)*gate)
let idd_terminated_ua = 1e6*charge[last]/span

* Output level at the end of the record, floating load
let level             = (v(outp) + v(outn))/2
let off_level_v       = level[last]

if time[last] < 3u - 0.5n
  echo "powerdown: record ends at $&time[last] s, short of 3 us"
else
  echo "idd_ua = $&idd_ua"
  echo "idd_terminated_ua = $&idd_terminated_ua"
  echo "off_level_v = $&off_level_v"
end
.endc

.end
