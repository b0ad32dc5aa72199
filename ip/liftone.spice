* ============================================================================
*  liftone.spice      top level of the 10 MHz sine-tone macro
* ============================================================================

.include ip/sq_buf.spice
.include ip/bias_gen.spice
.include ip/bootsw.spice
.include ip/integ_slew.spice
.include ip/integ.spice
.include ip/integ_out.spice
.include ip/ref_ladder.spice
.include ip/rms_det.spice
.include ip/loop_amp.spice
.include ip/clk_watch.spice
.include ip/lock_window.spice

.subckt liftone vdd vss sq_in ibias en outp outn tone_valid

* ----------------------------------------------------------------------------
*  Input, bias and sequencer
* ----------------------------------------------------------------------------
xbuf    vdd vss sq_in en sqp sqn clk phi1 phi2                           sq_buf
xbias   vdd vss ibias en enb phi1 phi2 vsc it1 it2 it3 it4 it5 it6 it7
+       itrim isum vcm ibdet ibloop                                      bias_gen
xwatch  vdd vss clk en clk_ok                                           clk_watch
xseq    vdd vss clk en clk_ok lock_ok pre_d hold_d valid_d               liftone_seq

* Kit inverters buffer the sequencer outputs onto the switch gates.
xipre1  pre_d   vss vss vdd vdd preb       sky130_fd_sc_hd__inv_2
xipre2  preb    vss vss vdd vdd pre        sky130_fd_sc_hd__inv_4
xihold1 hold_d  vss vss vdd vdd holdb      sky130_fd_sc_hd__inv_1
xihold2 holdb   vss vss vdd vdd hold       sky130_fd_sc_hd__inv_1
xival1  valid_d vss vss vdd vdd validb     sky130_fd_sc_hd__inv_1
xival2  validb  vss vss vdd vdd tone_valid sky130_fd_sc_hd__inv_2

* ----------------------------------------------------------------------------
*  Integrator chain
* ----------------------------------------------------------------------------
x1      vdd vss sqp sqn         o1p o1n cm1 it1 vcm                      integ_slew
x2      vdd vss o1p o1n cm1     o2p o2n cm2 it2 vcm pre preb             integ
x3      vdd vss o2p o2n cm2     o3p o3n cm3 it3 vcm pre preb             integ
x4      vdd vss o3p o3n cm3     o4p o4n cm4 it4 vcm pre preb             integ
x5      vdd vss o4p o4n cm4     o5p o5n cm5 it5 vcm pre preb             integ
x6      vdd vss o5p o5n cm5     o6p o6n cm6 it6 vcm pre preb             integ
x7      vdd vss o6p o6n cm6     outp outn   it7 vcm pre preb             integ_out

* ----------------------------------------------------------------------------
*  Amplitude loop
* ----------------------------------------------------------------------------
xladder vdd vss en refp refn refcm vsc                                   ref_ladder
xdet    vdd vss outp outn refp refn refcm ibdet vsig vref pre preb holdb enb rms_det
xloop   vdd vss vsig vref itrim isum ibloop pre preb hold holdb enb      loop_amp
xwindow vdd vss vsig vref ibdet en pre hold holdb lock_ok                lock_window

* ----------------------------------------------------------------------------
*  Wire loads
* ----------------------------------------------------------------------------
Cw_pre   pre   vss 30f
Cw_preb  preb  vss 30f
Cw_hold  hold  vss 10f
Cw_holdb holdb vss 10f
Cw_clk_ok  clk_ok  vss 5f
Cw_lock_ok lock_ok vss 5f

.ends liftone
