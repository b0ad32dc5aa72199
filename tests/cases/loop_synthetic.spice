* loop_synthetic.spice      known loop for the phase-margin include
* Unity feedback around an integrator (1 MHz unity gain) and a pole at p2.
* With p2 at 2 MHz the loop crosses at 0.910 MHz with 65.5 degrees; the
* test runner overrides p2 and the sweep.

.param p2=2meg twopi=6.283185307

vref  ref  0  dc 0 ac 1
gint  0    x  ref out 1m
cint  x    0  {1m/(twopi*1meg)}
rint  x    0  1e12
ebuf  xb   0  x 0 1
rpole xb   out 1k
cpole out  0  {1/(twopi*1k*p2)}

.control
set num_threads=1
set f_start = 10e3
set f_stop = 100e6
ac dec 200 $f_start $f_stop
.endc
.control
let ratio = v(out)/v(ref)
.endc
.include bench/phase_margin.spice
.end
