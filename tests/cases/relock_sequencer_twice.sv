// ============================================================================
// relock_sequencer_twice.sv   garbled: two run-up lengths
// ============================================================================
module sequencer #(
    parameter int HOLD_CYCLES   = 4,
    parameter int RUN_CYCLES    = 16,
    parameter int RUN_CYCLES    = 24
) ();
endmodule
