// ============================================================================
// channel_sync.sv    channel words from ref into the fb domain
// ============================================================================

module channel_sync #(
    parameter int WIDTH = 10
) (
    input  logic             ref_clk,
    input  logic             rst,
    input  logic             hold,
    input  logic             loop_open,
    input  logic [WIDTH-1:0] words,
    input  logic             fb,
    output logic [WIDTH-1:0] words_fb
);

    logic [WIDTH-1:0] staged;
    logic             request;
    logic             released;
    logic             acknowledge;
    logic             acknowledge_ref;
    logic             busy;

    assign busy = request != acknowledge_ref;

    // ------------------------------------------------------------------------
    // Request on ref
    // ------------------------------------------------------------------------

    // While the loop is open the fb domain is held in reset and fb is low,
    // so the staged words follow the registers directly. At release one
    // transfer is opened, which keeps them still until the first fb edges
    // have loaded them.
    always_ff @(posedge ref_clk or posedge rst) begin
        if (rst) begin
            staged   <= '0;
            request  <= 1'b0;
            released <= 1'b0;
        end else if (loop_open) begin
            staged   <= words;
            request  <= 1'b0;
            released <= 1'b0;
        end else if (!released) begin
            request  <= 1'b1;
            released <= 1'b1;
        end else if (!busy && words != staged) begin
            staged  <= words;
            request <= ~request;
        end
    end

    synchroniser acknowledge_synchroniser (
        .clk   (ref_clk),
        .clear (rst),
        .in    (acknowledge),
        .out   (acknowledge_ref)
    );

    // ------------------------------------------------------------------------
    // Load on fb
    // ------------------------------------------------------------------------

    logic             request_fb;
    logic             first;
    logic [WIDTH-1:0] loaded;

    synchroniser request_synchroniser (
        .clk   (fb),
        .clear (hold),
        .in    (request),
        .out   (request_fb)
    );

    always_ff @(posedge fb or posedge hold) begin
        if (hold) begin
            acknowledge  <= 1'b0;
            first        <= 1'b1;
            loaded       <= '0;
        end else if (first || request_fb != acknowledge) begin
            loaded      <= staged;
            acknowledge <= request_fb;
            first       <= 1'b0;
        end
    end

    // Until the first fb edge the modulator reads the staged words, which
    // are still, and from then on its own copy of the same value
    assign words_fb = first ? staged : loaded;

endmodule
