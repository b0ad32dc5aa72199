* stage: one linear integrator into the next stage's input, precharge switch on-resistance
* ============================================================================
*  stage.spice      integ gain, DR1 ratio and bootsw on-resistance
* ============================================================================

.include ip/bootsw.spice
.include ip/integ.spice

* ----------------------------------------------------------------------------
*  Supply and references
* ----------------------------------------------------------------------------
* vcm follows the corner as the replica in bias_gen does.
.param vcm_value = {vdd < 1.75 ? 1.19 : (vdd > 1.85 ? 1.03 : 1.07)}

vdd         vdd     0       {vdd}
vcm         vcm     0       {vcm_value}
iitail1     vdd     itail1  2.5u
iitail2     vdd     itail2  2.5u

* ----------------------------------------------------------------------------
*  Stage under test and the next stage as its load
* ----------------------------------------------------------------------------
vinp        inp     0       dc {vcm_value} ac 0.5
vinn        inn     0       dc {vcm_value} ac 0.5 180
vpreoff     preoff  0       0
vprebon     prebon  0       {vdd}

xstage      vdd 0 inp  inn  vcm   outp  outn  cmout  itail1 vcm preoff prebon integ
xnext       vdd 0 outp outn cmout nextp nextn nextcm itail2 vcm preoff prebon integ

* ----------------------------------------------------------------------------
*  Precharge switch at the coupling node
* ----------------------------------------------------------------------------
* pre stays low for 200 ns to charge the boost capacitor from power-up, then
* high for 1.05 us. The on-resistance is read at the end of that hold.
vpresrc     presrc  0       pwl 0 0 200n 0 201n {vdd}
vprebsrc    prebsrc 0       pwl 0 {vdd} 200n {vdd} 201n 0
rpre        presrc  pre     1k
rpreb       prebsrc preb    1k
vnode       node    0       {vcm_value}
xswitch     node    far     pre preb vdd 0 bootsw
iprobe      0       far     1u
rfar        far     node    100meg

.control
set num_threads=1

tran 1n 1.25u
let last = length(time) - 1
let ron_kohm = (v(far)[last] - v(node)[last])/1u/1k
print ron_kohm

ac lin 1 10meg 10meg
let gain10 = abs(v(outp)-v(outn))/abs(v(inp)-v(inn))
ac lin 1 2meg 2meg
let gain_10mhz = ac1.gain10
let gain_ratio_2mhz = abs(v(outp)-v(outn))/abs(v(inp)-v(inn))/gain_10mhz
print gain_10mhz
print gain_ratio_2mhz
.endc
.end
