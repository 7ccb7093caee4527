// ----------------------------------------------------------------------------
// ilcm_regs_tb.sv    self-checking testbench of the APB register block
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module ilcm_regs_tb;

    // ------------------------------------------------------------------------
    // Register map
    // ------------------------------------------------------------------------
    localparam logic [7:0]  CTRL    = 8'h00;
    localparam logic [7:0]  STATUS  = 8'h04;
    localparam logic [7:0]  CODES   = 8'h08;
    localparam logic [7:0]  FREERUN = 8'h0C;
    localparam logic [7:0]  FLAGS   = 8'h10;

    localparam logic [31:0] CTRL_RESET    = 32'h0000_0000;
    localparam logic [31:0] FREERUN_RESET = 32'h0000_0207;  // BAND 7, CODE 32

    // An access waits this many PCLK cycles for PREADY before it fails
    localparam int WAIT_LIMIT = 16;

    // ------------------------------------------------------------------------
    // Device under test
    // ------------------------------------------------------------------------
    logic        pclk    = 1'b0;
    logic        rst_n   = 1'b1;
    logic        psel    = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite  = 1'b0;
    logic [7:0]  paddr   = '0;
    logic [31:0] pwdata  = '0;
    logic [31:0] prdata;
    logic        pready;
    logic        pslverr;

    logic [3:0]  band   = '0;
    logic [5:0]  code   = '0;
    logic [5:0]  trim   = '0;
    logic        lock   = 1'b0;
    logic        lor    = 1'b0;
    logic        calerr = 1'b0;
    logic [3:0]  state  = '0;

    logic [1:0]  mode;
    logic [3:0]  fr_band;
    logic [5:0]  fr_code;
    logic        byp;
    logic        inj_allow;
    logic        restart_toggle;

    int failed = 0;

    ilcm_regs dut (.*);

    always #10 pclk = ~pclk;                 // 50 MHz

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------
    task automatic check(input string name, input logic [31:0] actual, input logic [31:0] expected);
        if (actual !== expected) begin
            failed++;
            $display("FAIL %s: 0x%h, expected 0x%h (at %0t)", name, actual, expected, $time);
        end
    endtask

    task automatic check_outputs(input string name, input logic [1:0] exp_mode,
                                 input logic [3:0] exp_band, input logic [5:0] exp_code);
        check({name, ", mode"},      32'(mode),      32'(exp_mode));
        check({name, ", byp"},       32'(byp),       32'(exp_mode == 2'd2));
        check({name, ", inj_allow"}, 32'(inj_allow), 32'(exp_mode == 2'd0 || exp_mode == 2'd3));
        check({name, ", fr_band"},   32'(fr_band),   32'(exp_band));
        check({name, ", fr_code"},   32'(fr_code),   32'(exp_code));
    endtask

    task automatic cycles(input int count);
        repeat (count) @(posedge pclk);
        #1;
    endtask

    // ------------------------------------------------------------------------
    // APB master
    // ------------------------------------------------------------------------
    // Setup phase, then access phases until PREADY. PSLVERR is checked in the
    // setup phase (must be low) and in the completing access phase.
    task automatic access(input logic write, input logic [7:0] address, input logic [31:0] data,
                          input logic expect_error, output logic [31:0] read_data);
        int waits = 0;

        @(negedge pclk);
        psel    = 1'b1;
        penable = 1'b0;
        pwrite  = write;
        paddr   = address;
        pwdata  = data;
        #1 if (pslverr !== 1'b0) begin
            failed++;
            $display("FAIL PSLVERR high in the setup phase at 0x%h", address);
        end

        @(negedge pclk);
        penable = 1'b1;
        forever begin
            @(posedge pclk);
            if (pready === 1'b1) break;
            if (pready !== 1'b0 || ++waits == WAIT_LIMIT) begin
                failed++;
                $display("FAIL PREADY %b after %0d waits at 0x%h", pready, waits, address);
                break;
            end
        end
        read_data = prdata;
        if (pslverr !== expect_error) begin
            failed++;
            $display("FAIL PSLVERR %b, expected %b at 0x%h (%s)", pslverr, expect_error, address,
                     write ? "write" : "read");
        end
        if (waits != 0) begin
            failed++;
            $display("FAIL %0d wait states at 0x%h, expected none", waits, address);
        end

        #1;
        psel    = 1'b0;
        penable = 1'b0;
        pwrite  = 1'b0;
        pwdata  = '0;
    endtask

    task automatic write(input logic [7:0] address, input logic [31:0] data, input logic expect_error = 1'b0);
        logic [31:0] unused;
        access(1'b1, address, data, expect_error, unused);
    endtask

    task automatic read_check(input string name, input logic [7:0] address, input logic [31:0] expected,
                              input logic expect_error = 1'b0);
        logic [31:0] data;
        access(1'b0, address, '0, expect_error, data);
        check(name, data, expected);
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    logic [31:0] status_expected;
    logic [9:0]  value;
    logic        toggle_before;

    initial begin
        // ------------------------------------------------------------------
        // Reset values
        // ------------------------------------------------------------------
        // Reset falls before the first clock edge
        #1 rst_n = 1'b0;
        #1 check_outputs("in reset", 2'd0, 4'd7, 6'd32);
        check("in reset, restart_toggle", 32'(restart_toggle), 0);
        check("in reset, pready", 32'(pready), 1);
        check("in reset, pslverr", 32'(pslverr), 0);
        cycles(3);
        rst_n = 1'b1;
        cycles(3);

        read_check("CTRL reset",    CTRL,    CTRL_RESET);
        read_check("STATUS reset",  STATUS,  0);
        read_check("CODES reset",   CODES,   0);
        read_check("FREERUN reset", FREERUN, FREERUN_RESET);
        read_check("FLAGS reset",   FLAGS,   0);
        check_outputs("after reset", 2'd0, 4'd7, 6'd32);

        // ------------------------------------------------------------------
        // CTRL
        // ------------------------------------------------------------------
        // Every mode, with the reserved bits and RESTART written as 1 on the
        // last one
        for (int m = 0; m < 4; m++) begin
            write(CTRL, 32'(m));
            check_outputs($sformatf("mode %0d", m), 2'(m), 4'd7, 6'd32);
            read_check($sformatf("CTRL mode %0d", m), CTRL, 32'(m));
        end
        toggle_before = restart_toggle;
        write(CTRL, 32'hFFFF_FFFE);
        read_check("CTRL with reserved bits written", CTRL, 32'h2);
        check_outputs("mode 2 from a full write", 2'd2, 4'd7, 6'd32);
        check("RESTART toggles", 32'(restart_toggle), 32'(!toggle_before));

        // RESTART toggles once a write of 1 and holds on a write of 0
        toggle_before = restart_toggle;
        write(CTRL, 32'h0000_0010);
        check("RESTART, second write", 32'(restart_toggle), 32'(!toggle_before));
        write(CTRL, 32'h0000_0010);
        check("RESTART, third write", 32'(restart_toggle), 32'(toggle_before));
        write(CTRL, 32'h0000_0000);
        check("RESTART holds on a write of 0", 32'(restart_toggle), 32'(toggle_before));
        read_check("RESTART reads 0", CTRL, 0);
        check_outputs("mode 0 again", 2'd0, 4'd7, 6'd32);

        // ------------------------------------------------------------------
        // FREERUN
        // ------------------------------------------------------------------
        write(FREERUN, 32'hFFFF_FFFF);
        read_check("FREERUN all ones", FREERUN, 32'h0000_03FF);
        check_outputs("FREERUN all ones", 2'd0, 4'd15, 6'd63);
        write(FREERUN, 32'h0000_0000);
        read_check("FREERUN zero", FREERUN, 0);
        check_outputs("FREERUN zero", 2'd0, 4'd0, 6'd0);
        for (int i = 0; i < 20; i++) begin
            value = 10'($urandom);
            write(FREERUN, {22'($urandom), value});
            read_check("FREERUN random", FREERUN, 32'(value));
            check_outputs("FREERUN random", 2'd0, value[3:0], value[9:4]);
        end
        write(FREERUN, FREERUN_RESET);

        // ------------------------------------------------------------------
        // STATUS and CODES
        // ------------------------------------------------------------------
        for (int i = 0; i < 20; i++) begin
            {band, code, trim, state, lock, lor, calerr} = 23'($urandom);
            cycles(4);
            status_expected = {24'd0, state, 1'b0, calerr, lor, lock};
            read_check("STATUS", STATUS, status_expected);
            read_check("CODES", CODES, {16'd0, trim, code, band});
        end

        // Writes to the read-only registers change nothing and are accepted
        write(STATUS, 32'hFFFF_FFFF);
        write(CODES, 32'hFFFF_FFFF);
        read_check("STATUS after a write", STATUS, status_expected);
        read_check("CODES after a write", CODES, {16'd0, trim, code, band});

        // A change that lasts one PCLK cycle never reaches CODES
        band = 4'd5; code = 6'd40; trim = 6'd32;
        cycles(4);
        @(negedge pclk);
        band = 4'd10; code = 6'd23; trim = 6'd31;
        @(negedge pclk);
        band = 4'd5; code = 6'd40; trim = 6'd32;
        repeat (6) begin
            #1 check("CODES through a one-cycle change", 32'(dut.codes_held),
                     {16'd0, 6'd32, 6'd40, 4'd5});
            @(negedge pclk);
        end

        // A change that holds reaches CODES within four cycles
        band = 4'd11; code = 6'd1; trim = 6'd62;
        cycles(4);
        read_check("CODES after a held change", CODES, {16'd0, 6'd62, 6'd1, 4'd11});

        // ------------------------------------------------------------------
        // FLAGS
        // ------------------------------------------------------------------
        {lock, lor, calerr} = 3'b000;
        cycles(4);
        write(FLAGS, 32'h7);
        read_check("FLAGS cleared", FLAGS, 0);

        // LOR and CALERR pulses of two cycles are caught and held
        lor = 1'b1;
        cycles(2);
        lor = 1'b0;
        cycles(4);
        read_check("FLAGS after a LOR pulse", FLAGS, 32'h2);
        calerr = 1'b1;
        cycles(2);
        calerr = 1'b0;
        cycles(4);
        read_check("FLAGS after a CALERR pulse", FLAGS, 32'h6);

        // LOCK rising sets nothing, LOCK falling sets UNLOCK
        lock = 1'b1;
        cycles(4);
        read_check("FLAGS after LOCK rose", FLAGS, 32'h6);
        lock = 1'b0;
        cycles(4);
        read_check("FLAGS after LOCK fell", FLAGS, 32'h7);

        // Write one to clear, bit by bit, and a write of 0 changes nothing
        write(FLAGS, 32'h0);
        read_check("FLAGS after writing 0", FLAGS, 32'h7);
        write(FLAGS, 32'h2);
        read_check("FLAGS after clearing LOR", FLAGS, 32'h5);
        write(FLAGS, 32'hFFFF_FFF8);
        read_check("FLAGS after writing reserved bits", FLAGS, 32'h5);
        write(FLAGS, 32'h1);
        read_check("FLAGS after clearing UNLOCK", FLAGS, 32'h4);
        write(FLAGS, 32'h4);
        read_check("FLAGS after clearing CALERR", FLAGS, 32'h0);

        // A condition that still holds sets its flag again
        lor = 1'b1;
        cycles(4);
        write(FLAGS, 32'h2);
        read_check("FLAGS with LOR held", FLAGS, 32'h2);
        lor = 1'b0;
        cycles(4);
        write(FLAGS, 32'h2);
        read_check("FLAGS after LOR ended", FLAGS, 32'h0);

        // A one-cycle LOR that reaches FLAGS in the cycle of the clearing
        // write is kept
        fork
            begin
                @(negedge pclk) lor = 1'b1;
                @(negedge pclk) lor = 1'b0;
            end
            begin
                @(negedge pclk);
                write(FLAGS, 32'h2);
            end
        join
        read_check("FLAGS with LOR in the clearing cycle", FLAGS, 32'h2);
        write(FLAGS, 32'h2);
        read_check("FLAGS cleared again", FLAGS, 32'h0);

        // ------------------------------------------------------------------
        // Unmapped and misaligned addresses
        // ------------------------------------------------------------------
        write(CTRL, 32'h1);
        write(FREERUN, 32'h0000_0155);
        for (int address = 0; address < 256; address++) begin
            if (address == CTRL || address == STATUS || address == CODES ||
                address == FREERUN || address == FLAGS) continue;
            write(8'(address), 32'hFFFF_FFFF, 1'b1);
            read_check($sformatf("unmapped read at 0x%h", address), 8'(address), 0, 1'b1);
        end
        read_check("CTRL after unmapped writes", CTRL, 32'h1);
        read_check("FREERUN after unmapped writes", FREERUN, 32'h0000_0155);
        read_check("FLAGS after unmapped writes", FLAGS, 0);
        check_outputs("after unmapped writes", 2'd1, 4'd5, 6'd21);
        check("RESTART after unmapped writes", 32'(restart_toggle), 32'(toggle_before));

        // ------------------------------------------------------------------
        // Asynchronous reset
        // ------------------------------------------------------------------
        write(CTRL, 32'h2);
        lor = 1'b1;
        cycles(4);
        #3 rst_n = 1'b0;
        #1 check_outputs("asynchronous reset", 2'd0, 4'd7, 6'd32);
        check("asynchronous reset, flags", 32'(dut.flags), 0);
        lor = 1'b0;
        cycles(2);
        rst_n = 1'b1;
        cycles(3);
        read_check("CTRL after the second reset", CTRL, CTRL_RESET);
        read_check("FLAGS after the second reset", FLAGS, 0);

        if (failed > 0) $fatal(1, "ilcm_regs_tb: %0d checks failed", failed);
        $display("PASS");
        $finish;
    end

endmodule
