// ============================================================================
// tb/cells.v   delay cell model with the library's typical delay
// ============================================================================
// The kit's Verilog gives every cell zero delay, so the window of the lock
// detector is modelled here with the 0.7 ns typical delay of the cell.
`timescale 1ps/1ps
module sg13g2_dlygate4sd3_1 (output X, input A);
    assign #700 X = A;
endmodule
