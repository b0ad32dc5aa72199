// ============================================================================
//  liftone_seq_cosim.sv      sequencer image for d_cosim, hold inverted
// ============================================================================

`timescale 1ns / 1ps

// d_cosim drives every output low until the image first changes it, which
// is after the operating point. hold is high in reset, so it leaves the
// image inverted and is turned back in the SPICE wrapper. The operating
// point then sees pre, hold and valid as in reset, as the kit cells give.
module liftone_seq_cosim (
    input  logic clk,
    input  logic en,
    input  logic clk_ok,
    input  logic lock_ok,
    output logic pre,
    output logic hold_n,
    output logic valid
);

    logic hold;

    liftone_seq seq (
        .clk     (clk),
        .en      (en),
        .clk_ok  (clk_ok),
        .lock_ok (lock_ok),
        .pre     (pre),
        .hold    (hold),
        .valid   (valid)
    );

    assign hold_n = ~hold;

endmodule
