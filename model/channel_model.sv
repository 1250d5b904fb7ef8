`timescale 1ns/1ps

// The defaults are the tt figures of the model bench, to six digits (bench
// model at tt in the clean-clone CI run of commit f854baa). The bench
// overrides every one of them at its own corner.
module channel_model #(
    parameter real    STEP_NS = 1000.0,
    parameter real    VDD = 1.8,

    // drawn units
    parameter real    CIN = 100.0,
    parameter real    CF = 10.0,
    parameter real    CINJ = 1.0,

    // preamplifier
    parameter real    PRE_GAIN = 9.99404,
    parameter real    PRE_HIGH_PASS_HZ = 0.228103,
    parameter real    PRE_LOW_PASS_HZ = 138104.0,
    parameter real    PRE_LOW = 0.0202146,
    parameter real    PRE_HIGH = 1.80003,
    parameter real    PRE_KNEE = 0.12573,
    parameter real    PRE_SOFTNESS = 0.062223,
    parameter real    VCM = 0.774716,

    // biquad
    parameter real    TAIL1 = 1.58442e-07,
    parameter real    TAIL2 = 2.4878e-07,
    parameter real    TAIL3 = 2.14136e-07,
    parameter real    SLOPE1 = 1.82293,
    parameter real    SLOPE2 = 1.67614,
    parameter real    SLOPE3 = 1.90671,
    parameter real    BUMP1 = 2.34059,
    parameter real    BUMP2 = 2.45062,
    parameter real    BUMP3 = 2.4872,
    parameter real    EVEN_SQUARE1 = 0.00312248,
    parameter real    EVEN_SQUARE2 = 0.00360387,
    parameter real    EVEN_SQUARE3 = -0.0029556,
    parameter real    EVEN_FOURTH1 = 0.000825292,
    parameter real    EVEN_FOURTH2 = 0.00108351,
    parameter real    EVEN_FOURTH3 = -0.000770204,
    parameter real    CURVE_SPAN = 0.665,
    parameter real    OUT_CLAMP_DEPTH = 0.508439,
    parameter real    OUT_CLAMP_SLOPE = 0.0374709,
    parameter real    LP_CLAMP_DEPTH = 0.519645,
    parameter real    LP_CLAMP_SLOPE = 0.0383881,
    parameter real    EXPONENT1 = 0.858542,
    parameter real    EXPONENT2 = 0.836696,
    parameter real    EXPONENT3 = 0.836742,
    parameter real    SHARE0 = 0.1875,    // tail current at each code over code 3's, from the bias cell
    parameter real    SHARE1 = 0.4375,
    parameter real    SHARE2 = 0.75,
    parameter real    SHARE3 = 1.0,
    parameter real    SHARE4 = 1.375,
    parameter real    SHARE5 = 1.625,
    parameter real    SHARE6 = 1.9375,
    parameter real    SHARE7 = 2.1875,
    parameter real    LAG1 = 5.27975e-07,
    parameter real    LAG2 = 4.72657e-07,
    parameter real    LAG3 = 6.72702e-07,
    parameter real    OUT_WEIGHT = 0.98389,
    parameter real    OUT_LEAK = 0.0,
    parameter real    LP_LEAK = 8.40907e-10,
    parameter real    C1 = 2.18313e-11,
    parameter real    C2 = 2.17991e-11,

    // noise: white density, and the 1/f part as its density at 1 Hz
    parameter integer NOISE_ON = 1,
    parameter integer NOISE_SEED = 1,
    parameter real    PRE_NOISE_WHITE = 1.45509e-14,    // V^2 / Hz at the pin
    parameter real    PRE_NOISE_FLICKER = 2.65821e-11,
    parameter real    OUT_NOISE_WHITE = 1.219e-25,      // A^2 / Hz into out
    parameter real    OUT_NOISE_FLICKER = 4.11436e-23,
    parameter real    LP_NOISE_WHITE = 6.96019e-26,     // A^2 / Hz into lp
    parameter real    LP_NOISE_FLICKER = 2.79097e-23,

    // test mux and source follower
    parameter real    FOLLOWER_GAIN = 0.813032,
    parameter real    FOLLOWER_SHIFT = 0.502104,
    parameter real    FOLLOWER_LEVEL = 0.774885
) (
    input  real        vin,      // pin about its rest level, V
    input  tri         inj,      // 1 = vdd, 0 = vss, z = rest at vdd / 2
    input  logic       test_en,
    input  logic [3:0] sel,      // one-hot tap: pre, out, lp, vcm
    input  logic [2:0] code,
    output real        vout,     // out, absolute
    output real        atest     // tap through the follower while test_en, else 0.0
);

    // nominal f0 at code 3: the peak of the biquad's small-signal response,
    // G1 (s C2 + gl) / ((s C1 + w G1 + go) (s C2 + gl) + G2 G3 (1 - s (lag2 + lag3))),
    // by golden section
    function automatic real response_power(input real frequency);
        real omega;
        real g1;
        real g2;
        real g3;
        real real_part;
        real imaginary_part;
        omega = 6.283185307179586 * frequency;
        g1 = bump_ota::gm(TAIL1, SLOPE1, BUMP1);
        g2 = bump_ota::gm(TAIL2, SLOPE2, BUMP2);
        g3 = bump_ota::gm(TAIL3, SLOPE3, BUMP3);
        real_part = (OUT_WEIGHT * g1 + OUT_LEAK) * LP_LEAK - omega * omega * C1 * C2 + g2 * g3;
        imaginary_part = omega * (C1 * LP_LEAK + C2 * (OUT_WEIGHT * g1 + OUT_LEAK) - (LAG2 + LAG3) * g2 * g3);
        return g1 * g1 * (LP_LEAK * LP_LEAK + omega * omega * C2 * C2)
             / (real_part * real_part + imaginary_part * imaginary_part);
    endfunction

    function automatic real f0_hz();
        real guess;
        real low;
        real high;
        real left;
        real right;
        guess = $sqrt(bump_ota::gm(TAIL2, SLOPE2, BUMP2) * bump_ota::gm(TAIL3, SLOPE3, BUMP3) / (C1 * C2))
              / 6.283185307179586;
        low = 0.5 * guess;
        high = 2.0 * guess;
        repeat (60) begin
            left = high - 0.6180339887498949 * (high - low);
            right = low + 0.6180339887498949 * (high - low);
            if (response_power(left) > response_power(right))
                high = right;
            else
                low = left;
        end
        return 0.5 * (low + high);
    endfunction

    logic step = 1'b0;
    real  injection;
    real  drive;
    real  pre;
    real  out;
    real  lp;
    real  pre_noise;
    real  out_noise;
    real  lp_noise;

    always #(STEP_NS / 2.0) step = ~step;

    // injection driver level, rest at mid-supply
    always @* begin
        if (inj === 1'b1)
            injection = VDD / 2.0;
        else if (inj === 1'b0)
            injection = -VDD / 2.0;
        else
            injection = 0.0;
        drive = vin + (CINJ / CIN) * injection + pre_noise;
    end

    // noise sources, left out entirely when off because they set the run time
    generate
        if (NOISE_ON != 0) begin : noise
            noise_source #(.WHITE(PRE_NOISE_WHITE), .FLICKER(PRE_NOISE_FLICKER), .STEP_NS(STEP_NS), .SEED(NOISE_SEED))
                pre_source (.step(step), .value(pre_noise));
            noise_source #(.WHITE(OUT_NOISE_WHITE), .FLICKER(OUT_NOISE_FLICKER), .STEP_NS(STEP_NS), .SEED(NOISE_SEED + 1))
                out_source (.step(step), .value(out_noise));
            noise_source #(.WHITE(LP_NOISE_WHITE), .FLICKER(LP_NOISE_FLICKER), .STEP_NS(STEP_NS), .SEED(NOISE_SEED + 2))
                lp_source (.step(step), .value(lp_noise));
        end else begin : quiet
            initial begin
                pre_noise = 0.0;
                out_noise = 0.0;
                lp_noise = 0.0;
            end
        end
    endgenerate

    preamp #(.GAIN(PRE_GAIN), .HIGH_PASS_HZ(PRE_HIGH_PASS_HZ), .LOW_PASS_HZ(PRE_LOW_PASS_HZ),
             .LOW(PRE_LOW), .HIGH(PRE_HIGH), .KNEE(PRE_KNEE), .SOFTNESS(PRE_SOFTNESS), .STEP_NS(STEP_NS))
        amplifier (.step(step), .drive(drive), .vcm(VCM), .pre(pre));

    biquad #(.TAIL1(TAIL1), .TAIL2(TAIL2), .TAIL3(TAIL3),
             .SLOPE1(SLOPE1), .SLOPE2(SLOPE2), .SLOPE3(SLOPE3),
             .BUMP1(BUMP1), .BUMP2(BUMP2), .BUMP3(BUMP3),
             .EVEN_SQUARE1(EVEN_SQUARE1), .EVEN_SQUARE2(EVEN_SQUARE2), .EVEN_SQUARE3(EVEN_SQUARE3),
             .EVEN_FOURTH1(EVEN_FOURTH1), .EVEN_FOURTH2(EVEN_FOURTH2), .EVEN_FOURTH3(EVEN_FOURTH3),
             .CURVE_SPAN(CURVE_SPAN), .OUT_CLAMP_DEPTH(OUT_CLAMP_DEPTH), .OUT_CLAMP_SLOPE(OUT_CLAMP_SLOPE),
             .LP_CLAMP_DEPTH(LP_CLAMP_DEPTH), .LP_CLAMP_SLOPE(LP_CLAMP_SLOPE),
             .EXPONENT1(EXPONENT1), .EXPONENT2(EXPONENT2), .EXPONENT3(EXPONENT3),
             .SHARE0(SHARE0), .SHARE1(SHARE1), .SHARE2(SHARE2), .SHARE3(SHARE3),
             .SHARE4(SHARE4), .SHARE5(SHARE5), .SHARE6(SHARE6), .SHARE7(SHARE7),
             .LAG1(LAG1), .LAG2(LAG2), .LAG3(LAG3),
             .OUT_WEIGHT(OUT_WEIGHT), .OUT_LEAK(OUT_LEAK), .LP_LEAK(LP_LEAK),
             .C1(C1), .C2(C2), .STEP_NS(STEP_NS))
        filter (.step(step), .code(code), .pre(pre), .vcm(VCM),
                .out_noise(out_noise), .lp_noise(lp_noise),
                .out(out), .lp(lp));

    test_path #(.FOLLOWER_GAIN(FOLLOWER_GAIN), .FOLLOWER_SHIFT(FOLLOWER_SHIFT), .FIT_LEVEL(FOLLOWER_LEVEL))
        tap (.test_en(test_en), .sel(sel), .pre(pre), .out(out), .lp(lp), .vcm(VCM), .atest(atest));

    assign vout = out;

endmodule
