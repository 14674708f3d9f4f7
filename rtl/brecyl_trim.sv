// Thermometer decoder for the gain trim, code 32 is mid-scale
`timescale 1ps / 1ps

module brecyl_trim (
    input  logic [5:0]  trim,
    output logic [62:0] therm
);

    always_comb
        for (int i = 0; i < 63; i++)
            therm[i] = (trim > i);

endmodule
