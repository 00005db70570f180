// ============================================================================
// start_sequencer.sv   sequencer parameters for the start-run tests
// ============================================================================
module sequencer #(
    parameter int HOLD_CYCLES     = 4,
    parameter int RUN_LOW_CYCLES  = 16,
    parameter int RUN_HIGH_CYCLES = 24
) ();
endmodule
