// ---------------------------------------------------------------------------
// lms.sv : sign-sign LMS on the pre- and post-cursor taps
// ---------------------------------------------------------------------------
module lms (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clear,
    input  logic        enable,
    input  logic [9:0]  window,
    input  logic [15:0] settle_words,
    input  logic [4:0]  tap_main,
    input  logic [31:0] data_word,
    input  logic [31:0] error_word,
    output logic [19:0] tap_codes,
    output logic [4:0]  tap_sign,
    output logic [74:0] tap_therm,
    output logic        settled
);

    logic [31:0] data_last;
    logic [31:0] error_last;
    logic [2:0]  data_older;
    logic [35:0] data_span;
    logic [5:0]  ones;
    logic [5:0]  agree [4];
    logic [19:0] sum [4];
    logic [9:0]  words;
    logic [15:0] settle_count;
    logic [4:0]  code [4];
    logic [4:0]  snapshot [4];
    logic [4:0]  code_all [5];
    logic [4:0]  magnitude [5];
    logic        window_end;
    logic        settle_end;
    logic        all_near;

    // word before last supplies the late neighbours, this word the early one
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            data_last  <= '0;
            error_last <= '0;
            data_older <= '0;
        end else begin
            data_last  <= data_word;
            error_last <= error_word;
            data_older <= data_last[31:29];
        end
    end

    assign data_span = {data_word[0], data_last, data_older};

    // agreement of error and neighbour on data-1 bits
    // Tap 0 looks at the next bit, the post-cursor taps at the bits one to three before.
    always_comb begin
        ones = '0;
        for (int n = 0; n < 32; n++)
            ones = ones + {5'b0, data_last[n]};
        for (int k = 0; k < 4; k++) begin
            agree[k] = '0;
            for (int n = 0; n < 32; n++)
                agree[k] = agree[k] + {5'b0, data_last[n] & (error_last[n] ~^ data_span[(k == 0) ? n + 4 : n + 3 - k])};
        end
    end

    assign window_end = (words + 10'd1 >= window);
    assign settle_end = (settle_count + 16'd1 >= settle_words);

    // correlation sums and tap steps
    // A sum inside the dead zone of one count a word leaves the tap alone, so a converged tap holds
    // instead of dithering.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            words <= '0;
            for (int k = 0; k < 4; k++) begin
                sum[k]  <= '0;
                code[k] <= '0;
            end
        end else if (clear) begin
            words <= '0;
            for (int k = 0; k < 4; k++) begin
                sum[k]  <= '0;
                code[k] <= '0;
            end
        end else if (enable) begin
            if (window_end) begin
                words <= '0;
                for (int k = 0; k < 4; k++) begin
                    sum[k] <= '0;
                    if ($signed(sum[k]) > $signed({10'b0, window}) && code[k] != 5'b10001)
                        code[k] <= code[k] - 5'd1;
                    else if ($signed(sum[k]) < -$signed({10'b0, window}) && code[k] != 5'b01111)
                        code[k] <= code[k] + 5'd1;
                end
            end else begin
                words <= words + 10'd1;
                for (int k = 0; k < 4; k++)
                    sum[k] <= sum[k] + {13'b0, agree[k], 1'b0} - {14'b0, ones};
            end
        end
    end

    // movement over a settle period
    always_comb begin
        all_near = 1'b1;
        for (int k = 0; k < 4; k++)
            if ($signed(code[k]) - $signed(snapshot[k]) > 6'sd1 || $signed(snapshot[k]) - $signed(code[k]) > 6'sd1)
                all_near = 1'b0;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            settle_count <= '0;
            settled      <= 1'b0;
            for (int k = 0; k < 4; k++)
                snapshot[k] <= '0;
        end else if (clear || !enable) begin
            settle_count <= '0;
            settled      <= 1'b0;
            for (int k = 0; k < 4; k++)
                snapshot[k] <= code[k];
        end else if (settle_end) begin
            settle_count <= '0;
            settled      <= all_near;
            for (int k = 0; k < 4; k++)
                snapshot[k] <= code[k];
        end else begin
            settle_count <= settle_count + 16'd1;
        end
    end

    assign tap_codes = {code[3], code[2], code[1], code[0]};

    // registered sign and thermometer lines, tap 1 the main
    assign code_all[0] = code[0];
    assign code_all[1] = tap_main;
    assign code_all[2] = code[1];
    assign code_all[3] = code[2];
    assign code_all[4] = code[3];

    for (genvar t = 0; t < 5; t++) begin : g_magnitude
        assign magnitude[t] = code_all[t][4] ? 5'd0 - code_all[t] : code_all[t];
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            tap_sign  <= '0;
            tap_therm <= '0;
        end else begin
            for (int t = 0; t < 5; t++) begin
                tap_sign[t] <= code_all[t][4];
                for (int u = 0; u < 15; u++)
                    tap_therm[15 * t + u] <= magnitude[t] > 5'(u);
            end
        end
    end

endmodule
