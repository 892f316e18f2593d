// dtm_cal_tb: self-checking bench of the calibration FSM

`timescale 1ns / 1ps

module dtm_cal_tb;

    localparam real T_CLK       = 1000.0;   // ns, 1 MHz
    localparam real T_CMP       = 80.0;     // ns, comparator decision to Q
    localparam real T_REL       = 11000.0;  // ns, RST_N release after the start of the ramp
    localparam int  DONE_EDGE   = 28;       // rising edges from the release to DONE
    localparam int  RSTG_EDGE   = 12;       // rising edges from the release to RSTG falling
    localparam int  SETTLE      = 4;        // cycles from RSTG falling to the first trial
    localparam int  MAX_EDGES   = 100;
    localparam int  SEED        = 20261225;
    localparam int  RANDOM_RUNS = 400;      // each corner
    localparam real SPAN_MV     = 250.0;    // random offsets within +-250 mV, past the trim span

    // trim LSB at VOUT, extracted core, dacstep at each sign-off corner
    localparam int  CORNERS = 3;
    string corner_name[CORNERS]   = '{"tt_1v80_27c", "ss_1v62_0c", "ff_1v98_85c"};
    real   corner_lsb_mv[CORNERS] = '{4.92, 4.70, 5.21};

    logic       clk_en;
    logic       CLK, RST_N, Q;
    wire        DONE, CMPEN, RSTG;
    wire  [5:0] TRIM;

    int         failures;
    int         runs;
    int         edges;
    int         decisions;
    int         cmpen_rise[$];
    int         cmpen_fall[$];
    real        worst_residual_lsb;

    dtm_cal dut (
        .CLK(CLK), .RST_N(RST_N), .Q(Q),
        .DONE(DONE), .CMPEN(CMPEN), .RSTG(RSTG), .TRIM(TRIM)
    );

    // clock, low while clk_en is not 1
    initial begin
        CLK = 1'b0;
        forever begin
            #(T_CLK / 2.0);
            if (clk_en === 1'b1) CLK = ~CLK;
            else                 CLK = 1'b0;
        end
    end

    always @(posedge CLK) edges <= edges + 1;

    // analog path: offset, DAC and amplifier as VOUT - VREF in mV
    // The half unit sinks from OUTY until DONE, so the search trips half an LSB higher than
    // the output ends, and the final code is the one nearest the null.
    real offset_mv;
    real lsb_mv;

    function automatic real vout_mv(input logic [5:0] code, input logic done);
        return offset_mv + (real'(code) - 32.0 - (done === 1'b1 ? 0.0 : 0.5)) * lsb_mv;
    endfunction

    function automatic real magnitude(input real v);
        return v < 0.0 ? -v : v;
    endfunction

    function automatic int nearest_code();
        nearest_code = 0;
        for (int c = 1; c < 64; c++)
            if (magnitude(vout_mv(6'(c), 1'b1)) < magnitude(vout_mv(6'(nearest_code), 1'b1)))
                nearest_code = c;
    endfunction

    // comparator: clock gate latch, decision on CLKC's rising edge, Q = VOUT > VREF
    logic gate_q;
    always @* if (!CLK) gate_q = CMPEN;
    wire CLKC = CLK & gate_q;

    real t_trim_change;
    real t_rstg_fall;
    always @(TRIM) t_trim_change = $realtime;
    always @(negedge RSTG) t_rstg_fall = $realtime;

    always @(posedge CLKC) begin : decide
        logic q_new;
        decisions = decisions + 1;
        q_new = vout_mv(TRIM, DONE) > 0.0;
        if ($realtime - t_trim_change < T_CLK - 1.0) begin
            failures++;
            $display("FAIL t=%0t: decision only %0.1f ns after TRIM moved", $time,
                     $realtime - t_trim_change);
        end
        if (RSTG !== 1'b0 || $realtime - t_rstg_fall < SETTLE * T_CLK - 1.0) begin
            failures++;
            $display("FAIL t=%0t: decision with RSTG=%b or within %0d cycles of its fall", $time,
                     RSTG, SETTLE);
        end
        Q <= #(T_CMP) q_new;
    end

    // check that CMPEN moves only while CLK is high, for a glitch-free gate
    always @(CMPEN) if (RST_N === 1'b1 && CLK !== 1'b1 && $time > 0) begin
        failures++;
        $display("FAIL t=%0t: CMPEN moved while CLK low", $time);
    end

    function automatic int count_xz(input logic [8:0] v);
        count_xz = 0;
        for (int i = 0; i < 9; i++) if (v[i] !== 1'b0 && v[i] !== 1'b1) count_xz++;
    endfunction

    task automatic check_reset_values(string where);
        if (RSTG !== 1'b1 || TRIM !== 6'b100000 || DONE !== 1'b0 || CMPEN !== 1'b0) begin
            failures++;
            $display("FAIL %s: reset values RSTG=%b TRIM=%b DONE=%b CMPEN=%b", where,
                     RSTG, TRIM, DONE, CMPEN);
        end
    endtask

    task automatic fail(string name, string what);
        failures++;
        $display("FAIL %s (offset %0.3f mV, LSB %0.2f mV): %s", name, offset_mv, lsb_mv, what);
    endtask

    // Run one calibration: RST_N low at the start of a ramp, released T_REL later, then
    // followed edge by edge (sampled 1 ns after each rising edge) to DONE and 10 cycles of hold.
    task automatic calibrate(real off_mv, string name, bit verbose);
        int  rel_edge, done_edge, rstg_fall_edge, guard, code;
        real residual_lsb;
        logic [5:0] trim_done;
        logic rstg_before, cmpen_before, done_before;

        cmpen_rise.delete();
        cmpen_fall.delete();
        offset_mv = off_mv;
        decisions = 0;
        RST_N = 1'b0;
        edges = 0;
        #1;
        check_reset_values({name, " (RST_N low)"});
        #(T_REL - 1.0);
        RST_N = 1'b1;
        rel_edge = edges;
        rstg_fall_edge = -1;
        done_edge = -1;
        guard = 0;

        // follow the sequence to DONE
        while (DONE !== 1'b1 && guard < 2 * MAX_EDGES) begin
            rstg_before  = RSTG;
            cmpen_before = CMPEN;
            done_before  = DONE;
            @(posedge CLK); #1;
            guard++;
            if (rstg_before === 1'b1 && RSTG === 1'b0) rstg_fall_edge = edges;
            if (cmpen_before === 1'b0 && CMPEN === 1'b1) cmpen_rise.push_back(edges);
            if (cmpen_before === 1'b1 && CMPEN === 1'b0) cmpen_fall.push_back(edges);
            if (done_before === 1'b0 && DONE === 1'b1) done_edge = edges;
            if (RSTG === 1'b1 && CMPEN === 1'b1) fail(name, "CMPEN high while RSTG high");
            if (count_xz({DONE, CMPEN, RSTG, TRIM}) != 0)
                fail(name, $sformatf("unknown output at edge %0d", edges));
        end
        runs++;
        if (DONE !== 1'b1) begin
            fail(name, $sformatf("no DONE within %0d edges", 2 * MAX_EDGES));
            return;
        end

        // check DONE's edge and the sequence before it
        if (done_edge - rel_edge < DONE_EDGE)
            fail(name, $sformatf("DONE early, %0d edges after release (%0d wanted)",
                                 done_edge - rel_edge, DONE_EDGE));
        if (done_edge - rel_edge > DONE_EDGE)
            fail(name, $sformatf("DONE late, %0d edges after release (%0d wanted)",
                                 done_edge - rel_edge, DONE_EDGE));
        if (done_edge >= MAX_EDGES)
            fail(name, $sformatf("DONE at edge %0d of the ramp", done_edge));
        if (rstg_fall_edge - rel_edge != RSTG_EDGE)
            fail(name, $sformatf("RSTG fell %0d edges after release (%0d wanted)",
                                 rstg_fall_edge - rel_edge, RSTG_EDGE));
        if (cmpen_rise.size() != 6 || cmpen_fall.size() != 6) begin
            fail(name, $sformatf("%0d CMPEN pulses (6 wanted)", cmpen_rise.size()));
        end else begin
            if (cmpen_rise[0] - rstg_fall_edge != SETTLE)
                fail(name, $sformatf("first trial %0d cycles after RSTG fell (%0d wanted)",
                                     cmpen_rise[0] - rstg_fall_edge, SETTLE));
            for (int k = 0; k < 6; k++) if (cmpen_fall[k] - cmpen_rise[k] != 1)
                fail(name, $sformatf("CMPEN pulse %0d lasts %0d cycles", k,
                                     cmpen_fall[k] - cmpen_rise[k]));
        end
        if (CMPEN !== 1'b0 || RSTG !== 1'b0)
            fail(name, $sformatf("at DONE CMPEN=%b RSTG=%b", CMPEN, RSTG));

        // check the final code against the nearest one
        code = nearest_code();
        residual_lsb = vout_mv(TRIM, 1'b1) / lsb_mv;
        if (TRIM !== 6'(code) &&
            magnitude(vout_mv(TRIM, 1'b1)) > magnitude(vout_mv(6'(code), 1'b1)) + 1.0e-6)
            fail(name, $sformatf("TRIM %0d, nearest code %0d", TRIM, code));
        if (code > 0 && code < 63 && magnitude(residual_lsb) > worst_residual_lsb)
            worst_residual_lsb = magnitude(residual_lsb);

        // hold: 10 cycles with the clock running and Q toggled behind the FSM's back
        trim_done = TRIM;
        repeat (10) begin
            @(negedge CLK); Q = ~Q;
            if (DONE !== 1'b1 || TRIM !== trim_done || CMPEN !== 1'b0 || RSTG !== 1'b0)
                fail(name, "outputs moved after DONE");
        end
        if (decisions != 6)
            fail(name, $sformatf("%0d comparator decisions (6 wanted)", decisions));
        if (verbose)
            $display("  %-24s offset %8.3f mV  TRIM %2d (nearest %2d)  residual %5.2f LSB  DONE %0d edges after release",
                     name, off_mv, TRIM, code, residual_lsb, done_edge - rel_edge);
    endtask

    // run
    int  seed;
    real off;

    initial begin
        failures = 0;
        runs = 0;
        edges = 0;
        decisions = 0;
        offset_mv = 0.0;
        t_trim_change = 0.0;
        t_rstg_fall = 0.0;
        seed = SEED;

        // start in reset with the clock held, so that no decision is taken on unknown state
        clk_en = 1'b0;
        RST_N = 1'b0;
        Q = 1'b0;
        #(2.0 * T_CLK);
        check_reset_values("start");
        clk_en = 1'b1;

        foreach (corner_name[n]) begin
            int corner_failures, corner_runs;
            corner_failures = failures;
            corner_runs = runs;
            lsb_mv = corner_lsb_mv[n];
            worst_residual_lsb = 0.0;
            $display("corner %s: trim LSB %0.2f mV, span %0.1f to %0.1f mV", corner_name[n],
                     lsb_mv, -32.0 * lsb_mv, 31.0 * lsb_mv);

            // sweep every trip point: offsets of whole LSB put a step between two codes
            for (int t = 0; t <= 64; t++) begin
                @(negedge CLK); #(T_CLK / 2.0 - 500.0);
                calibrate((33.0 - real'(t)) * lsb_mv, $sformatf("trip %0d", t), t % 16 == 0);
            end

            // sweep ties: offsets of half an LSB, and just either side of them
            for (int t = -70; t <= 70; t++) begin
                @(negedge CLK);
                calibrate((real'(t) + 0.5) * lsb_mv, $sformatf("tie %0d", t), 1'b0);
                @(negedge CLK);
                calibrate((real'(t) + 0.499) * lsb_mv, $sformatf("below tie %0d", t), 1'b0);
                @(negedge CLK);
                calibrate((real'(t) + 0.501) * lsb_mv, $sformatf("above tie %0d", t), 1'b0);
            end
            $display("  trip points and ties swept: %0d runs, %0d failures", runs - corner_runs,
                     failures - corner_failures);

            // draw offsets across and beyond the trim span
            for (int r = 0; r < RANDOM_RUNS; r++) begin
                off = SPAN_MV * (2.0 * real'($urandom(seed) % 1000001) / 1000000.0 - 1.0);
                seed = seed + 7919;
                @(negedge CLK);
                calibrate(off, $sformatf("random %0d", r), r % 100 == 0);
            end

            // far past either end
            @(negedge CLK); calibrate( 1000.0, "offset +1 V", 1'b1);
            @(negedge CLK); calibrate(-1000.0, "offset -1 V", 1'b1);

            $display("corner %s: %0d runs, %0d failures, worst residual inside the span %0.3f LSB",
                     corner_name[n], runs - corner_runs, failures - corner_failures, worst_residual_lsb);
        end
        lsb_mv = corner_lsb_mv[0];

        // recalibrate with a second RST_N pulse after DONE, released mid-cycle
        $display("recalibration and reset cases at %s", corner_name[0]);
        @(negedge CLK); #123;
        calibrate(-46.2, "recalibration A", 1'b1);
        #217;
        RST_N = 1'b0;
        #1 check_reset_values("second RST_N pulse");
        #400 RST_N = 1'b1;
        begin : recal
            int guard;
            offset_mv = 38.4;
            decisions = 0;
            guard = 0;
            while (DONE !== 1'b1 && guard < 200) begin @(posedge CLK); guard++; end
            #1;
            runs++;
            if (DONE !== 1'b1 || TRIM !== 6'(nearest_code()) || decisions != 6)
                fail("recalibration B", $sformatf("DONE=%b TRIM=%0d (nearest %0d) decisions %0d",
                                                  DONE, TRIM, nearest_code(), decisions));
            else
                $display("  %-24s offset %8.3f mV  TRIM %2d (nearest %2d)  DONE %0d edges after release",
                         "recalibration B", offset_mv, TRIM, nearest_code(), guard);
        end

        // assert RST_N in the middle of a search, then run a clean calibration
        @(negedge CLK);
        offset_mv = -109.7;
        RST_N = 1'b0;
        #(T_REL);
        RST_N = 1'b1;
        repeat (22) @(posedge CLK);
        #300;
        RST_N = 1'b0;
        #1 check_reset_values("RST_N mid-search");
        @(posedge CLK); #1 check_reset_values("RST_N mid-search, one edge later");
        @(negedge CLK);
        calibrate(-109.7, "after mid-search reset", 1'b1);

        // stop the clock after DONE: the outputs hold
        begin : stopped
            logic [8:0] held;
            held = {DONE, CMPEN, RSTG, TRIM};
            @(negedge CLK);
            clk_en = 1'b0;
            Q = ~Q;
            #(50.0 * T_CLK);
            if ({DONE, CMPEN, RSTG, TRIM} !== held) fail("clock stopped", "outputs moved");
            clk_en = 1'b1;
        end

        $display("runs = %0d", runs);
        $display("failures = %0d", failures);
        $display("bench: %s", failures == 0 ? "pass" : "fail");
        $finish;
    end

    // watchdog: a hung bench prints no figure
    initial begin
        #(5.0e5 * T_CLK);
        $display("FAIL watchdog: bench did not finish");
        $fatal(1);
    end

endmodule
