// ============================================================================
// reset_test.sv    unknown outputs after reset, Icarus
// ============================================================================

module reset_test;

    timeunit 1ns;
    timeprecision 1ps;

    logic        ref_clk = 1'b0;
    logic        rst     = 1'b0;
    logic        fb      = 1'b0;
    logic        div2_q  = 1'b0;
    logic        near    = 1'b0;
    logic        we      = 1'b0;
    logic  [2:0] addr    = 3'd0;
    logic [15:0] wdata   = 16'd0;
    logic [15:0] rdata;
    logic  [4:0] band;
    logic  [4:0] icp;
    logic  [7:0] code;
    logic  [2:0] k;
    logic        div_rst;
    logic        pfd_rst;
    logic        cp_en;
    logic        preset;
    logic        presetb;
    logic        frac;

    demtic_logic dut (.*);

    // ------------------------------------------------------------------------
    // Clocks
    // ------------------------------------------------------------------------

    always #2.0   ref_clk = ~ref_clk;
    always #1.65  fb      = ~fb;
    always #0.175 div2_q  = ~div2_q;
    always #1.1   near    = ~near;

    // ------------------------------------------------------------------------
    // Unknown bits
    // ------------------------------------------------------------------------

    int unknown;

    function automatic int unknown_bits(input logic [15:0] value, input int width);
        int total = 0;
        for (int i = 0; i < width; i++) if ($isunknown(value[i])) total++;
        return total;
    endfunction

    initial begin
        unknown = 0;

        #3.0  rst = 1'b1;
        #20.0 rst = 1'b0;
        repeat (4) @(posedge ref_clk);
        #1.0;

        unknown += unknown_bits(16'(band), 5);
        unknown += unknown_bits(16'(icp), 5);
        unknown += unknown_bits(16'(code), 8);
        unknown += unknown_bits(16'(k), 3);
        unknown += unknown_bits(16'({div_rst, pfd_rst, cp_en, preset, presetb, frac}), 6);

        // rdata holds the register addressed at the last rising edge
        for (int a = 0; a < 8; a++) begin
            addr = 3'(a);
            @(posedge ref_clk);
            #1.0;
            unknown += unknown_bits(rdata, 16);
        end

        $display("unknown_outputs = %0d", unknown);
        $finish(0);
    end

endmodule
