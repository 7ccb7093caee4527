// ----------------------------------------------------------------------------
// ilcm_ctrl_reset_tb.sv    reset test of ilcm_ctrl with and without REF
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module ilcm_ctrl_reset_tb;

    // ------------------------------------------------------------------------
    // Cases and limits
    // ------------------------------------------------------------------------
    // One ilcm_ctrl a case, so that every case starts from flops at X
    localparam int CASES = 3;                // CK4 running, stuck low, stuck high

    localparam int SETTLE   = 32;            // PCLK cycles from release to the first check
    localparam int ROUNDS   = 28;            // rounds of six reads, 18 PCLK cycles each
    localparam int RELEASES = 2;             // power-on reset, then a reset while running

    localparam int OUT_BITS = 56;

    // ------------------------------------------------------------------------
    // Clocks and stimulus
    // ------------------------------------------------------------------------
    // Reset falls after time zero, because a reset low from the start gives
    // the flops no edge to act on in simulation.
    logic        rst_n   = 1'b1;
    logic        d64     = 1'b0;
    logic        pclk    = 1'b0;
    logic [CASES-1:0] ck4;

    logic        psel    = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite  = 1'b0;
    logic [7:0]  paddr   = '0;
    logic [31:0] pwdata  = '0;
    logic        bbi     = 1'b0;
    logic        bbq     = 1'b1;

    always #7.985 d64 = ~d64;                // 62.6 MHz, free of CK4
    always #10    pclk = ~pclk;              // 50 MHz

    initial ck4 = 3'b100;
    always #8 ck4[0] = ~ck4[0];              // REF present, 62.5 MHz

    // The samplers change just after each reference edge
    always @(posedge ck4[0]) begin
        #0.5;
        bbi = 1'($urandom);
        bbq = 1'($urandom);
    end

    // ------------------------------------------------------------------------
    // Devices under test
    // ------------------------------------------------------------------------
    logic [CASES*OUT_BITS-1:0] outputs;

    for (genvar c = 0; c < CASES; c++) begin : dut_case
        logic [31:0] prdata;
        logic        pready;
        logic        pslverr;
        logic [3:0]  band;
        logic [5:0]  code;
        logic [5:0]  trim;
        logic        injen;
        logic        pol;
        logic        slip;
        logic        byp;
        logic        lock;
        logic        lor;

        ilcm_ctrl dut (
            .ck4(ck4[c]), .d64, .pclk, .rst_n, .bbi, .bbq,
            .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
            .band, .code, .trim, .injen, .pol, .slip, .byp, .lock, .lor
        );

        assign outputs[c*OUT_BITS +: OUT_BITS] = {prdata, pready, pslverr, band, code, trim,
                                                  injen, pol, slip, byp, lock, lor};
    end

    // ------------------------------------------------------------------------
    // Output names
    // ------------------------------------------------------------------------
    function automatic string case_name(input int c);
        case (c)
            0:       return "CK4 running";
            1:       return "CK4 stuck low";
            default: return "CK4 stuck high";
        endcase
    endfunction

    function automatic string bit_name(input int i);
        if (i >= 24) return $sformatf("prdata[%0d]", i - 24);
        if (i == 23) return "pready";
        if (i == 22) return "pslverr";
        if (i >= 18) return $sformatf("band[%0d]", i - 18);
        if (i >= 12) return $sformatf("code[%0d]", i - 12);
        if (i >= 6)  return $sformatf("trim[%0d]", i - 6);
        case (i)
            5:       return "injen";
            4:       return "pol";
            3:       return "slip";
            2:       return "byp";
            1:       return "lock";
            default: return "lor";
        endcase
    endfunction

    // ------------------------------------------------------------------------
    // Unknown bits
    // ------------------------------------------------------------------------
    // A bit counts once however often it is seen unknown.
    logic [CASES*OUT_BITS-1:0] unknown  = '0;
    logic                      checking = 1'b0;

    task automatic sample();
        for (int b = 0; b < CASES * OUT_BITS; b++)
            if ($isunknown(outputs[b]) && !unknown[b]) begin
                unknown[b] = 1'b1;
                $display("unknown: %s, %s at %0t", case_name(b / OUT_BITS), bit_name(b % OUT_BITS), $time);
            end
    endtask

    always @(negedge pclk)   if (checking) sample();
    always @(negedge d64)    if (checking) sample();
    always @(negedge ck4[0]) if (checking) sample();

    // ------------------------------------------------------------------------
    // APB reads
    // ------------------------------------------------------------------------
    // Every register and one unmapped address, so that PRDATA and PSLVERR are
    // driven through the whole window.
    logic [7:0] addresses [6] = '{8'h00, 8'h04, 8'h08, 8'h0C, 8'h10, 8'h44};

    task automatic read(input logic [7:0] address);
        @(negedge pclk);
        psel    = 1'b1;
        paddr   = address;
        @(negedge pclk);
        penable = 1'b1;
        @(negedge pclk);
        psel    = 1'b0;
        penable = 1'b0;
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    int unknown_outputs;

    initial begin
        #5 rst_n = 1'b0;

        for (int release_index = 0; release_index < RELEASES; release_index++) begin
            repeat (10) @(posedge pclk);
            #3.3 rst_n = 1'b1;

            repeat (SETTLE) @(posedge pclk);
            checking = 1'b1;
            repeat (ROUNDS)
                foreach (addresses[a]) read(addresses[a]);
            checking = 1'b0;

            #4.1 rst_n = 1'b0;
        end

        unknown_outputs = $countones(unknown);
        $display("unknown_outputs = %0d", unknown_outputs);

        if (unknown_outputs > 0) $fatal(1, "ilcm_ctrl_reset_tb: %0d output bits unknown after reset", unknown_outputs);
        $display("PASS");
        $finish;
    end

endmodule
