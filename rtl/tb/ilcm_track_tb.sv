// ----------------------------------------------------------------------------
// ilcm_track_tb.sv    self-checking testbench of the tracking filter
// ----------------------------------------------------------------------------
// Every check compares an exact code after a known number of CK4 cycles, so a
// filter with half or double the loop gain fails. A step needs LIMIT = 16 net
// votes, and BBI reaches the vote two CK4 cycles late through the
// synchroniser.

`timescale 1ns/1ps

module ilcm_track_tb;

    localparam int LIMIT = 16;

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

    task automatic check(input string name, input int expected);
        if (code === 6'(expected)) passed++;
        else begin
            failed++;
            $display("FAIL %s: code %0d, expected %0d (at %0t)", name, code, expected, $time);
        end
    endtask

    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
        #1;
    endtask

    // Hold loads the preset while the synchroniser fills with the first
    // decision, so the votes after release are one-sided.
    task automatic start(input int preset, input bit decision);
        hold = 1'b1;
        code_init = 6'(preset);
        bbi = decision;
        cycles(3);
        hold = 1'b0;
    endtask

    // ------------------------------------------------------------------------
    // Reference model for the random case
    // ------------------------------------------------------------------------
    // One synchronised vote a cycle, a step towards their sign when LIMIT
    // net votes have gathered, the count cleared on a step, held at the rails.
    int model_code;
    int model_votes;
    bit model_pipe[2];

    task automatic model_clock();
        model_votes += model_pipe[1] ? 1 : -1;
        if (model_votes >= LIMIT || model_votes <= -LIMIT) begin
            if (model_votes > 0 && model_code < 63) model_code++;
            else if (model_votes < 0 && model_code > 0) model_code--;
            model_votes = 0;
        end
        model_pipe[1] = model_pipe[0];
        model_pipe[0] = bbi;
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------
    int seed = 7;
    int settled;

    initial begin
        // reset value
        #1 rst_n = 1'b0;
        #2;
        check("reset to mid code", 32);

        // preset load
        rst_n = 1'b1;
        start(20, 1'b1);
        check("hold loads the preset", 20);

        // fast core: one step up every LIMIT cycles
        cycles(LIMIT - 1);
        check("no step before LIMIT votes", 20);
        cycles(1);
        check("one step after LIMIT ones", 21);
        cycles(4 * LIMIT);
        check("five steps after five times LIMIT ones", 25);

        // slow core: two late ones still reach the votes after the change
        bbi = 1'b0;
        cycles(LIMIT + 3);
        check("two late ones hold the code for LIMIT + 3 cycles", 25);
        cycles(1);
        check("one step down after LIMIT + 4 cycles", 24);
        cycles(10 * LIMIT);
        check("ten more steps after ten times LIMIT zeros", 14);

        // three ones in four: two net votes every four cycles
        start(40, 1'b1);
        for (int i = 0; i < 96; i++) begin
            bbi = (i % 4) != 1;
            cycles(1);
        end
        check("three ones in four step once in 32 cycles", 43);

        // alternate decisions hold the code exactly
        // The toggling starts under hold, so the votes never pass one.
        hold = 1'b1;
        code_init = 6'd30;
        for (int i = 0; i < 3; i++) begin
            bbi = ~bbi;
            cycles(1);
        end
        hold = 1'b0;
        for (int i = 0; i < 64; i++) begin
            bbi = ~bbi;
            cycles(1);
        end
        check("alternate decisions hold the code", 30);

        // rails
        start(61, 1'b1);
        cycles(2 * LIMIT);
        check("two steps to the top rail", 63);
        cycles(6 * LIMIT);
        check("code holds at 63", 63);

        start(2, 1'b0);
        cycles(2 * LIMIT);
        check("two steps to the bottom rail", 0);
        cycles(6 * LIMIT);
        check("code holds at 0", 0);

        // random decisions against the model
        start(32, 1'b1);
        model_code = 32;
        model_votes = 0;
        model_pipe[0] = 1'b1;
        model_pipe[1] = 1'b1;
        settled = 1;
        for (int i = 0; i < 400; i++) begin
            bbi = ($urandom(seed) % 3) != 0;
            model_clock();
            cycles(1);
            if (code !== 6'(model_code)) settled = 0;
        end
        check("random decisions follow the model", model_code);
        if (settled == 0) begin
            failed++;
            $display("FAIL random decisions: code left the model during the run");
        end

        // asynchronous reset between steps
        #3 rst_n = 1'b0;
        #1;
        check("reset acts without a clock", 32);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "tracking filter testbench failed");
        $finish;
    end

endmodule
