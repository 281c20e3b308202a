// ---------------------------------------------------------------------------
// harness.sv : word-to-beat feeder around top for the cocotb bench
// ---------------------------------------------------------------------------
`timescale 1ps / 1ps
module harness (
    input  logic        clk2g,
    input  logic        rst_n,
    input  logic [67:0] word_in,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,
    output logic        clk_word,
    output logic [2:0]  ctle_code,
    output logic [5:0]  dcode_main,
    output logic [5:0]  dcode_rep,
    output logic [4:0]  tap_sign,
    output logic [74:0] tap_therm,
    output logic [4:0]  dlev,
    output logic        ready,
    output logic [3:0]  flags,
    output logic [107:0] codes_out
);

    logic [31:0] word_data;
    logic [31:0] word_error;
    logic [3:0]  word_votes;

    // one vector each way keeps the bench to one read and one write a word
    assign {word_votes, word_error, word_data} = word_in;
    assign codes_out = {dut.u_seq.state, flags, ready, ctle_code, dlev, dcode_rep, dcode_main, tap_sign, tap_therm};

    logic [1:0]  beat;
    logic [31:0] data_shift;
    logic [31:0] error_shift;
    logic [3:0]  vote_shift;

    // The word from the plant is taken on a falling clk2g edge, half a cycle away from any word-clock
    // edge at which the bench writes it.
    always_ff @(negedge clk2g or negedge rst_n) begin
        if (!rst_n) begin
            beat        <= '0;
            data_shift  <= '0;
            error_shift <= '0;
            vote_shift  <= '0;
        end else begin
            beat <= beat + 2'd1;
            if (beat == 2'd0) begin
                data_shift  <= word_data;
                error_shift <= word_error;
                vote_shift  <= word_votes;
            end else begin
                data_shift  <= data_shift >> 8;
                error_shift <= error_shift >> 8;
                vote_shift  <= vote_shift >> 1;
            end
        end
    end

    top dut (
        .clk2g      (clk2g),
        .rst_n      (rst_n),
        .din        (data_shift[7:0]),
        .ein        (error_shift[7:0]),
        .pd_vote    (vote_shift[0]),
        .clk_word   (clk_word),
        .psel       (psel),
        .penable    (penable),
        .pwrite     (pwrite),
        .paddr      (paddr),
        .pwdata     (pwdata),
        .prdata     (prdata),
        .pready     (pready),
        .pslverr    (pslverr),
        .ctle_code  (ctle_code),
        .dcode_main (dcode_main),
        .dcode_rep  (dcode_rep),
        .tap_sign   (tap_sign),
        .tap_therm  (tap_therm),
        .dlev       (dlev),
        .ready      (ready),
        .flags      (flags)
    );

endmodule
