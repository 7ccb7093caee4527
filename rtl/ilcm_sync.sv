// ----------------------------------------------------------------------------
// ilcm_sync.sv    two-flop level synchroniser
// ----------------------------------------------------------------------------

module ilcm_sync #(
    parameter int W = 1
) (
    input  logic         clk,
    input  logic         rst_n,
    input  logic [W-1:0] d,
    output logic [W-1:0] q
);

    // Each bit is synchronised on its own. A bus that changes in several bits
    // at once can be sampled half old and half new for one cycle.
    logic [W-1:0] meta;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            meta <= '0;
            q    <= '0;
        end else begin
            meta <= d;
            q    <= meta;
        end
    end

endmodule
