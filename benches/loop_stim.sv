// ----------------------------------------------------------------------------
// loop_stim.sv    loop bench reference, lock-state choice and filter
// ----------------------------------------------------------------------------
// The first reference edge is placed on the free-running tank so that the
// first pulse lands on the transfer's lock point, which keeps the settle
// short. The bench then picks the divider's lock state itself by delaying
// the reference once by whole half output periods, which stands in for
// ALIGN until the sequencer exists.

`timescale 1ps/1fs
`include "loop_params.svh"

module ilcm_loop_stim (
    input  wire [4:0] in_bits,               // tank cks d16i bbi ck4
    output wire [7:0] out_bits               // ref hold code[5:0]
);

    wire tank = in_bits[4];
    wire cks  = in_bits[3];
    wire d16i = in_bits[2];
    wire bbi  = in_bits[1];
    wire ck4  = in_bits[0];

    real period   = `PERIOD_PS;
    real half_out = `PERIOD_PS / 32.0;

    reg  ref_clock = 1'b0;
    reg  hold      = 1'b1;
    wire [5:0] code;

    // ------------------------------------------------------------------------
    // Tracking filter under test
    // ------------------------------------------------------------------------
    ilcm_track track (
        .clk       (ck4),
        .rst_n     (1'b1),
        .hold      (hold),
        .bbi       (bbi),
        .code_init (6'd`CODE_INIT),
        .code      (code)
    );

    // CODE moves on the next time-step grid point after the filter's CK4
    // edge, for the same reason as the reference edges.
    reg  [5:0] code_grid = `CODE_INIT;
    real       code_wait;

    always @(code) begin
        code_wait = ($rtoi($realtime / `TSTEP_PS) + 1) * `TSTEP_PS - $realtime;
        #(code_wait) code_grid = code;
    end

    wire [5:0] code_out = hold ? 6'd`CODE_INIT : code_grid;

    assign out_bits = {ref_clock, hold, code_out};

    // ------------------------------------------------------------------------
    // Tank period and D16I against CKS
    // ------------------------------------------------------------------------
    real t_tank     = 0.0;
    real tank_period = 0.0;
    real t_cks      = 0.0;
    real offset     = -1.0;

    always @(posedge tank) begin
        if (t_tank > 0.0)
            tank_period = $realtime - t_tank;
        t_tank = $realtime;
    end

    always @(posedge cks) t_cks = $realtime;
    always @(posedge d16i) if (t_cks > 0.0) offset = $realtime - t_cks;

    // ------------------------------------------------------------------------
    // Reference
    // ------------------------------------------------------------------------
    integer cycle = 0;
    integer steps;
    integer events;
    real    first_edge;
    real    shift;
    real    step;

    initial begin
        events = $fopen("loop_events.txt", "w");

        // first edge on the free-running tank
        #(`START_PS);
        @(posedge tank);
        if (tank_period < half_out || tank_period > 4.0 * half_out) begin
            $fdisplay(events, "error tank period %.3f ps", tank_period);
            $fflush(events);
            $finish;
        end
        // Edges sit on the time-step grid, because a bridge event a hair
        // away from a time point stops the transient (time step too small).
        first_edge = t_tank - `ALIGN_PS;
        while (first_edge < $realtime + 20.0)
            first_edge = first_edge + tank_period;
        first_edge = $rtoi(first_edge / `TSTEP_PS + 0.5) * `TSTEP_PS;
        $fdisplay(events, "tank_period_ps %.4f", tank_period);
        $fdisplay(events, "first_edge_ps %.3f", first_edge);
        $fflush(events);
        #(first_edge - $realtime);

        forever begin
            ref_clock = 1'b1;
            cycle = cycle + 1;
            $fdisplay(events, "cycle %0d %.3f votes %0d code %0d bbi %0d", cycle, $realtime,
                      track.votes, code_out, bbi);
            if (cycle == `SETTLE_CYCLES + 1) begin
                hold = 1'b0;
                $fdisplay(events, "t0_ps %.3f", $realtime);
            end
            $fflush(events);

            #(period / 2.0);
            ref_clock = 1'b0;
            if (cycle == 2) begin
                if (offset < 0.0) begin
                    $fdisplay(events, "error no D16I edge after CKS");
                    $fflush(events);
                    $finish;
                end
                steps = $rtoi(offset / half_out + 0.5) % 32;
                shift = steps * half_out;
                $fdisplay(events, "offset_ps %.3f", offset);
                $fdisplay(events, "half_periods %0d", steps);
                $fflush(events);
                #(period / 2.0 + shift);
            end else if (cycle == `SETTLE_CYCLES) begin
                // Step towards the sampler's decision point, so that a
                // working detector must change its decision.
                step = bbi ? -`STEP_PS : `STEP_PS;
                $fdisplay(events, "step_ps %.3f", step);
                $fflush(events);
                #(period / 2.0 + step);
            end else begin
                #(period / 2.0);
            end
        end
    end

endmodule
