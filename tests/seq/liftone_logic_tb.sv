// ============================================================================
//  liftone_logic_tb.sv      self-checking testbench of model and sequencer
// ============================================================================

`timescale 1ns / 1ps

module liftone_logic_tb;

    localparam real PERIOD        = 100.0;
    localparam real SAMPLE        = 0.5;
    localparam real STOP_TIME     = 3000.0;
    localparam real MISSING_EDGE  = 300.0;

    // Edges after the sequencer is enabled
    localparam int  PRE_RISE      = 3;
    localparam int  PRE_FALL      = 11;
    localparam int  HOLD_FALL     = 19;
    localparam int  VALID_FIRST   = 44;
    localparam int  VALID_LAST    = 50;

    // Amplitude limits, the specification's figures
    localparam real NOMINAL_MVPP  = 200.0;
    localparam real NOMINAL_SPAN  = 0.15;
    localparam real VALID_ERROR   = 0.05;

    logic sq_in    = 1'b0;
    logic clock_on = 1'b0;
    logic en       = 1'b0;
    logic bias_ok  = 1'b1;
    logic clk_ok   = 1'b0;
    logic lock_ok;
    real  outp, outn;
    logic tone_valid;
    logic pre, hold, valid;

    int passed = 0;
    int failed = 0;

    liftone_model model (.sq_in(sq_in), .en(en), .bias_ok(bias_ok),
                         .outp(outp), .outn(outn), .tone_valid(tone_valid));

    liftone_seq seq (.clk(sq_in), .en(en), .clk_ok(clk_ok), .lock_ok(lock_ok),
                     .pre(pre), .hold(hold), .valid(valid));

    // ------------------------------------------------------------------------
    //  Stimulus and the sequencer's side inputs
    // ------------------------------------------------------------------------

    // 10 MHz input, stopped low or high at a half period
    always begin
        #(PERIOD / 2) if (clock_on) sq_in = 1'b1;
        #(PERIOD / 2) if (clock_on) sq_in = 1'b0;
    end

    // Missing-edge detector, retriggered by either edge
    // clk_ok rises 1 ns after an edge, as the one-shot does, to keep its
    // release off the clock edge that the synchroniser samples.
    realtime last_edge = -1.0e9;
    always @(sq_in) begin
        last_edge = $realtime;
        #1 clk_ok = 1'b1;
    end
    always #1 if ($realtime - last_edge > MISSING_EDGE) clk_ok = 1'b0;

    // Differential amplitude over each period
    real window_high = -1.0e9;
    real window_low  = 1.0e9;
    real amplitude_mvpp = 0.0;
    real final_mvpp = 0.0;
    bit  valid_whole_window = 1'b0;
    bit  window_valid = 1'b1;
    int  near_final_misses = 0;

    always #(SAMPLE) begin
        real difference;
        difference = outp - outn;
        if (difference > window_high) window_high = difference;
        if (difference < window_low)  window_low  = difference;
        if (tone_valid !== 1'b1) window_valid = 1'b0;
    end

    always #(PERIOD) begin
        amplitude_mvpp = 1000.0 * (window_high - window_low);
        valid_whole_window = window_valid;
        window_high  = -1.0e9;
        window_low   = 1.0e9;
        window_valid = 1'b1;
        if (valid_whole_window && final_mvpp > 0.0
                && !near(amplitude_mvpp, final_mvpp, VALID_ERROR)) begin
            near_final_misses++;
            if (near_final_misses <= 5)
                $display("tone_valid high at %.1f mVpp, final %.1f mVpp, t = %.0f ns",
                         amplitude_mvpp, final_mvpp, $realtime);
        end
    end

    // Window comparator on the tone, no bias no lock
    assign lock_ok = bias_ok && final_mvpp > 0.0 && near(amplitude_mvpp, final_mvpp, VALID_ERROR);

    // ------------------------------------------------------------------------
    //  Edge records
    // ------------------------------------------------------------------------
    int edge_index;
    int pre_rise, pre_fall, hold_fall, valid_rise, tone_rise, tone_fall;
    real tone_rise_mvpp;
    realtime tone_fall_time;

    always @(posedge sq_in) edge_index++;
    always @(posedge pre)   if (pre_rise   < 0) pre_rise   = edge_index;
    always @(negedge pre)   if (pre_fall   < 0) pre_fall   = edge_index;
    always @(negedge hold)  if (hold_fall  < 0) hold_fall  = edge_index;
    always @(posedge valid) if (valid_rise < 0) valid_rise = edge_index;
    always @(posedge tone_valid) if (tone_rise < 0) begin
        tone_rise = edge_index;
        tone_rise_mvpp = amplitude_mvpp;
    end
    always @(negedge tone_valid) if (tone_fall < 0) begin
        tone_fall = edge_index;
        tone_fall_time = $realtime;
    end

    task automatic mark();
        edge_index = 0;
        pre_rise   = -1;
        pre_fall   = -1;
        hold_fall  = -1;
        valid_rise = -1;
        tone_rise  = -1;
        tone_fall  = -1;
        tone_rise_mvpp = 0.0;
        tone_fall_time = 0.0;
        near_final_misses = 0;
    endtask

    // ------------------------------------------------------------------------
    //  Checks
    // ------------------------------------------------------------------------
    function automatic bit near(input real value, input real target, input real error);
        return value >= target * (1.0 - error) && value <= target * (1.0 + error);
    endfunction

    task automatic check(input bit ok, input string what);
        if (ok) passed++;
        else begin
            failed++;
            $display("FAIL %s", what);
        end
    endtask

    function automatic bit reset_state();
        return pre === 1'b0 && hold === 1'b1 && valid === 1'b0 && tone_valid === 1'b0;
    endfunction

    task automatic check_sequence(input string scenario, input int offset);
        $display("%s: pre %0d to %0d, hold falls %0d, valid %0d, tone_valid %0d at %.1f mVpp",
                 scenario, pre_rise, pre_fall, hold_fall, valid_rise, tone_rise, tone_rise_mvpp);
        check(pre_rise == PRE_RISE + offset && pre_fall == PRE_FALL + offset,
              {scenario, ", pre window"});
        check(hold_fall == HOLD_FALL + offset, {scenario, ", hold release"});
        check(valid_rise >= VALID_FIRST + offset && valid_rise <= VALID_LAST + offset,
              {scenario, ", sequencer valid"});
        check(tone_rise >= VALID_FIRST + offset && tone_rise <= VALID_LAST + offset,
              {scenario, ", tone_valid"});
        check(near(tone_rise_mvpp, final_mvpp, VALID_ERROR),
              {scenario, ", amplitude at tone_valid"});
    endtask

    task automatic check_near_final(input string scenario);
        check(near_final_misses == 0, {scenario, ", tone_valid only near the final amplitude"});
    endtask

    task automatic enable_between_edges();
        @(negedge sq_in);
        #20 en = 1'b1;
        mark();
    endtask

    task automatic disable_and_rest();
        @(negedge sq_in);
        #20 en = 1'b0;
        #10;
        check(reset_state(), "reset state after en falls");
        #(20 * PERIOD);
    endtask

    task automatic stop_clock(input logic level);
        if (level) @(posedge sq_in);
        else       @(negedge sq_in);
        clock_on = 1'b0;
    endtask

    // ------------------------------------------------------------------------
    //  Scenarios
    // ------------------------------------------------------------------------
    initial begin
        // Clock running, en low
        #5 clock_on = 1'b1;
        #(10 * PERIOD);
        check(reset_state(), "reset state with en low");

        // Normal wake-up, final amplitude from the last period
        // The window comparator has no reference yet, so the sequencer's
        // own valid is judged from the second wake-up on.
        enable_between_edges();
        #(150 * PERIOD);
        final_mvpp = amplitude_mvpp;
        $display("wake-up: pre %0d to %0d, hold falls %0d, tone_valid %0d at %.1f mVpp, final %.1f mVpp",
                 pre_rise, pre_fall, hold_fall, tone_rise, tone_rise_mvpp, final_mvpp);
        check(near(final_mvpp, NOMINAL_MVPP, NOMINAL_SPAN), "final amplitude within 15 % of 200 mVpp");
        check(pre_rise == PRE_RISE && pre_fall == PRE_FALL, "wake-up, pre window");
        check(hold_fall == HOLD_FALL, "wake-up, hold release");
        check(tone_rise >= VALID_FIRST && tone_rise <= VALID_LAST, "wake-up, tone_valid");
        check(near(tone_rise_mvpp, final_mvpp, VALID_ERROR), "wake-up, amplitude at tone_valid");
        check(tone_valid === 1'b1, "tone_valid high after the count");
        disable_and_rest();

        // Second wake-up, judged throughout against the final amplitude
        enable_between_edges();
        #(100 * PERIOD);
        check_sequence("second wake-up", 0);
        check_near_final("second wake-up");
        disable_and_rest();

        // en pulse between two edges
        enable_between_edges();
        #30 en = 1'b0;
        #(60 * PERIOD);
        check(pre_rise < 0 && tone_rise < 0 && reset_state(), "en pulse between two edges");

        // en pulse across one edge
        @(posedge sq_in);
        #(PERIOD - 20) en = 1'b1;
        mark();
        #40 en = 1'b0;
        #(60 * PERIOD);
        check(edge_index > 50 && pre_rise < 0 && tone_rise < 0 && reset_state(),
              "en pulse across one edge");

        // en pulse shorter than the count
        enable_between_edges();
        #(30 * PERIOD);
        check(pre_rise == PRE_RISE && hold_fall == HOLD_FALL && tone_rise < 0,
              "en pulse of 30 cycles, sequence so far");
        disable_and_rest();
        check(tone_rise < 0, "no tone_valid from a 30-cycle en pulse");
        enable_between_edges();
        #(100 * PERIOD);
        check_sequence("wake-up after a short en pulse", 0);
        check_near_final("wake-up after a short en pulse");
        disable_and_rest();

        // Clock stopped low before tone_valid, then back
        enable_between_edges();
        #(30 * PERIOD);
        stop_clock(1'b0);
        #(STOP_TIME);
        check(tone_rise < 0, "no tone_valid with the clock stopped before the count");
        check(clk_ok === 1'b0 && reset_state(), "reset with the clock stopped before tone_valid");
        clock_on = 1'b1;
        mark();
        #(100 * PERIOD);
        check_sequence("clock back before tone_valid", 1);
        check_near_final("clock back before tone_valid");
        disable_and_rest();

        // Clock stopped high after tone_valid, then back
        // Nothing clears tone_valid until clk_ok falls, so the tone is not
        // judged against it over the missing-edge time, only the fall is.
        // The clock returns with a falling edge, which restores clk_ok one
        // rising edge sooner than in the case above.
        enable_between_edges();
        #(100 * PERIOD);
        check(tone_valid === 1'b1, "tone_valid before the clock stops");
        stop_clock(1'b1);
        mark();
        #(STOP_TIME);
        check(tone_fall >= 0 && tone_fall_time - last_edge <= MISSING_EDGE + PERIOD,
              "tone_valid falls within four periods of the last edge");
        check(reset_state(), "reset with the clock stopped after tone_valid");
        clock_on = 1'b1;
        mark();
        #(100 * PERIOD);
        check_sequence("clock back after tone_valid", 0);
        check_near_final("clock back after tone_valid");
        disable_and_rest();

        // Bias missing, then back with en high
        bias_ok = 1'b0;
        enable_between_edges();
        #(100 * PERIOD);
        $display("bias missing: pre %0d to %0d, hold falls %0d, tone_valid %0d",
                 pre_rise, pre_fall, hold_fall, tone_rise);
        check(pre_rise == PRE_RISE && hold_fall == HOLD_FALL, "bias missing, pre and hold");
        check(tone_rise < 0 && valid_rise < 0, "bias missing, no tone_valid");
        mark();
        bias_ok = 1'b1;
        #(100 * PERIOD);
        check_near_final("bias returned");
        disable_and_rest();

        $display("logic: %0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
