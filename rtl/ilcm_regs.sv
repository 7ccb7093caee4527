// ----------------------------------------------------------------------------
// ilcm_regs.sv    APB register block on PCLK
// ----------------------------------------------------------------------------

module ilcm_regs (
    input  logic        pclk,
    input  logic        rst_n,

    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [31:0] pwdata,
    /* verilator lint_on UNUSEDSIGNAL */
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
    output logic        inj_allow,
    output logic        restart_toggle
);

    // ------------------------------------------------------------------------
    // Addresses and reset values
    // ------------------------------------------------------------------------
    localparam logic [7:0] ADDR_CTRL    = 8'h00;
    localparam logic [7:0] ADDR_STATUS  = 8'h04;
    localparam logic [7:0] ADDR_CODES   = 8'h08;
    localparam logic [7:0] ADDR_FREERUN = 8'h0C;
    localparam logic [7:0] ADDR_FLAGS   = 8'h10;

    localparam logic [1:0] MODE_NORMAL  = 2'd0;
    localparam logic [1:0] MODE_FREERUN = 2'd1;
    localparam logic [1:0] MODE_BYPASS  = 2'd2;

    localparam logic [3:0] FR_BAND_RESET = 4'd7;
    localparam logic [5:0] FR_CODE_RESET = 6'd32;

    // ------------------------------------------------------------------------
    // Reset
    // ------------------------------------------------------------------------
    logic prst_n;

    ilcm_reset_sync pclk_reset (.clk(pclk), .rst_n(rst_n), .rst_n_sync(prst_n));

    // ------------------------------------------------------------------------
    // Status from the core
    // ------------------------------------------------------------------------
    logic lock_sync;
    logic lor_sync;
    logic calerr_sync;

    ilcm_sync #(.W(3)) flag_sync (
        .clk(pclk), .rst_n(prst_n),
        .d({lock, lor, calerr}),
        .q({lock_sync, lor_sync, calerr_sync})
    );

    // The buses are taken only after two equal samples, so that a read never
    // shows a code whose bits were caught on both sides of a change.
    localparam int BUS_BITS = 20;

    logic [BUS_BITS-1:0] bus_sync;
    logic [BUS_BITS-1:0] bus_last;
    logic [BUS_BITS-1:0] bus_held;
    logic [3:0]          state_held;
    logic [15:0]         codes_held;

    ilcm_sync #(.W(BUS_BITS)) bus_sync_stage (
        .clk(pclk), .rst_n(prst_n),
        .d({state, trim, code, band}),
        .q(bus_sync)
    );

    always_ff @(posedge pclk or negedge prst_n) begin
        if (!prst_n) begin
            bus_last <= '0;
            bus_held <= '0;
        end else begin
            bus_last <= bus_sync;
            if (bus_sync == bus_last) bus_held <= bus_sync;
        end
    end

    assign {state_held, codes_held} = bus_held;

    // ------------------------------------------------------------------------
    // APB decode
    // ------------------------------------------------------------------------
    logic mapped;
    logic access;
    logic write_ctrl;
    logic write_freerun;
    logic write_flags;

    always_comb begin
        case (paddr)
            ADDR_CTRL, ADDR_STATUS, ADDR_CODES,
            ADDR_FREERUN, ADDR_FLAGS: mapped = 1'b1;
            default:                  mapped = 1'b0;
        endcase
    end

    assign access        = psel && penable;
    assign write_ctrl    = access && pwrite && paddr == ADDR_CTRL;
    assign write_freerun = access && pwrite && paddr == ADDR_FREERUN;
    assign write_flags   = access && pwrite && paddr == ADDR_FLAGS;

    assign pready  = 1'b1;
    assign pslverr = access && !mapped;

    // ------------------------------------------------------------------------
    // CTRL
    // ------------------------------------------------------------------------
    // BYP and the injection permission are decoded when MODE is written, so
    // they leave flops and never glitch while both MODE bits change.
    always_ff @(posedge pclk or negedge prst_n) begin
        if (!prst_n) begin
            mode           <= MODE_NORMAL;
            byp            <= 1'b0;
            inj_allow      <= 1'b1;
            restart_toggle <= 1'b0;
        end else if (write_ctrl) begin
            mode      <= pwdata[1:0];
            byp       <= pwdata[1:0] == MODE_BYPASS;
            inj_allow <= pwdata[1:0] != MODE_FREERUN && pwdata[1:0] != MODE_BYPASS;
            if (pwdata[4]) restart_toggle <= ~restart_toggle;
        end
    end

    // ------------------------------------------------------------------------
    // FREERUN
    // ------------------------------------------------------------------------
    always_ff @(posedge pclk or negedge prst_n) begin
        if (!prst_n) begin
            fr_band <= FR_BAND_RESET;
            fr_code <= FR_CODE_RESET;
        end else if (write_freerun) begin
            fr_band <= pwdata[3:0];
            fr_code <= pwdata[9:4];
        end
    end

    // ------------------------------------------------------------------------
    // FLAGS
    // ------------------------------------------------------------------------
    // A flag whose condition holds in the cycle of its clearing write stays
    // set, so no event is lost.
    logic       lock_last;
    logic [2:0] flags;
    logic [2:0] flags_set;

    assign flags_set = {calerr_sync, lor_sync, lock_last && !lock_sync};

    always_ff @(posedge pclk or negedge prst_n) begin
        if (!prst_n) begin
            lock_last <= 1'b0;
            flags     <= '0;
        end else begin
            lock_last <= lock_sync;
            flags     <= (flags & ~(write_flags ? pwdata[2:0] : 3'b000)) | flags_set;
        end
    end

    // ------------------------------------------------------------------------
    // Read data
    // ------------------------------------------------------------------------
    always_comb begin
        prdata = '0;
        if (psel && !pwrite) begin
            case (paddr)
                ADDR_CTRL:    prdata[1:0]   = mode;
                ADDR_STATUS:  prdata[7:0]   = {state_held, 1'b0, calerr_sync, lor_sync, lock_sync};
                ADDR_CODES:   prdata[15:0]  = codes_held;
                ADDR_FREERUN: prdata[9:0]   = {fr_code, fr_band};
                ADDR_FLAGS:   prdata[2:0]   = flags;
                default:      prdata        = '0;
            endcase
        end
    end

endmodule
