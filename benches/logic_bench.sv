`timescale 1ns / 1ps

module logic_bench;

    localparam logic [15:0] UNLOCK = 16'hA5C3;
    localparam real PI = 3.141592653589793;
    localparam real FAST_CLOCK_NS = 1000.0;
    localparam real TONE_PEAK = 0.01;
    localparam real TONE_STEP_NS = 250.0;
    localparam int  CLOCKS_PER_PERIOD = 32;
    localparam int  SETTLE_PERIODS = 12;
    localparam int  WINDOW_PERIODS = 4;
    localparam int  RECORD_SIZE = 1024;
    localparam real SETTLED_DB = 0.05;
    localparam real READBACK_DB = 0.5;
    localparam real FIT_RESIDUAL = 0.02;
    localparam real FOLLOWER_GAIN_LOW = 0.5;
    localparam real FOLLOWER_GAIN_HIGH = 1.05;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       key = 1'b0;
    logic [2:0] code = 3'd3;
    tri         inj;
    logic       test_en;
    logic [3:0] sel;
    real        vin = 0.0;
    real        vout;
    real        atest;

    real clock_ns = FAST_CLOCK_NS;
    real test_clock_ns;
    int  failures = 0;

    // records for the fundamental and for the follower fit
    real record [0:RECORD_SIZE-1];
    real tap_record [0:RECORD_SIZE-1];
    int  record_count;

    testctl controller (.clk, .rst_n, .key, .code, .inj, .test_en, .sel);
    channel_model model (.vin, .inj, .test_en, .sel, .code, .vout, .atest);

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    task automatic check(input bit pass, input string what);
        if (!pass) begin
            failures++;
            $display("FAIL %s", what);
        end
    endtask

    // key moves while clk is low and is sampled on the rising edge, and the
    // task returns on the falling edge
    task automatic shift(input logic bit_value);
        key = bit_value;
        #(clock_ns / 2.0) clk = 1'b1;
        #(clock_ns / 2.0) clk = 1'b0;
    endtask

    task automatic shift_bits(input logic [31:0] bits, input int count);
        for (int index = count - 1; index >= 0; index--)
            shift(bits[index]);
    endtask

    task automatic reset_controller();
        key = 1'b0;
        #(clock_ns / 4.0) rst_n = 1'b0;
        #(clock_ns / 2.0) rst_n = 1'b1;
        #(clock_ns / 4.0);
    endtask

    task automatic expect_normal(input string where);
        check(test_en === 1'b0, $sformatf("%s: test_en is %b, 0 expected", where, test_en));
        check(sel === 4'b0000, $sformatf("%s: sel is %b, 0000 expected", where, sel));
        check(inj === 1'bz, $sformatf("%s: inj is %b, z expected", where, inj));
        check(atest == 0.0, $sformatf("%s: atest is %g V, 0 expected", where, atest));
    endtask

    task automatic expect_test(input logic [1:0] tap, input string where);
        check(test_en === 1'b1, $sformatf("%s: test_en is %b, 1 expected", where, test_en));
        check(sel === 4'b0001 << tap, $sformatf("%s: sel is %b, %b expected", where, sel, 4'b0001 << tap));
    endtask

    // idle clocks in which the controller must stay locked
    task automatic idle_locked(input int count, input string where);
        int unlocked = 0;
        int driven = 0;
        repeat (count) begin
            shift(1'b0);
            if (test_en !== 1'b0 || sel !== 4'b0000) unlocked++;
            if (inj !== 1'bz) driven++;
        end
        check(unlocked == 0, $sformatf("%s: unlocked in %0d of %0d idle clocks", where, unlocked, count));
        check(driven == 0, $sformatf("%s: inj driven in %0d of %0d idle clocks", where, driven, count));
    endtask

    // reset, key and tap, with test_en rising on the last tap bit and not before
    task automatic enter(input logic [1:0] tap, input string where);
        int early = 0;
        int driven = 0;
        reset_controller();
        expect_normal({where, ", after reset"});
        for (int index = 15; index >= 0; index--) begin
            shift(UNLOCK[index]);
            if (test_en !== 1'b0) early++;
            if (inj !== 1'bz) driven++;
        end
        shift(tap[1]);
        if (test_en !== 1'b0) early++;
        if (inj !== 1'bz) driven++;
        check(early == 0, $sformatf("%s: test_en rose before the last tap bit", where));
        check(driven == 0, $sformatf("%s: inj driven in normal mode", where));
        shift(tap[0]);
        expect_test(tap, {where, ", after the last tap bit"});
    endtask

    // single-bin dft of the record over whole periods
    task automatic harmonic(input int per_period, input int order, output real amplitude,
                            output real phase, output bit valid);
        real in_phase = 0.0;
        real quadrature = 0.0;
        real angle;
        valid = record_count > 0 && record_count % per_period == 0;
        amplitude = 0.0;
        phase = 0.0;
        if (valid) begin
            for (int index = 0; index < record_count; index++) begin
                angle = 2.0 * PI * order * (index % per_period) / per_period;
                in_phase += record[index] * $cos(angle);
                quadrature += record[index] * $sin(angle);
            end
            amplitude = 2.0 * $sqrt(in_phase * in_phase + quadrature * quadrature) / record_count;
            phase = $atan2(in_phase, quadrature);
        end
    endtask

    task automatic record_out(input int periods);
        record_count = periods * CLOCKS_PER_PERIOD;
        for (int index = 0; index < record_count; index++) begin
            shift(1'b0);
            record[index] = vout;
        end
    endtask

    // Twelve periods are over ten time constants of the biquad up to a Q of 3.7.
    // The fundamental is taken from the second of two windows, and the first
    // must agree with it, else out was still moving.
    task automatic settled_fundamental(input string where, output real amplitude);
        real first;
        real phase;
        bit  valid;
        repeat (SETTLE_PERIODS * CLOCKS_PER_PERIOD) shift(1'b0);
        record_out(WINDOW_PERIODS);
        harmonic(CLOCKS_PER_PERIOD, 1, first, phase, valid);
        record_out(WINDOW_PERIODS);
        harmonic(CLOCKS_PER_PERIOD, 1, amplitude, phase, valid);
        check(valid && first > 0.0 && amplitude > 0.0, $sformatf("%s: no fundamental", where));
        if (valid && first > 0.0 && amplitude > 0.0)
            check(magnitude(20.0 * $log10(amplitude / first)) < SETTLED_DB,
                  $sformatf("%s: fundamental moved from %g to %g V between windows", where, first, amplitude));
    endtask

    // pin tone for the normal-mode gain
    bit  tone_on = 1'b0;
    real tone_hz;
    real tone_start_ns;

    always @(posedge tone_on)
        while (tone_on) begin
            vin = TONE_PEAK * $sin(2.0 * PI * tone_hz * ($realtime - tone_start_ns) * 1.0e-9);
            #(TONE_STEP_NS);
        end

    always @(negedge tone_on) vin = 0.0;

    // dft routine on synthetic records of known answer
    task automatic check_harmonic();
        real amplitude;
        real phase;
        bit  valid;
        real angle;

        record_count = 4 * CLOCKS_PER_PERIOD;
        for (int index = 0; index < record_count; index++) begin
            angle = 2.0 * PI * index / CLOCKS_PER_PERIOD;
            record[index] = 0.9 + 0.3 * $sin(angle + 0.7);
        end
        harmonic(CLOCKS_PER_PERIOD, 1, amplitude, phase, valid);
        check(valid && magnitude(amplitude - 0.3) < 1.0e-6 && magnitude(phase - 0.7) < 1.0e-6,
              $sformatf("dft: sine of 0.3 V at 0.7 rad read as %g V at %g rad", amplitude, phase));

        for (int index = 0; index < record_count; index++) begin
            angle = 2.0 * PI * index / CLOCKS_PER_PERIOD;
            record[index] = 0.9 + 0.2 * $sin(angle + 0.4) + 0.05 * $sin(3.0 * angle + 1.1);
        end
        harmonic(CLOCKS_PER_PERIOD, 1, amplitude, phase, valid);
        check(valid && magnitude(amplitude - 0.2) < 1.0e-6 && magnitude(phase - 0.4) < 1.0e-6,
              $sformatf("dft: fundamental of 0.2 V at 0.4 rad beside a third harmonic read as %g V at %g rad",
                        amplitude, phase));
        harmonic(CLOCKS_PER_PERIOD, 3, amplitude, phase, valid);
        check(valid && magnitude(amplitude - 0.05) < 1.0e-6 && magnitude(phase - 1.1) < 1.0e-6,
              $sformatf("dft: third harmonic of 0.05 V at 1.1 rad read as %g V at %g rad", amplitude, phase));

        record_count = 4 * CLOCKS_PER_PERIOD - 5;
        harmonic(CLOCKS_PER_PERIOD, 1, amplitude, phase, valid);
        check(!valid, "dft: a record of part of a period was accepted");
        record_count = 0;
        harmonic(CLOCKS_PER_PERIOD, 1, amplitude, phase, valid);
        check(!valid, "dft: an empty record was accepted");
    endtask

    // atest against the tapped node by a straight-line fit, over test-mode
    // clocks with key bits moving, which must not change the tap
    task automatic check_tap(input logic [1:0] tap);
        string where;
        int    moved = 0;
        real   node_mean = 0.0;
        real   atest_mean = 0.0;
        real   node_variance = 0.0;
        real   atest_variance = 0.0;
        real   covariance = 0.0;
        real   slope;
        real   residual;

        where = $sformatf("tap %0d", tap);
        enter(tap, where);
        record_count = WINDOW_PERIODS * CLOCKS_PER_PERIOD;
        for (int index = 0; index < record_count; index++) begin
            shift(UNLOCK[index % 16]);
            if (test_en !== 1'b1 || sel !== 4'b0001 << tap) moved++;
            case (tap)
                2'd1: record[index] = vout;
                2'd2: record[index] = model.lp;
                default: record[index] = model.pre;
            endcase
            tap_record[index] = atest;
        end
        check(moved == 0, $sformatf("%s: key bits in test mode moved test_en or sel in %0d clocks", where, moved));

        for (int index = 0; index < record_count; index++) begin
            node_mean += record[index] / record_count;
            atest_mean += tap_record[index] / record_count;
        end
        for (int index = 0; index < record_count; index++) begin
            node_variance += (record[index] - node_mean) ** 2 / record_count;
            atest_variance += (tap_record[index] - atest_mean) ** 2 / record_count;
            covariance += (record[index] - node_mean) * (tap_record[index] - atest_mean) / record_count;
        end

        // vcm is still while inj moves pre, so on that tap atest must be still
        if (node_variance < 1.0e-6) begin
            check(1'b0, $sformatf("%s: %s moved only %g V rms under injection",
                                  where, tap == 2'd3 ? "pre" : "the tapped node", $sqrt(node_variance)));
        end else if (tap == 2'd3) begin
            check($sqrt(atest_variance) < 1.0e-4,
                  $sformatf("%s: atest moves by %g V rms on the vcm tap", where, $sqrt(atest_variance)));
        end else begin
            slope = covariance / node_variance;
            residual = $sqrt(atest_variance > covariance * slope ? atest_variance - covariance * slope : 0.0)
                     / (magnitude(slope) * $sqrt(node_variance));
            check(slope > FOLLOWER_GAIN_LOW && slope < FOLLOWER_GAIN_HIGH,
                  $sformatf("%s: atest follows the tapped node with a gain of %g", where, slope));
            check(residual < FIT_RESIDUAL,
                  $sformatf("%s: atest departs from the tapped node by %g of its swing", where, residual));
        end

        reset_controller();
        expect_normal({where, ", after reset"});
    endtask

    // injection period and high phase at one code, from the entry on
    task automatic check_code(input logic [2:0] value);
        string where;
        int    period;
        int    high;
        int    runs [0:5];
        int    run = 0;
        int    bad = 0;
        logic  level = 1'b1;

        where = $sformatf("code %0d", value);
        period = $rtoi(128.0 / (value + 1) + 0.5);
        // the table's high phase is the longer half of an odd period
        high = (period + 1) / 2;

        reset_controller();
        code = value;
        enter(2'b01, where);
        check(inj === 1'b1, $sformatf("%s: inj is %b on entry, 1 expected", where, inj));

        // runs of equal inj after the entry clock, which counts in the first
        runs[0] = 1;
        for (int clock = 0; clock < 3 * period + 8 && run < 5; clock++) begin
            shift(1'b0);
            if (inj !== 1'b0 && inj !== 1'b1) bad++;
            if (inj === level) begin
                runs[run]++;
            end else begin
                run++;
                runs[run] = 1;
                level = inj;
            end
        end
        check(bad == 0, $sformatf("%s: inj not driven in %0d test-mode clocks", where, bad));
        check(run == 5, $sformatf("%s: inj made %0d of 5 phases in %0d clocks", where, run, 3 * period + 8));
        check(runs[0] == high, $sformatf("%s: first high phase of %0d clocks, %0d expected", where, runs[0], high));
        for (int index = 1; index < 5; index += 2) begin
            check(runs[index] == period - high,
                  $sformatf("%s: low phase of %0d clocks, %0d expected", where, runs[index], period - high));
            check(runs[index] + runs[index + 1] == period,
                  $sformatf("%s: period of %0d clocks, %0d expected", where, runs[index] + runs[index + 1], period));
        end

        reset_controller();
        expect_normal({where, ", after reset"});
        code = 3'd3;
    endtask

    initial begin
        real f0;
        real injected;
        real normal_peak;
        real test_peak;
        real normal_db;
        real test_db;

        check_harmonic();

        f0 = model.f0_hz();
        check(f0 > 100.0 && f0 < 10.0e3, $sformatf("model f0 of %g Hz", f0));
        if (!(f0 > 100.0 && f0 < 10.0e3)) f0 = 1.0e3;
        test_clock_ns = 1.0e9 / (CLOCKS_PER_PERIOD * f0);

        // normal mode after reset
        reset_controller();
        expect_normal("first reset");
        idle_locked(20, "idle key");

        // taps, clocked at 32 f0 so that every node but vcm swings
        clock_ns = test_clock_ns;
        for (int tap = 0; tap < 4; tap++)
            check_tap(tap);
        clock_ns = FAST_CLOCK_NS;

        // one bit flipped at every position
        for (int position = 0; position < 16; position++) begin
            reset_controller();
            shift_bits(UNLOCK ^ (16'h1 << position), 16);
            shift_bits(2'b01, 2);
            check(test_en === 1'b0, $sformatf("key with bit %0d flipped unlocked", position));
            idle_locked(8, $sformatf("key with bit %0d flipped", position));
        end

        // A key short of its last bit is completed by a first tap bit of 1,
        // because the controller matches a sliding window. A tap of 2'b11
        // then unlocks one clock late, with the tap taken from the second tap
        // bit and the next idle bit (2'b10, lp), and a tap of 2'b01 never unlocks.
        reset_controller();
        shift_bits(UNLOCK >> 1, 15);
        shift_bits(2'b01, 2);
        idle_locked(20, "key short of its last bit, tap 01");
        reset_controller();
        shift_bits(UNLOCK >> 1, 15);
        shift_bits(2'b11, 2);
        check(test_en === 1'b0, "key short of its last bit, tap 11: unlocked on the last tap bit");
        shift(1'b0);
        expect_test(2'b10, "key short of its last bit, tap 11, one idle bit later");

        // key short of its first bit never matches, because the key's first bit is 1
        reset_controller();
        shift_bits(UNLOCK, 15);
        shift_bits(2'b11, 2);
        idle_locked(20, "key short of its first bit");

        // a leading extra bit falls out of the 18-bit window, so the key
        // unlocks with its own tap on its last tap bit
        for (int extra = 0; extra < 2; extra++) begin
            reset_controller();
            shift(extra[0]);
            shift_bits(UNLOCK, 16);
            shift(1'b1);
            check(test_en === 1'b0, $sformatf("leading bit %0d: unlocked before the last tap bit", extra));
            shift(1'b0);
            expect_test(2'b10, $sformatf("leading bit %0d", extra));
        end

        // reset in the middle of a key, after which its rest must not unlock
        // and a whole key must
        reset_controller();
        shift_bits(UNLOCK >> 7, 9);
        reset_controller();
        expect_normal("reset in a key");
        shift_bits(UNLOCK, 7);
        shift_bits(2'b01, 2);
        idle_locked(8, "rest of a key after reset");
        shift_bits(UNLOCK, 16);
        shift_bits(2'b01, 2);
        expect_test(2'b01, "whole key after a reset in a key");

        // injection at every code
        for (int value = 0; value < 8; value++)
            check_code(value);

        // Readback at code 3, the gain at clk / 32 from a pin tone in normal
        // mode and then from the injection with the out tap. out is read, as
        // in the testmode bench, because atest adds the follower's own gain.
        clock_ns = test_clock_ns;
        code = 3'd3;
        reset_controller();
        tone_hz = f0;
        tone_start_ns = $realtime;
        tone_on = 1'b1;
        settled_fundamental("normal mode", normal_peak);
        tone_on = 1'b0;

        enter(2'b01, "readback");
        settled_fundamental("test mode", test_peak);
        injected = (2.0 * model.VDD / PI) * model.CINJ / model.CIN;
        if (normal_peak > 0.0 && test_peak > 0.0) begin
            normal_db = 20.0 * $log10(normal_peak / TONE_PEAK);
            test_db = 20.0 * $log10(test_peak / injected);
            $display("readback at %.1f Hz: %.3f dB in test mode, %.3f dB in normal mode", f0, test_db, normal_db);
            check(magnitude(test_db - normal_db) <= READBACK_DB,
                  $sformatf("readback: test-mode gain %.3f dB against %.3f dB in normal mode", test_db, normal_db));
        end
        reset_controller();
        expect_normal("after readback");

        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
