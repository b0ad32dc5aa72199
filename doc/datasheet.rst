.. ===========================================================================
..  datasheet.rst      liftone 10 MHz sine-tone macro, datasheet
.. ===========================================================================

===========================================
liftone, 10 MHz sine-tone macro for SKY130
===========================================

1. Design
=========

liftone makes a 10 MHz differential sine tone of 200 mVpp from a
rail-to-rail square wave of the same frequency. It serves the built-in
self-test of a receiver front end and its monitor ADC, so it is powered only
in test windows and wakes in under 5 us. The macro is built on SKY130
(sky130A) at 1.8 V from nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po,
with a sequencer in sky130_fd_sc_hd cells.

The tone is made by successive integration, after "Sinusoidal Signal
Generation through Successive Integration" (Section III). The first Gm-C
stage is driven beyond its slew rate and turns the square wave into a
60 mVpp triangle. Five unity-gain lossy integrators follow, each AC-coupled
from the one before and working above its own 3 dB frequency, so each lowers
the third harmonic by about 7 dB relative to the fundamental. The output
stage is a scaled pair with PMOS current-source loads and a gain of 3.3 into
the receiver load. Seven stages keep the filtered triangle's HD3 near
-60 dBc, below the pairs' own cubic distortion.

Every stage's tail comes from one master current whose gm tracks the input
frequency times a MIM capacitance (a switched-capacitor constant-gm core), so
each stage's gain at the tone rests on a capacitor ratio. An amplitude loop
trims the master over 0.7 to 1.4 of its value. It compares the RMS of the
output, taken by two source-coupled pairs, with a res_high_po ladder
reference, through a telescopic op-amp with pfet inputs and a source-follower
output.

1.1 Wake-up
-----------

With en low every bias is off, the ladder is open, the sequencer is held in
reset and the outputs are high impedance. When en rises, the master starts
from its preset gate, the precharge switches hold every coupling node at its
bias and the loop's control node is preset to the middle of its trim. The
sequencer counts input cycles. pre falls after 8 cycles and releases the
coupling nodes, and hold falls 8 cycles later, once the release transient
has left the chain, so that the loop does not wind up during build-up. Two
one-shot assists, armed while hold is high, pull the loop toward lock from
either rail and are idle near lock. tone_valid rises 42 cycles after the
synchronised enable.

tone_valid also needs two analog conditions. A missing-edge detector clears
the sequencer as en low does when sq_in stops for about three periods, and a
window comparator on the detector's outputs keeps tone_valid low while the
amplitude is far from lock or the bias is missing.

1.2 Blocks
----------

Each block is a SPICE subcircuit in ip/ and the sequencer is SystemVerilog
in rtl/. The blocks are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 70

   * - Block
     - Function
   * - sq_buf
     - input gate with en, drive for stage 1, clock for the sequencer and
       non-overlapping phases for the master
   * - integ_slew
     - stage 1, an OTA driven past its slew rate into C1
   * - integ
     - stages 2 to 6, lossy integrators with coupling networks and
       precharge switches (drawn)
   * - integ_out
     - stage 7, scaled output OTA with a gain of 3.3 into the receiver
       load (drawn)
   * - rms_det
     - two source-coupled pairs, the tone against a DC reference
   * - ref_ladder
     - res_high_po string for the reference and stage 1's voltage
   * - loop_amp
     - telescopic op-amp in an active RC integrator, source follower,
       trim, preset, hold and the one-shot assists
   * - bias_gen
     - switched-capacitor constant-gm master, trim sum, stage 1's current,
       vcm replica and enable gating
   * - bootsw
     - bootstrapped nfet switch for nodes between 0.8 and 1.3 V
   * - clk_watch
     - missing-edge detector that clears the sequencer when the clock stops
   * - lock_window
     - window comparator on vsig against vref, gating tone_valid
   * - liftone_seq
     - wake-up sequencer, precharge, hold and tone_valid counted in input
       cycles

2. Pins
=======

The macro's pins are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 12 60

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.71 to 1.89 V
   * - sq_in
     - input
     - 10 MHz square wave, 0 to vdd, 10 ns edges, through a source impedance
       (1 kOhm in the benches)
   * - ibias
     - input
     - 10 uA into the pin
   * - en
     - input
     - high enables, asynchronous
   * - outp, outn
     - output
     - differential tone into 10 kOhm differential with 1 pF on each side.
       The common mode is set by the output stage and is not specified.
       High impedance while en is low, so a receiver terminated to its own
       common mode keeps its level (section 6)
   * - tone_valid
     - output
     - high once the tone is within 5 % of its final amplitude

3. Operating conditions
=======================

Every figure of section 4 holds over the conditions below, at the corners
that the results table names.

.. list-table::
   :header-rows: 1
   :widths: 30 20 40

   * - Condition
     - Range
     - Note
   * - Supply
     - 1.71 to 1.89 V
     - 1.80 V at tt
   * - Temperature
     - -40 to 85 C
     - 27 C at tt
   * - Process
     - ss, tt, ff
     - with res_high_po at +-12.5 % and cap_mim_m3_1 at -11 to +12 %
   * - Input frequency
     - 10 MHz
     - the master tracks the input, so gain holds near 10 MHz
   * - Bias current
     - 10 uA
     -

The sign-off corners are tt (tt, 1.80 V, 27 C), ss_cold (ss, 1.71 V, -40 C,
resistors and capacitors high) and ff_hot (ff, 1.89 V, 85 C, resistors and
capacitors low). The five crossings of doc/crossings.rst add ss at 1.71 V
and -40 C with typical passives, ff at 1.71 V and 85 C, ff at 1.89 V and
-40 C, and tt with the passives skewed both ways.

4. Results
==========

The figures below come from the sign-off run of commit 7676a86 on a clean
clone (`.ci/run`, which runs `signoff run signoff/liftone.toml`, 68
minutes on 8 cores, verdict SIGNOFF OPEN with every row met except
lock_window's response row, which is in signoff/pending). Every chain run
starts with the sequencer in reset from the operating point, as after a
long power-down. Every block is a schematic with junction
areas and estimated wire loads, except integ, integ_out and the bootsw
inside them, which are extracted from their layout with capacitance only;
signoff's verdict lines call these runs "schematic". A row is judged at tt,
ss_cold and ff_hot unless its corner column names one, and the chain's
power includes the sequencer's kit cells through the chain bench's post
script. The results are listed in the table.

.. list-table::
   :header-rows: 1
   :widths: 34 12 10 10 16 18

   * - Figure
     - Limit
     - Worst
     - Corner
     - Range
     - Source
   * - Amplitude (mVpp)
     - 170 to 230
     - 210.5
     - ff_hot
     - 196.2 to 210.5
     - chain
   * - HD3 (dBc)
     - -40
     - -55.2
     - ss_cold
     - -68.6 to -55.2
     - chain
   * - HD3 at tt, stretch (dBc)
     - -48
     - -57.0
     - tt
     - 
     - chain
   * - HD2, worst of 20 mismatch samples (dBc)
     - -45
     - -61.0
     - tt
     - -82.8 to -61.0
     - chain
   * - Amplitude of 20 mismatch samples (mVpp)
     - 178.9 to 219
     - 208.6
     - tt
     - 195.3 to 208.6
     - chain
   * - Enable to tone_valid (us)
     - 5
     - 4.40
     - ss_cold
     - 4.40 to 4.40
     - chain
   * - Amplitude error at tone_valid (%)
     - 5
     - 1.35
     - ss_cold
     - 0.07 to 1.35
     - chain
   * - Error at tone_valid, 20 mismatch samples (%)
     - 5
     - 1.28
     - tt
     - 0.27 to 1.28
     - chain
   * - Amplitude when hold falls against final (%)
     - -10 to 10
     - -6.4
     - ss_cold
     - -6.4 to 5.8
     - chain
   * - Drift at the end of the record (% a period)
     - 0.02
     - 0.0011
     - ss_cold
     - 
     - chain
   * - Trim position at lock
     - 0.1 to 0.9
     - 0.41
     - tt
     - 0.41 to 0.52
     - chain
   * - Enable to 5 % of final, stretch (us)
     - 2
     - 3.40, missed
     - ss_cold
     - 2.00 to 3.40
     - chain
   * - Supply power with the sequencer (mW)
     - 1.2
     - 1.111
     - tt
     - 
     - chain
   * - Power-down current (uA)
     - 1
     - 0.517
     - ff_hot
     - 
     - powerdown
   * - Power-down current, receiver terminated to 0.9 V (uA)
     - 1
     - 0.517
     - ff_hot
     - 
     - powerdown
   * - Model HD3 against transistors (dB)
     - 3
     - 1.97
     - ff_hot
     - 0.10 to 1.97
     - model bench, model against schematic and extracted core, section 7
   * - Tail Vds at ss_cold (V)
     - 0.2 min
     - 0.269
     - ss_cold
     - 
     - chain
   * - CMFB phase margin, worst OTA (deg)
     - 60 min
     - 65.9
     - ff_hot
     - 65.9 to 86.8
     - cmfb
   * - Loop overshoot after a reference step (%)
     - 10
     - 0.10
     - ss_cold
     - 0.02 to 0.10
     - loop
   * - Loop from either rail to 5 % of final (us)
     - 5
     - 3.89
     - ff_hot
     - 2.79 to 3.89
     - startup
   * - Linear stage, 2 MHz over 10 MHz gain
     - 1.3
     - 1.228
     - ss_cold
     - 0.839 to 1.228
     - stage
   * - Precharge switch on-resistance (kOhm)
     - 5
     - 1.15
     - ss_cold
     - 1.04 to 1.15
     - stage
   * - Master within 1 % of final (us)
     - 1.0
     - 0.7
     - ss_cold
     - 0.3 to 0.7
     - master
   * - Master tail at mid-trim (uA)
     - 20 to 45
     - 25.6
     - ss_cold
     - 25.6 to 35.7
     - master
   * - Master ripple at 10 and 20 MHz (%)
     - 0.8, 1.8
     - 0.052, 0.218
     - 
     - 
     - master
   * - Op-amp input and tail headroom (V)
     - 0.1 min
     - 0.203, 0.176
     - ss_cold
     - 
     - opamp
   * - Loop net offset, sigma of 20 samples (mV)
     - 0.6
     - 0.255
     - tt
     - 
     - offset
   * - clk_watch time-out (input periods)
     - 2 to 5
     - 2.42
     - ff_hot
     - 2.42 to 3.68
     - clk_watch
   * - lock_window thresholds, vsig against vref (mV)
     - -4.6 to -2, 2 to 6.2
     - -3.85, 5.05
     - ff_hot
     - -3.85 to -2.95, 3.95 to 5.05
     - lock_window
   * - lock_window thresholds, worst of 20 mismatch samples (mV)
     - -1.2 max, 1.2 min
     - -1.85, 2.65
     - tt
     - 
     - lock_window
   * - lock_window response to a step into the window (us)
     - 1
     - not measured
     - 
     - 
     - lock_window, listed in signoff/pending
   * - Sequencer testbench failures, unknown outputs
     - 0, 0
     - 0, 0
     - tt
     - 
     - logic bench, model and RTL and kit cells
   * - Routed sequencer violations, setup and hold slack (ns)
     - 0, 0 min, 0 min
     - 0, 77.28, 0.198
     - slow, fast
     - 
     - flow, routed kit cells

The 60-sample mismatch run (`make mismatch` on commit e8005f6,
doc/mismatch.rst, schematic and extracted core, ahead of the master filter
and start-up changes) gives 192.4 to 213.2 mVpp with a sigma of 2.35 % and
HD2 at worst -61.2 dBc, with no sample outside its limits. It has not been
rerun on the present netlists. The amplitude over the corners and the 20
mismatch samples of the sign-off run of commit 7676a86 is plotted below
(doc/amplitude.png, drawn by bench/plots.tcl from that run as `make plots`
does).

.. image:: amplitude.png

The chain bench was run at 37 crossings of process, supply, temperature
and passives (`make crossings` on commit ec3cb49, doc/crossings.rst,
schematic and extracted core), whose netlists are those of the sign-off
run. The trim locks between 0.30 and 0.87 of its range at every crossing,
the amplitude stays within 181.7 to 225.9 mVpp, HD3 within -49.4 dBc and
tone_valid rises 4.40 us after enable everywhere. Five hot crossings raise
tone_valid 7.0 to 20.2 % from final, against the 5 % of the wake rows, and
every crossing with res_high_po low loses tail headroom (0.119 V at worst)
and power (2.0 mW at worst, 1.36 mW at tt with resistors low and
capacitors high). These misses stand in signoff/pending.

5. Wake-up
==========

The sequence in input cycles after the synchronised enable is listed in the
table, as the sequencer's testbench checks it.

.. list-table::
   :header-rows: 1
   :widths: 40 20

   * - Event
     - Input cycle
   * - pre rises
     - 3
   * - pre falls, coupling nodes released
     - 11
   * - hold falls, loop released
     - 19
   * - tone_valid rises
     - 44

The envelope of the tone from enable at the three sign-off corners is
plotted below, one point for each input cycle (doc/wakeup.png, drawn by
bench/plots.tcl from the chain runs of the sign-off run of commit 7676a86,
schematic and extracted core). Each run starts as after a long power-down,
with the sequencer in reset from the operating point. The step near 1.4 us
is the release of the coupling nodes, which the loop does not see because
hold is still high.

.. image:: wakeup.png

A stopped input clock clears the sequencer. In the chain with the clock
stopped for 3 us after tone_valid (`make dr8` at tt, doc/dr8.rst,
schematic and extracted core, commit ec3cb49), tone_valid falls 0.26 us
after the last edge, stays low while the clock is stopped, and rises again
4.41 us after the clock returns, with the amplitude 0.96 % from final. With
ibias open lock_window reads "not settled" and tone_valid stays at 5 nV.

lock_window compares vsig with vref through two lvt pfet pairs whose width
ratios (1.094 and 1.071) set the thresholds at n VT ln of the ratio, so
they follow the detector over process and temperature. Its loads are tied
together and its tails are started from vdd while pre is high, and the ties
are released when hold falls. In the chain of the sign-off run of commit
7676a86 (schematic and extracted core) tone_valid rises at 4.40 us at tt,
ss_cold and ff_hot, on the sequencer's count, with the amplitude 0.59 %,
1.35 % and 0.07 % from final.

6. Power and power-down
=======================

The macro draws 1.111 mW from its supply at tt with the tone running and
the sequencer's kit cells counted, and 0.517 uA at ff_hot with en low, bias
pin excluded and the sequencer's kit cells included (section 4). With en low every bias is
off, the ladder is open and the sequencer is held in reset. clk_watch draws
0.87 to 1.10 uA with the clock running and 3 to 28 nA with en low
(clk_watch bench, schematic).

With en low, outp and outn are high impedance. No device holds them, so
into the 10 kOhm differential load alone they float where the leakage of
the loads and the input pair leaves them, and a receiver whose termination
has a common-mode path keeps its own level. The powerdown bench runs a
second macro into a receiver terminated by 2 x 5 kOhm to 0.9 V. The supply
currents of both macros with en low, and the level at which the first
macro's outputs float at the end of the record, are listed below
(powerdown bench on commit 2a6b621, schematic and extracted core, before
the window joined the macro; at ff_hot the sign-off run of section 4 and
a run on commit 141808e give the same 0.517 uA). A run
of the terminated case on commit d894928, when two pfets held the outputs
at vdd, drew 224 uA at ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 14 24 30 20

   * - Corner
     - Floating load (uA)
     - Terminated to 0.9 V (uA)
     - Floating level (V)
   * - tt
     - 0.0048
     - 0.0048
     - 0.92
   * - ss_cold
     - 0.0011
     - 0.0011
     - 0.78
   * - ff_hot
     - 0.517
     - 0.517
     - 0.43

While pre is high, two nfet followers lift the outputs to about a threshold
under vdd, close to their common mode, and they are off at any other time.
Without them the outputs rise from below against refcm during the
wake-up, and the amplitude error at tone_valid reached 4.75 % at ss_cold
(doc/failures.rst entry 59).

7. Model
========

The real-number model (model/) is SystemVerilog that reads like the
circuit's equations. Stage 1 steers +-I1 with a finite edge into C1, its
loss and stage 2's coupling network. Each linear stage is a lossy
integrator with its coupling high-pass, its own pole and the cubic term of
its pair, and the output stage drives the receiver load. The detector, the
loop with its preset, trim range and clamp, the missing-edge detector, the
lock window and the sequencer's own RTL follow. The loop's trim range (0.7
to 1.4 of the preset tail) is its design range. Every other parameter comes
from block runs at the same corner (model/runs/), reduced by
model/params.tcl, and each is refused outside a physical range written
beside its reduction.

The third harmonic is built from quantities that keep their phase. Each
stage's loaded gain at 10 and 30 MHz sets its coupling corner and pole, so
that both magnitudes and the phase of the 30 MHz gain less three times that
of the 10 MHz gain are exact. The sign of each stage's cubic term comes
from the phase of its output's third harmonic. Stage 1 takes C1 and its
loss from its own admittance at 10 MHz, stage 2's coupling network from
stage 2's input admittance, and its edge from the size of the triangle's
third harmonic, measured with stage 2 as its load. The triangle's
third-harmonic phase and fundamental are then checked against the
transistors (within 10 degrees and 10 %). The missing-edge time-outs come
from a clk_watch run, and the lock window's thresholds from a lock_window
run with vsig swept against vref at the detector's own level at that
corner.

The model bench compares the model with the transistor chain, run from
enable at 0.2 us to 7.5 us as in the chain bench. Both records are read
over their last ten periods, and the bench fails on a record whose
amplitude moves 0.2 % a period or more there. The block runs run in
parallel with the chain, so one corner takes about 4 minutes of wall time,
one chain run. The agreement at each corner is listed below (sign-off run
of commit 7676a86, section 4, model against schematic and extracted core).
ff_low_hot is the crossing at ff, 1.71 V, 85 C with passives low, run on
the earlier commit dd9e8fe (`signoff sim bench/crossings.toml model
--corner ff_low_hot --samples 0`).

.. list-table::
   :header-rows: 1
   :widths: 14 16 16 18 16 12

   * - Corner
     - Model HD3 (dBc)
     - Chain HD3 (dBc)
     - Chain drift (% a period)
     - HD3 difference (dB)
     - Limit (dB)
   * - tt
     - -56.88
     - -56.98
     - -0.0010
     - 0.099
     - 3
   * - ss_cold
     - -56.00
     - -55.23
     - 0.0057
     - 0.769
     - 3
   * - ff_hot
     - -70.56
     - -68.59
     - -0.0020
     - 1.966
     - 3
   * - ff_low_hot, commit dd9e8fe
     - -64.38
     - -62.22
     - 0.0437
     - 2.16
     - 3

The model bench's reference agrees with the chain bench, which reads its
own 9 us record with ngspice's fourier. In the same sign-off run the chain
bench gave -56.99, -55.24 and -68.56 dBc at tt, ss_cold and
ff_hot, against the reference's -56.98, -55.23 and -68.59 dBc.

The spectrum of the model at tt over 1,000 tone periods (`make spectrum`,
doc/spectrum.rst, model) is listed below and plotted in doc/spectrum.png.
The model's stages are exactly symmetric, so its even harmonics lie at the
DFT's numerical floor, and HD2 is taken from the transistors' mismatch run.

.. list-table::
   :header-rows: 1
   :widths: 14 14

   * - Figure
     - Model
   * - HD3 (dBc)
     - -57.2
   * - HD5 (dBc)
     - -97.1
   * - HD7 (dBc)
     - -121.4
   * - HD9 (dBc)
     - -139.3
   * - HD2, HD4, HD6, HD8 (dBc)
     - -142.7 or lower
   * - SFDR (dB)
     - 57.2
   * - THD (dBc)
     - -57.2
   * - Amplitude (mVpp)
     - 205.8

.. image:: spectrum.png

8. Noise
========

ngspice has no periodic noise analysis and its devices are silent in a
transient, so the output noise is an estimate from .noise about the
operating point of stages 2 to 7 (bench/noise.spice, `make noise`), with
the tails fed from ideal sources at the master's mid-trim shares at tt and
the master's own noise left out. The estimate is given below.

.. list-table::
   :header-rows: 1
   :widths: 40 16

   * - Figure, tt, estimate
     - Value
   * - Output noise, 100 kHz to 100 MHz (uVrms)
     - 1766
   * - Signal to noise over that band (dB)
     - 32.0
   * - Output noise density at 10 MHz (nV/rtHz)
     - 225

These figures come from `signoff sim bench/crossings.toml noise --corner tt
--samples 0` on commit 12e058c (schematic).

The density peaks near 3 MHz, below the tone, where the coupling networks
and the lossy integrators still have gain. A receiver that reads the tone
in a band of 1 MHz around 10 MHz sees about 0.23 mVrms of noise, 50 dB
below the tone.

9. Layout
=========

The core that is drawn is integ (stages 2 to 6 share one cell) and
integ_out, with their capacitors and the bootstrapped switches inside them.
Each cell is one Magic Tcl script from the kit's device generators
(layout/bootsw.tcl, layout/integ.tcl, layout/integ_out.tcl) that holds only
its own placement, and the drawing helpers of all three are in
layout/draw.tcl. Devices stand in rows on both sides of a channel of metal3
tracks, one for each net, and every device pin reaches its track on metal2.
The input pairs are four halves in ABBA order around the shared tail, and
the two loads of each stage are one pfet whose drain fingers run in ABBA
order.

Every capacitor is made of equal MIM units in one row above the devices.
The units of each pair stand mirrored about the centre of the row, so both
sides of a pair share one centroid and a linear gradient across the row
moves them alike. The units are listed below. A unit is at most 30 um on a
side in the kit's generator, so C3 takes four units a side. Cc and C3 keep
their former values within 0.1 % at typical, area and perimeter counted,
and C3 is 3.89 pF on each side, the mean of the 3.83 and 3.96 pF that outp
and outn had before. The row spreads each net over the cell and adds about
10 fF of wiring to each integ output and its coupling nodes, which cost
2.3 % of supply power at tt through the loop's trim. C2 is therefore 2.4 %
under its former 1.5 pF, so that each output node keeps its loaded
capacitance (doc/failures.rst entry 58).

.. list-table::
   :header-rows: 1
   :widths: 12 14 10 12 52

   * - Cell
     - Capacitor
     - Units a side
     - Unit (um)
     - Row, left to right
   * - integ
     - C2, 1.464 pF
     - 2
     - 18.94
     - C2p C2n Ccp Ccn Ccn Ccp C2n C2p
   * - integ
     - Cc, 1 pF
     - 2
     - 15.64
     - as above
   * - integ_out
     - C3, 3.89 pF
     - 4
     - 21.87
     - C3p C3n C3n C3p Ccp Ccn Ccn Ccp C3p C3n C3n C3p
   * - integ_out
     - Cc, 1 pF
     - 2
     - 15.64
     - as above

Both cells have no error in Magic's full rules or in the kit's KLayout deck
(sky130A_mr.drc with its front-end, back-end and off-grid rules, one
thread), and match their schematics in netgen (`signoff extract` on their
own configurations, signoff/integ.toml and signoff/integ_out.toml), on
commit 2a6b621. Their extracted netlists, with capacitance only, replace
the schematics in every chain run. The other blocks are simulated as
schematics with junction areas and estimated wire loads. The two cells are
shown below (doc/integ_layout.png, doc/integ_out_layout.png, made by `make
layout-pictures`).

.. image:: integ_layout.png
   :width: 45 %

.. image:: integ_out_layout.png
   :width: 45 %

The bounding box of integ is 168.2 by 96.2 um (16,186 um2) and that of
integ_out 283.4 by 112.0 um (31,757 um2). The sequencer is routed by the
kit's stock OpenROAD flow on sky130hd in a 60 by 60 um die (34 cells,
499 um2). The flow's own `make lvs` fails as installed, so the routed
sequencer is not compared with its netlist by LVS.

10. Changes to the published design
===================================

Three changes to the published design are required at 1.8 V and for a fast
wake-up, and the master bias is added. The reasons follow.

10.1 Supply of 1.8 V
--------------------

The published design runs at 1 V in a 130 nm process. In SKY130 the
thresholds of nfet_01v8 and pfet_01v8 are near 0.5 and 0.9 V with body
effect, and a stage needs an nfet pair over an nfet tail under pfet loads.
At 1 V no such stack conducts, so the supply rises to the kit's 1.8 V
core level. Even there Vgs of nfet_01v8 plus Vsg of pfet_01v8 is 2.01 V at
ss and -40 C, so each stage regulates its output common mode with a CMFB
amplifier instead of diode-like loads, and vcm follows an nfet replica
instead of the supply, which keeps the tails in saturation at ss, 1.71 V
and -40 C.

10.2 Loop compensation in place of the large capacitor
------------------------------------------------------

The published loop settles on a 100 pF dominant-pole capacitor, which takes
far longer than the 5 us that the specification allows from enable to
tone_valid. Here the op-amp drives a small active RC integrator whose
crossover stays at 150 kHz or more at the slowest corner, the control node
is preset to the middle of the trim while pre is high, the loop is held
until the chain carries the tone, and two one-shot assists move the control
node from either rail toward lock. Near lock the assists are idle and the
linear loop alone holds the amplitude, with an overshoot under 1 % after a
reference step.

10.3 Precharge switches
-----------------------

At enable the coupling nodes start from the power-down state and would
charge through their 42 to 50 kOhm bias resistors while each stage's common
mode moves too, which sends a step down the chain that the stages amplify
below the tone. Transistor switches short each bias resistor while pre is
high, so every node sits at its bias when pre falls. Between about 0.87
and 1.25 V neither an nfet_01v8 nor a pfet_01v8 switch conducts at ss,
1.71 V and -40 C, so every switch on those nodes is an nfet whose gate is
bootstrapped by a MIM charged to vdd while it is off. Every such switch is
off while en is low, including the detector's, which stay closed until hold
falls, so each enable closes them from a charged MIM however long the
power-down was.

10.4 Master bias
----------------

With every tail mirrored from the loop's control current alone, the
amplitude goes as that current to the power 3.5 or more and the chain's
gain at the tone moves with gm/C of seven stages, so a preset fixed at one
corner landed the tone between a few percent and the whole of its final
value. The tails therefore come from a constant-gm master whose resistor is
a switched MIM capacitor clocked by the input, so gm tracks f times C and
each stage's gain at the tone rests on a capacitor ratio. Two switched
capacitors on alternate phases and a filter near 1.5 MHz keep the tail
ripple under 0.25 %, and the loop only trims the master over 0.7 to 1.4.
Stage 1's slew current has its own switched capacitor, with its voltage
from the ladder, so the triangle rests on a capacitor ratio and the supply.

11. Planted faults
==================

Four deliberate test bugs are applied to copies of the project by the
sign-off run, and each is caught by a row that passes without it (sign-off
run of commit 7676a86, all four caught). They are listed below.

.. list-table::
   :header-rows: 1
   :widths: 34 40 20

   * - Patch
     - Slip
     - Caught by
   * - tests/faults/master_phase.patch
     - both master switched capacitors on the same phases
     - master_tail
   * - tests/faults/master_resistor.patch
     - master resistor drawn short, which moves the stage gm that the model
       reads
     - master_tail
   * - tests/faults/seq_valid_clear.patch
     - valid register without its asynchronous clear
     - logic_reset
   * - tests/faults/integ_pair_drain.patch
     - one half of an input device of the drawn integ with its drain on the
       wrong output
     - LVS of integ

12. Open items
==============

signoff/pending lists what is not met. lock_window answers a step of the
tone in more than 1 us, against the 1 us of its response row, and at
ss_cold it does not read a tone stepped to zero as outside within 2 us
(doc/failures.rst entry 65). The output stage's gain with the detector and
ladder on its outputs is 2.53 to 2.97 over the three corners, under its
2.97 minimum (integ_out sign-off, extracted), and the chain's preset is recentred at stage 1 instead.
At five hot crossings tone_valid rises more than 5 % from final, and the
crossings with res_high_po low lose tail headroom and power (section 4,
doc/failures.rst entry 66), so the master's spread over the sheet
resistance and the loop's last approach at 85 C remain to be worked in
(DR16). The stretch row for the amplitude within 5 % of final by 2 us is
missed at tt and ss_cold.
