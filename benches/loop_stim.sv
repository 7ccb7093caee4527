// ----------------------------------------------------------------------------
// loop_stim.sv    loop bench reference, lock-state choice and filter
// ----------------------------------------------------------------------------
// Bench logic around the IP's tracking filter. It makes the reference, and
// after the settling cycles it delays the reference once by whole half
// output periods, so that CKS lands on the D16I edge the divider already
// has, plus the starting phase error. That stands in for ALIGN, which the
// sequencer will do through POL and SLIP.

`timescale 1ps/1fs
`include "loop_params.svh"

module ilcm_loop_stim (
    input  wire [3:0] in_bits,               // cks d16i bbi ck4
    output wire [7:0] out_bits               // ref hold code[5:0]
);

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

    // The preset drives CODE while the filter is held, so the operating point
    // and the DAC's slow full-scale settling start at the preset code.
    wire [5:0] code_out = hold ? 6'd`CODE_INIT : code;

    assign out_bits = {ref_clock, hold, code_out};

    // ------------------------------------------------------------------------
    // D16I against CKS
    // ------------------------------------------------------------------------
    real t_cks = 0.0;
    real offset = 0.0;

    always @(posedge cks) t_cks = $realtime;
    always @(posedge d16i) offset = $realtime - t_cks;

    // ------------------------------------------------------------------------
    // Reference
    // ------------------------------------------------------------------------
    integer cycle = 0;
    integer steps;
    integer events;
    real    shift;

    initial begin
        events = $fopen("loop_events.txt", "w");
        #(period / 4.0);
        forever begin
            ref_clock = 1'b1;
            cycle = cycle + 1;
            if (cycle == `SETTLE_CYCLES + 1) begin
                hold = 1'b0;
                $fdisplay(events, "t0_ps %.3f", $realtime);
                $fflush(events);
            end
            #(period / 2.0);
            ref_clock = 1'b0;
            if (cycle == `SETTLE_CYCLES) begin
                steps = $rtoi(offset / half_out + 0.5) % 32;
                shift = steps * half_out + `PHASE_ERROR_PS;
                $fdisplay(events, "offset_ps %.3f", offset);
                $fdisplay(events, "half_periods %0d", steps);
                $fdisplay(events, "shift_ps %.3f", shift);
                $fflush(events);
                #(period / 2.0 + shift);
            end else begin
                #(period / 2.0);
            end
        end
    end

endmodule
