// Self-checking testbench of tune_sar around a behavioural filter stand-in
`timescale 1ns/1ps

module tune_sar_tb;

    // 252 kHz, rounded to the picosecond so that edges do not drift against the budget
    localparam real CLOCK_PERIOD = 3968.254;
    localparam real LEAD         = 0.01;
    localparam real BUDGET       = 182.0 * CLOCK_PERIOD;
    localparam real PI           = 3.14159265358979323846;
    localparam real QUALITY      = 1.0;
    localparam int  MAX_CLOCKS   = 260;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       cmp = 1'b0;
    logic [5:0] code;
    logic [6:0] trim;
    logic       trial;
    logic       tone_p;
    logic       tone_n;
    logic       cal_en;
    logic       done;
    wire [17:0] outputs = {code, trim, trial, tone_p, tone_n, cal_en, done};

    tune_sar dut (
        .clk   (clk),
        .rst_n (rst_n),
        .cmp   (cmp),
        .code  (code),
        .trim  (trim),
        .trial (trial),
        .tone_p(tone_p),
        .tone_n(tone_n),
        .cal_en(cal_en),
        .done  (done)
    );

    // Stand-in settings
    real ideal_code    = 32.0;
    real cmp_offset    = 0.0;
    bit  scripted      = 1'b0;
    int  settle_mask   = 0;
    int  vote_mask     = 0;

    // Stand-in state
    real tone_centre   = 0.0;
    bit  tone_seen     = 1'b0;
    bit  last_tone_p   = 1'b0;
    bit  last_tone_n   = 1'b0;
    int  mid_edges     = 0;

    // Results
    int  failures      = 0;
    int  case_errors   = 0;
    int  cases         = 0;
    logic [17:0] unknown_seen = '0;
    bit  checking      = 1'b0;

    // Tone checker state
    int  tone_step     = -1;
    int  start_clocks  = 0;

    function automatic void complain(input string text);
        $display("  error at %0.3f us: %s", $realtime / 1000.0, text);
        case_errors++;
    endfunction

    // Low-pass output at the tone frequency, in units of its amplitude at f0
    function automatic real lowpass(input real t);
        real units;
        real ratio;
        real phase;
        real magnitude;
        if (!tone_seen)
            return cmp_offset;
        units     = code + (trial ? 0.0 : 0.5);
        ratio     = (72.0 + 4.35 * ideal_code) / (72.0 + 4.35 * units);
        phase     = -$atan2(ratio / QUALITY, 1.0 - ratio * ratio);
        magnitude = 1.0 / $sqrt((1.0 - ratio * ratio) ** 2 + (ratio / QUALITY) ** 2);
        return magnitude * $sin(2.0 * PI * (t - tone_centre) / (6.0 * CLOCK_PERIOD) + phase + PI / 2.0)
               + cmp_offset;
    endfunction

    // Scripted samples of the first bit (two to settle, eight votes), then f0 high enough
    function automatic logic scripted_cmp(input bit plus_edge);
        int  index;
        bit  too_low;
        index = mid_edges;
        if (index < 2)
            too_low = settle_mask[index];
        else if (index < 10)
            too_low = vote_mask[index - 2];
        else
            too_low = 1'b0;
        return plus_edge ? !too_low : too_low;
    endfunction

    always @(posedge tone_p) begin
        tone_centre = $realtime + CLOCK_PERIOD;
        tone_seen   = 1'b1;
    end

    always @(negedge rst_n or posedge done)
        tone_seen = 1'b0;

    // Clock, with cmp set just before each rising edge to the stand-in's value at that
    // edge. cmp is unknown through the low half of each clock, which no correct sampler sees.
    initial forever begin
        bit plus_edge;
        bit minus_edge;
        #(CLOCK_PERIOD / 2.0 - LEAD);
        plus_edge  = tone_p && !last_tone_p;
        minus_edge = tone_n && !last_tone_n;
        last_tone_p = tone_p;
        last_tone_n = tone_n;
        if (scripted && (plus_edge || minus_edge)) begin
            cmp = scripted_cmp(plus_edge);
            mid_edges++;
        end else begin
            cmp = lowpass($realtime + LEAD) > 0.0;
        end
        #(LEAD) clk = 1'b1;
        #(CLOCK_PERIOD / 2.0 - LEAD) cmp = 1'bx;
        #(LEAD) clk = 1'b0;
    end

    // Unknown outputs after the first reset
    always @(code or trim or trial or tone_p or tone_n or cal_en or done or posedge clk)
        if (checking) begin
            #(0.001);
            for (int i = 0; i < 18; i++)
                if ($isunknown(outputs[i]))
                    unknown_seen[i] = 1'b1;
        end

    always @(negedge rst_n) begin
        tone_step    = -1;
        start_clocks = 0;
    end

    // Tone shape: 0, +, +, 0, -, - from the second edge after reset release, off once done
    always @(posedge clk) begin
        bit released;
        released = rst_n;
        #(1.0);
        if (!checking || !released || !rst_n) begin
            tone_step    = -1;
            start_clocks = 0;
        end else if (done) begin
            if (tone_p || tone_n || trial || cal_en)
                complain("tone, trial or cal_en still on after done");
        end else begin
            if (tone_step < 0) begin
                start_clocks++;
                if (tone_p)
                    tone_step = 0;
                else if (tone_n)
                    complain("tone started in its - state");
                else if (start_clocks >= 2)
                    complain("tone not started two clocks after reset release");
            end else begin
                tone_step = (tone_step + 1) % 6;
            end
            if (tone_step >= 0 && (tone_p !== (tone_step < 2) || tone_n !== (tone_step == 3 || tone_step == 4)))
                complain($sformatf("tone step %0d shows p %b n %b", tone_step, tone_p, tone_n));
            if (!trial || !cal_en)
                complain("trial or cal_en low during the search");
        end
    end

    // Reset state, checked without a clock edge
    task automatic check_reset_state();
        #(0.1);
        if (tone_p !== 1'b0 || tone_n !== 1'b0)
            complain("tone not off in reset");
        if (done !== 1'b0 || code !== 6'b100000 || trial !== 1'b1 || cal_en !== 1'b0)
            complain($sformatf("reset state shows code %b trial %b cal_en %b done %b",
                               code, trial, cal_en, done));
    endtask

    task automatic assert_reset();
        rst_n = 1'b0;
        checking = 1'b1;
        check_reset_state();
    endtask

    // Release reset at a given delay after a rising edge and wait for done
    task automatic release_and_search(input real delay, output real done_after);
        real released;
        mid_edges = 0;
        @(posedge clk);
        #(delay);
        rst_n = 1'b1;
        released = $realtime;
        done_after = -1.0;
        for (int i = 0; i < MAX_CLOCKS; i++) begin
            @(posedge clk);
            #(0.5);
            if (done) begin
                done_after = $realtime - 0.5 - released;
                break;
            end
        end
        if (done_after < 0.0)
            complain("done never rose");
        else if (done_after > BUDGET)
            complain($sformatf("done %0.2f us after release, budget %0.2f us",
                               done_after / 1000.0, BUDGET / 1000.0));
    endtask

    // Code held and everything quiet for a while after done
    task automatic check_hold(input logic [5:0] held);
        repeat (12) begin
            @(posedge clk);
            #(0.5);
            if (code !== held || !done)
                complain("code or done changed after done");
        end
    endtask

    task automatic report(input string name, input int expected, input real done_after);
        cases++;
        if (code !== expected[5:0])
            complain($sformatf("code %0d, expected %0d", code, expected));
        if (case_errors == 0)
            $display("case %s: pass, code %0d expected %0d, done %0.2f us after release",
                     name, code, expected, done_after / 1000.0);
        else begin
            $display("case %s: FAIL, code %0d expected %0d", name, code, expected);
            failures++;
        end
        case_errors = 0;
    endtask

    function automatic int nearest_code(input real ideal);
        int result;
        result = $rtoi($ceil(ideal)) - 1;
        if (ideal < 0.0)
            result = -1;
        return result < 0 ? 0 : (result > 63 ? 63 : result);
    endfunction

    task automatic run_search(input string name, input real ideal, input real offset,
                              input int expected, input real delay = 1.0);
        real done_after;
        ideal_code = ideal;
        cmp_offset = offset;
        scripted   = 1'b0;
        assert_reset();
        #(3.0 * CLOCK_PERIOD);
        release_and_search(delay, done_after);
        check_hold(expected[5:0]);
        report(name, expected, done_after);
    endtask

    task automatic run_script(input string name, input int settle, input int votes,
                              input int expected);
        real done_after;
        scripted    = 1'b1;
        settle_mask = settle;
        vote_mask   = votes;
        assert_reset();
        #(3.0 * CLOCK_PERIOD);
        release_and_search(1.0, done_after);
        report(name, expected, done_after);
        scripted = 1'b0;
    endtask

    // Reset asserted once the search is well under way, in the given tone state
    task automatic run_interrupted(input string name, input real ideal, input bit in_minus,
                                   input real width);
        real done_after;
        ideal_code = ideal;
        cmp_offset = 0.0;
        assert_reset();
        #(3.0 * CLOCK_PERIOD);
        rst_n = 1'b1;
        repeat (70) @(posedge clk);
        if (in_minus)
            @(posedge tone_n);
        else
            @(posedge tone_p);
        #(1234.5);
        if (!(in_minus ? tone_n : tone_p))
            complain("tone not on when reset was asserted");
        assert_reset();
        #(width);
        release_and_search(0.2 * CLOCK_PERIOD, done_after);
        report(name, nearest_code(ideal), done_after);
    endtask

    // Reset after done starts a new search
    task automatic run_again(input string name, input real first, input real second);
        real done_after;
        ideal_code = first;
        cmp_offset = 0.0;
        assert_reset();
        #(3.0 * CLOCK_PERIOD);
        release_and_search(1.0, done_after);
        if (code !== 6'(nearest_code(first)))
            complain("first search ended at the wrong code");
        ideal_code = second;
        repeat (5) @(posedge clk);
        #(700.0);
        assert_reset();
        #(2.5 * CLOCK_PERIOD);
        release_and_search(0.7 * CLOCK_PERIOD, done_after);
        report(name, nearest_code(second), done_after);
    endtask

    initial begin
        real ideal;
        string name;

        #(1.0);

        // The ideal code of the design review rounds to 25
        run_search("review_25_45", 25.45, 0.0, 25);
        run_search("review_25_45_release_after_edge", 25.45, 0.0, 25, 0.002);
        run_search("review_25_45_release_before_edge", 25.45, 0.0, 25, CLOCK_PERIOD - 0.002);

        // Decision boundaries of each bit (trials run without the half unit)
        run_search("boundary_32_below", 31.95, 0.0, 31);
        run_search("boundary_32_above", 32.05, 0.0, 32);
        run_search("boundary_16_below", 15.95, 0.0, 15);
        run_search("boundary_16_above", 16.05, 0.0, 16);
        run_search("boundary_48_below", 47.95, 0.0, 47);
        run_search("boundary_48_above", 48.05, 0.0, 48);
        run_search("boundary_8_below", 7.95, 0.0, 7);
        run_search("boundary_8_above", 8.05, 0.0, 8);
        run_search("boundary_1_below", 0.95, 0.0, 0);
        run_search("boundary_1_above", 1.05, 0.0, 1);
        run_search("boundary_63_below", 62.95, 0.0, 62);
        run_search("boundary_63_above", 63.05, 0.0, 63);

        // Half-unit points, where trials that kept the half unit would flip a bit
        run_search("half_31_5_below", 31.45, 0.0, 31);
        run_search("half_31_5_above", 31.55, 0.0, 31);
        run_search("half_15_5_below", 15.45, 0.0, 15);
        run_search("half_15_5_above", 15.55, 0.0, 15);
        run_search("half_47_5_below", 47.45, 0.0, 47);
        run_search("half_47_5_above", 47.55, 0.0, 47);
        run_search("half_7_5_below", 7.45, 0.0, 7);
        run_search("half_7_5_above", 7.55, 0.0, 7);
        run_search("half_0_5_below", 0.45, 0.0, 0);
        run_search("half_0_5_above", 0.55, 0.0, 0);
        run_search("half_62_5_below", 62.45, 0.0, 62);
        run_search("half_62_5_above", 62.55, 0.0, 62);

        // Ends of the range
        run_search("end_below_range", -3.0, 0.0, 0);
        run_search("end_0", 0.0, 0.0, 0);
        run_search("end_63_3", 63.3, 0.0, 63);
        run_search("end_64", 64.0, 0.0, 63);
        run_search("end_above_range", 70.0, 0.0, 63);

        // Every code once
        for (int k = 0; k < 64; k++) begin
            ideal = k + 0.3;
            name  = $sformatf("sweep_%0d", k);
            run_search(name, ideal, 0.0, k);
        end

        // A constant comparator offset gives one vote each way per period, so it
        // cancels, and inside the dead band the tie clears the bit for either sign
        run_search("offset_40_5_plus", 40.5, 0.01, 40);
        run_search("offset_40_5_minus", 40.5, -0.01, 40);
        run_search("offset_25_7_plus", 25.7, 0.02, 25);
        run_search("offset_25_7_minus", 25.7, -0.02, 25);
        run_search("offset_dead_band_plus", 25.45, 0.05, 24);
        run_search("offset_dead_band_minus", 25.45, -0.05, 24);

        // Majority of the eight votes, settle period ignored
        run_script("votes_3_settle_low", 2'b11, 8'b0000_0111, 0);
        run_script("votes_4_tie", 2'b11, 8'b0000_1111, 0);
        run_script("votes_5_keep", 2'b00, 8'b0001_1111, 32);
        run_script("votes_minus_edges_and_one_plus", 2'b00, 8'b1010_1011, 32);
        run_script("votes_plus_edges_only", 2'b11, 8'b0101_0101, 0);
        run_script("votes_minus_edges_only", 2'b11, 8'b1010_1010, 0);
        run_script("votes_all", 2'b00, 8'b1111_1111, 32);
        run_script("votes_none", 2'b11, 8'b0000_0000, 0);

        // Reset in the middle of a search
        run_interrupted("reset_during_plus", 40.3, 1'b0, 2000.0);
        run_interrupted("reset_during_minus_short", 21.6, 1'b1, 150.0);
        run_interrupted("reset_during_minus_long", 55.2, 1'b1, 5.5 * CLOCK_PERIOD);
        run_again("reset_after_done", 12.4, 44.8);

        $display("cases run %0d, failed %0d", cases, failures);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", $countones(unknown_seen));
        $finish(0);
    end

endmodule
