// ----------------------------------------------------------------------------
// ilcm_lor.sv    loss-of-reference detector on D64
// ----------------------------------------------------------------------------

module ilcm_lor #(
    parameter int LOST  = 8,                 // quiet D64 periods that raise LOR
    parameter int FOUND = 16,                // running D64 periods that clear it
    parameter int GAP   = 4                  // quiet periods still counted as running
) (
    input  logic d64,
    input  logic ck4,
    input  logic rst_n,
    output logic lor
);

    localparam int QUIET_BITS   = $clog2(LOST + 1);
    localparam int RUNNING_BITS = $clog2(FOUND + 1);

    // ------------------------------------------------------------------------
    // Resets
    // ------------------------------------------------------------------------
    // The CK4 side stays in reset while CK4 is stopped, which the D64 side
    // reads as a missing reference.
    logic ck4_rst_n;
    logic d64_rst_n;

    ilcm_reset_sync ck4_reset (.clk(ck4), .rst_n(rst_n), .rst_n_sync(ck4_rst_n));
    ilcm_reset_sync d64_reset (.clk(d64), .rst_n(rst_n), .rst_n_sync(d64_rst_n));

    // ------------------------------------------------------------------------
    // CK4 toggle
    // ------------------------------------------------------------------------
    // CK4 and D64 run at nearly the same rate, so CK4 itself cannot be
    // sampled on D64. The toggle changes on every CK4 edge, and over the whole
    // tuning range its synchronised copy changes at least every second D64
    // period.
    logic toggle;

    always_ff @(posedge ck4 or negedge ck4_rst_n) begin
        if (!ck4_rst_n) toggle <= 1'b0;
        else            toggle <= ~toggle;
    end

    // ------------------------------------------------------------------------
    // Edge seen on D64
    // ------------------------------------------------------------------------
    logic toggle_sync;
    logic toggle_last;
    logic seen;

    ilcm_sync #(.W(1)) toggle_sync_stage (
        .clk(d64), .rst_n(d64_rst_n), .d(toggle), .q(toggle_sync)
    );

    always_ff @(posedge d64 or negedge d64_rst_n) begin
        if (!d64_rst_n) toggle_last <= 1'b0;
        else            toggle_last <= toggle_sync;
    end

    assign seen = toggle_sync ^ toggle_last;

    // ------------------------------------------------------------------------
    // Quiet and running counters
    // ------------------------------------------------------------------------
    logic [QUIET_BITS-1:0]   quiet;
    logic [QUIET_BITS-1:0]   quiet_next;
    logic [RUNNING_BITS-1:0] running;
    logic                    ck4_running;

    always_comb begin
        if (seen)                             quiet_next = '0;
        else if (quiet == QUIET_BITS'(LOST))  quiet_next = quiet;
        else                                  quiet_next = quiet + 1'b1;
    end

    assign ck4_running = quiet_next < QUIET_BITS'(GAP);

    always_ff @(posedge d64 or negedge d64_rst_n) begin
        if (!d64_rst_n) begin
            quiet   <= '0;
            running <= '0;
            lor     <= 1'b0;
        end else begin
            quiet <= quiet_next;

            if (!lor) begin
                running <= '0;
                if (quiet_next == QUIET_BITS'(LOST)) lor <= 1'b1;
            end else if (!ck4_running) begin
                running <= '0;
            end else if (running == RUNNING_BITS'(FOUND - 1)) begin
                running <= '0;
                lor     <= 1'b0;
            end else begin
                running <= running + 1'b1;
            end
        end
    end

endmodule
