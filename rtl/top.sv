// ---------------------------------------------------------------------------
// top.sv : FREDA logic top level
// ---------------------------------------------------------------------------
module top #(
    parameter logic [2:0] CTLE_DEFAULT = 3'd7
) (
    input  logic        clk2g,
    input  logic        rst_n,

    // demultiplexers and phase detector
    input  logic [7:0]  din,
    input  logic [7:0]  ein,
    input  logic        pd_vote,

    // APB on clk_word
    output logic        clk_word,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    // analog codes
    output logic [2:0]  ctle_code,
    output logic [5:0]  dcode_main,
    output logic [5:0]  dcode_rep,
    output logic [4:0]  tap_sign,
    output logic [74:0] tap_therm,
    output logic [4:0]  dlev,

    // status
    output logic        ready,
    output logic [3:0]  flags
);

    // -----------------------------------------------------------------------
    // Reset release on clk2g
    // -----------------------------------------------------------------------
    logic [1:0] reset_sync;
    logic       rst_n_sync;

    always_ff @(posedge clk2g or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign rst_n_sync = reset_sync[1];

    // -----------------------------------------------------------------------
    // Gearbox
    // -----------------------------------------------------------------------
    logic [31:0] data_word;
    logic [31:0] error_word;
    logic [3:0]  vote_word;

    gearbox u_gearbox (
        .clk2g      (clk2g),
        .rst_n      (rst_n_sync),
        .din        (din),
        .ein        (ein),
        .vote       (pd_vote),
        .clk_word   (clk_word),
        .data_word  (data_word),
        .error_word (error_word),
        .vote_word  (vote_word)
    );

    // -----------------------------------------------------------------------
    // Registers
    // -----------------------------------------------------------------------
    logic        run;
    logic        dll_en;
    logic        lms_en;
    logic        dlev_en;
    logic        prbs31;
    logic [4:0]  tap_main;
    logic        dlev_load;
    logic [4:0]  dlev_value;
    logic [5:0]  dll_start;
    logic [4:0]  dll_trim;
    logic [7:0]  dll_window;
    logic [3:0]  mean_log2;
    logic [9:0]  lms_window;
    logic [9:0]  dlev_window;
    logic [15:0] settle_words;
    logic [15:0] rail_words;
    logic [15:0] check_words;
    logic [19:0] timeout_dll;
    logic [19:0] timeout_adapt;
    logic [19:0] timeout_align;
    logic [19:0] timeout_check;
    logic [2:0]  state;
    logic        dll_fail;
    logic        lms_fail;
    logic        align_fail;
    logic        check_fail;
    logic        dll_locked;
    logic        dll_main_valid;
    logic        dll_railed;
    logic        lms_settled;
    logic        dlev_settled;
    logic        dlev_railed;
    logic        prbs_locked;
    logic [5:0]  prbs_word_errors;
    logic [31:0] error_count;
    logic [31:0] bringup_words;
    logic [19:0] tap_codes;
    logic        loops_clear;
    logic        dll_active;
    logic        adapt_active;
    logic        prbs_active;

    regs #(
        .CTLE_DEFAULT (CTLE_DEFAULT)
    ) u_regs (
        .clk           (clk_word),
        .rst_n         (rst_n_sync),
        .psel          (psel),
        .penable       (penable),
        .pwrite        (pwrite),
        .paddr         (paddr),
        .pwdata        (pwdata),
        .prdata        (prdata),
        .pready        (pready),
        .pslverr       (pslverr),
        .run           (run),
        .dll_en        (dll_en),
        .lms_en        (lms_en),
        .dlev_en       (dlev_en),
        .prbs31        (prbs31),
        .ctle_code     (ctle_code),
        .tap_main      (tap_main),
        .dlev_load     (dlev_load),
        .dlev_value    (dlev_value),
        .dll_start     (dll_start),
        .dll_trim      (dll_trim),
        .dll_window    (dll_window),
        .mean_log2     (mean_log2),
        .lms_window    (lms_window),
        .dlev_window   (dlev_window),
        .settle_words  (settle_words),
        .rail_words    (rail_words),
        .check_words   (check_words),
        .timeout_dll   (timeout_dll),
        .timeout_adapt (timeout_adapt),
        .timeout_align (timeout_align),
        .timeout_check (timeout_check),
        .state         (state),
        .ready         (ready),
        .dll_fail      (dll_fail),
        .lms_fail      (lms_fail),
        .align_fail    (align_fail),
        .check_fail    (check_fail),
        .dll_locked    (dll_locked),
        .prbs_locked   (prbs_locked),
        .dcode_rep     (dcode_rep),
        .dcode_main    (dcode_main),
        .tap_codes     (tap_codes),
        .dlev_level    (dlev),
        .error_count   (error_count),
        .bringup_words (bringup_words)
    );

    // -----------------------------------------------------------------------
    // Loops
    // -----------------------------------------------------------------------
    dll u_dll (
        .clk        (clk_word),
        .rst_n      (rst_n_sync),
        .run        (dll_active),
        .enable     (dll_en),
        .start_code (dll_start),
        .trim       (dll_trim),
        .window     (dll_window),
        .mean_log2  (mean_log2),
        .votes      (vote_word),
        .dcode_rep  (dcode_rep),
        .dcode_main (dcode_main),
        .locked     (dll_locked),
        .main_valid (dll_main_valid),
        .rail_fail  (dll_railed)
    );

    lms u_lms (
        .clk          (clk_word),
        .rst_n        (rst_n_sync),
        .clear        (loops_clear),
        .enable       (lms_en && adapt_active),
        .window       (lms_window),
        .settle_words (settle_words),
        .tap_main     (tap_main),
        .data_word    (data_word),
        .error_word   (error_word),
        .tap_codes    (tap_codes),
        .tap_sign     (tap_sign),
        .tap_therm    (tap_therm),
        .settled      (lms_settled)
    );

    dlev u_dlev (
        .clk          (clk_word),
        .rst_n        (rst_n_sync),
        .clear        (loops_clear),
        .enable       (dlev_en && adapt_active),
        .load         (dlev_load),
        .load_value   (dlev_value),
        .window       (dlev_window),
        .rail_words   (rail_words),
        .settle_words (settle_words),
        .data_word    (data_word),
        .error_word   (error_word),
        .level        (dlev),
        .railed       (dlev_railed),
        .settled      (dlev_settled)
    );

    // -----------------------------------------------------------------------
    // PRBS checker and sequencer
    // -----------------------------------------------------------------------
    prbs_chk u_prbs_chk (
        .clk         (clk_word),
        .rst_n       (rst_n_sync),
        .enable      (prbs_active),
        .prbs31      (prbs31),
        .data_word   (data_word),
        .locked      (prbs_locked),
        .word_errors (prbs_word_errors),
        .error_count (error_count)
    );

    seq u_seq (
        .clk              (clk_word),
        .rst_n            (rst_n_sync),
        .run              (run),
        .lms_en           (lms_en),
        .dlev_en          (dlev_en),
        .dll_locked       (dll_locked),
        .dll_main_valid   (dll_main_valid),
        .dll_railed       (dll_railed),
        .lms_settled      (lms_settled),
        .dlev_settled     (dlev_settled),
        .dlev_railed      (dlev_railed),
        .prbs_locked      (prbs_locked),
        .prbs_word_errors (prbs_word_errors),
        .timeout_dll      (timeout_dll),
        .timeout_adapt    (timeout_adapt),
        .timeout_align    (timeout_align),
        .timeout_check    (timeout_check),
        .check_words      (check_words),
        .state            (state),
        .ready            (ready),
        .dll_fail         (dll_fail),
        .lms_fail         (lms_fail),
        .align_fail       (align_fail),
        .check_fail       (check_fail),
        .loops_clear      (loops_clear),
        .dll_active       (dll_active),
        .adapt_active     (adapt_active),
        .prbs_active      (prbs_active),
        .bringup_words    (bringup_words)
    );

    assign flags = {check_fail, align_fail, lms_fail, dll_fail};

endmodule
