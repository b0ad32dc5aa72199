* ============================================================================
*  loop_amp.spice      amplitude loop integrator and trim steering
* ============================================================================

.subckt loop_amp vdd vss inp inn itrim isum ibn pre preb hold holdb enb

* ----------------------------------------------------------------------------
*  Bias from ibn
* ----------------------------------------------------------------------------
XMbn     ibn     ibn     vss     vss     sky130_fd_pr__nfet_01v8 w=8   l=2   ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 2 uA, Vov near 0.06 so the assist sink works at 0.15 V
XMbp     vbp     ibn     vss     vss     sky130_fd_pr__nfet_01v8 w=8   l=2   ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 2 uA
XMpd     vbp     vbp     vdd     vdd     sky130_fd_pr__pfet_01v8 w=8   l=2   ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 2 uA, 1 uA per 4 um of pfet width
XMvcnp   vcn     vbp     vdd     vdd     sky130_fd_pr__pfet_01v8 w=2   l=2   ad=0.58 as=0.58 pd=4.58  ps=4.58   $ 0.5 uA
XMvcnd   vcn     vcn     vss     vss     sky130_fd_pr__nfet_01v8 w=0.5 l=20  ad=0.15 as=0.15 pd=1.58  ps=1.58   $ Vov near 0.38, loads keep 0.4 V

* ----------------------------------------------------------------------------
*  Telescopic op-amp
* ----------------------------------------------------------------------------
* inn (vref) drives the diode side and the summing node the output side, so
* a rising vsig pulls the integrating node down. Input and cascode wells sit
* on their own sources to save the 0.3 V of tail headroom left at ss_cold.
* The pfet cascodes are biased from vss and sized so that their Vsg leaves
* the inputs about 0.2 V at ss_cold.
XMtail   tail    vbp     vdd     vdd     sky130_fd_pr__pfet_01v8 w=32  l=2   ad=9.28 as=9.28 pd=64.58 ps=64.58  $ 4 uA, wide for 0.15 V at ss_cold
XMinl    drainl  inn     tail    tail    sky130_fd_pr__pfet_01v8 w=300 l=4   ad=87   as=87   pd=600.6 ps=600.6  $ 1200 um2, 0.24 mV for the pair
XMinr    drainr  sum     tail    tail    sky130_fd_pr__pfet_01v8 w=300 l=4   ad=87   as=87   pd=600.6 ps=600.6
XMcpl    diode   vss     drainl  drainl  sky130_fd_pr__pfet_01v8 w=4   l=2   ad=1.16 as=1.16 pd=8.58  ps=8.58
XMcpr    out     vss     drainr  drainr  sky130_fd_pr__pfet_01v8 w=4   l=2   ad=1.16 as=1.16 pd=8.58  ps=8.58
XMcnl    diode   vcn     sourcel vss     sky130_fd_pr__nfet_01v8 w=4   l=1   ad=1.16 as=1.16 pd=8.58  ps=8.58
XMcnr    out     vcn     sourcer vss     sky130_fd_pr__nfet_01v8 w=4   l=1   ad=1.16 as=1.16 pd=8.58  ps=8.58
XMldl    sourcel diode   vss     vss     sky130_fd_pr__nfet_01v8 w=4   l=20  ad=1.16 as=1.16 pd=8.58  ps=8.58   $ Vov near 0.3, 0.1 mV at the input
XMldr    sourcer diode   vss     vss     sky130_fd_pr__nfet_01v8 w=4   l=20  ad=1.16 as=1.16 pd=8.58  ps=8.58

* ----------------------------------------------------------------------------
*  Integrator, preset and hold
* ----------------------------------------------------------------------------
* Active RC, so the integrator constant is R Cint and not the op-amp's gm,
* which in weak inversion would add a third 1/T factor to the loop gain.
XRint1   inp     rmid    vss     sky130_fd_pr__res_high_po w=0.35 l=42.4                              $ 2 x 43 kOhm
XRint2   rmid    rin     vss     sky130_fd_pr__res_high_po w=0.35 l=42.4
XCint    sum     out     sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6                               $ 0.5 pF, settles the loop well before tone_valid
XMrun    rin     holdb   sum     vss     sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
* While the preset is on the summing node is tied to vref, so the op-amp
* sees no input and does not fight the preset switch on its output. While
* hold is high the resistor is open and the charge on Cint holds the output.
XMzero   inn     preset  sum     vss     sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
Xpreset  replica out     preset  presetb vdd     vss     bootsw

* The preset is held from the rise of pre to the fall of hold, because vref
* and refcm are still settling when pre falls and the integrator would keep
* that drift. hold is high in reset, so a latch set by pre and cleared by
* hold's fall or by enb keeps the switch off and charging in power-down.
XMsp1    set1    holdb   vdd     vdd     sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsp2    set2    enb     set1    vdd     sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsp3    preset  presetb set2    vdd     sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsn1    preset  holdb   vss     vss     sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMsn2    preset  enb     vss     vss     sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMsn3    preset  presetb vss     vss     sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMrp1    reset1  pre     vdd     vdd     sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrp2    presetb preset  reset1  vdd     sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrn1    presetb pre     vss     vss     sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMrn2    presetb preset  vss     vss     sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* ----------------------------------------------------------------------------
*  Follower and replica
* ----------------------------------------------------------------------------
* x is 0.5 when out equals the replica gate, at every corner, up to the
* follower pair's mismatch.
XMfollow vdd     out     follow  vss     sky130_fd_pr__nfet_01v8 w=10  l=4   ad=2.9  as=2.9  pd=20.58 ps=20.58  $ 1 uA at lock
XRfollow1 follow fmid    vss     sky130_fd_pr__res_high_po w=0.35 l=99.5                              $ 100 kOhm
XRfollow2 fmid   ffoot   vss     sky130_fd_pr__res_high_po w=0.35 l=99.5
XMrepsrc replica vbp     vdd     vdd     sky130_fd_pr__pfet_01v8 w=4   l=2   ad=1.16 as=1.16 pd=8.58  ps=8.58   $ 1 uA
XMrep    replica replica repout  vss     sky130_fd_pr__nfet_01v8 w=10  l=4   ad=2.9  as=2.9  pd=20.58 ps=20.58
XRrep1   repout  low     vss     sky130_fd_pr__res_high_po w=0.35 l=32.6                              $ 0.04 V above the assist tap
XRrep2   low     vss     vss     sky130_fd_pr__res_high_po w=0.35 l=166.4                             $ 0.2 V at the steering gates in all

* ----------------------------------------------------------------------------
*  Trim steering
* ----------------------------------------------------------------------------
* itrim sits one Vsg (1.15 V at ss_cold) above the 0.2 V gates, under the
* 1.41 V that its source mirror needs there.
XMdump   vss     follow  itrim   itrim   sky130_fd_pr__pfet_01v8 w=40  l=1   ad=11.6 as=11.6 pd=80.58 ps=80.58
XMsteer  isum    repout  itrim   itrim   sky130_fd_pr__pfet_01v8 w=40  l=1   ad=11.6 as=11.6 pd=80.58 ps=80.58

* ----------------------------------------------------------------------------
*  Large-signal assist
* ----------------------------------------------------------------------------
* Below the steering window the error cannot exceed the detector's full
* scale, so the integrator alone would take over 10 us to climb from vss.
* Once after each hold, a comparator on the follower against a tap 0.04 V
* below the replica pulls 1 uA from the summing node until the follower
* first reaches the tap (x near 0.4). The latch then disarms it, so it can
* never fight the loop near a lock at small x. It watches the control
* itself, not the delayed amplitude.
XMsentail sentail vbp    vdd     vdd     sky130_fd_pr__pfet_01v8 w=2   l=2   ad=0.58 as=0.58 pd=4.58  ps=4.58   $ 0.5 uA
XMsensef sensed  follow  sentail sentail sky130_fd_pr__pfet_01v8 w=4   l=1   ad=1.16 as=1.16 pd=8.58  ps=8.58
XMsenser vss     low     sentail sentail sky130_fd_pr__pfet_01v8 w=4   l=1   ad=1.16 as=1.16 pd=8.58  ps=8.58
XMsensed sensed  sensed  vss     vss     sky130_fd_pr__nfet_01v8 w=1   l=4   ad=0.29 as=0.29 pd=2.58  ps=2.58
XMsensem flagb   sensed  vss     vss     sky130_fd_pr__nfet_01v8 w=1   l=4   ad=0.29 as=0.29 pd=2.58  ps=2.58
XMsenseup flagb  vbp     vdd     vdd     sky130_fd_pr__pfet_01v8 w=1   l=2   ad=0.29 as=0.29 pd=2.58  ps=2.58   $ 0.25 uA, half the tail

* Clear paths open about 0.1 us after hold falls. A control node held at
* vss until then has dragged the replica down through the preset switch,
* and the comparators must not be read before the taps have recovered.
XMclrsrc clrdly  vbp     vdd     vdd     sky130_fd_pr__pfet_01v8 w=1   l=2   ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 0.25 uA
XMclrrst clrdly  hold    vss     vss     sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XCclr    clrdly  vss     sky130_fd_pr__cap_mim_m3_1 w=9 l=9                                       $ 0.17 pF, Vth about 0.1 us after hold falls

* Arming latch, set while hold is high, cleared at the first crossing
XMarmset armed   holdb   vdd     vdd     sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMarmclr armed   flagb   armclr  vss     sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMarmrun armclr  clrdly  armrun  vss     sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMarmdn  armrun  dndly   vss     vss     sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMarminp armedb  armed   vdd     vdd     sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMarminn armedb  armed   vss     vss     sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMkeepp  armed   armedb  vdd     vdd     sky130_fd_pr__pfet_01v8 w=0.42 l=2  ad=0.13 as=0.13 pd=1.46 ps=1.46    $ weak keepers
XMkeepn  armed   armedb  vss     vss     sky130_fd_pr__nfet_01v8 w=0.42 l=2  ad=0.13 as=0.13 pd=1.46 ps=1.46
* Sink mirror fed from a switched pfet source, never from ibn itself, so a
* comparator caught between states cannot pull down the bias of the block.
XMassrc  assrc   vbp     vdd     vdd     sky130_fd_pr__pfet_01v8 w=4   l=2   ad=1.16 as=1.16 pd=8.58  ps=8.58   $ 1 uA
XMasarm  asflag  armedb  assrc   vdd     sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMasflag ashold  flagb   asflag  vdd     sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMashold assist  hold    ashold  vdd     sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMasdio  assist  assist  vss     vss     sky130_fd_pr__nfet_01v8 w=4   l=2   ad=1.16 as=1.16 pd=8.58  ps=8.58
XMassist sum     assist  vss     vss     sky130_fd_pr__nfet_01v8 w=4   l=2   ad=1.16 as=1.16 pd=8.58  ps=8.58   $ 1 uA, 2 V/us on out
XMofff   assist  flagb   vss     vss     sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMoffa   assist  armedb  vss     vss     sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMoffh   assist  hold    vss     vss     sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* Downward assist from above the window
* From vdd the detector's error saturates and the control would cross the
* steering's dead zone at 0.16 V/us. A pair skewed 8 to 1, about 70 mV in
* weak inversion, trips with the follower above repout and pushes 1 uA into
* the summing node until then, once after each hold.
XMdntail dntail  vbp     vdd     vdd     sky130_fd_pr__pfet_01v8 w=2   l=2   ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 0.5 uA
XMdnf    vss     follow  dntail  dntail  sky130_fd_pr__pfet_01v8 w=4   l=1   ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdnr    dnsense repout  dntail  dntail  sky130_fd_pr__pfet_01v8 w=0.5 l=1   ad=0.15 as=0.15 pd=1.58 ps=1.58   $ an eighth of the follower side
XMdnsd   dnsense dnsense vss     vss     sky130_fd_pr__nfet_01v8 w=1   l=4   ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdnsm   dnflagb dnsense vss     vss     sky130_fd_pr__nfet_01v8 w=1   l=4   ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdnup   dnflagb vbp     vdd     vdd     sky130_fd_pr__pfet_01v8 w=1   l=2   ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 0.25 uA, half the tail
XMdnset  dnarm   holdb   vdd     vdd     sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdnclr  dnarm   dnflagb dnclr   vss     sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdnrun  dnclr   clrdly  vss     vss     sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdninp  dnarmb  dnarm   vdd     vdd     sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMdninn  dnarmb  dnarm   vss     vss     sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMdnkp   dnarm   dnarmb  vdd     vdd     sky130_fd_pr__pfet_01v8 w=0.42 l=2  ad=0.13 as=0.13 pd=1.46 ps=1.46
XMdnkn   dnarm   dnarmb  vss     vss     sky130_fd_pr__nfet_01v8 w=0.42 l=2  ad=0.13 as=0.13 pd=1.46 ps=1.46
XMdnsrc  dnsrc   vbp     vdd     vdd     sky130_fd_pr__pfet_01v8 w=4   l=2   ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 1 uA, -2 V/us on out
XMdnon   dnflag  dnarmb  dnsrc   vdd     sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdnfl   dnhold  dnflagb dnflag  vdd     sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdnho   sum     hold    dnhold  vdd     sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The control runs on for about 0.1 us after the trip, while the summing
* node returns to vref, and can land below the upward tap. The upward latch
* stays armed until about 0.3 us after this one clears, to catch that,
* because its comparator answers a slow fall in about 0.2 us.
XMdndsrc dndly   vbp     vdd     vdd     sky130_fd_pr__pfet_01v8 w=1   l=4   ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 0.12 uA
XMdndrst dndly   dnarm   vss     vss     sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XCdnd    dndly   vss     sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                     $ 0.2 pF, Vth about 0.3 us after the clear

* ----------------------------------------------------------------------------
*  Power-down
* ----------------------------------------------------------------------------
XMeninvp enable  enb     vdd     vdd     sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMeninvn enable  enb     vss     vss     sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMoffbn  ibn     enb     vss     vss     sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMoffbp  vbp     enable  vdd     vdd     sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
* The output is parked at vdd, not vss. At enable the preset then pulls it
* down, and the step it couples through Cint lands on vref as a fall, which
* the detector's followers answer at once. A rise would be left to the 2 uA
* tail and take microseconds.
XMoffout out     enable  vdd     vdd     sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMfoot   ffoot   enable  vss     vss     sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ follower off while parked high
XMoffag  assist  enb     vss     vss     sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
* The summing node is parked at vss, or it floats in power-down to a level
* set by junction leakage. At enable it then starts below vref, which the
* detector's follower answers at once, and never above it, which its 2 uA
* tail would take microseconds to pull down while the preset holds.
XMoffsum sum     enb     vss     vss     sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* ----------------------------------------------------------------------------
*  Wire loads
* ----------------------------------------------------------------------------
Cw_sum     sum     vss 3f
Cw_out     out     vss 3f
Cw_rin     rin     vss 1f
Cw_replica replica vss 2f
Cw_repout  repout  vss 2f
Cw_low     low     vss 1f
Cw_follow  follow  vss 2f
Cw_ffoot   ffoot   vss 1f
Cw_preset  preset  vss 2f
Cw_presetb presetb vss 2f
Cw_set1    set1    vss 1f
Cw_set2    set2    vss 1f
Cw_reset1  reset1  vss 1f
Cw_tail    tail    vss 3f
Cw_drainl  drainl  vss 2f
Cw_drainr  drainr  vss 2f
Cw_diode   diode   vss 1f
Cw_vbp     vbp     vss 2f
Cw_vcn     vcn     vss 1f
Cw_itrim   itrim   vss 3f
Cw_flagb   flagb   vss 1f
Cw_assrc   assrc   vss 1f
Cw_ashold  ashold  vss 1f
Cw_asflag  asflag  vss 1f
Cw_armed   armed   vss 1f
Cw_armedb  armedb  vss 1f
Cw_armclr  armclr  vss 1f
Cw_assist  assist  vss 1f
Cw_armrun  armrun  vss 1f
Cw_clrdly  clrdly  vss 1f
Cw_dntail  dntail  vss 1f
Cw_dnsense dnsense vss 1f
Cw_dnflagb dnflagb vss 1f
Cw_dnarm   dnarm   vss 1f
Cw_dnarmb  dnarmb  vss 1f
Cw_dnclr   dnclr   vss 1f
Cw_dnsrc   dnsrc   vss 1f
Cw_dnflag  dnflag  vss 1f
Cw_dnhold  dnhold  vss 1f
Cw_dndly   dndly   vss 1f

.ends loop_amp
