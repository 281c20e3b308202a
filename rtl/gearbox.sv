// ---------------------------------------------------------------------------
// gearbox.sv : 2 GHz demux bits into 500 MHz words
// ---------------------------------------------------------------------------
module gearbox (
    input  logic        clk2g,
    input  logic        rst_n,
    input  logic [7:0]  din,
    input  logic [7:0]  ein,
    input  logic        vote,
    output logic        clk_word,
    output logic [31:0] data_word,
    output logic [31:0] error_word,
    output logic [3:0]  vote_word
);

    logic [1:0]  beat;
    logic [23:0] data_fill;
    logic [23:0] error_fill;
    logic [2:0]  vote_fill;

    // beat counter and word clock
    // clk_word rises three clk2g cycles after the word registers load, one cycle before the next load, so
    // the logic behind a word has 1500 ps to the edge that takes it.
    always_ff @(posedge clk2g or negedge rst_n) begin
        if (!rst_n) begin
            beat     <= 2'd0;
            clk_word <= 1'b0;
        end else begin
            beat     <= beat + 2'd1;
            clk_word <= (beat == 2'd2) || (beat == 2'd3);
        end
    end

    // fill beats 0 to 2
    always_ff @(posedge clk2g or negedge rst_n) begin
        if (!rst_n) begin
            data_fill  <= '0;
            error_fill <= '0;
            vote_fill  <= '0;
        end else begin
            case (beat)
                2'd0: begin
                    data_fill[7:0]   <= din;
                    error_fill[7:0]  <= ein;
                    vote_fill[0]     <= vote;
                end
                2'd1: begin
                    data_fill[15:8]  <= din;
                    error_fill[15:8] <= ein;
                    vote_fill[1]     <= vote;
                end
                2'd2: begin
                    data_fill[23:16]  <= din;
                    error_fill[23:16] <= ein;
                    vote_fill[2]      <= vote;
                end
                default: ;
            endcase
        end
    end

    // word out on beat 3
    always_ff @(posedge clk2g or negedge rst_n) begin
        if (!rst_n) begin
            data_word  <= '0;
            error_word <= '0;
            vote_word  <= '0;
        end else if (beat == 2'd3) begin
            data_word  <= {din, data_fill};
            error_word <= {ein, error_fill};
            vote_word  <= {vote, vote_fill};
        end
    end

endmodule
