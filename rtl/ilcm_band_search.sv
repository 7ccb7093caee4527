// ----------------------------------------------------------------------------
// ilcm_band_search.sv    binary bank search on D64 window counts
// ----------------------------------------------------------------------------
// A higher band is a faster core. Four windows find the highest band that
// counts below target, and a fifth measures whichever of it and the band
// above has not been counted, so the nearer of the two is kept.

module ilcm_band_search #(
    parameter int CW         = 10,
    parameter int TARGET     = 256,          // D64 edges in a window at 16 fref
    parameter int RAIL_SLACK = 2             // counts an end band may miss by
) (
    input  logic          ck4,
    input  logic          rst_n,
    input  logic          run,
    output logic          count_start,
    input  logic          count_done,
    input  logic [CW-1:0] count,
    output logic [3:0]    band,
    output logic          done,
    output logic          railed
);

    typedef enum logic [1:0] {IDLE, SEARCH, NEIGHBOUR, FINISH} step_t;

    step_t         step;
    logic          run_last;
    logic          waiting;
    logic [1:0]    bit_index;
    logic [3:0]    result;
    logic [3:0]    low_band;
    logic [3:0]    high_band;
    logic [CW-1:0] low_count;
    logic [CW-1:0] high_count;
    logic          low_valid;
    logic          high_valid;

    // ------------------------------------------------------------------------
    // Distances from target
    // ------------------------------------------------------------------------
    logic [CW-1:0] low_error;
    logic [CW-1:0] high_error;
    logic          slow;

    logic          slow_zero;

    assign slow       = count < CW'(TARGET);
    assign slow_zero  = low_count < CW'(TARGET);
    assign low_error  = CW'(TARGET) - low_count;
    assign high_error = high_count - CW'(TARGET);

    // ------------------------------------------------------------------------
    // Search
    // ------------------------------------------------------------------------
    always_ff @(posedge ck4 or negedge rst_n) begin
        if (!rst_n) begin
            step        <= IDLE;
            waiting     <= 1'b0;
            bit_index   <= 2'd3;
            result      <= 4'd0;
            band        <= 4'd8;
            low_band    <= 4'd0;
            high_band   <= 4'd0;
            low_count   <= '0;
            high_count  <= '0;
            low_valid   <= 1'b0;
            high_valid  <= 1'b0;
            count_start <= 1'b0;
            done        <= 1'b0;
            railed      <= 1'b0;
            run_last    <= 1'b0;
        end else begin
            count_start <= 1'b0;
            done        <= 1'b0;
            run_last    <= run;

            if (!run) step <= IDLE;
            else case (step)
                IDLE: if (!run_last) begin
                    step        <= SEARCH;
                    bit_index   <= 2'd3;
                    result      <= 4'd0;
                    band        <= 4'd8;
                    low_valid   <= 1'b0;
                    high_valid  <= 1'b0;
                    railed      <= 1'b0;
                    waiting     <= 1'b1;
                    count_start <= 1'b1;
                end

                SEARCH: if (count_done) begin
                    if (slow) begin
                        result    <= band;
                        low_band  <= band;
                        low_count <= count;
                        low_valid <= 1'b1;
                    end else begin
                        high_band  <= band;
                        high_count <= count;
                        high_valid <= 1'b1;
                    end

                    if (bit_index == 2'd0) begin
                        step <= NEIGHBOUR;
                    end else begin
                        bit_index   <= bit_index - 1'b1;
                        band        <= (slow ? band : result) | (4'd1 << (bit_index - 1'b1));
                        count_start <= 1'b1;
                    end
                end

                // The fifth window, if one of the pair is still uncounted
                NEIGHBOUR: begin
                    if (waiting && !(low_valid && low_band == result)) begin
                        band        <= result;
                        count_start <= 1'b1;
                        waiting     <= 1'b0;
                    end else if (waiting && result != 4'd15
                                 && !(high_valid && high_band == result + 1'b1)) begin
                        band        <= result + 1'b1;
                        count_start <= 1'b1;
                        waiting     <= 1'b0;
                    end else if (waiting) begin
                        step <= FINISH;
                    end else if (count_done) begin
                        step <= FINISH;
                        if (band == result) begin
                            low_band  <= band;
                            low_count <= count;
                            low_valid <= 1'b1;
                        end else begin
                            high_band  <= band;
                            high_count <= count;
                            high_valid <= 1'b1;
                        end
                    end
                end

                // Nearer of the pair, with the end bands checked for reach.
                // Band 0 is counted as the lower of the pair even when it is
                // fast, so its error is judged on its own.
                FINISH: begin
                    step <= IDLE;
                    done <= 1'b1;
                    if (result == 4'd15) begin
                        band   <= 4'd15;
                        railed <= low_count < CW'(TARGET - RAIL_SLACK);
                    end else if (result == 4'd0 && !slow_zero) begin
                        band   <= 4'd0;
                        railed <= low_count > CW'(TARGET + RAIL_SLACK);
                    end else if (high_error >= low_error) begin
                        band <= result;
                    end else begin
                        band <= result + 1'b1;
                    end
                end

                default: step <= IDLE;
            endcase
        end
    end

endmodule
