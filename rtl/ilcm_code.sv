// ----------------------------------------------------------------------------
// ilcm_code.sv    bank and DAC code registers with band hop
// ----------------------------------------------------------------------------

module ilcm_code #(
    parameter int HOP_CODES = 28,            // codes in one bank step, mid band
    parameter int STEP_GAP  = 4              // CK4 cycles between tracking steps
) (
    input  logic              ck4,
    input  logic              rst_n,

    // band search
    input  logic              search,        // code parked at mid scale
    input  logic              band_load,
    input  logic [3:0]        band_value,

    // acquisition load, any distance, hops when it leaves the range
    input  logic              load,
    input  logic signed [8:0] load_code,

    // tracking steps, rate limited
    input  logic              step_up,
    input  logic              step_down,

    // free-run
    input  logic              freerun,
    input  logic [3:0]        fr_band,
    input  logic [5:0]        fr_code,

    input  logic              freeze,
    output logic [3:0]        band,
    output logic [5:0]        code,
    output logic              hopped,
    output logic              railed
);

    localparam int GW = $clog2(STEP_GAP + 1);

    // ------------------------------------------------------------------------
    // Free-run settings, taken only when steady
    // ------------------------------------------------------------------------
    // The settings cross from PCLK bit by bit, so a value is used only once
    // two successive cycles agree.
    logic [9:0] fr_last;
    logic       fr_steady;

    always_ff @(posedge ck4 or negedge rst_n) begin
        if (!rst_n) fr_last <= '0;
        else        fr_last <= {fr_band, fr_code};
    end

    assign fr_steady = fr_last == {fr_band, fr_code};

    // ------------------------------------------------------------------------
    // Pending tracking step
    // ------------------------------------------------------------------------
    // A step asked for inside the gap waits for it, so no request is lost.
    logic          pending_up;
    logic          pending_down;
    logic [GW-1:0] gap;
    logic          want_up;
    logic          want_down;

    assign want_up   = (step_up   || pending_up)   && gap == '0;
    assign want_down = (step_down || pending_down) && gap == '0 && !want_up;

    // ------------------------------------------------------------------------
    // Targets with hops
    // ------------------------------------------------------------------------
    logic signed [9:0] target;
    logic              target_valid;

    always_comb begin
        target_valid = 1'b1;
        if (load)
            target = 10'(load_code);
        else if (want_up)
            target = 10'(signed'({1'b0, code})) + 10'sd1;
        else if (want_down)
            target = 10'(signed'({1'b0, code})) - 10'sd1;
        else begin
            target       = 10'(signed'({1'b0, code}));
            target_valid = 1'b0;
        end
    end

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------
    always_ff @(posedge ck4 or negedge rst_n) begin
        if (!rst_n) begin
            band         <= 4'd8;
            code         <= 6'd32;
            hopped       <= 1'b0;
            railed       <= 1'b0;
            pending_up   <= 1'b0;
            pending_down <= 1'b0;
            gap          <= '0;
        end else begin
            hopped <= 1'b0;
            railed <= 1'b0;

            if (gap != '0) gap <= gap - 1'b1;

            if (freerun) begin
                if (fr_steady) begin
                    band <= fr_band;
                    code <= fr_code;
                end
                pending_up   <= 1'b0;
                pending_down <= 1'b0;
            end else if (search) begin
                // Each search window runs on the band under trial, so the
                // bank follows the search on every cycle, not only at its end.
                code <= 6'd32;
                if (search || band_load) band <= band_value;
                pending_up   <= 1'b0;
                pending_down <= 1'b0;
            end else if (freeze) begin
                pending_up   <= 1'b0;
                pending_down <= 1'b0;
            end else begin
                if (step_up && !want_up)     pending_up   <= 1'b1;
                else if (want_up)            pending_up   <= 1'b0;
                if (step_down && !want_down) pending_down <= 1'b1;
                else if (want_down)          pending_down <= 1'b0;
                if (want_up || want_down)    gap <= GW'(STEP_GAP - 1);

                // A bank step up is worth HOP_CODES codes, so the code drops
                // by that much and the frequency stays where it was asked.
                if (target_valid && target > 10'sd63) begin
                    if (band == 4'd15) begin
                        code   <= 6'd63;
                        railed <= 1'b1;
                    end else begin
                        band   <= band + 1'b1;
                        code   <= clamp(target - 10'(HOP_CODES));
                        hopped <= 1'b1;
                    end
                end else if (target_valid && target < 10'sd0) begin
                    if (band == 4'd0) begin
                        code   <= 6'd0;
                        railed <= 1'b1;
                    end else begin
                        band   <= band - 1'b1;
                        code   <= clamp(target + 10'(HOP_CODES));
                        hopped <= 1'b1;
                    end
                end else if (target_valid) begin
                    code <= target[5:0];
                end
            end
        end
    end

    function automatic logic [5:0] clamp(input logic signed [9:0] value);
        if (value > 10'sd63)     return 6'd63;
        else if (value < 10'sd0) return 6'd0;
        else                     return value[5:0];
    endfunction

endmodule
