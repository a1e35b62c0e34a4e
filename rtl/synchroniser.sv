// ============================================================================
// synchroniser.sv    two-flop synchroniser with asynchronous clear
// ============================================================================

module synchroniser (
    input  logic clk,
    input  logic clear,
    input  logic in,
    output logic out
);

    logic meta;

    always_ff @(posedge clk or posedge clear) begin
        if (clear) begin
            meta <= 1'b0;
            out  <= 1'b0;
        end else begin
            meta <= in;
            out  <= meta;
        end
    end

endmodule
