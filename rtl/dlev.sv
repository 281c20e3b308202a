// ---------------------------------------------------------------------------
// dlev.sv : background error-threshold loop on the data-1 level
// ---------------------------------------------------------------------------
module dlev (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clear,
    input  logic        enable,
    input  logic        load,
    input  logic [4:0]  load_value,
    input  logic [9:0]  window,
    input  logic [15:0] rail_words,
    input  logic [15:0] settle_words,
    input  logic [31:0] data_word,
    input  logic [31:0] error_word,
    output logic [4:0]  level,
    output logic        railed,
    output logic        settled
);

    logic [5:0]  ones;
    logic [5:0]  above;
    logic [19:0] sum;
    logic [9:0]  words;
    logic [15:0] rail_count;
    logic [15:0] settle_count;
    logic [4:0]  snapshot;
    logic        at_rail;
    logic        window_end;
    logic        settle_end;

    // data-1 bits and those above the threshold
    always_comb begin
        ones  = '0;
        above = '0;
        for (int n = 0; n < 32; n++) begin
            ones  = ones + {5'b0, data_word[n]};
            above = above + {5'b0, data_word[n] & error_word[n]};
        end
    end

    assign at_rail    = (level == 5'd0) || (level == 5'd31);
    assign window_end = (words + 10'd1 >= window);
    assign settle_end = (settle_count + 16'd1 >= settle_words);

    // threshold steps, with a dead zone of one count a word
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            level <= 5'd16;
            words <= '0;
            sum   <= '0;
        end else if (load) begin
            level <= load_value;
            words <= '0;
            sum   <= '0;
        end else if (clear || !enable) begin
            words <= '0;
            sum   <= '0;
        end else if (window_end) begin
            words <= '0;
            sum   <= '0;
            if ($signed(sum) > $signed({10'b0, window}) && level != 5'd31)
                level <= level + 5'd1;
            else if ($signed(sum) < -$signed({10'b0, window}) && level != 5'd0)
                level <= level - 5'd1;
        end else begin
            words <= words + 10'd1;
            sum   <= sum + {13'b0, above, 1'b0} - {14'b0, ones};
        end
    end

    // rail watch and settle check
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rail_count   <= '0;
            railed       <= 1'b0;
            settle_count <= '0;
            settled      <= 1'b0;
            snapshot     <= 5'd16;
        end else if (clear || !enable) begin
            rail_count   <= '0;
            railed       <= clear ? 1'b0 : railed;
            settle_count <= '0;
            settled      <= 1'b0;
            snapshot     <= level;
        end else begin
            if (!at_rail)
                rail_count <= '0;
            else if (rail_count + 16'd1 >= rail_words)
                railed <= 1'b1;
            else
                rail_count <= rail_count + 16'd1;

            if (settle_end) begin
                settle_count <= '0;
                settled      <= !at_rail && (level - snapshot <= 5'd1 || snapshot - level <= 5'd1);
                snapshot     <= level;
            end else begin
                settle_count <= settle_count + 16'd1;
            end
        end
    end

endmodule
