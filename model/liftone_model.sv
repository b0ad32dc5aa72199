// ============================================================================
//  liftone_model.sv      real-number model of the liftone macro
// ============================================================================

`timescale 1ns / 1ps

`include "liftone_params.svh"

module liftone_model (
    input  logic sq_in,       // 10 MHz square wave
    input  logic en,
    input  logic bias_ok,     // 1 with the 10 uA bias present, 0 with ibias open
    output real  outp,        // volts at the receiver load
    output real  outn,
    output logic tone_valid
);

    logic tick;
    logic on;
    logic clk_ok;
    logic lock_ok;
    logic pre;
    logic hold;

    real  stage [1:7];
    real  gate  [2:7];
    real  error;
    real  control;
    real  scale;

    // ------------------------------------------------------------------------
    //  Time step
    // ------------------------------------------------------------------------
    initial tick = 1'b0;
    always #(`LIFTONE_DT*0.5e9) tick = ~tick;

    assign on = en && bias_ok;

    // ------------------------------------------------------------------------
    //  Chain
    // ------------------------------------------------------------------------
    liftone_slew #(.DT(`LIFTONE_DT), .I1(`LIFTONE_SLEW_CURRENT), .C1(`LIFTONE_SLEW_C),
                   .G1(`LIFTONE_SLEW_G), .EDGE(`LIFTONE_SLEW_EDGE), .RL(`LIFTONE_SLEW_LOAD_R),
                   .CL(`LIFTONE_SLEW_LOAD_C))
        stage1 (.tick(tick), .drive(sq_in), .on(on), .vout(stage[1]));

    genvar k;
    generate
        for (k = 2; k <= 6; k++) begin : linear
            liftone_stage #(.DT(`LIFTONE_DT), .WC(`LIFTONE_STAGE_WC), .GM(`LIFTONE_STAGE_GM),
                            .C(`LIFTONE_STAGE_C), .G(`LIFTONE_STAGE_G), .K3(`LIFTONE_STAGE_K3),
                            .GM_EXP(`LIFTONE_STAGE_GM_EXP))
                stage_k (.tick(tick), .pre(pre), .on(on), .vin(stage[k-1]), .scale(scale),
                         .vout(stage[k]), .vgate(gate[k]));
        end
    endgenerate

    liftone_stage #(.DT(`LIFTONE_DT), .WC(`LIFTONE_OUT_WC), .GM(`LIFTONE_OUT_GM),
                    .C(`LIFTONE_OUT_C), .G(`LIFTONE_OUT_G), .K3(`LIFTONE_OUT_K3),
                    .GM_EXP(`LIFTONE_OUT_GM_EXP))
        stage7 (.tick(tick), .pre(pre), .on(on), .vin(stage[6]), .scale(scale),
                .vout(stage[7]), .vgate(gate[7]));

    assign outp = on ?  0.5*stage[7] + `LIFTONE_VCM : 0.0;
    assign outn = on ? -0.5*stage[7] + `LIFTONE_VCM : 0.0;

    // ------------------------------------------------------------------------
    //  Amplitude loop
    // ------------------------------------------------------------------------
    liftone_detector #(.DT(`LIFTONE_DT), .LAW(`LIFTONE_DET_LAW), .REF(`LIFTONE_DET_REF),
                       .FULL_SCALE(`LIFTONE_DET_FULL_SCALE), .TAU(`LIFTONE_DET_TAU))
        detector (.tick(tick), .vin(stage[7]), .error(error));

    liftone_loop #(.DT(`LIFTONE_DT), .K_INT(`LIFTONE_LOOP_K), .PRESET(`LIFTONE_LOOP_PRESET),
                   .GAIN(`LIFTONE_LOOP_GAIN), .TRIM_LOW(`LIFTONE_TRIM_LOW),
                   .TRIM_HIGH(`LIFTONE_TRIM_HIGH), .RAIL(`LIFTONE_VDD))
        loop (.tick(tick), .hold(hold), .error(error), .control(control), .scale(scale));

    // ------------------------------------------------------------------------
    //  Sequencer and its watchdogs
    // ------------------------------------------------------------------------
    liftone_clk_watch #(.TIMEOUT_LOW(`LIFTONE_TIMEOUT_LOW), .TIMEOUT_HIGH(`LIFTONE_TIMEOUT_HIGH)) clk_watch (
        .sq_in(sq_in), .en(en), .clk_ok(clk_ok));

    liftone_lock_window #(.LOW(`LIFTONE_LOCK_LOW), .HIGH(`LIFTONE_LOCK_HIGH)) lock_window (
        .error(error), .bias_ok(bias_ok), .lock_ok(lock_ok));

    liftone_seq sequencer (
        .clk(sq_in), .en(en), .clk_ok(clk_ok), .lock_ok(lock_ok),
        .pre(pre), .hold(hold), .valid(tone_valid));

endmodule
