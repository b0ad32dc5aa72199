# liftone

liftone is a 10 MHz sine-tone macro for SKY130 (sky130A, 1.8 V). It makes a
200 mVpp differential tone for the built-in self-test of a receiver front end
and its monitor ADC. A rail-to-rail 10 MHz square wave is integrated seven
times by Gm-C stages, an amplitude loop holds the tone at its reference, and
a sequencer clocked by the input raises tone_valid once the tone is within
specification. While en is low the macro draws at most 1 uA from its
supply, 0.517 uA at ff_hot in the sign-off run of section 2.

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
| loop_amp | telescopic op-amp with pfet inputs in an active RC integrator, source follower, trim steering pair, replica preset, hold, one-shot assists upward and downward |
| bias_gen | switched-capacitor constant-gm master, trim sum, stage 1's switched current, 10 uA input mirror, vcm replica, enable gating |
| bootsw | bootstrapped nfet switch for nodes between 0.8 V and 1.3 V (drawn inside integ and integ_out) |
| clk_watch | missing-edge detector, two res_high_po and MIM ramps that clear the sequencer when the clock stops for about three periods |
| lock_window | window comparator on vsig against vref that reads "not settled" far from lock or with no bias, and gates tone_valid through lock_ok |
| liftone_seq | wake-up sequencer: precharge, hold and tone_valid, counted in input cycles |

## 2. Results

doc/datasheet.rst gives every figure with its limit, corner, run and
netlist. The main figures below come from the sign-off run of commit
7676a86 on a clean clone (`.ci/run`, 68 minutes on 8 cores), with every
block a schematic except integ and integ_out, which are extracted from
their layout. Its verdict is SIGNOFF OPEN. Every row of liftone is met
except lock_window's response row, which is not measured, and integ_out's
gain on the detector's load misses at all three corners. Both stand in
signoff/pending with the other misses and the parts not yet built.

| Figure | Limit | Worst | At | Source |
|---|---|---|---|---|
| Amplitude (mVpp) | 170 to 230 | 210.5 (196.2 to 210.5) | ff_hot | schematic, extracted core |
| HD3 (dBc) | -40 | -55.2 | ss_cold | schematic, extracted core |
| HD2, worst of 20 mismatch samples (dBc) | -45 | -61.0 | tt | schematic, extracted core |
| Enable to tone_valid (us) | 5 | 4.40 | ss_cold | schematic, extracted core |
| Amplitude error at tone_valid (%) | 5 | 1.35 (1.28 over 20 samples at tt) | ss_cold | schematic, extracted core |
| Enable to 5 % of final, stretch (us) | 2 | 3.40, missed | ss_cold | schematic, extracted core |
| Supply power with the sequencer (mW) | 1.2 | 1.111 | tt | schematic, extracted core |
| Power-down current (uA) | 1 | 0.517 | ff_hot | schematic, extracted core |
| Model HD3 against transistors (dB) | 3 | 1.97 | ff_hot | model, schematic, extracted core |
| Sequencer testbench failures, unknown outputs after reset | 0 | 0, 0 | tt | model, RTL, kit cells |
| Routed sequencer violations, setup and hold slack (ns) | 0, 0 min | 0, 77.28, 0.198 | slow, fast | routed kit cells |

### 2.1 Sequencer logic and flow

The sequencer is taken through the kit's stock OpenROAD flow on sky130hd
(flow/run.tcl). Timing is judged at the slow (ss_100C_1v60) and fast
(ff_n40C_1v95) Liberty in one run, with a 10 MHz clock on clk and a 5 %
derate on early and late paths. The inputs en, clk_ok and lock_ok carry
false paths, because each enters a two-stage synchroniser. The outputs get
20 ns of the period for their wiring into the analog blocks. The figures
below come from `signoff sim signoff/liftone.toml flow` on commit c12e3a4,
the routed kit-cell layout of the sequencer.

| Figure | Limit | Value | Corner |
|---|---|---|---|
| Route, KLayout DRC, antenna, slew and capacitance violations | 0 | 0 | |
| Worst setup slack (ns) | 0 min | 77.28 | slow |
| Worst hold slack (ns) | 0 min | 0.198 | fast |

The design maps to 34 cells (499 um2) and is placed in a 60 by 60 um die.
The flow's own `make lvs` fails as installed on sky130hd, because its deck
cannot read a resistor of the cells' CDL, and it is not run. The routed
netlist is therefore not compared with the layout by LVS, and only the
flow's KLayout DRC and router checks stand for the layout.

The logic bench (bench/logic.tcl) judges both logic rows in Icarus. Its
reset test runs the RTL and the yosys-mapped netlist with the kit's
functional cell models. It clears the sequencer through en and through
clk_ok in turn, with the clock stopped low, stopped high and running, and
counts every output that is unknown afterwards. Its self-checking testbench
(tests/seq/liftone_logic_tb.sv) runs the model, with parameters from the
model's block runs at tt, beside the sequencer. It covers a normal wake-up,
en pulses shorter than a cycle and shorter than the count, the clock
stopping before and after tone_valid and returning, and a missing bias. It
checks pre, hold and tone_valid in input cycles, and that tone_valid is
high only while the tone is within 5 % of its final amplitude. The figures
below come from `signoff sim signoff/liftone.toml logic` on commit 29167f6
(model, RTL and kit cells).

| Figure | Limit | Value |
|---|---|---|
| Unknown outputs after reset | 0 | 0 |
| Failed checks of the logic testbench | 0 | 0 (50 checks) |
| tone_valid after en (input cycles) | 50 | 44 |
| Amplitude at tone_valid against final (mVpp) | within 5 % | 205.8 of 205.8 |

In the same run, when the clock stops high after tone_valid, the model's
tone grows to about 364 mVpp within 200 ns, and tone_valid stays high until the
missing-edge detector times out after 300 ns. The testbench checks that
tone_valid falls within four periods of the last edge and does not judge
the amplitude over that interval.

## 3. Use

Two commands cover normal work. The first runs the main job, one chain run
at the typical corner on the default kit (sky130A under $PDK_ROOT). The
second runs the project's tests.

```
make chain
make test
```

`make spectrum` runs the real-number model (model/) at tt for 1,000 tone
periods, with its parameters from the block runs at tt, and writes HD2 to
HD9, SFDR and THD into doc/spectrum.rst and the plot data into
build/spectrum.dat. These are model figures.

`make` builds the sequencer's Icarus image, its kit-cell netlist and the
GDS of the drawn cells (build/layout), and `make signoff` runs the whole
sign-off of the macro. Four more targets run sweeps outside CI and record
them in doc/: `make mismatch` (60 chain samples at tt by default, doc/mismatch.rst),
`make crossings` (the block benches and the chain at the five crossings of
bench/crossings.toml, doc/crossings.rst), `make dr8` (the chain with the
input clock stopped for 3 us after tone_valid and with ibias open,
bench/dr8.toml, doc/dr8.rst) and `make layout-pictures`. `make flow` runs
the OpenROAD flow into build/flow, and `make reset-test` and `make logic`
run the sequencer's Icarus tests. The
design benches preset (the chain with the loop held at the middle of its
trim) and loop_plant (the loop on an ideal plant) run from the same file,
for example `signoff sim bench/crossings.toml preset --corner tt`.

`make noise` runs the .noise estimate of stages 2 to 7 (bench/noise.spice),
and `make plots` redraws the datasheet's plots in doc/ from a sign-off run
in build/signoff/liftone and the table that `make spectrum` writes.

## 4. Tools

The project needs the following tools on the PATH.

| Tool | Use |
|---|---|
| signoff | the project's sign-off command; only a last line of SIGNOFF PASS is signed off |
| ngspice 45 with XSPICE and ivlng | every bench; the sequencer runs in Icarus through d_cosim |
| Icarus Verilog | the sequencer's image and its testbench |
| Yosys | synthesis of the sequencer to sky130_fd_sc_hd |
| tclsh | the test runner and the synthesis script's netlist writer |
| gnuplot | the datasheet plots (bench/plots.tcl) and their tests |
| Magic, Netgen, KLayout | the drawn cells, their DRC, extraction and LVS through signoff |
| OpenROAD and its flow scripts | the sequencer's layout and timing, from the flow in $FLOW_HOME |
| sky130A | device models, standard cells and Magic's device generators, under $PDK_ROOT |

`.ci/run` installs what is missing from Debian's packages and runs the tests
and `signoff run` on every configuration in signoff/. What is not met or not
built yet is listed in signoff/pending, which CI prints.

## 5. Files

| Folder | Contents |
|---|---|
| ip/ | one SPICE subcircuit per block, and the top level liftone.spice |
| rtl/ | the sequencer, its d_cosim wrapper, synthesis script and make rules |
| model/ | the real-number SystemVerilog model, its block runs and the model bench's scripts |
| flow/ | the OpenROAD flow script, configuration and SDC of the sequencer |
| flow/ | the sequencer's OpenROAD configuration, constraints and report scripts |
| bench/ | ngspice benches and the measurement includes they share |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | test runner, the sequencer testbench and synthetic cases |
| layout/ | Magic Tcl scripts of the drawn cells and the script that draws their pictures |
| doc/ | datasheet, design review table, design-failure notes, sweep records and plots |
