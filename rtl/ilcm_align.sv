// ----------------------------------------------------------------------------
// ilcm_align.sv    divider lock-state search through POL and SLIP
// ----------------------------------------------------------------------------
// Every POL change puts D16I half an output period later, so POL alone walks
// the 32 lock states in order. The scan runs with the trim at 0 (CKS 64 ps
// early) and stops at the first state where BBI has fallen with BBQ low,
// which is the rising D16I edge just after the early CKS and within the
// trim's reach of the nominal one.

module ilcm_align #(
    parameter int SETTLE = 6,                // CK4 cycles after a move
    parameter int READS  = 3,                // samples voted on per state
    parameter int STATES = 32
) (
    input  logic ck4,
    input  logic rst_n,
    input  logic run,
    input  logic neighbour,                  // move one state from the found one
    input  logic earlier,                    // direction of that move
    input  logic bbi,
    input  logic bbq,
    output logic pol,
    output logic slip,
    output logic found,
    output logic failed
);

    typedef enum logic [2:0] {IDLE, SETTLING, READING, JUDGE, SLIPPING, HOLD} step_t;

    localparam int SW = $clog2(STATES + 3);

    step_t         step;
    logic          run_last;
    logic [3:0]    timer;
    logic [1:0]    ones_i;
    logic [1:0]    ones_q;
    logic [1:0]    reads;
    logic          scanning;
    logic          have_last;
    logic          last_i;
    logic          last_q;
    logic [SW-1:0] moves;
    logic [3:0]    slips_left;

    // ------------------------------------------------------------------------
    // Majority of the reads
    // ------------------------------------------------------------------------
    logic vote_i;
    logic vote_q;

    assign vote_i = 32'(ones_i) * 2 > READS;
    assign vote_q = 32'(ones_q) * 2 > READS;

    // ------------------------------------------------------------------------
    // Scan
    // ------------------------------------------------------------------------
    always_ff @(posedge ck4 or negedge rst_n) begin
        if (!rst_n) begin
            step       <= IDLE;
            run_last   <= 1'b0;
            timer      <= '0;
            ones_i     <= '0;
            ones_q     <= '0;
            reads      <= '0;
            scanning   <= 1'b0;
            have_last  <= 1'b0;
            last_i     <= 1'b0;
            last_q     <= 1'b0;
            moves      <= '0;
            slips_left <= '0;
            pol        <= 1'b0;
            slip       <= 1'b0;
            found      <= 1'b0;
            failed     <= 1'b0;
        end else begin
            run_last <= run;
            found    <= 1'b0;
            failed   <= 1'b0;

            if (!run) begin
                step <= IDLE;
                slip <= 1'b0;
            end else case (step)
                IDLE: if (!run_last) begin
                    step      <= SETTLING;
                    timer     <= '0;
                    scanning  <= 1'b1;
                    have_last <= 1'b0;
                    moves     <= '0;
                end

                SETTLING: begin
                    if (timer == 4'(SETTLE - 1)) begin
                        if (scanning) step <= READING;
                        else          step <= HOLD;
                        timer  <= '0;
                        reads  <= '0;
                        ones_i <= '0;
                        ones_q <= '0;
                        if (!scanning) found <= 1'b1;
                    end else begin
                        timer <= timer + 1'b1;
                    end
                end

                READING: begin
                    ones_i <= ones_i + 2'(bbi);
                    ones_q <= ones_q + 2'(bbq);
                    if (reads == 2'(READS - 1)) step <= JUDGE;
                    else                        reads <= reads + 1'b1;
                end

                JUDGE: begin
                    have_last <= 1'b1;
                    last_i    <= vote_i;
                    last_q    <= vote_q;
                    if (have_last && last_i && !last_q && !vote_i && !vote_q) begin
                        step     <= HOLD;
                        scanning <= 1'b0;
                        found    <= 1'b1;
                    end else if (moves == SW'(STATES + 1)) begin
                        step     <= HOLD;
                        scanning <= 1'b0;
                        failed   <= 1'b1;
                    end else begin
                        step  <= SETTLING;
                        timer <= '0;
                        moves <= moves + 1'b1;
                        pol   <= ~pol;
                    end
                end

                // Half a period later by POL, or half a period earlier by POL
                // and 15 slips of a whole period
                HOLD: if (neighbour) begin
                    pol        <= ~pol;
                    timer      <= '0;
                    slips_left <= earlier ? 4'd15 : 4'd0;
                    if (earlier) step <= SLIPPING;
                    else         step <= SETTLING;
                end

                // SLIP high for two cycles and low for two, so each pulse
                // passes the divider's two synchronising stages
                SLIPPING: begin
                    timer <= timer + 1'b1;
                    slip  <= timer[1:0] < 2'd2;
                    if (timer[1:0] == 2'd3) begin
                        slips_left <= slips_left - 1'b1;
                        if (slips_left == 4'd1) begin
                            step  <= SETTLING;
                            timer <= '0;
                        end
                    end
                end

                default: step <= IDLE;
            endcase
        end
    end

endmodule
