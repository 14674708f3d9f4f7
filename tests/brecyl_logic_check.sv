// Self-check of the converter logic through the d_cosim wrapper
`timescale 1ps / 1ps

module brecyl_logic_check;

    localparam int Period = 181818;
    localparam int Conversions = 300;

    logic [0:9]   din;
    logic [0:31]  dout_a;
    logic [32:63] dout_b;
    logic [64:75] dout_c;
    logic [75:0]  dout;

    brecyl_cosim dut (.din, .dout_a, .dout_b, .dout_c);

    always_comb
        for (int i = 0; i <= 75; i++)
            dout[i] = (i < 32) ? dout_a[i] : (i < 64) ? dout_b[i] : dout_c[i];

    wire       trk   = dout[0];
    wire       zsel  = dout[1];
    wire [9:0] code  = dout[11:2];
    wire       valid = dout[12];

    int cycle;
    int started;
    int sum;
    int expected_code;
    int results;
    int errors;

    task automatic check(input string what, input logic seen, input logic wanted);
        if (seen !== wanted) begin
            errors++;
            if (errors <= 10)
                $display("%0t ps cycle %0d: %s is %b, expected %b", $time, cycle, what, seen, wanted);
        end
    endtask

    // Digit +1 is h and l high, 0 is l only, -1 is neither. Now and then the
    // illegal h-only pattern is driven, which must count as +1.
    task automatic drive_digit(output int digit);
        int pick;
        pick = $urandom_range(0, 9);
        if (pick < 3) begin
            digit = 1;
            din[2] = 1'b1;
            din[3] = (pick != 0);
        end else if (pick < 6) begin
            digit = 0;
            din[2] = 1'b0;
            din[3] = 1'b1;
        end else begin
            digit = -1;
            din[2] = 1'b0;
            din[3] = 1'b0;
        end
    endtask

    // sequence model
    always @(posedge din[0] or negedge din[1])
        if (!din[1]) begin
            cycle   <= 10;
            started <= 0;
        end else begin
            cycle <= (cycle == 11) ? 1 : cycle + 1;
            if (cycle == 11)
                started <= 1;
        end

    // The comparators latch a few ns after the falling clock and hold their
    // digit until the end of the next phase 1, so each digit changes an
    // eighth of a period after the falling edge. Cycle 11 gets random values
    // that must never be read.
    always @(negedge din[0]) begin
        int digit;
        #(Period / 8);
        if (cycle == 1)
            sum = 511;
        if (cycle >= 1 && cycle <= 9) begin
            drive_digit(digit);
            sum += digit * (1 << (9 - cycle));
        end else if (cycle == 10) begin
            din[2] = $urandom_range(0, 1);
            din[3] = $urandom_range(0, 1);
            sum += din[2];
            if (started)
                expected_code = sum;
        end else begin
            din[2] = $urandom_range(0, 1);
            din[3] = $urandom_range(0, 1);
        end
    end

    // checks in the middle of each clock phase
    always @(posedge din[0]) begin
        #(Period / 4 + 10);
        if (din[1]) begin
            check("trk", trk, cycle == 11);
            check("zsel", zsel, cycle == 10);
            check("valid", valid, cycle == 11 && started);
        end
        if (din[1] && cycle == 11 && started) begin
            results++;
            if (code !== expected_code[9:0]) begin
                errors++;
                $display("%0t ps: code %0d, expected %0d", $time, code, expected_code);
            end
        end
    end

    always @(negedge din[0]) begin
        #(Period / 4);
        if (din[1]) begin
            check("trk", trk, cycle >= 10);
            check("zsel", zsel, cycle == 10);
            check("valid", valid, cycle == 11 && started);
        end
    end

    // trim decoder, every code
    task automatic check_trim;
        for (int trim = 0; trim < 64; trim++) begin
            {din[9], din[8], din[7], din[6], din[5], din[4]} = trim[5:0];
            #1000;
            for (int i = 0; i < 63; i++) begin
                check($sformatf("therm[%0d] at trim %0d", i, trim), dout[13 + i], trim > i);
            end
        end
    endtask

    initial begin
        din = '0;
        errors = 0;
        results = 0;
        check_trim();

        // reset released while the clock is low
        #(3 * Period + Period / 3);
        din[1] = 1'b1;
        fork
            forever #(Period / 2) din[0] = ~din[0];
        join_none

        // reset again in the middle of a conversion
        wait (results == Conversions / 2);
        @(posedge din[0]);
        repeat (5) @(posedge din[0]);
        #(Period / 3);
        din[1] = 1'b0;
        #(Period * 2);
        din[1] = 1'b1;
        check("valid after reset", valid, 1'b0);

        wait (results == Conversions);
        #(Period);
        if (errors == 0)
            $display("PASS: %0d conversions, trim codes 0 to 63", results);
        else
            $display("FAIL: %0d errors in %0d conversions", errors, results);
        $finish;
    end

endmodule
