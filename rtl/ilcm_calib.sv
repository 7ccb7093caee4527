// ----------------------------------------------------------------------------
// ilcm_calib.sv    gated detector calibration and locked trim loop
// ----------------------------------------------------------------------------
// A gate holds injection off from one CK4 edge to the next (X1) or the one
// after (X2). The pulse on the opening edge still fires, so the decision is
// the sample on the last reference edge inside the gate, after 3 or 7 free
// periods. It reaches this block through the two-flop synchroniser in the
// cycle W + 1 after the gate opened, and the next gate's trim is set from the
// updated registers on the same edge.

module ilcm_calib #(
    parameter int GATE_PERIOD    = 4,        // CK4 cycles from gate to gate
    parameter int FEED_ONE       = 5,        // (1/beta + 3) codes of drift, trim steps
    parameter int FEED_TWO       = 8,        // (1/beta + 7) codes of drift, trim steps
    parameter int ONE_FREE       = 3,        // free periods before an X1 decision
    parameter int STEP_LIMIT     = 2,        // |X2 - X1| that moves the code
    parameter int LOCK_DECISIONS = 2,        // code decisions without a step
    parameter int MAX_GATES      = 192,      // gates allowed before both turn
    parameter int DEAD_ZONE      = 3,        // delta/beta, trim steps
    parameter int SLOW_VOTES     = 16,       // net votes a locked trim step
    parameter int LOST_COUNT     = 16        // decisions out of the quadrant
) (
    input  logic       ck4,
    input  logic       rst_n,
    input  logic       run,
    input  logic       freeze,
    input  logic       bbi,
    input  logic       bbq,
    output logic       gate,
    output logic [5:0] trim,
    output logic       code_up,
    output logic       code_down,
    output logic       lock,
    output logic       fail,
    output logic       fail_high,
    output logic       lost
);

    typedef enum logic [1:0] {IDLE, CALIBRATE, LOCKED, STOPPED} mode_t;

    localparam int PW = $clog2(GATE_PERIOD);
    localparam int GW = $clog2(MAX_GATES + 1);
    localparam int VW = $clog2(SLOW_VOTES + 1) + 1;
    localparam int LW = $clog2(LOST_COUNT + 1);

    // ------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------
    // Each trim register holds its value, the binary-search gates it has
    // left, the direction of its last step and whether it has turned since
    // the last code decision.
    mode_t                mode,        mode_n;
    logic                 run_last;
    logic [PW-1:0]        phase,       phase_n;
    logic                 two,         two_n;        // the open gate is an X2 gate
    logic                 alternate,   alternate_n;
    logic                 one_ready,   one_ready_n;  // X1 turned since the last code step
    logic [5:0]           x1,          x1_n;
    logic [2:0]           x1_search,   x1_search_n;
    logic                 x1_known,    x1_known_n;
    logic                 x1_up,       x1_up_n;
    logic                 x1_turned,   x1_turned_n;
    logic [5:0]           x2,          x2_n;
    logic [2:0]           x2_search,   x2_search_n;
    logic                 x2_known,    x2_known_n;
    logic                 x2_up,       x2_up_n;
    logic                 x2_turned,   x2_turned_n;
    logic [1:0]           settled,     settled_n;
    logic [GW-1:0]        gates,       gates_n;
    logic                 proven,      proven_n;
    logic [5:0]           rest,        rest_n;
    logic [5:0]           rest_lock,   rest_lock_n;
    logic signed [VW-1:0] votes,       votes_n;
    logic [LW-1:0]        outside,     outside_n;
    logic                 gate_n;
    logic [5:0]           trim_n;
    logic                 up_n;
    logic                 down_n;
    logic                 fail_n;
    logic                 fail_high_n;
    logic                 lost_n;

    // ------------------------------------------------------------------------
    // Register helpers
    // ------------------------------------------------------------------------
    function automatic logic [5:0] trial(input logic [5:0] value, input logic [2:0] search);
        return search == 3'd0 ? value : value | (6'd1 << (search - 3'd1));
    endfunction

    // A decision for a later threshold keeps the bit under trial, or steps
    // up by one once the search is over.
    function automatic logic [5:0] stepped(input logic [5:0] value, input logic [2:0] search,
                                           input logic up);
        if (search != 3'd0)    return up ? trial(value, search) : value;
        else if (up)           return value == 6'd63 ? value : value + 6'd1;
        else                   return value == 6'd0 ? value : value - 6'd1;
    endfunction

    function automatic logic at_rail(input logic [5:0] value, input logic [2:0] search,
                                     input logic up);
        return search == 3'd0 && ((up && value == 6'd63) || (!up && value == 6'd0));
    endfunction

    function automatic logic signed [7:0] widen(input logic [5:0] value);
        return 8'(signed'({2'b00, value}));
    endfunction

    function automatic logic [5:0] clamp(input logic signed [7:0] value);
        if (value > 8'sd63)     return 6'd63;
        else if (value < 8'sd0) return 6'd0;
        else                    return 6'(value);
    endfunction

    // ------------------------------------------------------------------------
    // Next state
    // ------------------------------------------------------------------------
    logic              up;                   // BBI low: the threshold moves later
    logic              railed;
    logic              railed_high;
    logic signed [7:0] difference;
    logic signed [7:0] moved_one;
    logic signed [7:0] moved_two;
    logic signed [9:0] rest_scaled;
    logic signed [7:0] drift;

    assign up = !bbi;

    always_comb begin
        mode_n      = mode;
        phase_n     = phase;
        two_n       = two;
        alternate_n = alternate;
        one_ready_n = one_ready;
        x1_n        = x1;
        x1_search_n = x1_search;
        x1_known_n  = x1_known;
        x1_up_n     = x1_up;
        x1_turned_n = x1_turned;
        x2_n        = x2;
        x2_search_n = x2_search;
        x2_known_n  = x2_known;
        x2_up_n     = x2_up;
        x2_turned_n = x2_turned;
        settled_n   = settled;
        gates_n     = gates;
        proven_n    = proven;
        rest_n      = rest;
        rest_lock_n = rest_lock;
        votes_n     = votes;
        outside_n   = outside;
        gate_n      = gate;
        trim_n      = trim;
        up_n        = 1'b0;
        down_n      = 1'b0;
        fail_n      = 1'b0;
        fail_high_n = 1'b0;
        lost_n      = 1'b0;

        railed      = 1'b0;
        railed_high = 1'b0;
        difference  = '0;
        moved_one   = '0;
        moved_two   = '0;
        rest_scaled = '0;
        drift       = '0;

        if (!run) begin
            mode_n = IDLE;
            gate_n = 1'b0;
            trim_n = 6'd0;
        end else if (freeze) begin
            gate_n = 1'b0;
        end else case (mode)

            // First gate on the next edge
            IDLE: if (!run_last) begin
                mode_n      = CALIBRATE;
                phase_n     = '0;
                two_n       = 1'b0;
                alternate_n = 1'b0;
                one_ready_n = 1'b0;
                x1_n        = 6'd0;
                x1_search_n = 3'd6;
                x1_known_n  = 1'b0;
                x1_turned_n = 1'b0;
                x2_n        = 6'd0;
                x2_search_n = 3'd6;
                x2_known_n  = 1'b0;
                x2_turned_n = 1'b0;
                settled_n   = '0;
                gates_n     = '0;
                proven_n    = 1'b0;
                outside_n   = '0;
                gate_n      = 1'b1;
                trim_n      = trial(6'd0, 3'd6);
            end

            CALIBRATE: begin
                phase_n = phase == PW'(GATE_PERIOD - 1) ? '0 : phase + 1'b1;

                // gate decision, W + 1 cycles after the gate opened
                if (phase == (two ? PW'(3) : PW'(2))) begin
                    if (gates != '1) gates_n = gates + 1'b1;
                    if (two) begin
                        railed      = at_rail(x2, x2_search, up);
                        x2_n        = stepped(x2, x2_search, up);
                        x2_search_n = x2_search == 3'd0 ? 3'd0 : x2_search - 3'd1;
                        if (x2_search == 3'd0 && !railed) begin
                            x2_known_n  = 1'b1;
                            x2_up_n     = up;
                            x2_turned_n = x2_turned || (x2_known && x2_up != up);
                        end
                    end else begin
                        railed      = at_rail(x1, x1_search, up);
                        x1_n        = stepped(x1, x1_search, up);
                        x1_search_n = x1_search == 3'd0 ? 3'd0 : x1_search - 3'd1;
                        if (x1_search == 3'd0 && !railed) begin
                            x1_known_n  = 1'b1;
                            x1_up_n     = up;
                            x1_turned_n = x1_turned || (x1_known && x1_up != up);
                            one_ready_n = one_ready || (x1_known && x1_up != up);
                        end
                    end
                    railed_high = up;
                end

                // code decision once both registers have turned
                if (!railed && x1_turned_n && x2_turned_n) begin
                    proven_n    = 1'b1;
                    x1_turned_n = 1'b0;
                    x2_turned_n = 1'b0;
                    difference  = widen(x2_n) - widen(x1_n);

                    // X2 above X1 is a slow core, and a lower code is a
                    // faster one, so the code steps down
                    if (difference >= 8'(STEP_LIMIT) || difference <= -8'(STEP_LIMIT)) begin
                        down_n      = difference > 0;
                        up_n        = difference < 0;
                        one_ready_n = 1'b0;
                        settled_n   = '0;
                        x1_known_n  = 1'b0;
                        x2_known_n  = 1'b0;
                        moved_one   = widen(x1_n) + (down_n ? -8'(FEED_ONE) : 8'(FEED_ONE));
                        moved_two   = widen(x2_n) + (down_n ? -8'(FEED_TWO) : 8'(FEED_TWO));
                        x1_n        = clamp(moved_one);
                        x2_n        = clamp(moved_two);
                        railed      = moved_one != widen(x1_n) || moved_two != widen(x2_n);
                        railed_high = !down_n;
                    end else begin
                        settled_n = settled + 1'b1;
                    end
                end

                // lock, with the rest threshold ONE_FREE/4 of X2 - X1 below X1
                if (railed) begin
                    mode_n      = STOPPED;
                    gate_n      = 1'b0;
                    fail_n      = 1'b1;
                    fail_high_n = railed_high;
                end else if (32'(settled_n) == LOCK_DECISIONS) begin
                    rest_scaled = 10'(widen(x1_n)) * 10'sd4 - 10'(difference) * 10'(ONE_FREE) + 10'sd2;
                    rest_n      = clamp(8'(rest_scaled >>> 2));
                    rest_lock_n = rest_n;
                    votes_n     = '0;
                    outside_n   = '0;
                    mode_n      = LOCKED;
                    gate_n      = 1'b0;
                    trim_n      = rest_n;
                end else if (!proven_n && gates_n == GW'(MAX_GATES)) begin
                    mode_n      = STOPPED;
                    gate_n      = 1'b0;
                    fail_n      = 1'b1;
                    fail_high_n = x1_n >= 6'd32;
                end else if (phase_n == '0) begin
                    two_n       = one_ready_n && alternate;
                    alternate_n = one_ready_n && !alternate;
                    gate_n      = 1'b1;
                    trim_n      = one_ready_n && alternate ? trial(x2_n, x2_search_n)
                                                           : trial(x1_n, x1_search_n);
                end else if (phase_n == (two ? PW'(2) : PW'(1))) begin
                    gate_n = 1'b0;
                end

                // a slip shows as BBQ high
                outside_n = bbq ? (outside == '1 ? outside : outside + 1'b1) : '0;
                if (mode_n == CALIBRATE && 32'(outside_n) >= LOST_COUNT) begin
                    mode_n = STOPPED;
                    gate_n = 1'b0;
                    lost_n = 1'b1;
                end
            end

            // Slow trim loop, and the code only out of the dead zone
            LOCKED: begin
                votes_n = bbi ? votes - 1'b1 : votes + 1'b1;
                if (32'(votes_n) >= SLOW_VOTES || -32'(votes_n) >= SLOW_VOTES) begin
                    votes_n = '0;
                    if ((votes > 0 && rest == 6'd63) || (votes < 0 && rest == 6'd0)) begin
                        mode_n = STOPPED;
                        lost_n = 1'b1;
                    end else begin
                        rest_n = votes > 0 ? rest + 1'b1 : rest - 1'b1;
                    end
                end

                // A trim above its value at lock is a slower core, so the
                // code steps down to a faster one
                drift = widen(rest_n) - widen(rest_lock);
                if (drift > 8'(DEAD_ZONE)) begin
                    down_n = 1'b1;
                    rest_n = rest_n - 6'(DEAD_ZONE);
                end else if (drift < -8'(DEAD_ZONE)) begin
                    up_n   = 1'b1;
                    rest_n = rest_n + 6'(DEAD_ZONE);
                end
                trim_n = rest_n;

                outside_n = bbq ? (outside == '1 ? outside : outside + 1'b1) : '0;
                if (32'(outside_n) >= LOST_COUNT) begin
                    mode_n = STOPPED;
                    lost_n = 1'b1;
                end
                if (lost_n) begin
                    up_n   = 1'b0;
                    down_n = 1'b0;
                end
            end

            STOPPED: gate_n = 1'b0;

            default: mode_n = IDLE;
        endcase
    end

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------
    always_ff @(posedge ck4 or negedge rst_n) begin
        if (!rst_n) begin
            mode      <= IDLE;
            run_last  <= 1'b0;
            phase     <= '0;
            two       <= 1'b0;
            alternate <= 1'b0;
            one_ready <= 1'b0;
            x1        <= '0;
            x1_search <= '0;
            x1_known  <= 1'b0;
            x1_up     <= 1'b0;
            x1_turned <= 1'b0;
            x2        <= '0;
            x2_search <= '0;
            x2_known  <= 1'b0;
            x2_up     <= 1'b0;
            x2_turned <= 1'b0;
            settled   <= '0;
            gates     <= '0;
            proven    <= 1'b0;
            rest      <= '0;
            rest_lock <= '0;
            votes     <= '0;
            outside   <= '0;
            gate      <= 1'b0;
            trim      <= '0;
            code_up   <= 1'b0;
            code_down <= 1'b0;
            fail      <= 1'b0;
            fail_high <= 1'b0;
            lost      <= 1'b0;
        end else begin
            mode      <= mode_n;
            run_last  <= run;
            phase     <= phase_n;
            two       <= two_n;
            alternate <= alternate_n;
            one_ready <= one_ready_n;
            x1        <= x1_n;
            x1_search <= x1_search_n;
            x1_known  <= x1_known_n;
            x1_up     <= x1_up_n;
            x1_turned <= x1_turned_n;
            x2        <= x2_n;
            x2_search <= x2_search_n;
            x2_known  <= x2_known_n;
            x2_up     <= x2_up_n;
            x2_turned <= x2_turned_n;
            settled   <= settled_n;
            gates     <= gates_n;
            proven    <= proven_n;
            rest      <= rest_n;
            rest_lock <= rest_lock_n;
            votes     <= votes_n;
            outside   <= outside_n;
            gate      <= gate_n;
            trim      <= trim_n;
            code_up   <= up_n;
            code_down <= down_n;
            fail      <= fail_n;
            fail_high <= fail_high_n;
            lost      <= lost_n;
        end
    end

    assign lock = mode == LOCKED;

endmodule
