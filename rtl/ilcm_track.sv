// ----------------------------------------------------------------------------
// ilcm_track.sv    bang-bang integral frequency tracking filter
// ----------------------------------------------------------------------------
// BBI is 1 when D16I was already high at the sampling edge, so the core runs
// fast. CODE counts towards a slower core, so a surplus of ones moves it up.

module ilcm_track #(
    parameter int LIMIT = 16                 // net votes a step
) (
    input  logic       clk,                  // CK4
    input  logic       rst_n,
    input  logic       hold,                 // load code_init, no tracking
    input  logic       bbi,
    input  logic [5:0] code_init,
    output logic [5:0] code
);

    // ------------------------------------------------------------------------
    // BBI synchroniser
    // ------------------------------------------------------------------------
    // BBI changes on the reference edge, asynchronous to CK4's own phase.
    logic bbi_meta, bbi_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            bbi_meta <= 1'b0;
            bbi_sync <= 1'b0;
        end else begin
            bbi_meta <= bbi;
            bbi_sync <= bbi_meta;
        end
    end

    // ------------------------------------------------------------------------
    // Vote accumulator
    // ------------------------------------------------------------------------
    // Each CK4 cycle adds one vote. The code steps when LIMIT more votes of
    // one sign than of the other have gathered since the last step, and the
    // count starts again from zero. After a step the phase takes about 30
    // reference cycles to reach its new rest at ss (the knob's 9 ns and a
    // correction near 0.12 a cycle), so LIMIT = 16 leaves 64 cycles between
    // steps and votes taken on the way delay the next step instead of
    // repeating it.
    localparam int COUNT_BITS = $clog2(LIMIT + 1) + 1;

    logic signed [COUNT_BITS-1:0] votes;
    logic signed [COUNT_BITS-1:0] votes_next;
    logic                         step_up;
    logic                         step_down;

    assign votes_next = votes + (bbi_sync ? COUNT_BITS'(1) : -COUNT_BITS'(1));
    assign step_up    = votes_next >= COUNT_BITS'(LIMIT);
    assign step_down  = votes_next <= -COUNT_BITS'(LIMIT);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            votes <= '0;
        else if (hold || step_up || step_down)
            votes <= '0;
        else
            votes <= votes_next;
    end

    // ------------------------------------------------------------------------
    // Code
    // ------------------------------------------------------------------------
    // Held at either rail.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            code <= 6'd32;
        else if (hold)
            code <= code_init;
        else if (step_up && code != 6'd63)
            code <= code + 1'b1;
        else if (step_down && code != 6'd0)
            code <= code - 1'b1;
    end

endmodule
