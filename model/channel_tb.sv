`timescale 1ns/1ps

// the model bench writes the parameter list into channel_params.svh
`include "channel_params.svh"

module channel_tb;

    parameter real    STEP_NS = 2000.0;
    parameter integer NOISE_ON = 0;

    localparam real TWO_PI = 6.283185307179586;

    real        vin = 0.0;
    real        vout;
    real        atest;
    tri         inj;
    logic [2:0] code = 3'd3;
    logic [3:0] sel = 4'b0000;
    logic       test_en = 1'b0;

    assign inj = 1'bz;

    channel_model #(`CHANNEL_PARAMETERS .STEP_NS(STEP_NS), .NOISE_ON(NOISE_ON)) dut (
        .vin(vin), .inj(inj), .test_en(test_en), .sel(sel), .code(code), .vout(vout), .atest(atest)
    );

    // plan: one tone a line (frequency in Hz, peak amplitude in V, duration
    // in s, 1 to record); every step of a recorded tone is written as
    // segment, time, vin, vout
    integer plan;
    integer record;
    integer found;
    integer segment;
    integer steps;
    integer keep;
    real    frequency;
    real    amplitude;
    real    duration;
    real    phase;
    string  plan_name;
    string  record_name;

    initial begin
        if (!$value$plusargs("plan=%s", plan_name) || !$value$plusargs("record=%s", record_name)) begin
            $display("channel_tb: +plan= and +record= are required");
            $fatal(1);
        end
        plan = $fopen(plan_name, "r");
        record = $fopen(record_name, "w");
        if (plan == 0 || record == 0) begin
            $display("channel_tb: cannot open %s or %s", plan_name, record_name);
            $fatal(1);
        end
        $fdisplay(record, "# nominal_f0_hz %.9e", dut.f0_hz());

        phase = 0.0;
        segment = 0;
        found = $fscanf(plan, "%f %f %f %d\n", frequency, amplitude, duration, keep);
        while (found == 4) begin
            steps = $rtoi(duration / (STEP_NS * 1.0e-9) + 0.5);
            repeat (steps) begin
                vin = amplitude * $sin(phase);
                #(STEP_NS);
                if (keep != 0)
                    $fdisplay(record, "%0d %.9e %.9e %.9e", segment, $realtime * 1.0e-9, vin, vout);
                phase = phase + TWO_PI * frequency * STEP_NS * 1.0e-9;
                if (phase > TWO_PI) phase = phase - TWO_PI;
            end
            segment = segment + 1;
            found = $fscanf(plan, "%f %f %f %d\n", frequency, amplitude, duration, keep);
        end
        if (found != -1) begin
            $display("channel_tb: plan line %0d is not four numbers", segment + 1);
            $fatal(1);
        end
        $fdisplay(record, "# end %0d", segment);
        $fclose(record);
        $finish;
    end

endmodule
