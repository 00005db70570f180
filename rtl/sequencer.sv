// ============================================================================
// sequencer.sv   start-up, search, close, step, standby and wake
// ============================================================================
module sequencer #(
    parameter int BIAS_CYCLES     = 360,
    parameter int HOLD_CYCLES     = 4,
    parameter int RUN_LOW_CYCLES  = 16,
    parameter int RUN_HIGH_CYCLES = 24,
    parameter int PRESET_CYCLES   = 16,
    parameter int ALIGN_CYCLES    = 2,
    parameter int SET_CYCLES      = 4,
    parameter int LOCK_TIME       = 768
) (
    input  logic       ref_clk,
    input  logic       rst_n,

    // Registers
    input  logic       high_mode,
    input  logic       standby,
    input  logic       force_code,
    input  logic [2:0] forced_code,

    // Band search and lock detector
    output logic       search_start,
    input  logic       search_done,
    input  logic [2:0] search_code,
    output logic       lock_enable,
    output logic       lock_rearm,
    input  logic       locked,
    input  logic       lost,
    input  logic       slow,
    input  logic       slipping,

    // Analog controls
    output logic       en_bias,
    output logic       en_osc,
    output logic       gate_set,
    output logic       drv_fast,
    output logic       en_div,
    output logic       div_rst,
    output logic       pfd_rst,
    output logic       en_cp,
    output logic       preset,
    output logic       active_high,
    output logic [2:0] code,

    // Status
    output logic       searching,
    output logic       lock,
    output logic       no_band
);

    typedef enum logic [3:0] {
        OFF,
        BIAS,
        HOLD,
        RUN_UP,
        SEARCH,
        PRESET,
        ALIGN,
        LOCK_WAIT,
        LOCKED,
        NO_BAND,
        STANDBY
    } state_t;

    state_t      state;
    state_t      next;
    logic [11:0] timer;
    logic [11:0] next_timer;
    logic        wake;
    logic        next_wake;
    logic        next_high;
    logic [2:0]  next_code;
    logic        next_rearm;
    logic        started;
    logic        next_started;

    // The run-up after the core's enable. In high mode the secondary driver's
    // tail line recharges through its bypassed filter first: from vdd to its
    // bias within 3.4 mV (0.05 % of frequency) in 64, 88 and 45 ns at tt, ss
    // and ff (doc/failures/driver-tail-line-noise.md), so 24 cycles leave 32 ns
    // at ss; in low mode the driver stays off.
    logic [11:0] run_cycles;
    assign run_cycles = active_high ? 12'(RUN_HIGH_CYCLES) : 12'(RUN_LOW_CYCLES);

    function automatic logic running(state_t value);
        return value == RUN_UP || value == SEARCH || value == PRESET || value == ALIGN || closed(value);
    endfunction

    function automatic logic closed(state_t value);
        return value == LOCK_WAIT || value == LOCKED || value == NO_BAND;
    endfunction

    // ------------------------------------------------------------------------
    // Next state
    // ------------------------------------------------------------------------
    // A mode change or a wake always passes through HOLD, which keeps the
    // core off for HOLD_CYCLES so that the new mode starts from rest and not
    // against the other resonance.
    always_comb begin
        next       = state;
        next_timer = timer == 12'd0 ? 12'd0 : timer - 12'd1;
        next_wake  = wake;
        next_high  = active_high;
        next_code  = code;
        next_rearm = 1'b0;

        case (state)
            OFF: begin
                next       = BIAS;
                next_timer = 12'(BIAS_CYCLES - 1);
            end

            // The band search should not count before the varactor gate
            // biases have settled. The bias bench brings every tap within
            // 2 mV 0.92 to 2.65 us after en_bias over the corners and
            // crossings, slowest at ff and 125 C: there the 360 cycles
            // (1.8 us) run out first and the search starts before the bias
            // has settled (an open row of the bias bench).
            BIAS:
                if (timer == 12'd0) begin
                    next       = HOLD;
                    next_timer = 12'(HOLD_CYCLES - 1);
                    next_high  = high_mode;
                end

            HOLD:
                if (timer == 12'd0) begin
                    next       = RUN_UP;
                    next_timer = run_cycles - 12'd1;
                end

            RUN_UP:
                if (timer == 12'd0) begin
                    if (wake) begin
                        next       = LOCK_WAIT;
                        next_timer = 12'(LOCK_TIME - 1);
                        next_wake  = 1'b0;
                    end else if (force_code) begin
                        next       = PRESET;
                        next_timer = 12'(PRESET_CYCLES - 1);
                        next_code  = forced_code;
                    end else begin
                        next = SEARCH;
                    end
                end

            SEARCH:
                if (search_done) begin
                    next       = ALIGN;
                    next_timer = 12'(ALIGN_CYCLES - 1);
                    next_code  = search_code;
                end

            PRESET:
                if (timer == 12'd0) begin
                    next       = ALIGN;
                    next_timer = 12'(ALIGN_CYCLES - 1);
                end

            ALIGN:
                if (timer == 12'd0) begin
                    next       = LOCK_WAIT;
                    next_timer = 12'(LOCK_TIME - 1);
                    next_wake  = 1'b0;
                end

            // With no lock in LOCK_TIME the code is stepped the way the drift
            // points, but only while the phase is out of its window and the
            // counts show a slip. A loop still settling gets another LOCK_TIME
            // with its drift cleared. Only the end codes raise no_band.
            LOCK_WAIT:
                if (locked) begin
                    next = LOCKED;
                end else if (timer == 12'd0) begin
                    if (force_code || !slipping) begin
                        next_timer = 12'(LOCK_TIME - 1);
                        next_rearm = 1'b1;
                    end else if (slow ? code == 3'd0 : code == 3'd7) begin
                        next = NO_BAND;
                    end else begin
                        next       = PRESET;
                        next_timer = 12'(PRESET_CYCLES - 1);
                        next_code  = slow ? code - 3'd1 : code + 3'd1;
                    end
                end

            LOCKED:
                if (lost) begin
                    next       = LOCK_WAIT;
                    next_timer = 12'(LOCK_TIME - 1);
                end

            STANDBY:
                if (!standby) begin
                    next       = HOLD;
                    next_timer = 12'(HOLD_CYCLES - 1);
                end

            default: ;
        endcase

        // Standby and mode change, once the bias runs
        if (state != OFF && state != BIAS) begin
            if (standby) begin
                if (state != STANDBY) begin
                    next      = STANDBY;
                    next_wake = state == LOCK_WAIT || state == LOCKED || state == NO_BAND || wake;
                end
            end else if (high_mode != active_high) begin
                next       = HOLD;
                next_timer = 12'(HOLD_CYCLES - 1);
                next_high  = high_mode;
                next_wake  = 1'b0;
            end
        end
    end

    // The core's first start ends once its gate-set window has passed; from
    // then on the varactor gates keep their own charge while the core is off
    assign next_started = started ||
                          (running(next) && !(next == RUN_UP && next_timer > run_cycles - 12'(1 + SET_CYCLES)));

    // ------------------------------------------------------------------------
    // State and registered controls
    // ------------------------------------------------------------------------
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            state        <= OFF;
            timer        <= '0;
            wake         <= 1'b0;
            started      <= 1'b0;
            active_high  <= 1'b1;
            code         <= 3'd0;
            search_start <= 1'b0;
            en_bias      <= 1'b0;
            en_osc       <= 1'b0;
            gate_set     <= 1'b1;
            drv_fast     <= 1'b1;
            en_div       <= 1'b0;
            div_rst      <= 1'b1;
            pfd_rst      <= 1'b1;
            en_cp        <= 1'b0;
            preset       <= 1'b0;
            lock_enable  <= 1'b0;
            lock_rearm   <= 1'b0;
            searching    <= 1'b0;
            lock         <= 1'b0;
            no_band      <= 1'b0;
        end else begin
            state        <= next;
            timer        <= next_timer;
            wake         <= next_wake;
            started      <= next_started;
            active_high  <= next_high;
            code         <= next_code;
            search_start <= next == SEARCH && state != SEARCH;

            en_bias     <= next != OFF;
            en_osc      <= running(next);
            // The varactor gates are tied to their taps from reset through
            // the core's first start and SET_CYCLES after it, and never again
            gate_set    <= !next_started;
            // The driver's tail filter is bypassed until the detector starts,
            // so that every start recharges the line through the diode alone.
            // With the core off, the same line keeps the varactor gates' charge.
            drv_fast    <= !closed(next);
            en_div      <= running(next);
            // The divider's first fb edge comes about 1 ns after its release
            // (its stages reset low and ripple on the first prescaler edge),
            // so the detector is released one edge before it: the first edge
            // it compares is the reference edge that releases the divider, and
            // the loop starts with fb about 1 ns late, not 4 ns early.
            div_rst     <= !(next == SEARCH || (closed(next) && closed(state)));
            pfd_rst     <= !closed(next);
            en_cp       <= closed(next);
            preset      <= next == BIAS || next == SEARCH || next == PRESET ||
                           ((next == HOLD || next == RUN_UP || next == ALIGN) && !next_wake);
            lock_enable <= closed(next) && closed(state);
            lock_rearm  <= next_rearm;
            searching   <= next == SEARCH;
            lock        <= next == LOCKED;
            no_band     <= next == NO_BAND;
        end

endmodule
