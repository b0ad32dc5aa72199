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

The figures below come from the sign-off run of the second amplitude
control on a clean clone (`signoff run signoff/liftone.toml`, commit
30896b7), which was stopped after its first wave of chain runs, the block
benches and five of the 20 mismatch samples, because one chain run with the
extracted core takes about 25 minutes when eight share the machine. Every
block is a schematic (transistors with junction areas and estimated wire
loads) except integ, integ_out and the bootsw inside them, which are
extracted from their layout (capacitance only). Each row is judged at tt
(1.80 V, 27 C), ss_cold (ss, 1.71 V, -40 C, high resistors and capacitors)
and ff_hot (ff, 1.89 V, 85 C, low resistors and capacitors) unless it names
one corner.

| Figure | Limit | Worst | At | Range over the corners | Bench | Source |
|---|---|---|---|---|---|---|
| Amplitude at typical (mVpp) | 170 to 230 | 195.1 | tt | | chain | schematic, extracted core |
| Amplitude (mVpp) | 170 to 230 | 34.4 | ss_cold | 34.4 to 210.0, missed | chain | schematic, extracted core |
| HD3 (dBc) | -40 | -57.3 | tt | -65.5 to -57.3 | chain | schematic, extracted core |
| HD3 at typical, stretch (dBc) | -48 | -57.3 | tt | | chain | schematic, extracted core |
| HD2, worst of the first 5 mismatch samples (dBc) | -45 | -51.1 | tt | -69.3 to -51.1 | chain | schematic, extracted core |
| Enable to tone_valid (us) | 5 | 4.30 | ss_cold | 4.30 to 4.30 | chain | schematic, extracted core |
| Amplitude error at tone_valid (%) | 5 | 49.6 | tt | 1.6 to 49.6, missed | chain | schematic, extracted core |
| Enable to 5 % of final, stretch (us) | 2 | 7.70 | tt | 2.40 to 7.70, missed | chain | schematic, extracted core |
| Supply power (mW) | 1.2 | 1.167 | tt | | chain | schematic, extracted core |
| Amplitude of the first 5 mismatch samples (mVpp) | 178.9 to 219 | 149.6 | tt | 149.6 to 204.5, missed | chain | schematic, extracted core |
| Tail Vds at ss_cold (V) | 0.2 min | 0.245 | ss_cold | | chain | schematic, extracted core |
| CMFB phase margin, worst OTA (deg) | 60 min | 66.3 | ff_hot | 66.3 to 95.1 | cmfb | schematic, extracted core |
| Linear stage, 2 MHz gain over 10 MHz gain | 1.3 | 1.225 | ss_cold | 0.840 to 1.225 | stage | extracted |
| Precharge switch on-resistance (kOhm) | 5 | 1.15 | ss_cold | 1.04 to 1.15 | stage | extracted |
| Master ripple at 10 MHz (%) | 0.8 | 0.0025 | ss_cold | | master | schematic |
| Master ripple at 20 MHz (%) | 1.8 | 0.013 | ff_hot | | master | schematic |
| Master within 1 % of final (us) | 1.0 | 1.6 | ss_cold | 0.5 to 1.6, missed | master | schematic |
| Master tail at the middle of the trim (uA) | 20 to 45 | 24.9 | ss_cold | 24.9 to 37.1 | master | schematic |
| Op-amp input and tail headroom at ss_cold (V) | 0.1 min | 0.176 | ss_cold | | opamp | schematic |
| Power-down current (uA) | 1 | 0.483 | ff_hot | | powerdown | schematic, extracted core |
| Loop overshoot after a reference step (%) | 10 | 6.46 | ss_cold | 1.02 to 6.46 | loop | schematic, extracted core |
| Loop from either rail to 5 % of final (us) | 5 | 6.89 | ss_cold | 0.49 to 6.89, missed | startup | schematic, extracted core |

The power-down figure comes from `signoff sim signoff/liftone.toml powerdown`
on the same netlists.
The drawn integrators pass their own configurations (`signoff run
signoff/integ.toml` and `signoff/integ_out.toml`, SIGNOFF PASS each):
integ's 2 MHz over 10 MHz gain is at most 1.23 and integ_out's gain at
10 MHz lies from 3.03 to 3.56 (limit 2.97 to 3.63), extracted. integ covers
14,568 um2 and integ_out 26,528 um2. The loop's net
offset is 0.289 mV sigma over 20 samples (`signoff sim signoff/liftone.toml
offset --corner tt --samples 20`, schematic, with the kit's threshold
mismatch only). The amplitude, the wake-up error and the
mismatch samples miss, because the loop moves the tone away from its preset
after hold falls and at ss_cold winds its trim to the lower end. These rows,
the master's settling at ss_cold, the model, the logic rows, the flow, the
crossings and the 60-sample mismatch run are open, as signoff/pending lists.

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
bench/crossings.toml, doc/crossings.rst) and `make layout-pictures`. The
design benches preset (the chain with the loop held at the middle of its
trim) and loop_plant (the loop on an ideal plant) run from the same file,
for example `signoff sim bench/crossings.toml preset --corner tt`.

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
