// ============================================================================
// start_sequencer_no_hold.sv   garbled: no core-off length
// ============================================================================
module sequencer #(
    parameter int RUN_LOW_CYCLES  = 16,
    parameter int RUN_HIGH_CYCLES = 24
) ();
endmodule
