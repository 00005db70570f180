// ============================================================================
// registers.sv   mode, forced code and standby registers
// ============================================================================
module registers (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       write,
    input  logic [1:0] address,
    input  logic [7:0] data,
    output logic       high_mode,
    output logic       standby,
    output logic       force_code,
    output logic [2:0] forced_code
);

    // Register map
    localparam logic [1:0] CONTROL = 2'd0;
    localparam logic [1:0] FORCED  = 2'd1;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            high_mode   <= 1'b1;
            standby     <= 1'b0;
            force_code  <= 1'b0;
            forced_code <= 3'd0;
        end else if (write) begin
            case (address)
                CONTROL: begin
                    high_mode  <= data[0];
                    standby    <= data[1];
                    force_code <= data[2];
                end
                FORCED:  forced_code <= data[2:0];
                default: ;
            endcase
        end

endmodule
