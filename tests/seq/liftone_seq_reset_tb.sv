// ============================================================================
//  liftone_seq_reset_tb.sv      sequencer outputs known after every reset
// ============================================================================

`timescale 1ns / 1ps

module liftone_seq_reset_tb;

    localparam real PERIOD     = 100.0;
    localparam int  WAKE_EDGES = 60;
    localparam real WATCH      = 1000.0;

    logic clk      = 1'b0;
    logic clock_on = 1'b0;
    logic en       = 1'bx;
    logic clk_ok   = 1'bx;
    logic lock_ok  = 1'bx;
    logic pre, hold, valid;

    string clear_name;
    int    checked = 0;
    int    unknown = 0;

    liftone_seq dut (.clk(clk), .en(en), .clk_ok(clk_ok), .lock_ok(lock_ok),
                     .pre(pre), .hold(hold), .valid(valid));

    // Input clock, gated at its low phase
    always begin
        #(PERIOD / 2) clk = clock_on ? 1'b1 : clk;
        #(PERIOD / 2) clk = clock_on ? 1'b0 : clk;
    end

    // Clear through en or clk_ok, the other held high
    task automatic set_clear(input logic active);
        if (clear_name == "en") en = ~active;
        else                    clk_ok = ~active;
    endtask

    // Sample every output each 10 ns over a window
    task automatic watch(input string scenario, input real length);
        bit pre_bad = 0, hold_bad = 0, valid_bad = 0;
        repeat (int'(length / 10.0)) begin
            #10;
            if ($isunknown(pre))   pre_bad   = 1;
            if ($isunknown(hold))  hold_bad  = 1;
            if ($isunknown(valid)) valid_bad = 1;
        end
        checked += 3;
        if (pre_bad)   begin unknown++; $display("unknown pre: %s", scenario);   end
        if (hold_bad)  begin unknown++; $display("unknown hold: %s", scenario);  end
        if (valid_bad) begin unknown++; $display("unknown valid: %s", scenario); end
    endtask

    task automatic wake(input string scenario);
        @(negedge clk);
        #20;
        lock_ok = 1'b1;
        set_clear(1'b0);
        watch(scenario, WAKE_EDGES * PERIOD);
    endtask

    // Stop the clock at the given level, from the next edge to that level
    task automatic stop_clock(input logic level);
        if (level) @(posedge clk);
        else       @(negedge clk);
        clock_on = 1'b0;
        #(PERIOD);
    endtask

    task automatic start_clock();
        clock_on = 1'b1;
    endtask

    initial begin
        if (!$value$plusargs("clear=%s", clear_name) || (clear_name != "en" && clear_name != "clk_ok")) begin
            $display("reset: give +clear=en or +clear=clk_ok");
            $fatal(1);
        end
        if (clear_name == "en") clk_ok = 1'b1;
        else                    en = 1'b1;

        // Power-on with no clock
        #5 set_clear(1'b1);
        watch({"power-on, ", clear_name, " low, clock stopped"}, WATCH);

        // Clock starts while cleared
        start_clock();
        watch({"power-on, ", clear_name, " low, clock running"}, WATCH);

        // Clear with the clock running
        wake("first wake-up");
        @(negedge clk);
        #20 set_clear(1'b1);
        lock_ok = 1'bx;
        watch({clear_name, " low, clock running"}, WATCH);

        // Clear after the clock stopped low, then the clock returns
        wake("second wake-up");
        stop_clock(1'b0);
        set_clear(1'b1);
        lock_ok = 1'bx;
        watch({clear_name, " low, clock stopped low"}, WATCH);
        start_clock();
        watch({clear_name, " low, clock returned"}, WATCH);

        // Clear after the clock stopped high
        wake("third wake-up");
        stop_clock(1'b1);
        set_clear(1'b1);
        lock_ok = 1'bx;
        watch({clear_name, " low, clock stopped high"}, WATCH);

        $display("reset: %0d checked, %0d unknown", checked, unknown);
        $finish;
    end

endmodule
