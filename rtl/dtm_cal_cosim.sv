// dtm_cal_cosim: dtm_cal with one input and one output vector for d_cosim

// The time unit only scales ngspice's time into Icarus ticks; the logic has no delays.
`timescale 1ns / 1ps

// Keep one vector each way, because Verilator's generator reorders separate ports.
module dtm_cal_cosim (
    input  logic [3:0]  din,
    output logic [20:0] dout
);

    logic       done, cmpen, rstg, half, gen, gtest, gpol, gir, ghalf;
    logic [5:0] trim, gtrim;

    dtm_cal u_cal (
        .CLK     (din[3]),
        .RST_N   (din[2]),
        .Q       (din[1]),
        .GAINCAL (din[0]),
        .DONE    (done),
        .CMPEN   (cmpen),
        .RSTG    (rstg),
        .TRIM    (trim),
        .HALF    (half),
        .GEN     (gen),
        .GTEST   (gtest),
        .GPOL    (gpol),
        .GIR     (gir),
        .GTRIM   (gtrim),
        .GHALF   (ghalf)
    );

    // d_cosim maps each vector most significant bit first:
    // [CLK RST_N Q GAINCAL] = din[3:0],
    // [DONE CMPEN RSTG T5 T4 T3 T2 T1 T0 HALF GEN GTEST GPOL GIR G5 G4 G3 G2 G1 G0 GHALF] = dout[20:0]
    assign dout = {done, cmpen, rstg, trim, half, gen, gtest, gpol, gir, gtrim, ghalf};

endmodule
