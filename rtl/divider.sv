// ============================================================================
// divider.sv    sequential restoring divider with saturation
// ============================================================================

module divider #(
    parameter int NUMERATOR   = 21,
    parameter int DENOMINATOR = 22,
    parameter int QUOTIENT    = 7
) (
    input  logic                   ref_clk,
    input  logic                   rst,
    input  logic                   start,
    input  logic [NUMERATOR-1:0]   numerator,
    input  logic [DENOMINATOR-1:0] denominator,
    output logic                   done,
    output logic                   overflow,
    output logic [QUOTIENT-1:0]    quotient
);

    localparam int WIDE  = DENOMINATOR + QUOTIENT;
    localparam int STEPS = $clog2(QUOTIENT + 1);

    logic [WIDE-1:0]  remainder;
    logic [WIDE-1:0]  divisor;
    logic [STEPS-1:0] bits;
    logic             busy;
    logic [WIDE-1:0]  numerator_wide;
    logic [WIDE-1:0]  limit;

    assign numerator_wide = WIDE'(numerator);
    assign limit          = {denominator, QUOTIENT'(0)};

    // A quotient that does not fit saturates and raises overflow at once
    always_ff @(posedge ref_clk or posedge rst) begin
        if (rst) begin
            remainder <= '0;
            divisor   <= '0;
            bits      <= '0;
            busy      <= 1'b0;
            done      <= 1'b0;
            overflow  <= 1'b0;
            quotient  <= '0;
        end else begin
            done <= 1'b0;
            if (start) begin
                overflow <= 1'b0;
                quotient <= '0;
                if (numerator_wide >= limit) begin
                    overflow <= 1'b1;
                    quotient <= '1;
                    done     <= 1'b1;
                end else begin
                    remainder <= numerator_wide;
                    divisor   <= limit >> 1;
                    bits      <= STEPS'(QUOTIENT);
                    busy      <= 1'b1;
                end
            end else if (busy) begin
                if (remainder >= divisor) begin
                    remainder <= remainder - divisor;
                    quotient  <= {quotient[QUOTIENT-2:0], 1'b1};
                end else begin
                    quotient  <= {quotient[QUOTIENT-2:0], 1'b0};
                end
                divisor <= divisor >> 1;
                bits    <= bits - 1'b1;
                if (bits == 1) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end
            end
        end
    end

endmodule
