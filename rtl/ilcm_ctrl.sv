// ----------------------------------------------------------------------------
// ilcm_ctrl.sv    injection-locked multiplier control, top level
// ----------------------------------------------------------------------------

module ilcm_ctrl (
    input  logic        ck4,
    input  logic        d64,
    input  logic        pclk,
    input  logic        rst_n,
    input  logic        bbi,
    input  logic        bbq,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,
    output logic [3:0]  band,
    output logic [5:0]  code,
    output logic [5:0]  trim,
    output logic        injen,
    output logic        pol,
    output logic        slip,
    output logic        byp,
    output logic        lock,
    output logic        lor
);

    // ------------------------------------------------------------------------
    // Resets
    // ------------------------------------------------------------------------
    logic rst_ck4_n;
    logic rst_d64_n;
    logic rst_pclk_n;

    ilcm_reset_sync ck4_reset  (.clk(ck4),  .rst_n(rst_n), .rst_n_sync(rst_ck4_n));
    ilcm_reset_sync d64_reset  (.clk(d64),  .rst_n(rst_n), .rst_n_sync(rst_d64_n));
    ilcm_reset_sync pclk_reset (.clk(pclk), .rst_n(rst_n), .rst_n_sync(rst_pclk_n));

    // ------------------------------------------------------------------------
    // Registers and loss of reference
    // ------------------------------------------------------------------------
    logic [1:0] mode;
    logic [3:0] fr_band;
    logic [5:0] fr_code;
    logic       inj_allow;
    // CTRL.RESTART is decoded but the sequencer does not take it yet.
    /* verilator lint_off UNUSEDSIGNAL */
    logic       restart_toggle;
    /* verilator lint_on UNUSEDSIGNAL */
    logic       calerr;
    logic [3:0] state;

    ilcm_regs regs (
        .pclk      (pclk),
        .rst_n     (rst_pclk_n),
        .psel      (psel),
        .penable   (penable),
        .pwrite    (pwrite),
        .paddr     (paddr),
        .pwdata    (pwdata),
        .prdata    (prdata),
        .pready    (pready),
        .pslverr   (pslverr),
        .band      (band),
        .code      (code),
        .trim      (trim),
        .lock      (lock),
        .lor       (lor),
        .calerr    (calerr),
        .state     (state),
        .mode      (mode),
        .fr_band   (fr_band),
        .fr_code   (fr_code),
        .byp       (byp),
        .inj_allow      (inj_allow),
        .restart_toggle (restart_toggle)
    );

    ilcm_lor lor_detect (.d64(d64), .ck4(ck4), .rst_n(rst_n), .lor(lor));

    // ------------------------------------------------------------------------
    // Synchronisers into CK4
    // ------------------------------------------------------------------------
    // BBI and BBQ change just after each reference edge, after the CK4 edge
    // that shares it, so the first flop takes the previous edge's decision.
    logic       bbi_sync;
    logic       bbq_sync;
    logic       lor_sync;
    logic [1:0] mode_sync;
    logic [3:0] fr_band_sync;
    logic [5:0] fr_code_sync;

    ilcm_sync #(.W(2))  sampler_sync (.clk(ck4), .rst_n(rst_ck4_n), .d({bbi, bbq}),
                                      .q({bbi_sync, bbq_sync}));
    ilcm_sync #(.W(3))  control_sync (.clk(ck4), .rst_n(rst_ck4_n), .d({lor, mode}),
                                      .q({lor_sync, mode_sync}));
    ilcm_sync #(.W(10)) freerun_sync (.clk(ck4), .rst_n(rst_ck4_n), .d({fr_band, fr_code}),
                                      .q({fr_band_sync, fr_code_sync}));

    // ------------------------------------------------------------------------
    // Core
    // ------------------------------------------------------------------------
    logic              search_run;
    logic              acquire_run;
    logic              align_run;
    logic              align_neighbour;
    logic              align_earlier;
    logic              calib_run;
    logic              calib_freeze;
    logic              code_search;
    logic              code_freerun;
    logic              code_freeze;
    logic              core_injen;
    logic              core_lock;

    logic              count_start;
    logic              count_done;
    logic [9:0]        count;
    logic [3:0]        search_band;
    logic              search_done;
    logic              search_railed;
    logic              acquire_load;
    logic signed [8:0] acquire_code;
    logic              acquire_done;
    logic              align_found;
    logic              align_failed;
    logic              calib_gate;
    logic              calib_up;
    logic              calib_down;
    logic              calib_lock;
    logic              calib_fail;
    logic              calib_fail_high;
    logic              calib_lost;
    logic              code_hopped;
    logic              code_railed;

    ilcm_seq seq (
        .ck4             (ck4),
        .rst_n           (rst_ck4_n),
        .mode            (mode_sync),
        .lor             (lor_sync),
        .search_done     (search_done),
        .search_railed   (search_railed),
        .acquire_done    (acquire_done),
        .align_found     (align_found),
        .align_failed    (align_failed),
        .calib_gate      (calib_gate),
        .calib_lock      (calib_lock),
        .calib_fail      (calib_fail),
        .calib_fail_high (calib_fail_high),
        .calib_lost      (calib_lost),
        .code_hopped     (code_hopped),
        .code_railed     (code_railed),
        .search_run      (search_run),
        .acquire_run     (acquire_run),
        .align_run       (align_run),
        .align_neighbour (align_neighbour),
        .align_earlier   (align_earlier),
        .calib_run       (calib_run),
        .calib_freeze    (calib_freeze),
        .code_search     (code_search),
        .code_freerun    (code_freerun),
        .code_freeze     (code_freeze),
        .injen           (core_injen),
        .lock            (core_lock),
        .calerr          (calerr),
        .state           (state)
    );

    ilcm_band_count band_count (
        .ck4       (ck4),
        .rst_ck4_n (rst_ck4_n),
        .d64       (d64),
        .rst_d64_n (rst_d64_n),
        .start     (count_start),
        .cancel    (!search_run),
        .done      (count_done),
        .count     (count)
    );

    ilcm_band_search band_search (
        .ck4         (ck4),
        .rst_n       (rst_ck4_n),
        .run         (search_run),
        .count_start (count_start),
        .count_done  (count_done),
        .count       (count),
        .band        (search_band),
        .done        (search_done),
        .railed      (search_railed)
    );

    ilcm_acquire acquire (
        .ck4       (ck4),
        .rst_n     (rst_ck4_n),
        .run       (acquire_run),
        .bbi       (bbi_sync),
        .bbq       (bbq_sync),
        .code      (code),
        .load      (acquire_load),
        .load_code (acquire_code),
        .done      (acquire_done)
    );

    ilcm_align align (
        .ck4       (ck4),
        .rst_n     (rst_ck4_n),
        .run       (align_run),
        .neighbour (align_neighbour),
        .earlier   (align_earlier),
        .bbi       (bbi_sync),
        .bbq       (bbq_sync),
        .pol       (pol),
        .slip      (slip),
        .found     (align_found),
        .failed    (align_failed)
    );

    ilcm_calib calib (
        .ck4       (ck4),
        .rst_n     (rst_ck4_n),
        .run       (calib_run),
        .freeze    (calib_freeze),
        .bbi       (bbi_sync),
        .bbq       (bbq_sync),
        .gate      (calib_gate),
        .trim      (trim),
        .code_up   (calib_up),
        .code_down (calib_down),
        .lock      (calib_lock),
        .fail      (calib_fail),
        .fail_high (calib_fail_high),
        .lost      (calib_lost)
    );

    ilcm_code code_register (
        .ck4        (ck4),
        .rst_n      (rst_ck4_n),
        .search     (code_search),
        .band_load  (search_done),
        .band_value (search_band),
        .load       (acquire_load),
        .load_code  (acquire_code),
        .step_up    (calib_up),
        .step_down  (calib_down),
        .freerun    (code_freerun),
        .fr_band    (fr_band_sync),
        .fr_code    (fr_code_sync),
        .freeze     (code_freeze),
        .band       (band),
        .code       (code),
        .hopped     (code_hopped),
        .railed     (code_railed)
    );

    // ------------------------------------------------------------------------
    // Outputs that must act without the reference
    // ------------------------------------------------------------------------
    // CK4 stops with REF, so LOR from the D64 domain clears LOCK and INJEN
    // at once rather than through the stopped core.
    assign injen = inj_allow & ~lor & core_injen;
    assign lock  = core_lock & ~lor;

endmodule
