.. ===========================================================================
..  failures.rst      design failures met, with cause and fix
.. ===========================================================================

=======================
liftone design failures
=======================

Each entry names the block, what was seen in which run, the cause and the
fix. Runs are schematic simulations at the corner named.

1. Bootstrapped switch leakage in power-down
============================================

bootsw leaked 44 nA per switch at ff_hot with the switch off, which over the
chain's fourteen switches would have taken the whole analog power-down
budget. The 0.15 um pass pfet sees 1.89 V across it with Vgs at zero. The
three pfets were moved to L = 0.5 um, and the leakage fell to 26 pA.

2. Common mode of the linear stage 100 mV low
=============================================

integ's output common mode sat 100 mV below vcm at tt. The 1 um CMFB diode and
the 14 um load pfets fall into different width bins of the kit's model, so the
mirror ratio came out at 5.1 instead of 7. Both are now built from equal
fingers with nf.

3. CMFB pair without headroom at ss_cold
========================================

The CMFB pair of integ had 0.08 V across its tail at ss_cold, where the pfet
diode drops 1.27 V. A wider and shorter diode (4/0.5) and a CMFB pair at
L = 0.25 um, whose higher Vgs lowers the tail node, restore the headroom.

4. Output stage gain short of 3.3
=================================

integ_out reached a gain of 2.7 instead of 3.3 at 10 MHz, because the input
pair's 0.18 pF of Cgs divides the 1 pF coupling capacitor. The pair was made
shorter (20/0.5) and C3 was cut to 3.6 pF a side.

5. Stage-1 common mode 50 mV below vcm
======================================

integ_slew's CMFB sense device had its drain at vdd while the reference
device sat on the diode, and channel-length modulation put the sensed common
mode 50 mV low in the first stage-1 run at tt. A matching pfet diode on the
sense side cut the error to 42 mV. The remaining error has not been traced.
It was later traced (preset bench, tt, schematic) to the same width-bin
effect as entry 2. The 1 um tail diode against the 4 um tail, and the 2 um
load diode against the 4 um loads, fall into different bins of the kit's
model, so the tail carried 4.75 times the diode current instead of 4 and the
loads 1.7 times instead of 2. The CMFB then had to unbalance by about 1 uA.
With every mirror built from fingers of its diode's width, the error fell to
-7 mV at tt and -25 mV at ss_cold.

6. Detector and op-amp slow to start
====================================

In the first loop runs (schematic, tt, behavioural chain) the detector's
filter capacitors started near refcm and took over 1 us to come down on the
2 uA tails, and the op-amp's mirrors, drawn as plain width ratios, gave a
0.82 uA tail and 0.40 uA sinks through narrow-width effects. Each detector
tail now gets 10 uA more while pre is high, and every mirror is built from
equal fingers.

7. Assist comparator that never tripped
=======================================

The assist's window comparators used a 7:6 mirror, which put their threshold
above the detector's full scale, so the assist never acted from a low start.
A 12:11 mirror sets the threshold near half the full scale.

8. Switch charge on the control node
====================================

When a bootsw opens, its bottom plate is discharged while the gate is still
high, which pulls pin a down by about 30 mV on a 0.7 pF node. With vctl on
pin a, the preset came out 11 % low. Every bootsw in loop_amp now has pin a
on the low-impedance side.

9. Sequencer not cleared at power-on under d_cosim
==================================================

d_cosim sets en before time zero, so Icarus saw no falling edge on the
asynchronous clear, and the flip-flops stayed unknown until the first clock,
with hold low. The image built for d_cosim (LIFTONE_COSIM) delays the clear
by 1 ps, which gives the edge that the kit cells' level-sensitive clear does
not need.

10. Icarus image not found under a path with capitals
=====================================================

ngspice lowercases the sim_args path of d_cosim, even inside quotes, so the
image was not found under a project root with capitals, and the sequencer's
outputs stayed at zero with only a warning. The image is now copied into the
run folder by a control block in rtl/liftone_seq_cosim.spice, and d_cosim
loads it by its bare name.

11. Start-up bench with two transients
======================================

The first start-up bench ran one transient from vss and then altered the
clamp to vdd and ran again. d_cosim cannot restart its Icarus image, so the
second run had no sequencer. Both starts now run in one transient, with en
low between them to reset the logic.

12. CMFB bench with stage 1 fully steered
=========================================

The CMFB bench first held stage 1's pair fully steered. A steered pair
integrates a DC current onto C1 and rails one output, so at ss_cold the
common-mode loop had no gain at all. The bench now holds both gates high,
the balanced point that the switching passes through.

13. Tail headroom at ss_cold
============================

The chain at ss_cold (schematic) gave 0.166 V across the stage-2 tail,
below the 0.2 V of DR6. The vcm replica ran at a fifth of the linear pairs'
current density, so vcm did not carry their Vgs. The replica now runs at the
pairs' density (1/1.75 at 5 uA), and the tails have 0.23 V or more at
ss_cold.

14. Relaxation oscillation from either rail
===========================================

With the control node released from vss or vdd (startup bench, tt,
schematic), the loop swung ictl between about 2.5 and 6.5 uA every 2.5 us
and never settled. The amplitude goes as ictl to the fourth power or more,
and the detector and the chain answer 0.2 to 0.5 us late, so an assist
driven by the detected amplitude ramped vctl far past lock at 0.7 V/us. The
assist now watches the control current itself. Two half-size copies of the
follower compare ictl with 0.6 and 1.4 of the replica's current and switch
2 uA into the integrating capacitor, which needs no chain delay.

15. Clamp edge too close to lock
================================

The first clamp put its lower edge at 0.7 of the replica's current, and
lock sits at 0.72 at ss_cold, so with mismatch the clamp could take over
from the loop at lock. The edge was moved to 0.6.

16. Clamp current lingering after switch-off
============================================

The up mirror's 0.27 pF gate kept the 2 uA flowing after the flag fell, and
vctl rose well past the edge, which cost about 1 us of clipped tone. A
smaller mirror (4/1) and a pfet that pulls its gate to vdd on switch-off
stop it at once.

17. Loop offset that killed the tone under mismatch
===================================================

In the first mismatch run of the chain (schematic, tt, seeds 1 to 4) one
sample settled at 0.06 mVpp and another at 143 mVpp. The net offset of the
loop was near 2 mV sigma against a detector full scale of 8.8 mV. In DC runs
over eight seeds the op-amp alone showed about 2 mV sigma, most of it from
its 16 um2 folding sinks and pfet mirror, whose current mismatch is divided
by an input gm of only 6 uA/V. The sinks were lengthened to 20 um. Their
current mismatch falls with length only, not with width. The run with seeds
1 to 6 after the fix spread from 152 to 242 mVpp with no dead tone, so the
offset is still larger than the plan's 1 mV. A longer pfet mirror and a
detector with four times the device area were tried and are not used (next
entry).

18. Long bias gates that slowed the preset
==========================================

Lengthening every nfet mirror on ibn to 20 um put about 3.7 pF of gate on a
2 uA node. The bias came up over 1.6 us, the replica node was still low
while pre was high, and the preset landed at half of lock (chain, tt,
schematic: settling 6.8 us, 73 % error at tone_valid). By estimate, the
20/20 pfet mirror tried with it also put a pole near 125 kHz inside the
loop. Only the folding sinks are long
now, on a diode of their own, and the mirror keeps its 2/8 size. A detector
with 100 um2 pairs and 3.6 pF coupling capacitors also slowed the loop
(settling 5.0 us) and was set aside for the same reason.

19. Overlapping switched-capacitor phases
=========================================

In the first master bench at tt (schematic) the product of phi1 and phi2
reached 0.46 V squared, so both switched capacitors conducted at once. Each
NOR gate of the non-overlap latch listened to the other side ahead of its
drivers. Each NOR is now fed from the other phase's output.

20. Stage-1 current twice its design
====================================

The stage-1 switched current came out at 15.7 uA against 8 uA (master
bench, tt, schematic). Without a hold capacitor the regulated node ramped
from zero to twice vsc in each half-period, so each dump carried twice the
charge. A 1 pF hold capacitor (XCX) on that node fixed it.

21. Master preset overshoot
===========================

The first preset replica (50 uA in 2 um fingers) stopped the master's gates
at 0.94 V against a final 0.62 V, and the master took 1.5 us to settle
(master bench, tt, schematic). The replica ran at another current density
than the core. A 90 uA replica in 1 um fingers, held for a longer window,
lands near the final value.

22. Master tracking of the passives
===================================

With about 0.3 of the core's resistance in poly, the preset bench gave
174 mVpp at tt, 123 mVpp at ff_hot and 232 mVpp at ss_cold (schematic,
middle of the trim). With about 0.7 in poly, ss_cold fell to 0.83 of tt,
mostly through the output stage's fixed receiver load. The share was set
near one half, which balances the two.

23. Devices longer than the model set
=====================================

The first offset bench at tt stopped with "could not find a valid
modelname" for L = 24 um. The model set that the runs load ends at
L = 20.2 um. Every device longer than 20 um was cut to 20 um.

24. False operating point through the assist
============================================

The op-amp bench at ff_hot found an operating point with ibn at 0.156 V,
the tail off and 8 dB of gain. The first assist passed ibn itself to its
sink gate, and a pull-down on the same node shorted the block's bias while
the comparator sat between states. The sink mirror is now fed from a
switched pfet source of its own.

25. Detector boost that moved the preset
========================================

With the loop on an ideal plant (loop_plant bench, tt), the preset moved up
58 mV after pre fell and the tone came out 47 % high. The detector's 10 uA
boost while pre was high held vref 48 mV low, and the active-RC integrator
keeps any step of vref after the preset as a step of its output. The boost
was removed (but see entry 27).

26. Assist that stopped short
=============================

The first assist for the new loop compared the follower with a fixed tap
0.1 V below the replica and was not latched. From vss it left the tone at
93 % of final 4.9 us after hold fell (loop_plant bench, tt). A one-shot
latched assist with its threshold 0.04 V below the replica reaches 5 % in
1.9 us.

27. Loop wound down at the first whole-chain run
================================================

This entry records the attempts at the second amplitude control in the
whole chain (chain bench, schematic with integ and integ_out extracted).

The first runs with the master bias and the new loop together ended at 34,
22 and 38 mVpp at tt, ss_cold and ff_hot, with the trim at its lower end.
A run of the chain that printed the detector's nodes showed vref kicked to
2.48 V at enable through the op-amp's 1200 um2 input gate, and refcm
kicked 0.35 V above vdd by the detector's 16 pF of coupling capacitors as
the outputs rose. vref then fell at 0.27 V/us on its 2 uA tail and crossed
vsig only at 4.2 us, so the integrator wound the trim down.

In the second attempt vref and vsig were pulled down for about 0.25 us
after pre rises, and the ladder went from 180 kOhm to 45 kOhm. The chain
still ended at 35, 22 and 39 mVpp. vref now followed vsig, but the preset
switch lifted the integrator output from vss to about 1 V as pre rose, and
Cint carried that step onto the summing node and, through the zeroing
switch, onto vref, which rose to 2.2 V again. refcm was also still 0.2 V
high when pre fell, and the integrator kept that drift as a step of its
output.

In the third attempt the loop's output is parked at vdd in power-down, so
the preset pulls it down and the step lands on vref as a fall that the
detector's followers answer at once, and the preset is held by a latch from
the rise of pre to the fall of hold, so the drift of vref and refcm before
hold falls no longer reaches the integrator. tt and ff_hot then climbed
from the preset (171 and 181 mVpp at 9 us, still rising), while ss_cold
still wound down to 22 mVpp. The amplitude at the middle of the trim had
fallen to about 0.55 of the schematic figure (110 mVpp at tt) with the
detector's 1.4 pF a side on the outputs and the drawn integrators, so the
loop climbed on its lower slew from the top of its trim.

In the fourth attempt stage 1's switched capacitors were made 1.6 times
larger, which raises the triangle and so the amplitude at the middle of the
trim by the same factor. The result is the sign-off run that the README
names. The wind-down at ss_cold is not explained yet.

28. Bootstrapped switch slow to close when drawn
================================================

The drawn bootsw gave 415 kOhm at tt in the first extracted stage bench,
and 3.4, 94.8 and 1.9 kOhm at tt, ss_cold and ff_hot after the tracks were
reordered. Most of the lost boost came from the bench. Its 1 uA probe into
the open switch drove pin b about 60 V high, and the step when the switch
closed coupled onto the boosted gate through the b-to-gate wiring. The probe
now starts after the switch closes. The drawn switch also moved pin b away
from the gate wiring and got a 210 fF boost capacitor and a slower
bottom-plate discharge (L = 1 um), which lowers the charge injected when it
opens. It is now 1.11, 1.15 and 1.04 kOhm (stage bench, extracted).

29. MIM top-plate metal counted as capacitance
==============================================

Magic counted the metal4 over each MIM's top plate as about 5 % more
capacitance between the plates (73 fF on a 1.5 pF C2). The top plate now
keeps its via3 and metal4 only on a strip at its left edge, drawn in the
device cell after the generator.

30. Gain margins lost to wiring
===============================

The first drawn integ gave a 2 MHz to 10 MHz gain ratio of 1.344 at
ss_cold against 1.3, and the first drawn integ_out a gain of 2.92 at ff_hot
against 2.97 (integ_gain and integ_out_gain benches, extracted). Long gate
and output tracks added 45 to 95 fF a side. A compacted integ floorplan
with gate tracks of 40 um, the coupling capacitors' bottom plates on the
driving side, C3 trimmed from about 3.6 to 3.4 pF, and in integ a 42 kOhm
coupling resistor in place of 50 kOhm give 1.23 and 3.02 there.

31. Generator units and narrow tracks
=====================================

With ``units microns`` set, the kit's generators drew devices at the wrong
scale, so the scripts return to default units around each generator call.
Tracks of 0.3 um with 0.4 um via pads left notches that failed met3.2 in
both DRC decks, so every track is 0.4 um wide.

32. Detector common mode after enable
=====================================

The wind-down at ss_cold in entry 27 was traced with a copy of the chain
bench that also saved the detector's gate and output nodes (schematic, not
committed). The outputs were parked at vss
and took about 1 us to rise to their common mode, because the CMFB loads
could lift the 26 pF of the output nodes and the detector's coupling
capacitors at only about 1.4 V/us. The coupling capacitors pushed that
charge into refcm, which was still 0.13 V high at ss_cold when pre fell.
The detector's coupling nodes then relaxed on their 50 kOhm resistors with
about 0.7 us, while refp and refn followed the ladder at once. When hold
fell, vsig stood 120 mV above vref at ss_cold and 32 mV at tt, against a
detector full scale near 7 mV, so the loop drove its trim to the bottom and
then climbed back at the detector's small negative full scale. At tt the
same error, 4 mV at hold fall, was read as a fifth of the amplitude.

integ_out now parks its outputs at vdd, where the detector's coupling nodes
also sit in power-down, so both fall together at enable and the output tail
pulls them down within about 0.4 us. The detector's coupling nodes stay
tied to refcm until hold falls instead of pre. With both changes the
amplitude at ss_cold is 196.7 mVpp and the error when tone_valid rises is
3.1 % at tt and ss_cold (chain bench, schematic). On the extracted core the
same design gave 203.0, 196.1 and 211.1 mVpp at tt, ss_cold and ff_hot,
with errors at tone_valid of 0.3, 0.0 and 5.0 % (copy of the chain bench with
the loop nodes saved, 0.5 ns step). This is the fifth attempt of entry 27, and the
first that holds the amplitude at every corner.

33. Extracted runs slowed by narrow fingers
===========================================

Magic extracts one transistor per finger, and integ_out came out with 203
of them, 112 in the tail alone, so the chain ran about twice as long as on
the schematics. The bias mirror (diode, cmtail, bleed and tail) is now built
from 8 um fingers, the output loads from 8.5 um fingers and the CMFB diode
from one 8 um finger, which leaves 93 transistors. The loads cannot use the
diode's own finger, because a width that divides 8 um and splits 68 um a
side into an even count is 2 um or less, so they share its width bin (7 um
and wider) instead.

A first cut also drew the input pair in 10 um fingers. Its gain at 10 MHz
then spread from 3.16 at ff_hot to 3.81 at ss_cold, a ratio of 1.21 against
1.18 before, because the kit's widest bin moves more over the corners. The
pair keeps its 2 um fingers. The shorter tracks still raised the gain by
about 2 %, so C3 was trimmed from 3.4 to 3.5 pF, which gives 3.03 to 3.56
(integ_out_gain bench, extracted).

integ keeps its fingers. Its 2 um tail diode and 4 um CMFB diode set the
unit widths, and its loads need an even count of fingers a side.


34. Loop too slow from a low preset at ff_hot
=============================================

With the common mode mended, the preset left the tone 11, 19 and 22 % below
final at tt, ss_cold and ff_hot, and at ff_hot the loop took 2.5 us to
bring it within 5 % (copy of the chain bench with the loop nodes saved,
extracted core).
Halving Cint to 0.5 pF doubles the loop's integrator constant. It gives
0.8, 2.6 and 0.4 % at tone_valid, and the loop bench's overshoot falls
from 1.6 % to 0.4 % at ss_cold and ff_hot. A stage-1 capacitor 12 % larger,
tried at the same time to centre the preset, made the tone overshoot above
final after hold falls at ss_cold, where the loop comes down slowly, and was
not kept.

The error that remains at tone_valid comes from the release itself. While
the preset is on, the op-amp drives about 1 uA into the replica through the
preset switch and holds it about 40 mV above its own level. When hold falls
the replica, which is also the steering pair's reference, drops back, so the
trim steps up and the tone rises 5 to 9 % above final before the loop
brings it down.

35. Start-up from the rails
===========================

From the control node clamped at vss the tone reached 5 % of final 6.7 us
after release at ss_cold, and from vdd 6.8 us (copy of the startup bench
with the loop nodes saved, extracted core, Cint 0.5 pF). Both are over the 5 us of the
startup row, as in entry 27.

From vss the assist never fired. The bench's clamp also pulls the replica
to vss through the preset switch, so the comparator's tap is at vss too,
and at release the comparator reads the follower as above its tap and
clears the arming latch before the replica recovers. The loop then climbed
on the detector's negative full scale of about 8 mV. From vdd the
detector's error saturates near +7 mV as well, and the control crosses
about 0.2 V of steering dead zone before the amplitude starts to fall.

Two changes are left for the loop: enabling the latch's clear path about
0.3 us after hold falls, so that the replica has recovered when the
comparator is read, and a matching one-shot that pushes the control down
while the follower is above a tap over the replica.

36. Master settling on its own filter
=====================================

The master reached 1 % of final 1.6 us after enable at ss_cold (master
bench, schematic). The preset replica runs at a fixed current and left the
tail 25 % high there, and the core then settled with a time constant near
0.4 us. The core's gate is a weak node of about 15 uS, and the filter's
1.17 pF hung on it below the filter's poles together with Cgp. Scaling the
filter's resistors up made it slower (1.8 us), because the second pole
moved later. The first filter capacitor was cut to 0.25 pF, the second was
dropped so that its pole rests on the share gates, and Cgp was cut to
1 pF. The settling is now 0.3, 0.8 and 0.4 us at tt, ss_cold and ff_hot
and 0.6 to 0.7 us at the five crossings (master bench and the crossings'
configuration, schematic), with ripple at most 0.18 % at 20 MHz and the
tail unchanged within 0.01 %.

37. Assists for the start-up from the rails
===========================================

The changes left open in entry 35 were made in loop_amp, and the startup
bench was rerun at tt, ss_cold and ff_hot after each (copy of the startup
bench with the loop nodes saved, schematic with integ and integ_out
extracted). Figures are from vss and from vdd.

The clear paths of the arming latch were opened after a ramp on a MIM
capacitor, which crosses threshold about 0.1 us after hold falls in the
startup bench, and a downward assist was added, a comparator skewed 4 to 1
that pushes 1 uA into the summing node while the follower is above repout
by about 50 mV (weak-inversion estimate). This gave 2.3 and 3.8 us at tt, 2.6 and 3.1 us at ss_cold
and 2.6 and 4.5 us at ff_hot. From vdd the op-amp first needs about
0.8 us to bring the summing node back to vref after the clamp lets go, and
the control then ran on about 0.3 V past the trip, because the summing
node holds about 25 mV of charge when the assist stops. It landed below
the upward tap after that latch had cleared, and the loop climbed back on
the detector's full scale for over 2 us.

The downward comparator was skewed 8 to 1 (about 70 mV by the same
estimate) and the upward
latch was kept armed until the downward one clears. This gave 2.3 and
3.5 us at tt, 2.6 and 2.9 us at ss_cold and 2.6 and 4.2 us at ff_hot. The
upward latch still cleared at the downward trip, because its comparator
reads the follower above the upward tap at that moment and only answers
the fall below it some 0.2 us later. A delay from the downward latch's
clear that crossed threshold within about 0.05 us was too short for the
same reason.

The upward latch's clear path was then also held for about 0.3 us after
the downward latch clears (0.2 pF charged from a pfet with l = 4 um). At ff_hot the upward assist now catches the
control below its tap and brings the figure from vdd to 3.6 us. At tt
the follower stopped about 40 mV under the tap, and the upward comparator
did not trip there, so the control climbed on the loop alone. The
comparator's own offset was not traced. The startup bench now gives 2.3
and 3.5 us at tt, 2.6 and 2.9 us at ss_cold and 2.6 and 3.6 us at ff_hot,
all within the 5 us of the startup row.

38. Summing node floating in power-down
=======================================

With the assists of entry 37 the chain at ss_cold missed the wake row,
5.1 % at tone_valid against 2.7 % before (chain bench, schematic with
integ and integ_out extracted). A copy of the chain bench with the loop
nodes saved, run once with each of the two changes of entries 36 and 37,
put it on loop_amp. The summing node floats in power-down and stood at
1.09 V at enable against 0.99 V before. The only device added on it is the
downward assist's pfet switch, whose drain junction leaks toward vdd. At
enable the preset ties it to vref, which the detector's 2 uA tail pulled
down at about 0.2 V/us, and vref was still 0.18 V high when hold fell. The
summing node is now parked at vss while enb is high. The wake error became
0.02, 0.15 and 0.81 % at tt, ss_cold and ff_hot, and the time to 5 % of
final 2.3, 2.8 and 3.2 us. The startup bench then gave 2.1 and 3.5 us at
tt, 1.9 and 2.9 us at ss_cold and 2.6 and 3.6 us at ff_hot.

39. Model stage gain from a shared tail reference
==========================================

The first model run at tt gave 34 mVpp against 203 mVpp from the short
transistor chain (model bench, schematic with integ and integ_out
extracted). Each linear stage of the model had a gain of 0.59 at 10 MHz,
against 0.78 to 0.96 in the stage bench. The stage block run fed its stage
and the next stage, which is its load, from one reference current, so each
ran at half its tail. The load stage now has its own reference, and the
gain at 10 MHz became 0.84.

40. Model loop rate read from an unsettled detector
===================================================

With the gain mended the model reached 168 mVpp at tt against 203 mVpp,
because its loop climbed from the preset about four times slower than the
transistors'. Both start near 154 mVpp when hold falls, 24 % short of final
as the chain bench's preset_error_pct also says. The loop block run read
the integrator's rate while the detector's vsig was still coming down from
its kick at enable, about 66 mV above vref, so the op-amp sat at its rail
and the rate it gave was that of a saturated integrator. The loop run now
drives the integrator from vref plus 2 mV through 20 kOhm and takes the
summing node's drift off the output's. The model then gave 205.6 mVpp and
an HD3 of -58.7 dBc at tt (model only, against -56.2 dBc from the
transistors).

41. Model loop rate of the wrong sign at ss_cold
================================================

At ss_cold the loop block run with hold falling at 1.2 us gave an
integrator rate of the wrong sign and an input error of 5.6 mV against the
2 mV applied, so the model's control ran to vss and its tone ended at
67 mVpp against 193 mVpp from the transistors (model bench on commit
97ad46b). vref was still settling when hold fell, and the op-amp was not
yet holding the summing node. hold now falls at 2 us, which gave a rate of
3.0e7 per second and a trim gain of 2.9 per volt at ss_cold, and the
reduction refuses a rate of the wrong sign or an error far from 2 mV.

42. Model third harmonic cancels at ff_hot
==========================================

On commit ed8e951 the model bench met model_hd3 at tt (model -58.5 dBc,
transistors -56.2 dBc, 2.26 dB) and at ss_cold (-57.5 against -55.1 dBc,
2.38 dB), and missed it at ff_hot by 33.7 dB (-87.5 against -53.8 dBc).
The amplitudes agreed within 7 % at all three corners. A compressive cubic
term puts its third harmonic in antiphase with that of the triangle, and at
ff_hot the model's stage cubic terms (k3 of 1.28 and 3.69 per square volt)
nearly cancel the filtered triangle. The transistor chain shows no such
cancellation, so the phase of one of the two parts is wrong in the model.
Two causes are open. The stage run cannot tell the coupling corner from the
stage pole through the loaded gain, and the model's triangle has ideal
corners. The 20 MHz ripple of the tails, which the model leaves out, also
adds to the transistors' third harmonic. The row stays pending.

43. Window thresholds from a width ratio in moderate inversion
==============================================================

The first lock_window set each threshold with a 1.1 width ratio in its
pfet pair, sized for n VT ln 1.1 (3.4 mV) in weak inversion. At 0.125 uA a
side the pair sits near 1 V of Vsg and in moderate inversion, and the
lock_window bench at tt gave thresholds of -5.5 and +5.5 mV, which let a
tone 0.62 to 1.27 times its locked amplitude read as settled. A ramp of
vsig at 0.8 mV/us also misplaced the thresholds by several millivolts,
because the first stage slews its output with a few nanoamperes near the
trip point, so the bench now finds them from a DC sweep. The ratios are now
1.073 on the upper side and 1.06 on the lower side, which gave -3.5 and
+4.1 mV at tt.

44. Window offset at 300 um2 pairs
==================================

With 300 um2 pair devices and 20 um2 loads the 20 mismatch samples of the
lock_window bench at tt put the lower threshold anywhere from -5.5 to
-1.6 mV (sigma 0.96 mV) and the upper one from 2.2 to 6.4 mV, against a
locked loop whose own offset at vsig against vref can reach about 0.8 mV.
The pair devices are now 500 um2 and the loads 40 um2 (l = 20 um, since the
kit's nfet_01v8 has no bin at l = 40 um). The samples then lie from -5.0 to
-2.1 mV and from 2.6 to 5.8 mV (sigma 0.73 and 0.83 mV).

45. Window closed in the chain
==============================

In the first chain run with lock_window in the macro (chain bench at tt,
schematic with integ and integ_out extracted) the tone settled at
202.9 mVpp with 1.193 mW, and the loop held vsig within 0.05 mV of vref on
average, yet tone_valid never rose. lock_window's lower comparator read
the tone as too low and the upper one sat near its trip point. Both diode
loads stood near 0.33 V against 0.58 V at the same operating point in the
lock_window bench, and the lower comparator's output was still creeping
upward 2.5 us after lock. The suspected cause is the detector's 20 MHz
ripple, rectified by the diode loads. A res_high_po and MIM low-pass at
270 kHz on vsig and vref, and then a second one on the bias copy's gate
with 2 pF on the tail gate pb, left the chain result unchanged, so the
cause is not established. lock_window is kept as a block with its own
bench, and lock_ok is tied to en in the macro until the window reads a
settled chain as settled. signoff/pending lists it.

46. Model bench without the missing-edge detector
=================================================

The sign-off run of commit a0bca9f gave no model_hd3 figure at any corner.
The model bench's short transistor chain includes ip/liftone.spice, which
by then instantiated clk_watch, but the bench's cell list in
signoff/liftone.toml predated that block, so signoff supplied no clk_watch
and ngspice stopped on an unknown subcircuit. clk_watch was added to the
list. The bench then ran at tt, ss_cold and ff_hot (1.76, 2.67 and
34.2 dB, model against schematic and extracted core).

47. Model reference read before it settled
==========================================

On commit 3bbba7d at ff_hot the model bench's short chain (hold falling
near 2 us, read from 3.3 to 3.5 us) gave -53.3 dBc of HD3, against
-64.6 dBc from the chain bench. Its envelope was still rising, and the ramp
counted as harmonic content. The reference now runs from enable at 0.2 us
to 7.5 us and is read over its last ten periods, and the model is read the
same way. The bench fails when the amplitude moves 0.2 % a period or more.
At ff_hot the reference then gave -64.58 dBc with a drift of 0.0014 % a
period (model bench, commit dd9e8fe, schematic and extracted core).

48. Stage-1 leak from the triangle's peak-to-peak
=================================================

The slew stage's leak came out as 1e12 Ohm at tt and 35.7 kOhm at ff_hot.
With R1 C1 near 1.3 us the peak-to-peak differs from the lossless figure by
about 1e-4, below the run's accuracy, so R1 was noise. Stage 2's coupling
network, about 48 kOhm of loss at 10 MHz, had also been folded into it. A
first fix took the load as a constant capacitance and then refused the
triangle at ff_hot, because its third harmonic (-19.04 dBc) lies above a
sharp triangle's 1/9 and stage 2's network adds about 0.13 pF at 10 MHz but
only 0.02 pF at 30 MHz. C1 and the leak now come from stage 1's own
admittance at 10 MHz (model/runs/slew_load.spice), stage 2's network from
its input admittance as a series R and C, and the edge time from the size
of the triangle's third harmonic. The leak is then 151 kOhm at tt and
145 kOhm at ff_hot, and the triangle's third-harmonic phase is predicted
within 1 degree at ff_hot (model bench, schematic).

49. Model third harmonic from magnitudes alone
==============================================

This follows entry 42. The stage parameters had come from the magnitudes of
the short-circuit current at 2 and 30 MHz, and the cubic term from the size
of the output HD3 with compression assumed, while the triangle had ideal
corners. The short-circuit current reads the coupling corner low, because
the pair's capacitance divides the gate: 1.2 MHz for the output stage at
ff_hot, against 3.3 MHz from its loaded gains. The coupling corner and pole
are now fitted so that each stage's loaded gain at 10 and 30 MHz is exact
in both magnitudes and in the phase at 30 MHz less three times the phase at
10 MHz, and the cubic term's sign comes from the phase of the output's third
harmonic (compressive at every corner). With entry 48, ff_hot went from
34.2 dB to 1.70 dB (model bench, commit dd9e8fe). Which change moved the
figure most was not isolated. The fit can have two roots (about 3.3 and
7.6 MHz for the output stage at ff_hot), and the bench takes the one nearer
the short-circuit estimate.

50. Model block runs stopped by the kit's model check
=====================================================

The model bench at ss_cold failed in its lock_window run with "Fatal: Pclm
= -0.00102 is not positive" on XMC4 of lock_window (pfet_01v8, w 0.42,
l 20) at ss and -40 C. signoff's own runs set ng_nomodcheck, while the
model bench wrote its own .spiceinit without it. The bench now sets it too.
The device's size bin is the real fault, and is taken up in the window's
own entry.

51. Block runs held behind the chain
====================================

The first version of the model bench that ran its block runs beside the
chain hung. ngspice's output went to a log, so each run's pipe reached its
end at once, and the blocking close on the chain's pipe held the event
loop until the chain finished. The shell now stays on the pipe until
ngspice exits and prints its pid and status.

52. Master core pfets in a broken model bin
===========================================

The kit's continuous models reject the pfet_01v8 geometry w 4, l 2, nf 4
at every corner with "Vsat at current temperature is not positive" when
ngspice runs without `set ngbehavior=hsa`. A chain run at tt made that way
(commit 3bbba7d, stopped at 2.5 us) put the core's gates vgp and vgn at
0.013 V and -0.84 V and the regulator node vx at -0.69 V, which was first
read as a fault of the design on which every figure rested.

The cause was the check, not the design. The kit's own spinit
(libs.tech/ngspice/spinit) sets ngbehavior=hsa, under which ngspice picks
the size bin from the finger width, w over nf, and signoff's .spiceinit
sets it too. In that mode the model check accepts w 4, l 2, nf 4 at tt,
ss_cold and ff_hot, a diode of it carrying 4 uA at tt stands at 1.193 V,
as two w 2, nf 2 devices do, and the same chain deck run to 2.5 us puts
vgp at 0.607 V, vgn at 0.833 V and vx at 0.366 V. The master bench gives
the same tail to five digits with the core made of two w 2, nf 2 devices
a side (32.438 uA at tt on commit d894928). Without hsa every multi-finger
device of the macro is binned on its total width, so such a run is wrong
throughout, not only in the core. The sign-off runs never rested on the
broken bin, and XMQ1, XMQ2 and XMX keep their geometry. The trial with one
4/2 finger gave 47.3 uA of master tail because that device stands 56 mV
above the 1 um fingers of the shares XMSH and XMTR at the same density.

Each of the 29 MOSFET geometries of bias_gen and integ_slew, the new
stage-1 loads among them, was run as a diode at 1 uA per um with the model
check on and ngbehavior=hsa at tt, ss_cold and ff_hot, including XMRD
(w 80, nf 80) and XMSH and XMTR (w 3, nf 3). None is rejected, and the
diode voltages lie between 0.48 and 1.48 V. At ss_cold and ff_hot some
devices warn that Eta0 or Pdibl1 is negative, which the check lets pass.
The new loads also pass without hsa. In both modes the
check still stops on nfet_01v8 w 0.42, l 20 at ss and -40 C (Pclm not
positive, entry 50). The nfet w 4, l 1, nf 2 of integ's CMFB tail, which
stops the check without hsa (Dsub negative), passes with it. A geometry
check must be run with the kit's spinit settings, ngbehavior=hsa included.

53. Window biased within the precharge, not yet at every corner
================================================================

A trial that is not kept put lock_window (pins vdd vss vsig vref ibn en
pre preb lock_ok) in the macro with lock_ok driving the sequencer. Its tail
gate lost the 2 pF and a 0.5 uA copy pulled it to its operating point
while pre was high. The input filters became 50 kOhm and 0.5 pF, because
the 500 um2 pair gates add 3 to 8 pF a side and the old 300 kOhm made the
inputs lag by about 1 us. While pre was high the diode loads were held on
a copy from the tail gate, since the channel charge of the pairs had pulled
them to about -0.3 V and the starved side took 3 to 4 us to recover.

With ibias open the chain variant at tt kept tone_valid at 4.7 nV, and with
the clock stopped tone_valid fell 0.26 us after the last edge and rose
again 4.41 us after the clock returned, 0.17 % from final (make dr8,
schematic with integ and integ_out extracted). The chain met its rows at
tt and ff_hot, but at ss_cold tone_valid rose at 5.90 us, against the
5 us of wake_time. The window's bench from enable, on the macro's own
detector, ladder, bias, loop and kit-cell sequencer, gave thresholds of
-4.1 and +4.7 mV at tt and ff_hot and -8.1 and +8.7 mV at ss_cold, and
lock_ok did not follow a step of the tone back into the window within the
record at any corner. Three second stages were tried: the block's own
(over 10 us to bias up), a narrow 0.5/15 device that never tripped within
10 mV, and a 2/10 device with the results above. The second stage trips on
the mirror output alone, whose gain over the diode node is only about 5,
so the thresholds rest on its current ratio against the tail copy, which
moves with channel length and temperature. A second stage that compares
the two mirror nodes differentially, or a preamplifier of bounded swing,
is the next step. The block stays out of the macro and lock_ok stays tied
to en.

Four nfet_01v8 diodes of w 0.42, l 20 in the trial stopped the chain's
operating point from converging at ss_cold, and w 0.5 cured it. The
chain's operating point at ss_cold already fails every stepping method
without the window and is found only by the transient operating point.
Through the precharge and hold the trial's bench also showed vsig and vref
60 to 120 mV apart and 0.2 to 0.3 V above their final level, settling
about 1 us after hold falls, because the detector's gates follow refcm,
which takes about 2 us to recover.

The window went into the macro on commit fbfe04f with a second stage that
compares oh with dh through equal devices and a pfet mirror, so the trip no
longer rests on a current ratio (entries 60 to 65 give the steps). The
chain bench met its rows at tt, ss_cold and ff_hot with tone_valid at
4.40 us on the sequencer's count (0.13, 0.09 and 0.72 % from final), and
make dr8 at tt kept tone_valid at 4.7 nV with ibias open (schematic with
integ and integ_out extracted).

54. Preset far below final, and apart at ss_cold
================================================

With the loop's control at mid-trim when hold falls, the tone stood 24.2 %
(tt), 38.5 % (ss_cold) and 25.9 % (ff_hot) below its final amplitude on
commit d894928 (chain bench, schematic with integ and integ_out extracted),
because C1 of the regulator had been sized for an output stage without the
detector on it (DR19). Stage 1's triangle scales with that capacitor, but a
larger one alone could not bring all three corners within 10 %, since
ss_cold sat 19 % below tt. The master core's resistor was moved toward the
switched pair (XRdeg from 15 to 12.5 um, Csa and Csb from 35 to 32 um
squares), which keeps the master tail at 32.5 uA at tt and lowers the
preset at ff_hot against tt by about 10 %, while ss_cold moves only about
2 % the other way. With the stage-1 changes of entry 55 the three corners
then lie within 14 % of each other, and the regulator capacitor of 2.2 pF
centres them at +6.6 % (tt), -6.3 % (ss_cold) and -4.7 % (ff_hot) of final
(chain bench on commit 7226e8a, schematic with integ and integ_out
extracted). The project row preset_error holds them within 10 %.

55. Stage 1 common mode low at ss_cold
======================================

With a larger regulator capacitor and so more stage-1 current, stage 2's
tail fell to 0.143 V at ss_cold (chain bench on the trial of entry 54).
Stage 1's pfet loads (w 4, l 1 in 2 um fingers, near 4 uA per um) needed
more Vsg at ss and -40 C than the CMFB could give, its control node sat at
0.24 V and cm1, which biases stage 2's gates, settled 160 mV below vcm. The
same loss, 76 mV, had been there before and set the binding tail headroom
of 0.2025 V at ss_cold. The loads are four times wider in the same
fingers, which puts cm1 within 20 mV of vcm and stage 2's tail with the
others (a stage-1 and stage-2 run at ss_cold). Stage 1 also runs on three
C1 units a side instead of four, and the regulator capacitor falls to
match, so stage 1 and its regulator take a quarter less current for the
same triangle. The ss_cold preset came about 3 % closer to tt with it.

56. Kit-cell sequencer in the chain
===================================

The chain bench runs the sequencer in Icarus through d_cosim, which draws
no supply current (DR20). The synthesised kit-cell netlist in place of the
model changed the wake-up. At ff_hot pre fell at 1.61 us and tone_valid
rose 6.30 us after enable, against 1.31 and 4.40 us with the model, at
ss_cold pre and tone_valid came two and eight cycles early, and at tt,
with the same edges as the model, the preset read +23 % against +6 %. A
probe at ff_hot showed the counter losing the increment that follows each
carry, with a 0.7 ns glitch on count bit 0 at the clock edge. The
gate-level Icarus test of the same netlist passes, so this is taken to come
from the chain's 0.5 ns maximum step with the kit's flip-flops, and it is
still open.

A kit-cell copy beside the model, on the macro's clk and clk_ok nets with
its outputs driving nothing, added about 1.9 uA (3.5 uW) at tt, but its
483 transistors against the macro's 694 made the chain take about 2.2
times the CPU time (7.8 to 8.2 min against 3.4 to 3.7 min). A copy
clocked only from 5 us ran no faster, and one with its clock tied low was
as slow, so the cost is the device count, not the switching. The chain
therefore keeps the model, prints its own supply as macro_power_mw, and
its post script (bench/seq_supply.tcl) runs the kit-cell netlist alone on
the chain's corner and sample header, with en, clk_ok and lock_ok high and
a 10 MHz clock, and adds its supply over 5 to 6 us, after valid is set, to
give power_mw. That run takes about 17 s; at tt it gave 2.1 uW (post
script on the chain run of commit 83f692a).

57. Output stage gain short on the detector's load
==================================================

integ_out_gain now loads the drawn stage with the detector's coupling
network, its 2 uA bias and the ladder, as the chain does (DR19). The gain
is 2.698 at tt, 2.977 at ss_cold and 2.542 at ff_hot against 2.97 to 3.63
(integ_out_gain bench, extracted, commit 7226e8a), so the row misses at tt
and ff_hot. C3 of integ_out is in the drawn cell and was left as it is, and
the chain's preset was recentred at stage 1 instead (entry 54).

58. Common-centroid rows load the integrator outputs
====================================================

With Cc and C2 of integ split into two units each and drawn in one row
mirrored about its centre (commit 01753b9), the chain missed two rows that
it met before. At tt the supply power rose from 1.192 to 1.2195 mW against
the 1.2 mW of the power row, and at ss_cold the amplitude error at
tone_valid rose from 0.04 % to 5.96 % and the tail headroom fell to
0.19997 V (chain bench, --samples 0, schematic and extracted core; the
earlier figures from the same bench on commit d894928). The row spreads each
net's units across the cell, so its channel track grows from about 40 to
150 um, and each unit adds a drop and a plate edge beside a unit of the
other side. Extraction gave 177 fF of wiring on outp, outn, gatep, gaten,
inp and inn of integ against 127 fF before. Five stages in series lose
about 7 % of gain at the preset, and the loop trims the master up to make
it back. Grouping the pairs side by side instead of nesting them, wider or
narrower gaps, and two-by-two quads with the upper units dropping beside
the lower ones all gave 171 to 186 fF, the quads the most because their
drops run beside the other side's plates. The C2 units are therefore drawn
at 18.94 um instead of 19.18 um (1.464 pF a side at typical, 2.4 % less),
so that each output node keeps its former loaded capacitance with the new
wiring. On commit 59c3cd2 the chain gave 1.1953 mW at tt and a preset
error of -24.4 % against -24.2 % before.

59. Floating outputs slow the wake-up at ss_cold
================================================

Without the two pfets that held outp and outn at vdd in power-down, the
outputs float where the loads' leakage leaves them: 0.89 V at ff_hot and
about 0.8 V at ss_cold in the chain bench before enable. When en rises the
tail starts ahead of the CMFB loads and pulls them to 0.40 V at ss_cold,
and they then rise to their common mode of 1.15 V while refcm falls from
vdd, so the detector's 8 pF coupling caps drag refcm. On commit 59c3cd2 the
amplitude error at tone_valid was 4.75 % at ss_cold against 0.04 % with
the old pfets, inside the 5 % of wake_amplitude by little (chain bench,
--samples 0, schematic and extracted core). Pulling cmgate to vdd in
power-down, to keep the loads off, was tried first and not kept: the pair's
and tail's leakage then took the outputs to 2 mV at ff_hot (a power-down
run on the schematic). The fix is a
pair of nfet followers from vdd gated by pre, which lift the outputs to
about a threshold under vdd during the precharge and are off in power-down
and in operation. With them the outputs reach 0.97 V instead of 0.77 V
0.6 us after enable (a copy of the chain bench that prints their level),
and the error at tone_valid falls to 2.77 % at ss_cold (chain bench on
commit 2a6b621). The wake-up from the floating state still ends further
from final than it did from vdd.

60. Window preset switch leaking on one side
============================================

With the load preset switch on dh alone, the lock_window thresholds at
ff_hot came out 1.7 mV wider on each side than the pair's own balance
(-5.65 and +6.35 mV, design run at the chain's 0.61 V). The off pfet switch
of 0.15 um leaked a few nA into dh at 85 C. The switches now sit on both
nodes and every switch and power-down device of the block is 0.5 um long,
after which the thresholds follow the pair within 0.1 mV at the three
corners.

61. Window bleed current and offset
===================================

A matched 12 to 25 nA bleed from pb into dh and oh, meant to keep the
starved side alive while vsig and vref stand apart, raised the threshold
sigma of 40 mismatch samples at tt from about 1.0 to 1.5 mV (design runs
of the block alone). The narrow 0.5/20 pfets match poorly at that current.
The bleed was removed, and the load tie of entry 63 does its work.

62. Window pair without headroom at ss_cold
===========================================

At ss_cold a pfet_01v8 pair of 500 um2 at 0.15 uA needs 1.1 V of Vsg, so
with vsig and vref at 0.40 V the tail kept 0.2 V and carried 65 nA of its
0.3 uA, and while the detector outputs stand 0.3 V high through the
precharge the pair was off. The loads then recovered with a time constant
near 2 us. The pair is now pfet_01v8_lvt (0.66 V of Vsg at ss_cold), the
tail carries its full 0.4 uA, and the thresholds at the three corners are
-3.45 and +4.55 mV at tt, -2.95 and +3.95 mV at ss_cold and -3.85 and
+5.05 mV at ff_hot (lock_window bench, commit fbfe04f, schematic). The
kit's model check accepts every geometry of the block at the three
corners.

63. Window mirror node held at vss after a preset
=================================================

A preset that fed dh and oh from a separate copy of the bias while pre or
hold was high left dh 0.2 V above its level. When the preset ended, MH4
mirrored the excess and ran oh to vss, from where the 40 nA of its diode
took 3 to 5 us to bring it back, so lock_ok was wrong until well after the
sequencer's count. oh is now only tied to dh while hold is high, so the
four load devices share the pair's own current, which is each one's share
at balance, and oh and dh are within 1 mV of their level when hold falls.

64. Window bias too late for the precharge
==========================================

ibn is the gate of the detector's diode and of its two tails, about 4 pF
fed by 2 uA, and it comes up about 1 us after enable, near the end of the
precharge, so a start-up copy from ibn did nothing. While pre is high pb
is now pulled from two long nfets on vdd, which runs the tails at several
microamperes and charges the loads within the precharge.

65. Window response over 1 us
=============================

In the lock_window bench (commit fbfe04f, schematic) lock_ok does not rise
within 1 us of the tone returning into the window at tt, ss_cold or
ff_hot, and at ss_cold it does not fall within 2 us of the tone stepping
to zero. The mirror node oh and the diode node dh each settle with about
0.3 us, because the load devices (40 um2 for the matching) carry 0.2 uA
and the clamp on oh, which bounds it upward, sets a gain of only about 6
over dh. A step of 9 mV moved oh against dh with a time constant near
0.5 us. A second stage of equal area on oh and dh keeps the threshold
sigma at 1.0 and 1.3 mV (20 samples at tt, worst -1.95 and +1.35 mV
against the 1.2 mV rows), so its inputs cannot be made smaller. oh has no
lower bound, so a tone far inside one threshold leaves that comparator
slow to turn. Open. A bounded second stage with more gain, or more current
in the loads, is the next step. The chain meets its wake
rows because vsig settles on vref more than 1 us before the count ends.

66. Slow lock and master spread at the hot crossings
====================================================

make crossings on commit cef69fc ran the chain bench at every crossing of
process (ss, ff), supply (1.71, 1.89 V), temperature (-40, 85 C) and
passives (both low, both high, each skewed), 37 corners with the five in
use. The trim locked between 0.30 and 0.87 of its range everywhere, so it
no longer runs out, but five hot crossings raised tone_valid 6.6 to 18.0 %
from final against the 5 % of wake_amplitude. At four of them the
amplitude still moved 0.05 to 0.11 % a period at 9 us, so the loop had not
settled when the sequencer's count ended, and the window let the tone
through because its lower threshold sits at 0.7 to 0.88 of the locked
amplitude. Every crossing with res_high_po low ran the master high: the
tails kept 0.119 V at ss, 1.71 V, 85 C with capacitors high, and the
supply reached 2.0 mW at 1.89 V there, because the core's res_high_po
share sets a current that rises as the sheet resistance falls. The preset
landed from -41 to +42 % of final across the crossings. The next step is
to cut the master's spread with res_high_po where it arises, then to speed
the loop's last approach at the hot crossings. The misses are listed in
signoff/pending.

67. Window pairs leaking in power-down
======================================

The sign-off run of commit cd1d45b on a clean clone gave 1.92 uA of
power-down current at ff_hot, against the 1 uA of the powerdown row and
0.517 uA before the window joined the macro, with the receiver floating and
terminated alike. With en low the window held its tail nodes at vdd and its
load nodes at vss, so the four wide lvt input devices stood with 1.8 V
across them and leaked about 1.4 uA at 85 C. The tails are now tied to vss
with the loads, so the pairs see no voltage in power-down. The powerdown
bench at ff_hot then reads 0.517 uA, and the window's bench keeps its
thresholds to 0.01 mV at the three corners.


68. Detector switches without boost after a long power-down
===========================================================

The two bootsw switches that hold rms_det's coupling nodes on refcm took
hold as their control. hold is high in reset, so after a long power-down
these switches had been on for the whole of it with no rising control,
their boost had leaked away, and at enable they left the coupling nodes on
their 50 kOhm resistors. vsig then stood well above vref when hold fell,
the loop first drove the tone down, and tone_valid rose while the tone was
still climbing. The chain bench hid it. d_cosim holds its outputs low at
the operating point, so the Icarus sequencer raised hold a few ns into
every run and renewed the boost just before enable, which the kit-cell
sequencer and the chip never do.

The Icarus image now gives hold inverted, turned back by an XSPICE
inverter in the wrapper, so the chain starts with pre, hold and valid as in
reset from the operating point. On commit 65a3881 with that start the chain
raised tone_valid at 4.90, 5.60 and 4.70 us with the amplitude 14.1, 58.3
and 4.7 % from final at tt, ss_cold and ff_hot (chain bench, schematic with
integ and integ_out extracted), missing wake_amplitude at tt and ss_cold
and wake_time at ss_cold. rms_det now gates its switches with en through a
NOR of holdb and enb, so they are off and charging while en is low and
close from a charged boost at each enable. The same runs then give 4.40 us
at every corner with errors of 0.59, 1.35 and 0.07 %, and the powerdown
bench keeps 0.517 uA at ff_hot once the NOR's gates are 0.5 um long (0.561
uA at 0.15 um). The lock_window bench now also holds hold high from the
operating point, as the chain does, and keeps its thresholds. A copy of
the chain bench with en low for 100 ns at 4.9 us (tt, not committed) raised
tone_valid again 4.31 us after en returned, with the amplitude 1.0 % from
final, so a short power-down still leaves the switches boosted.

The sign-off run of commit 7676a86 on a clean clone met every wake row at
the three corners (0.59, 1.35 and 0.07 % at 4.40 us), and the startup
bench, whose sequencer now also starts in reset, gave 2.79 to 3.89 us from
either rail against 1.49 to 3.09 us before. Over the 37 crossings (make
crossings on commit ec3cb49) the five hot crossings that already missed
wake_amplitude read 7.0 to 20.2 % against 6.6 to 18.0 % on commit cef69fc,
three crossings that met wake_stretch then miss it at 2.195 to 2.895 us,
and one crossing misses preset_error at -10.3 %. Those four were run again
on commit 65a3881 with the sequencer in reset from the operating point
(copies of the project, not committed): tone_valid rose at 5.10 to 5.90 us
there, the amplitude reached 5 % of final only 4.6 to 8.5 us after enable,
and the preset read +108.6 % at the one that misses preset_error. At ss,
1.71 V, -40 C with resistors high and capacitors low, commit 65a3881 with
its own start settled in 1.995 us, and the present netlist settles in
2.895 us with either start, so the change comes from the switches closing
at enable instead of a few ns after power-on.
