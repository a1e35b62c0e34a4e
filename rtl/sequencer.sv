// ============================================================================
// sequencer.sv    start-up, band search, trim, preset and release
// ============================================================================

module sequencer #(
    parameter int          COUNT_WIDTH   = 14,
    parameter int          BIAS_CYCLES   = 150,    // bias wait and first preset
    parameter int          SEARCH_SETTLE = 2,      // after each band change
    parameter logic [17:0] SEARCH_WINDOW = {3'd4, 3'd4, 3'd2, 3'd2, 3'd2, 3'd2},
                                                   // log2 ref cycles, first step lowest
    parameter int          TRIM_WAIT     = 58,     // DAC settling after a trim step over 32 codes
    parameter int          PAIR_WAIT     = 20,     // DAC settling before the pair's second count
    parameter int          FIRST_WINDOW  = 6,      // log2 ref cycles, first trim count
    parameter int          TRIM_WINDOW   = 9,      // log2 ref cycles, pair counts
    parameter int          THIRD_WINDOW  = 7,      // log2 ref cycles, third count
    parameter int          PRESET_CYCLES = 38,     // DAC settling before release, or after a shorter trim step
    parameter int          TIMEOUT       = 2000,   // start to lock timeout
    parameter int          PREDICT_GAIN  = 213     // codes per 64 count units, 1.5 GHz/V
) (
    input  logic                   ref_clk,
    input  logic                   rst,

    input  logic                   enable,
    input  logic                   start,
    input  logic                   fractional,
    input  logic                   band_override,
    input  logic                   trim_override,
    input  logic             [2:0] integer_word,
    input  logic             [5:0] fraction_word,
    input  logic             [4:0] band_value,
    input  logic             [4:0] trim_value,

    output logic                   count_start,
    output logic                   count_abort,
    output logic             [7:0] count_delay,
    output logic             [9:0] count_window,
    input  logic                   count_done,
    input  logic [COUNT_WIDTH-1:0] count,

    output logic                   divide_start,
    output logic            [22:0] numerator,
    output logic            [20:0] denominator,
    input  logic                   divide_done,
    input  logic                   divide_overflow,
    input  logic             [7:0] quotient,

    input  logic                   locked,

    output logic             [2:0] state_code,
    output logic                   search_failed,
    output logic                   timeout,
    output logic             [4:0] result_band,
    output logic             [4:0] result_trim,
    output logic             [7:0] result_code,

    output logic             [4:0] band,
    output logic             [4:0] icp,
    output logic             [7:0] code,
    output logic                   div_rst,
    output logic                   pfd_rst,
    output logic                   cp_en,
    output logic                   preset,
    output logic                   presetb
);

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------

    localparam int          BAND_MID    = 16;
    localparam int          ICP_RESET   = 10;
    localparam int          CODE_MID    = 128;
    localparam int          CODE_LOW    = 32;
    localparam int          CODE_HIGH   = 224;
    localparam int          CODE_SPAN   = 32;
    localparam int          MOVE_MARGIN = 8;
    localparam int          CENTRE_SPAN = 16;
    localparam int          CENTRE_RISE = 32;
    localparam int          ICP_OFFSET  = 6;
    localparam int          ICP_MAX     = 31;
    localparam int          LAST_STEP   = 5;
    localparam logic [23:0] SEARCH_MOVE = {4'd0, 4'd1, 4'd1, 4'd2, 4'd4, 4'd8};
    localparam int          PAIR_SHIFT  = TRIM_WINDOW - THIRD_WINDOW;
    localparam int          PUMP_SCALE  = 204800 >> TRIM_WINDOW;
    localparam int          FRAC_TARGET = 23;
    localparam int          INT_TARGET  = 20;

    typedef enum logic [4:0] {
        OFF,
        BIAS_WAIT,
        SEARCH_COUNT,
        TRIM_PREDICT,
        TRIM_START,
        TRIM_FIRST,
        TRIM_CENTRE,
        TRIM_LOW,
        TRIM_HIGH,
        TRIM_CHECK,
        TRIM_AIM,
        TRIM_THIRD,
        TRIM_PRESET,
        PRESET_WAIT,
        LOCKING,
        LOCKED,
        FAILED
    } state_t;

    state_t state;

    always_comb begin
        case (state)
            OFF:          state_code = 3'd0;
            BIAS_WAIT:    state_code = 3'd1;
            SEARCH_COUNT: state_code = 3'd2;
            PRESET_WAIT:  state_code = 3'd4;
            LOCKING:      state_code = 3'd5;
            LOCKED:       state_code = 3'd6;
            FAILED:       state_code = 3'd7;
            default:      state_code = 3'd3;
        endcase
    end

    // ------------------------------------------------------------------------
    // Target and scaled counts
    // ------------------------------------------------------------------------

    // M = 576 + 64 I + F is 32 N. A count of div2_q over W ref cycles scaled
    // by 64 / W equals M exactly on target.
    logic [9:0] target;

    assign target = 10'd576 + {1'b0, integer_word, 6'd0}
                  + {4'd0, fractional ? fraction_word : 6'd0};

    function automatic logic [2:0] window_of(input int index);
        return SEARCH_WINDOW[3 * index +: 3];
    endfunction

    function automatic logic signed [21:0] scaled(input logic [COUNT_WIDTH-1:0] value,
                                                   input logic [2:0]             window_log2);
        return 22'(value) << (3'd6 - window_log2);
    endfunction

    function automatic logic signed [21:0] distance(input logic signed [21:0] value);
        logic signed [21:0] error;
        error = value - 22'(target);
        return error < 0 ? -error : error;
    endfunction

    // ------------------------------------------------------------------------
    // Search step
    // ------------------------------------------------------------------------

    logic             [2:0] step;
    logic             [4:0] position;
    logic             [4:0] last_band;
    logic [COUNT_WIDTH-1:0] last_count;

    logic       [3:0] move;
    logic       [2:0] window_log2;
    logic             faster_than_target;
    logic       [5:0] raised;
    logic       [4:0] next_position;
    logic             keep_last;

    assign move               = SEARCH_MOVE[4 * step +: 4];
    assign window_log2        = window_of(32'(step));
    assign faster_than_target = scaled(count, window_log2) > 22'(target);
    assign raised             = {1'b0, position} + {2'b0, move};
    assign next_position      = faster_than_target ? position - 5'(move)
                              : raised[5] ? 5'd31 : raised[4:0];

    // The last two counts are on adjacent bands either side of the target
    assign keep_last = distance(scaled(last_count, window_of(LAST_STEP - 1)))
                    <= distance(scaled(count, window_of(LAST_STEP)));

    // ------------------------------------------------------------------------
    // Trim codes
    // ------------------------------------------------------------------------

    // A code is predicted from a count at a known code with the nominal gain.
    // The product of the clamped shortfall and the gain, at most 128 x 213,
    // fits 16 bits with its sign.
    function automatic logic signed [15:0] predict(input logic             [7:0] base,
                                                    input logic [COUNT_WIDTH-1:0] value,
                                                    input logic             [2:0] value_window);
        logic signed [21:0] shortfall;
        logic signed  [8:0] clamped;
        shortfall = 22'(target) - scaled(value, value_window);
        if (shortfall > 22'sd127) clamped = 9'sd127;
        else if (shortfall < -22'sd128) clamped = -9'sd128;
        else clamped = 9'(shortfall);
        return $signed({8'd0, base}) + ((16'(clamped) * 16'(PREDICT_GAIN)) >>> 6);
    endfunction

    // The band's count at the mid code places a short first count, and the
    // low and high codes are centred on the code predicted from that count.
    // Every code stays in the control window.
    logic [COUNT_WIDTH-1:0] band_count;
    logic             [2:0] band_window;
    logic             [7:0] first_code;
    logic signed     [15:0] first_predicted;
    logic signed     [15:0] lock_predicted;
    logic signed     [15:0] low_predicted;
    logic             [7:0] first_code_next;
    logic             [7:0] low_code_next;

    assign first_predicted = predict(8'(CODE_MID), band_count, band_window);
    assign lock_predicted  = predict(first_code, count, 3'(FIRST_WINDOW));
    assign low_predicted   = lock_predicted - 16'(CODE_SPAN / 2);

    always_comb begin
        if (first_predicted < 16'(CODE_LOW)) first_code_next = 8'(CODE_LOW);
        else if (first_predicted > 16'(CODE_HIGH)) first_code_next = 8'(CODE_HIGH);
        else first_code_next = 8'(first_predicted);

        if (low_predicted < 16'(CODE_LOW)) low_code_next = 8'(CODE_LOW);
        else if (low_predicted > 16'(CODE_HIGH - CODE_SPAN)) low_code_next = 8'(CODE_HIGH - CODE_SPAN);
        else low_code_next = 8'(low_predicted);
    end

    // ------------------------------------------------------------------------
    // Trim points
    // ------------------------------------------------------------------------

    // The pump code comes from the local gain between the low and high
    // counts, 16 codes either side of the predicted lock code. Their chord
    // aims the third point, and the preset code comes from the secant between
    // the third point and the pair's point across the target. The secants
    // work in third-count units, with the pair's counts rounded to them.
    logic             [7:0] low_code;
    logic             [7:0] high_code;
    logic [COUNT_WIDTH-1:0] low_count;
    logic [COUNT_WIDTH-1:0] high_count;
    logic             [7:0] third_code;
    logic                   secant;
    logic                   moved;

    logic             [7:0] point_code;
    logic [COUNT_WIDTH-1:0] point_count;
    logic             [7:0] other_code;
    logic [COUNT_WIDTH-1:0] other_count;

    assign high_code = low_code + 8'(CODE_SPAN);

    function automatic logic [COUNT_WIDTH-1:0] reduced(input logic [COUNT_WIDTH-1:0] value);
        logic [COUNT_WIDTH:0] rounded;
        rounded = (COUNT_WIDTH+1)'(value) + (COUNT_WIDTH+1)'(1 << (PAIR_SHIFT - 1));
        return COUNT_WIDTH'(rounded >> PAIR_SHIFT);
    endfunction

    // Partner of a count just taken at the third code
    logic [COUNT_WIDTH-1:0] target_count;
    logic [COUNT_WIDTH-1:0] pair_target;
    logic                   third_above;
    logic                   partner_high;
    logic                   partner_is_high;

    assign target_count    = COUNT_WIDTH'(target) << (THIRD_WINDOW - 6);
    assign pair_target     = COUNT_WIDTH'(target) << (TRIM_WINDOW - 6);
    assign third_above     = count >= target_count;
    assign partner_high    = third_above ? high_count < pair_target : low_count < pair_target;
    assign partner_is_high = (partner_high ? high_code : low_code) == third_code ? !partner_high
                           : partner_high;

    logic signed      [8:0] span;
    logic signed     [14:0] rise;
    logic             [7:0] span_size;
    logic            [13:0] rise_size;
    logic signed     [14:0] pair_rise;
    logic            [11:0] rise_capped;
    logic                   rising;
    logic signed     [14:0] error;
    logic            [13:0] error_size;

    assign span        = 9'(other_code) - 9'(point_code);
    assign rise        = 15'(other_count) - 15'(point_count);
    assign span_size   = 8'(span < 0 ? -span : span);
    assign rise_size   = 14'(rise < 0 ? -rise : rise);
    assign pair_rise   = 15'(high_count) - 15'(low_count);
    assign rise_capped = pair_rise > 15'sd4095 ? 12'd4095 : 12'(pair_rise);
    assign rising      = (span > 0 && rise > 0) || (span < 0 && rise < 0);
    assign error       = 15'({target, 1'b0}) - 15'(point_count);
    assign error_size  = 14'(error < 0 ? -error : error);

    // ------------------------------------------------------------------------
    // Divider operands
    // ------------------------------------------------------------------------

    // Offset from the point: round(span |T - n| / rise) = floor((2 span |T - n| + rise) / (2 rise)).
    // Pump code: round(G M / 25 D), with D = 64 r / span and r the pair's rise
    // over 128 cycles, is floor((G M span + 200 R) / (400 R)) for the rise R
    // over the pair's 512 cycles, with span = 32. G is FRAC_TARGET in
    // fractional mode. A locked integer loop holds its phase error within a
    // few picoseconds, where the pump gives about 15 % more charge a
    // picosecond than its DC current, so G is INT_TARGET there.
    // Every code lies in 32 to 224, so a span is at most 192 codes and both
    // numerators fit 23 bits. The pump's rise is capped at 4095 counts, where
    // the quotient is 0 and the pump code is 0. The quotient is 8 bits so
    // that every offset inside the window, up to 192 codes, comes out exact;
    // a larger one overflows and is clamped or refused.
    logic [4:0]  icp_trimmed;
    logic [14:0] factor;
    logic [19:0] addend;

    // One span multiplier serves both divisions
    always_comb begin
        if (state == TRIM_CENTRE || state == TRIM_AIM || state == TRIM_PRESET) begin
            factor      = {error_size, 1'b0};
            addend      = 20'(rise_size);
            denominator = 21'(rise_size) * 21'd2;
        end else begin
            factor      = 15'(target) * (fractional ? 15'(FRAC_TARGET) : 15'(INT_TARGET));
            addend      = 20'(rise_capped) * 20'(PUMP_SCALE / 2);
            denominator = 21'(rise_capped) * 21'(PUMP_SCALE);
        end
        numerator = 23'(span_size) * 23'(factor) + 23'(addend);
    end

    logic signed [9:0] offset_code;
    logic        [7:0] aimed_code;

    assign offset_code = error < 0 ? 10'(point_code) - 10'(quotient)
                       : 10'(point_code) + 10'(quotient);

    // A search that ends within its resolution of two bands can leave the
    // lock code outside the control window. The trim then starts once more
    // on the neighbouring band, and fails only if that band misses as well.
    // The first count moves the band at once when the lock code that it
    // predicts lies more than MOVE_MARGIN codes (two counts) outside the
    // window. Nearer cases run the whole trim and move on the preset code,
    // to avoid moving a band that would have locked on a count's error.
    logic may_move;
    logic early_up;
    logic early_down;
    logic move_up;
    logic move_down;

    assign may_move   = !moved && !band_override;
    assign early_up   = may_move && lock_predicted > 16'(CODE_HIGH + MOVE_MARGIN) && band != 5'd31;
    assign early_down = may_move && lock_predicted < 16'(CODE_LOW - MOVE_MARGIN) && band != 5'd0;
    assign move_up    = may_move && offset_code > 10'(CODE_HIGH) && band != 5'd31;
    assign move_down  = may_move && offset_code < 10'(CODE_LOW) && band != 5'd0;

    always_comb begin
        if (offset_code < 10'(CODE_LOW)) aimed_code = 8'(CODE_LOW);
        else if (offset_code > 10'(CODE_HIGH)) aimed_code = 8'(CODE_HIGH);
        else aimed_code = 8'(offset_code);
    end

    // The nominal gain overshoots on a steep band, by about twice at 3 GHz/V,
    // which would set the pair well off the lock code. Where the first code
    // lies CENTRE_SPAN codes or more from the mid code, the pair is centred by
    // the secant between the first count and the band's count at the mid code,
    // but only over a rise of CENTRE_RISE or more, because one count of the
    // band's 16-cycle window is 8 units of the secant's 128-cycle scale.
    logic signed [10:0] centre_low;
    logic         [7:0] centred_low_code;
    logic               centred;
    logic               secant_centred;

    assign centre_low = 11'(offset_code) - 11'(CODE_SPAN / 2);
    assign centred    = first_code >= 8'(CODE_MID + CENTRE_SPAN) || first_code <= 8'(CODE_MID - CENTRE_SPAN);
    assign secant_centred = rising && !divide_overflow && rise_size >= 14'(CENTRE_RISE);

    always_comb begin
        if (centre_low < 11'(CODE_LOW)) centred_low_code = 8'(CODE_LOW);
        else if (centre_low > 11'(CODE_HIGH - CODE_SPAN)) centred_low_code = 8'(CODE_HIGH - CODE_SPAN);
        else centred_low_code = 8'(centre_low);
    end

    // ------------------------------------------------------------------------
    // DAC settling before a trim count
    // ------------------------------------------------------------------------

    // A step of up to 32 codes settles within the preset's own wait, and a
    // longer one takes TRIM_WAIT
    function automatic logic [7:0] settling(input logic [7:0] next_code);
        logic [7:0] change;
        change = next_code > code ? next_code - code : code - next_code;
        return change <= 8'd32 ? 8'(PRESET_CYCLES) : 8'(TRIM_WAIT);
    endfunction

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    // A restart or disable drops any count in progress, so that no stale
    // count can finish into the new sequence
    assign count_abort = !enable || start;

    logic [7:0]  timer;
    logic [10:0] elapsed;
    logic        lock_reached;

    always_ff @(posedge ref_clk or posedge rst) begin
        if (rst) begin
            state         <= OFF;
            timer         <= '0;
            step          <= '0;
            position      <= 5'(BAND_MID);
            last_band     <= 5'(BAND_MID);
            last_count    <= '0;
            band_count    <= '0;
            band_window   <= '0;
            first_code    <= 8'(CODE_MID);
            low_code      <= 8'(CODE_MID);
            low_count     <= '0;
            high_count    <= '0;
            third_code    <= 8'(CODE_MID);
            secant        <= 1'b0;
            moved         <= 1'b0;
            point_code    <= '0;
            point_count   <= '0;
            other_code    <= '0;
            other_count   <= '0;
            icp_trimmed   <= 5'(ICP_RESET);
            count_start   <= 1'b0;
            count_delay   <= '0;
            count_window  <= '0;
            divide_start  <= 1'b0;
            search_failed <= 1'b0;
            result_band   <= '0;
            result_trim   <= '0;
            result_code   <= '0;
            band          <= 5'(BAND_MID);
            icp           <= 5'(ICP_RESET);
            code          <= 8'(CODE_MID);
            div_rst       <= 1'b1;
            pfd_rst       <= 1'b1;
            cp_en         <= 1'b0;
            preset        <= 1'b1;
            presetb       <= 1'b0;
        end else begin
            count_start  <= 1'b0;
            divide_start <= 1'b0;

            if (!enable || start) begin
                if (start) state <= BIAS_WAIT;
                else state <= OFF;
                timer         <= 8'(BIAS_CYCLES - 1);
                moved         <= 1'b0;
                step          <= '0;
                position      <= 5'(BAND_MID);
                band          <= 5'(BAND_MID);
                icp           <= 5'(ICP_RESET);
                code          <= 8'(CODE_MID);
                div_rst       <= 1'b1;
                pfd_rst       <= 1'b1;
                cp_en         <= 1'b0;
                preset        <= 1'b1;
                presetb       <= 1'b0;
                if (start) begin
                    search_failed <= 1'b0;
                    result_band   <= '0;
                    result_trim   <= '0;
                    result_code   <= '0;
                end
            end else begin
                case (state)
                    OFF: ;

                    // Bias start-up and the first preset at the mid code
                    BIAS_WAIT: begin
                        if (timer == 0) begin
                            count_start  <= 1'b1;
                            count_delay  <= 8'(SEARCH_SETTLE);
                            if (band_override) begin
                                state        <= TRIM_PREDICT;
                                band         <= band_value;
                                count_window <= 10'd1 << window_of(LAST_STEP);
                            end else begin
                                state        <= SEARCH_COUNT;
                                count_window <= 10'd1 << window_of(0);
                            end
                        end else begin
                            timer <= timer - 1'b1;
                        end
                    end

                    // Moves of 8, 4, 2, 1 and 1 bands, then the nearer of the
                    // last two bands
                    SEARCH_COUNT: begin
                        if (count_done) begin
                            if (step == 3'(LAST_STEP)) begin
                                state       <= TRIM_START;
                                band        <= keep_last ? last_band : position;
                                result_band <= keep_last ? last_band : position;
                                band_count  <= keep_last ? last_count : count;
                                band_window <= keep_last ? window_of(LAST_STEP - 1)
                                             : window_of(LAST_STEP);
                            end else begin
                                step         <= step + 1'b1;
                                position     <= next_position;
                                band         <= next_position;
                                last_band    <= position;
                                last_count   <= count;
                                count_start  <= 1'b1;
                                count_delay  <= 8'(SEARCH_SETTLE);
                                count_window <= 10'd1 << window_of(32'(step) + 1);
                            end
                        end
                    end

                    // Band override: one count at the mid code for the prediction
                    TRIM_PREDICT: begin
                        if (count_done) begin
                            state       <= TRIM_START;
                            result_band <= band;
                            band_count  <= count;
                            band_window <= window_of(LAST_STEP);
                        end
                    end

                    TRIM_START: begin
                        state        <= TRIM_FIRST;
                        code         <= first_code_next;
                        first_code   <= first_code_next;
                        secant       <= 1'b0;
                        count_start  <= 1'b1;
                        count_delay  <= settling(first_code_next);
                        count_window <= 10'd1 << FIRST_WINDOW;
                    end

                    TRIM_FIRST: begin
                        if (count_done && (early_up || early_down)) begin
                            state        <= TRIM_PREDICT;
                            moved        <= 1'b1;
                            band         <= early_up ? band + 1'b1 : band - 1'b1;
                            code         <= 8'(CODE_MID);
                            count_start  <= 1'b1;
                            count_delay  <= settling(8'(CODE_MID));
                            count_window <= 10'd1 << window_of(LAST_STEP);
                        end else if (count_done && centred) begin
                            state        <= TRIM_CENTRE;
                            point_code   <= first_code;
                            point_count  <= count << (THIRD_WINDOW - FIRST_WINDOW);
                            other_code   <= 8'(CODE_MID);
                            other_count  <= COUNT_WIDTH'(scaled(band_count, band_window)) << (THIRD_WINDOW - 6);
                            divide_start <= 1'b1;
                        end else if (count_done) begin
                            state        <= TRIM_LOW;
                            code         <= low_code_next;
                            low_code     <= low_code_next;
                            count_start  <= 1'b1;
                            count_delay  <= settling(low_code_next);
                            count_window <= 10'd1 << TRIM_WINDOW;
                        end
                    end

                    // A secant that does not rise enough keeps the nominal prediction
                    TRIM_CENTRE: begin
                        if (divide_done) begin
                            state        <= TRIM_LOW;
                            code         <= secant_centred ? centred_low_code : low_code_next;
                            low_code     <= secant_centred ? centred_low_code : low_code_next;
                            count_start  <= 1'b1;
                            count_delay  <= settling(secant_centred ? centred_low_code : low_code_next);
                            count_window <= 10'd1 << TRIM_WINDOW;
                        end
                    end

                    // The second count starts before its 32-code step has settled.
                    // The rest of the step, averaged over the 512-cycle window, is
                    // about 0.15 % of the pair's difference, well under one count.
                    TRIM_LOW: begin
                        if (count_done) begin
                            state        <= TRIM_HIGH;
                            low_count    <= count;
                            code         <= high_code;
                            count_start  <= 1'b1;
                            count_delay  <= 8'(PAIR_WAIT);
                            count_window <= 10'd1 << TRIM_WINDOW;
                        end
                    end

                    TRIM_HIGH: begin
                        if (count_done) begin
                            state       <= TRIM_CHECK;
                            high_count  <= count;
                            point_code  <= low_code;
                            point_count <= reduced(low_count);
                            other_code  <= high_code;
                            other_count <= reduced(count);
                        end
                    end

                    // A secant that does not rise falls back to the chord,
                    // which has already passed this check
                    TRIM_CHECK: begin
                        if (rising && secant) begin
                            state        <= TRIM_PRESET;
                            divide_start <= 1'b1;
                        end else if (rising) begin
                            state        <= TRIM_AIM;
                            divide_start <= 1'b1;
                        end else if (secant) begin
                            point_code  <= low_code;
                            point_count <= reduced(low_count);
                            other_code  <= high_code;
                            other_count <= reduced(high_count);
                        end else begin
                            state         <= FAILED;
                            search_failed <= 1'b1;
                        end
                    end

                    // Third code at the chord's lock voltage, clamped to the window
                    TRIM_AIM: begin
                        if (divide_done) begin
                            state        <= TRIM_THIRD;
                            third_code   <= aimed_code;
                            code         <= aimed_code;
                            count_start  <= 1'b1;
                            count_delay  <= settling(aimed_code);
                            count_window <= 10'd1 << THIRD_WINDOW;
                            divide_start <= 1'b1;
                        end
                    end

                    // The pump code is divided out while the third count runs
                    TRIM_THIRD: begin
                        if (divide_done) begin
                            if (divide_overflow || quotient >= 8'(ICP_OFFSET + ICP_MAX))
                                icp_trimmed <= 5'(ICP_MAX);
                            else if (quotient <= 8'(ICP_OFFSET))
                                icp_trimmed <= '0;
                            else
                                icp_trimmed <= 5'(quotient - 8'(ICP_OFFSET));
                        end
                        if (count_done) begin
                            state       <= TRIM_CHECK;
                            secant      <= 1'b1;
                            point_code  <= third_code;
                            point_count <= count;
                            other_code  <= partner_is_high ? high_code : low_code;
                            other_count <= reduced(partner_is_high ? high_count : low_count);
                        end
                    end

                    TRIM_PRESET: begin
                        if (divide_done) begin
                            result_trim <= trim_override ? trim_value : icp_trimmed;
                            if (!divide_overflow && (move_up || move_down)) begin
                                state        <= TRIM_PREDICT;
                                moved        <= 1'b1;
                                band         <= move_up ? band + 1'b1 : band - 1'b1;
                                code         <= 8'(CODE_MID);
                                count_start  <= 1'b1;
                                count_delay  <= settling(8'(CODE_MID));
                                count_window <= 10'd1 << window_of(LAST_STEP);
                            end else if (divide_overflow || offset_code < 10'(CODE_LOW)
                                || offset_code > 10'(CODE_HIGH)) begin
                                state         <= FAILED;
                                search_failed <= 1'b1;
                            end else begin
                                // The pump comes on with the preset code and settles
                                // while the PFD reset still holds its output off
                                state       <= PRESET_WAIT;
                                timer       <= 8'(PRESET_CYCLES - 1);
                                code        <= 8'(offset_code);
                                result_code <= 8'(offset_code);
                                icp         <= trim_override ? trim_value : icp_trimmed;
                                cp_en       <= 1'b1;
                            end
                        end
                    end

                    // Release just after a ref edge
                    PRESET_WAIT: begin
                        if (timer == 0) begin
                            state   <= LOCKING;
                            div_rst <= 1'b0;
                            pfd_rst <= 1'b0;
                            preset  <= 1'b0;
                            presetb <= 1'b1;
                        end else begin
                            timer <= timer - 1'b1;
                        end
                    end

                    LOCKING: if (locked) state <= LOCKED;

                    LOCKED: if (!locked) state <= LOCKING;

                    FAILED: ;

                    default: state <= OFF;
                endcase
            end
        end
    end

    // ------------------------------------------------------------------------
    // Lock timeout
    // ------------------------------------------------------------------------

    always_ff @(posedge ref_clk or posedge rst) begin
        if (rst) begin
            elapsed      <= '0;
            lock_reached <= 1'b0;
            timeout      <= 1'b0;
        end else if (start || !enable) begin
            elapsed      <= '0;
            lock_reached <= 1'b0;
            if (start) timeout <= 1'b0;
        end else if (state == LOCKED) begin
            lock_reached <= 1'b1;
        end else if (state != OFF && !lock_reached && !timeout) begin
            if (elapsed == 11'(TIMEOUT - 1)) timeout <= 1'b1;
            else elapsed <= elapsed + 1'b1;
        end
    end

endmodule
