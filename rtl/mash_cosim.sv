// ============================================================================
// mash_cosim.sv    modulator wrapper for ngspice d_cosim
// ============================================================================

// vlnggen lists ports in its own order, so the model keeps exactly one input
// and one output vector. The first node of each d_cosim list is bit 11 of din
// and bit 2 of dout.
module mash_cosim (
    input  logic [11:0] din,
    output logic [2:0]  dout
);

    // c is left open because k carries it
    /* verilator lint_off PINCONNECTEMPTY */
    mash modulator (
        .fb   (din[0]),
        .F    (din[6:1]),
        .I    (din[9:7]),
        .frac (din[10]),
        .rst  (din[11]),
        .c    (),
        .k    (dout)
    );
    /* verilator lint_on PINCONNECTEMPTY */

endmodule
