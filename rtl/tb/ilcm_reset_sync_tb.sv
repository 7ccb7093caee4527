// ----------------------------------------------------------------------------
// ilcm_reset_sync_tb.sv    self-checking testbench of the reset synchroniser
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module ilcm_reset_sync_tb;

    logic clk     = 1'b0;
    logic running = 1'b1;
    logic rst_n   = 1'b0;
    logic rst_n_sync;

    int failed = 0;
    int edges  = 0;

    ilcm_reset_sync dut (.*);

    always #5 if (running) clk = ~clk;

    always @(posedge clk) edges++;

    task automatic check(input string name, input logic expected);
        if (rst_n_sync !== expected) begin
            failed++;
            $display("FAIL %s: rst_n_sync %b, expected %b (at %0t)", name, rst_n_sync, expected, $time);
        end
    endtask

    initial begin
        // Held in reset
        repeat (3) @(posedge clk);
        #1 check("reset held", 1'b0);

        // Release on the second edge, for releases at several phases
        for (int phase = 1; phase < 10; phase += 2) begin
            @(posedge clk);
            #(phase) rst_n = 1'b1;
            edges = 0;
            wait (rst_n_sync === 1'b1);
            if (edges != 2) begin
                failed++;
                $display("FAIL release at phase %0d ns: %0d edges, expected 2", phase, edges);
            end

            // Asynchronous assert, between edges
            @(posedge clk);
            #(10 - phase) rst_n = 1'b0;
            #0.1 check("asynchronous assert", 1'b0);
        end

        // Clock stopped: the assert still passes, the release does not
        rst_n = 1'b1;
        repeat (4) @(posedge clk);
        #1 check("released", 1'b1);
        running = 1'b0;
        #20 rst_n = 1'b0;
        #0.1 check("assert with the clock stopped", 1'b0);
        #20 rst_n = 1'b1;
        #100 check("release with the clock stopped", 1'b0);
        running = 1'b1;
        repeat (2) @(posedge clk);
        #1 check("release once the clock runs", 1'b1);

        if (failed > 0) $fatal(1, "ilcm_reset_sync_tb: %0d checks failed", failed);
        $display("PASS");
        $finish;
    end

endmodule
