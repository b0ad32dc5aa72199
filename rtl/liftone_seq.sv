// ============================================================================
//  liftone_seq.sv      wake-up sequencer, precharge, hold and tone_valid
// ============================================================================

`timescale 1ns / 1ps

module liftone_seq (
    input  logic clk,
    input  logic en,
    input  logic clk_ok,
    input  logic lock_ok,
    output logic pre,
    output logic hold,
    output logic valid
);

    // Cycle counts, from the chain run
    localparam int PRE_CYCLES   = 8;
    localparam int HOLD_CYCLES  = 8;
    localparam int VALID_CYCLES = 42;

    localparam int HOLD_END   = PRE_CYCLES + HOLD_CYCLES;
    localparam int COUNT_LAST = VALID_CYCLES - 1;
    localparam int WIDTH      = $clog2(VALID_CYCLES);

    logic             clear_n;
    logic             enable;
    logic [1:0]       sync;
    logic             run;
    logic [1:0]       lock_sync;
    logic [WIDTH-1:0] count;
    logic             hold_n;

    // Clear from en or a stopped input clock
    // clk_ok falls when the missing-edge detector sees no edge for about
    // three periods. The clocked flip-flops cannot see that themselves, so
    // it clears them as en low does.
    assign enable = en & clk_ok;

    // Power-on clear under d_cosim
    // d_cosim sets en before time zero, so Icarus sees no falling edge and
    // misses the level-sensitive clear of the cells. A 1 ps copy gives one.
`ifdef LIFTONE_COSIM
    assign #0.001 clear_n = enable;
`else
    assign clear_n = enable;
`endif

    // Reset synchroniser
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) sync <= 2'b00;
        else          sync <= {sync[0], 1'b1};
    end

    assign run = sync[1];

    // Cycle counter, saturating
    always_ff @(posedge clk or negedge run) begin
        if (!run)                     count <= '0;
        else if (count != COUNT_LAST) count <= count + 1'b1;
    end

    // Lock window synchroniser
    // lock_ok comes from an analog comparator with no relation to clk.
    always_ff @(posedge clk or negedge run) begin
        if (!run) lock_sync <= 2'b00;
        else      lock_sync <= {lock_sync[0], lock_ok};
    end

    // Registered controls
    // hold is kept inverted so that every flip-flop clears to zero in reset.
    always_ff @(posedge clk or negedge run) begin
        if (!run) begin
            pre    <= 1'b0;
            hold_n <= 1'b0;
            valid  <= 1'b0;
        end else begin
            pre    <= count < PRE_CYCLES;
            hold_n <= count >= HOLD_END;
            valid  <= count == COUNT_LAST && lock_sync[1];
        end
    end

    assign hold = ~hold_n;

endmodule
