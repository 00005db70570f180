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
    input  logic        up_late,
    input  logic        dn_late,
    output logic        mark,
    input  logic        sample_valid,
    input  logic [11:0] sample_delta,
    output logic        locked,
    output logic        lost,
    output logic        slow
);

    // ------------------------------------------------------------------------
    // Count windows
    // ------------------------------------------------------------------------
    // The difference of reference and feedback counts, in half periods, is
    // summed over every window since the loop closed and never cleared in
    // between, so a slip of one cycle spread over many windows still adds up.
    logic [8:0]        window_timer;
    logic              primed;
    logic signed [9:0] slip;
    logic              counted;

    logic signed [13:0] window_error;
    logic signed [13:0] slip_sum;

    assign window_error = 14'(2 * WINDOW) - $signed({2'b00, sample_delta});
    assign slip_sum     = 14'(slip) + window_error;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            window_timer <= '0;
            mark         <= 1'b0;
            primed       <= 1'b0;
            counted      <= 1'b0;
            slip         <= '0;
        end else if (!enable) begin
            window_timer <= '0;
            mark         <= 1'b0;
            primed       <= 1'b0;
            counted      <= 1'b0;
            slip         <= '0;
        end else begin
            mark <= 1'b0;
            if (window_timer == 9'd0) begin
                mark         <= 1'b1;
                window_timer <= 9'(WINDOW - 1);
            end else begin
                window_timer <= window_timer - 9'd1;
            end

            if (sample_valid) begin
                primed <= 1'b1;
                if (primed) begin
                    counted <= 1'b1;
                    if (slip_sum > 14'sd255)       slip <= 10'sd255;
                    else if (slip_sum < -14'sd255) slip <= -10'sd255;
                    else                           slip <= 10'(slip_sum);
                end
            end
        end

    // ------------------------------------------------------------------------
    // Phase runs
    // ------------------------------------------------------------------------
    logic       in_window;
    logic [8:0] in_run;
    logic [2:0] out_run;
    logic signed [7:0] balance;

    assign in_window = !up_late && !dn_late;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            in_run  <= '0;
            out_run <= '0;
            balance <= '0;
        end else if (!enable) begin
            in_run  <= '0;
            out_run <= '0;
            balance <= '0;
        end else begin
            if (in_window) begin
                out_run <= '0;
                if (in_run != 9'(LOCK_CYCLES)) in_run <= in_run + 9'd1;
            end else begin
                in_run <= '0;
                if (out_run != 3'(LOSS_CYCLES)) out_run <= out_run + 3'd1;
            end

            if (up_late && !dn_late && balance != 8'sd127)       balance <= balance + 8'sd1;
            else if (dn_late && !up_late && balance != -8'sd127) balance <= balance - 8'sd1;
        end

    // ------------------------------------------------------------------------
    // Lock flag
    // ------------------------------------------------------------------------
    logic count_close;
    logic count_slipped;

    assign count_close   = slip >= -10'sd2 && slip <= 10'sd2;
    assign count_slipped = slip >= 10'(2 * SLIP_LIMIT) || slip <= -10'(2 * SLIP_LIMIT);

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            locked <= 1'b0;
            lost   <= 1'b0;
            slow   <= 1'b0;
        end else if (!enable) begin
            locked <= 1'b0;
            lost   <= 1'b0;
            slow   <= 1'b0;
        end else begin
            lost <= 1'b0;
            slow <= slip > 10'sd0 || (slip == 10'sd0 && balance > 8'sd0);
            if (!locked) begin
                if (counted && count_close && in_run == 9'(LOCK_CYCLES))
                    locked <= 1'b1;
            end else if (out_run == 3'(LOSS_CYCLES) || count_slipped) begin
                locked <= 1'b0;
                lost   <= 1'b1;
            end
        end

endmodule
