// ============================================================================
// lock_detector.sv   phase window and accumulated count, lock flag
// ============================================================================
module lock_detector #(
    parameter int WINDOW      = 256,
    parameter int LOCK_CYCLES = 256,
    parameter int LOSS_CYCLES = 4,
    parameter int SLIP_LIMIT  = 2
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        rearm,
    input  logic        up_late,
    input  logic        dn_late,
    output logic        mark,
    input  logic        sample_valid,
    input  logic [11:0] sample_delta,
    output logic        locked,
    output logic        lost,
    output logic        slow,
    output logic        slipping
);

    // ------------------------------------------------------------------------
    // Phase runs
    // ------------------------------------------------------------------------
    logic       in_window;
    logic [8:0] in_run;
    logic [2:0] out_run;

    assign in_window = !up_late && !dn_late;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            in_run  <= '0;
            out_run <= '0;
        end else if (!enable) begin
            in_run  <= '0;
            out_run <= '0;
        end else if (in_window) begin
            out_run <= '0;
            if (in_run != 9'(LOCK_CYCLES)) in_run <= in_run + 9'd1;
        end else begin
            in_run <= '0;
            if (out_run != 3'(LOSS_CYCLES)) out_run <= out_run + 3'd1;
        end

    // ------------------------------------------------------------------------
    // Count windows
    // ------------------------------------------------------------------------
    // Reference minus feedback count, in half periods, summed two ways. Slip
    // is summed from the first window spent wholly in the phase window and
    // never cleared while locked, so a slow slip after a drift still adds
    // up. Drift is summed over every window since the loop closed, lock was
    // lost or the wait was rearmed, and gives the direction of a step.
    // Restarting both at a loss lets a loop that took a short hit relock on
    // the same code instead of carrying the hit's slip into the wait.
    logic [8:0]         window_timer;
    logic               window_clean;
    logic               ended_clean;
    logic               primed;
    logic               counted;
    logic signed [9:0]  slip;
    logic signed [9:0]  drift;
    logic signed [13:0] window_error;

    assign window_error = 14'(2 * WINDOW) - $signed({2'b00, sample_delta});

    function automatic logic signed [9:0] limited(logic signed [13:0] value);
        if (value > 14'sd255)  return 10'sd255;
        if (value < -14'sd255) return -10'sd255;
        return 10'(value);
    endfunction

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            window_timer <= '0;
            mark         <= 1'b0;
            window_clean <= 1'b0;
            ended_clean  <= 1'b0;
            primed       <= 1'b0;
            counted      <= 1'b0;
            slip         <= '0;
            drift        <= '0;
        end else if (!enable || lost) begin
            window_timer <= '0;
            mark         <= 1'b0;
            window_clean <= 1'b0;
            ended_clean  <= 1'b0;
            primed       <= 1'b0;
            counted      <= 1'b0;
            slip         <= '0;
            drift        <= '0;
        end else begin
            mark <= 1'b0;
            if (window_timer == 9'd0) begin
                mark         <= 1'b1;
                window_timer <= 9'(WINDOW - 1);
                ended_clean  <= window_clean && in_window;
                window_clean <= in_window;
            end else begin
                window_timer <= window_timer - 9'd1;
                if (!in_window) window_clean <= 1'b0;
            end

            // The first sample spans the time before the restart
            if (sample_valid) begin
                primed <= 1'b1;
                if (primed) begin
                    drift <= limited(14'(drift) + window_error);
                    if (locked || ended_clean) begin
                        counted <= 1'b1;
                        slip    <= limited(14'(slip) + window_error);
                    end else begin
                        counted <= 1'b0;
                        slip    <= '0;
                    end
                end
            end
            if (rearm) drift <= '0;
            if (!locked && !in_window) begin
                counted <= 1'b0;
                slip    <= '0;
            end
        end

    // ------------------------------------------------------------------------
    // Lock flag
    // ------------------------------------------------------------------------
    logic count_close;
    logic count_slipped;

    assign count_close   = slip >= -10'sd2 && slip <= 10'sd2;
    assign count_slipped = slip >= 10'(2 * SLIP_LIMIT) || slip <= -10'(2 * SLIP_LIMIT);
    assign slow          = drift > 10'sd0;
    assign slipping      = drift != 10'sd0 && out_run == 3'(LOSS_CYCLES);

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            locked <= 1'b0;
            lost   <= 1'b0;
        end else if (!enable) begin
            locked <= 1'b0;
            lost   <= 1'b0;
        end else begin
            lost <= 1'b0;
            if (!locked) begin
                if (counted && count_close && in_run == 9'(LOCK_CYCLES))
                    locked <= 1'b1;
            end else if (out_run == 3'(LOSS_CYCLES) || count_slipped) begin
                locked <= 1'b0;
                lost   <= 1'b1;
            end
        end

endmodule
