// ---------------------------------------------------------------------------
// prbs_gen.sv : PRBS7 and PRBS31 word generator, 32 bits a word
// ---------------------------------------------------------------------------
module prbs_gen (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        prbs31,
    input  logic        load,
    input  logic [31:0] seed_word,
    input  logic        advance,
    output logic [31:0] word
);

    // history[30] is the latest bit sent, word[0] the next one
    logic [30:0] history;

    // x^7 + x^6 + 1 and x^31 + x^28 + 1, bit 0 earliest
    function automatic logic [31:0] next_word(input logic [30:0] past, input logic long_sequence);
        logic [62:0] stream;
        stream = {32'b0, past};
        for (int t = 31; t < 63; t++)
            stream[t] = long_sequence ? stream[t - 28] ^ stream[t - 31] : stream[t - 6] ^ stream[t - 7];
        return stream[62:31];
    endfunction

    assign word = next_word(history, prbs31);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            history <= 31'h7fffffff;
        else if (load)
            history <= seed_word[31:1];
        else if (advance)
            history <= word[31:1];
    end

endmodule
