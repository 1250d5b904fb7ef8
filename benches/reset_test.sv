`timescale 1ns / 1ps

module reset_test;

    localparam real CLOCK_NS = 100.0;
    localparam int  RESET_CLOCKS = 4;
    localparam int  IDLE_CLOCKS = 24;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       key = 1'bx;
    logic [2:0] code = 3'bxxx;
    tri         inj;
    logic       test_en;
    logic [3:0] sel;
    int         unknown = 0;

    testctl dut (.clk, .rst_n, .key, .code, .inj, .test_en, .sel);

    task automatic check(input string point);
        if ($isunknown(test_en)) begin
            unknown++;
            $display("unknown output: test_en is %b %s", test_en, point);
        end
        for (int bit_index = 0; bit_index < 4; bit_index++)
            if ($isunknown(sel[bit_index])) begin
                unknown++;
                $display("unknown output: sel[%0d] is %b %s", bit_index, sel[bit_index], point);
            end
        if (inj !== 1'bz) begin
            unknown++;
            $display("unknown output: inj is %b, not z, %s", inj, point);
        end
    endtask

    initial begin
        // rst_n falls from x after time zero so that the RTL's edge-triggered
        // reset sees its edge, as the flip-flops of the netlist see the level
        #1 rst_n = 1'b0;

        // reset without clock edges
        #(4 * CLOCK_NS);
        check("in reset before any clock edge");

        // reset with clock edges, key and code unknown
        repeat (RESET_CLOCKS) begin
            #(CLOCK_NS / 2) clk = 1'b1;
            #(CLOCK_NS / 4) check("in reset after a clock edge");
            #(CLOCK_NS / 4) clk = 1'b0;
        end

        // release between edges, then idle key bits; code is read only in
        // test mode, so it stays unknown
        #(CLOCK_NS / 4);
        key = 1'b0;
        rst_n = 1'b1;
        #(CLOCK_NS / 4);
        check("after the release of reset");
        repeat (IDLE_CLOCKS) begin
            #(CLOCK_NS / 2) clk = 1'b1;
            #(CLOCK_NS / 4) check("after an idle key bit");
            #(CLOCK_NS / 4) clk = 1'b0;
        end

        $display("unknown_outputs = %0d", unknown);
        $finish(0);
    end

endmodule
