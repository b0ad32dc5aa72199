// ============================================================================
//  liftone_model_tb.sv      model run from power-down with a coherent dump
// ============================================================================

`timescale 1ns / 1ps

module liftone_model_tb;

    logic sq_in;
    logic en;
    logic bias_ok;
    real  outp;
    real  outn;
    logic tone_valid;

    real    stop_ns;
    real    dump_from_ns;
    real    step_ns;
    string  dump_name;
    integer dump;
    real    valid_ns;

    liftone_model dut (.sq_in(sq_in), .en(en), .bias_ok(bias_ok),
                       .outp(outp), .outn(outn), .tone_valid(tone_valid));

    // Input as in the transistor benches, high from 5 to 55 ns of each period
    initial begin
        sq_in = 1'b0;
        #5;
        forever begin
            sq_in = 1'b1;
            #50;
            sq_in = 1'b0;
            #50;
        end
    end

    initial begin
        if (!$value$plusargs("stop_ns=%f", stop_ns))           stop_ns = 3500.0;
        if (!$value$plusargs("dump_from_ns=%f", dump_from_ns)) dump_from_ns = stop_ns - 200.0;
        if (!$value$plusargs("step_ns=%f", step_ns))           step_ns = 0.2;
        if (!$value$plusargs("dump=%s", dump_name))            dump_name = "model_dump.txt";
        valid_ns = -1.0;
        bias_ok  = 1'b1;
        en       = 1'b0;
        #205 en  = 1'b1;
    end

    always @(posedge tone_valid) if (valid_ns < 0) valid_ns = $realtime;

    // Samples on a fixed grid over a whole number of periods
    initial begin
        #0;
        dump = $fopen(dump_name, "w");
        $fdisplay(dump, "# step_ns %0.6f from_ns %0.3f", step_ns, dump_from_ns);
        #(dump_from_ns);
        while ($realtime < stop_ns - 0.5*step_ns) begin
            $fdisplay(dump, "%0.9e", outp - outn);
            #(step_ns);
        end
        $fdisplay(dump, "# end");
        $fclose(dump);
        $display("model_valid_us = %0.4f", valid_ns < 0 ? -1.0 : (valid_ns - 205.0)/1000.0);
        $display("model_trim = %0.5f", dut.scale);
        $display("model_control_v = %0.5f", dut.control);
        $finish;
    end

endmodule
