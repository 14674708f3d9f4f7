// Conversion sequencer for the cyclic ADC. A counter steps through cycles
// 1 to 11 on the rising clock. The loop tracks in cycles 10 and 11, the
// comparator digits of cycles 1 to 9 and the last bit of cycle 10 are taken
// on the falling clock. Reset parks the counter in cycle 10, so the first
// conversion after reset tracks for two cycles and gives no result.
`timescale 1ps / 1ps

module brecyl_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       h,
    input  logic       l,
    output logic       trk,
    output logic       zsel,
    output logic [8:0] up,
    output logic [8:0] down,
    output logic       last_bit,
    output logic       done
);

    logic [3:0] cycle;
    logic [3:0] next_cycle;
    logic       primed;

    always_comb
        next_cycle = (cycle == 4'd11) ? 4'd1 : cycle + 4'd1;

    // cycle counter and track phase
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            cycle  <= 4'd10;
            trk    <= 1'b1;
            primed <= 1'b0;
        end else begin
            cycle <= next_cycle;
            trk   <= (next_cycle == 4'd10) || (next_cycle == 4'd11);
            if (next_cycle == 4'd1)
                primed <= 1'b1;
        end

    // The correction loads at the rising edge that starts cycle 11, half a
    // clock after the last bit is taken.
    always_comb
        done = primed && (cycle == 4'd10);

    // zero select and digit capture on the falling clock
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) begin
            zsel     <= 1'b0;
            up       <= '0;
            down     <= '0;
            last_bit <= 1'b0;
        end else begin
            zsel <= (cycle == 4'd9);
            if (cycle >= 4'd1 && cycle <= 4'd9) begin
                // h high with l low reads as +1, which a sound sub-ADC never gives
                up[4'd9 - cycle]   <= h;
                down[4'd9 - cycle] <= !h && !l;
            end
            if (cycle == 4'd10)
                last_bit <= h;
        end

endmodule
