// ============================================================================
// demtic_logic.sv    Demtic logic top
// ============================================================================

module demtic_logic #(
    parameter int          BIAS_CYCLES   = 150,    // bias wait and first preset
    parameter int          SEARCH_SETTLE = 2,      // after each band change
    parameter logic [17:0] SEARCH_WINDOW = {3'd4, 3'd4, 3'd2, 3'd2, 3'd2, 3'd2},
                                                   // log2 ref cycles, first step lowest
    parameter int          COUNT_SETTLE  = 1,      // count stop to read
    parameter int          TRIM_WAIT     = 58,     // DAC settling after a trim step over 32 codes
    parameter int          PAIR_WAIT     = 20,     // DAC settling before the pair's second count
    parameter int          FIRST_WINDOW  = 6,      // log2 ref cycles, first trim count
    parameter int          TRIM_WINDOW   = 9,      // log2 ref cycles, pair counts
    parameter int          THIRD_WINDOW  = 7,      // log2 ref cycles, third count
    parameter int          PRESET_CYCLES = 38,     // DAC settling before release, or after a shorter trim step
    parameter int          LOCK_RUN      = 64,     // integer, near cycles in a row
    parameter int          LOCK_BLOCK    = 64,     // ref cycles a block
    parameter int          LOST_INTEGER  = 48,     // integer, near cycles a block
    // In fractional lock the up-side window holds the offset and the
    // modulator's swing, so nearly every cycle is near, while a slipping
    // phase still finds the window in up to 60 % of a block (slow corner)
    parameter int          LOCK_FRACTION = 56,     // fractional, near cycles a block
    parameter int          LOST_FRACTION = 48,     // fractional, near cycles a block
    parameter int          TIMEOUT       = 2000    // start to lock timeout
) (
    input  logic        ref_clk,
    input  logic        rst,
    input  logic        fb,
    input  logic        div2_q,
    // near is also a C++ word, which Verilator flags on a top port
    /* verilator lint_off SYMRSVDWORD */
    input  logic        near,
    /* verilator lint_on SYMRSVDWORD */
    input  logic        we,
    input  logic  [2:0] addr,
    // No writable field lies above bit 8
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [15:0] wdata,
    /* verilator lint_on UNUSEDSIGNAL */
    output logic [15:0] rdata,
    output logic  [4:0] band,
    output logic  [4:0] icp,
    output logic  [7:0] code,
    output logic  [2:0] k,
    output logic        div_rst,
    output logic        pfd_rst,
    output logic        cp_en,
    output logic        preset,
    output logic        presetb,
    output logic        frac
);

    localparam int COUNT_WIDTH = 14;

    // ------------------------------------------------------------------------
    // Reset synchroniser
    // ------------------------------------------------------------------------

    logic [1:0] reset_pipe;
    logic       reset;

    always_ff @(posedge ref_clk or posedge rst) begin
        if (rst) reset_pipe <= 2'b11;
        else reset_pipe <= {reset_pipe[0], 1'b0};
    end

    assign reset = reset_pipe[1];

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------

    logic       enable;
    logic       fractional;
    logic       band_override;
    logic       trim_override;
    logic       start;
    logic [2:0] integer_word;
    logic [5:0] fraction_word;
    logic [4:0] band_value;
    logic [4:0] trim_value;
    logic       locked;
    logic       lost;
    logic       search_failed;
    logic       timeout;
    logic [2:0] state_code;
    logic [4:0] result_band;
    logic [4:0] result_trim;
    logic [7:0] result_code;

    registers register_file (
        .ref_clk       (ref_clk),
        .rst           (reset),
        .we            (we),
        .addr          (addr),
        .wdata         (wdata[8:0]),
        .rdata         (rdata),
        .enable        (enable),
        .fractional    (fractional),
        .band_override (band_override),
        .trim_override (trim_override),
        .start         (start),
        .integer_word  (integer_word),
        .fraction_word (fraction_word),
        .band_value    (band_value),
        .trim_value    (trim_value),
        .locked        (state_code == 3'd6),
        .lost          (lost),
        .search_failed (search_failed),
        .timeout       (timeout),
        .state         (state_code),
        .result_band   (result_band),
        .result_trim   (result_trim),
        .result_code   (result_code)
    );

    // The lock detector's mode bit, which the modulator takes a few fb edges later
    assign frac = fractional;

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------

    logic                   count_start;
    logic                   count_abort;
    logic             [7:0] count_delay;
    logic             [9:0] count_window;
    logic                   count_done;
    logic [COUNT_WIDTH-1:0] count;
    logic                   divide_start;
    logic            [22:0] numerator;
    logic            [20:0] denominator;
    logic                   divide_done;
    logic                   divide_overflow;
    logic             [7:0] quotient;

    sequencer #(
        .COUNT_WIDTH   (COUNT_WIDTH),
        .BIAS_CYCLES   (BIAS_CYCLES),
        .SEARCH_SETTLE (SEARCH_SETTLE),
        .SEARCH_WINDOW (SEARCH_WINDOW),
        .TRIM_WAIT     (TRIM_WAIT),
        .PAIR_WAIT     (PAIR_WAIT),
        .FIRST_WINDOW  (FIRST_WINDOW),
        .TRIM_WINDOW   (TRIM_WINDOW),
        .THIRD_WINDOW  (THIRD_WINDOW),
        .PRESET_CYCLES (PRESET_CYCLES),
        .TIMEOUT       (TIMEOUT)
    ) control (
        .ref_clk         (ref_clk),
        .rst             (reset),
        .enable          (enable),
        .start           (start),
        .fractional      (fractional),
        .band_override   (band_override),
        .trim_override   (trim_override),
        .integer_word    (integer_word),
        .fraction_word   (fraction_word),
        .band_value      (band_value),
        .trim_value      (trim_value),
        .count_start     (count_start),
        .count_abort     (count_abort),
        .count_delay     (count_delay),
        .count_window    (count_window),
        .count_done      (count_done),
        .count           (count),
        .divide_start    (divide_start),
        .numerator       (numerator),
        .denominator     (denominator),
        .divide_done     (divide_done),
        .divide_overflow (divide_overflow),
        .quotient        (quotient),
        .locked          (locked),
        .state_code      (state_code),
        .search_failed   (search_failed),
        .timeout         (timeout),
        .result_band     (result_band),
        .result_trim     (result_trim),
        .result_code     (result_code),
        .band            (band),
        .icp             (icp),
        .code            (code),
        .div_rst         (div_rst),
        .pfd_rst         (pfd_rst),
        .cp_en           (cp_en),
        .preset          (preset),
        .presetb         (presetb)
    );

    // ------------------------------------------------------------------------
    // Ring count and divider
    // ------------------------------------------------------------------------

    // The counts run on div2_q rather than pclk, because windows on pclk
    // that resolve a quarter band step leave no room for six counts in the
    // search's 75 cycles, while a single count cannot place the band on
    // curves whose step changes by half between bands 15 and 16
    ring_counter #(
        .WIDTH  (COUNT_WIDTH),
        .SETTLE (COUNT_SETTLE)
    ) counter (
        .ref_clk (ref_clk),
        .rst     (reset),
        .div2_q  (div2_q),
        .start   (count_start),
        .abort   (count_abort),
        .delay   (count_delay),
        .window  (count_window),
        .done    (count_done),
        .count   (count)
    );

    divider #(
        .NUMERATOR   (23),
        .DENOMINATOR (21),
        .QUOTIENT    (8)
    ) division (
        .ref_clk     (ref_clk),
        .rst         (reset),
        .start       (divide_start),
        .numerator   (numerator),
        .denominator (denominator),
        .done        (divide_done),
        .overflow    (divide_overflow),
        .quotient    (quotient)
    );

    // ------------------------------------------------------------------------
    // Lock detector
    // ------------------------------------------------------------------------

    lock_detect #(
        .LOCK_RUN      (LOCK_RUN),
        .BLOCK         (LOCK_BLOCK),
        .LOST_INTEGER  (LOST_INTEGER),
        .LOCK_FRACTION (LOCK_FRACTION),
        .LOST_FRACTION (LOST_FRACTION)
    ) detector (
        .ref_clk    (ref_clk),
        .rst        (reset),
        .closed     (cp_en),
        .fractional (fractional),
        .near       (near),
        .locked     (locked),
        .lost       (lost)
    );

    // ------------------------------------------------------------------------
    // Modulator on fb
    // ------------------------------------------------------------------------

    logic [9:0] channel_fb;

    channel_sync #(
        .WIDTH (10)
    ) channel (
        .ref_clk  (ref_clk),
        .rst      (reset),
        .hold     (div_rst),
        .loop_open (preset),
        .words    ({fractional, integer_word, fraction_word}),
        .fb       (fb),
        .words_fb (channel_fb)
    );

    // c is left open because k carries it
    /* verilator lint_off PINCONNECTEMPTY */
    mash modulator (
        .fb   (fb),
        .rst  (div_rst),
        .frac (channel_fb[9]),
        .I    (channel_fb[8:6]),
        .F    (channel_fb[5:0]),
        .c    (),
        .k    (k)
    );
    /* verilator lint_on PINCONNECTEMPTY */

endmodule
