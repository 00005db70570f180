// ============================================================================
// fb_counter.sv   feedback half periods between reference marks
// ============================================================================
module fb_counter #(
    parameter int TIMEOUT = 16
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        fb,
    input  logic        fb_rst_n,
    input  logic        mark,
    output logic        sample_valid,
    output logic [11:0] sample_delta
);

    logic window_toggle;

    // ------------------------------------------------------------------------
    // Feedback domain, one counter on each edge
    // ------------------------------------------------------------------------
    // Each edge takes its own snapshot of its own count when the mark has
    // passed its two flops. The rising and falling captures sit half a
    // period apart, so their sum counts half periods to within one. A
    // snapshot is held until the next mark, and the reference domain reads
    // it only after its done toggle has crossed back.
    logic        rise_window;
    logic        rise_seen;
    logic [11:0] rises;
    logic [11:0] rise_snapshot;
    logic        rise_done;

    logic        fall_window;
    logic        fall_seen;
    logic [11:0] falls;
    logic [11:0] fall_snapshot;
    logic        fall_done;

    synchroniser rise_window_stage (
        .clk(fb), .rst_n(fb_rst_n), .d(window_toggle), .q(rise_window));

    always_ff @(posedge fb or negedge fb_rst_n)
        if (!fb_rst_n) begin
            rise_seen     <= 1'b0;
            rises         <= '0;
            rise_snapshot <= '0;
            rise_done     <= 1'b0;
        end else begin
            rises <= rises + 12'd1;
            if (rise_window != rise_seen) begin
                rise_seen     <= rise_window;
                rise_snapshot <= rises;
                rise_done     <= ~rise_done;
            end
        end

    synchroniser fall_window_stage (
        .clk(~fb), .rst_n(fb_rst_n), .d(window_toggle), .q(fall_window));

    always_ff @(negedge fb or negedge fb_rst_n)
        if (!fb_rst_n) begin
            fall_seen     <= 1'b0;
            falls         <= '0;
            fall_snapshot <= '0;
            fall_done     <= 1'b0;
        end else begin
            falls <= falls + 12'd1;
            if (fall_window != fall_seen) begin
                fall_seen     <= fall_window;
                fall_snapshot <= falls;
                fall_done     <= ~fall_done;
            end
        end

    // ------------------------------------------------------------------------
    // Reference domain
    // ------------------------------------------------------------------------
    logic        rise_sync;
    logic        fall_sync;
    logic        rise_taken;
    logic        fall_taken;
    logic        rise_arrived;
    logic        fall_arrived;
    logic [11:0] rise_last;
    logic [11:0] fall_last;
    logic [11:0] rise_new;
    logic [11:0] fall_new;
    logic        last_valid;
    logic        waiting;
    logic [4:0]  timer;

    synchroniser #(.WIDTH(2)) done_stage (
        .clk(ref_clk), .rst_n(rst_n), .d({rise_done, fall_done}), .q({rise_sync, fall_sync}));

    assign rise_arrived = rise_sync != rise_taken;
    assign fall_arrived = fall_sync != fall_taken;

    // A mark whose two captures do not both come back within TIMEOUT cycles
    // reads as zero half periods, and the next complete pair only sets a new
    // baseline.
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            window_toggle <= 1'b0;
            rise_taken    <= 1'b0;
            fall_taken    <= 1'b0;
            rise_last     <= '0;
            fall_last     <= '0;
            rise_new      <= '0;
            fall_new      <= '0;
            last_valid    <= 1'b0;
            waiting       <= 1'b0;
            timer         <= '0;
            sample_valid  <= 1'b0;
            sample_delta  <= '0;
        end else begin
            sample_valid <= 1'b0;

            if (rise_arrived) begin
                rise_taken <= rise_sync;
                rise_new   <= rise_snapshot;
            end
            if (fall_arrived) begin
                fall_taken <= fall_sync;
                fall_new   <= fall_snapshot;
            end

            if (mark) begin
                window_toggle <= ~window_toggle;
                waiting       <= 1'b1;
                timer         <= 5'(TIMEOUT);
            end else if (waiting && rise_taken == rise_sync && fall_taken == fall_sync
                         && rise_taken == window_toggle && fall_taken == window_toggle) begin
                waiting      <= 1'b0;
                sample_valid <= 1'b1;
                sample_delta <= last_valid ? (rise_new - rise_last) + (fall_new - fall_last) : 12'd0;
                rise_last    <= rise_new;
                fall_last    <= fall_new;
                last_valid   <= 1'b1;
            end else if (waiting) begin
                if (timer == 5'd0) begin
                    waiting      <= 1'b0;
                    last_valid   <= 1'b0;
                    sample_valid <= 1'b1;
                    sample_delta <= 12'd0;
                end else begin
                    timer <= timer - 5'd1;
                end
            end
        end

endmodule
