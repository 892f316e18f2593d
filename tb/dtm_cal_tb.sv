// dtm_cal_tb: self-checking bench of the calibration FSM

`timescale 1ns / 1ps

module dtm_cal_tb;

    localparam real T_CLK        = 1000.0;   // ns, 1 MHz
    localparam real T_CMP        = 80.0;     // ns, comparator decision to Q
    localparam real T_REL        = 11000.0;  // ns, RST_N release after the start of the ramp
    localparam int  SYNC_EDGE    = 2;        // rising edge after the release that samples GAINCAL
    localparam int  RSTG_EDGE    = 12;       // rising edges from the release to RSTG falling
    localparam int  SETTLE       = 4;        // cycles from RSTG falling to the first offset trial
    localparam int  TEST_EDGES   = 4;        // rising edges of each test reset
    localparam int  TEST_SETTLE  = 3;        // cycles from RSTG falling to the first gain trial
    localparam int  RECAL_EDGES  = 4;        // rising edges of the reset before the second offset search
    localparam int  RECAL_SETTLE = 3;        // cycles from RSTG falling to its first trial
    localparam int  BITS         = 6;
    localparam int  HOLD_EDGES   = 10;       // edges checked after DONE, Q and GAINCAL toggling
    localparam int  MAX_EDGES    = 100;
    localparam int  SEED         = 20261225;
    localparam int  GAIN_SEED    = 20261226;
    localparam int  RANDOM_RUNS  = 400;      // each corner, GAINCAL low
    localparam int  GAIN_RUNS    = 300;      // each corner, GAINCAL high
    localparam int  PAIR_STEPS   = 25;       // pair terms swept at each null position
    localparam real SPAN_MV      = 250.0;    // random offsets within +-250 mV, past the trim span

    // edge plan after the release: first trial of each search, its end, and DONE
    localparam int  TRIAL_OFFSET   = RSTG_EDGE + SETTLE;                          // 16
    localparam int  DONE_EDGE      = TRIAL_OFFSET + 2 * BITS;                     // 28
    localparam int  TRIAL_PLUS     = DONE_EDGE + TEST_EDGES + TEST_SETTLE;        // 35
    localparam int  END_PLUS       = TRIAL_PLUS + 2 * BITS;                       // 47
    localparam int  TRIAL_MINUS    = END_PLUS + TEST_EDGES + TEST_SETTLE;         // 54
    localparam int  END_MINUS      = TRIAL_MINUS + 2 * BITS;                      // 66
    localparam int  TRIAL_RECAL    = END_MINUS + RECAL_EDGES + RECAL_SETTLE;      // 73
    localparam int  GAIN_DONE_EDGE = TRIAL_RECAL + 2 * BITS;                      // 85

    // trim LSB at VOUT, extracted core, dacstep at each sign-off corner
    localparam int  CORNERS = 3;
    string corner_name[CORNERS]   = '{"tt_1v80_27c", "ss_1v62_0c", "ff_1v98_85c"};
    real   corner_lsb_mv[CORNERS] = '{4.92, 4.70, 5.21};

    // nulls on the half-step grid at which L is swept: near the low end, on a setting, between
    // two, and near the high end
    real   pair_nulls[5] = '{3.3, 40.0, 64.5, 87.25, 119.7};

    // gain path in the test: VOUT - VREF = residual + P*(K/K_TARGET - 1) +- L
    localparam real P_MV      = 330.0;
    localparam real K_TARGET  = 10.0;      // /V
    localparam real K_LOW     = 8.2;       // untrimmed K over corners, mismatch and IREF
    localparam real K_HIGH    = 12.2;
    localparam real ARM       = 2.0;       // divider's lower arm at GTRIM = 32, in units of its resistor
    localparam real ARM_STEP  = 0.0182;    // lower arm per GTRIM code
    localparam real ARM_HALF  = 0.0091;    // lower arm added with GHALF low, half a code
    localparam real UPPER     = 15.5;      // divider's upper arm
    localparam real PAIR_SPAN = 0.06;      // pair term L drawn within +-6 % of P
    localparam real COMPARATOR_MV = 5.0;   // comparator's own offset drawn within +-5 mV

    logic        clk_en;
    logic        CLK, RST_N, Q, GAINCAL;
    wire         DONE, CMPEN, RSTG, HALF, GEN, GTEST, GPOL, GIR, GHALF;
    wire  [5:0]  TRIM, GTRIM;

    int          failures;
    int          runs;
    int          edges;
    int          decisions;
    int          decisions_plus;
    int          decisions_minus;
    int          cmpen_rise[$];
    int          cmpen_fall[$];
    int          rstg_fall[$];
    real         worst_residual_lsb;
    int          gain_inside;
    int          gain_nearest;
    int          gain_odd;
    real         worst_distance;
    real         worst_shift;
    real         worst_k_error_pct;
    int          second_moved;
    int          done_cycle[2];

    dtm_cal dut (
        .CLK(CLK), .RST_N(RST_N), .Q(Q), .GAINCAL(GAINCAL),
        .DONE(DONE), .CMPEN(CMPEN), .RSTG(RSTG), .TRIM(TRIM), .HALF(HALF),
        .GEN(GEN), .GTEST(GTEST), .GPOL(GPOL), .GIR(GIR), .GTRIM(GTRIM), .GHALF(GHALF)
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

    function automatic logic [20:0] outputs();
        return {DONE, CMPEN, RSTG, TRIM, HALF, GEN, GTEST, GPOL, GIR, GTRIM, GHALF};
    endfunction

    // analog path: offset, DAC, gain knob and amplifier as VOUT - VREF in mV
    // The half unit sinks from OUTY while HALF is low, so each offset search trips half an LSB
    // higher than the output ends, and the final code is the one nearest the null. The divider
    // scales everything ahead of it, the comparator's own offset not.
    real offset_mv;
    real comparator_mv;
    real lsb_mv;
    real k_untrimmed;
    real pair_mv;

    function automatic real magnitude(input real v);
        return v < 0.0 ? -v : v;
    endfunction

    function automatic real divider_gain(input logic [5:0] gtrim, input logic ghalf);
        return 1.0 + UPPER / (ARM + ARM_STEP * (32.0 - real'(gtrim))
                              + ARM_HALF * (ghalf === 1'b1 ? 0.0 : 1.0));
    endfunction

    // The half step is half a code, so the settings sit on one grid of half steps,
    // h = 2 GTRIM + GHALF - 1, and the lower arm is linear in h.
    function automatic real setting(input logic [5:0] gtrim, input logic ghalf);
        return 2.0 * real'(gtrim) + (ghalf === 1'b1 ? 1.0 : 0.0) - 1.0;
    endfunction

    function automatic real divider_at(input real h);
        return 1.0 + UPPER / (ARM + ARM_HALF * (64.0 - h));
    endfunction

    function automatic real k_of(input logic [5:0] gtrim, input logic ghalf);
        return k_untrimmed * divider_gain(gtrim, ghalf) / divider_gain(6'd32, 1'b1);
    endfunction

    function automatic real offset_path_mv(input logic [5:0] trim, input logic half,
                                           input logic [5:0] gtrim, input logic ghalf);
        real scale;
        scale = divider_gain(gtrim, ghalf) / divider_gain(6'd32, 1'b1);
        return scale * (offset_mv - comparator_mv
                        + (real'(trim) - 32.0 - (half === 1'b1 ? 0.0 : 0.5)) * lsb_mv)
               + comparator_mv;
    endfunction

    // The A pair's gates follow the generator while RSTG is high and hold its level once RSTG
    // falls. Sample them mid-cycle, because the FSM moves the generator on the edge that ends
    // the reset and the gates must keep the level from before it.
    logic gate_test;
    logic gate_polarity;
    always @(negedge CLK) if (RSTG === 1'b1) begin
        gate_test = GTEST;
        gate_polarity = GPOL;
    end

    // VOUT - VREF with the test levels held on the gates: the test product with K through the
    // divider, the pair term with the polarity's sign, and I_R nulling P at the target
    function automatic real gain_vout_mv(input logic [5:0] trim, input logic half,
                                         input logic [5:0] gtrim, input logic ghalf,
                                         input logic polarity, input logic ir);
        return offset_path_mv(trim, half, 6'd32, 1'b1) + P_MV * k_of(gtrim, ghalf) / K_TARGET
               + (polarity === 1'b1 ? -pair_mv : pair_mv) - (ir === 1'b1 ? P_MV : 0.0);
    endfunction

    // the comparator's input from the present outputs and the gates
    function automatic real vout_mv();
        if (gate_test === 1'b1)
            return gain_vout_mv(TRIM, HALF, GTRIM, GHALF, gate_polarity, GIR);
        return offset_path_mv(TRIM, HALF, GTRIM, GHALF) - (GIR === 1'b1 ? P_MV : 0.0);
    endfunction

    // offset code nearest the null, half unit on, at a given gain setting
    function automatic int nearest_code(input logic [5:0] gtrim, input logic ghalf);
        nearest_code = 0;
        for (int c = 1; c < 64; c++)
            if (magnitude(offset_path_mv(6'(c), 1'b1, gtrim, ghalf)) <
                magnitude(offset_path_mv(6'(nearest_code), 1'b1, gtrim, ghalf)))
                nearest_code = c;
    endfunction

    // one gain search's code in the model: the highest code whose trial (half step off) is not
    // above the null, as the comparator decides it
    function automatic int search_code(input logic [5:0] trim, input logic polarity);
        search_code = 0;
        for (int c = 1; c < 64; c++)
            if (!(gain_vout_mv(trim, 1'b1, 6'(c), 1'b0, polarity, 1'b1) > 0.0)) search_code = c;
    endfunction

    // position h of the null on the half-step grid with a pair term, by bisection
    function automatic real null_position(input real residual_mv, input real term_mv);
        real low, high, middle;
        low = -60.0;
        high = 240.0;
        for (int i = 0; i < 80; i++) begin
            middle = (low + high) / 2.0;
            if (residual_mv + P_MV * (k_untrimmed * divider_at(middle) /
                                      (divider_gain(6'd32, 1'b1) * K_TARGET) - 1.0)
                + term_mv > 0.0)
                high = middle;
            else
                low = middle;
        end
        return (low + high) / 2.0;
    endfunction

    // comparator: clock gate latch, decision on CLKC's rising edge, Q = VOUT > VREF
    logic gate_q;
    always @* if (!CLK) gate_q = CMPEN;
    wire CLKC = CLK & gate_q;

    real t_analog_change;
    real t_rstg_fall;
    real t_done;
    always @(TRIM or GTRIM or HALF or GHALF or GTEST or GPOL or GIR) t_analog_change = $realtime;
    always @(negedge RSTG) t_rstg_fall = $realtime;
    always @(posedge DONE) t_done = $realtime;

    always @(posedge CLKC) begin : decide
        logic q_new;
        decisions = decisions + 1;
        q_new = vout_mv() > 0.0;
        if ($realtime - t_analog_change < T_CLK - 1.0) begin
            failures++;
            $display("FAIL t=%0t: decision only %0.1f ns after a trim output moved", $time,
                     $realtime - t_analog_change);
        end
        if (RSTG !== 1'b0 || $realtime - t_rstg_fall < TEST_SETTLE * T_CLK - 1.0) begin
            failures++;
            $display("FAIL t=%0t: decision with RSTG=%b or within %0d cycles of its fall", $time,
                     RSTG, TEST_SETTLE);
        end
        if (gate_test !== GIR) begin
            failures++;
            $display("FAIL t=%0t: decision with test levels %b on the gates and I_R %b", $time,
                     gate_test, GIR);
        end
        if (gate_test === 1'b1 && gate_polarity === 1'b0) decisions_plus++;
        if (gate_test === 1'b1 && gate_polarity === 1'b1) decisions_minus++;
        Q <= #(T_CMP) q_new;
    end

    // check that CMPEN moves only while CLK is high, for a glitch-free gate
    always @(CMPEN) if (RST_N === 1'b1 && CLK !== 1'b1 && $time > 0) begin
        failures++;
        $display("FAIL t=%0t: CMPEN moved while CLK low", $time);
    end

    function automatic int count_xz(input logic [20:0] v);
        count_xz = 0;
        for (int i = 0; i < 21; i++) if (v[i] !== 1'b0 && v[i] !== 1'b1) count_xz++;
    endfunction

    localparam logic [20:0] RESET_OUTPUTS = {1'b0, 1'b0, 1'b1, 6'b100000, 1'b0, 1'b0, 1'b0,
                                             1'b0, 1'b0, 6'b100000, 1'b1};

    function automatic string fields(input logic [20:0] v);
        return $sformatf("%b %b %b %b %b %b %b %b %b %b %b", v[20], v[19], v[18], v[17:12], v[11],
                         v[10], v[9], v[8], v[7], v[6:1], v[0]);
    endfunction

    task automatic check_reset_values(string where);
        if (outputs() !== RESET_OUTPUTS) begin
            failures++;
            $display("FAIL %s: reset values DONE CMPEN RSTG TRIM HALF GEN GTEST GPOL GIR GTRIM GHALF = %s",
                     where, fields(outputs()));
        end
    endtask

    task automatic fail(string name, string what);
        failures++;
        $display("FAIL %s (offset %0.3f mV, LSB %0.2f mV, K_u %0.3f /V, L %0.3f mV): %s", name,
                 offset_mv, lsb_mv, k_untrimmed, pair_mv, what);
    endtask

    // Expected outputs from the edge plan alone. TRIM and GTRIM follow Q as read on each
    // decision's next edge.
    logic [5:0] ref_trim;
    logic [5:0] ref_gtrim;
    logic [5:0] ref_plus;
    logic       ref_ghalf;

    function automatic bit in_window(input int k, input int first, input int last);
        return k >= first && k < last;
    endfunction

    function automatic bit trial_edge(input int k, input int first);
        return in_window(k, first, first + 2 * BITS) && (k - first) % 2 == 0;
    endfunction

    // one search's code at edge k: set each bit on its trial edge, clear it on the next but one
    function automatic logic [5:0] ref_search(input logic [5:0] code, input int k, input int first,
                                              input logic q);
        int n;
        n = k - first;
        if (n >= 2 && n <= 2 * BITS && n % 2 == 0) begin
            if (q) code[BITS - n / 2] = 1'b0;
            if (n < 2 * BITS) code[BITS - 1 - n / 2] = 1'b1;
        end
        return code;
    endfunction

    task automatic ref_step(input int k, input bit mode, input logic q);
        int sum;
        ref_trim = ref_search(ref_trim, k, TRIAL_OFFSET, q);
        if (mode) begin
            ref_gtrim = ref_search(ref_gtrim, k, TRIAL_PLUS, q);
            if (k == END_PLUS) begin
                ref_plus = ref_gtrim;
                ref_gtrim = 6'b100000;
            end
            ref_gtrim = ref_search(ref_gtrim, k, TRIAL_MINUS, q);
            if (k == END_MINUS) begin
                sum = int'(ref_plus) + int'(ref_gtrim);
                ref_gtrim = 6'((sum + 1) / 2);
                ref_ghalf = sum % 2 == 0;
                ref_trim = 6'b100000;
            end
            ref_trim = ref_search(ref_trim, k, TRIAL_RECAL, q);
        end
    endtask

    function automatic logic [20:0] expected(input int k, input bit mode);
        logic done, cmpen, rstg, half, gen, gtest, gpol, gir, ghalf;
        rstg  = k < RSTG_EDGE ||
                (mode && (in_window(k, DONE_EDGE, DONE_EDGE + TEST_EDGES) ||
                          in_window(k, END_PLUS, END_PLUS + TEST_EDGES) ||
                          in_window(k, END_MINUS, END_MINUS + RECAL_EDGES)));
        cmpen = trial_edge(k, TRIAL_OFFSET) ||
                (mode && (trial_edge(k, TRIAL_PLUS) || trial_edge(k, TRIAL_MINUS) ||
                          trial_edge(k, TRIAL_RECAL)));
        done  = k >= (mode ? GAIN_DONE_EDGE : DONE_EDGE);
        half  = mode ? (in_window(k, DONE_EDGE, END_MINUS) || k >= GAIN_DONE_EDGE) : k >= DONE_EDGE;
        gen   = mode && in_window(k, SYNC_EDGE, GAIN_DONE_EDGE);
        gtest = mode && in_window(k, RSTG_EDGE, END_PLUS + TEST_EDGES);
        gpol  = mode && in_window(k, DONE_EDGE + TEST_EDGES, END_PLUS + TEST_EDGES);
        gir   = mode && in_window(k, DONE_EDGE, END_MINUS);
        ghalf = !mode || k < DONE_EDGE ? 1'b1 : (k < END_MINUS ? 1'b0 : ref_ghalf);
        return {done, cmpen, rstg, ref_trim, half, gen, gtest, gpol, gir, ref_gtrim, ghalf};
    endfunction

    // Run one calibration: RST_N low at the start of a ramp (or for low_ns), released, then
    // followed edge by edge (sampled 1 ns after each rising edge) to DONE and HOLD_EDGES of hold.
    // GAINCAL is mode at the release (flip 0), toggled on every edge from the sampling edge on
    // (flip 1), or the other mode until just after edge 1 and toggled from edge 2 on (flip 2).
    task automatic calibrate(input real off_mv, input real cmp_mv, input real k_u, input real l_mv,
                             input bit mode, input int flip, input real low_ns, input string name,
                             input bit verbose);
        int  k, done_k, done_seen, done_edge, mismatches, first_mismatch, code, plus_code,
             minus_code, sum, pulses, cycles, settle;
        real t_start, residual_mv, residual_lsb, k_error_pct, h_null, h_plus, h_minus, shift,
             distance;
        logic [20:0] want, got, first_want, first_got, held;
        logic [5:0] trim_first;
        logic rstg_before, cmpen_before, gtest_before, gpol_before, q_edge;

        cmpen_rise.delete();
        cmpen_fall.delete();
        rstg_fall.delete();
        offset_mv = off_mv;
        comparator_mv = cmp_mv;
        k_untrimmed = k_u;
        pair_mv = l_mv;
        decisions = 0;
        decisions_plus = 0;
        decisions_minus = 0;
        GAINCAL = (flip == 2) ? ~mode : mode;
        RST_N = 1'b0;
        t_start = $realtime;
        edges = 0;
        #1;
        check_reset_values({name, " (RST_N low)"});
        #(low_ns - 1.0);
        RST_N = 1'b1;
        ref_trim = 6'b100000;
        ref_gtrim = 6'b100000;
        ref_plus = 6'b100000;
        ref_ghalf = 1'b1;
        done_k = mode ? GAIN_DONE_EDGE : DONE_EDGE;
        done_seen = -1;
        done_edge = -1;
        mismatches = 0;
        first_mismatch = -1;
        trim_first = 6'bxxxxxx;
        k = 0;
        if (outputs() !== expected(0, mode)) fail(name, "outputs moved at the release");

        // follow the sequence to DONE and through the hold
        while (k < 2 * MAX_EDGES && !(done_seen >= 0 && k >= done_seen + HOLD_EDGES)) begin
            if (done_seen >= 0) begin
                @(negedge CLK);
                Q = ~Q;
                GAINCAL = ~GAINCAL;
            end
            rstg_before  = RSTG;
            cmpen_before = CMPEN;
            gtest_before = GTEST;
            gpol_before  = GPOL;
            @(posedge CLK) q_edge = Q;
            #1;
            k++;

            ref_step(k, mode, q_edge);
            want = expected(k, mode);
            got = outputs();
            if (got !== want) begin
                mismatches++;
                if (first_mismatch < 0) begin
                    first_mismatch = k;
                    first_want = want;
                    first_got = got;
                end
            end

            if (rstg_before === 1'b1 && RSTG === 1'b0) rstg_fall.push_back(k);
            if (cmpen_before === 1'b0 && CMPEN === 1'b1) cmpen_rise.push_back(k);
            if (cmpen_before === 1'b1 && CMPEN === 1'b0) cmpen_fall.push_back(k);
            if (done_seen < 0 && DONE === 1'b1) begin
                done_seen = k;
                done_edge = edges;
            end
            if (k == DONE_EDGE) trim_first = TRIM;
            if (RSTG === 1'b1 && CMPEN === 1'b1) fail(name, "CMPEN high while RSTG high");
            if (count_xz(got) != 0) fail(name, $sformatf("unknown output at edge %0d", k));

            // The generator may only move while the gates float, so that it settles before the
            // next reset samples it.
            if ((GTEST !== gtest_before || GPOL !== gpol_before) &&
                !(rstg_before === 1'b1 && RSTG === 1'b0))
                fail(name, $sformatf("GTEST or GPOL moved at edge %0d, not with RSTG falling", k));

            if (flip == 2 && k == 1)          GAINCAL = mode;
            else if (flip != 0 && k >= SYNC_EDGE && done_seen < 0) GAINCAL = ~GAINCAL;
        end
        runs++;
        if (done_seen < 0) begin
            fail(name, $sformatf("no DONE within %0d edges", 2 * MAX_EDGES));
            return;
        end

        // check every output against the edge plan
        if (mismatches != 0)
            fail(name, $sformatf({"outputs off the plan on %0d edges, first at edge %0d: ",
                                  "DONE CMPEN RSTG TRIM HALF GEN GTEST GPOL GIR GTRIM GHALF = ",
                                  "%s, %s wanted"},
                                 mismatches, first_mismatch, fields(first_got), fields(first_want)));

        // check DONE's edge and the sequence before it
        if (done_seen < done_k)
            fail(name, $sformatf("DONE early, %0d edges after release (%0d wanted)",
                                 done_seen, done_k));
        if (done_seen > done_k)
            fail(name, $sformatf("DONE late, %0d edges after release (%0d wanted)",
                                 done_seen, done_k));
        if (done_edge >= MAX_EDGES)
            fail(name, $sformatf("DONE at edge %0d of the ramp", done_edge));
        if (low_ns == T_REL) begin
            cycles = int'($floor((t_done - t_start - 0.5 * T_CLK) / T_CLK)) + 1;
            if (cycles > done_cycle[mode]) done_cycle[mode] = cycles;
        end
        if (rstg_fall.size() != (mode ? 4 : 1) || rstg_fall[0] != RSTG_EDGE)
            fail(name, $sformatf("RSTG fell %0d times, first %0d edges after release (%0d wanted)",
                                 rstg_fall.size(), rstg_fall.size() > 0 ? rstg_fall[0] : -1,
                                 RSTG_EDGE));
        pulses = mode ? 4 * BITS : BITS;
        if (cmpen_rise.size() != pulses || cmpen_fall.size() != pulses) begin
            fail(name, $sformatf("%0d CMPEN pulses (%0d wanted)", cmpen_rise.size(), pulses));
        end else begin
            for (int s = 0; s < rstg_fall.size(); s++) begin
                settle = s == 0 ? SETTLE : (s == 3 ? RECAL_SETTLE : TEST_SETTLE);
                if (cmpen_rise[s * BITS] - rstg_fall[s] != settle)
                    fail(name, $sformatf("search %0d: first trial %0d cycles after RSTG fell (%0d wanted)",
                                         s, cmpen_rise[s * BITS] - rstg_fall[s], settle));
            end
            for (int p = 0; p < pulses; p++) if (cmpen_fall[p] - cmpen_rise[p] != 1)
                fail(name, $sformatf("CMPEN pulse %0d lasts %0d cycles", p,
                                     cmpen_fall[p] - cmpen_rise[p]));
        end
        if (decisions != pulses)
            fail(name, $sformatf("%0d comparator decisions (%0d wanted)", decisions, pulses));
        if (decisions_plus != (mode ? BITS : 0) || decisions_minus != (mode ? BITS : 0))
            fail(name, $sformatf("%0d decisions on the (+) test levels and %0d on the (-) ones",
                                 decisions_plus, decisions_minus));
        if (CMPEN !== 1'b0 || RSTG !== 1'b0 || HALF !== 1'b1 || GEN !== 1'b0 || GTEST !== 1'b0 ||
            GPOL !== 1'b0 || GIR !== 1'b0 || (!mode && (GTRIM !== 6'd32 || GHALF !== 1'b1)))
            fail(name, $sformatf("after DONE CMPEN=%b RSTG=%b HALF=%b GEN=%b GTEST=%b GPOL=%b GIR=%b GTRIM=%0d GHALF=%b",
                                 CMPEN, RSTG, HALF, GEN, GTEST, GPOL, GIR, GTRIM, GHALF));

        // check the first offset search against the nearest code at the gain knob's reset code
        code = nearest_code(6'd32, 1'b1);
        if (trim_first !== 6'(code) &&
            magnitude(offset_path_mv(trim_first, 1'b1, 6'd32, 1'b1)) >
            magnitude(offset_path_mv(6'(code), 1'b1, 6'd32, 1'b1)) + 1.0e-6)
            fail(name, $sformatf("TRIM %0d after the first search, nearest code %0d",
                                 trim_first, code));

        // Check the gain setting twice: exactly against the model's two searches and their mean,
        // and against the null without L. Each search ends on the code nearest its own null,
        // within half a code, so their mean lies within one half step of the mean of the two
        // nulls, and that mean sits off the null without L by the bend of K across +-L (shift).
        plus_code = 32;
        minus_code = 32;
        if (mode) begin
            plus_code = search_code(trim_first, 1'b0);
            minus_code = search_code(trim_first, 1'b1);
            sum = plus_code + minus_code;
            if (GTRIM !== 6'((sum + 1) / 2) || GHALF !== (sum % 2 == 0))
                fail(name, $sformatf("GTRIM %0d GHALF %b, the model's searches end at %0d and %0d",
                                     GTRIM, GHALF, plus_code, minus_code));
            if (sum % 2 == 1) gain_odd++;

            residual_mv = offset_path_mv(trim_first, 1'b1, 6'd32, 1'b1);
            h_null = null_position(residual_mv, 0.0);
            h_plus = null_position(residual_mv, pair_mv);
            h_minus = null_position(residual_mv, -pair_mv);
            if (h_plus >= -1.0 && h_plus < 127.0 && h_minus >= -1.0 && h_minus < 127.0) begin
                gain_inside++;
                shift = (h_plus + h_minus) / 2.0 - h_null;
                distance = setting(GTRIM, GHALF) - h_null;
                if (magnitude(distance) > 1.0 + magnitude(shift) + 1.0e-6)
                    fail(name, $sformatf("setting %0.0f (GTRIM %0d GHALF %b) %0.3f half steps off the null at %0.3f (shift %0.3f)",
                                         setting(GTRIM, GHALF), GTRIM, GHALF, distance, h_null,
                                         shift));
                if (magnitude(distance) <= 0.5 + 1.0e-9) gain_nearest++;
                if (magnitude(distance) > worst_distance) worst_distance = magnitude(distance);
                if (magnitude(shift) > worst_shift) worst_shift = magnitude(shift);
                k_error_pct = 100.0 * (divider_at(setting(GTRIM, GHALF)) / divider_at(h_null) - 1.0);
                if (magnitude(k_error_pct) > worst_k_error_pct)
                    worst_k_error_pct = magnitude(k_error_pct);
            end
        end

        // check the final offset code against the nearest one at the final gain setting
        code = nearest_code(GTRIM, GHALF);
        residual_lsb = offset_path_mv(TRIM, 1'b1, GTRIM, GHALF) /
                       (lsb_mv * divider_gain(GTRIM, GHALF) / divider_gain(6'd32, 1'b1));
        if (TRIM !== 6'(code) &&
            magnitude(offset_path_mv(TRIM, 1'b1, GTRIM, GHALF)) >
            magnitude(offset_path_mv(6'(code), 1'b1, GTRIM, GHALF)) + 1.0e-6)
            fail(name, $sformatf("TRIM %0d, nearest code %0d", TRIM, code));
        if (code > 0 && code < 63 && magnitude(residual_lsb) > worst_residual_lsb)
            worst_residual_lsb = magnitude(residual_lsb);
        if (mode && TRIM !== trim_first) second_moved++;

        // check the hold once more on the falling edge, after the last toggle of Q
        held = outputs();
        @(negedge CLK);
        Q = ~Q;
        GAINCAL = ~GAINCAL;
        #1;
        if (outputs() !== held) fail(name, "outputs moved after DONE");

        if (verbose && mode)
            $display("  %-32s offset %8.3f mV  TRIM %2d then %2d (nearest %2d)  K_u %6.3f  L %6.2f mV  codes %2d %2d  GTRIM %2d GHALF %b  K %6.3f /V  DONE %0d edges after release",
                     name, off_mv, trim_first, TRIM, code, k_u, l_mv, plus_code, minus_code,
                     GTRIM, GHALF, k_of(GTRIM, GHALF), done_seen);
        else if (verbose)
            $display("  %-32s offset %8.3f mV  TRIM %2d (nearest %2d)  residual %5.2f LSB  DONE %0d edges after release",
                     name, off_mv, TRIM, code, residual_lsb, done_seen);
    endtask

    // Release RST_N, let the run reach the given edge, and assert RST_N again mid-cycle.
    // Phase 0 is the first offset search, 1 the (+) gain search, 2 the (-) one, 3 the second
    // offset search.
    task automatic interrupt(input bit mode, input int at_edge, input int phase, input string name);
        GAINCAL = mode;
        RST_N = 1'b0;
        #(T_REL);
        RST_N = 1'b1;
        repeat (at_edge) @(posedge CLK);
        #300;
        case (phase)
            1: if (GTEST !== 1'b1 || GPOL !== 1'b1 || GIR !== 1'b1 || RSTG !== 1'b0 ||
                   GHALF !== 1'b0)
                   fail(name, $sformatf("not in the (+) gain search (GTEST=%b GPOL=%b GIR=%b RSTG=%b)",
                                        GTEST, GPOL, GIR, RSTG));
            2: if (GTEST !== 1'b0 || GPOL !== 1'b0 || GIR !== 1'b1 || RSTG !== 1'b0 ||
                   GHALF !== 1'b0)
                   fail(name, $sformatf("not in the (-) gain search (GTEST=%b GPOL=%b GIR=%b RSTG=%b)",
                                        GTEST, GPOL, GIR, RSTG));
            3: if (GEN !== 1'b1 || GIR !== 1'b0 || RSTG !== 1'b0 || HALF !== 1'b0 || DONE !== 1'b0)
                   fail(name, $sformatf("not in the second offset search (GEN=%b GIR=%b RSTG=%b HALF=%b)",
                                        GEN, GIR, RSTG, HALF));
            default: if (RSTG !== 1'b0 || DONE !== 1'b0)
                   fail(name, $sformatf("not in the first offset search (RSTG=%b)", RSTG));
        endcase
        $display("  %-32s RST_N low at edge %0d: TRIM %2d GTRIM %2d GTEST %b GPOL %b GIR %b CMPEN %b",
                 name, at_edge, TRIM, GTRIM, GTEST, GPOL, GIR, CMPEN);
        RST_N = 1'b0;
        #1 check_reset_values(name);
        @(posedge CLK); #1 check_reset_values({name, ", one edge later"});
    endtask

    // run
    int  seed;
    int  gain_seed;
    real off;

    function automatic real gain_draw(input real low, input real high);
        gain_draw = low + (high - low) * real'($urandom(gain_seed) % 1000001) / 1000000.0;
        gain_seed = gain_seed + 7919;
    endfunction

    // K_u that puts the null without L at position h, offset nulled
    function automatic real k_for(input real h);
        return K_TARGET * divider_gain(6'd32, 1'b1) / divider_at(h);
    endfunction

    initial begin
        failures = 0;
        runs = 0;
        edges = 0;
        decisions = 0;
        offset_mv = 0.0;
        comparator_mv = 0.0;
        k_untrimmed = K_TARGET;
        pair_mv = 0.0;
        gate_test = 1'b0;
        gate_polarity = 1'b0;
        t_analog_change = 0.0;
        t_rstg_fall = 0.0;
        t_done = 0.0;
        done_cycle[0] = 0;
        done_cycle[1] = 0;
        seed = SEED;
        gain_seed = GAIN_SEED;

        // start in reset with the clock held, so that no decision is taken on unknown state
        clk_en = 1'b0;
        RST_N = 1'b0;
        Q = 1'b0;
        GAINCAL = 1'b0;
        #(2.0 * T_CLK);
        check_reset_values("start");
        clk_en = 1'b1;

        foreach (corner_name[n]) begin
            int corner_failures, corner_runs, gain_runs, gain_failures, part_runs, part_failures;
            real gain_step_pct;
            corner_failures = failures;
            corner_runs = runs;
            lsb_mv = corner_lsb_mv[n];
            worst_residual_lsb = 0.0;
            gain_inside = 0;
            gain_nearest = 0;
            gain_odd = 0;
            worst_distance = 0.0;
            worst_shift = 0.0;
            worst_k_error_pct = 0.0;
            second_moved = 0;
            $display("corner %s: trim LSB %0.2f mV, span %0.1f to %0.1f mV", corner_name[n],
                     lsb_mv, -32.0 * lsb_mv, 31.0 * lsb_mv);

            // GAINCAL low: sweep every trip point, offsets of whole LSB put a step between two codes
            for (int t = 0; t <= 64; t++) begin
                @(negedge CLK); #(T_CLK / 2.0 - 500.0);
                calibrate((33.0 - real'(t)) * lsb_mv, 0.0, K_TARGET, 0.0, 1'b0, 0, T_REL,
                          $sformatf("trip %0d", t), t % 16 == 0);
            end

            // sweep ties: offsets of half an LSB, and just either side of them
            for (int t = -70; t <= 70; t++) begin
                @(negedge CLK);
                calibrate((real'(t) + 0.5) * lsb_mv, 0.0, K_TARGET, 0.0, 1'b0, 0, T_REL,
                          $sformatf("tie %0d", t), 1'b0);
                @(negedge CLK);
                calibrate((real'(t) + 0.499) * lsb_mv, 0.0, K_TARGET, 0.0, 1'b0, 0, T_REL,
                          $sformatf("below tie %0d", t), 1'b0);
                @(negedge CLK);
                calibrate((real'(t) + 0.501) * lsb_mv, 0.0, K_TARGET, 0.0, 1'b0, 0, T_REL,
                          $sformatf("above tie %0d", t), 1'b0);
            end
            $display("  trip points and ties swept: %0d runs, %0d failures", runs - corner_runs,
                     failures - corner_failures);

            // draw offsets across and beyond the trim span, GAINCAL moving after the sampling edge
            for (int r = 0; r < RANDOM_RUNS; r++) begin
                off = SPAN_MV * (2.0 * real'($urandom(seed) % 1000001) / 1000000.0 - 1.0);
                seed = seed + 7919;
                @(negedge CLK);
                calibrate(off, 0.0, K_TARGET, 0.0, 1'b0, r % 3, T_REL, $sformatf("random %0d", r),
                          r % 100 == 0);
            end

            // far past either end
            @(negedge CLK); calibrate( 1000.0, 0.0, K_TARGET, 0.0, 1'b0, 0, T_REL, "offset +1 V", 1'b1);
            @(negedge CLK); calibrate(-1000.0, 0.0, K_TARGET, 0.0, 1'b0, 0, T_REL, "offset -1 V", 1'b1);

            // GAINCAL high: K_u that puts the null on every half-step setting, no L
            gain_runs = runs;
            gain_failures = failures;
            for (int h = -1; h <= 126; h++) begin
                @(negedge CLK);
                calibrate(0.0, 0.0, k_for(real'(h)), 0.0, 1'b1, 0, T_REL,
                          $sformatf("gain setting %0d", h), h % 32 == 0);
            end

            // sweep the gain searches' trip points (half step off), and just either side of them
            for (int c = 0; c <= 64; c++) begin
                real k_trip;
                k_trip = k_for(real'(2 * c - 1));
                @(negedge CLK);
                calibrate(0.0, 0.0, k_trip, 0.0, 1'b1, 0, T_REL, $sformatf("gain trip %0d", c), 1'b0);
                @(negedge CLK);
                calibrate(0.0, 0.0, k_trip * 0.9999, 0.0, 1'b1, 0, T_REL,
                          $sformatf("below gain trip %0d", c), 1'b0);
                @(negedge CLK);
                calibrate(0.0, 0.0, k_trip * 1.0001, 0.0, 1'b1, 0, T_REL,
                          $sformatf("above gain trip %0d", c), 1'b0);
            end
            $display("  gain settings and trip points swept: %0d runs, %0d failures",
                     runs - gain_runs, failures - gain_failures);

            // sweep L over its span
            part_runs = runs;
            part_failures = failures;
            foreach (pair_nulls[i]) begin
                real h_null;
                h_null = pair_nulls[i];
                for (int j = 0; j < PAIR_STEPS; j++) begin
                    @(negedge CLK);
                    calibrate(0.0, 0.0, k_for(h_null),
                              PAIR_SPAN * P_MV * (2.0 * real'(j) / real'(PAIR_STEPS - 1) - 1.0),
                              1'b1, 0, T_REL, $sformatf("pair null %0.2f step %0d", h_null, j),
                              j % 12 == 0 && i == 2);
                end
            end
            $display("  L swept at five nulls: %0d runs, %0d failures", runs - part_runs,
                     failures - part_failures);

            // draw offset, comparator offset, K_u and L, GAINCAL moving after the sampling edge
            for (int r = 0; r < GAIN_RUNS; r++) begin
                real g_off, g_cmp, g_k, g_pair;
                g_off = gain_draw(-SPAN_MV, SPAN_MV);
                g_cmp = gain_draw(-COMPARATOR_MV, COMPARATOR_MV);
                g_k = gain_draw(K_LOW, K_HIGH);
                g_pair = gain_draw(-PAIR_SPAN * P_MV, PAIR_SPAN * P_MV);
                @(negedge CLK);
                calibrate(g_off, g_cmp, g_k, g_pair, 1'b1, r % 3, T_REL,
                          $sformatf("gain random %0d", r), r % 100 == 0);
            end

            // K_u past either end of the gain span, L at its ends, an offset past the trim span
            @(negedge CLK); calibrate(0.0, 0.0,  6.0, 0.0, 1'b1, 0, T_REL, "K_u 6 /V", 1'b1);
            @(negedge CLK); calibrate(0.0, 0.0, 16.0, 0.0, 1'b1, 0, T_REL, "K_u 16 /V", 1'b1);
            @(negedge CLK); calibrate(0.0, 0.0, K_HIGH,  PAIR_SPAN * P_MV, 1'b1, 0, T_REL,
                                      "K_u high, L +6 %", 1'b1);
            @(negedge CLK); calibrate(0.0, 0.0, K_LOW,  -PAIR_SPAN * P_MV, 1'b1, 0, T_REL,
                                      "K_u low, L -6 %", 1'b1);
            @(negedge CLK); calibrate(1000.0, 3.0, 9.0, 10.0, 1'b1, 0, T_REL, "offset +1 V, gain", 1'b1);

            k_untrimmed = K_TARGET;
            pair_mv = 0.0;
            gain_step_pct = 100.0 * (divider_gain(6'd33, 1'b1) / divider_gain(6'd32, 1'b1) - 1.0);
            $display("  GAINCAL high: %0d runs, %0d failures, gain step %0.3f %% at code 32",
                     runs - gain_runs, failures - gain_failures, gain_step_pct);
            $display("  GAINCAL high, both searches inside the span in %0d runs: nearest setting in %0d, odd sum in %0d, worst %0.3f half steps from the null (limit 1 + shift), worst shift %0.3f, worst K error %0.3f %%",
                     gain_inside, gain_nearest, gain_odd, worst_distance, worst_shift,
                     worst_k_error_pct);
            $display("  GAINCAL high: second search moved TRIM in %0d runs", second_moved);
            $display("corner %s: %0d runs, %0d failures, worst residual inside the span %0.3f LSB",
                     corner_name[n], runs - corner_runs, failures - corner_failures, worst_residual_lsb);
        end
        lsb_mv = corner_lsb_mv[0];

        // recalibrate with RST_N pulses after DONE, released mid-cycle, the mode changed between
        $display("recalibration and reset cases at %s", corner_name[0]);
        @(negedge CLK); #123;
        calibrate(-46.2, 0.0, K_TARGET, 0.0, 1'b0, 0, T_REL, "recalibration A", 1'b1);
        #217;
        calibrate(38.4, 0.0, K_TARGET, 0.0, 1'b0, 0, 400.0, "recalibration B", 1'b1);
        #217;
        calibrate(21.7, -2.0, 11.3, 7.5, 1'b1, 0, 400.0, "recalibration C (GAINCAL high)", 1'b1);
        #217;
        calibrate(-12.5, 0.0, K_TARGET, 0.0, 1'b0, 0, 400.0, "recalibration D (GAINCAL low)", 1'b1);
        #217;
        calibrate(64.1, 1.5, 8.9, -11.2, 1'b1, 2, 400.0, "recalibration E (GAINCAL late)", 1'b1);

        // assert RST_N in the middle of each search, then run a clean calibration
        @(negedge CLK);
        offset_mv = -109.7;
        comparator_mv = 0.0;
        k_untrimmed = K_TARGET;
        pair_mv = 0.0;
        interrupt(1'b0, 22, 0, "RST_N mid-search");
        @(negedge CLK);
        calibrate(-109.7, 0.0, K_TARGET, 0.0, 1'b0, 0, T_REL, "after mid-search reset", 1'b1);

        @(negedge CLK);
        offset_mv = 57.3;
        comparator_mv = 2.2;
        k_untrimmed = 11.7;
        pair_mv = 4.9;
        interrupt(1'b1, TRIAL_PLUS + 5, 1, "RST_N mid-(+) gain search");
        @(negedge CLK);
        calibrate(57.3, 2.2, 11.7, 4.9, 1'b1, 0, T_REL, "after mid-(+) reset", 1'b1);

        @(negedge CLK);
        offset_mv = 12.8;
        comparator_mv = -1.4;
        k_untrimmed = 10.6;
        pair_mv = -15.3;
        interrupt(1'b1, TRIAL_MINUS + 3, 2, "RST_N mid-(-) gain search");
        @(negedge CLK);
        calibrate(12.8, -1.4, 10.6, -15.3, 1'b1, 0, T_REL, "after mid-(-) reset", 1'b1);

        @(negedge CLK);
        offset_mv = -83.9;
        comparator_mv = -3.1;
        k_untrimmed = 8.6;
        pair_mv = 9.0;
        interrupt(1'b1, TRIAL_RECAL + 5, 3, "RST_N mid-second search");
        @(negedge CLK);
        calibrate(-83.9, -3.1, 8.6, 9.0, 1'b1, 1, T_REL, "after mid-second reset", 1'b1);

        @(negedge CLK);
        interrupt(1'b1, TRIAL_PLUS + 7, 1, "RST_N mid-(+) gain search, to low");
        @(negedge CLK);
        calibrate(-83.9, 0.0, K_TARGET, 0.0, 1'b0, 0, T_REL, "after mid-gain reset, low", 1'b1);

        // stop the clock after DONE in each mode: the outputs hold
        for (int m = 0; m < 2; m++) begin : stopped
            logic [20:0] held;
            @(negedge CLK);
            calibrate(31.2, 1.0, 9.4, -6.0, m[0], 0, T_REL,
                      $sformatf("clock stopped, GAINCAL %0d", m), 1'b1);
            held = outputs();
            @(negedge CLK);
            clk_en = 1'b0;
            Q = ~Q;
            GAINCAL = ~GAINCAL;
            #(50.0 * T_CLK);
            if (outputs() !== held) fail($sformatf("clock stopped, GAINCAL %0d", m), "outputs moved");
            clk_en = 1'b1;
        end

        $display("DONE at cycle %0d of the ramp with GAINCAL low, %0d with GAINCAL high (limit %0d)",
                 done_cycle[0], done_cycle[1], MAX_EDGES);
        $display("done_cycle_offset = %0d", done_cycle[0]);
        $display("done_cycle_gain = %0d", done_cycle[1]);
        $display("runs = %0d", runs);
        $display("failures = %0d", failures);
        $display("bench: %s", failures == 0 ? "pass" : "fail");
        $finish;
    end

    // watchdog: a hung bench prints no figure
    initial begin
        #(2.0e6 * T_CLK);
        $display("FAIL watchdog: bench did not finish");
        $fatal(1);
    end

endmodule
