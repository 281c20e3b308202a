// ---------------------------------------------------------------------------
// regs.sv : APB register block on the word clock
// ---------------------------------------------------------------------------
module regs #(
    parameter logic [2:0] CTLE_DEFAULT = 3'd7
) (
    input  logic        clk,
    input  logic        rst_n,

    // APB
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    // control
    output logic        run,
    output logic        dll_en,
    output logic        lms_en,
    output logic        dlev_en,
    output logic        prbs31,
    output logic [2:0]  ctle_code,
    output logic [4:0]  tap_main,
    output logic        dlev_load,
    output logic [4:0]  dlev_value,
    output logic [5:0]  dll_start,
    output logic [4:0]  dll_trim,
    output logic [7:0]  dll_window,
    output logic [3:0]  mean_log2,
    output logic [9:0]  lms_window,
    output logic [9:0]  dlev_window,
    output logic [15:0] settle_words,
    output logic [15:0] rail_words,
    output logic [15:0] check_words,
    output logic [19:0] timeout_dll,
    output logic [19:0] timeout_adapt,
    output logic [19:0] timeout_align,
    output logic [19:0] timeout_check,

    // status
    input  logic [2:0]  state,
    input  logic        ready,
    input  logic        dll_fail,
    input  logic        lms_fail,
    input  logic        align_fail,
    input  logic        check_fail,
    input  logic        dll_locked,
    input  logic        prbs_locked,
    input  logic [5:0]  dcode_rep,
    input  logic [5:0]  dcode_main,
    input  logic [19:0] tap_codes,
    input  logic [4:0]  dlev_level,
    input  logic [31:0] error_count,
    input  logic [31:0] bringup_words
);

    // -----------------------------------------------------------------------
    // Address map
    // -----------------------------------------------------------------------
    localparam logic [7:0] A_CTRL      = 8'h00;
    localparam logic [7:0] A_ANALOG    = 8'h04;
    localparam logic [7:0] A_DLEV      = 8'h08;
    localparam logic [7:0] A_DLL       = 8'h0c;
    localparam logic [7:0] A_LOOPS     = 8'h10;
    localparam logic [7:0] A_SETTLE    = 8'h14;
    localparam logic [7:0] A_RAIL      = 8'h18;
    localparam logic [7:0] A_CHECK     = 8'h1c;
    localparam logic [7:0] A_TO_DLL    = 8'h20;
    localparam logic [7:0] A_TO_ADAPT  = 8'h24;
    localparam logic [7:0] A_TO_ALIGN  = 8'h28;
    localparam logic [7:0] A_TO_CHECK  = 8'h2c;
    localparam logic [7:0] A_STATUS    = 8'h40;
    localparam logic [7:0] A_DCODE     = 8'h44;
    localparam logic [7:0] A_TAPS      = 8'h48;
    localparam logic [7:0] A_ERRORS    = 8'h4c;
    localparam logic [7:0] A_BRINGUP   = 8'h50;

    logic [31:0] tap_fields;
    logic        access;
    logic        write;
    logic        known;
    logic        read_only;

    assign tap_fields = {3'b0, tap_codes[19:15], 3'b0, tap_codes[14:10], 3'b0, tap_codes[9:5],
                         3'b0, tap_codes[4:0]};
    assign access     = psel && penable;
    assign write      = access && pwrite;

    always_comb begin
        known     = 1'b1;
        read_only = 1'b0;
        prdata    = '0;
        case (paddr)
            A_CTRL:     prdata = {27'b0, prbs31, dlev_en, lms_en, dll_en, run};
            A_ANALOG:   prdata = {19'b0, tap_main, 5'b0, ctle_code};
            A_DLEV:     prdata = {27'b0, dlev_level};
            A_DLL:      prdata = {4'b0, mean_log2, dll_window, 3'b0, dll_trim, 2'b0, dll_start};
            A_LOOPS:    prdata = {6'b0, dlev_window, 6'b0, lms_window};
            A_SETTLE:   prdata = {16'b0, settle_words};
            A_RAIL:     prdata = {16'b0, rail_words};
            A_CHECK:    prdata = {16'b0, check_words};
            A_TO_DLL:   prdata = {12'b0, timeout_dll};
            A_TO_ADAPT: prdata = {12'b0, timeout_adapt};
            A_TO_ALIGN: prdata = {12'b0, timeout_align};
            A_TO_CHECK: prdata = {12'b0, timeout_check};
            A_STATUS: begin
                prdata    = {22'b0, prbs_locked, dll_locked, check_fail, align_fail, lms_fail, dll_fail,
                             ready, state};
                read_only = 1'b1;
            end
            A_DCODE: begin
                prdata    = {18'b0, dcode_main, 2'b0, dcode_rep};
                read_only = 1'b1;
            end
            A_TAPS: begin
                prdata    = tap_fields;
                read_only = 1'b1;
            end
            A_ERRORS: begin
                prdata    = error_count;
                read_only = 1'b1;
            end
            A_BRINGUP: begin
                prdata    = bringup_words;
                read_only = 1'b1;
            end
            default:    known = 1'b0;
        endcase
    end

    assign pready  = 1'b1;
    assign pslverr = access && (!known || (pwrite && read_only));

    // -----------------------------------------------------------------------
    // Writable registers
    // -----------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            run           <= 1'b0;
            dll_en        <= 1'b1;
            lms_en        <= 1'b1;
            dlev_en       <= 1'b1;
            prbs31        <= 1'b0;
            ctle_code     <= CTLE_DEFAULT;
            tap_main      <= 5'd15;
            dlev_load     <= 1'b0;
            dlev_value    <= 5'd16;
            dll_start     <= 6'd0;
            dll_trim      <= 5'd0;
            dll_window    <= 8'd16;
            mean_log2     <= 4'd8;
            lms_window    <= 10'd32;
            dlev_window   <= 10'd64;
            settle_words  <= 16'd1024;
            rail_words    <= 16'd512;
            check_words   <= 16'd1024;
            timeout_dll   <= 20'd4096;
            timeout_adapt <= 20'd16384;
            timeout_align <= 20'd1024;
            timeout_check <= 20'd8192;
        end else begin
            dlev_load <= 1'b0;
            if (write) begin
                case (paddr)
                    A_CTRL: begin
                        run     <= pwdata[0];
                        dll_en  <= pwdata[1];
                        lms_en  <= pwdata[2];
                        dlev_en <= pwdata[3];
                        prbs31  <= pwdata[4];
                    end
                    A_ANALOG: begin
                        ctle_code <= pwdata[2:0];
                        tap_main  <= pwdata[12:8];
                    end
                    A_DLEV: begin
                        dlev_value <= pwdata[4:0];
                        dlev_load  <= 1'b1;
                    end
                    A_DLL: begin
                        dll_start  <= pwdata[5:0];
                        dll_trim   <= pwdata[12:8];
                        dll_window <= pwdata[23:16];
                        mean_log2  <= pwdata[27:24];
                    end
                    A_LOOPS: begin
                        lms_window  <= pwdata[9:0];
                        dlev_window <= pwdata[25:16];
                    end
                    A_SETTLE:   settle_words  <= pwdata[15:0];
                    A_RAIL:     rail_words    <= pwdata[15:0];
                    A_CHECK:    check_words   <= pwdata[15:0];
                    A_TO_DLL:   timeout_dll   <= pwdata[19:0];
                    A_TO_ADAPT: timeout_adapt <= pwdata[19:0];
                    A_TO_ALIGN: timeout_align <= pwdata[19:0];
                    A_TO_CHECK: timeout_check <= pwdata[19:0];
                    default: ;
                endcase
            end
        end
    end

endmodule
