// ============================================================================
// demtic_tb.sv    demtic_logic with a div2_q edge generator
// ============================================================================

module demtic_tb #(
    parameter int LOCK_FRACTION = 56,
    parameter int LOST_FRACTION = 48
) (
    input  logic         ref_clk,
    input  logic         rst,
    input  logic         fb,
    input  logic         div2_go,
    input  logic   [5:0] div2_count,
    input  logic [383:0] div2_rise,
    input  logic [255:0] div2_width,
    /* verilator lint_off SYMRSVDWORD */
    input  logic         near,
    /* verilator lint_on SYMRSVDWORD */
    input  logic         we,
    input  logic   [2:0] addr,
    input  logic  [15:0] wdata,
    output logic  [15:0] rdata,
    output logic   [4:0] band,
    output logic   [4:0] icp,
    output logic   [7:0] code,
    output logic   [2:0] k,
    output logic         div_rst,
    output logic         pfd_rst,
    output logic         cp_en,
    output logic         preset,
    output logic         presetb,
    output logic         frac,
    output logic  [42:0] outputs
);

    // ------------------------------------------------------------------------
    // div2_q edges of one reference period
    // ------------------------------------------------------------------------

    // The driver writes a period's rises (ps after its write, 12 bits each)
    // and pulse widths (8 bits each), then toggles div2_go. Generating the
    // edges here rather than from Python saves two scheduler wake-ups an
    // edge, about half of a calibration run's time.
    logic div2_q = 1'b0;
    int   waited;
    int   rise;

    /* verilator lint_off ZERODLY */
    always @(div2_go) begin
        waited = 0;
        for (int index = 0; index < 32; index++) begin
            if (index < int'(div2_count)) begin
                rise = int'(div2_rise[12 * index +: 12]);
                if (rise > waited) #(rise - waited);
                waited = rise;
                div2_q = 1'b1;
                div2_q <= #(int'(div2_width[8 * index +: 8])) 1'b0;
            end
        end
    end
    /* verilator lint_on ZERODLY */

    // One read a period for the driver
    assign outputs = {band, icp, code, k, div_rst, pfd_rst, cp_en, preset, presetb, frac, rdata};

    demtic_logic #(
        .LOCK_FRACTION (LOCK_FRACTION),
        .LOST_FRACTION (LOST_FRACTION)
    ) logic_top (.*);

endmodule
