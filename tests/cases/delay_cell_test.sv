// ============================================================================
// delay_cell_test.sv   delay of the window's cell model as built
// ============================================================================
`timescale 1ps/1ps
module delay_cell_test;

    logic a = 1'b0;
    logic x;
    time  rise;

    sg13g2_dlygate4sd3_1 under_test (.A(a), .X(x));

    initial begin
        #1000 a = 1'b1;
        @(posedge x) rise = $time;
        $display("delay_ps = %0d", rise - 1000);
        $finish;
    end

endmodule
