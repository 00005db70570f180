// ============================================================================
// relock_sequencer_twice.sv   garbled: two high-mode run-up lengths
// ============================================================================
module sequencer #(
    parameter int HOLD_CYCLES   = 4,
    parameter int RUN_LOW_CYCLES  = 16,
    parameter int RUN_HIGH_CYCLES = 16,
    parameter int RUN_HIGH_CYCLES = 24
) ();
endmodule
