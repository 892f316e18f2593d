// dtm_cal: power-up offset calibration of the multiplier (successive approximation of the trim).
//
// RST_N low (asynchronous): RSTG = 1, TRIM = 6'b100000, DONE = 0, CMPEN = 0.
// After RST_N rises (release synchronised to CLK by two flops):
//   RSTG held high for RSTG_CYCLES rising edges after the release (synchroniser included),
//   then SETTLE_CYCLES cycles with the core's gates floating,
//   then per bit, MSB first:
//     edge s   : set the bit, raise CMPEN        (the analog settles for one cycle)
//     edge s+1 : the comparator decides (CLKC = CLK gated by CMPEN), CMPEN falls
//     edge s+2 : read Q, clear the bit if Q = 1 (VOUT > VREF; a higher code raises VOUT),
//                set the next bit and raise CMPEN again, or, after bit 0, raise DONE.
//   DONE stays high, TRIM held, CMPEN = 0, RSTG = 0, until RST_N falls again.
// CMPEN is a flop output: it moves just after a rising CLK edge, while CLK is high, so the
// clock gate (a latch transparent while CLK is low) passes only whole CLK pulses.
// Cycle count: release + 12 (RSTG) + 4 (settle) + 6 x 2 (bits) = DONE 28 edges after release.

module dtm_cal (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       Q,
    output logic       DONE,
    output logic       CMPEN,
    output logic       RSTG,
    output logic [5:0] TRIM
);

    localparam int RSTG_CYCLES   = 12;  // rising edges after release with the core in reset
    localparam int SETTLE_CYCLES = 4;   // cycles between RSTG falling and the first trial
    localparam int SYNC_STAGES   = 2;   // reset synchroniser, counted inside RSTG_CYCLES

    typedef enum logic [2:0] {
        S_RESET  = 3'd0,  // RSTG high, counting
        S_SETTLE = 3'd1,  // RSTG low, counting
        S_TRIAL  = 3'd2,  // bit set, CMPEN high: analog settles, comparator decides at the next edge
        S_READ   = 3'd3,  // CMPEN low: Q holds the decision, read at the next edge
        S_DONE   = 3'd4
    } state_t;

    logic [SYNC_STAGES-1:0] sync;   // asynchronous assertion, synchronous release
    logic                   run;
    state_t                 state;
    logic [3:0]             count;
    logic [5:0]             mask;   // one-hot: the bit under trial

    assign run = sync[SYNC_STAGES-1];

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) sync <= '0;
        else        sync <= {sync[SYNC_STAGES-2:0], 1'b1};
    end

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            state <= S_RESET;
            count <= 4'd0;
            mask  <= 6'b100000;
            TRIM  <= 6'b100000;
            RSTG  <= 1'b1;
            CMPEN <= 1'b0;
            DONE  <= 1'b0;
        end else if (run) begin
            case (state)
                S_RESET: begin
                    if (count == 4'(RSTG_CYCLES - SYNC_STAGES - 1)) begin
                        RSTG  <= 1'b0;
                        count <= 4'd0;
                        state <= S_SETTLE;
                    end else begin
                        count <= count + 4'd1;
                    end
                end
                S_SETTLE: begin
                    if (count == 4'(SETTLE_CYCLES - 1)) begin
                        TRIM  <= TRIM | mask;   // MSB trial (already set since reset)
                        CMPEN <= 1'b1;
                        count <= 4'd0;
                        state <= S_TRIAL;
                    end else begin
                        count <= count + 4'd1;
                    end
                end
                S_TRIAL: begin
                    CMPEN <= 1'b0;              // this edge is the decision
                    state <= S_READ;
                end
                S_READ: begin
                    if (mask == 6'b000001) begin
                        TRIM  <= Q ? (TRIM & ~mask) : TRIM;
                        DONE  <= 1'b1;
                        state <= S_DONE;
                    end else begin
                        TRIM  <= (Q ? (TRIM & ~mask) : TRIM) | (mask >> 1);
                        mask  <= mask >> 1;
                        CMPEN <= 1'b1;
                        state <= S_TRIAL;
                    end
                end
                S_DONE: begin
                    DONE  <= 1'b1;
                    CMPEN <= 1'b0;
                    RSTG  <= 1'b0;
                end
                default: begin                  // unreachable codes: restart the search
                    state <= S_RESET;
                    count <= 4'd0;
                    mask  <= 6'b100000;
                    TRIM  <= 6'b100000;
                    RSTG  <= 1'b1;
                    CMPEN <= 1'b0;
                    DONE  <= 1'b0;
                end
            endcase
        end
    end

endmodule
