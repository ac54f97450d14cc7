// pll_ctrl: the control logic of gelhold-synth (clk_ref = the 50 MHz reference).
//
// Outputs drive pll_core's pins of the same names. Blocks: regs (register bus), seq
// (start-up, calibration, lock, standby, wake), band_search and gain_trim (model/cal.py's
// band_search and trim_code, bit for bit), lock_det (32-cycle windows, sticky `wide`) and
// freq_count (Gray counter in the div domain, sampled on ref's falling edge; each count waits
// register SETTLE's cycles after its preset, band or calibration step).
// rst_n resets every flop asynchronously (the div-domain counter too, R7: no unknown output
// with the divider stopped); its release is synchronised to clk_ref.
`default_nettype none
module pll_ctrl #(
    // register SETTLE's reset value: reference cycles from a preset, band or calibration step
    // to the start of a count; the one place it is set in the RTL, equal to model/cal.py
    // SETTLE_CYCLES (tests/test_logic_settle.py)
    parameter int SETTLE_RESET = 96
) (
    input  wire        clk_ref,
    input  wire        rst_n,
    input  wire        div,
    input  wire        wide,
    input  wire [3:0]  addr,
    input  wire [7:0]  wdata,
    input  wire        wr,
    output logic [7:0] rdata,
    output logic       en,
    output logic       ring_on,
    output logic       pfd_rst,
    output logic       cp_en,
    output logic       hold,
    output logic [1:0] preset,
    output logic       cal_up,
    output logic       cal_dn,
    output logic [3:0] trim,
    output logic [2:0] band,
    output logic [4:0] ndiv,
    output logic       div_rst_b,
    output logic       lock,
    output logic       cal_fail
);
    localparam int W = 12;
    if (SETTLE_RESET < 1 || SETTLE_RESET > 255)
        $error("pll_ctrl: SETTLE_RESET does not fit register SETTLE (1 ... 255)");

    // ---- reset: asynchronous assertion, release on clk_ref ----
    logic rs1, rst_sync_n;
    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) {rst_sync_n, rs1} <= 2'b00;
        else        {rst_sync_n, rs1} <= {rs1, 1'b1};

    // ---- registers ----
    logic       enable, standby, manual, cal_req, n_changed;
    logic [2:0] band_man;
    logic [3:0] trim_man;
    logic [1:0] tol;
    logic [7:0] dct, vreg_wait, settle;
    logic       cal_done, lol_set, trim_sat_set;
    logic [2:0] cause;
    logic [3:0] state;
    logic [1:0] recal_cnt;
    logic signed [W:0] dc;

    regs #(.SETTLE_RESET(8'(SETTLE_RESET))) u_regs (
        .clk_ref, .rst_n(rst_sync_n), .addr, .wdata, .wr, .rdata,
        .enable, .standby, .manual, .cal_req, .ndiv, .n_changed, .band_man, .trim_man,
        .tol, .dct, .vreg_wait, .settle,
        .lock, .lol_set, .trim_sat_set, .cal_done, .cal_fail, .cause, .state, .recal_cnt,
        .band_now(band), .trim_now(trim), .dc(dc)
    );

    // ---- divider counting ----
    logic [W-1:0] div_cnt, meas_count;
    logic         div_dead, meas_start, meas_busy, meas_done, meas_timeout;
    logic         abort;
    logic         bs_meas_start, gt_meas_start;
    assign meas_start = bs_meas_start | gt_meas_start;

    freq_count #(.W(W)) u_fc (
        .clk_ref, .rst_n(rst_sync_n), .abort, .div, .div_run(div_rst_b), .div_cnt, .div_dead,
        .settle,
        .meas_start, .meas_busy, .meas_done, .meas_count, .meas_timeout
    );

    // ---- band search ----
    logic       bs_start, bs_busy, bs_done, bs_fail;
    logic [2:0] bs_band, bs_cause;
    logic [1:0] bs_preset;
    band_search #(.W(W)) u_bs (
        .clk_ref, .rst_n(rst_sync_n), .abort, .start(bs_start),
        .meas_start(bs_meas_start), .meas_done, .meas_count, .meas_timeout,
        .band(bs_band), .preset(bs_preset), .busy(bs_busy), .done(bs_done),
        .fail(bs_fail), .cause(bs_cause)
    );

    // ---- gain trim ----
    logic       gt_start, gt_busy, gt_done, gt_sat, gt_timeout, gt_cal_up, gt_cal_dn;
    logic [3:0] gt_code;
    gain_trim #(.W(W)) u_gt (
        .clk_ref, .rst_n(rst_sync_n), .abort, .start(gt_start), .dct,
        .meas_start(gt_meas_start), .meas_done, .meas_count, .meas_timeout,
        .cal_up(gt_cal_up), .cal_dn(gt_cal_dn), .busy(gt_busy), .done(gt_done),
        .sat(gt_sat), .timeout(gt_timeout), .code(gt_code), .dc
    );

    // ---- lock detection ----
    logic ld_run, ld_restart, ld_need4, ld_lock, ld_lol, ld_acq_fail, ld_win_end, ld_win_good;
    lock_det #(.W(W)) u_ld (
        .clk_ref, .rst_n(rst_sync_n), .wide, .div_cnt, .run(ld_run), .restart(ld_restart),
        .need4(ld_need4), .tol, .lock(ld_lock), .lol(ld_lol), .acq_fail(ld_acq_fail),
        .win_end(ld_win_end), .win_good(ld_win_good)
    );

    // ---- sequencer ----
    seq u_seq (
        .clk_ref, .rst_n(rst_sync_n),
        .enable, .standby, .manual, .cal_req, .n_changed, .vreg_wait, .band_man, .trim_man,
        .bs_start, .bs_done, .bs_fail, .bs_cause, .bs_band, .bs_preset,
        .gt_start, .gt_done, .gt_sat, .gt_timeout, .gt_code, .gt_cal_up, .gt_cal_dn,
        .ld_run, .ld_restart, .ld_need4, .ld_lock, .ld_lol, .ld_acq_fail,
        .abort,
        .en, .ring_on, .pfd_rst, .cp_en, .hold, .preset, .cal_up, .cal_dn, .band, .trim,
        .div_rst_b,
        .lock, .cal_done, .cal_fail, .cause, .state, .recal_cnt, .lol_set, .trim_sat_set
    );
endmodule
`default_nettype wire
