// ============================================================================
// tb/reset_test.sv   unknown outputs after reset, fb stopped
// ============================================================================
`timescale 1ps/1ps
module reset_test;

    localparam int REF_HALF    = 2500;
    localparam int CYCLES      = 4000;
    localparam int OUTPUT_BITS = 27;

    logic       ref_clk = 1'b0;
    logic       rst_n   = 1'b1;
    logic       fb      = 1'b0;
    logic       up      = 1'b0;
    logic       dn      = 1'b0;
    logic       write   = 1'b0;
    logic [1:0] address = '0;
    logic [7:0] data    = '0;

    logic en_bias, en_osc, gate_set, drv_fast, en_div, en_cp, en_drv, preset, div_rst, pfd_rst, hi;
    logic [2:0] h, l, t, code;
    logic lock, no_band, searching;

    pll_logic dut (.*);

    always #REF_HALF ref_clk = ~ref_clk;

    // ------------------------------------------------------------------------
    // Sticky unknown flags, one per output bit
    // ------------------------------------------------------------------------
    logic [OUTPUT_BITS-1:0] outputs;
    logic [OUTPUT_BITS-1:0] unknown = '0;
    logic                   checking = 1'b0;
    int                     checked = 0;

    assign outputs = {en_bias, en_osc, gate_set, drv_fast, en_div, en_cp, en_drv, preset, div_rst, pfd_rst, hi,
                      h, l, t, code, lock, no_band, searching};

    always @(posedge ref_clk or negedge ref_clk)
        if (checking) begin
            #1;
            checked = checked + 1;
            for (int i = 0; i < OUTPUT_BITS; i++)
                if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
        end

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    // Power-up reset with fb stopped low, then a second reset with fb
    // stopped high after running, so the feedback domain is reset both ways.
    initial begin
        #(3 * REF_HALF + 700);
        rst_n = 1'b0;
        #1 checking = 1'b1;
        #(20 * REF_HALF);
        rst_n = 1'b1;
        repeat (CYCLES) @(posedge ref_clk);

        repeat (64) begin
            #1300 fb = ~fb;
        end
        fb = 1'b1;
        rst_n = 1'b0;
        #(20 * REF_HALF);
        rst_n = 1'b1;
        repeat (CYCLES) @(posedge ref_clk);

        $display("checked_edges = %0d", checked);
        $display("unknown_outputs = %0d", $countones(unknown));
        if (unknown != '0) $display("unknown_bits = %b", unknown);
        $finish;
    end

endmodule
