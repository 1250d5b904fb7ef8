module testctl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       key,
    input  logic [2:0] code,
    output tri         inj,
    output logic       test_en,
    output logic [3:0] sel
);

    localparam logic [15:0] UNLOCK = 16'hA5C3;

    logic [17:0] history;
    logic [17:0] history_next;
    logic [6:0]  count;
    logic [6:0]  count_next;
    logic [6:0]  last;
    logic [6:0]  high;
    logic        wave;

    // key history, unlock word followed by the tap
    assign history_next = {history[16:0], key};

    // the unlock word cannot match one bit apart from itself, so an 18-bit
    // window gives the same result as matching first and then taking two bits
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            history <= '0;
            test_en <= 1'b0;
        end else if (!test_en) begin
            history <= history_next;
            if (history_next[17:2] == UNLOCK)
                test_en <= 1'b1;
        end
    end

    // tap select
    assign sel = test_en ? 4'b0001 << history[1:0] : 4'b0000;

    // injection period, clk / round(128 / (code + 1))
    always_comb begin
        case (code)
            3'd0: begin last = 7'd127; high = 7'd64; end
            3'd1: begin last = 7'd63;  high = 7'd32; end
            3'd2: begin last = 7'd42;  high = 7'd22; end
            3'd3: begin last = 7'd31;  high = 7'd16; end
            3'd4: begin last = 7'd25;  high = 7'd13; end
            3'd5: begin last = 7'd20;  high = 7'd11; end
            3'd6: begin last = 7'd17;  high = 7'd9;  end
            default: begin last = 7'd15; high = 7'd8; end
        endcase
    end

    assign count_next = (count == last) ? 7'd0 : count + 7'd1;

    // wave rests high so the first half period is full length
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count <= '0;
            wave  <= 1'b1;
        end else if (test_en) begin
            count <= count_next;
            wave  <= count_next < high;
        end
    end

    assign inj = test_en ? wave : 1'bz;

endmodule
