// ============================================================================
//  liftone_seq_tb.sv      self-checking testbench of the wake-up sequencer
// ============================================================================

`timescale 1ns / 1ps

module liftone_seq_tb;

    // Expected edges after en rises, synchroniser included
    localparam int PRE_RISE   = 3;
    localparam int PRE_FALL   = PRE_RISE + 8;
    localparam int HOLD_FALL  = PRE_FALL + 8;
    localparam int VALID_RISE = 2 + 42;
    localparam int LAST_EDGE  = 60;
    localparam int LOCK_EDGES = 3;

    logic clk = 1'b0;
    logic en  = 1'b0;
    logic clock_on = 1'b1;
    logic clk_ok   = 1'b1;
    logic lock_ok  = 1'b1;
    logic pre, hold, valid;

    int passed = 0;
    int failed = 0;
    int edge_count;
    int pre_rise, pre_fall, hold_fall, valid_rise;

    liftone_seq dut (.clk(clk), .en(en), .clk_ok(clk_ok), .lock_ok(lock_ok),
                     .pre(pre), .hold(hold), .valid(valid));

    // 10 MHz input clock
    always begin
        #50 clk = clock_on;
        #50 clk = 1'b0;
    end

    task automatic check(input bit ok, input string what);
        if (ok) passed++;
        else begin
            failed++;
            $display("FAIL %s", what);
        end
    endtask

    function automatic bit is_reset_state();
        return pre === 1'b0 && hold === 1'b1 && valid === 1'b0;
    endfunction

    // Count edges and record each output change
    task automatic run_edges(input int last);
        logic pre_last, hold_last, valid_last;
        pre_rise   = -1;
        pre_fall   = -1;
        hold_fall  = -1;
        valid_rise = -1;
        pre_last   = pre;
        hold_last  = hold;
        valid_last = valid;
        for (edge_count = 1; edge_count <= last; edge_count++) begin
            @(posedge clk);
            #5;
            if (pre   === 1'b1 && pre_last   === 1'b0) pre_rise   = edge_count;
            if (pre   === 1'b0 && pre_last   === 1'b1) pre_fall   = edge_count;
            if (hold  === 1'b0 && hold_last  === 1'b1) hold_fall  = edge_count;
            if (valid === 1'b1 && valid_last === 1'b0) valid_rise = edge_count;
            pre_last   = pre;
            hold_last  = hold;
            valid_last = valid;
        end
    endtask

    initial begin
        // Power-on state before the first clock edge
        #20;
        check(is_reset_state(), "power-on state before any clock edge");

        // Reset with the clock running
        #1000;
        check(is_reset_state(), "reset state with en low");

        // Wake-up sequence
        @(negedge clk);
        #20 en = 1'b1;
        run_edges(LAST_EDGE);
        $display("edges after en: pre %0d to %0d, hold falls %0d, valid %0d",
                 pre_rise, pre_fall, hold_fall, valid_rise);
        check(pre_rise == PRE_RISE && pre_fall == PRE_FALL, "pre window");
        check(hold_fall == HOLD_FALL, "hold release");
        check(valid_rise == VALID_RISE && valid === 1'b1, "valid rise and saturation");

        // en falling resets before the next clock edge
        @(negedge clk);
        #10 en = 1'b0;
        #5;
        check(is_reset_state(), "reset at en falling");

        // Re-enable in the precharge window, then drop en
        #200 en = 1'b1;
        run_edges(6);
        check(pre === 1'b1 && hold === 1'b1 && valid === 1'b0, "second wake-up in precharge");
        #10 en = 1'b0;
        #1;
        check(is_reset_state(), "reset from inside precharge");

        // clk_ok clears a running sequencer as en does
        @(negedge clk);
        #20 en = 1'b1;
        run_edges(LAST_EDGE);
        check(valid === 1'b1, "valid before the clock alarm");
        @(negedge clk);
        #10 clk_ok = 1'b0;
        #5;
        check(is_reset_state(), "reset at clk_ok falling");
        run_edges(4);
        check(is_reset_state(), "clk_ok low holds reset with the clock running");

        // Restart when the clock returns
        @(negedge clk);
        #20 clk_ok = 1'b1;
        run_edges(LAST_EDGE);
        check(pre_rise == PRE_RISE && pre_fall == PRE_FALL, "pre window after clk_ok returns");
        check(hold_fall == HOLD_FALL, "hold release after clk_ok returns");
        check(valid_rise == VALID_RISE && valid === 1'b1, "valid after clk_ok returns");

        // A clk_ok dip between two edges still clears
        @(posedge clk);
        #20 clk_ok = 1'b0;
        #20 clk_ok = 1'b1;
        #1;
        check(is_reset_state(), "reset from a clk_ok dip shorter than a cycle");
        run_edges(LAST_EDGE);
        check(pre_rise == PRE_RISE && valid_rise == VALID_RISE,
              "full count after a clk_ok dip");

        // lock_ok gates valid through two stages
        @(negedge clk);
        #10 en = 1'b0;
        lock_ok = 1'b0;
        #200 en = 1'b1;
        run_edges(LAST_EDGE);
        check(pre_rise == PRE_RISE && hold_fall == HOLD_FALL, "pre and hold without lock");
        check(valid_rise == -1 && valid === 1'b0, "no valid without lock");
        @(negedge clk);
        lock_ok = 1'b1;
        run_edges(LOCK_EDGES + 2);
        check(valid_rise == LOCK_EDGES, "valid three edges after lock_ok rises");

        // A lock_ok dip between two edges is not seen
        @(posedge clk);
        #20 lock_ok = 1'b0;
        #20 lock_ok = 1'b1;
        run_edges(LOCK_EDGES + 2);
        check(valid === 1'b1 && pre === 1'b0 && hold === 1'b0, "lock_ok dip between edges ignored");

        // Lock lost while valid
        @(negedge clk);
        lock_ok = 1'b0;
        run_edges(LOCK_EDGES - 1);
        check(valid === 1'b1, "valid holds for two edges after lock_ok falls");
        run_edges(1);
        check(valid === 1'b0 && hold === 1'b0, "valid falls at the third edge, hold stays released");
        @(negedge clk);
        lock_ok = 1'b1;
        run_edges(LOCK_EDGES);
        check(valid_rise == LOCK_EDGES, "valid returns with the lock");
        @(negedge clk);
        #10 en = 1'b0;
        #5;
        check(is_reset_state(), "reset after the lock tests");

        // No clock, no flag
        clock_on = 1'b0;
        #200 en = 1'b1;
        #20000;
        check(is_reset_state(), "no clock keeps reset state");
        clock_on = 1'b1;

        $display("seq: %0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
