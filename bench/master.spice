liftone master bench
* ============================================================================
*  master.spice      master current ripple and settling from power-down
* ============================================================================

.include ip/sq_buf.spice
.include ip/bias_gen.spice

* ----------------------------------------------------------------------------
*  Supply, bias, enable and input
* ----------------------------------------------------------------------------
* The run starts from the disabled operating point, which is the state after
* a long power-down. The input clock starts with the record, or 1 us after
* enable in the second run.
vdd    vdd    0 {vdd}
ibias  0      ibias 10u
ribias ibias  0 10meg
ven    en     0 pwl(0 0 0.2u 0 0.21u {vdd})
vsq    sq_src 0 pulse(0 {vdd} 0 10n 10n 40n 100n)
rsq    sq_src sq_in 1k

xbuf   vdd 0 sq_in en sqp sqn clk phi1 phi2 sq_buf
xbias  vdd 0 ibias en enb phi1 phi2 vsc it1 it2 it3 it4 it5 it6 it7
+      itrim isum vcm ibdet ibloop bias_gen

* ----------------------------------------------------------------------------
*  Loads
* ----------------------------------------------------------------------------
* vsc from a divider at the ladder's ratio, the steering at mid-trim, and
* every tail pin into its stage's own diode. Stage 2 and stage 1 also carry
* their tail devices, whose currents are measured.
rsctop vdd    vsc   153.4k
rscbot vsc    0     26.6k
vsteer steer  0     {0.1*vdd}
xkeep  isum   steer itrim vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdump  0      steer itrim vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

xd1    it1    it1   0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt1    tail1  it1   0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
vt1    tail1  0     0.3
xd2    it2    it2   0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt2    tail2  it2   0 0 sky130_fd_pr__nfet_01v8 w=30 l=1 nf=15 ad=4.64 as=4.64 pd=36.64 ps=36.64
vt2    tail2  0     0.3
xd3    it3    it3   0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd4    it4    it4   0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd5    it5    it5   0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd6    it6    it6   0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd7    it7    it7   0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
rbdet  ibdet  0     100k
rbloop ibloop 0     100k

* ----------------------------------------------------------------------------
*  Runs
* ----------------------------------------------------------------------------
.control
set num_threads=1
let tone_period = 100n
let t_enable    = 0.2u
let t_end       = 4u

* Clock running, then clock starting 1 us after enable
let run_index = 0
while run_index < 2
  if run_index = 1
    alter @vsq[pulse] = [ 0 $vdd_text 1.2u 10n 10n 40n 100n ]
  end
  tran 0.2n 4u 0 0.2n
  let vdd_value = v(vdd)[0]
  set vdd_text = "$&vdd_value"
  linearize i(vt2) i(vt1)
  let tail    = -i(vt2)
  let tail_s1 = -i(vt1)

  * Cycle means of the stage-2 tail and the last 0.5 us as final
  let per_cycle = floor(tone_period/0.2n + 0.5)
  let cycles    = floor((length(time) - 1)/per_cycle)
  let cycle_mean    = 0*vector($&cycles)
  let cycle_mean_s1 = 0*vector($&cycles)
  let k = 0
  while k < cycles
    let first = k*per_cycle
    let last  = first + per_cycle - 1
    let cycle_mean[k]    = mean(tail[first,last])
    let cycle_mean_s1[k] = mean(tail_s1[first,last])
    let k = k + 1
  end
  let final    = mean(cycle_mean[cycles-5,cycles-1])
  let final_s1 = mean(cycle_mean_s1[cycles-5,cycles-1])

  * Settling ends with the last cycle outside 1 % of final
  let settle_cycle    = 0
  let settle_cycle_s1 = 0
  let k = 0
  while k < cycles
    if abs(cycle_mean[k]/final - 1) > 0.01
      let settle_cycle = k
    end
    if abs(cycle_mean_s1[k]/final_s1 - 1) > 0.01
      let settle_cycle_s1 = k
    end
    let k = k + 1
  end
  let settle_us    = ((settle_cycle + 1)*tone_period - t_enable)/1u
  let settle_s1_us = ((settle_cycle_s1 + 1)*tone_period - t_enable)/1u

  if run_index = 0
    * Ripple over the last input cycle
    fourier 10e6 tail tail_s1
    let ripple_10mhz_pct = 100*fourier11[1][1]/fourier11[1][0]
    let ripple_20mhz_pct = 100*fourier11[1][2]/fourier11[1][0]
    let stage1_ripple_20mhz_pct = 100*fourier12[1][2]/fourier12[1][0]
    let tail_ua   = final/1u
    let stage1_tail_ua = final_s1/1u
    let settle_1pct_us = settle_us
    let stage1_settle_1pct_us = settle_s1_us
    echo "ripple_10mhz_pct = $&ripple_10mhz_pct"
    echo "ripple_20mhz_pct = $&ripple_20mhz_pct"
    echo "stage1_ripple_20mhz_pct = $&stage1_ripple_20mhz_pct"
    echo "tail_ua = $&tail_ua"
    echo "stage1_tail_ua = $&stage1_tail_ua"
    echo "settle_1pct_us = $&settle_1pct_us"
    echo "stage1_settle_1pct_us = $&stage1_settle_1pct_us"
    set tail_text = "$&tail_ua"
  else
    let late_clock_settle_1pct_us = settle_us
    let late_clock_tail_ratio = final/1u/$tail_text
    echo "late_clock_settle_1pct_us = $&late_clock_settle_1pct_us"
    echo "late_clock_tail_ratio = $&late_clock_tail_ratio"
  end
  let run_index = run_index + 1
end
.endc
.end
