// ----------------------------------------------------------------------------
// ilcm_acquire_tb.sv    rotational acquisition against a free-running core
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module ilcm_acquire_tb;

    logic              ck4 = 1'b0;
    logic              rst_n = 1'b0;
    logic              run = 1'b0;
    logic              bbi = 1'b0;
    logic              bbq = 1'b0;
    logic [5:0]        code = 6'd32;
    logic              load;
    logic signed [8:0] load_code;
    logic              done;

    int failed = 0;
    int passed = 0;
    int seed = 3;

    ilcm_acquire dut (.*);

    always #8 ck4 = ~ck4;

    // ------------------------------------------------------------------------
    // Free-running core
    // ------------------------------------------------------------------------
    // phase is D16's lead on REF in D16 periods. A fractional frequency error
    // e adds e a reference period, 4 e a CK4 cycle, and a code above the null
    // is a slower core, as on the circuit. The samplers read the phase with a
    // little noise, which rocks them across a boundary when the phase rests
    // on one.
    real phase;
    real code_step;                          // fractional frequency a code
    real null_code;
    real noise;
    int  loads;
    int  first_load;
    int  cycles_used;

    function automatic real wrap(input real value);
        return value - $floor(value);
    endfunction

    always @(posedge ck4) begin
        real seen;
        phase = wrap(phase + 4.0 * (null_code - $itor(code)) * code_step);
        seen  = wrap(phase + noise * ($itor($urandom(seed) % 2001) - 1000.0) / 1000.0);
        #1;
        bbi = seen < 0.5;
        bbq = seen >= 0.25 && seen < 0.75;
        if (load) begin
            loads++;
            if (loads == 1) first_load = load_code;
            code = load_code > 63 ? 6'd63 : load_code < 0 ? 6'd0 : 6'(load_code);
        end
    end

    task automatic acquire(input string name, input real step, input real target,
                           input real start_phase, input real jitter, input int start_code,
                           input int expected_code, input int most_loads, input int most_cycles);
        code_step   = step;
        null_code   = target;
        phase       = start_phase;
        noise       = jitter;
        loads       = 0;
        first_load  = -1;
        cycles_used = 0;
        code        = 6'(start_code);
        @(posedge ck4) #2 run = 1'b1;
        while (!done && cycles_used < 5000) begin
            @(posedge ck4) #2;
            cycles_used++;
        end
        $display("%-40s code %2d, %0d loads, %4d cycles", name, code, loads, cycles_used);
        if (code == 6'(expected_code) && loads <= most_loads && cycles_used <= most_cycles) passed++;
        else begin
            failed++;
            $display("FAIL %s: code %0d after %0d loads and %0d cycles, expected %0d within %0d and %0d",
                     name, code, loads, cycles_used, expected_code, most_loads, most_cycles);
        end
        @(posedge ck4) #2 run = 1'b0;
        @(posedge ck4) #2;
    endtask

    task automatic check_first(input string name, input int low, input int high);
        if (first_load >= low && first_load <= high) passed++;
        else begin
            failed++;
            $display("FAIL %s: first load %0d, expected %0d to %0d", name, first_load, low, high);
        end
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------
    localparam real NOMINAL = 1.0 / 2560.0;  // 0.039% a code
    localparam real LOW     = 0.00033;
    localparam real HIGH    = 0.00045;

    initial begin
        #20 rst_n = 1'b1;

        // a band search leaves up to 1%, about 25 codes
        acquire("25 codes fast", NOMINAL, 57.0, 0.10, 0.0, 32, 57, 3, 1400);
        check_first("first load from 25 codes fast", 55, 59);
        acquire("24 codes slow", NOMINAL, 8.0, 0.70, 0.0, 32, 8, 3, 1400);
        check_first("first load from 24 codes slow", 6, 10);
        acquire("8 codes fast", NOMINAL, 40.2, 0.30, 0.0, 32, 40, 3, 1400);
        check_first("first load from 8 codes fast", 39, 41);
        acquire("3 codes slow", NOMINAL, 28.8, 0.55, 0.0, 32, 29, 3, 1400);
        acquire("one code fast", NOMINAL, 33.0, 0.20, 0.0, 32, 33, 2, 1200);
        acquire("one code slow", NOMINAL, 30.9, 0.90, 0.0, 32, 31, 2, 1200);

        // the code's size spreads over bands and corners
        acquire("small codes, 20 fast", LOW, 52.0, 0.40, 0.0, 32, 52, 4, 2000);
        acquire("large codes, 20 slow", HIGH, 12.0, 0.05, 0.0, 32, 12, 4, 2000);

        // at the null a pass sees no rotation and loads nothing
        acquire("at the null", NOMINAL, 32.0, 0.13, 0.0, 32, 32, 0, 300);
        acquire("at the null on a boundary with noise", NOMINAL, 32.0, 0.25, 0.003, 32, 32, 0, 600);
        acquire("quarter code with noise", NOMINAL, 44.25, 0.74, 0.002, 32, 44, 3, 1600);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "acquisition testbench failed");
        $display("PASS");
        $finish;
    end

endmodule
