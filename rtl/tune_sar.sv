// tune_sar sets the filter's 6-bit tuning code at start-up by successive approximation and trims the
// DC offset at the comparator input in the same 182 clocks. It runs the test tone (0, +, +, 0, -, -) at a
// sixth of the clock, samples the comparator at the start of the second + and second - state, and keeps
// each bit, MSB first, when five of the eight samples of its last four tone periods say f0 is too low.
// A tone period whose two samples agree shows the sign of the offset, so the signed trim steps against it,
// by 32 units at first (16 and 8 if it first moves in the last two trials), and once it has changed
// direction by half as much at every step. After the sixth bit the tone stops, the code and the trim are
// held and done rises.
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

    // Trim walk, in units of the DAC's LSB, signed as the current into vlpp
    localparam logic [5:0]        FIRST_STEP = 6'd32;
    localparam logic signed [7:0] TRIM_END   = 8'sd63;

    logic       rst_sync_n;
    logic [2:0] step;
    logic [2:0] period;
    logic       running;
    logic [3:0] votes;
    logic [5:0] probe;
    logic       sample_meta;
    logic       sample;
    logic       plus_high;
    logic [5:0] trim_step;
    logic       trim_moved;
    logic       trim_down;
    logic       bracketed;

    logic [2:0] step_next;
    logic       voting;
    logic       vote_plus;
    logic       vote_minus;
    logic [3:0] total;
    logic [5:0] code_decided;
    logic       finishing;

    logic              agree;
    logic              reversal;
    logic [5:0]        step_cap;
    logic [5:0]        step_base;
    logic [5:0]        step_size;
    logic signed [7:0] trim_now;
    logic signed [7:0] trim_sum;
    logic signed [7:0] trim_held;
    logic [6:0]        trim_next;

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

    // Offset trim
    // Both samples high put the comparator input above zero at both edges, so the trim steps down.
    // It keeps its step while it walks one way, and halves it at every step once it has reversed,
    // so a bracketed offset is found in a few periods; the walk saturates at either end. An offset
    // that first shows in the last two trials is smaller than their residual at the sampling edges,
    // so the step there is held to 16 and 8 units: a 32-unit first step would overshoot by more than
    // the periods left can take back. The settle period steps the trim too, since its samples are
    // not counted as votes.
    assign agree     = running && step == ZERO_2 && sample == plus_high;
    assign reversal  = trim_moved && sample != trim_down;
    assign step_cap  = probe[0] ? 6'd8 : (probe[1] ? 6'd16 : FIRST_STEP);
    assign step_base = (trim_step > step_cap) ? step_cap : trim_step;
    assign step_size = ((reversal || bracketed) && step_base != 6'd1) ? step_base >> 1 : step_base;
    assign trim_now  = trim[6] ? -$signed({2'b00, trim[5:0]}) : $signed({2'b00, trim[5:0]});
    assign trim_sum  = sample ? trim_now - $signed({2'b00, step_size})
                              : trim_now + $signed({2'b00, step_size});

    always_comb begin
        if (trim_sum > TRIM_END)
            trim_held = TRIM_END;
        else if (trim_sum < -TRIM_END)
            trim_held = -TRIM_END;
        else
            trim_held = trim_sum;
        if (trim_held < 0)
            trim_next = {1'b1, 6'(-trim_held)};
        else
            trim_next = {1'b0, 6'(trim_held)};
    end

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
            plus_high  <= 1'b0;
            trim       <= 7'd0;
            trim_step  <= FIRST_STEP;
            trim_moved <= 1'b0;
            trim_down  <= 1'b0;
            bracketed  <= 1'b0;
        end else if (!done) begin
            if (vote_plus)
                votes <= votes + 4'd1;

            if (step == ZERO_1)
                plus_high <= sample;

            if (agree) begin
                trim       <= trim_next;
                trim_step  <= step_size;
                trim_moved <= 1'b1;
                trim_down  <= sample;
                bracketed  <= bracketed || reversal;
            end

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
    assign trial  = !done;
    assign cal_en = rst_sync_n && !done;

endmodule
