// Flat port wrapper for the ngspice d_cosim model
`timescale 1ps / 1ps

// The ngspice Icarus shim passes at most 32 bits per port and hangs on a
// wider one, so dout is split into five ports. Every range is ascending
// because the shim maps the first node of a port to its left index, which
// makes the instance lists read din0..din9 and dout0..dout138 in order.
module brecyl_cosim (
    input  logic [0:9]     din,
    output logic [0:31]    dout_a,
    output logic [32:63]   dout_b,
    output logic [64:95]   dout_c,
    output logic [96:127]  dout_d,
    output logic [128:138] dout_e
);

    logic [138:0] dout;
    logic [62:0]  therm;

    brecyl_logic logic_core (
        .clk   (din[0]),
        .rst_n (din[1]),
        .h     (din[2]),
        .l     (din[3]),
        .trim  ({din[9], din[8], din[7], din[6], din[5], din[4]}),
        .trk   (dout[0]),
        .zsel  (dout[1]),
        .code  (dout[11:2]),
        .valid (dout[12]),
        .therm (therm)
    );

    assign dout[75:13]  = therm;
    assign dout[138:76] = ~therm;

    // slices in ascending order
    always_comb begin
        for (int i = 0; i < 32; i++) begin
            dout_a[i]      = dout[i];
            dout_b[32 + i] = dout[32 + i];
            dout_c[64 + i] = dout[64 + i];
            dout_d[96 + i] = dout[96 + i];
        end
        for (int i = 128; i <= 138; i++)
            dout_e[i] = dout[i];
    end

endmodule
