# liftone

liftone is a 10 MHz sine-tone macro for SKY130 (sky130A, 1.8 V). It makes a
200 mVpp differential tone for the built-in self-test of a receiver front end
and its monitor ADC. A rail-to-rail 10 MHz square wave is integrated seven
times by Gm-C stages, an amplitude loop holds the tone at its reference, and
a sequencer clocked by the input raises tone_valid once the tone is within
specification. The macro draws nothing from its supply while en is low.

The technique is successive integration of a square wave, as published in
"Sinusoidal Signal Generation through Successive Integration" (Section III
gives the seven-stage design). This macro carries it to 1.8 V with a faster
amplitude loop, precharge switches at enable, and CMFB amplifiers on every
stage. Every stage's tail comes from a master current whose gm tracks the
input frequency times a MIM capacitance, so each stage's gain at the tone
rests on a capacitor ratio, and the loop only trims that master over 0.7 to
1.4 of its value.

## 1. Block diagram

The chain and its loop are shown below. Every block is a SPICE subcircuit in
ip/, and the sequencer is SystemVerilog in rtl/.

```
              en
              │
 sq_in ──► sq_buf ──► S1 ──► S2 ─► S3 ─► S4 ─► S5 ─► S6 ──► S7 ──┬──► outp, outn
              │      slew    └────── integ, x5 ──────┘     out   │
              │ clk   ▲                  ▲                  ▲     ▼
              │ phi   └───── itail1..7 ──┴──────────────────┘   rms_det ◄── ref_ladder
              ▼              bias_gen ◄─ itrim, isum ─► loop_amp ◄┘ vsig, vref  │ vsc
        liftone_seq           ▲    ▲                        ▲                   │
           │    │ pre, hold   │    └────────────────────────┼───────────────────┘
           ▼    └─────────────┼─────────────────────────────┘
       tone_valid           ibias
```

| Block | Function |
|---|---|
| sq_buf | input gate (NAND with en), complementary drive for stage 1, clock for the sequencer, non-overlapping phases for the master |
| integ_slew | stage 1, an OTA driven past its slew rate into C1, making a 60 mVpp triangle |
| integ | stages 2 to 6, unity-gain lossy integrators with their coupling networks and precharge switches (drawn) |
| integ_out | stage 7, the scaled output OTA with gain 3.3 into the receiver load (drawn) |
| rms_det | two source-coupled pairs, the tone against a DC reference |
| ref_ladder | res_high_po string for the 200 mVpp reference and stage 1's vsc, open while disabled |
| loop_amp | telescopic op-amp with pfet inputs in an active RC integrator, source follower, trim steering pair, replica preset, hold, one-shot assist |
| bias_gen | switched-capacitor constant-gm master, trim sum, stage 1's switched current, 10 uA input mirror, vcm replica, enable gating |
| bootsw | bootstrapped nfet switch for nodes between 0.8 V and 1.3 V (drawn inside integ and integ_out) |
| liftone_seq | wake-up sequencer: precharge, hold and tone_valid, counted in input cycles |

## 2. Results

The figures below come from one `signoff run signoff/liftone.toml` of the
sign-off configuration on a clean clone, with every block as a schematic
(transistors with junction areas and estimated wire loads, no extracted
layout yet). Each row is judged at tt (1.80 V, 27 C), ss_cold (ss, 1.71 V,
-40 C, high resistors and capacitors) and ff_hot (ff, 1.89 V, 85 C, low
resistors and capacitors) unless it names one corner.

| Figure | Limit | Worst | At | Range over the corners | Bench | Source |
|---|---|---|---|---|---|---|
| Amplitude at typical (mVpp) | 170 to 230 | 194.7 | tt | | chain | schematic |
| Amplitude (mVpp) | 170 to 230 | 179.7 | ss_cold | 179.7 to 212.1 | chain | schematic |
| HD3 (dBc) | -40 | -58.6 | tt | -60.3 to -58.6 | chain | schematic |
| HD3 at typical, stretch (dBc) | -48 | -58.6 | tt | | chain | schematic |
| HD2, worst of 20 mismatch samples (dBc) | -45 | -63.5 | tt | -84.6 to -63.5 | chain | schematic |
| Enable to tone_valid (us) | 5 | 4.30 | ss_cold | 4.30 to 4.30 | chain | schematic |
| Amplitude error at tone_valid (%) | 5 | 4.64 | ff_hot | 0.17 to 4.64 | chain | schematic |
| Enable to 5 % of final, stretch (us) | 2 | 4.30 | ff_hot | 2.50 to 4.30, missed | chain | schematic |
| Supply power (mW) | 1.2 | 1.036 | tt | | chain | schematic |
| Power-down current (uA) | 1 | 0.174 | ff_hot | | powerdown | schematic |
| Loop overshoot after a reference step (%) | 10 | 0.18 | ff_hot | 0.002 to 0.18 | loop | schematic |
| CMFB phase margin, worst OTA (deg) | 60 min | 68.8 | ff_hot | 68.8 to 123.8 | cmfb | schematic |
| Loop from either rail to 5 % of final (us) | 5 | 3.59 | ff_hot | 2.29 to 3.59 | startup | schematic |
| Amplitude of the mismatch samples (mVpp) | 178.9 to 219 | 116.8 | tt | 116.8 to 242.4, missed | chain | schematic |

The project's own rows from the design review also hold: the linear stage's
gain at 2 MHz is at most 1.28 times its gain at 10 MHz (limit 1.3), the
precharge switch has at most 1.27 kOhm (limit 5 kOhm), and every tail keeps
0.23 V or more at ss_cold (limit 0.2 V). The mismatch samples' amplitude
(mean 187 mVpp, sigma 32 mVpp) misses its row, because the amplitude loop's
net offset is larger than its detector's full scale allows. That row, the
model, the logic rows, the flow, the drawn core and the planted faults are
open, as signoff/pending lists.

## 3. Use

Two commands cover normal work. The first runs the main job, one chain run
at the typical corner on the default kit (sky130A under $PDK_ROOT). The
second runs the project's tests.

```
make chain
make test
```

`make` builds the sequencer's Icarus image, its kit-cell netlist and the
GDS of the drawn cells (build/layout), and `make signoff` runs the whole
sign-off of the macro. Three more targets run sweeps outside CI and record
them in doc/: `make mismatch` (60 chain samples at tt, doc/mismatch.rst),
`make crossings` (the block benches and the chain at the five crossings of
bench/crossings.toml, doc/crossings.rst) and `make layout-pictures`.

## 4. Tools

The project needs the following tools on the PATH.

| Tool | Use |
|---|---|
| signoff | the project's sign-off command; only a last line of SIGNOFF PASS is signed off |
| ngspice 45 with XSPICE and ivlng | every bench; the sequencer runs in Icarus through d_cosim |
| Icarus Verilog | the sequencer's image and its testbench |
| Yosys | synthesis of the sequencer to sky130_fd_sc_hd |
| tclsh | the test runner and the synthesis script's netlist writer |
| Magic, Netgen, KLayout | the drawn cells, their DRC, extraction and LVS through signoff |
| sky130A | device models, standard cells and Magic's device generators, under $PDK_ROOT |

`.ci/run` installs what is missing from Debian's packages and runs the tests
and `signoff run` on every configuration in signoff/. What is not met or not
built yet is listed in signoff/pending, which CI prints.

## 5. Files

| Folder | Contents |
|---|---|
| ip/ | one SPICE subcircuit per block, and the top level liftone.spice |
| rtl/ | the sequencer, its d_cosim wrapper, synthesis script and make rules |
| bench/ | ngspice benches and the measurement includes they share |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | test runner, the sequencer testbench and synthetic cases |
| layout/ | Magic Tcl scripts of the drawn cells and the script that draws their pictures |
| doc/ | design review table, design-failure notes, sweep records and layout pictures |
