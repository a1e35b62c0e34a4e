// ============================================================================
// ring_counter.sv    windowed ripple count of the ring over 2
// ============================================================================

module ring_counter #(
    parameter int WIDTH  = 14,
    parameter int SETTLE = 1       // ref cycles from stop to read
) (
    input  logic             ref_clk,
    input  logic             rst,
    input  logic             div2_q,
    input  logic             start,
    input  logic             abort,
    input  logic       [7:0] delay,
    input  logic       [9:0] window,
    output logic             done,
    output logic [WIDTH-1:0] count
);

    typedef enum logic [1:0] {
        IDLE,
        DELAY,
        RUN,
        STOP
    } phase_t;

    phase_t     phase;
    logic [9:0] timer;
    logic       clear;
    logic       run;

    // Each stage is clocked by the fall of the stage below, so the count is
    // a clock as well as data
    /* verilator lint_off SYNCASYNCNET */
    logic [WIDTH-1:0] ripple;
    /* verilator lint_on SYNCASYNCNET */

    // ------------------------------------------------------------------------
    // Window control on ref
    // ------------------------------------------------------------------------

    // The counter is held cleared except while it runs and settles. It is
    // read only after the stop has passed the div2_q synchroniser and the
    // last edge has rippled through, so the count is static when it crosses.
    // One ref cycle covers both down to a 1.8 GHz ring.
    always_ff @(posedge ref_clk or posedge rst) begin
        if (rst) begin
            phase <= IDLE;
            timer <= '0;
            clear <= 1'b1;
            run   <= 1'b0;
            done  <= 1'b0;
            count <= '0;
        end else begin
            done <= 1'b0;
            if (abort) begin
                phase <= IDLE;
                clear <= 1'b1;
                run   <= 1'b0;
            end else case (phase)
                // The delay counts from the edge that raised start
                IDLE: begin
                    if (start && delay <= 8'd1) begin
                        phase <= RUN;
                        timer <= window;
                        clear <= 1'b0;
                        run   <= 1'b1;
                    end else if (start) begin
                        phase <= DELAY;
                        timer <= {2'b0, delay - 8'd1};
                    end
                end

                DELAY: begin
                    if (timer <= 10'd1) begin
                        phase <= RUN;
                        timer <= window;
                        clear <= 1'b0;
                        run   <= 1'b1;
                    end else begin
                        timer <= timer - 10'd1;
                    end
                end

                RUN: begin
                    if (timer <= 10'd1) begin
                        phase <= STOP;
                        timer <= 10'(SETTLE);
                        run   <= 1'b0;
                    end else begin
                        timer <= timer - 10'd1;
                    end
                end

                STOP: begin
                    if (timer <= 10'd1) begin
                        phase <= IDLE;
                        clear <= 1'b1;
                        done  <= 1'b1;
                        count <= ripple;
                    end else begin
                        timer <= timer - 10'd1;
                    end
                end
            endcase
        end
    end

    // ------------------------------------------------------------------------
    // Run synchroniser on div2_q
    // ------------------------------------------------------------------------

    logic run_ring;

    synchroniser run_synchroniser (
        .clk   (div2_q),
        .clear (clear),
        .in    (run),
        .out   (run_ring)
    );

    // ------------------------------------------------------------------------
    // Ripple counter
    // ------------------------------------------------------------------------

    // The first stage toggles at up to 4.8 GHz (band 31 at the mid code,
    // typical), so it must be timed as a divider stage, not as logic

    for (genvar i = 0; i < WIDTH; i++) begin : stage
        logic toggle;

        if (i == 0) begin : first
            always_ff @(posedge div2_q or posedge clear) begin
                if (clear) toggle <= 1'b0;
                else if (run_ring) toggle <= ~toggle;
            end
        end else begin : next
            always_ff @(negedge ripple[i-1] or posedge clear) begin
                if (clear) toggle <= 1'b0;
                else toggle <= ~toggle;
            end
        end

        assign ripple[i] = toggle;
    end

endmodule
