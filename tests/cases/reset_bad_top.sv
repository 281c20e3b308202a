// ---------------------------------------------------------------------------
// reset_bad_top.sv : top with one output left X, for the reset test
// ---------------------------------------------------------------------------
module top (
    input  logic       clk2g,
    input  logic       rst_n,
    input  logic [7:0] din,
    output logic [3:0] known_out,
    output logic [2:0] floating_out,
    output logic       copy_out
);

    always_ff @(posedge clk2g or negedge rst_n)
        if (!rst_n)
            known_out <= '0;
        else
            known_out <= known_out + 4'd1;

    // copy_out follows an input that the reset test holds at X
    assign copy_out = din[0];

endmodule
