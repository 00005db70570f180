// ============================================================================
// band_search.sv   bank code nearest the target frequency
// ============================================================================
// Bank codes step the oscillator down in frequency (code 0 is the fastest).
// LONG is 144 and not 128 because one count of it (0.35 %) is also the
// search resolution that the held-code margin of the oscillator subtracts.
module band_search #(
    parameter int SHORT  = 64,
    parameter int LONG   = 144,
    parameter int SETTLE = 8,
    parameter int WALK   = 2
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        start,
    output logic        busy,
    output logic        done,
    output logic [2:0]  code,
    output logic        mark,
    input  logic        sample_valid,
    input  logic [11:0] sample_delta
);

    typedef enum logic [2:0] {
        IDLE,
        SETTLING,
        COUNTING,
        READING,
        DECIDE
    } state_t;

    typedef enum logic [1:0] {
        BINARY,
        FIRST,
        NEIGHBOUR
    } step_t;

    state_t      state;
    step_t       step;
    logic [8:0]  timer;
    logic        long_count;
    logic [1:0]  bit_index;
    logic [2:0]  best;
    logic [2:0]  trial;
    logic [11:0] best_count;
    logic [11:0] count;
    logic [1:0]  walked;

    // ------------------------------------------------------------------------
    // Count comparisons
    // ------------------------------------------------------------------------
    // Counts are in feedback half periods and read within one of the true
    // value, so a code at or above the target never reads below twice the
    // window, and a long count of exactly twice the window is within one
    // count of the target on either side.
    localparam logic [11:0] TARGET = 12'(2 * LONG);

    logic [11:0] length;
    logic        count_fast;
    logic        count_slow;
    logic        best_fast;
    logic        bracketed;
    logic [11:0] count_error;
    logic [11:0] best_error;
    logic [2:0]  toward;
    logic        at_end;

    assign length      = long_count ? TARGET : 12'(2 * SHORT);
    assign count_fast  = count >= length;
    assign count_slow  = count < TARGET;
    assign best_fast   = best_count > TARGET;
    assign bracketed   = count == TARGET || (best_fast ? count_slow : count > TARGET);
    assign count_error = count_fast ? count - TARGET : TARGET - count;
    assign best_error  = best_fast ? best_count - TARGET : TARGET - best_count;

    // Next code toward the target from the trial
    assign toward = count_fast ? trial + 3'd1 : trial - 3'd1;
    assign at_end = count_fast ? trial == 3'd7 : trial == 3'd0;

    // ------------------------------------------------------------------------
    // Search
    // ------------------------------------------------------------------------
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            state      <= IDLE;
            step       <= BINARY;
            timer      <= '0;
            long_count <= 1'b0;
            bit_index  <= '0;
            best       <= '0;
            trial      <= '0;
            best_count <= '0;
            count      <= '0;
            walked     <= '0;
            code       <= '0;
            mark       <= 1'b0;
            done       <= 1'b0;
        end else if (!enable) begin
            state <= IDLE;
            mark  <= 1'b0;
            done  <= 1'b0;
        end else begin
            mark <= 1'b0;
            done <= 1'b0;

            case (state)
                IDLE:
                    if (start) begin
                        step       <= BINARY;
                        long_count <= 1'b0;
                        bit_index  <= 2'd2;
                        best       <= 3'd0;
                        trial      <= 3'b100;
                        code       <= 3'b100;
                        walked     <= '0;
                        timer      <= 9'(SETTLE - 1);
                        state      <= SETTLING;
                    end

                SETTLING:
                    if (timer == 9'd0) begin
                        mark  <= 1'b1;
                        timer <= long_count ? 9'(LONG - 1) : 9'(SHORT - 1);
                        state <= COUNTING;
                    end else begin
                        timer <= timer - 9'd1;
                    end

                // The baseline sample of the first mark comes back during
                // the count and is ignored here.
                COUNTING:
                    if (timer == 9'd0) begin
                        mark  <= 1'b1;
                        state <= READING;
                    end else begin
                        timer <= timer - 9'd1;
                    end

                READING:
                    if (sample_valid) begin
                        count <= sample_delta;
                        state <= DECIDE;
                    end

                DECIDE: begin
                    state <= SETTLING;
                    timer <= 9'(SETTLE - 1);
                    case (step)
                        // Slowest code whose short count reaches the target
                        BINARY: begin
                            if (count_fast) best <= trial;
                            if (bit_index == 2'd0) begin
                                step       <= FIRST;
                                long_count <= 1'b1;
                                trial      <= count_fast ? trial : best;
                                code       <= count_fast ? trial : best;
                            end else begin
                                bit_index <= bit_index - 2'd1;
                                trial     <= (count_fast ? trial : best) | (3'b001 << (bit_index - 2'd1));
                                code      <= (count_fast ? trial : best) | (3'b001 << (bit_index - 2'd1));
                            end
                        end

                        // Long count of that code, then its neighbour toward the target
                        FIRST: begin
                            best       <= trial;
                            best_count <= count;
                            if (count == TARGET || at_end) begin
                                state <= IDLE;
                                done  <= 1'b1;
                            end else begin
                                step  <= NEIGHBOUR;
                                trial <= toward;
                                code  <= toward;
                            end
                        end

                        // A pair on one side of the target walks on while allowed
                        default:
                            if (bracketed) begin
                                code  <= count_error < best_error ? trial : best;
                                state <= IDLE;
                                done  <= 1'b1;
                            end else if (walked != 2'(WALK) && !at_end) begin
                                walked     <= walked + 2'd1;
                                best       <= trial;
                                best_count <= count;
                                trial      <= toward;
                                code       <= toward;
                            end else begin
                                code  <= trial;
                                state <= IDLE;
                                done  <= 1'b1;
                            end
                    endcase
                end

                default: state <= IDLE;
            endcase
        end

    assign busy = state != IDLE;

endmodule
