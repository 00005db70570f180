// ============================================================================
// benches/relock_logic.sv   bench wrapper: the logic preset into standby
// ============================================================================
// Bench only. Bringing the logic into standby with its wake pending takes
// microseconds of simulated time with the oscillator running, so this wrapper
// resets the product logic, waits PRESET_EDGES reference edges and then
// assigns the state that a lock on CODE followed by a standby write leaves
// (sequencer in STANDBY with wake set, code and mode held, standby bit set,
// feedback reset released). Until then its outputs hold the levels of the
// core running in lock, so that the bench's operating point has the varactor
// gates charged as a lock leaves them, and the preset stops the core as the
// standby write would. From the preset on, every output is the product
// logic's own, and the wake sequence runs in it unchanged. Each output leaves
// the wrapper as its change from its level at the operating point, because
// the bench's bridges hold every logic output low there; the bench's bridge of
// a line that stands high turns it back.
`timescale 1ps/1ps
module relock_logic #(
    parameter logic       HIGH         = 1'b1,
    parameter logic [2:0] CODE         = 3'd3,
    parameter int         PRESET_EDGES = 4
) (
    input  logic ref_clk,
    input  logic fb,
    input  logic up,
    input  logic dn,
    input  logic write,
    output logic en_bias,
    output logic en_osc,
    output logic gate_set,
    output logic drv_fast,
    output logic en_div,
    output logic en_cp,
    output logic en_drv,
    output logic preset,
    output logic div_rst,
    output logic pfd_rst,
    output logic hi,
    output logic h0,
    output logic h1,
    output logic h2,
    output logic l0,
    output logic l1,
    output logic l2
);

    localparam logic [2:0] INACTIVE_CODE = 3'd3;
    localparam logic [2:0] HELD_H        = HIGH ? CODE : INACTIVE_CODE;
    localparam logic [2:0] HELD_L        = HIGH ? INACTIVE_CODE : CODE;

    logic       rst_n;
    logic       ready;
    logic       logic_en_bias, logic_en_osc, logic_gate_set, logic_drv_fast, logic_en_div, logic_en_cp, logic_en_drv;
    logic       logic_preset, logic_div_rst, logic_pfd_rst, logic_hi;
    logic [2:0] logic_h, logic_l, logic_t, logic_code;
    logic       lock, no_band, searching;

    // Product logic, register port written with standby cleared
    pll_logic dut (
        .ref_clk, .rst_n, .fb, .up, .dn, .write, .address(2'd0), .data({6'd0, 1'b0, HIGH}),
        .en_bias(logic_en_bias), .en_osc(logic_en_osc), .gate_set(logic_gate_set), .drv_fast(logic_drv_fast),
        .en_div(logic_en_div), .en_cp(logic_en_cp),
        .en_drv(logic_en_drv), .preset(logic_preset), .div_rst(logic_div_rst), .pfd_rst(logic_pfd_rst),
        .hi(logic_hi), .h(logic_h), .l(logic_l), .t(logic_t), .lock, .no_band, .searching,
        .code(logic_code));

    // Running levels until the preset, each output as its change from them
    localparam logic [16:0] STANDBY = {1'b1, 1'b0, 1'b0, 1'b1, 4'b0, 2'b11, HIGH, HELD_H, HELD_L};
    localparam logic [16:0] RUNNING = {1'b1, 1'b1, 1'b0, 1'b0, 4'b0, 2'b11, HIGH, HELD_H, HELD_L};

    logic [16:0] levels;

    assign levels = ready ? {logic_en_bias, logic_en_osc, logic_gate_set, logic_drv_fast, logic_en_div, logic_en_cp, logic_en_drv,
                             logic_preset, logic_div_rst, logic_pfd_rst, logic_hi, logic_h, logic_l} : RUNNING;
    assign {en_bias, en_osc, gate_set, drv_fast, en_div, en_cp, en_drv, preset, div_rst, pfd_rst, hi, h2, h1, h0, l2, l1, l0}
        = levels ^ RUNNING;

    // Reset, then the preset by hierarchical assignment
    initial begin
        ready = 1'b0;
        rst_n = 1'b1;
        #1 rst_n = 1'b0;
        #1 rst_n = 1'b1;
        repeat (PRESET_EDGES) @(posedge ref_clk);
        #1;
        dut.register_block.standby   = 1'b1;
        dut.register_block.high_mode = HIGH;
        dut.fb_reset_stage.meta      = 1'b1;
        dut.fb_reset_stage.q         = 1'b1;
        dut.control.state            = dut.control.STANDBY;
        dut.control.timer            = '0;
        dut.control.wake             = 1'b1;
        dut.control.active_high      = HIGH;
        dut.control.code             = CODE;
        dut.control.search_start     = 1'b0;
        dut.control.en_bias          = 1'b1;
        dut.control.en_osc           = 1'b0;
        dut.control.started          = 1'b1;
        dut.control.gate_set         = 1'b0;
        dut.control.drv_fast         = 1'b1;
        dut.control.en_div           = 1'b0;
        dut.control.div_rst          = 1'b1;
        dut.control.pfd_rst          = 1'b1;
        dut.control.en_cp            = 1'b0;
        dut.control.preset           = 1'b0;
        dut.control.lock_enable      = 1'b0;
        dut.control.searching        = 1'b0;
        dut.control.lock             = 1'b0;
        dut.control.no_band          = 1'b0;
        dut.h                        = HELD_H;
        dut.l                        = HELD_L;
        ready = 1'b1;
    end

    // Standby must hold from the preset to the write
    always @(posedge ref_clk)
        #1 if (ready && dut.register_block.standby && levels !== STANDBY)
            $display("Error: relock_logic left standby before the write at %0t ps", $time);

endmodule
