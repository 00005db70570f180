// ============================================================================
// phase_window.sv   detector pulses against a delay-cell window
// ============================================================================
module phase_window (
    input  logic ref_clk,
    input  logic rst_n,
    input  logic fb,
    input  logic fb_rst_n,
    input  logic up,
    input  logic dn,
    output logic up_late,
    output logic dn_late
);

    // Delayed clocks
    // One delay cell sets the window: 0.29 ns fast, 0.46 ns typical and
    // 0.71 ns slow. A pulse still high at the delayed edge of its own clock
    // exceeds the window less the detector reset time. Global placement
    // removes the cells as buffers, so both carry keep through synthesis, the
    // flow marks them dont_touch after it, and both are timed as generated
    // clocks.
    logic ref_delayed;
    logic fb_delayed;

    (* keep *)
    sg13g2_dlygate4sd3_1 ref_delay (.A(ref_clk), .X(ref_delayed));
    (* keep *)
    sg13g2_dlygate4sd3_1 fb_delay  (.A(fb),      .X(fb_delayed));

    // Samples at the delayed edges
    logic up_sample;
    logic dn_sample;

    always_ff @(posedge ref_delayed or negedge rst_n)
        if (!rst_n) up_sample <= 1'b0;
        else        up_sample <= up;

    always_ff @(posedge fb_delayed or negedge fb_rst_n)
        if (!fb_rst_n) dn_sample <= 1'b0;
        else           dn_sample <= dn;

    // Into the reference domain
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) up_late <= 1'b0;
        else        up_late <= up_sample;

    synchroniser dn_sync_stage (
        .clk(ref_clk), .rst_n(rst_n), .d(dn_sample), .q(dn_late));

endmodule
