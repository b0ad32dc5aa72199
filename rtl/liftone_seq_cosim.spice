* ============================================================================
*  liftone_seq_cosim.spice      wake-up sequencer in Icarus through d_cosim
* ============================================================================

.subckt liftone_seq vdd vss clk en clk_ok lock_ok pre hold valid

* ----------------------------------------------------------------------------
*  Input bridges
* ----------------------------------------------------------------------------
* One threshold at mid-supply. adc_bridge has no hysteresis, and any gap
* between in_low and in_high passes X to Icarus, which counts it as an edge.
Ain      [clk en clk_ok lock_ok]  [clk_d en_d clk_ok_d lock_ok_d]  seq_in
.model seq_in  adc_bridge (in_low={vdd/2} in_high={vdd/2})

* ----------------------------------------------------------------------------
*  Sequencer
* ----------------------------------------------------------------------------
Aseq     [clk_d en_d clk_ok_d lock_ok_d]  [pre_d hold_n_d valid_d]  seq_logic
.model seq_logic d_cosim (simulation="ivlng" sim_args=["liftone_seq.vvp"])

* The image gives hold inverted, so that hold is high from the operating
* point as after any power-down, and the switches on hold see no rising edge
* that the chip would not give them.
Ahold    hold_n_d  hold_d  seq_hold
.model seq_hold d_inverter (rise_delay=1e-12 fall_delay=1e-12)

* ----------------------------------------------------------------------------
*  Output bridges
* ----------------------------------------------------------------------------
* dac_bridge levels are fixed numbers, so the high level is the supply
* parameter vdd that every bench feeds its supply from. The outputs drive
* kit inverter inputs only.
Aout     [pre_d hold_d valid_d]  [pre hold valid]  seq_out
.model seq_out dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2})

.ends liftone_seq

* ----------------------------------------------------------------------------
*  Icarus image
* ----------------------------------------------------------------------------
* ngspice lowercases the sim_args path, so an absolute path under a project
* root with capitals is never found. The image is copied into the run folder
* before the first analysis, which is when d_cosim loads it.
.control
shell cp $ROOT/build/liftone_seq.vvp liftone_seq.vvp
.endc
