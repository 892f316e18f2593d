// dtm_cal_cosim: dtm_cal with one input and one output vector for d_cosim

// The time unit only scales ngspice's time into Icarus ticks; the logic has no delays.
`timescale 1ns / 1ps

// Verilator's generator reorders separate ports, so the wrapper has one vector each way.
module dtm_cal_cosim (
    input  logic [2:0] din,
    output logic [8:0] dout
);

    logic       done, cmpen, rstg;
    logic [5:0] trim;

    dtm_cal u_cal (
        .CLK   (din[2]),
        .RST_N (din[1]),
        .Q     (din[0]),
        .DONE  (done),
        .CMPEN (cmpen),
        .RSTG  (rstg),
        .TRIM  (trim)
    );

    // d_cosim maps each vector most significant bit first:
    // [CLK RST_N Q] = din[2:0], [DONE CMPEN RSTG T5 T4 T3 T2 T1 T0] = dout[8:0]
    assign dout = {done, cmpen, rstg, trim};

endmodule
