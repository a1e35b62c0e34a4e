// ============================================================================
// registers.sv    control, channel and status register file
// ============================================================================

module registers (
    input  logic        ref_clk,
    input  logic        rst,
    input  logic        we,
    input  logic  [2:0] addr,
    input  logic  [8:0] wdata,
    output logic [15:0] rdata,

    output logic        enable,
    output logic        fractional,
    output logic        band_override,
    output logic        trim_override,
    output logic        start,
    output logic  [2:0] integer_word,
    output logic  [5:0] fraction_word,
    output logic  [4:0] band_value,
    output logic  [4:0] trim_value,

    input  logic        locked,
    input  logic        lost,
    input  logic        search_failed,
    input  logic        timeout,
    input  logic  [2:0] state,
    input  logic  [4:0] result_band,
    input  logic  [4:0] result_trim,
    input  logic  [7:0] result_code
);

    // ------------------------------------------------------------------------
    // Address map
    // ------------------------------------------------------------------------

    localparam logic [2:0] CTRL    = 3'd0;
    localparam logic [2:0] CHANNEL = 3'd1;
    localparam logic [2:0] BAND    = 3'd2;
    localparam logic [2:0] TRIM    = 3'd3;
    localparam logic [2:0] STATUS  = 3'd4;
    localparam logic [2:0] RESULT  = 3'd5;
    localparam logic [2:0] PRESET  = 3'd6;

    localparam logic [2:0] INTEGER_MAX = 3'd4;

    logic write_ctrl;
    logic write_channel;
    logic write_status;
    logic channel_refused;
    logic lost_lock;

    assign write_ctrl    = we && addr == CTRL;
    assign write_channel = we && addr == CHANNEL;
    assign write_status  = we && addr == STATUS;

    // ------------------------------------------------------------------------
    // Writes
    // ------------------------------------------------------------------------

    // A restart counts only while enable is set, and setting enable with
    // restart in the same write starts the sequence once. A write that
    // changes the mode while enabled starts it as well, because the trim's
    // pump code holds ICP KVCO / N for one mode at one lock voltage.
    always_ff @(posedge ref_clk or posedge rst) begin
        if (rst) begin
            enable          <= 1'b0;
            fractional      <= 1'b0;
            band_override   <= 1'b0;
            trim_override   <= 1'b0;
            start           <= 1'b0;
            integer_word    <= '0;
            fraction_word   <= '0;
            band_value      <= '0;
            trim_value      <= '0;
            channel_refused <= 1'b0;
        end else begin
            start <= 1'b0;

            if (write_ctrl) begin
                enable        <= wdata[0];
                fractional    <= wdata[1];
                band_override <= wdata[2];
                trim_override <= wdata[3];
                start         <= wdata[0] && (!enable || wdata[4] || wdata[1] != fractional);
            end

            if (write_channel) begin
                if (wdata[8:6] > INTEGER_MAX) begin
                    channel_refused <= 1'b1;
                end else begin
                    integer_word    <= wdata[8:6];
                    fraction_word   <= wdata[5:0];
                    channel_refused <= 1'b0;
                end
            end

            if (we && addr == BAND) band_value <= wdata[4:0];
            if (we && addr == TRIM) trim_value <= wdata[4:0];
        end
    end

    // ------------------------------------------------------------------------
    // Sticky lost lock
    // ------------------------------------------------------------------------

    always_ff @(posedge ref_clk or posedge rst) begin
        if (rst) begin
            lost_lock <= 1'b0;
        end else if (lost) begin
            lost_lock <= 1'b1;
        end else if (start || (write_status && wdata[1])) begin
            lost_lock <= 1'b0;
        end
    end

    // ------------------------------------------------------------------------
    // Read port
    // ------------------------------------------------------------------------

    logic [15:0] read_value;

    always_comb begin
        case (addr)
            CTRL:    read_value = {12'd0, trim_override, band_override, fractional, enable};
            CHANNEL: read_value = {7'd0, integer_word, fraction_word};
            BAND:    read_value = {11'd0, band_value};
            TRIM:    read_value = {11'd0, trim_value};
            STATUS:  read_value = {8'd0, channel_refused, state, timeout, search_failed,
                                   lost_lock, locked};
            RESULT:  read_value = {6'd0, result_trim, result_band};
            PRESET:  read_value = {8'd0, result_code};
            default: read_value = '0;
        endcase
    end

    always_ff @(posedge ref_clk or posedge rst) begin
        if (rst) rdata <= '0;
        else rdata <= read_value;
    end

endmodule
