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
stage.

## 1. Block diagram

The chain and its loop are shown below. Every block is a SPICE subcircuit in
ip/, and the sequencer is SystemVerilog in rtl/.

```
              en
              │
 sq_in ──► sq_buf ──► S1 ──► S2 ─► S3 ─► S4 ─► S5 ─► S6 ──► S7 ──┬──► outp, outn
              │      slew    └────── integ, x5 ──────┘     out   │
              │ clk   ▲                  ▲                  ▲     ▼
              ▼       └───── itail1..7 ──┴──────────────────┘   rms_det ◄── ref_ladder
        liftone_seq          bias_gen ◄──── ictl ──── loop_amp ◄──┘  vsig, vref
           │    │ pre, hold     ▲                        ▲
           ▼    └───────────────┼────────────────────────┘
       tone_valid             ibias
```

| Block | Function |
|---|---|
| sq_buf | input gate (NAND with en), complementary drive for stage 1, clock for the sequencer |
| integ_slew | stage 1, an OTA driven past its slew rate into C1, making a 60 mVpp triangle |
| integ | stages 2 to 6, unity-gain lossy integrators with their coupling networks and precharge switches |
| integ_out | stage 7, the scaled output OTA with gain 3.3 into the receiver load |
| rms_det | two source-coupled pairs, the tone against a DC reference |
| ref_ladder | res_high_po string for the 200 mVpp reference, open while disabled |
| loop_amp | folded-cascode integrator of the detector error, replica preset, hold, large-signal assist, control current |
| bias_gen | 10 uA input mirror, vcm replica, tail mirrors from the control current, enable gating |
| bootsw | bootstrapped nfet switch for nodes between 0.8 V and 1.3 V |
| liftone_seq | wake-up sequencer: precharge, hold and tone_valid, counted in input cycles |

## 2. Results

RESULTS_TABLE

## 3. Use

Two commands cover normal work. The first runs the main job, one chain run
at the typical corner on the default kit (sky130A under $PDK_ROOT). The
second runs the project's tests.

```
make chain
make test
```

`make` builds the sequencer's Icarus image and its kit-cell netlist, and
`make signoff` runs the whole sign-off, about 30 minutes on 8 cores.

## 4. Tools

The project needs the following tools on the PATH.

| Tool | Use |
|---|---|
| signoff | the project's sign-off command; only a last line of SIGNOFF PASS is signed off |
| ngspice 45 with XSPICE and ivlng | every bench; the sequencer runs in Icarus through d_cosim |
| Icarus Verilog | the sequencer's image and its testbench |
| Yosys | synthesis of the sequencer to sky130_fd_sc_hd |
| tclsh | the test runner and the synthesis script's netlist writer |
| sky130A | device models and standard cells, under $PDK_ROOT |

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
| doc/ | design review table and design-failure notes |
