`timescale 1ns/1ps

module noise_source #(
    parameter real    WHITE = 0.0,           // one-sided density, unit^2 / Hz
    parameter real    FLICKER = 0.0,         // density of the 1/f part at 1 Hz, unit^2 / Hz
    parameter real    FLICKER_LOW_HZ = 1.0,
    parameter integer SECTIONS = 10,
    parameter real    STEP_NS = 1000.0,
    parameter integer SEED = 1
) (
    input  logic step,
    output real  value
);

    // 1/f from white noise through a cascade of shelves (1 + s / z) / (1 + s / p),
    // poles half a decade apart and each zero half way to the next pole, so
    // |H|^2 falls 10 dB a decade from FLICKER_LOW_HZ for SECTIONS / 2 decades
    localparam real TWO_PI = 6.283185307179586;
    localparam real SPACING = 3.1622776601683795;
    localparam real HALF_SPACING = 1.7782794100389228;

    real    dt;
    real    decay [0:SECTIONS-1];
    real    lag [0:SECTIONS-1];
    real    floor_ratio;
    real    white_scale;
    real    flicker_scale;
    integer state;
    integer i;

    // |H(j 2 pi f)|^2 of the cascade
    function automatic real shelf_power(input real frequency);
        real power;
        real pole;
        power = 1.0;
        for (int k = 0; k < SECTIONS; k = k + 1) begin
            pole = FLICKER_LOW_HZ * (SPACING ** k);
            power = power * (1.0 + (frequency / (pole * HALF_SPACING)) ** 2) / (1.0 + (frequency / pole) ** 2);
        end
        return power;
    endfunction

    // two normal deviates by Box-Muller from the seeded generator
    task automatic normal_pair(output real first, output real second);
        real radius;
        real angle;
        radius = $sqrt(-2.0 * $ln((($random(state) & 32'h7fffffff) + 1.0) / 2147483649.0));
        angle = TWO_PI * ($random(state) & 32'h7fffffff) / 2147483648.0;
        first = radius * $cos(angle);
        second = radius * $sin(angle);
    endtask

    // white samples of variance S / (2 dt) give S one-sided up to 1 / (2 dt);
    // the flicker driver is scaled so the cascade gives FLICKER / f at the
    // geometric centre of its band
    initial begin
        real centre;
        state = SEED;
        dt = STEP_NS * 1.0e-9;
        floor_ratio = 1.0 / HALF_SPACING;
        for (i = 0; i < SECTIONS; i = i + 1) begin
            decay[i] = $exp(-TWO_PI * FLICKER_LOW_HZ * (SPACING ** i) * dt);
            lag[i] = 0.0;
        end
        centre = FLICKER_LOW_HZ * (SPACING ** ((SECTIONS - 1) / 2.0));
        white_scale = $sqrt(WHITE / (2.0 * dt));
        flicker_scale = $sqrt(FLICKER / centre / shelf_power(centre) / (2.0 * dt));
        value = 0.0;
    end

    always @(posedge step) begin
        real white;
        real driver;
        real signal;
        normal_pair(white, driver);
        signal = flicker_scale * driver;
        for (i = 0; i < SECTIONS; i = i + 1) begin
            lag[i] = decay[i] * lag[i] + (1.0 - decay[i]) * signal;
            signal = lag[i] + floor_ratio * (signal - lag[i]);
        end
        value <= white_scale * white + signal;
    end

endmodule
