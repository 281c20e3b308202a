// ---------------------------------------------------------------------------
// dll.sv : replica delay-lock loop and filtered main code
// ---------------------------------------------------------------------------
module dll #(
    parameter int BLANK_WORDS = 4
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run,
    input  logic        enable,
    input  logic [5:0]  start_code,
    input  logic [4:0]  trim,
    input  logic [7:0]  window,
    input  logic [3:0]  mean_log2,
    input  logic [3:0]  votes,
    output logic [5:0]  dcode_rep,
    output logic [5:0]  dcode_main,
    output logic        locked,
    output logic        main_valid,
    output logic        rail_fail
);

    typedef enum logic [1:0] {
        FIRST  = 2'd0,
        SEARCH = 2'd1,
        TRACK  = 2'd2,
        RAILED = 2'd3
    } phase_t;

    phase_t      phase;
    logic        step_up;
    logic [2:0]  blank;
    logic [7:0]  words;
    logic [9:0]  long_votes;
    logic [9:0]  long_sum;
    logic [10:0] vote_total;
    logic        window_end;
    logic        too_long;
    logic        too_short;
    logic [20:0] mean_sum;
    logic [15:0] mean_words;
    logic        mean_end;
    logic        mean_open;
    logic [21:0] mean_twice;
    logic [6:0]  mean_code;
    logic [7:0]  main_sum;
    logic [5:0]  main_next;

    // vote count over one window
    assign long_sum   = long_votes + 10'(votes[0]) + 10'(votes[1]) + 10'(votes[2]) + 10'(votes[3]);
    assign vote_total = {1'b0, window, 2'b00};
    assign window_end = (blank == 3'd0) && (words + 8'd1 >= window);
    assign too_long   = {long_sum, 1'b0} > vote_total;
    assign too_short  = {long_sum, 1'b0} < vote_total;

    // replica code
    // Votes are ignored for a few words after each step, because the new code takes that long to reach
    // the replica and to come back through the demultiplexer.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase      <= FIRST;
            step_up    <= 1'b1;
            blank      <= '0;
            words      <= '0;
            long_votes <= '0;
            dcode_rep  <= '0;
        end else if (!run) begin
            phase      <= FIRST;
            step_up    <= 1'b1;
            blank      <= 3'(BLANK_WORDS);
            words      <= '0;
            long_votes <= '0;
            dcode_rep  <= start_code;
        end else if (!enable) begin
            words      <= '0;
            long_votes <= '0;
        end else if (blank != 3'd0) begin
            blank <= blank - 3'd1;
        end else if (!window_end) begin
            words      <= words + 8'd1;
            long_votes <= long_sum;
        end else begin
            words      <= '0;
            long_votes <= '0;
            case (phase)
                FIRST, SEARCH: begin
                    if ((phase == SEARCH && too_short != step_up) || (!too_long && !too_short)) begin
                        phase <= TRACK;
                    end else if (too_short && dcode_rep == 6'd63) begin
                        phase <= RAILED;
                    end else if (too_long && dcode_rep == 6'd0) begin
                        phase <= RAILED;
                    end else begin
                        phase     <= SEARCH;
                        step_up   <= too_short;
                        dcode_rep <= too_short ? dcode_rep + 6'd1 : dcode_rep - 6'd1;
                        blank     <= 3'(BLANK_WORDS);
                    end
                end
                TRACK: begin
                    if (too_short && dcode_rep != 6'd63) begin
                        dcode_rep <= dcode_rep + 6'd1;
                        blank     <= 3'(BLANK_WORDS);
                    end else if (too_long && dcode_rep != 6'd0) begin
                        dcode_rep <= dcode_rep - 6'd1;
                        blank     <= 3'(BLANK_WORDS);
                    end
                end
                default: ;
            endcase
        end
    end

    assign locked    = (phase == TRACK);
    assign rail_fail = (phase == RAILED);

    // rounded mean of the replica code
    assign mean_end   = mean_words == ((16'd1 << mean_log2) - 16'd1);
    assign mean_twice = {mean_sum + 21'(dcode_rep), 1'b0} >> mean_log2;
    assign mean_code  = 7'((mean_twice + 22'd1) >> 1);

    // trim and saturate
    assign main_sum  = {1'b0, mean_code} + {{3{trim[4]}}, trim};
    assign main_next = main_sum[7] ? 6'd0 : (main_sum > 8'd63) ? 6'd63 : main_sum[5:0];

    // The main code follows the replica until lock, then moves once per mean window.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mean_sum   <= '0;
            mean_words <= '0;
            mean_open  <= 1'b0;
            main_valid <= 1'b0;
            dcode_main <= '0;
        end else if (!run || !locked) begin
            mean_sum   <= '0;
            mean_words <= '0;
            mean_open  <= 1'b0;
            main_valid <= 1'b0;
            dcode_main <= run ? dcode_rep : start_code;
        end else if (!mean_open || mean_end) begin
            mean_sum   <= '0;
            mean_words <= '0;
            mean_open  <= 1'b1;
            if (mean_open) begin
                main_valid <= 1'b1;
                dcode_main <= main_next;
            end
        end else begin
            mean_sum   <= mean_sum + 21'(dcode_rep);
            mean_words <= mean_words + 16'd1;
        end
    end

endmodule
