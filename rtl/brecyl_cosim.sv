// Flat port wrapper for the ngspice d_cosim model
`timescale 1ps / 1ps

// The ngspice Icarus shim passes at most 32 bits per port and hangs on a
// wider one, so dout is split into three ports. Every range is ascending
// because the shim maps the first node of a port to its left index, which
// makes the instance lists read din0..din9 and dout0..dout75 in order.
module brecyl_cosim (
    input  logic [0:9]   din,
    output logic [0:31]  dout_a,
    output logic [32:63] dout_b,
    output logic [64:75] dout_c
);

    logic [75:0] dout;
    logic [62:0] therm;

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

    assign dout[75:13] = therm;

    // slices in ascending order
    always_comb begin
        for (int i = 0; i < 32; i++) begin
            dout_a[i]      = dout[i];
            dout_b[32 + i] = dout[32 + i];
        end
        for (int i = 64; i <= 75; i++)
            dout_c[i] = dout[i];
    end

endmodule
