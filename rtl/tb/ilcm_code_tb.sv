// ----------------------------------------------------------------------------
// ilcm_code_tb.sv    code register loads, hops, rails and step rate
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module ilcm_code_tb;

    logic              ck4 = 1'b0;
    logic              rst_n = 1'b0;
    logic              search = 1'b0;
    logic              band_load = 1'b0;
    logic [3:0]        band_value = '0;
    logic              load = 1'b0;
    logic signed [8:0] load_code = '0;
    logic              step_up = 1'b0;
    logic              step_down = 1'b0;
    logic              freerun = 1'b0;
    logic [3:0]        fr_band = 4'd3;
    logic [5:0]        fr_code = 6'd17;
    logic              freeze = 1'b0;
    logic [3:0]        band;
    logic [5:0]        code;
    logic              hopped;
    logic              railed;

    int failed = 0;
    int passed = 0;
    int hops = 0;
    int rails = 0;

    ilcm_code dut (.*);

    always #8 ck4 = ~ck4;

    always @(posedge ck4) begin
        #1;
        if (hopped) hops++;
        if (railed) rails++;
    end

    task automatic cycles(input int count);
        repeat (count) @(posedge ck4);
        #2;
    endtask

    task automatic check(input string name, input int expected_band, input int expected_code);
        if (band === 4'(expected_band) && code === 6'(expected_code)) passed++;
        else begin
            failed++;
            $display("FAIL %s: band %0d code %0d, expected %0d %0d", name, band, code,
                     expected_band, expected_code);
        end
    endtask

    task automatic check_count(input string name, input int got, input int expected);
        if (got == expected) passed++;
        else begin
            failed++;
            $display("FAIL %s: %0d, expected %0d", name, got, expected);
        end
    endtask

    task automatic pulse_load(input int value);
        @(posedge ck4) #1 load = 1'b1;
        load_code = 9'(value);
        @(posedge ck4) #1 load = 1'b0;
        #1;
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------
    initial begin
        #20;
        check("reset values", 8, 32);
        #20 rst_n = 1'b1;

        // search parks the code and follows the band under trial
        band_value = 4'd3;
        search = 1'b1;
        pulse_load(50);
        check("search ignores a load and takes the band under trial", 3, 32);
        @(posedge ck4) #1 band_load = 1'b1;
        band_value = 4'd5;
        @(posedge ck4) #1 band_load = 1'b0;
        search = 1'b0;
        check("band loaded", 5, 32);

        // loads inside the range, and hops that keep the frequency
        pulse_load(45);
        check("load 45", 5, 45);
        pulse_load(70);
        check("load 70 hops up with 70 - 28", 6, 42);
        pulse_load(-5);
        check("load -5 hops down with -5 + 28", 5, 23);
        check_count("hops so far", hops, 2);
        pulse_load(120);
        check("load beyond one hop clamps after it", 6, 63);

        // rails at the end bands
        search = 1'b1;
        @(posedge ck4) #1 band_load = 1'b1;
        band_value = 4'd15;
        @(posedge ck4) #1 band_load = 1'b0;
        search = 1'b0;
        pulse_load(64);
        check("top band rail", 15, 63);
        check_count("rail reported at the top", rails, 1);
        search = 1'b1;
        @(posedge ck4) #1 band_load = 1'b1;
        band_value = 4'd0;
        @(posedge ck4) #1 band_load = 1'b0;
        search = 1'b0;
        pulse_load(-1);
        check("bottom band rail", 0, 0);
        check_count("rails", rails, 2);

        // steps held every cycle move the code once every four cycles
        pulse_load(20);
        step_up = 1'b1;
        cycles(40);
        step_up = 1'b0;
        cycles(8);
        check("forty cycles of requests give eleven steps", 0, 31);

        // a request inside the gap waits for it and is not lost
        @(posedge ck4) #1 step_down = 1'b1;
        @(posedge ck4) #1 step_down = 1'b0;
        @(posedge ck4) #1 step_down = 1'b1;
        @(posedge ck4) #1 step_down = 1'b0;
        cycles(1);
        check("second step still waiting", 0, 30);
        cycles(1);
        check("second step taken four cycles after the first", 0, 29);

        // a step past the code's top hops
        search = 1'b1;
        @(posedge ck4) #1 band_load = 1'b1;
        band_value = 4'd9;
        @(posedge ck4) #1 band_load = 1'b0;
        search = 1'b0;
        pulse_load(63);
        cycles(4);
        hops = 0;
        @(posedge ck4) #1 step_up = 1'b1;
        @(posedge ck4) #1 step_up = 1'b0;
        cycles(1);
        check("step up from 63 hops to band 10, code 36", 10, 36);
        check_count("hop for a step", hops, 1);

        // freeze holds everything
        freeze = 1'b1;
        pulse_load(10);
        @(posedge ck4) #1 step_down = 1'b1;
        @(posedge ck4) #1 step_down = 1'b0;
        cycles(6);
        check("frozen", 10, 36);
        freeze = 1'b0;

        // free-run takes steady register values only
        freerun = 1'b1;
        cycles(3);
        check("free-run settings", 3, 17);
        fr_band = 4'd12;
        @(posedge ck4) #1 fr_code = 6'd40;
        #1;
        check("a changing setting is not taken", 3, 17);
        cycles(2);
        check("steady setting taken", 12, 40);
        freerun = 1'b0;

        // asynchronous reset
        #3 rst_n = 1'b0;
        #1;
        check("reset without a clock", 8, 32);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "code register testbench failed");
        $display("PASS");
        $finish;
    end

endmodule
