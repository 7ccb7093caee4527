// ----------------------------------------------------------------------------
// ilcm_lor_tb.sv    self-checking testbench of the loss-of-reference detector
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module ilcm_lor_tb;

    localparam int LOST  = 8;
    localparam int FOUND = 16;

    // The synchroniser and the edge detector delay the first D64 edge that
    // sees a CK4 edge, or its absence, by three D64 edges. When CK4 runs
    // faster than D64, two CK4 edges can fall within one D64 period and the
    // toggle's double change is missed, so LOR may rise one edge early or
    // fall one edge late (aliasing).
    localparam int RISE = LOST + 3;
    localparam int FALL = FOUND + 2;

    int aliasing = 0;

    logic d64     = 1'b0;
    logic ck4     = 1'b0;
    logic rst_n   = 1'b0;
    logic lor;

    real  d64_half = 8.0;
    real  ck4_half = 8.0;
    logic ck4_run  = 1'b1;
    logic ck4_rest = 1'b0;                   // level CK4 stops at

    int failed = 0;

    ilcm_lor dut (.*);

    // ------------------------------------------------------------------------
    // Clocks
    // ------------------------------------------------------------------------
    // A stopped CK4 finishes its half period and rests at ck4_rest.
    always #(d64_half) d64 = ~d64;

    always begin
        #(ck4_half);
        if (ck4_run || ck4 !== ck4_rest) ck4 = ~ck4;
    end

    // ------------------------------------------------------------------------
    // Edge counters
    // ------------------------------------------------------------------------
    // A D64 edge at the same instant as a CK4 edge samples the old toggle, so
    // it is counted as coming before that CK4 edge.
    int   since_ck4   = 0;                   // D64 edges after the last CK4 edge
    int   since_start = 0;                   // D64 edges after CK4 restarted
    real  ck4_time    = 0.0;
    logic lor_rose    = 1'b0;
    logic lor_fell    = 1'b0;

    always @(posedge ck4) begin
        ck4_time  = $realtime;
        since_ck4 = 0;
    end

    always @(posedge d64) begin
        if ($realtime > ck4_time) begin
            since_ck4++;
            since_start++;
        end
    end

    always @(posedge lor) lor_rose = 1'b1;
    always @(negedge lor) lor_fell = 1'b1;

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------
    task automatic fail(input string message);
        failed++;
        $display("FAIL %s (at %0t)", message, $time);
    endtask

    task automatic d64_edges(input int count);
        repeat (count) @(posedge d64);
        #0.1;
    endtask

    task automatic start(input string name);
        rst_n = 1'b0;
        ck4_run = 1'b1;
        d64_edges(2);
        if (lor !== 1'b0) fail({name, ": LOR not 0 in reset"});
        rst_n = 1'b1;
        lor_rose = 1'b0;
    endtask

    // Runs for count D64 edges and fails if LOR changed
    task automatic hold_low(input string name, input int count);
        lor_rose = 1'b0;
        d64_edges(count);
        if (lor !== 1'b0 || lor_rose) fail({name, ": LOR rose with CK4 running"});
    endtask

    task automatic stop(input string name, input logic level);
        ck4_rest = level;
        ck4_run  = 1'b0;
        fork
            begin
                @(posedge lor);
                if (since_ck4 > RISE || since_ck4 < RISE - aliasing)
                    fail($sformatf("%s: LOR rose %0d D64 edges after the last CK4 edge", name, since_ck4));
            end
            begin
                d64_edges(RISE + 4);
                fail({name, ": LOR did not rise"});
            end
        join_any
        disable fork;
        if (ck4 !== level) fail({name, ": CK4 not at its resting level"});
    endtask

    // The CK4 side's own reset release adds two CK4 periods (extra) after a
    // reset released without CK4.
    task automatic restart(input string name, input int extra = 0);
        ck4_run = 1'b1;
        @(posedge ck4);
        since_start = 0;
        fork
            begin
                @(negedge lor);
                if (since_start < FALL + extra || since_start > FALL + extra + aliasing)
                    fail($sformatf("%s: LOR fell %0d D64 edges after CK4 returned", name, since_start));
            end
            begin
                d64_edges(FALL + extra + 4);
                fail({name, ": LOR did not fall"});
            end
        join_any
        disable fork;
    endtask

    // One full case at a pair of clock rates
    task automatic rates(input string name, input real ck4_period, input real d64_period);
        ck4_half = ck4_period / 2.0;
        d64_half = d64_period / 2.0;
        aliasing = ck4_period < d64_period;

        start(name);
        hold_low({name, ", running"}, 400);

        stop({name, ", stopped high"}, 1'b1);
        d64_edges(40);
        if (lor !== 1'b1) fail({name, ": LOR fell with CK4 stopped high"});
        restart({name, ", return from high"});
        hold_low({name, ", after the return"}, 100);

        stop({name, ", stopped low"}, 1'b0);
        d64_edges(40);
        if (lor !== 1'b1) fail({name, ": LOR fell with CK4 stopped low"});
        restart({name, ", return from low"});
        hold_low({name, ", after the second return"}, 100);
    endtask

    initial begin
        // ------------------------------------------------------------------
        // Rates across the tuning range and the reference range
        // ------------------------------------------------------------------
        rates("nominal",      16.000, 15.973);
        rates("D64 fast",     16.410, 13.960);
        rates("D64 slow",     15.610, 18.310);
        rates("CK4 half a ns early", 15.500, 16.000);

        // ------------------------------------------------------------------
        // Short gaps in CK4
        // ------------------------------------------------------------------
        ck4_half = 8.0;
        d64_half = 7.9;
        aliasing = 0;
        start("short gap");
        hold_low("short gap, before", 50);
        ck4_run = 1'b0;
        d64_edges(LOST - 3);
        ck4_run = 1'b1;
        hold_low("short gap", 50);

        // ------------------------------------------------------------------
        // Bursts too short to clear LOR
        // ------------------------------------------------------------------
        // Ten CK4 periods, then a gap longer than the running tolerance
        stop("burst, first stop", 1'b0);
        lor_fell = 1'b0;
        repeat (3) begin
            ck4_run = 1'b1;
            repeat (10) @(posedge ck4);
            ck4_run = 1'b0;
            d64_edges(8);
        end
        if (lor !== 1'b1 || lor_fell) fail("burst: LOR fell on bursts of ten CK4 periods");
        restart("burst, full return");

        // ------------------------------------------------------------------
        // Reset with LOR high, and a reset released without CK4
        // ------------------------------------------------------------------
        stop("reset, stop", 1'b1);
        #3 rst_n = 1'b0;
        #0.1 if (lor !== 1'b0) fail("reset: LOR not cleared at once");
        d64_edges(3);
        #1 rst_n = 1'b1;
        since_ck4 = 0;

        // Two D64 edges of reset release, then LOST quiet periods
        fork
            begin
                @(posedge lor);
                if (since_ck4 != LOST + 2)
                    fail($sformatf("release without CK4: LOR rose %0d D64 edges after release", since_ck4));
            end
            begin
                d64_edges(RISE + 4);
                fail("release without CK4: LOR did not rise");
            end
        join_any
        disable fork;
        restart("release without CK4, return", 2);

        if (failed > 0) $fatal(1, "ilcm_lor_tb: %0d checks failed", failed);
        $display("PASS");
        $finish;
    end

endmodule
