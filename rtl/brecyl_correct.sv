// Digital correction of the redundant digits into the 10-bit code. Each
// digit of cycle k (+1, 0 or -1) weighs 2^(9-k) around mid-scale 511 and the
// last bit adds one. The code is loaded together with VALID at the start of
// cycle 11 and held until the next load.
`timescale 1ps / 1ps

module brecyl_correct (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [8:0] up,
    input  logic [8:0] down,
    input  logic       last_bit,
    input  logic       done,
    output logic [9:0] code,
    output logic       valid
);

    logic signed [11:0] sum;
    logic        [9:0]  sum_low;
    logic        [9:0]  clamped;

    assign sum_low = sum[9:0];

    // Legal digits keep the sum within 0 to 1023, the clamp only guards the
    // register against an out-of-range sum.
    always_comb begin
        sum = 12'sd511 + $signed({3'b000, up}) - $signed({3'b000, down})
              + $signed({11'd0, last_bit});
        if (sum < 0)
            clamped = 10'd0;
        else if (sum > 12'sd1023)
            clamped = 10'd1023;
        else
            clamped = sum_low;
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            code  <= '0;
            valid <= 1'b0;
        end else begin
            valid <= done;
            if (done)
                code <= clamped;
        end

endmodule
