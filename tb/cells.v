// ============================================================================
// tb/cells.v   delay cell model at a Liberty rise delay
// ============================================================================
// The kit's Verilog gives every cell zero delay. The bench builds this model
// once with DELAY_PS at the fast value (290) and once at the slow (710), and
// the typical 460 ps is the default.
`timescale 1ps/1fs
`ifndef DELAY_PS
`define DELAY_PS 460
`endif
module sg13g2_dlygate4sd3_1 (output X, input A);
    assign #(`DELAY_PS) X = A;
endmodule
