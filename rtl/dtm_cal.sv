// dtm_cal: calibration FSM, offset and gain trim by successive approximation

module dtm_cal (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       Q,
    input  logic       GAINCAL,
    output logic       DONE,
    output logic       CMPEN,
    output logic       RSTG,
    output logic [5:0] TRIM,
    output logic       HALF,
    output logic       GEN,
    output logic       GTEST,
    output logic       GPOL,
    output logic       GIR,
    output logic [5:0] GTRIM,
    output logic       GHALF
);

    // DONE rises 28 edges after the release: 12 with RSTG high, 4 to settle, 2 a bit. With
    // GAINCAL it rises 57 edges later: three rounds of 4 edges of reset, 3 to settle and 12.
    localparam int RSTG_CYCLES         = 12;  // rising edges after release with the core in reset
    localparam int SETTLE_CYCLES       = 4;   // cycles from RSTG falling to the first offset trial
    localparam int TEST_CYCLES         = 4;   // rising edges of each test reset
    localparam int TEST_SETTLE_CYCLES  = 3;   // cycles from RSTG falling to the first gain trial
    localparam int RECAL_CYCLES        = 4;   // rising edges of the reset before the second offset search
    localparam int RECAL_SETTLE_CYCLES = 3;   // cycles from RSTG falling to its first trial
    localparam int SYNC_STAGES         = 2;   // reset synchroniser, counted inside RSTG_CYCLES

    typedef enum logic [2:0] {
        S_RESET  = 3'd0,  // RSTG high, counting
        S_SETTLE = 3'd1,  // RSTG low, counting
        S_TRIAL  = 3'd2,  // bit set, CMPEN high: analog settles, comparator decides at the next edge
        S_READ   = 3'd3,  // CMPEN low: Q holds the decision, read at the next edge
        S_DONE   = 3'd4
    } state_t;

    // search under way
    typedef enum logic [1:0] {
        P_OFFSET = 2'd0,  // TRIM, first search
        P_PLUS   = 2'd1,  // GTRIM, GA1 at M + d
        P_MINUS  = 2'd2,  // GTRIM, GA1 at M - d
        P_RECAL  = 2'd3   // TRIM again, after the gain trim
    } phase_t;

    logic [SYNC_STAGES-1:0] sync;   // asynchronous assertion, synchronous release
    logic                   run;
    state_t                 state;
    phase_t                 phase;
    logic [3:0]             count;
    logic [3:0]             reset_last;
    logic [3:0]             settle_last;
    logic [5:0]             mask;   // one-hot: the bit under trial
    logic [5:0]             plus;   // gain code of the (+) search
    logic                   gain_search;
    logic [5:0]             trim_kept;
    logic [5:0]             gtrim_kept;
    logic [6:0]             sum;

    assign run = sync[SYNC_STAGES-1];

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) sync <= '0;
        else        sync <= {sync[SYNC_STAGES-2:0], 1'b1};
    end

    // last count of each reset and settle phase
    always_comb begin
        case (phase)
            P_PLUS, P_MINUS: begin
                reset_last  = 4'(TEST_CYCLES - 1);
                settle_last = 4'(TEST_SETTLE_CYCLES - 1);
            end
            P_RECAL: begin
                reset_last  = 4'(RECAL_CYCLES - 1);
                settle_last = 4'(RECAL_SETTLE_CYCLES - 1);
            end
            default: begin
                reset_last  = 4'(RSTG_CYCLES - SYNC_STAGES - 1);
                settle_last = 4'(SETTLE_CYCLES - 1);
            end
        endcase
    end

    // Clear the bit under trial if Q = 1 (VOUT > VREF). A higher code raises VOUT in every
    // search: TRIM through the DAC, GTRIM through K and so the test product in both polarities.
    assign gain_search = phase == P_PLUS || phase == P_MINUS;
    assign trim_kept   = Q ? (TRIM & ~mask) : TRIM;
    assign gtrim_kept  = Q ? (GTRIM & ~mask) : GTRIM;

    // both gain codes, the (-) one as it is decided
    assign sum = {1'b0, plus} + {1'b0, gtrim_kept};

    // CMPEN is a flop output, so it moves just after a rising edge while CLK is high, and the
    // clock gate (a latch transparent while CLK is low) passes only whole CLK pulses.
    // GEN holds the mode from the sampling edge until DONE.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            state <= S_RESET;
            phase <= P_OFFSET;
            count <= 4'd0;
            mask  <= 6'b100000;
            plus  <= 6'b100000;
            TRIM  <= 6'b100000;
            RSTG  <= 1'b1;
            CMPEN <= 1'b0;
            DONE  <= 1'b0;
            HALF  <= 1'b0;
            GEN   <= 1'b0;
            GTEST <= 1'b0;
            GPOL  <= 1'b0;
            GIR   <= 1'b0;
            GTRIM <= 6'b100000;
            GHALF <= 1'b1;
        end else if (run) begin
            case (state)
                // End each reset. The generator moves to the level of the next reset on this
                // edge, so that it settles while the gates float.
                S_RESET: begin
                    if (count == reset_last) begin
                        RSTG  <= 1'b0;
                        count <= 4'd0;
                        state <= S_SETTLE;
                        case (phase)
                            P_OFFSET: if (GEN) GTEST <= 1'b1;
                            P_PLUS:   GPOL <= 1'b1;
                            P_MINUS: begin
                                GTEST <= 1'b0;
                                GPOL  <= 1'b0;
                            end
                            default: ;
                        endcase
                    end else begin
                        count <= count + 4'd1;
                    end
                end
                S_SETTLE: begin
                    if (count == settle_last) begin
                        // MSB trial (already set since the reset)
                        if (gain_search) GTRIM <= GTRIM | mask;
                        else             TRIM  <= TRIM | mask;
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
                // decide the bit, then try the next one or end the search after bit 0
                S_READ: begin
                    if (gain_search) GTRIM <= gtrim_kept | (mask >> 1);
                    else             TRIM  <= trim_kept | (mask >> 1);
                    if (mask != 6'b000001) begin
                        mask  <= mask >> 1;
                        CMPEN <= 1'b1;
                        state <= S_TRIAL;
                    end else begin
                        mask  <= 6'b100000;
                        count <= 4'd0;
                        case (phase)
                            // offset trimmed: test reset (+) with I_R on, or done
                            P_OFFSET: begin
                                HALF <= 1'b1;
                                if (GEN) begin
                                    GHALF <= 1'b0;
                                    GIR   <= 1'b1;
                                    RSTG  <= 1'b1;
                                    phase <= P_PLUS;
                                    state <= S_RESET;
                                end else begin
                                    DONE  <= 1'b1;
                                    state <= S_DONE;
                                end
                            end
                            // keep the (+) code, test reset (-)
                            P_PLUS: begin
                                plus  <= gtrim_kept;
                                GTRIM <= 6'b100000;
                                RSTG  <= 1'b1;
                                phase <= P_MINUS;
                                state <= S_RESET;
                            end
                            // Set the gain knob to the mean of the two codes: sum / 2 for an even
                            // sum, and for an odd one ceil(sum / 2) with the half step off, which
                            // sits half a code lower. Then reset with the test off and restart
                            // the offset trim, because the gain knob moves the offset.
                            P_MINUS: begin
                                GTRIM <= 6'((sum + 7'd1) >> 1);
                                GHALF <= ~sum[0];
                                GIR   <= 1'b0;
                                RSTG  <= 1'b1;
                                HALF  <= 1'b0;
                                TRIM  <= 6'b100000;
                                phase <= P_RECAL;
                                state <= S_RESET;
                            end
                            default: begin
                                HALF  <= 1'b1;
                                DONE  <= 1'b1;
                                GEN   <= 1'b0;
                                state <= S_DONE;
                            end
                        endcase
                    end
                end
                // hold the result, the gain code and its half step included
                S_DONE: begin
                    DONE  <= 1'b1;
                    CMPEN <= 1'b0;
                    RSTG  <= 1'b0;
                    HALF  <= 1'b1;
                    GEN   <= 1'b0;
                    GTEST <= 1'b0;
                    GPOL  <= 1'b0;
                    GIR   <= 1'b0;
                end
                default: begin                  // unreachable codes: restart the search
                    state <= S_RESET;
                    phase <= P_OFFSET;
                    count <= 4'd0;
                    mask  <= 6'b100000;
                    plus  <= 6'b100000;
                    TRIM  <= 6'b100000;
                    RSTG  <= 1'b1;
                    CMPEN <= 1'b0;
                    DONE  <= 1'b0;
                    HALF  <= 1'b0;
                    GTEST <= 1'b0;
                    GPOL  <= 1'b0;
                    GIR   <= 1'b0;
                    GTRIM <= 6'b100000;
                    GHALF <= 1'b1;
                end
            endcase
        end else if (sync[SYNC_STAGES-2]) begin
            // sample the mode on the edge that ends the synchroniser
            GEN <= GAINCAL;
        end
    end

endmodule
