// ----------------------------------------------------------------------------
// ilcm_band_search_tb.sv    bank search against made-up band counts
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module ilcm_band_search_tb;

    logic       ck4 = 1'b0;
    logic       rst_n = 1'b0;
    logic       run = 1'b0;
    logic       count_start;
    logic       count_done = 1'b0;
    logic [9:0] count = '0;
    logic [3:0] band;
    logic       done;
    logic       railed;

    int failed = 0;
    int passed = 0;
    int counts[16];
    int windows;
    int tried[$];

    ilcm_band_search dut (.*);

    always #8 ck4 = ~ck4;

    // ------------------------------------------------------------------------
    // Counter stand-in
    // ------------------------------------------------------------------------
    // Answers each window a few cycles later with the count of the band that
    // was driven when the window opened.
    int pending_band;
    int delay = 0;

    always @(posedge ck4) begin
        #1 count_done = 1'b0;
        if (delay == 1) begin
            count      = 10'(counts[pending_band]);
            count_done = 1'b1;
        end
        if (delay > 0) delay--;
        if (count_start) begin
            windows++;
            tried.push_back(band);
            pending_band = band;
            delay        = 5;
        end
    end

    // Band b counts 256 (1 - step (b - centre)), step 1.1% a band, so a
    // higher band is a slower core as on the circuit.
    task automatic table_from(input real centre);
        foreach (counts[b]) counts[b] = $rtoi(256.0 * (1.0 - 0.011 * (b - centre)) + 0.5);
    endtask

    task automatic search(input string name, input int expected_band, input bit expected_rail,
                          input int expected_windows);
        windows = 0;
        tried.delete();
        @(posedge ck4) #1 run = 1'b1;
        while (!done) @(posedge ck4) #1;
        if (band === 4'(expected_band) && railed === expected_rail && windows == expected_windows)
            passed++;
        else begin
            failed++;
            $display("FAIL %s: band %0d rail %0b windows %0d, expected %0d %0b %0d",
                     name, band, railed, windows, expected_band, expected_rail, expected_windows);
        end
        @(posedge ck4) #1 run = 1'b0;
        @(posedge ck4) #1;
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------
    initial begin
        #40 rst_n = 1'b1;

        // Each centre places the target between two bands, and the nearer
        // wins. The last two trials always bracket the target except at band
        // 0, which is never a trial, so only there a fifth window runs.
        table_from(7.3);  search("target at band 7.3", 7, 0, 4);
        if (tried.size() != 4 || tried[0] != 8 || tried[1] != 4 || tried[2] != 6 || tried[3] != 7) begin
            failed++;
            $display("FAIL order of windows");
        end
        table_from(7.7);  search("target at band 7.7", 8, 0, 4);
        table_from(2.4);  search("target at band 2.4", 2, 0, 4);
        table_from(12.6); search("target at band 12.6", 13, 0, 4);
        table_from(0.6);  search("target at band 0.6", 1, 0, 5);
        table_from(14.8); search("target at band 14.8", 15, 0, 4);

        // end bands: within two counts is reachable by the code, beyond is a rail
        table_from(15.5); search("band 15, the slowest, 0.55% fast", 15, 0, 4);
        table_from(16.0); search("band 15, the slowest, 1.1% fast", 15, 1, 4);
        table_from(-0.5); search("band 0, the fastest, 0.55% slow", 0, 0, 5);
        table_from(-1.0); search("band 0, the fastest, 1.1% slow", 0, 1, 5);

        // exact counts
        foreach (counts[b]) counts[b] = 272 - 2 * b;
        search("256 at band 8 against 254 at band 9", 8, 0, 4);
        foreach (counts[b]) counts[b] = 315 - 5 * b;
        search("band 12 at 255 against 11 at 260", 12, 0, 4);

        // a search stopped halfway starts again cleanly
        table_from(3.2);
        @(posedge ck4) #1 run = 1'b1;
        repeat (20) @(posedge ck4);
        #1 run = 1'b0;
        repeat (10) @(posedge ck4);
        search("search after an abort", 3, 0, 4);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "band search testbench failed");
        $display("PASS");
        $finish;
    end

endmodule
