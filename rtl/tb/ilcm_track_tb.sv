// ----------------------------------------------------------------------------
// ilcm_track_tb.sv    self-checking testbench of the tracking filter
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module ilcm_track_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       hold = 1'b1;
    logic       bbi = 1'b0;
    logic [5:0] code_init = 6'd20;
    logic [5:0] code;

    int passed = 0;
    int failed = 0;

    ilcm_track dut (.*);

    always #8 clk = ~clk;                    // CK4 near 62.5 MHz

    task automatic check(input string name, input bit ok);
        if (ok) passed++;
        else begin
            failed++;
            $display("FAIL %s (code %0d at %0t)", name, code, $time);
        end
    endtask

    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
        #1;
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------
    int seed = 7;
    int last_code;
    int last_move;
    int steps;
    bit rate_ok;

    initial begin
        // reset value
        #1 rst_n = 1'b0;
        #2;
        check("reset to mid code", code == 6'd32);

        // preset load
        rst_n = 1'b1;
        cycles(3);
        check("hold loads the preset", code == 6'd20);

        // fast core counts up, one step a frame
        hold = 1'b0;
        bbi  = 1'b1;
        cycles(2 + 4 * 5);
        check("ones raise the code", code > 6'd20);
        check("at most one step a frame", code <= 6'd26);

        // slow core counts down
        bbi = 1'b0;
        cycles(2 + 4 * 12);
        check("zeros lower the code", code < 6'd20);

        // dither holds the code
        last_code = code;
        for (int i = 0; i < 64; i++) begin
            bbi = ~bbi;
            cycles(1);
        end
        check("alternate decisions hold the code",
              (code >= last_code - 1) && (code <= last_code + 1));

        // top rail
        hold = 1'b1;
        code_init = 6'd61;
        cycles(2);
        hold = 1'b0;
        bbi  = 1'b1;
        cycles(2 + 4 * 8);
        check("code holds at 63", code == 6'd63);

        // bottom rail
        hold = 1'b1;
        code_init = 6'd2;
        cycles(2);
        hold = 1'b0;
        bbi  = 1'b0;
        cycles(2 + 4 * 8);
        check("code holds at 0", code == 6'd0);

        // random decisions never move faster than a step a frame
        hold = 1'b1;
        code_init = 6'd32;
        cycles(2);
        hold = 1'b0;
        rate_ok = 1'b1;
        last_code = code;
        last_move = 0;
        steps = 0;
        for (int i = 0; i < 400; i++) begin
            bbi = ($urandom(seed) % 3) != 0;
            cycles(1);
            if (code != last_code) begin
                if (code > last_code + 1 || code < last_code - 1) rate_ok = 1'b0;
                if (steps > 0 && i - last_move < 4) rate_ok = 1'b0;
                last_move = i;
                steps++;
                last_code = code;
            end
        end
        check("random decisions move a step a frame at most", rate_ok && steps > 0);

        // asynchronous reset in the middle of a frame
        #3 rst_n = 1'b0;
        #1;
        check("reset acts without a clock", code == 6'd32);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "tracking filter testbench failed");
        $finish;
    end

endmodule
