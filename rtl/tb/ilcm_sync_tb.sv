// ----------------------------------------------------------------------------
// ilcm_sync_tb.sv    self-checking testbench of the level synchroniser
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module ilcm_sync_tb;

    localparam int W = 5;

    logic         clk   = 1'b0;
    logic         rst_n = 1'b0;
    logic [W-1:0] d     = '1;
    logic [W-1:0] q;
    logic         d1    = 1'b1;
    logic         q1;

    int failed = 0;

    ilcm_sync #(.W(W)) dut      (.clk(clk), .rst_n(rst_n), .d(d),  .q(q));
    ilcm_sync              dut_one  (.clk(clk), .rst_n(rst_n), .d(d1), .q(q1));

    always #5 clk = ~clk;

    task automatic check(input string name, input logic [W-1:0] actual, input logic [W-1:0] expected);
        if (actual !== expected) begin
            failed++;
            $display("FAIL %s: %b, expected %b (at %0t)", name, actual, expected, $time);
        end
    endtask

    // ------------------------------------------------------------------------
    // History of d at each rising edge
    // ------------------------------------------------------------------------
    logic [W-1:0] history [0:2];

    always @(posedge clk) begin
        history[2] <= history[1];
        history[1] <= history[0];
        history[0] <= d;
    end

    initial begin
        // Reset holds both outputs at 0 with the input high
        repeat (4) @(posedge clk);
        #1;
        check("reset", q, '0);
        check("reset, W = 1", W'(q1), '0);

        // Two edges of latency after release
        @(negedge clk) rst_n = 1'b1;
        @(posedge clk) #1;
        check("one edge after release", q, '0);
        check("one edge after release, W = 1", W'(q1), '0);
        @(posedge clk) #1;
        check("two edges after release", q, '1);
        check("two edges after release, W = 1", W'(q1), 1'b1);

        // Random data, changed between edges
        repeat (200) begin
            @(negedge clk);
            d  = W'($urandom);
            d1 = 1'($urandom);
            @(posedge clk) #1;
            check("random data", q, history[1]);
        end

        // Reset asserted between edges clears at once
        d = '1;
        repeat (3) @(posedge clk);
        #2 rst_n = 1'b0;
        #1;
        check("asynchronous assert", q, '0);
        check("asynchronous assert, W = 1", W'(q1), '0);

        if (failed > 0) $fatal(1, "ilcm_sync_tb: %0d checks failed", failed);
        $display("PASS");
        $finish;
    end

endmodule
