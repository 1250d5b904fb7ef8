`timescale 1ns/1ps

module test_path #(
    parameter real FOLLOWER_GAIN = 0.85,   // d(atest) / d(tap)
    parameter real FOLLOWER_SHIFT = 0.5,   // tap minus atest at the follower's fit point, V
    parameter real FIT_LEVEL = 0.75        // tap level of that point, V
) (
    input  logic       test_en,
    input  logic [3:0] sel,
    input  real        pre,
    input  real        out,
    input  real        lp,
    input  real        vcm,
    output real        atest
);

    real  tap;
    logic valid;

    always @* begin
        valid = 1'b1;
        case (sel)
            4'b0001: tap = pre;
            4'b0010: tap = out;
            4'b0100: tap = lp;
            4'b1000: tap = vcm;
            default: begin tap = 0.0; valid = 1'b0; end
        endcase
        if (test_en === 1'b1 && valid)
            atest = FIT_LEVEL - FOLLOWER_SHIFT + FOLLOWER_GAIN * (tap - FIT_LEVEL);
        else
            atest = 0.0;
    end

endmodule
