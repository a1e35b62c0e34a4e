// ============================================================================
// lock_detect.sv    lock and lost-lock detection from near
// ============================================================================

module lock_detect #(
    parameter int LOCK_RUN      = 64,   // integer, near cycles in a row
    parameter int BLOCK         = 64,   // ref cycles a block
    parameter int LOST_INTEGER  = 48,   // integer, near cycles a block to hold lock
    parameter int LOCK_FRACTION = 56,   // fractional, near cycles a block to lock
    parameter int LOST_FRACTION = 48    // fractional, near cycles a block to hold lock
) (
    input  logic ref_clk,
    input  logic rst,
    input  logic closed,
    input  logic fractional,
    input  logic near,
    output logic locked,
    output logic lost
);

    localparam int COUNT_BITS = $clog2(BLOCK + 1);
    localparam int RUN_BITS   = $clog2(LOCK_RUN + 1);

    // ------------------------------------------------------------------------
    // near synchroniser
    // ------------------------------------------------------------------------

    logic near_sync;

    synchroniser near_synchroniser (
        .clk   (ref_clk),
        .clear (rst),
        .in    (near),
        .out   (near_sync)
    );

    // ------------------------------------------------------------------------
    // Block and run counts
    // ------------------------------------------------------------------------

    logic [COUNT_BITS-1:0] cycles;
    logic [COUNT_BITS-1:0] hits;
    logic [RUN_BITS-1:0]   run;
    logic [COUNT_BITS-1:0] hits_now;
    logic                  block_end;
    logic                  run_full;

    assign hits_now  = hits + COUNT_BITS'(near_sync);
    assign block_end = cycles == COUNT_BITS'(BLOCK - 1);
    assign run_full  = run == RUN_BITS'(LOCK_RUN);

    always_ff @(posedge ref_clk or posedge rst) begin
        if (rst) begin
            cycles <= '0;
            hits   <= '0;
            run    <= '0;
            locked <= 1'b0;
            lost   <= 1'b0;
        end else begin
            lost <= 1'b0;
            if (!closed) begin
                cycles <= '0;
                hits   <= '0;
                run    <= '0;
                locked <= 1'b0;
            end else begin
                if (!near_sync) run <= '0;
                else if (!run_full) run <= run + 1'b1;

                if (block_end) begin
                    cycles <= '0;
                    hits   <= '0;
                end else begin
                    cycles <= cycles + 1'b1;
                    hits   <= hits_now;
                end

                // Integer lock restarts the block so that the first check
                // after lock covers a whole block
                if (!locked) begin
                    if (!fractional && run_full) begin
                        locked <= 1'b1;
                        cycles <= '0;
                        hits   <= '0;
                    end else if (fractional && block_end
                                 && hits_now >= COUNT_BITS'(LOCK_FRACTION)) begin
                        locked <= 1'b1;
                    end
                end else if (block_end) begin
                    if (hits_now < COUNT_BITS'(fractional ? LOST_FRACTION : LOST_INTEGER)) begin
                        locked <= 1'b0;
                        lost   <= 1'b1;
                    end
                end
            end
        end
    end

endmodule
