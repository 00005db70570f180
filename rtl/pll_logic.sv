// ============================================================================
// pll_logic.sv   regainclock logic top level
// ============================================================================
module pll_logic (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       fb,
    input  logic       up,
    input  logic       dn,

    // Register port
    input  logic       write,
    input  logic [1:0] address,
    input  logic [7:0] data,

    // Analog controls
    output logic       en_bias,
    output logic       en_osc,
    output logic       gate_set,
    output logic       drv_fast,
    output logic       en_div,
    output logic       en_cp,
    output logic       en_drv,
    output logic       preset,
    output logic       div_rst,
    output logic       pfd_rst,
    output logic       hi,
    output logic [2:0] h,
    output logic [2:0] l,
    output logic [2:0] t,

    // Status
    output logic       lock,
    output logic       no_band,
    output logic       searching,
    output logic [2:0] code
);

    `include "trim_table.svh"

    localparam logic [2:0] INACTIVE_CODE = 3'd3;

    // ------------------------------------------------------------------------
    // Resets
    // ------------------------------------------------------------------------
    // Both are asserted with rst_n and released through their own clock's
    // synchroniser. The feedback domain stays held while fb is stopped.
    logic ref_rst_n;
    logic fb_rst_n;

    synchroniser ref_reset_stage (
        .clk(ref_clk), .rst_n(rst_n), .d(1'b1), .q(ref_rst_n));

    synchroniser fb_reset_stage (
        .clk(fb), .rst_n(rst_n), .d(1'b1), .q(fb_rst_n));

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------
    logic       high_mode;
    logic       standby;
    logic       force_code;
    logic [2:0] forced_code;

    registers register_block (
        .ref_clk, .rst_n(ref_rst_n), .write, .address, .data,
        .high_mode, .standby, .force_code, .forced_code);

    // ------------------------------------------------------------------------
    // Feedback counter, band search and lock detector
    // ------------------------------------------------------------------------
    logic        search_mark;
    logic        lock_mark;
    logic        sample_valid;
    logic [11:0] sample_delta;
    logic        search_start;
    logic        search_done;
    logic        search_busy;
    logic [2:0]  search_code;
    logic        lock_enable;
    logic        lock_rearm;
    logic        locked;
    logic        lost;
    logic        slow;
    logic        slipping;
    logic        up_late;
    logic        dn_late;

    fb_counter counter (
        .ref_clk, .rst_n(ref_rst_n), .fb, .fb_rst_n,
        .mark(search_mark | lock_mark), .sample_valid, .sample_delta);

    band_search search (
        .ref_clk, .rst_n(ref_rst_n), .enable(searching), .start(search_start),
        .busy(search_busy), .done(search_done), .code(search_code),
        .mark(search_mark), .sample_valid, .sample_delta);

    phase_window window (
        .ref_clk, .rst_n(ref_rst_n), .fb, .fb_rst_n, .up, .dn, .up_late, .dn_late);

    lock_detector detector (
        .ref_clk, .rst_n(ref_rst_n), .enable(lock_enable), .rearm(lock_rearm), .up_late, .dn_late,
        .mark(lock_mark), .sample_valid, .sample_delta,
        .locked, .lost, .slow, .slipping);

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------
    logic [2:0] chosen_code;

    sequencer control (
        .ref_clk, .rst_n(ref_rst_n), .high_mode, .standby, .force_code, .forced_code,
        .search_start, .search_done, .search_code, .lock_enable, .lock_rearm, .locked, .lost, .slow,
        .slipping,
        .en_bias, .en_osc, .gate_set, .drv_fast, .en_div, .div_rst, .pfd_rst, .en_cp, .preset,
        .active_high(hi), .code(chosen_code), .searching, .lock, .no_band);

    // ------------------------------------------------------------------------
    // Banks and pump trim
    // ------------------------------------------------------------------------
    // The forwarded-clock driver runs only in lock, so the clock of a search,
    // a lock wait or no_band never reaches the pins.
    assign code   = searching ? search_code : chosen_code;
    assign en_drv = lock;

    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            h <= INACTIVE_CODE;
            l <= INACTIVE_CODE;
            t <= 3'd0;
        end else begin
            h <= hi ? code : INACTIVE_CODE;
            l <= hi ? INACTIVE_CODE : code;
            t <= hi ? TRIM_HIGH[3*code +: 3] : TRIM_LOW[3*code +: 3];
        end

endmodule
