// ----------------------------------------------------------------------------
// ilcm_band_count_tb.sv    D64 window counter against rate ratios
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module ilcm_band_count_tb;

    localparam real CK4_PERIOD = 16.0;

    logic       ck4 = 1'b0;
    logic       d64 = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       cancel = 1'b0;
    logic       done;
    logic [9:0] count;

    int  failed = 0;
    int  passed = 0;
    real d64_period = 16.0;
    bit  d64_running = 1'b1;
    int  seed = 11;

    ilcm_band_count dut (
        .ck4       (ck4),
        .rst_ck4_n (rst_n),
        .d64       (d64),
        .rst_d64_n (rst_n),
        .start     (start),
        .cancel    (cancel),
        .done      (done),
        .count     (count)
    );

    always #(CK4_PERIOD / 2) ck4 = ~ck4;

    initial forever begin
        #(d64_period / 2);
        if (d64_running) d64 = ~d64;
    end

    task automatic window(output int result);
        @(posedge ck4) #1 start = 1'b1;
        @(posedge ck4) #1 start = 1'b0;
        while (!done) @(posedge ck4) #1;
        result = count;
    endtask

    task automatic expect_range(input string name, input int got, input int low, input int high);
        if (got >= low && got <= high) passed++;
        else begin
            failed++;
            $display("FAIL %s: count %0d, expected %0d to %0d", name, got, low, high);
        end
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------
    real ratios[7] = '{0.83, 0.95, 1.00, 1.05, 1.17, 0.5, 2.0};
    int  result;
    int  expected;

    initial begin
        #40 rst_n = 1'b1;
        #100;

        // D64 at each ratio of CK4, at several phases
        foreach (ratios[i]) begin
            for (int trial = 0; trial < 4; trial++) begin
                d64_period = CK4_PERIOD / ratios[i];
                #($urandom(seed) % 1000 / 100.0);
                window(result);
                expected = $rtoi(256.0 * ratios[i] + 0.5);
                expect_range($sformatf("ratio %0.2f trial %0d", ratios[i], trial),
                             result, expected - 1, expected + 1);
            end
        end

        // cancelled window, then a clean one
        d64_period = CK4_PERIOD / 1.05;
        @(posedge ck4) #1 start = 1'b1;
        @(posedge ck4) #1 start = 1'b0;
        repeat (100) @(posedge ck4);
        #1 cancel = 1'b1;
        @(posedge ck4) #1 cancel = 1'b0;
        if (done) begin failed++; $display("FAIL cancel still reported a count"); end
        window(result);
        expect_range("window after a cancel", result, 268, 270);

        // stopped core reads zero
        d64_running = 1'b0;
        window(result);
        expect_range("stopped D64", result, 0, 0);
        d64_running = 1'b1;
        d64_period = CK4_PERIOD;
        repeat (8) @(posedge ck4);
        window(result);
        expect_range("D64 restarted", result, 255, 257);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "band count testbench failed");
        $display("PASS");
        $finish;
    end

endmodule
