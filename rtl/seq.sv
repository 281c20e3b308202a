// ---------------------------------------------------------------------------
// seq.sv : bring-up sequencer with time-outs and flags
// ---------------------------------------------------------------------------
module seq (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run,
    input  logic        lms_en,
    input  logic        dlev_en,
    input  logic        dll_locked,
    input  logic        dll_main_valid,
    input  logic        dll_railed,
    input  logic        lms_settled,
    input  logic        dlev_settled,
    input  logic        dlev_railed,
    input  logic        prbs_locked,
    input  logic [5:0]  prbs_word_errors,
    input  logic [19:0] timeout_dll,
    input  logic [19:0] timeout_adapt,
    input  logic [19:0] timeout_align,
    input  logic [19:0] timeout_check,
    input  logic [15:0] check_words,
    output logic [2:0]  state,
    output logic        ready,
    output logic        dll_fail,
    output logic        lms_fail,
    output logic        align_fail,
    output logic        check_fail,
    output logic        loops_clear,
    output logic        dll_active,
    output logic        adapt_active,
    output logic        prbs_active,
    output logic [31:0] bringup_words
);

    localparam logic [2:0] RESET    = 3'd0;
    localparam logic [2:0] DLL_LOCK = 3'd1;
    localparam logic [2:0] ADAPT    = 3'd2;
    localparam logic [2:0] ALIGN    = 3'd3;
    localparam logic [2:0] CHECK    = 3'd4;
    localparam logic [2:0] READY    = 3'd5;

    logic [19:0] timer;
    logic [15:0] clean_words;
    logic        failed;
    logic        timed_out;
    logic        lms_done;
    logic        dlev_done;

    assign failed    = dll_fail || lms_fail || align_fail || check_fail;
    assign lms_done  = !lms_en || lms_settled;
    assign dlev_done = !dlev_en || dlev_settled;

    always_comb begin
        case (state)
            DLL_LOCK: timed_out = timer >= timeout_dll;
            ADAPT:    timed_out = timer >= timeout_adapt;
            ALIGN:    timed_out = timer >= timeout_align;
            CHECK:    timed_out = timer >= timeout_check;
            default:  timed_out = 1'b0;
        endcase
    end

    // A flag halts the sequence in the state that raised it. The loops keep running, and the flags
    // clear only when run is lowered.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= RESET;
            timer         <= '0;
            clean_words   <= '0;
            dll_fail      <= 1'b0;
            lms_fail      <= 1'b0;
            align_fail    <= 1'b0;
            check_fail    <= 1'b0;
            bringup_words <= '0;
        end else if (!run) begin
            state         <= RESET;
            timer         <= '0;
            clean_words   <= '0;
            dll_fail      <= 1'b0;
            lms_fail      <= 1'b0;
            align_fail    <= 1'b0;
            check_fail    <= 1'b0;
            bringup_words <= '0;
        end else begin
            // bring-up time
            if (state != READY && !failed && bringup_words != 32'hffffffff)
                bringup_words <= bringup_words + 32'd1;

            // background rail watch
            if (dlev_railed && state >= ADAPT)
                lms_fail <= 1'b1;

            if (!failed) begin
                timer <= timer + 20'd1;
                case (state)
                    RESET: begin
                        state <= DLL_LOCK;
                        timer <= '0;
                    end
                    DLL_LOCK: begin
                        if (dll_railed || timed_out) begin
                            dll_fail <= 1'b1;
                        end else if (dll_locked && dll_main_valid) begin
                            state <= ADAPT;
                            timer <= '0;
                        end
                    end
                    ADAPT: begin
                        if (timed_out) begin
                            lms_fail <= 1'b1;
                        end else if (lms_done && dlev_done && !dlev_railed) begin
                            state <= ALIGN;
                            timer <= '0;
                        end
                    end
                    ALIGN: begin
                        if (timed_out) begin
                            align_fail <= 1'b1;
                        end else if (prbs_locked) begin
                            state       <= CHECK;
                            timer       <= '0;
                            clean_words <= '0;
                        end
                    end
                    CHECK: begin
                        if (timed_out) begin
                            check_fail <= 1'b1;
                        end else if (!prbs_locked || prbs_word_errors != 6'd0) begin
                            clean_words <= '0;
                        end else if (clean_words + 16'd1 >= check_words) begin
                            state <= READY;
                            timer <= '0;
                        end else begin
                            clean_words <= clean_words + 16'd1;
                        end
                    end
                    default: timer <= '0;
                endcase
            end
        end
    end

    assign ready        = (state == READY) && !failed;
    assign loops_clear  = (state == RESET);
    assign dll_active   = (state != RESET);
    assign adapt_active = (state >= ADAPT);
    assign prbs_active  = (state >= ALIGN);

endmodule
