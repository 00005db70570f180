// ============================================================================
// relock_sequencer.sv   sequencer parameters for the relock bench tests
// ============================================================================
module sequencer #(
    parameter int BIAS_CYCLES   = 1280,
    parameter int HOLD_CYCLES   = 4,
    parameter int RUN_CYCLES    = 16,
    parameter int PRESET_CYCLES = 16
) ();
endmodule
