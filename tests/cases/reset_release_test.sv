// ============================================================================
// reset_release_test.sv   reference edges from rst_n release to en_bias
// ============================================================================
`timescale 1ps/1ps
module reset_release_test;

    logic       ref_clk = 1'b0;
    logic       rst_n   = 1'b0;
    logic       fb      = 1'b0;
    logic       up      = 1'b0;
    logic       dn      = 1'b0;
    logic       write   = 1'b0;
    logic [1:0] address = '0;
    logic [7:0] data    = '0;

    logic en_bias, en_osc, gate_set, drv_fast, en_div, en_cp, en_drv, preset, div_rst, pfd_rst, hi;
    logic [2:0] h, l, t, code;
    logic lock, no_band, searching;
    int   edges = 0;

    pll_logic dut (.*);

    always #2500 ref_clk = ~ref_clk;

    // rst_n rises on the same time step as a reference edge
    initial begin
        #20000;
        @(posedge ref_clk) rst_n = 1'b1;
        while (!en_bias && edges < 16) begin
            @(posedge ref_clk);
            edges = edges + 1;
            #1;
        end
        $display("release_edges = %0d", edges);
        $finish;
    end

endmodule
