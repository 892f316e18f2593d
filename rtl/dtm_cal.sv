// dtm_cal: calibration FSM, successive approximation of the trim

module dtm_cal (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       Q,
    output logic       DONE,
    output logic       CMPEN,
    output logic       RSTG,
    output logic [5:0] TRIM
);

    // DONE rises 28 edges after the release: 12 with RSTG high, 4 to settle, 2 a bit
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

    // CMPEN is a flop output, so it moves just after a rising edge while CLK is high, and the
    // clock gate (a latch transparent while CLK is low) passes only whole CLK pulses.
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
                // clear the bit if Q = 1 (VOUT > VREF; a higher code raises VOUT), then try
                // the next bit, or raise DONE after bit 0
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
