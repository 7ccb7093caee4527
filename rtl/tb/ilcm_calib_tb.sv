// ----------------------------------------------------------------------------
// ilcm_calib_tb.sv    gated calibration against a phase-domain core
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module ilcm_calib_tb;

    logic       ck4 = 1'b0;
    logic       rst_n = 1'b0;
    logic       run = 1'b0;
    logic       freeze = 1'b0;
    logic       bbi_raw = 1'b0;
    logic       bbq_raw = 1'b0;
    logic [1:0] bbi_pipe = '0;
    logic [1:0] bbq_pipe = '0;
    logic       gate;
    logic [5:0] trim;
    logic       code_up;
    logic       code_down;
    logic       lock;
    logic       fail;
    logic       fail_high;
    logic       lost;

    int failed = 0;
    int passed = 0;
    int seed = 5;

    ilcm_calib dut (
        .ck4       (ck4),
        .rst_n     (rst_n),
        .run       (run),
        .freeze    (freeze),
        .bbi       (bbi_pipe[1]),
        .bbq       (bbq_pipe[1]),
        .gate      (gate),
        .trim      (trim),
        .code_up   (code_up),
        .code_down (code_down),
        .lock      (lock),
        .fail      (fail),
        .fail_high (fail_high),
        .lost      (lost)
    );

    // ------------------------------------------------------------------------
    // Injection-locked core, one step a reference edge
    // ------------------------------------------------------------------------
    // crossing is the tank crossing against the transfer's zero in ps, later
    // positive. The sampler reads it before the edge's own pulse corrects it
    // by beta, and the core drifts by drift_ps (fast positive) between edges.
    // A higher code is a slower core by 1.33 ps of drift a period, as on the
    // circuit, reached through the DAC's 5.6 ns settling.
    localparam real DELTA_PS = 1.33;
    localparam real TRIM_PS  = 2.0;

    real beta;
    real offset_ps;                          // CKS at trim 32 against the zero
    real null_code;
    real noise_ps;
    real crossing;
    real code_settled;
    int  code;
    int  edge_count;
    bit  injection;
    bit  force_quadrant = 1'b0;
    int  code_steps;

    function automatic real uniform();
        return ($itor($urandom(seed) % 20001) - 10000.0) / 10000.0;
    endfunction

    task automatic reference_edge();
        real cks;
        real drift;

        // CK4 rises with every fourth edge, before the samplers change
        if (edge_count % 4 == 0) begin
            injection = !gate;
            ck4 = 1'b1;
            bbi_pipe = {bbi_pipe[0], bbi_raw};
            bbq_pipe = {bbq_pipe[0], bbq_raw};
        end
        if (edge_count % 4 == 2) ck4 = 1'b0;
        #0.5;
        if (edge_count % 4 == 0) begin
            if (code_up)   begin code++; code_steps++; end
            if (code_down) begin code--; code_steps++; end
            injection = injection && !gate ? 1'b1 : !gate;
        end

        // sample, then the pulse, then the free drift
        cks     = offset_ps + ($itor(trim) - 32.0) * TRIM_PS + noise_ps * uniform();
        bbi_raw = crossing < cks;
        bbq_raw = force_quadrant;
        if (!gate) crossing = crossing * (1.0 - beta);
        code_settled = code_settled + 0.51 * ($itor(code) - code_settled);
        drift        = (null_code - code_settled) * DELTA_PS;
        crossing     = crossing - drift;
        edge_count++;
        #3.5;
    endtask

    initial forever reference_edge();

    // ------------------------------------------------------------------------
    // Gate pattern
    // ------------------------------------------------------------------------
    int gate_length;
    int gate_start;
    int gates_one;
    int gates_two;
    int pattern_errors;
    int last_start;

    always @(posedge ck4) begin
        #1;
        if (gate) gate_length++;
        else if (gate_length != 0) begin
            if (gate_length == 1) gates_one++;
            else if (gate_length == 2) gates_two++;
            else pattern_errors++;
            if (gate_length == 2 && gates_one < 8) pattern_errors++;
            gate_length = 0;
        end
        if (gate && gate_length == 1) begin
            if (last_start >= 0 && edge_count - last_start != 16) pattern_errors++;
            last_start = edge_count;
        end
    end

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------
    task automatic check(input string name, input bit condition);
        if (condition) passed++;
        else begin
            failed++;
            $display("FAIL %s: code %0d trim %0d lock %0b gates %0d + %0d, pattern errors %0d",
                     name, code, trim, lock, gates_one, gates_two, pattern_errors);
        end
    endtask

    task automatic cycles(input int count);
        repeat (count) @(posedge ck4);
        #1;
    endtask

    task automatic start(input real set_beta, input real set_offset, input real set_null,
                         input int start_code, input real noise);
        run = 1'b0;
        cycles(2);
        beta           = set_beta;
        offset_ps      = set_offset;
        null_code      = set_null;
        noise_ps       = noise;
        code           = start_code;
        code_settled   = start_code;
        crossing       = -(set_null - $itor(start_code)) * DELTA_PS / set_beta;
        gate_length    = 0;
        gates_one      = 0;
        gates_two      = 0;
        pattern_errors = 0;
        last_start     = -1;
        code_steps     = 0;
        run = 1'b1;
    endtask

    task automatic until_lock(input int limit, output int used);
        used = 0;
        while (!lock && !fail && !lost && used < limit) begin
            @(posedge ck4) #1;
            used++;
        end
    endtask

    // The trim at rest, where CKS meets the crossing that the pulses hold
    function automatic real rest_trim();
        real rest = -(null_code - code_settled) * DELTA_PS * (1.0 - beta) / beta;
        return 32.0 + (rest - offset_ps) / TRIM_PS;
    endfunction

    task automatic calibrate(input string name, input real set_beta, input real set_offset,
                             input real set_null, input int start_code, input int expected_code);
        int used;
        start(set_beta, set_offset, set_null, start_code, 0.3);
        until_lock(1200, used);
        $display("%-44s code %2d trim %2d (rest %5.1f), %0d + %0d gates, %0d cycles",
                 name, code, trim, rest_trim(), gates_one, gates_two, used);
        check({name, ": locks on the nearest code"}, lock && code == expected_code);
        check({name, ": trim at the rest"}, $abs($itor(trim) - rest_trim()) <= 1.5);
        check({name, ": gate pattern"}, pattern_errors == 0 && gates_two >= 6);
        check({name, ": within 120 gated decisions"}, gates_one + gates_two <= 120);
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------
    int used;
    int steps_before;
    int trim_before;

    initial begin
        #20 rst_n = 1'b1;

        // offsets and beta over the corners, starts within two codes
        calibrate("tt, beta 0.20, offset 3.4 ps",   0.20,  3.4, 39.7, 40, 40);
        calibrate("ss, beta 0.12, offset 24 ps",    0.12, 24.0, 20.4, 22, 20);
        calibrate("ff, beta 0.30, offset -4.2 ps",  0.30, -4.2, 53.2, 52, 53);
        calibrate("beta 0.15, two codes fast",      0.15, 10.0, 36.8, 35, 37);
        calibrate("beta 0.10, offset 20 ps, slow",  0.10, 20.0, 17.3, 18, 17);

        // locked: no gates, the code holds, and the trim follows the rest
        gate_length = 0;
        gates_one   = 0;
        gates_two   = 0;
        steps_before = code_steps;
        cycles(3000);
        check("locked: no gates and no code steps in 3,000 cycles",
              lock && gates_one == 0 && gates_two == 0 && code_steps == steps_before);

        // a drift inside the dead zone moves only the trim
        trim_before = trim;
        null_code   = null_code + 0.2;
        cycles(3000);
        check("locked: 0.2 code of drift moves only the trim, earlier",
              lock && code_steps == steps_before && trim < trim_before);

        // a drift past the dead zone steps the code once, upwards
        null_code = null_code + 0.7;
        cycles(4000);
        check("locked: 0.9 code of drift steps the code up once",
              lock && code_steps == steps_before + 1 && code == 18);

        // hold freezes the trim and the code
        freeze      = 1'b1;
        trim_before = trim;
        null_code   = null_code + 2.0;
        cycles(2000);
        check("hold: trim and code frozen, lock kept",
              lock && trim == trim_before && code == 18 && !gate);
        freeze    = 1'b0;
        null_code = null_code - 2.0;
        cycles(2000);

        // BBQ high for 15 decisions is noise, for 16 it is a slip
        force_quadrant = 1'b1;
        cycles(15);
        force_quadrant = 1'b0;
        cycles(4);
        check("BBQ high for 15 decisions keeps lock", lock && !lost);
        force_quadrant = 1'b1;
        for (used = 0; used < 30 && !lost; used++) @(posedge ck4) #1;
        force_quadrant = 1'b0;
        // two cycles through the synchroniser, then 16 decisions
        check("BBQ high for 16 decisions is a loss of lock", lost && used == 18);
        cycles(2);
        check("lock clears after the loss", !lock);

        // offsets beyond the trim's reach rail it
        start(0.2, 90.0, 40.0, 40, 0.3);
        until_lock(1200, used);
        check("CKS 90 ps late rails the trim low", fail && !fail_high && !lock);
        start(0.2, -90.0, 40.0, 40, 0.3);
        until_lock(1200, used);
        check("CKS 90 ps early rails the trim high", fail && fail_high && !lock);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "calibration testbench failed");
        $display("PASS");
        $finish;
    end

endmodule
