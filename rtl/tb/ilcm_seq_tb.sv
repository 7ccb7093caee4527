// ----------------------------------------------------------------------------
// ilcm_seq_tb.sv    sequencer paths through start-up, faults and modes
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module ilcm_seq_tb;

    logic       ck4 = 1'b0;
    logic       rst_n = 1'b0;
    logic [1:0] mode = 2'd0;
    logic       lor = 1'b0;
    logic       search_done = 1'b0;
    logic       search_railed = 1'b0;
    logic       acquire_done = 1'b0;
    logic       align_found = 1'b0;
    logic       align_failed = 1'b0;
    logic       calib_gate = 1'b0;
    logic       calib_lock = 1'b0;
    logic       calib_fail = 1'b0;
    logic       calib_fail_high = 1'b0;
    logic       calib_lost = 1'b0;
    logic       code_hopped = 1'b0;
    logic       code_railed = 1'b0;
    logic       search_run;
    logic       acquire_run;
    logic       align_run;
    logic       align_neighbour;
    logic       align_earlier;
    logic       calib_run;
    logic       calib_freeze;
    logic       code_search;
    logic       code_freerun;
    logic       code_freeze;
    logic       injen;
    logic       lock;
    logic       calerr;
    logic [3:0] state;

    int failed = 0;
    int passed = 0;

    ilcm_seq dut (.*);

    always #8 ck4 = ~ck4;

    localparam int START = 0, BAND = 1, ACQUIRE = 2, ALIGN = 3, CALIBRATE = 4, LOCKED = 5,
                   FREERUN = 6, BYPASS = 7, HOLD = 8, ERROR = 9, NOREF = 10;

    task automatic cycles(input int count);
        repeat (count) @(posedge ck4);
        #1;
    endtask

    // One-cycle input pulse, then one cycle for the state to follow
    `define PULSE(signal) \
        begin @(posedge ck4) #1 signal = 1'b1; @(posedge ck4) #1 signal = 1'b0; cycles(1); end

    task automatic check(input string name, input int expected_state, input bit condition);
        if (state === 4'(expected_state) && condition) passed++;
        else begin
            failed++;
            $display("FAIL %s: state %0d, expected %0d (injen %0b lock %0b calerr %0b)",
                     name, state, expected_state, injen, lock, calerr);
        end
    endtask

    task automatic to_locked();
        `PULSE(search_done)
        `PULSE(acquire_done)
        `PULSE(align_found)
        calib_lock = 1'b1;
        cycles(2);
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------
    initial begin
        #20 rst_n = 1'b1;

        // cold start
        cycles(60);
        check("waits for bias and core after reset", START, !injen && code_freeze && !search_run);
        cycles(6);
        check("band search after 64 cycles", BAND, search_run && code_search && !injen);
        `PULSE(search_done)
        check("acquisition with injection off", ACQUIRE, acquire_run && !injen && !align_run);
        `PULSE(acquire_done)
        check("ALIGN with injection on", ALIGN, align_run && injen && !calib_run);
        `PULSE(align_found)
        check("calibration", CALIBRATE, calib_run && align_run && injen && !lock);
        calib_gate = 1'b1;
        #1;
        check("a gate holds injection off", CALIBRATE, !injen);
        calib_gate = 1'b0;
        calib_lock = 1'b1;
        cycles(2);
        check("locked", LOCKED, lock && injen && calib_run && !calerr);

        // loss of lock: acquisition and ALIGN again, no band search
        calib_lock = 1'b0;
        `PULSE(calib_lost)
        check("loss of lock returns to acquisition", ACQUIRE, !lock && !injen && !calib_run);
        `PULSE(acquire_done)
        `PULSE(align_found)
        calib_lock = 1'b1;
        cycles(2);
        check("locked again", LOCKED, lock);

        // band hop after lock
        calib_lock = 1'b0;
        `PULSE(code_hopped)
        check("hop returns to acquisition", ACQUIRE, !lock);
        `PULSE(acquire_done)
        `PULSE(align_found)

        // a railed trim tries the neighbour once, then gives up
        calib_fail_high = 1'b1;
        @(posedge ck4) #1 calib_fail = 1'b1;
        @(posedge ck4) #1 calib_fail = 1'b0;
        check("first rail asks for the earlier neighbour", ALIGN,
              align_neighbour && align_earlier && !calib_run && align_run);
        `PULSE(align_found)
        check("calibration in the neighbour", CALIBRATE, calib_run);
        `PULSE(calib_fail)
        check("second rail is CALERR", ERROR, !injen);
        cycles(1);
        check("CALERR held", ERROR, calerr && code_freeze);
        cycles(50);
        check("error stays without a restart", ERROR, calerr);

        // mode changes
        mode = 2'd1;
        cycles(4);
        check("free-run", FREERUN, code_freerun && !injen && !calib_run);
        mode = 2'd2;
        cycles(4);
        check("bypass", BYPASS, !injen && code_freeze);
        mode = 2'd0;
        cycles(4);
        check("back to normal restarts cold", START, !calerr);
        cycles(66);
        check("band search after the restart", BAND, search_run);
        to_locked();
        check("locked after the restart", LOCKED, lock);
        mode = 2'd3;
        cycles(4);
        check("hold keeps lock, injection and the trim", HOLD, lock && injen && calib_run && calib_freeze);
        mode = 2'd0;
        cycles(4);
        calib_lock = 1'b0;
        check("normal after hold restarts cold", START, !lock && !calib_run);

        // a mode that glitches for one cycle is ignored
        cycles(70);
        @(posedge ck4) #1 mode = 2'd1;
        @(posedge ck4) #1 mode = 2'd0;
        cycles(3);
        check("one-cycle mode glitch ignored", BAND, search_run);

        // loss of reference, then its return
        to_locked();
        lor = 1'b1;
        cycles(2);
        check("LOR clears lock and injection", NOREF, !lock && !injen && code_freeze);
        calib_lock = 1'b0;
        lor = 1'b0;
        cycles(2);
        check("reference return restarts cold", START, 1'b1);

        // rails
        cycles(66);
        search_railed = 1'b1;
        `PULSE(search_done)
        search_railed = 1'b0;
        check("railed band search is CALERR", ERROR, 1'b1);
        mode = 2'd1;
        cycles(4);
        mode = 2'd0;
        cycles(70);
        `PULSE(search_done)
        `PULSE(code_railed)
        check("code rail at an end band is CALERR", ERROR, 1'b1);

        // four failed alignments are CALERR
        mode = 2'd2;
        cycles(4);
        mode = 2'd0;
        cycles(70);
        `PULSE(search_done)
        for (int attempt = 0; attempt < 3; attempt++) begin
            `PULSE(acquire_done)
            `PULSE(align_failed)
            check($sformatf("failed alignment %0d retries", attempt + 1), ACQUIRE, 1'b1);
        end
        `PULSE(acquire_done)
        `PULSE(align_failed)
        check("fourth failed alignment is CALERR", ERROR, 1'b1);

        // asynchronous reset
        #3 rst_n = 1'b0;
        #1;
        check("reset without a clock", START, !injen && !lock && !calerr);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "sequencer testbench failed");
        $display("PASS");
        $finish;
    end

endmodule
