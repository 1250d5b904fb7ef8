`timescale 1ns/1ps

module preamp #(
    parameter real GAIN = 10.0,           // closed-loop |pre / in| in the passband
    parameter real HIGH_PASS_HZ = 1.0,
    parameter real LOW_PASS_HZ = 100.0e3,
    parameter real LOW = 0.1,             // output swing limits, V
    parameter real HIGH = 1.7,
    parameter real KNEE = 0.0,            // soft floor of pre, V; SOFTNESS 0 leaves it hard
    parameter real SOFTNESS = 0.0,
    parameter real STEP_NS = 1000.0
) (
    input  logic step,
    input  real  drive,    // at the pin: vin + (Cinj / Cin) (v_inj - vdd / 2) + input noise
    input  real  vcm,
    output real  pre       // absolute
);

    real dt;
    real high_pass_decay;
    real low_pass_decay;
    real baseline;
    real band;
    real level;
    real rest_vcm;
    real rest_level;
    real rest_slope;
    real tail;
    real floored;

    initial begin
        dt = STEP_NS * 1.0e-9;
        high_pass_decay = $exp(-6.283185307179586 * HIGH_PASS_HZ * dt);
        low_pass_decay = $exp(-6.283185307179586 * LOW_PASS_HZ * dt);
        baseline = 0.0;
        band = 0.0;
        pre = vcm;
        rest_vcm = -1.0;
    end

    // each pole integrated exactly for a drive held over the step, so the
    // loop's pole far above 1 / (2 pi step) stays stable
    always @(posedge step) begin
        band = low_pass_decay * band + (1.0 - low_pass_decay) * drive;
        baseline = high_pass_decay * baseline + (1.0 - high_pass_decay) * band;
        level = vcm - GAIN * (band - baseline);

        // soft floor, KNEE + SOFTNESS ln(1 + exp((level - KNEE) / SOFTNESS)),
        // scaled to unit slope and no shift at rest because GAIN is the ac
        // bench's gain there. The logarithm is summed as its series while it
        // is small, which saves a system call on nearly every step
        if (SOFTNESS > 0.0) begin
            if (vcm != rest_vcm) begin
                rest_vcm = vcm;
                rest_slope = 1.0 / (1.0 + $exp(-(vcm - KNEE) / SOFTNESS));
                rest_level = vcm + SOFTNESS * $ln(1.0 + $exp((KNEE - vcm) / SOFTNESS));
            end
            if (level > KNEE) begin
                tail = $exp((KNEE - level) / SOFTNESS);
                floored = level + SOFTNESS * ((tail < 1.0e-3) ? tail * (1.0 - tail * (0.5 - tail / 3.0))
                                                              : $ln(1.0 + tail));
            end else
                floored = KNEE + SOFTNESS * $ln(1.0 + $exp((level - KNEE) / SOFTNESS));
            level = vcm + (floored - rest_level) / rest_slope;
        end else if (level < KNEE)
            level = KNEE;
        if (level > HIGH) level = HIGH;
        if (level < LOW) level = LOW;
        pre <= level;
    end

endmodule
