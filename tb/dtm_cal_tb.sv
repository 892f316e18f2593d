// dtm_cal_tb: self-checking bench of the calibration FSM

`timescale 1ns / 1ps

module dtm_cal_tb;

    localparam real T_CLK   = 1000.0;   // ns, 1 MHz
    localparam real T_CMP   = 80.0;     // ns, comparator decision to Q (spec: within ~100 ns)
    localparam real T_REL   = 11000.0;  // ns, RST_N release after the start of the ramp
    localparam int  MAX_CYC = 100;      // limit on done_cycles

    logic       clk_en;
    logic       CLK, RST_N, Q;
    wire        DONE, CMPEN, RSTG;
    wire  [5:0] TRIM;

    real        offset;                 // LSB
    int         failures;
    int         reset_x_outputs;
    int         done_cycles_nominal;
    int         edges;                  // rising CLK edges since the start of the current run

    dtm_cal dut (
        .CLK(CLK), .RST_N(RST_N), .Q(Q),
        .DONE(DONE), .CMPEN(CMPEN), .RSTG(RSTG), .TRIM(TRIM)
    );

    // ---- clock: free-running while clk_en, low otherwise --------------------------------------
    initial begin
        CLK = 1'b0;
        forever begin
            #(T_CLK / 2.0);
            if (clk_en === 1'b1) CLK = ~CLK;
            else                 CLK = 1'b0;
        end
    end

    always @(posedge CLK) edges <= edges + 1;

    // ---- comparator model: latch-based clock gate, decision on the rising edge of CLKC --------
    // The analog is modelled in LSB of the trim at VOUT: VOUT - VREF = (TRIM - 32 + offset) LSB.
    // The DAC's half unit puts the trip point half an LSB above the output's zero, so
    // Q = (TRIM + offset > 32.5) and the search ends on round(32 - offset), clamped to 0..63
    // (a tie rounds down). Q follows the decision T_CMP later and holds.
    logic gate_q;
    always @* if (!CLK) gate_q = CMPEN;          // transparent while CLK is low
    wire CLKC = CLK & gate_q;

    real t_trim_change;
    real t_rstg_fall;
    int  decisions;
    always @(TRIM) t_trim_change = $realtime;
    always @(negedge RSTG) t_rstg_fall = $realtime;

    always @(posedge CLKC) begin : decide
        logic q_new;
        decisions = decisions + 1;
        q_new = (real'(TRIM) + offset > 32.5);
        if ($realtime - t_trim_change < T_CLK - 1.0) begin
            failures++;
            $display("FAIL t=%0t: decision only %0.1f ns after TRIM moved", $time,
                     $realtime - t_trim_change);
        end
        if (RSTG !== 1'b0 || $realtime - t_rstg_fall < 4.0 * T_CLK - 1.0) begin
            failures++;
            $display("FAIL t=%0t: decision with RSTG=%b or within 4 cycles of its fall", $time, RSTG);
        end
        Q <= #(T_CMP) q_new;
    end

    // CMPEN must only move while CLK is high (glitch-free gating).
    always @(CMPEN) if (RST_N === 1'b1 && CLK !== 1'b1 && $time > 0) begin
        failures++;
        $display("FAIL t=%0t: CMPEN moved while CLK low", $time);
    end

    // ---- helpers -----------------------------------------------------------------------------
    function automatic int expected_code(real off);
        int c;
        expected_code = 0;                       // Q = 1 at every code: the search ends at 0
        for (c = 0; c < 64; c++)
            if (!(real'(c) + off > 32.5)) expected_code = c;
    endfunction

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

    // One calibration from RST_N low at t0 (the start of a ramp), release T_REL later.
    // Records the sequence cycle by cycle and checks it; returns the DONE cycle.
    task automatic calibrate(real off, string name, output int cycles);
        int  rel_edge, rstg_fall_edge, cmpen_rise[$], cmpen_fall[$], k, guard;
        logic [5:0] trim_done;
        offset = off;
        RST_N = 1'b0;
        edges = 0;
        #1;
        check_reset_values({name, " (RST_N low)"});
        #(T_REL - 1.0);
        RST_N = 1'b1;
        rel_edge = edges;
        rstg_fall_edge = -1;
        guard = 0;
        // follow the sequence edge by edge (sampled 1 ns after each rising edge)
        while (DONE !== 1'b1 && guard < 2 * MAX_CYC) begin
            logic rstg_before, cmpen_before;
            rstg_before  = RSTG;
            cmpen_before = CMPEN;
            @(posedge CLK); #1;
            guard++;
            if (rstg_before === 1'b1 && RSTG === 1'b0) rstg_fall_edge = edges;
            if (cmpen_before === 1'b0 && CMPEN === 1'b1) cmpen_rise.push_back(edges);
            if (cmpen_before === 1'b1 && CMPEN === 1'b0) cmpen_fall.push_back(edges);
            if (RSTG === 1'b1 && CMPEN === 1'b1) begin
                failures++;
                $display("FAIL %s: CMPEN high while RSTG high", name);
            end
            if (count_xz({DONE, CMPEN, RSTG, TRIM}) != 0) begin
                failures++;
                $display("FAIL %s: unknown output at edge %0d", name, edges);
            end
        end
        cycles = edges;
        if (DONE !== 1'b1) begin
            failures++;
            cycles = 1000;
            $display("FAIL %s: no DONE within %0d cycles", name, 2 * MAX_CYC);
            return;
        end
        // sequence checks
        if (rstg_fall_edge - rel_edge != 12) begin
            failures++;
            $display("FAIL %s: RSTG fell %0d edges after release (12 wanted)", name,
                     rstg_fall_edge - rel_edge);
        end
        if (cmpen_rise.size() != 6 || cmpen_fall.size() != 6) begin
            failures++;
            $display("FAIL %s: %0d CMPEN pulses (6 wanted)", name, cmpen_rise.size());
        end else begin
            if (cmpen_rise[0] - rstg_fall_edge != 4) begin
                failures++;
                $display("FAIL %s: first trial %0d cycles after RSTG fell (4 wanted)", name,
                         cmpen_rise[0] - rstg_fall_edge);
            end
            for (k = 0; k < 6; k++) if (cmpen_fall[k] - cmpen_rise[k] != 1) begin
                failures++;
                $display("FAIL %s: CMPEN pulse %0d lasts %0d cycles", name, k,
                         cmpen_fall[k] - cmpen_rise[k]);
            end
        end
        if (CMPEN !== 1'b0 || RSTG !== 1'b0) begin
            failures++;
            $display("FAIL %s: at DONE CMPEN=%b RSTG=%b", name, CMPEN, RSTG);
        end
        if (TRIM !== 6'(expected_code(off))) begin
            failures++;
            $display("FAIL %s: offset %0.2f LSB gave TRIM %0d, expected %0d", name, off,
                     TRIM, expected_code(off));
        end
        if (cycles >= MAX_CYC) begin
            failures++;
            $display("FAIL %s: DONE after %0d cycles", name, cycles);
        end
        // hold: 10 cycles with the clock running, with Q toggled behind the FSM's back
        trim_done = TRIM;
        repeat (10) begin
            @(negedge CLK); Q = ~Q;
            if (DONE !== 1'b1 || TRIM !== trim_done || CMPEN !== 1'b0 || RSTG !== 1'b0) begin
                failures++;
                $display("FAIL %s: outputs moved after DONE", name);
            end
        end
        if (decisions != 6) begin
            failures++;
            $display("FAIL %s: %0d comparator decisions (6 wanted)", name, decisions);
        end
        $display("  %-28s offset %6.2f LSB  TRIM %2d (expected %2d)  done_cycles %0d", name, off,
                 TRIM, expected_code(off), cycles);
    endtask

    // ---- the run -------------------------------------------------------------------------------
    real offsets[] = '{0.0, 0.3, -0.3, 0.49, -0.51, 3.3, -3.7, 12.6, -17.2, 31.4, -30.6,
                       32.2, -31.2, 45.0, -45.0, 200.0, -200.0};
    int  cyc;
    logic [8:0] snap;

    initial begin
        failures = 0;
        reset_x_outputs = 0;
        done_cycles_nominal = 0;
        edges = 0;
        decisions = 0;
        offset = 0.0;
        t_trim_change = 0.0;
        t_rstg_fall = 0.0;

        // 1. all-X start: RST_N and Q unknown, clock running, flops uninitialised
        RST_N = 1'bx;
        Q = 1'bx;
        clk_en = 1'b1;
        #(5.3 * T_CLK);
        RST_N = 1'b0;                           // asserted asynchronously, between edges
        @(posedge CLK); @(negedge CLK);         // one cycle later
        snap = {DONE, CMPEN, RSTG, TRIM};
        reset_x_outputs = count_xz(snap);
        if (reset_x_outputs != 0)
            $display("FAIL all-X start: outputs %b one cycle after RST_N fell", snap);
        check_reset_values("all-X start");
        Q = 1'b0;

        // 2. each offset from a fresh RST_N low, aligned as the ramp (clock from t0)
        foreach (offsets[i]) begin
            @(negedge CLK); #(T_CLK / 2.0 - 500.0);   // a rising edge is 500 ns away
            decisions = 0;
            calibrate(offsets[i], $sformatf("offset %0.2f", offsets[i]), cyc);
            if (i == 0) done_cycles_nominal = cyc;
        end

        // 3. every trip point: Q = (TRIM >= T) for T = 0..64 (a step as sharp as possible)
        for (int t = 0; t <= 64; t++) begin
            @(negedge CLK);
            decisions = 0;
            // offset such that TRIM + offset > 32.5 exactly when TRIM >= t
            calibrate(32.5 - real'(t) + 0.5, $sformatf("trip %0d", t), cyc);
        end

        // 4. recalibration: second RST_N pulse after DONE, with a new offset, clock not reset
        //    (release not aligned with the clock phase)
        @(negedge CLK); #123;
        decisions = 0;
        calibrate(-9.4, "recalibration A", cyc);
        #217;
        RST_N = 1'b0;
        #1 check_reset_values("second RST_N pulse");
        #400 RST_N = 1'b1;                      // short pulse (0.4 us), mid-cycle
        begin : recal
            int guard;
            offset = 7.8;
            decisions = 0;
            guard = 0;
            while (DONE !== 1'b1 && guard < 200) begin @(posedge CLK); guard++; end
            #1;
            if (DONE !== 1'b1 || TRIM !== 6'(expected_code(7.8)) || decisions != 6) begin
                failures++;
                $display("FAIL recalibration B: DONE=%b TRIM=%0d (expected %0d) decisions %0d",
                         DONE, TRIM, expected_code(7.8), decisions);
            end else
                $display("  %-28s offset %6.2f LSB  TRIM %2d (expected %2d)  cycles after release %0d",
                         "recalibration B", 7.8, TRIM, expected_code(7.8), guard);
        end

        // 5. RST_N asserted in the middle of a search: immediate reset values, then a clean run
        @(negedge CLK);
        offset = -22.3;
        RST_N = 1'b0;
        #(T_REL);
        RST_N = 1'b1;
        repeat (22) @(posedge CLK);
        #300;
        RST_N = 1'b0;                           // mid-search, between edges
        #1 check_reset_values("RST_N mid-search");
        @(posedge CLK); #1 check_reset_values("RST_N mid-search, one edge later");
        @(negedge CLK);
        decisions = 0;
        calibrate(-22.3, "after mid-search reset", cyc);

        // 6. clock stopped after DONE: outputs hold
        begin : stopped
            logic [8:0] held;
            held = {DONE, CMPEN, RSTG, TRIM};
            @(negedge CLK);
            clk_en = 1'b0;
            Q = ~Q;
            #(50.0 * T_CLK);
            if ({DONE, CMPEN, RSTG, TRIM} !== held) begin
                failures++;
                $display("FAIL clock stopped: outputs moved");
            end
            clk_en = 1'b1;
        end

        // figures, last lines, then BENCH PASS or BENCH FAIL (non-zero exit)
        $display("done_cycles = %0d", done_cycles_nominal);
        $display("failures = %0d", failures);
        $display("reset_x_outputs = %0d", reset_x_outputs);
        if (failures == 0 && reset_x_outputs == 0) begin
            $display("BENCH PASS");
            $finish;
        end else begin
            $display("BENCH FAIL");
            $fatal(0);
        end
    end

    // watchdog: a hung bench is a failure, never a pass
    initial begin
        #(20.0 * 1000.0 * T_CLK);
        $display("FAIL watchdog: bench did not finish");
        $display("failures = %0d", failures + 1);
        $display("reset_x_outputs = %0d", reset_x_outputs);
        $display("BENCH FAIL");
        $fatal(0);
    end

endmodule
