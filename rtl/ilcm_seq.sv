// ----------------------------------------------------------------------------
// ilcm_seq.sv    start-up and mode sequencer
// ----------------------------------------------------------------------------

module ilcm_seq #(
    parameter int START_WAIT = 64,           // CK4 cycles of bias and core settling
    parameter int RETRIES    = 4             // failed alignments before CALERR
) (
    input  logic       ck4,
    input  logic       rst_n,
    input  logic [1:0] mode,                 // synchronised CTRL.MODE
    input  logic       lor,                  // synchronised

    input  logic       search_done,
    input  logic       search_railed,
    input  logic       acquire_done,
    input  logic       align_found,
    input  logic       align_failed,
    input  logic       calib_gate,
    input  logic       calib_lock,
    input  logic       calib_fail,
    input  logic       calib_fail_high,
    input  logic       calib_lost,
    input  logic       code_hopped,
    input  logic       code_railed,

    output logic       search_run,
    output logic       acquire_run,
    output logic       align_run,
    output logic       align_neighbour,
    output logic       align_earlier,
    output logic       calib_run,
    output logic       calib_freeze,
    output logic       code_search,
    output logic       code_freerun,
    output logic       code_freeze,
    output logic       injen,
    output logic       lock,
    output logic       calerr,
    output logic [3:0] state
);

    // ------------------------------------------------------------------------
    // States, as read in STATUS.STATE
    // ------------------------------------------------------------------------
    typedef enum logic [3:0] {
        START     = 4'd0,
        BAND      = 4'd1,
        ACQUIRE   = 4'd2,
        ALIGN     = 4'd3,
        CALIBRATE = 4'd4,
        LOCKED    = 4'd5,
        FREERUN   = 4'd6,
        BYPASS    = 4'd7,
        HOLD      = 4'd8,
        ERROR     = 4'd9,
        NOREF     = 4'd10
    } state_t;

    localparam logic [1:0] MODE_NORMAL  = 2'd0;
    localparam logic [1:0] MODE_FREERUN = 2'd1;
    localparam logic [1:0] MODE_BYPASS  = 2'd2;

    localparam int WW = $clog2(START_WAIT + 1);
    localparam int RW = $clog2(RETRIES + 1);

    state_t        current;
    logic [WW-1:0] wait_count;
    logic [RW-1:0] retries;
    logic          neighbour_tried;
    logic          calibrating;              // calibration or its locked loop owns the trim

    // ------------------------------------------------------------------------
    // Mode in effect
    // ------------------------------------------------------------------------
    // The two mode bits cross from PCLK separately, so a new mode counts only
    // after two equal cycles.
    logic [1:0] mode_last;
    logic [1:0] mode_used;
    logic       mode_change;

    always_ff @(posedge ck4 or negedge rst_n) begin
        if (!rst_n) begin
            mode_last <= MODE_NORMAL;
            mode_used <= MODE_NORMAL;
        end else begin
            mode_last <= mode;
            if (mode == mode_last) mode_used <= mode;
        end
    end

    assign mode_change = mode == mode_last && mode != mode_used;

    function automatic state_t entry(input logic [1:0] selected);
        case (selected)
            MODE_NORMAL:  return START;
            MODE_FREERUN: return FREERUN;
            MODE_BYPASS:  return BYPASS;
            default:      return HOLD;
        endcase
    endfunction

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    always_ff @(posedge ck4 or negedge rst_n) begin
        if (!rst_n) begin
            current         <= START;
            wait_count      <= '0;
            retries         <= '0;
            neighbour_tried <= 1'b0;
            calibrating     <= 1'b0;
            calerr          <= 1'b0;
            align_neighbour <= 1'b0;
            align_earlier   <= 1'b0;
        end else begin
            align_neighbour <= 1'b0;

            if (lor) begin
                current     <= NOREF;
                calibrating <= 1'b0;
            end else if (mode_change || current == NOREF) begin
                current     <= entry(mode_change ? mode : mode_used);
                wait_count  <= '0;
                calibrating <= calibrating && mode == 2'd3 && mode_change;
            end else case (current)
                START: begin
                    calerr          <= 1'b0;
                    retries         <= '0;
                    neighbour_tried <= 1'b0;
                    if (wait_count == WW'(START_WAIT)) current <= BAND;
                    else wait_count <= wait_count + 1'b1;
                end

                BAND: if (search_done) begin
                    if (search_railed) current <= ERROR;
                    else               current <= ACQUIRE;
                end

                ACQUIRE: begin
                    if (code_railed)       current <= ERROR;
                    else if (acquire_done) current <= ALIGN;
                end

                // A neighbour move arrives here from a failed calibration
                ALIGN: begin
                    if (align_found) begin
                        current     <= CALIBRATE;
                        calibrating <= 1'b1;
                    end else if (align_failed) begin
                        if (retries == RW'(RETRIES - 1)) current <= ERROR;
                        else                             current <= ACQUIRE;
                        retries <= retries + 1'b1;
                    end
                end

                CALIBRATE: begin
                    if (code_railed) begin
                        current     <= ERROR;
                        calibrating <= 1'b0;
                    end else if (code_hopped) begin
                        current         <= ACQUIRE;
                        calibrating     <= 1'b0;
                        neighbour_tried <= 1'b0;
                    end else if (calib_lock) begin
                        current         <= LOCKED;
                        retries         <= '0;
                        neighbour_tried <= 1'b0;
                    end else if (calib_fail && !neighbour_tried) begin
                        current         <= ALIGN;
                        calibrating     <= 1'b0;
                        neighbour_tried <= 1'b1;
                        align_neighbour <= 1'b1;
                        align_earlier   <= calib_fail_high;
                    end else if (calib_fail) begin
                        current     <= ERROR;
                        calibrating <= 1'b0;
                    end else if (calib_lost) begin
                        if (retries == RW'(RETRIES - 1)) current <= ERROR;
                        else                             current <= ACQUIRE;
                        retries         <= retries + 1'b1;
                        calibrating     <= 1'b0;
                        neighbour_tried <= 1'b0;
                    end
                end

                LOCKED: begin
                    if (code_railed) begin
                        current     <= ERROR;
                        calibrating <= 1'b0;
                    end else if (code_hopped || calib_lost) begin
                        current     <= ACQUIRE;
                        calibrating <= 1'b0;
                    end
                end

                ERROR: begin
                    calerr      <= 1'b1;
                    calibrating <= 1'b0;
                end

                default: ;
            endcase
        end
    end

    // ------------------------------------------------------------------------
    // Controls
    // ------------------------------------------------------------------------
    assign state        = current;
    assign search_run   = current == BAND;
    assign acquire_run  = current == ACQUIRE;
    assign align_run    = current == ALIGN || current == CALIBRATE || current == LOCKED;
    assign calib_run    = calibrating && (current == CALIBRATE || current == LOCKED || current == HOLD);
    assign calib_freeze = current == HOLD;
    assign code_search  = current == BAND;
    assign code_freerun = current == FREERUN;
    assign code_freeze  = current == HOLD || current == BYPASS || current == ERROR
                          || current == NOREF || current == START;
    assign injen        = (current == ALIGN || current == CALIBRATE || current == LOCKED
                           || current == HOLD) && !calib_gate;
    assign lock         = calib_lock && (current == LOCKED || current == HOLD);

endmodule
