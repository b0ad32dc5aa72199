* tone_synthetic.spice      known tone for the measurement include
* A 200 mVpp tone with HD2 of -50 dBc and HD3 of -45 dBc, enabled at 0.2 us,
* settles exponentially (0.5 us) and is 9 % off its final amplitude at
* 4.63 us, where tone_valid rises. The supply draws 1 mW. The test runner
* overrides the parameters and the record length for its other cases.

.param vsup=1.8 a_final=0.1 deficit=0.09 t_flag=4.63u tau=0.5u t_on=0.2u t_rise=4.63u
.param h2=3.16227766e-3 h3=5.62341325e-3

vdd    vdd        0 {vsup}
rdd    vdd        0 3.24k
ven    en         0 pwl(0 0 {t_on} 0 {t_on+10n} {vsup})
vvalid tone_valid 0 pwl(0 0 {t_rise-5n} 0 {t_rise+5n} {vsup})
bamp   amp        0 v = time < t_on ? 0 : a_final*min(2, max(0, 1 - deficit*exp(-(time - t_flag)/tau)))
bout   outp       0 v = 1.0 + 0.5*v(amp)*(sin(2*pi*10e6*time + 0.3) + h2*sin(4*pi*10e6*time + 1.1) + h3*sin(6*pi*10e6*time - 0.7))
bneg   outn       0 v = 1.0 - 0.5*v(amp)*(sin(2*pi*10e6*time + 0.3) + h2*sin(4*pi*10e6*time + 1.1) + h3*sin(6*pi*10e6*time - 0.7))

.control
set num_threads=1
set record_end = 9e-6
set grid_step = 0.2e-9
set window_start = 0
set window_end = 9e-6
set record_stop = 9e-6
set release_time = 2.05e-7
tran 0.2n $record_stop 0 0.2n
.endc
.include bench/envelope.spice
.include bench/settle.spice
.include bench/measure.spice
.include bench/release.spice
.end
