// ----------------------------------------------------------------------------
// ilcm_regs.sv    stand-in APB register block for core tests
// ----------------------------------------------------------------------------

/* verilator lint_off UNUSEDSIGNAL */
module ilcm_regs (
    input  logic        pclk,
    input  logic        rst_n,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,
    input  logic [3:0]  band,
    input  logic [5:0]  code,
    input  logic [5:0]  trim,
    input  logic        lock,
    input  logic        lor,
    input  logic        calerr,
    input  logic [3:0]  state,
    output logic [1:0]  mode,
    output logic [3:0]  fr_band,
    output logic [5:0]  fr_code,
    output logic        byp,
    output logic        inj_allow
);

    // ------------------------------------------------------------------------
    // Status synchronisers
    // ------------------------------------------------------------------------
    // The core holds each status field for many PCLK cycles, so a two-flop
    // copy is enough for the tests.
    logic [31:0] status_meta;
    logic [31:0] codes_meta;
    logic [31:0] status;
    logic [31:0] codes;

    always_ff @(posedge pclk or negedge rst_n) begin
        if (!rst_n) begin
            status_meta <= '0;
            codes_meta  <= '0;
            status      <= '0;
            codes       <= '0;
        end else begin
            status_meta <= {24'd0, state, 1'b0, calerr, lor, lock};
            codes_meta  <= {16'd0, trim, code, band};
            status      <= status_meta;
            codes       <= codes_meta;
        end
    end

    // ------------------------------------------------------------------------
    // Writes
    // ------------------------------------------------------------------------
    always_ff @(posedge pclk or negedge rst_n) begin
        if (!rst_n) begin
            mode    <= 2'd0;
            fr_band <= 4'd8;
            fr_code <= 6'd32;
        end else if (psel && penable && pwrite) begin
            case (paddr)
                8'h00:   mode <= pwdata[1:0];
                8'h0C:   {fr_code, fr_band} <= pwdata[9:0];
                default: ;
            endcase
        end
    end

    // ------------------------------------------------------------------------
    // Reads
    // ------------------------------------------------------------------------
    always_comb begin
        case (paddr)
            8'h00:   prdata = {30'd0, mode};
            8'h04:   prdata = status;
            8'h08:   prdata = codes;
            8'h0C:   prdata = {22'd0, fr_code, fr_band};
            default: prdata = 32'd0;
        endcase
    end

    assign pready    = 1'b1;
    assign pslverr   = 1'b0;
    assign byp       = mode == 2'd2;
    assign inj_allow = mode == 2'd0 || mode == 2'd3;

endmodule
/* verilator lint_on UNUSEDSIGNAL */
