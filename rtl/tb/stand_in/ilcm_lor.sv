// ----------------------------------------------------------------------------
// ilcm_lor.sv    stand-in loss-of-reference detector for core tests
// ----------------------------------------------------------------------------

module ilcm_lor (
    input  logic d64,
    input  logic ck4,
    input  logic rst_n,
    output logic lor
);

    // CK4 toggle, seen on D64
    logic       ck4_toggle;
    logic [2:0] seen;
    logic [4:0] count;

    always_ff @(posedge ck4 or negedge rst_n) begin
        if (!rst_n) ck4_toggle <= 1'b0;
        else        ck4_toggle <= ~ck4_toggle;
    end

    always_ff @(posedge d64 or negedge rst_n) begin
        if (!rst_n) seen <= '0;
        else        seen <= {seen[1:0], ck4_toggle};
    end

    // Loss after 8 quiet periods, return after 16 active ones
    always_ff @(posedge d64 or negedge rst_n) begin
        if (!rst_n) begin
            lor   <= 1'b0;
            count <= '0;
        end else if (seen[2] != seen[1]) begin
            if (lor && count == 5'd15) begin
                lor   <= 1'b0;
                count <= '0;
            end else if (lor) begin
                count <= count + 1'b1;
            end else begin
                count <= '0;
            end
        end else if (!lor) begin
            if (count == 5'd7) begin
                lor   <= 1'b1;
                count <= '0;
            end else begin
                count <= count + 1'b1;
            end
        end
    end

endmodule
