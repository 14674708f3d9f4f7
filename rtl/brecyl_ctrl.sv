// Conversion sequencer for the cyclic ADC. A counter steps through cycles 1
// to 11 on the rising clock. The comparators latch a few ns after the falling
// clock and hold their digit until the end of the next phase 1, so we read
// each digit at the rising clock that ends the phase 2 in which it drives the
// DAC. Reset parks the counter in cycle 10 with trk and zsel high.
//
// Timing in the core (phase 1 is CLK high):
//
// | Cycle | Phase | What switches |
// |---|---|---|
// | 1 | 1 | trk falls: top plates open (trke), then the input switches (trksw), then C1 goes into feedback (conv); C2 samples the output |
// | 1 to 10 | end of 1 | t2r opens, the comparators latch one delay cell later, b2o and the CMFB phase 1 switches open two cells after that |
// | 1 to 9 | 2 | C2 to the amplifier input (t2tp) and to the DAC level of the held digit |
// | 10 | 1 | zsel high since the rising clock, b10 latched at the end |
// | 10 | 2 | trk high since the falling clock; at ph2e conv opens, then trke and trksw close, the outputs are shorted |
// | 11 | 1 and 2 | tracking, comparators held in reset, DOUT and VALID presented |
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
    output logic       done
);

    logic [3:0] cycle;
    logic [3:0] next_cycle;
    logic       primed;
    logic       track_cycles;
    logic       track_late;

    always_comb
        next_cycle = (cycle == 4'd11) ? 4'd1 : cycle + 4'd1;

    // cycle counter, zero select and digit capture
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            cycle        <= 4'd10;
            track_cycles <= 1'b1;
            zsel         <= 1'b1;
            primed       <= 1'b0;
            up           <= '0;
            down         <= '0;
        end else begin
            cycle        <= next_cycle;
            track_cycles <= (next_cycle == 4'd10) || (next_cycle == 4'd11);
            zsel         <= (next_cycle == 4'd10);
            if (next_cycle == 4'd1)
                primed <= 1'b1;
            if (cycle >= 4'd1 && cycle <= 4'd9) begin
                // h high with l low reads as +1, which a sound sub-ADC never gives
                up[4'd9 - cycle]   <= h;
                down[4'd9 - cycle] <= !h && !l;
            end
        end

    // Tracking must not start before b10 is latched, so trk rises at the
    // falling clock of cycle 10 and falls at the sampling instant.
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n)
            track_late <= 1'b1;
        else
            track_late <= (cycle == 4'd10) || (cycle == 4'd11);

    assign trk = track_cycles && track_late;

    // The correction loads at the rising edge that starts cycle 11.
    always_comb
        done = primed && (cycle == 4'd10);

endmodule
