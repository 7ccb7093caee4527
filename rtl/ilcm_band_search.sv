// ----------------------------------------------------------------------------
// ilcm_band_search.sv    binary bank search on D64 window counts
// ----------------------------------------------------------------------------
// A higher band is a slower core, since each BAND bit adds bank capacitance.
// Four windows find the highest band that counts at or above target, and a
// fifth measures whichever of it and the band above has not been counted, so
// the nearer of the two is kept.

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
    logic [3:0]    fast_band;
    logic [3:0]    slow_band;
    logic [CW-1:0] fast_count;
    logic [CW-1:0] slow_count;
    logic          fast_valid;
    logic          slow_valid;

    // ------------------------------------------------------------------------
    // Distances from target
    // ------------------------------------------------------------------------
    logic [CW-1:0] fast_error;
    logic [CW-1:0] slow_error;
    logic          slow;
    logic          slow_zero;

    assign slow       = count < CW'(TARGET);
    assign slow_zero  = fast_count < CW'(TARGET);
    assign fast_error = fast_count - CW'(TARGET);
    assign slow_error = CW'(TARGET) - slow_count;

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
            fast_band   <= 4'd0;
            slow_band   <= 4'd0;
            fast_count  <= '0;
            slow_count  <= '0;
            fast_valid  <= 1'b0;
            slow_valid  <= 1'b0;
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
                    fast_valid  <= 1'b0;
                    slow_valid  <= 1'b0;
                    railed      <= 1'b0;
                    waiting     <= 1'b1;
                    count_start <= 1'b1;
                end

                // A band at or above target keeps its bit
                SEARCH: if (count_done) begin
                    if (!slow) begin
                        result     <= band;
                        fast_band  <= band;
                        fast_count <= count;
                        fast_valid <= 1'b1;
                    end else begin
                        slow_band  <= band;
                        slow_count <= count;
                        slow_valid <= 1'b1;
                    end

                    if (bit_index == 2'd0) begin
                        step <= NEIGHBOUR;
                    end else begin
                        bit_index   <= bit_index - 1'b1;
                        band        <= (slow ? result : band) | (4'd1 << (bit_index - 1'b1));
                        count_start <= 1'b1;
                    end
                end

                // The fifth window, if one of the pair is still uncounted
                NEIGHBOUR: begin
                    if (waiting && !(fast_valid && fast_band == result)) begin
                        band        <= result;
                        count_start <= 1'b1;
                        waiting     <= 1'b0;
                    end else if (waiting && result != 4'd15
                                 && !(slow_valid && slow_band == result + 1'b1)) begin
                        band        <= result + 1'b1;
                        count_start <= 1'b1;
                        waiting     <= 1'b0;
                    end else if (waiting) begin
                        step <= FINISH;
                    end else if (count_done) begin
                        step <= FINISH;
                        if (band == result) begin
                            fast_band  <= band;
                            fast_count <= count;
                            fast_valid <= 1'b1;
                        end else begin
                            slow_band  <= band;
                            slow_count <= count;
                            slow_valid <= 1'b1;
                        end
                    end
                end

                // Nearer of the pair, with the end bands checked for reach.
                // Band 0 is counted as the faster of the pair even when it is
                // slow, so its error is judged on its own.
                FINISH: begin
                    step <= IDLE;
                    done <= 1'b1;
                    if (result == 4'd15) begin
                        band   <= 4'd15;
                        railed <= fast_count > CW'(TARGET + RAIL_SLACK);
                    end else if (result == 4'd0 && slow_zero) begin
                        band   <= 4'd0;
                        railed <= fast_count < CW'(TARGET - RAIL_SLACK);
                    end else if (slow_error > fast_error) begin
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
