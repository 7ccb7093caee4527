// ----------------------------------------------------------------------------
// ilcm_track.sv    bang-bang integral frequency tracking filter
// ----------------------------------------------------------------------------
// BBI is 1 when D16I was already high at the sampling edge, so the core runs
// fast. CODE counts towards a slower core, so a majority of ones moves it up.

module ilcm_track #(
    parameter int FRAME = 4                  // CK4 cycles a decision frame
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
    // Decision frame
    // ------------------------------------------------------------------------
    localparam int COUNT_BITS = $clog2(FRAME + 1) + 1;

    logic [$clog2(FRAME)-1:0]       phase;
    logic signed [COUNT_BITS-1:0]   votes;
    logic signed [COUNT_BITS-1:0]   votes_next;
    logic                           frame_end;

    assign votes_next = votes + (bbi_sync ? COUNT_BITS'(1) : -COUNT_BITS'(1));
    assign frame_end  = (phase == ($clog2(FRAME))'(FRAME - 1));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= '0;
            votes <= '0;
        end else if (hold) begin
            phase <= '0;
            votes <= '0;
        end else if (frame_end) begin
            phase <= '0;
            votes <= '0;
        end else begin
            phase <= phase + 1'b1;
            votes <= votes_next;
        end
    end

    // ------------------------------------------------------------------------
    // Code accumulator
    // ------------------------------------------------------------------------
    // One step at most a frame, held at either rail.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code <= 6'd32;
        end else if (hold) begin
            code <= code_init;
        end else if (frame_end) begin
            if (votes_next > 0 && code != 6'd63)
                code <= code + 1'b1;
            else if (votes_next < 0 && code != 6'd0)
                code <= code - 1'b1;
        end
    end

endmodule
