// tune_sar sets the filter's 6-bit tuning code at start-up by successive approximation.
// It divides the clock by six into the test tone (0, +, +, 0, -, -) and samples the
// comparator on the low-pass output at the start of the second + and the second - state.
// Each bit, MSB first, is tried for five tone periods, and the eight samples of the last
// four vote on it, so that it is kept when five or more say f0 is too low.
// After the sixth bit the tone stops, the code is held and done rises.
`timescale 1ns/1ps

module tune_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic [5:0] code,
    output logic [6:0] trim,
    output logic       trial,
    output logic       tone_p,
    output logic       tone_n,
    output logic       cal_en,
    output logic       done
);

    // Tone steps, counted from the first + state
    localparam logic [2:0] PLUS_1  = 3'd0;
    localparam logic [2:0] PLUS_2  = 3'd1;
    localparam logic [2:0] ZERO_1  = 3'd2;
    localparam logic [2:0] MINUS_1 = 3'd3;
    localparam logic [2:0] MINUS_2 = 3'd4;
    localparam logic [2:0] ZERO_2  = 3'd5;

    localparam logic [2:0] LAST_PERIOD = 3'd4;
    localparam logic [3:0] MAJORITY    = 4'd5;

    logic       rst_sync_n;
    logic [2:0] step;
    logic [2:0] period;
    logic       running;
    logic [3:0] votes;
    logic [5:0] probe;
    logic       sample_meta;
    logic       sample;

    logic [2:0] step_next;
    logic       voting;
    logic       vote_plus;
    logic       vote_minus;
    logic [3:0] total;
    logic [5:0] code_decided;
    logic       finishing;

    // Reset release
    // Release passes one flop only. The search first moves a whole clock later,
    // which gives this flop ample time to settle, and a second flop would push
    // done past its budget of 182 clocks from release.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) rst_sync_n <= 1'b0;
        else        rst_sync_n <= 1'b1;

    // Comparator synchroniser
    // The first flop loads only at the mid-pulse edges and holds its sample. The
    // second follows it every clock, so a vote is counted two edges after its sample.
    always_ff @(posedge clk or negedge rst_sync_n)
        if (!rst_sync_n) begin
            sample_meta <= 1'b0;
            sample      <= 1'b0;
        end else begin
            if (!done && (step == PLUS_1 || step == MINUS_1))
                sample_meta <= cmp;
            sample <= sample_meta;
        end

    // Votes and decision
    assign step_next  = (step == ZERO_2) ? PLUS_1 : step + 3'd1;
    assign voting     = running && period != 3'd0;
    assign vote_plus  = voting && step == ZERO_1 && !sample;
    assign vote_minus = voting && step == ZERO_2 && sample;
    assign total      = votes + {3'd0, vote_minus};

    always_comb begin
        code_decided = (total >= MAJORITY) ? code : code & ~probe;
        code_decided = code_decided | (probe >> 1);
    end

    assign finishing = running && step == ZERO_2 && period == LAST_PERIOD && probe[0];

    // Sequencer
    // The reset state is the tone-off step before the first + state, with the
    // MSB already on trial, so the DAC settles to it while reset is held.
    always_ff @(posedge clk or negedge rst_sync_n)
        if (!rst_sync_n) begin
            step    <= ZERO_2;
            period  <= 3'd0;
            running <= 1'b0;
            votes   <= 4'd0;
            code    <= 6'b100000;
            probe   <= 6'b100000;
            done    <= 1'b0;
        end else if (!done) begin
            if (vote_plus)
                votes <= votes + 4'd1;

            if (step == ZERO_2) begin
                if (!running) begin
                    running <= 1'b1;
                end else if (period == LAST_PERIOD) begin
                    code   <= code_decided;
                    probe  <= probe >> 1;
                    votes  <= 4'd0;
                    period <= 3'd0;
                    done   <= probe[0];
                end else begin
                    votes  <= total;
                    period <= period + 3'd1;
                end
            end

            if (!finishing)
                step <= step_next;
        end

    // Registered tone outputs, so that the DAC switches see no decode glitches
    always_ff @(posedge clk or negedge rst_sync_n)
        if (!rst_sync_n) begin
            tone_p <= 1'b0;
            tone_n <= 1'b0;
        end else begin
            tone_p <= !done && !finishing && (step_next == PLUS_1 || step_next == PLUS_2);
            tone_n <= !done && !finishing && (step_next == MINUS_1 || step_next == MINUS_2);
        end

    // The comparator and the tone sources stay off while reset is held, so the
    // comparator does not sit at zero input, where it chatters on its own kickback.
    assign trim   = 7'd0;
    assign trial  = !done;
    assign cal_en = rst_sync_n && !done;

endmodule
