// ----------------------------------------------------------------------------
// ilcm_acquire.sv    rotational frequency acquisition on BBI and BBQ
// ----------------------------------------------------------------------------
// With injection off the sampled quadrant of (BBI, BBQ) turns at the beat
// between D16 and REF, forwards when the core is fast. Each pass times the
// rotation and loads the whole code offset at once, upwards for a fast core,
// since a higher code is a slower core. Quadrant boundaries are counted from
// the first one crossed, so noise that rocks the samplers across one
// boundary adds nothing.

module ilcm_acquire #(
    parameter int CODE_SCALE = 160,          // CK4 cycles x quadrants a cycle per code
    parameter int QUIET      = 256,          // CK4 cycles without a boundary: done
    parameter int MAX_STEPS  = 8,            // boundaries timed in one pass
    parameter int SETTLE     = 8,            // CK4 cycles after a load
    parameter int MAX_PASSES = 8
) (
    input  logic              ck4,
    input  logic              rst_n,
    input  logic              run,
    input  logic              bbi,
    input  logic              bbq,
    input  logic [5:0]        code,
    output logic              load,
    output logic signed [8:0] load_code,
    output logic              done
);

    typedef enum logic [2:0] {IDLE, WAIT, MEASURE, DIVIDE, APPLY, FINISHED} step_t;

    localparam int TW = $clog2(QUIET + 1) + 1;
    localparam int NW = $clog2(CODE_SCALE * MAX_STEPS + QUIET) + 1;
    localparam int KW = $clog2(MAX_STEPS + 1);

    step_t          step;
    logic           run_last;
    logic [3:0]     passes;
    logic [TW-1:0]  elapsed;
    logic [TW-1:0]  first_time;
    logic [TW-1:0]  last_time;
    logic           started;
    logic [1:0]     quadrant_last;
    logic signed [7:0] position;             // half quadrants from the start
    logic signed [7:0] boundary;             // first boundary crossed
    logic [KW-1:0]  crossed;
    logic           fast;

    // ------------------------------------------------------------------------
    // Quadrant and its step
    // ------------------------------------------------------------------------
    // (BBI, BBQ) = 10, 11, 01, 00 is quadrant 0 to 3 in the fast direction.
    logic [1:0]        quadrant;
    logic [1:0]        turn;
    logic signed [7:0] position_next;
    logic signed [7:0] distance;
    logic [7:0]        magnitude;
    logic [KW-1:0]     crossed_next;

    assign quadrant = {~bbi, ~(bbi ^ bbq)};
    assign turn     = quadrant - quadrant_last;

    always_comb begin
        position_next = position;
        if (turn == 2'd1)      position_next = position + 8'sd2;
        else if (turn == 2'd3) position_next = position - 8'sd2;

        distance  = position_next - boundary;
        magnitude = distance < 0 ? 8'(-distance) : 8'(distance);
        crossed_next = magnitude > 8'(2 * MAX_STEPS + 1) ? KW'(MAX_STEPS)
                                                         : KW'((magnitude - 8'd1) >> 1);
    end

    // ------------------------------------------------------------------------
    // Divider
    // ------------------------------------------------------------------------
    logic [NW-1:0] numerator;
    logic [TW-1:0] denominator;
    logic [NW-1:0] quotient;
    logic [TW-1:0] remainder;
    logic [4:0]    bit_count;
    logic [TW:0]   remainder_shift;
    logic [TW-1:0] span;

    assign remainder_shift = {remainder, numerator[NW-1]};
    assign span            = last_time - first_time;

    // ------------------------------------------------------------------------
    // Offset and load
    // ------------------------------------------------------------------------
    logic [6:0] offset;

    assign offset = quotient > NW'(127) ? 7'd127 : quotient[6:0];

    // ------------------------------------------------------------------------
    // Passes
    // ------------------------------------------------------------------------
    always_ff @(posedge ck4 or negedge rst_n) begin
        if (!rst_n) begin
            step          <= IDLE;
            run_last      <= 1'b0;
            passes        <= '0;
            elapsed       <= '0;
            first_time    <= '0;
            last_time     <= '0;
            started       <= 1'b0;
            quadrant_last <= '0;
            position      <= '0;
            boundary      <= '0;
            crossed       <= '0;
            fast          <= 1'b0;
            numerator     <= '0;
            denominator   <= '0;
            quotient      <= '0;
            remainder     <= '0;
            bit_count     <= '0;
            load          <= 1'b0;
            load_code     <= '0;
            done          <= 1'b0;
        end else begin
            run_last <= run;
            load     <= 1'b0;
            done     <= 1'b0;

            if (!run) step <= IDLE;
            else case (step)
                IDLE: if (!run_last) begin
                    step    <= WAIT;
                    passes  <= '0;
                    elapsed <= '0;
                end

                WAIT: begin
                    if (elapsed == TW'(SETTLE)) begin
                        step          <= MEASURE;
                        elapsed       <= '0;
                        started       <= 1'b0;
                        crossed       <= '0;
                        position      <= '0;
                        quadrant_last <= quadrant;
                    end else begin
                        elapsed <= elapsed + 1'b1;
                    end
                end

                MEASURE: begin
                    elapsed       <= elapsed + 1'b1;
                    quadrant_last <= quadrant;
                    position      <= position_next;

                    if (!started && (turn == 2'd1 || turn == 2'd3)) begin
                        started    <= 1'b1;
                        first_time <= elapsed;
                        boundary   <= position_next / 2;
                    end else if (started && crossed_next > crossed) begin
                        crossed   <= crossed_next;
                        last_time <= elapsed;
                        fast      <= distance > 0;
                    end

                    // Quiet for a whole window: inside half a code
                    if ((!started && elapsed == TW'(QUIET))
                        || (started && crossed == '0 && elapsed - first_time == TW'(QUIET))) begin
                        step <= FINISHED;
                        done <= 1'b1;
                    end else if (started && crossed != '0
                                 && (crossed == KW'(MAX_STEPS)
                                     || elapsed - first_time == TW'(QUIET))) begin
                        step        <= DIVIDE;
                        numerator   <= NW'(CODE_SCALE) * NW'(crossed) + NW'(span >> 1);
                        denominator <= span;
                        quotient    <= '0;
                        remainder   <= '0;
                        bit_count   <= 5'(NW);
                    end
                end

                // Restoring division, one quotient bit a cycle
                DIVIDE: begin
                    if (bit_count == '0) begin
                        step <= APPLY;
                    end else begin
                        bit_count <= bit_count - 1'b1;
                        numerator <= numerator << 1;
                        if (remainder_shift >= {1'b0, denominator}) begin
                            remainder <= TW'(remainder_shift - {1'b0, denominator});
                            quotient  <= {quotient[NW-2:0], 1'b1};
                        end else begin
                            remainder <= TW'(remainder_shift);
                            quotient  <= {quotient[NW-2:0], 1'b0};
                        end
                    end
                end

                APPLY: begin
                    load      <= 1'b1;
                    load_code <= fast ? 9'(signed'({3'b0, code})) + 9'(signed'({2'b0, offset}))
                                      : 9'(signed'({3'b0, code})) - 9'(signed'({2'b0, offset}));
                    passes    <= passes + 1'b1;
                    elapsed   <= '0;
                    if (passes == 4'(MAX_PASSES - 1)) begin
                        step <= FINISHED;
                        done <= 1'b1;
                    end else begin
                        step <= WAIT;
                    end
                end

                FINISHED: ;

                default: step <= IDLE;
            endcase
        end
    end

endmodule
