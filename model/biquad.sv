`timescale 1ns/1ps

module biquad #(
    parameter real TAIL1 = 132.0e-9,   // tail current of each bump pair at code 3, A
    parameter real TAIL2 = 198.0e-9,
    parameter real TAIL3 = 198.0e-9,
    parameter real SLOPE1 = 1.7,       // k at the outer inputs, 1 / V
    parameter real SLOPE2 = 1.7,
    parameter real SLOPE3 = 1.7,
    parameter real BUMP1 = 2.0,
    parameter real BUMP2 = 2.0,
    parameter real BUMP3 = 2.0,
    parameter real EVEN_SQUARE1 = 0.0,  // even part of each current over its tail, x^2 and x^4 terms
    parameter real EVEN_SQUARE2 = 0.0,
    parameter real EVEN_SQUARE3 = 0.0,
    parameter real EVEN_FOURTH1 = 0.0,
    parameter real EVEN_FOURTH2 = 0.0,
    parameter real EVEN_FOURTH3 = 0.0,
    parameter real CURVE_SPAN = 0.7,   // swing up to which the curves were fitted, V
    parameter real OUT_CLAMP_DEPTH = 1.0e3,  // drop below the level at which 1 nA flows into the node, V
    parameter real OUT_CLAMP_SLOPE = 0.04,   // e-fold of that current, V
    parameter real LP_CLAMP_DEPTH = 1.0e3,
    parameter real LP_CLAMP_SLOPE = 0.04,
    parameter real EXPONENT1 = 1.0,    // Gm against tail current, Gm ~ I^EXPONENT
    parameter real EXPONENT2 = 1.0,
    parameter real EXPONENT3 = 1.0,
    parameter real SHARE0 = 0.25,      // tail current at each code over code 3's
    parameter real SHARE1 = 0.5,
    parameter real SHARE2 = 0.75,
    parameter real SHARE3 = 1.0,
    parameter real SHARE4 = 1.25,
    parameter real SHARE5 = 1.5,
    parameter real SHARE6 = 1.75,
    parameter real SHARE7 = 2.0,
    parameter real LAG1 = 0.0,         // excess phase of each transconductance as a delay, s
    parameter real LAG2 = 0.0,
    parameter real LAG3 = 0.0,
    parameter real OUT_WEIGHT = 1.0,   // OTA1's gain from out over its gain from pre
    parameter real OUT_LEAK = 0.0,     // further conductance on out, S
    parameter real LP_LEAK = 0.0,      // conductance on lp, S
    parameter real C1 = 21.0e-12,      // out to ground, load included
    parameter real C2 = 21.0e-12,      // lp to ground
    parameter real STEP_NS = 1000.0
) (
    input  logic       step,
    input  logic [2:0] code,
    input  real        pre,
    input  real        vcm,
    input  real        out_noise,      // current into out, A
    input  real        lp_noise,       // current into lp, A
    output real        out,
    output real        lp
);

    real dt;
    real out_level;
    real lp_level;
    real tail1;
    real tail2;
    real tail3;
    real slope1;
    real slope2;
    real slope3;
    real pre_rate;
    real out_rate;
    real lp_rate;
    real pre_last;
    real out_rest;
    real lp_rest;
    logic [2:0] scaled_code = 3'bxxx;

    // current into a node that swings low, 1 nA exp((-v - depth) / slope),
    // carried on along its tangent beyond the fitted span to keep the step
    // stable. Its value and tangent at the level are taken off, because the
    // node's ac leak holds them already. The exponential is left out below
    // 1 nA exp(-10), far below that leak, to spare it on most steps
    function automatic real clamp(input real level, input real depth, input real slope, input real rest);
        real x;
        real limit;
        x = (-level - depth) / slope;
        limit = (CURVE_SPAN - depth) / slope;
        if (x < -10.0)
            return -rest * (1.0 - level / slope);
        if (x > limit)
            return 1.0e-9 * $exp(limit) * (1.0 + x - limit) - rest * (1.0 - level / slope);
        return 1.0e-9 * $exp(x) - rest * (1.0 - level / slope);
    endfunction

    // C1 d(out)/dt = I1(pre - out) - I3(lp - vcm), C2 d(lp)/dt = I2(out - vcm), levels about vcm
    // each delay enters as its first-order term, the input less LAG times its
    // rate over the last step, which holds while LAG is far below 1 / f0
    function automatic real out_slope(input real drive, input real out_now, input real lp_now);
        return (bump_ota::current(tail1, slope1, BUMP1, EVEN_SQUARE1, EVEN_FOURTH1, CURVE_SPAN,
                                  drive - LAG1 * pre_rate - OUT_WEIGHT * out_now)
              - bump_ota::current(tail3, slope3, BUMP3, EVEN_SQUARE3, EVEN_FOURTH3, CURVE_SPAN,
                                  lp_now - LAG3 * lp_rate)
              - OUT_LEAK * out_now + clamp(out_now, OUT_CLAMP_DEPTH, OUT_CLAMP_SLOPE, out_rest) + out_noise) / C1;
    endfunction

    function automatic real lp_slope(input real out_now, input real lp_now);
        return (bump_ota::current(tail2, slope2, BUMP2, EVEN_SQUARE2, EVEN_FOURTH2, CURVE_SPAN,
                                  out_now - LAG2 * out_rate)
              - LP_LEAK * lp_now + clamp(lp_now, LP_CLAMP_DEPTH, LP_CLAMP_SLOPE, lp_rest) + lp_noise) / C2;
    endfunction

    initial begin
        dt = STEP_NS * 1.0e-9;
        out_level = 0.0;
        lp_level = 0.0;
        pre_rate = 0.0;
        out_rate = 0.0;
        lp_rate = 0.0;
        pre_last = 0.0;
        out_rest = (OUT_CLAMP_DEPTH / OUT_CLAMP_SLOPE > 10.0) ? 0.0 : 1.0e-9 * $exp(-OUT_CLAMP_DEPTH / OUT_CLAMP_SLOPE);
        lp_rest = (LP_CLAMP_DEPTH / LP_CLAMP_SLOPE > 10.0) ? 0.0 : 1.0e-9 * $exp(-LP_CLAMP_DEPTH / LP_CLAMP_SLOPE);
        out = vcm;
        lp = vcm;
    end

    // code scaling: every tail by its code's share of the code-3 current, and
    // the slope by what the pairs lose of weak inversion as their current rises
    task automatic apply_code();
        real scale;
        case (code)
            3'd0: scale = SHARE0;
            3'd1: scale = SHARE1;
            3'd2: scale = SHARE2;
            3'd3: scale = SHARE3;
            3'd4: scale = SHARE4;
            3'd5: scale = SHARE5;
            3'd6: scale = SHARE6;
            3'd7: scale = SHARE7;
            default: scale = 0.0;
        endcase
        tail1 = TAIL1 * scale;
        tail2 = TAIL2 * scale;
        tail3 = TAIL3 * scale;
        slope1 = SLOPE1 * scale ** (EXPONENT1 - 1.0);
        slope2 = SLOPE2 * scale ** (EXPONENT2 - 1.0);
        slope3 = SLOPE3 * scale ** (EXPONENT3 - 1.0);
        scaled_code = code;
    endtask

    // Heun's method
    always @(posedge step) begin
        real drive;
        real out_first;
        real lp_first;
        real out_guess;
        real lp_guess;
        if (code !== scaled_code)
            apply_code();
        drive = pre - vcm;
        pre_rate = (drive - pre_last) / dt;
        pre_last = drive;
        out_first = out_slope(drive, out_level, lp_level);
        lp_first = lp_slope(out_level, lp_level);
        out_guess = out_level + dt * out_first;
        lp_guess = lp_level + dt * lp_first;
        out_rate = 0.5 * (out_first + out_slope(drive, out_guess, lp_guess));
        lp_rate = 0.5 * (lp_first + lp_slope(out_guess, lp_guess));
        out_level = out_level + dt * out_rate;
        lp_level = lp_level + dt * lp_rate;
        out <= vcm + out_level;
        lp <= vcm + lp_level;
    end

endmodule
