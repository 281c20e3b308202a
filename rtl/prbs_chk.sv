// ---------------------------------------------------------------------------
// prbs_chk.sv : self-seeding PRBS checker with lock and error count
// ---------------------------------------------------------------------------
module prbs_chk #(
    parameter int LOCK_WORDS = 4,
    parameter int LOSS_ERRORS = 8
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        prbs31,
    input  logic [31:0] data_word,
    output logic        locked,
    output logic [5:0]  word_errors,
    output logic [31:0] error_count
);

    logic        seeded;
    logic        load;
    logic [31:0] expected;
    logic [31:0] mismatch;
    logic [5:0]  errors;
    logic [5:0]  counted_errors;
    logic [2:0]  good_words;

    prbs_gen generator (
        .clk       (clk),
        .rst_n     (rst_n),
        .prbs31    (prbs31),
        .load      (load),
        .seed_word (data_word),
        .advance   (enable && seeded),
        .word      (expected)
    );

    // errors in this word
    always_comb begin
        mismatch = data_word ^ expected;
        errors   = '0;
        for (int i = 0; i < 32; i++)
            errors = errors + {5'b0, mismatch[i]};
    end

    // Reseed on any error before lock, and on a burst once locked, because a seed taken across an error
    // would predict a wrong sequence for good.
    assign load = enable && (!seeded
                             || (!locked && errors != 6'd0)
                             || (locked && errors > 6'(LOSS_ERRORS)));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            seeded         <= 1'b0;
            locked         <= 1'b0;
            good_words     <= '0;
            word_errors    <= '0;
            counted_errors <= '0;
            error_count    <= '0;
        end else if (!enable) begin
            seeded         <= 1'b0;
            locked         <= 1'b0;
            good_words     <= '0;
            word_errors    <= '0;
            counted_errors <= '0;
            error_count    <= '0;
        end else begin
            word_errors    <= seeded ? errors : 6'd0;
            counted_errors <= locked ? errors : 6'd0;

            // seed, then lock after clean words
            if (load) begin
                seeded     <= 1'b1;
                locked     <= 1'b0;
                good_words <= '0;
            end else if (!locked) begin
                if (good_words == 3'(LOCK_WORDS - 1))
                    locked <= 1'b1;
                else
                    good_words <= good_words + 3'd1;
            end

            // Words taken while locked are added one word later, so the popcount and the 32-bit saturating
            // add are timed in separate word periods.
            if (error_count > 32'hffffffff - {26'b0, counted_errors})
                error_count <= 32'hffffffff;
            else
                error_count <= error_count + {26'b0, counted_errors};
        end
    end

endmodule
