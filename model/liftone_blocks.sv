// ============================================================================
//  liftone_blocks.sv      real-number blocks of the liftone model
// ============================================================================

`timescale 1ns / 1ps

// ----------------------------------------------------------------------------
//  Stage 1, slewing integrator
// ----------------------------------------------------------------------------
// The pair steers its whole tail within EDGE, so C1 sees +-I1. It loses
// charge through G1 and through stage 2's coupling network, RL in series
// with CL.
module liftone_slew #(
    parameter real DT     = 0.1e-9,
    parameter real I1     = 30e-6,
    parameter real C1     = 6.7e-12,
    parameter real G1     = 5e-6,
    parameter real EDGE   = 3e-9,
    parameter real RL     = 42e3,
    parameter real CL     = 0.8e-12,
    parameter real PERIOD = 100e-9
) (
    input  logic tick,
    input  logic drive,
    input  logic on,
    output real  vout
);
    real steer;
    real target;
    real vload;
    real iload;
    real current;

    // Off, the output rests at the bottom of its steady triangle, so the
    // ramp starts centred and no step reaches stage 2.
    initial begin
        vout  = 0.0;
        vload = 0.0;
        steer = -1.0;
    end

    always @(posedge tick) begin
        target = drive ? 1.0 : -1.0;
        if (!on) begin
            vout  = -I1*PERIOD/(4.0*C1);
            vload = vout;
            steer = target;
        end
        if (EDGE <= DT)          steer = target;
        else if (steer < target) steer = (steer + 2.0*DT/EDGE > target) ? target : steer + 2.0*DT/EDGE;
        else if (steer > target) steer = (steer - 2.0*DT/EDGE < target) ? target : steer - 2.0*DT/EDGE;
        current = on ? I1*steer : 0.0;
        iload   = (vout - vload)/RL;
        vload   = vload + DT*iload/CL;
        vout    = vout + DT*(current - G1*vout - iload)/C1;
    end
endmodule

// ----------------------------------------------------------------------------
//  Linear stage, coupling high-pass into a lossy Gm-C integrator
// ----------------------------------------------------------------------------
// vgate = vin - vbase, where vbase follows vin through R_C C_C. Precharge
// shorts R_C, so vbase is vin and the gate sees nothing.
module liftone_stage #(
    parameter real DT    = 0.1e-9,
    parameter real WC    = 2.0e7,       // coupling corner (rad/s)
    parameter real GM    = 125e-6,      // pair gm at the preset tail (S)
    parameter real C     = 1.5e-12,     // differential-equivalent C (F)
    parameter real G     = 50e-6,       // loss conductance (S)
    parameter real K3    = 5.0,         // cubic coefficient of the pair (1/V^2)
    parameter real GM_EXP = 0.5         // gm against tail current
) (
    input  logic tick,
    input  logic pre,
    input  logic on,
    input  real  vin,
    input  real  scale,
    output real  vout,
    output real  vgate
);
    real vbase;
    real current;
    real gm_now;

    initial begin
        vbase = 0.0;
        vout  = 0.0;
        vgate = 0.0;
    end

    always @(posedge tick) begin
        if (pre) vbase = vin;
        vgate   = vin - vbase;
        vbase   = vbase + DT*WC*vgate;
        gm_now  = on ? GM*(scale ** GM_EXP) : 0.0;
        current = gm_now*(vgate - K3*vgate*vgate*vgate);
        vout    = vout + DT*(current - G*vout)/C;
    end
endmodule

// ----------------------------------------------------------------------------
//  RMS detector against the ladder reference
// ----------------------------------------------------------------------------
// error = LAW * mean(v^2), filtered by the vsig pole, less REF, within
// +-FULL_SCALE.
module liftone_detector #(
    parameter real DT         = 0.1e-9,
    parameter real LAW        = 1.0,      // V per V^2 of mean square
    parameter real REF        = 5e-3,
    parameter real FULL_SCALE = 5e-3,
    parameter real TAU        = 80e-9
) (
    input  logic tick,
    input  real  vin,
    output real  error
);
    real mean_square;
    real raw;

    initial begin
        mean_square = 0.0;
        error       = -REF;
    end

    always @(posedge tick) begin
        mean_square = mean_square + DT*(vin*vin - mean_square)/TAU;
        raw         = LAW*mean_square - REF;
        error       = raw > FULL_SCALE ? FULL_SCALE : (raw < -FULL_SCALE ? -FULL_SCALE : raw);
    end
endmodule

// ----------------------------------------------------------------------------
//  Loop integrator, preset, trim and clamp
// ----------------------------------------------------------------------------
module liftone_loop #(
    parameter real DT        = 0.1e-9,
    parameter real K_INT     = 2e4,      // control slew per volt of error (1/s)
    parameter real PRESET    = 0.9,      // control voltage at the preset (V)
    parameter real GAIN      = 2.0,      // tail scale per volt of control
    parameter real TRIM_LOW  = 0.7,
    parameter real TRIM_HIGH = 1.4,
    parameter real RAIL      = 1.8
) (
    input  logic tick,
    input  logic hold,
    input  real  error,
    output real  control,
    output real  scale
);
    real raw;

    initial begin
        control = PRESET;
        scale   = 1.0;
    end

    always @(posedge tick) begin
        if (hold) control = PRESET;
        else      control = control - DT*K_INT*error;
        if (control < 0.0)  control = 0.0;
        if (control > RAIL) control = RAIL;
        raw   = 1.0 + GAIN*(control - PRESET);
        scale = raw < TRIM_LOW ? TRIM_LOW : (raw > TRIM_HIGH ? TRIM_HIGH : raw);
    end
endmodule

// ----------------------------------------------------------------------------
//  Missing-edge detector
// ----------------------------------------------------------------------------
// Retriggered by either edge of sq_in, low after TIMEOUT_LOW with the clock
// stopped low or TIMEOUT_HIGH stopped high, and while en is low.
module liftone_clk_watch #(
    parameter real TIMEOUT_LOW  = 300e-9,
    parameter real TIMEOUT_HIGH = 300e-9
) (
    input  logic sq_in,
    input  logic en,
    output logic clk_ok
);
    realtime last_edge;
    real     timeout;

    initial begin
        last_edge = 0;
        clk_ok    = 1'b0;
    end

    always @(sq_in or en) begin
        if (en) begin
            last_edge = $realtime;
            clk_ok    = 1'b1;
        end else begin
            clk_ok    = 1'b0;
        end
    end

    always #1 begin
        timeout = sq_in ? TIMEOUT_HIGH : TIMEOUT_LOW;
        if (en && ($realtime - last_edge)*1e-9 > timeout) clk_ok = 1'b0;
    end
endmodule

// ----------------------------------------------------------------------------
//  Lock window
// ----------------------------------------------------------------------------
// error is vsig less vref. The window is open between LOW and HIGH.
module liftone_lock_window #(
    parameter real LOW  = -3e-3,
    parameter real HIGH = 3e-3
) (
    input  real  error,
    input  logic bias_ok,
    output logic lock_ok
);
    assign lock_ok = bias_ok && error > LOW && error < HIGH;
endmodule
