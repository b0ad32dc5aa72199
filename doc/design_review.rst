.. ===========================================================================
..  design_review.rst      findings against the plan and how each is covered
.. ===========================================================================

====================
liftone design review
====================

1. Findings
===========

The plan was reviewed before design work, and the review's findings were
worked into the first cut. A later reading of the plan added three cases
(R1 to R3). The table gives each failing case, its severity, the fix and
the run or test that covers it. Runs are schematic unless named otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Linear stages with more gain below the tone than at it, so the step
       left on C_C when pre falls clips stage 7.
     - serious
     - Each linear stage has its own 21 kOhm load resistors (pole near
       5 MHz, gm near 125 uA/V). hold falls 8 cycles after pre.
     - bench/stage.spice prints gain_ratio_2mhz (own row, at most 1.3).
       The chain bench prints release_peak_mv, the stage-7 input from pre
       to hold.
   * - DR2
     - A linear loop climbs too slowly from a low start.
     - serious
     - Replica preset of the control node while pre is high, and a
       large-signal assist in both directions. Each assist is a latch
       armed while hold is high that compares the control's follower with
       a tap of the replica (0.04 V below it, and about 70 mV above it by
       a skewed pair), so it
       watches the control rather than the detected amplitude, which
       relaxes through the chain's delay. The clear paths open about
       0.1 us after hold falls, once the taps have recovered.
     - The startup bench from vss and from vdd at every corner. The wake
       rows of the chain bench.
   * - DR3
     - Switches on nodes between 0.8 V and 1.3 V cannot conduct at
       ss_cold.
     - serious
     - bootsw, an nfet whose Vgs is held at vdd by a MIM charged while the
       switch is off.
     - bench/stage.spice prints ron_kohm at the coupling node's bias (own
       row, at most 5 kOhm) at every corner.
   * - DR4
     - The detector's small full scale makes the amplitude depend on
       sub-millivolt matching.
     - serious
     - Detector pairs at Vov near zero with 25 um2 devices, op-amp inputs of
       150 um2, op-amp folding sinks 20 um long. The net offset is still
       above the plan's 1 mV, see signoff/pending.
     - The 20-sample mismatch run of hd2_mismatch, which also gates the
       amplitude of every sample (own row amplitude_mismatch).
   * - DR5
     - The loop's crossover rises 30 % at ss_cold and overshoots.
     - serious
     - Loop set for 60 degrees at its fastest corner.
     - loop_stability at every corner.
   * - DR6
     - A supply-ratiometric vcm starves the NMOS tails at ss_cold.
     - serious
     - vcm from an NMOS replica at the linear pairs' current density plus
       0.35 V.
     - The chain bench prints tail_vds_v for every stage (own row, at least
       0.2 V at ss_cold).
   * - DR7
     - The chain record ends too soon after tone_valid.
     - moderate
     - Enable at 0.2 us, record to 7.5 us, final amplitude from the last
       0.2 us. tone_valid rises at 4.5 us, and the loop's time constant
       near lock is under 1 us, so about 5 % or less of an error at the
       flag is left when the final amplitude is read. The measurement
       lives in bench/envelope.spice, bench/settle.spice and
       bench/measure.spice.
     - tests/run.tcl on tests/cases/tone_synthetic.spice, with a known
       9 % error at the flag.
   * - DR8
     - A counted tone_valid stays high over an absent tone.
     - moderate
     - Missing-edge detector and a window comparator on vsig against vref.
     - clk_watch and lock_window are in the macro, each with its own bench
       and rows. make dr8 at tt on commit fbfe04f shows tone_valid falling
       when the clock stops and staying at 4.7 nV with ibias open.
   * - DR9
     - The sign-off run takes about 30 minutes, not 15.
     - moderate
     - Faults on short benches. The model's short reference run was later
       replaced by a settled one run beside the block runs (DR15).
     - The time of each CI run.
   * - R1
     - Bootstrapped switches have no stored charge when enable rises after a
       long power-down.
     - serious
     - Every bootsw is off and charging while en is low. pre is low in
       reset, and the detector's switches, which stay closed until hold
       falls, are gated by en (doc/failures.rst entry 68).
     - tests/seq (reset state), bench/stage.spice (pre low from power-up,
       then the on-resistance), the chain bench with the sequencer in reset
       from the operating point.
   * - R2
     - The startup bench can release the control node while the preset is
       still on.
     - serious
     - pre, not hold, ends the preset (loop_amp has both ports). The
       startup bench clamps the control node at the rail until hold falls.
     - The startup bench.
   * - R3
     - Offset and supply together take the amplitude outside 15 % on parts
       that pass every row.
     - moderate
     - The mismatch samples are held to 170 to 230 mVpp narrowed by the
       5 % supply shift of the ratiometric reference.
     - Own row amplitude_mismatch on the 20 samples at tt.

2. Review of the second amplitude control
=========================================

The master bias whose gm tracks f times C, the bounded trim and the
telescopic op-amp were reviewed before design, and the four serious
findings were worked into the design. The table gives each one with the
run or test that covers it. Runs are schematic with the drawn integrators
extracted, unless named otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR10
     - An nfet-input op-amp cannot read the detector, whose outputs sit
       near 0.4 V at ss_cold.
     - serious
     - Telescopic op-amp with pfet inputs (wells on their sources), an
       nfet follower after it as the level shift to the trim steering
       pair.
     - bench/opamp.spice, own rows opamp_input_headroom and
       opamp_tail_headroom at ss_cold (0.20 V and 0.18 V). The loop bench
       at every corner.
   * - DR11
     - A 0.6 mV offset budget is not reached by four times the area.
     - serious
     - Detector devices of 400 um2 with 8 pF coupling capacitors, tails
       8/20, op-amp inputs of 1200 um2, reference tap resistors 4 um wide.
     - bench/offset.spice, own row loop_offset (sigma of 20 samples, at
       most 0.6 mV). amplitude_mismatch on the 20 chain samples, and
       ``make mismatch`` (60 samples, doc/mismatch.rst).
   * - DR12
     - A switched-capacitor master with one capacitor cannot be quiet and
       fast at once.
     - serious
     - Two capacitors on alternate phases from a non-overlap latch in
       sq_buf, a two-pole filter near 2.7 and 9 MHz, a preset of the master's
       gates from a replica for about 0.25 us after enable, and a
       start-up path.
     - bench/master.spice, own rows master_ripple_10mhz,
       master_ripple_20mhz, master_settle and master_tail, with the clock
       starting 1 us late and from a long power-down. The planted fault
       tests/faults/master_phase.patch.
   * - DR13
     - The preset does not land within 10 %, so the loop cannot be slowed.
     - serious
     - Stage tails from the master, stage 1 from its own switched current
       f Csc1 vsc with vsc from the ladder, trim bounded to 0.7 to 1.4 of
       the master and preset at its middle, crossover 150 kHz or more.
     - preset_error_pct printed by the chain bench at every corner and
       crossing (taken in the cycle where hold falls, while the detector's
       precharge still loads the outputs, so it reads roughly 20 to 40 %
       under the tone that follows), bench/preset.spice (from bench/crossings.toml),
       wake_amplitude at every corner and
       ``make crossings`` (doc/crossings.rst).

3. Review of the third landing
==============================

The landed design was read block by block and run on its own benches, with
the chain bench at further crossings of the operating ranges. Each finding
came with the run that showed it. The table gives each one, its fix and the
run that covers it. A finding whose fix is not made yet says so and stands
in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR14
     - lock_window joined into the macro needs over 10 us to bias up. The
       2 pF on its tail gate is charged by a 0.125 uA copy alone, so at
       7.5 us both comparators still read "outside" and tone_valid never
       rises. Its bench found the thresholds in DC near 0.35 V, while the
       chain holds vsig and vref near 0.51 V.
     - serious
     - The window is in the macro on commit fbfe04f. Its tails start from
       vdd while pre is high and its loads are tied until hold falls, its
       lvt pairs keep their headroom at ss_cold, and its thresholds come
       from width ratios and a second stage that compares the two mirror
       nodes (doc/failures.rst entries 53 and 60 to 64). Its response to a step
       of the tone is over 1 us (doc/failures.rst entry 65).
     - The lock_window bench from enable on the detector and ladder at
       tt, ss_cold and ff_hot, with the 20 mismatch samples at tt; the
       chain bench at the three corners (tone_valid at 4.40 us on the
       count); make dr8 at tt. The response row is listed in
       signoff/pending.
   * - DR15
     - The model is compared with a transistor record that has not
       settled. At ff_hot the 1.5 us reference gives -53.3 dBc of HD3
       where the settled chain gives -64.6 dBc, and the model gives
       -87.5 dBc. The slew stage's loss reads 1e12 Ohm at tt and
       35.7 kOhm at ff_hot.
     - serious
     - The reference chain runs 7.5 us and both records are read over
       their last ten periods, refused when the amplitude moves 0.2 % a
       period or more. Block runs go in parallel with the reference. Each
       stage's parameters come from its complex gain at 10 and 30 MHz and
       the phase of its third harmonic, stage 1 from its own admittance
       with stage 2 as load, and every parameter is checked against a
       physical range.
     - model_hd3 at tt, ss_cold and ff_hot (0.62, 0.34 and 1.70 dB,
       model bench on commit dd9e8fe), the same bench at the crossing
       ff_low_hot (2.16 dB), and the drift and range tests of
       tests/run.tcl. The reference's HD3 matches the chain bench's within
       0.02 dB at the three corners (sign-off of commit a90d465, datasheet
       section 7).
   * - DR16
     - The trim runs out at ss, 1.71 V, 85 C with res_high_po and the MIM
       high. The tone settles toward 162.5 mVpp and tone_valid rises with
       the amplitude 10.1 % from final.
     - serious
     - Partly made. The chain bench prints trim_position, and make
       crossings runs the chain at the 32 crossings of process, supply,
       temperature and passives besides the five in use. On commit cef69fc
       the trim locks between 0.30 and 0.87 of its range at all 37, and
       the failing case now reaches 193.6 mVpp at 9 us with the trim at 0.70.
       At five hot crossings tone_valid still rises 6.6 to 18.0 % from
       final, at four of them with the loop still settling at 9 us, and
       the crossings with res_high_po low lose tail headroom and draw up to
       2.0 mW (doc/failures.rst entry 66).
     - trim_position at the three corners (0.41, 0.52 and 0.49 on commit
       cef69fc), doc/crossings.rst, and the crossing rows of
       signoff/pending.
   * - DR17
     - Power (1.192 mW against 1.2 mW at tt) and tail headroom (0.2025 V
       against 0.2 V at ss_cold) have about 1 % margin.
     - moderate
     - Made on commit 7226e8a. Stage 1 and its regulator take a quarter
       less current for the same triangle, and wider stage-1 loads hold
       stage 2's input common mode: 1.107 mW at tt with the sequencer in
       (7.8 % margin) and 0.269 V at ss_cold (34 %), chain bench.
     - power and tail_headroom in sign-off, with the margin in the
       datasheet's results table.
   * - DR18
     - Mismatch sample 17 at tt raises tone_valid with the tone 5.05 % from
       final, and no row judges the samples' flag error.
     - serious
     - The chain record runs to 9 us, and the chain bench prints the
       amplitude's drift a period over the last ten periods (drift_pct).
       The flag waits for lock_window (DR14), and the preset lands within
       10 % of final (DR19).
     - Project rows settle_drift (at most 0.02 % a period at the three
       corners), settle_drift_mismatch and wake_amplitude_mismatch (the
       flag error of every one of the 20 samples at tt, at most 5 %). On
       commit cef69fc the 20 samples gave a flag error of 0.11 to 1.02 %
       and a drift of at most 0.002 % a period (chain bench, 20 samples at
       tt, schematic and extracted core).
   * - DR19
     - integ_out_gain is measured without the detector that loads the
       output stage, so the chain runs about 20 % under its design gain
       and the preset leaves the tone 24 to 54 % low.
     - serious
     - Made on commit 7226e8a. The gain bench loads the stage with the
       detector's coupling network, its bias and the ladder, where it gives
       2.70 at tt, 2.98 at ss_cold and 2.54 at ff_hot. The master's
       resistor split and stage 1's regulator capacitor put the preset at
       +6.6, -6.3 and -4.7 % of final (chain bench).
     - integ_out_gain on the loaded bench, listed in signoff/pending at tt
       and ff_hot, and the project row preset_error.
   * - DR20
     - The power row leaves out the sequencer, which runs in Icarus and
       draws nothing in the chain bench.
     - moderate
     - The chain bench's post script runs the sequencer's kit-cell netlist
       alone on the chain's corner and sample, locked and clocked at
       10 MHz, and adds its supply (2.1 uW at tt) to the macro's for
       power_mw. A copy inside the chain doubled its run time
       (doc/failures.rst entry 56).
     - power at tt.
   * - DR21
     - In power-down two pfets tie outp and outn to vdd, which loads a
       receiver whose termination has a common-mode path.
     - serious
     - The pfets are removed, so outp and outn are high impedance with en
       low, as the pin table states. Two nfet followers gated by pre lift
       the floating outputs toward their common mode in the precharge
       (doc/failures.rst entry 59).
     - powerdown_terminated at ff_hot, 0.517 uA with the receiver
       terminated by 2 x 5 kOhm to 0.9 V, and the wake rows of the chain
       at tt, ss_cold and ff_hot (commits 77eb936 and 2a6b621, schematic
       and extracted core).
   * - DR22
     - C3 of the drawn output stage is 3.3 % smaller on outp, and the
       drawn capacitor pairs have their centroids 31 to 140 um apart.
     - moderate
     - C3 is four equal units a side, 3.89 pF, and Cc and C2 two units a
       side. In both cells each pair's units are mirrored about the centre
       of one capacitor row. C2 is drawn 2.4 % small for the row's wiring
       (doc/failures.rst entry 58).
     - LVS of integ and integ_out (signoff extract), Magic and KLayout DRC,
       and the chain at three corners with the extracted core. HD2 over
       20 mismatch samples at tt at worst -63.3 dBc (chain bench on commit
       2a6b621, schematic and extracted core).
