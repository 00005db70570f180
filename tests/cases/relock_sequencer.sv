// ============================================================================
// relock_sequencer.sv   sequencer parameters for the relock bench tests
// ============================================================================
module sequencer #(
    parameter int BIAS_CYCLES   = 1280,
    parameter int HOLD_CYCLES   = 4,
    parameter int RUN_LOW_CYCLES  = 16,
    parameter int RUN_HIGH_CYCLES = 24,
    parameter int PRESET_CYCLES = 16
) ();
endmodule
