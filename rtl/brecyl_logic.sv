// Converter logic: sequencer, correction and trim decoder
`timescale 1ps / 1ps

module brecyl_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        h,
    input  logic        l,
    input  logic [5:0]  trim,
    output logic        trk,
    output logic        zsel,
    output logic [9:0]  code,
    output logic        valid,
    output logic [62:0] therm
);

    logic [8:0] up;
    logic [8:0] down;
    logic       done;

    brecyl_ctrl sequencer (
        .clk, .rst_n, .h, .l, .trk, .zsel, .up, .down, .done
    );

    // b10 enters the correction from its comparator latch
    brecyl_correct correction (
        .clk, .rst_n, .up, .down, .last_bit (h), .done, .code, .valid
    );

    brecyl_trim trim_decoder (.trim, .therm);

endmodule
