// dtm_cal_reset_tb: unknown outputs after reset from an unknown start

`timescale 1ns / 1ps

module dtm_cal_reset_tb;

    localparam real T_CLK = 1000.0;     // ns, 1 MHz

    // Hold one copy's clock low and the other's high: with no edge while RST_N is unknown,
    // only the reset branch can give the outputs a value.
    logic        clk_low, clk_high, RST_N, Q, GAINCAL;
    wire  [20:0] out_low, out_high;

    dtm_cal dut_low (
        .CLK(clk_low), .RST_N(RST_N), .Q(Q), .GAINCAL(GAINCAL),
        .DONE(out_low[20]), .CMPEN(out_low[19]), .RSTG(out_low[18]), .TRIM(out_low[17:12]),
        .HALF(out_low[11]), .GEN(out_low[10]), .GTEST(out_low[9]), .GPOL(out_low[8]),
        .GIR(out_low[7]), .GTRIM(out_low[6:1]), .GHALF(out_low[0])
    );

    dtm_cal dut_high (
        .CLK(clk_high), .RST_N(RST_N), .Q(Q), .GAINCAL(GAINCAL),
        .DONE(out_high[20]), .CMPEN(out_high[19]), .RSTG(out_high[18]), .TRIM(out_high[17:12]),
        .HALF(out_high[11]), .GEN(out_high[10]), .GTEST(out_high[9]), .GPOL(out_high[8]),
        .GIR(out_high[7]), .GTRIM(out_high[6:1]), .GHALF(out_high[0])
    );

    function automatic int count_xz(input logic [20:0] v);
        count_xz = 0;
        for (int i = 0; i < 21; i++) if (v[i] !== 1'b0 && v[i] !== 1'b1) count_xz++;
    endfunction

    // one copy's outputs, grouped as the cosim wrapper orders them
    function automatic string fields(input logic [20:0] v);
        return $sformatf("%b %b %b %b %b %b %b %b %b %b %b", v[20], v[19], v[18], v[17:12], v[11],
                         v[10], v[9], v[8], v[7], v[6:1], v[0]);
    endfunction

    int unknown_before;
    int unknown_after;

    initial begin
        // start with RST_N, Q and GAINCAL unknown and the clocks held
        clk_low = 1'b0;
        clk_high = 1'b1;
        RST_N = 1'bx;
        Q = 1'bx;
        GAINCAL = 1'bx;
        #(5.3 * T_CLK);
        $display("reset: RST_N, Q and GAINCAL unknown for %0.1f us, clocks held, outputs %b %b",
                 5.3 * T_CLK / 1000.0, out_low, out_high);

        // assert RST_N between edges and count before any clock edge
        RST_N = 1'b0;
        #(T_CLK / 4.0);
        unknown_before = count_xz(out_low) + count_xz(out_high);
        $display("reset: RST_N low, before any edge:  DONE CMPEN RSTG TRIM HALF GEN GTEST GPOL GIR GTRIM GHALF = %s, %s, %0d unknown",
                 fields(out_low), fields(out_high), unknown_before);

        // run one clock cycle with RST_N still low and Q and GAINCAL unknown, and count again
        #(T_CLK / 4.0) clk_low = 1'b1; clk_high = 1'b0;
        #(T_CLK / 2.0) clk_low = 1'b0; clk_high = 1'b1;
        #(T_CLK / 4.0);
        unknown_after = count_xz(out_low) + count_xz(out_high);
        $display("reset: RST_N low, one cycle later:  DONE CMPEN RSTG TRIM HALF GEN GTEST GPOL GIR GTRIM GHALF = %s, %s, %0d unknown",
                 fields(out_low), fields(out_high), unknown_after);

        $display("reset_x_outputs = %0d", unknown_before + unknown_after);
        $finish;
    end

endmodule
