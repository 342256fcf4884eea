// pulda real-number model: the clock gate and the sequencer as in the macro, and the
// amplifier as a two-pole response with tanh compression whose gain is zero while the
// cells are clamped and settles after the clamp releases. `in` is the signal across the
// matched input, about its own DC level; `out` is the output node, returned to vcc.
`timescale 1ns / 1ps

`include "pulda_params.svh"

module pulda #(
    parameter real GAIN_DB = `PULDA_GAIN_DB,
    parameter real FN_GHZ = `PULDA_FN_GHZ,
    parameter real ZETA = `PULDA_ZETA,
    parameter real OUT_LIMIT_V = `PULDA_OUT_LIMIT_V,
    parameter real OUT_DROP_V = `PULDA_OUT_DROP_V,
    parameter real WAKE_SETTLE_NS = `PULDA_WAKE_SETTLE_NS,
    parameter real STEP_PS = 1.0
) (
    input  real  in,
    output real  out,
    input  real  vcc,
    input  logic en,
    input  logic clk,
    input  logic rst_n,
    output logic ready
);

    localparam real PI = 3.141592653589793;
    localparam real STEP_NS = STEP_PS * 1.0e-3;
    // first-order settling that reaches 1 dB below final at WAKE_SETTLE_NS
    localparam real WAKE_TAU_NS = WAKE_SETTLE_NS / $ln(1.0 / (1.0 - 10.0 ** (-1.0 / 20.0)));

    logic gate_open, gclk;
    logic bias_en, start, cascode, clamp, busy;
    logic cells_on;
    real gain, gain_final, release_ns;

    // latch-based clock gate, open while en or busy
    always_latch if (!clk) gate_open = en | busy;
    assign gclk = clk & gate_open;

    seq u_seq (
        .clk(gclk),
        .rst_n,
        .en,
        .bias_en,
        .start,
        .cascode,
        .clamp,
        .ready,
        .busy
    );

    // wake-up
    assign cells_on = bias_en & ~clamp;
    always @(posedge cells_on) release_ns = $realtime;

    // Two poles H(s) = wn^2 / (s^2 + 2 zeta wn s + wn^2) by the bilinear transform, which
    // stays stable at any step. At 1 ps the natural frequency reads about 2 % low; the
    // coarse steps of long logic runs warp it further and leave the gain untouched.
    real wn, k, a0, a1, a2, b0;
    real x0, x1, x2, y0, y1, y2;

    initial begin
        gain_final = 10.0 ** (GAIN_DB / 20.0);
        gain = 0.0;
        release_ns = 0.0;
        wn = 2.0 * PI * FN_GHZ;
        k = 2.0 / STEP_NS;
        a0 = k * k + 2.0 * ZETA * wn * k + wn * wn;
        a1 = 2.0 * (wn * wn - k * k);
        a2 = k * k - 2.0 * ZETA * wn * k + wn * wn;
        b0 = wn * wn;
        x1 = 0.0;
        x2 = 0.0;
        y1 = 0.0;
        y2 = 0.0;
        out = vcc;

        forever begin
            #(STEP_NS);

            if (cells_on === 1'b1)
                gain = gain_final * (1.0 - $exp(-($realtime - release_ns) / WAKE_TAU_NS));
            else
                gain = 0.0;

            x0 = in;
            y0 = (b0 * (x0 + 2.0 * x1 + x2) - a1 * y1 - a2 * y2) / a0;
            x2 = x1;
            x1 = x0;
            y2 = y1;
            y1 = y0;

            // inverting; the quiescent drop follows the cells' current, here their gain
            out = vcc - OUT_DROP_V * gain / gain_final - OUT_LIMIT_V * $tanh(gain * y0 / OUT_LIMIT_V);
        end
    end

endmodule
