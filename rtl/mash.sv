// ============================================================================
// mash.sv    dithered 6-bit MASH 1-1 modulator on fb
// ============================================================================

module mash (
    input  logic              fb,
    input  logic              rst,
    input  logic              frac,
    input  logic        [2:0] I,
    input  logic        [5:0] F,
    output logic signed [2:0] c,
    output logic        [2:0] k
);

    localparam logic [15:0] SEED = 16'hACE1;

    logic        [15:0] lfsr;
    logic        [15:0] acc1;
    logic        [15:0] acc2;
    logic               carry2;

    // ------------------------------------------------------------------------
    // Dither
    // ------------------------------------------------------------------------

    // Maximal-length LFSR, x^16 + x^15 + x^13 + x^4 + 1, period 65535
    logic feedback;
    assign feedback = lfsr[15] ^ lfsr[14] ^ lfsr[12] ^ lfsr[3];

    // The dither is lfsr[0] minus (lfsr[0] ^ lfsr[7]). Both are phases of the
    // same m-sequence with exactly 32768 ones per period, so the dither sums to
    // zero over every 65535 cycles. A first difference of one bit would also
    // sum to zero, but it cancels inside the first accumulator and leaves that
    // stage's carries exactly periodic.
    logic signed [1:0] dither;
    assign dither = !lfsr[7] ? 2'sd0 : lfsr[0] ? 2'sd1 : -2'sd1;

    // ------------------------------------------------------------------------
    // Accumulators
    // ------------------------------------------------------------------------

    // The first sum can reach -1 only from acc1 = 0 with a -1 dither. Then the
    // previous residue was 0, so carry2 is 0 and c stays at -1 or above.
    logic signed [17:0] sum1;
    logic        [16:0] sum2;
    logic signed [1:0]  carry1;
    logic signed [2:0]  c_next;

    assign sum1   = $signed({2'b00, acc1}) + $signed({2'b00, F, 10'b0}) + 18'(dither);
    assign carry1 = sum1[17:16];
    assign sum2   = {1'b0, acc2} + {1'b0, sum1[15:0]};
    assign c_next = 3'(carry1) + $signed({2'b00, sum2[16]}) - $signed({2'b00, carry2});

    // ------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------

    // Reset is asynchronous because pcount holds fb low for as long as rst is
    // high. Release is safe since fb stays low until the first divider period
    // has started. Integer mode holds the same state as reset.
    always_ff @(posedge fb or posedge rst) begin
        if (rst) begin
            lfsr   <= SEED;
            acc1   <= '0;
            acc2   <= '0;
            carry2 <= 1'b0;
            c      <= '0;
        end else if (!frac) begin
            lfsr   <= SEED;
            acc1   <= '0;
            acc2   <= '0;
            carry2 <= 1'b0;
            c      <= '0;
        end else begin
            lfsr   <= {lfsr[14:0], feedback};
            acc1   <= sum1[15:0];
            acc2   <= sum2[15:0];
            carry2 <= sum2[16];
            c      <= c_next;
        end
    end

    // ------------------------------------------------------------------------
    // Count word for pcount
    // ------------------------------------------------------------------------

    assign k = 3'd1 + I + $unsigned(c);

endmodule
