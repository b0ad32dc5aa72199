* ============================================================================
*  lock_window.spice      window thresholds at the detector's level
* ============================================================================

* ----------------------------------------------------------------------------
*  Bias, as the detector gets it
* ----------------------------------------------------------------------------
* ibn is the detector's own bias diode, fed from bias_gen. The detector's
* inputs rest at vcm, and its outputs are left to it.
vdd      vdd     0 {vdd}
ven      en      0 {vdd}
ibias    0       ibias 10u
ribias   ibias   0 10meg
vphi1    phi1    0 {vdd}
vphi2    phi2    0 0
vvsc     vsc     0 {0.148*vdd}
xbias    vdd 0 ibias en enb phi1 phi2 vsc it1 it2 it3 it4 it5 it6 it7
+        itrim isum vcm ibdet ibloop bias_gen
ritrim   itrim   isum 1k
rit1     it1     0 100k
rit2     it2     0 100k
rit3     it3     0 100k
rit4     it4     0 100k
rit5     it5     0 100k
rit6     it6     0 100k
rit7     it7     0 10k
ribloop  ibloop  0 100k
xladder  vdd 0 en refp refn refcm vsc ref_ladder
vpreoff  preoff  0 0
vprebon  prebon  0 {vdd}
xdet     vdd 0 vcm vcm refp refn refcm ibdet detsig detref preoff prebon prebon preoff rms_det

* ----------------------------------------------------------------------------
*  vsig swept against vref, both at the detector's level
* ----------------------------------------------------------------------------
* The bench replaces detector_level with the detector run's vref at this
* corner. Each input comes through 100 kOhm, about the detector's output
* resistance.
.param detector_level = 0.5
vref     ref_src 0 {detector_level}
rref     ref_src vref 100k
vlevel   sig_base 0 {detector_level}
vdelta   sig_src sig_base 0
rsig     sig_src vsig 100k

* ----------------------------------------------------------------------------
*  Window, pins as in the macro
* ----------------------------------------------------------------------------
xwindow  vdd 0 vsig vref ibdet en preoff preoff prebon lock_ok lock_window
xload    lock_ok 0 0 vdd vdd lock_okb sky130_fd_sc_hd__inv_1

.control
set num_threads=1
dc vdelta -10m 10m 50u
let vh = v(vdd)[0]/2
meas dc window_low_v  when v(lock_ok)=$&vh rise=1
meas dc window_high_v when v(lock_ok)=$&vh fall=1
print window_low_v window_high_v
.endc
.end
