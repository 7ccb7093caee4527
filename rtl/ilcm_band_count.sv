// ----------------------------------------------------------------------------
// ilcm_band_count.sv    D64 edge counter with a CK4 window handshake
// ----------------------------------------------------------------------------
// D64 and CK4 run at the same rate at target, so D64 is counted in its own
// domain and never sampled on CK4. The window opens and closes through a
// synchronised level, and the count crosses back only after the D64 side has
// frozen it and said so through a second synchronised level.

module ilcm_band_count #(
    parameter int WINDOW  = 256,             // CK4 cycles, 1,024 reference cycles
    parameter int TIMEOUT = 64,              // CK4 cycles to wait for D64's answer
    parameter int CW      = 10
) (
    input  logic          ck4,
    input  logic          rst_ck4_n,
    input  logic          d64,
    input  logic          rst_d64_n,
    input  logic          start,
    input  logic          cancel,
    output logic          done,
    output logic [CW-1:0] count
);

    // ------------------------------------------------------------------------
    // CK4 side
    // ------------------------------------------------------------------------
    typedef enum logic [1:0] {IDLE, PREPARE, OPEN, CLOSE} phase_t;

    localparam int TW = $clog2(WINDOW + 1);

    phase_t        phase;
    logic [TW-1:0] timer;
    logic          enable;
    logic          answered;
    logic          frozen_sync;
    logic [CW-1:0] d64_count;

    always_ff @(posedge ck4 or negedge rst_ck4_n) begin
        if (!rst_ck4_n) begin
            phase    <= IDLE;
            timer    <= '0;
            enable   <= 1'b0;
            answered <= 1'b0;
            done     <= 1'b0;
            count    <= '0;
        end else begin
            done <= 1'b0;
            if (cancel) begin
                phase  <= IDLE;
                enable <= 1'b0;
            end else case (phase)
                IDLE: if (start) begin
                    phase    <= PREPARE;
                    timer    <= '0;
                    answered <= 1'b0;
                end

                // After a cancelled window the D64 side must freeze before
                // the next one opens, or it would count on from the old value.
                PREPARE: begin
                    if (frozen_sync || timer == TW'(TIMEOUT)) begin
                        phase  <= OPEN;
                        enable <= 1'b1;
                        timer  <= '0;
                    end else begin
                        timer <= timer + 1'b1;
                    end
                end

                // D64 must drop its frozen flag while the window is open, or
                // the count on the way back would be the previous window's.
                OPEN: begin
                    if (!frozen_sync) answered <= 1'b1;
                    if (timer == TW'(WINDOW - 1)) begin
                        phase  <= CLOSE;
                        enable <= 1'b0;
                        timer  <= '0;
                    end else begin
                        timer <= timer + 1'b1;
                    end
                end

                // A core that does not oscillate never answers and reads as
                // a zero count, the slowest possible band.
                CLOSE: begin
                    if (answered && frozen_sync) begin
                        phase <= IDLE;
                        done  <= 1'b1;
                        count <= d64_count;
                    end else if (timer == TW'(TIMEOUT)) begin
                        phase <= IDLE;
                        done  <= 1'b1;
                        count <= '0;
                    end else begin
                        timer <= timer + 1'b1;
                    end
                end

                default: phase <= IDLE;
            endcase
        end
    end

    // ------------------------------------------------------------------------
    // D64 side
    // ------------------------------------------------------------------------
    logic enable_meta;
    logic enable_sync;
    logic frozen;

    always_ff @(posedge d64 or negedge rst_d64_n) begin
        if (!rst_d64_n) begin
            enable_meta <= 1'b0;
            enable_sync <= 1'b0;
        end else begin
            enable_meta <= enable;
            enable_sync <= enable_meta;
        end
    end

    always_ff @(posedge d64 or negedge rst_d64_n) begin
        if (!rst_d64_n) begin
            d64_count <= '0;
            frozen    <= 1'b1;
        end else if (enable_sync) begin
            if (frozen) begin
                d64_count <= CW'(1);
                frozen    <= 1'b0;
            end else if (d64_count != '1) begin
                d64_count <= d64_count + 1'b1;
            end
        end else begin
            frozen <= 1'b1;
        end
    end

    // ------------------------------------------------------------------------
    // Frozen flag back to CK4
    // ------------------------------------------------------------------------
    logic frozen_meta;

    always_ff @(posedge ck4 or negedge rst_ck4_n) begin
        if (!rst_ck4_n) begin
            frozen_meta <= 1'b1;
            frozen_sync <= 1'b1;
        end else begin
            frozen_meta <= frozen;
            frozen_sync <= frozen_meta;
        end
    end

endmodule
