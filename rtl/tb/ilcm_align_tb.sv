// ----------------------------------------------------------------------------
// ilcm_align_tb.sv    lock-state search over all 32 divider states
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module ilcm_align_tb;

    logic ck4 = 1'b0;
    logic rst_n = 1'b0;
    logic run = 1'b0;
    logic neighbour = 1'b0;
    logic earlier = 1'b0;
    logic bbi = 1'b0;
    logic bbq = 1'b0;
    logic pol;
    logic slip;
    logic found;
    logic failed_scan;

    int failed = 0;
    int passed = 0;

    ilcm_align dut (
        .ck4       (ck4),
        .rst_n     (rst_n),
        .run       (run),
        .neighbour (neighbour),
        .earlier   (earlier),
        .bbi       (bbi),
        .bbq       (bbq),
        .pol       (pol),
        .slip      (slip),
        .found     (found),
        .failed    (failed_scan)
    );

    always #8 ck4 = ~ck4;

    // ------------------------------------------------------------------------
    // Locked core and divider
    // ------------------------------------------------------------------------
    // D16I rises at edge_ps against the nominal CKS, modulo its 4,000 ps
    // period. Each POL change and each SLIP put it 125 and 250 ps later. The
    // scan runs with CKS 64 ps early.
    localparam real PERIOD = 4000.0;
    localparam real CKS_EARLY = -64.0;

    real edge_ps;
    real cks_ps = CKS_EARLY;
    bit  stuck = 1'b0;                       // samplers that never change
    int  pol_changes;
    int  slip_pulses;
    logic pol_last = 1'b0;
    logic slip_last = 1'b0;

    function automatic real wrap(input real value);
        return value - PERIOD * $floor(value / PERIOD);
    endfunction

    // centred on zero, in (-2,000, 2,000]
    function automatic real centred(input real value);
        real wrapped = wrap(value);
        return wrapped > PERIOD / 2 ? wrapped - PERIOD : wrapped;
    endfunction

    always @(posedge ck4) begin
        real since_rise;
        #1;
        if (pol !== pol_last) begin
            edge_ps = wrap(edge_ps + 125.0);
            pol_changes++;
        end
        if (slip && !slip_last) begin
            edge_ps = wrap(edge_ps + 250.0);
            slip_pulses++;
        end
        pol_last  = pol;
        slip_last = slip;
        since_rise = wrap(cks_ps - edge_ps) / PERIOD;
        if (!stuck) begin
            bbi = since_rise < 0.5;
            bbq = since_rise >= 0.25 && since_rise < 0.75;
        end
    end

    task automatic check(input string name, input bit condition);
        if (condition) passed++;
        else begin
            failed++;
            $display("FAIL %s: edge %0.1f ps, %0d POL changes, %0d slips", name,
                     centred(edge_ps), pol_changes, slip_pulses);
        end
    endtask

    task automatic scan(input real start_ps, output bit was_found);
        edge_ps     = wrap(start_ps);
        pol_changes = 0;
        slip_pulses = 0;
        @(posedge ck4) #2 run = 1'b1;
        was_found = 1'b0;
        for (int i = 0; i < 600; i++) begin
            @(posedge ck4) #2;
            if (found) begin was_found = 1'b1; break; end
            if (failed_scan) break;
        end
    endtask

    task automatic stop();
        @(posedge ck4) #2 run = 1'b0;
        @(posedge ck4) #2;
    endtask

    task automatic move(input bit towards_earlier, output bit was_found);
        @(posedge ck4) #2 neighbour = 1'b1;
        earlier = towards_earlier;
        @(posedge ck4) #2 neighbour = 1'b0;
        was_found = 1'b0;
        for (int i = 0; i < 200; i++) begin
            @(posedge ck4) #2;
            if (found) begin was_found = 1'b1; break; end
        end
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------
    bit  ok;
    real start;
    real expected_moves;
    real offsets[3] = '{7.0, 60.0, 118.0};

    initial begin
        #20 rst_n = 1'b1;

        // Every starting state, at three offsets inside a state. The state
        // found puts the rising edge in (-64, 61] ps of the nominal CKS, the
        // trim's reach, after the fewest POL changes that get there.
        for (int state = 0; state < 32; state++) begin
            foreach (offsets[k]) begin
                start = state * 125.0 + offsets[k];
                scan(start, ok);
                expected_moves = $ceil(wrap(CKS_EARLY - start) / 125.0);
                check($sformatf("state %0d offset %0d found", state, k),
                      ok && centred(edge_ps) > -64.0 && centred(edge_ps) <= 61.0
                      && slip_pulses == 0
                      && (pol_changes == $rtoi(expected_moves)
                          || (pol_changes == 32 + $rtoi(expected_moves) && expected_moves < 1.0)));
                stop();
            end
        end

        // neighbour one state later: one POL change
        scan(1000.0, ok);
        start = edge_ps;
        move(1'b0, ok);
        check("neighbour later", ok && $abs(centred(edge_ps - start) - 125.0) < 0.01
                                 && slip_pulses == 0);

        // neighbour one state earlier: one POL change and 15 slips
        start       = edge_ps;
        pol_changes = 0;
        move(1'b1, ok);
        check("neighbour earlier", ok && $abs(centred(edge_ps - start) + 125.0) < 0.01
                                   && slip_pulses == 15 && pol_changes == 1);
        check("SLIP is low after the move", slip == 1'b0);
        stop();

        // samplers that never change: no state accepted
        stuck = 1'b1;
        bbi   = 1'b1;
        bbq   = 1'b0;
        scan(0.0, ok);
        check("stuck samplers fail the scan", !ok && failed_scan && pol_changes == 33);
        stop();
        stuck = 1'b0;

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "ALIGN testbench failed");
        $display("PASS");
        $finish;
    end

endmodule
