// seq: pll_ctrl's sequencer (start-up, calibration, lock, standby and wake, recalibration).
//
// off -> bias -> vreg -> ring (vint preset to vmid from the cycle en rises, so that it has
//   left the level power-up left on Cint before the band search counts) -> band (band search,
//   vint preset to vmid and to vcal_lo/hi)
//   -> close_nom (divider and PFD reset, vint preset to vmid, trim at NOMINAL_CODE)
//   -> lock_nom (loop closed, 4 good windows) -> trim (hold = 1, PFD in reset: vint stays at
//   the lock point; cal_up then cal_dn, each WINDOW cycles: review L7; cp_en stays 1, since
//   cp_prop's calibration switches are gated by its en, analog/cp_prop.spice) -> close
//   (trimmed code) -> wait_lock (4 good windows) -> locked.
// Standby is taken from locked only (a request in any other state waits): the loop opens on
// the next falling edge (pfd_rst = 1, cp_en = 0, hold = 1), then the divider is held and the
// ring stops (stby_enter -> standby); en, band, trim and the held vint stay. Wake: ring_on = 1,
// VREGWAIT cycles for vring, then div_rst_b rises on a rising ref edge and pfd_rst, cp_en and
// hold are released on the next falling edge, so the first comparison is the next rising
// edge against the first div edge (review R5); one good window relocks (R6).
// Every close is the same alignment: the divider and the PFD held for ALIGN cycles, then
// div_rst_b on a rising edge, the loop on the next falling edge.
// Loss of lock (or no lock within lock_det's acquisition time) recalibrates, at most three
// times; the fourth failure sets cal_fail, cause 4. The count clears after RECAL_CLEAR cycles
// in lock. A calibration failure (no band, no div clock) leaves the loop open (pfd_rst = 1,
// cp_en = 0, hold = 1) with cal_fail and its cause. A trim outside the DAC is no failure: the
// gain is off its aim, not lost, so gain_trim's code (clamped to 0 or 15; NOMINAL_CODE when
// no gain was measured) closes the loop as any trim does (trim -> close -> wait_lock ->
// locked) and trim_sat_set pulses the sticky status bit trim_sat (rtl/regs.sv); cause 3 is
// not raised.
`default_nettype none
module seq #(
    parameter int  BIAS_CYCLES  = 2000, // 40 us (model/cal.py BIAS_CYCLES): vint, preset to vmid
                                        // from en, follows vmid's 50 kHz filter, which reaches
                                        // 1 mV of its end 21.6 ... 29.5 us after en
                                        // (benches/blocks/bias_dc.sp at tt, ss, ff and ss -40 C;
                                        // vref_reg 1 % by 3.3 us); cnt_q holds 2047
    parameter int  VREG_CYCLES  = 32,   // (model/cal.py VREG_CYCLES) 640 ns for vring from 0, ring stopped (an estimate:
                                        // no regulator start-up bench yet)
    parameter int  ALIGN_CYCLES = 16,   // divider reset and vint preset before a close (320 ns)
    parameter int  RECAL_CLEAR  = 2047, // cycles in lock that clear the recalibration count
    parameter bit  CAL_CP_EN    = 1'b1  // cp_prop's calibration switches follow its en
) (
    input  wire        clk_ref,
    input  wire        rst_n,
    // registers
    input  wire        enable,
    input  wire        standby,
    input  wire        manual,
    input  wire        cal_req,
    input  wire        n_changed,
    input  wire [7:0]  vreg_wait,
    input  wire [2:0]  band_man,
    input  wire [3:0]  trim_man,
    // band_search
    output logic       bs_start,
    input  wire        bs_done,
    input  wire        bs_fail,
    input  wire [2:0]  bs_cause,
    input  wire [2:0]  bs_band,
    input  wire [1:0]  bs_preset,
    // gain_trim
    output logic       gt_start,
    input  wire        gt_done,
    input  wire        gt_sat,
    input  wire        gt_timeout,
    input  wire [3:0]  gt_code,
    input  wire        gt_cal_up,
    input  wire        gt_cal_dn,
    // lock_det
    output logic       ld_run,
    output logic       ld_restart,
    output logic       ld_need4,
    input  wire        ld_lock,
    input  wire        ld_lol,
    input  wire        ld_acq_fail,
    // abort of band_search, gain_trim and the count in progress
    output logic       abort,
    // to the core (registered)
    output logic       en,
    output logic       ring_on,
    output logic       pfd_rst,      // falling-edge register
    output logic       cp_en,        // falling-edge register
    output logic       hold,         // falling-edge register
    output logic [1:0] preset,
    output logic       cal_up,
    output logic       cal_dn,
    output logic [2:0] band,
    output logic [3:0] trim,
    output logic       div_rst_b,
    // status
    output logic       lock,
    output logic       cal_done,
    output logic       cal_fail,
    output logic [2:0] cause,
    output logic [3:0] state,
    output logic [1:0] recal_cnt,
    output logic       lol_set,
    output logic       trim_sat_set  // pulse: the trim just taken saturated
);
    localparam logic [3:0]
        S_OFF = 4'd0, S_BIAS = 4'd1, S_VREG = 4'd2, S_RING = 4'd3, S_BAND = 4'd4,
        S_CLOSE_NOM = 4'd5, S_LOCK_NOM = 4'd6, S_TRIM = 4'd7, S_CLOSE = 4'd8,
        S_WAIT_LOCK = 4'd9, S_LOCKED = 4'd10, S_STBY_ENTER = 4'd11, S_STANDBY = 4'd12,
        S_WAKE = 4'd13, S_FAIL = 4'd14, S_RECAL = 4'd15;
    localparam logic [3:0] NOMINAL = 4'd3;          // model/cal.py NOMINAL_CODE
    localparam logic [1:0] PRE_NONE = 2'd0, PRE_VMID = 2'd1;

    logic [3:0]  st_q, prev_q;
    logic [10:0] cnt_q;
    logic [2:0]  band_q;           // calibrated band
    logic [3:0]  trim_q;           // calibrated trim
    logic        need4_q;          // 4 good windows (cold start) or 1 (after a wake)
    logic        chan_pend_q;      // N changed during standby: calibrate at wake
    logic        fail_q, done_q;
    logic [2:0]  cause_q;
    logic [1:0]  recal_q;

    wire entering = (st_q != prev_q);
    wire busy_st  = (st_q == S_BAND) || (st_q == S_CLOSE_NOM) || (st_q == S_LOCK_NOM) ||
                    (st_q == S_TRIM) || (st_q == S_CLOSE) || (st_q == S_WAIT_LOCK) ||
                    (st_q == S_LOCKED) || (st_q == S_FAIL) || (st_q == S_RECAL);
    wire sleep_st = (st_q == S_STBY_ENTER) || (st_q == S_STANDBY) || (st_q == S_WAKE);
    wire restart  = busy_st && (cal_req || n_changed);
    wire attempt_failed = ((st_q == S_LOCK_NOM) || (st_q == S_WAIT_LOCK)) && ld_acq_fail
                        || (st_q == S_LOCKED) && ld_lol;

    // ---- state ----
    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            st_q <= S_OFF;      prev_q <= S_OFF;     cnt_q <= '0;
            band_q <= '0;       trim_q <= NOMINAL;   need4_q <= 1'b1;
            chan_pend_q <= 1'b0;
            fail_q <= 1'b0;     done_q <= 1'b0;      cause_q <= '0;   recal_q <= '0;
            lol_set <= 1'b0;    trim_sat_set <= 1'b0;
        end else begin
            prev_q  <= st_q;
            lol_set <= 1'b0;
            trim_sat_set <= 1'b0;
            // cycles in this state (0 in the cycle that enters it), saturating
            cnt_q   <= entering ? 11'd1 : (cnt_q == 11'h7FF ? cnt_q : cnt_q + 1'b1);
            if (!enable) begin
                st_q <= S_OFF;  fail_q <= 1'b0;  cause_q <= '0;  done_q <= 1'b0;
                recal_q <= '0;  chan_pend_q <= 1'b0;  need4_q <= 1'b1;
            end else if (restart) begin
                st_q <= S_RECAL;  fail_q <= 1'b0;  cause_q <= '0;  recal_q <= '0;
                need4_q <= 1'b1;
            end else if (attempt_failed) begin
                if (st_q == S_LOCKED) lol_set <= 1'b1;
                need4_q <= 1'b1;
                if (recal_q == 2'd3) begin
                    st_q <= S_FAIL;  fail_q <= 1'b1;  cause_q <= 3'd4;
                end else begin
                    st_q <= S_RECAL;  recal_q <= recal_q + 1'b1;
                end
            end else begin
                if (sleep_st && n_changed) chan_pend_q <= 1'b1;
                case (st_q)
                    S_OFF:   st_q <= S_BIAS;
                    S_BIAS:  if (!entering && cnt_q >= BIAS_CYCLES - 1) st_q <= S_VREG;
                    S_VREG:  if (!entering && cnt_q >= VREG_CYCLES - 1) st_q <= S_RING;
                    S_RING:  if (!entering && cnt_q >= 11'(vreg_wait))
                                 st_q <= manual ? S_CLOSE_NOM : S_BAND;
                    S_RECAL: st_q <= manual ? S_CLOSE_NOM : S_BAND;
                    S_BAND: begin
                        if (entering) done_q <= 1'b0;
                        if (bs_done) begin
                            band_q <= bs_band;
                            if (bs_fail) begin
                                st_q <= S_FAIL;  fail_q <= 1'b1;  cause_q <= bs_cause;
                            end else
                                st_q <= S_CLOSE_NOM;
                        end
                    end
                    S_CLOSE_NOM:
                        if (!entering && cnt_q >= ALIGN_CYCLES - 1)
                            st_q <= manual ? S_WAIT_LOCK : S_LOCK_NOM;
                    S_LOCK_NOM: if (!entering && ld_lock) st_q <= S_TRIM;
                    S_TRIM:
                        if (gt_done) begin
                            trim_q <= gt_code;
                            if (gt_timeout) begin
                                st_q <= S_FAIL;  fail_q <= 1'b1;  cause_q <= 3'd2;
                            end else begin   // a saturated code closes the loop too
                                st_q <= S_CLOSE;  done_q <= 1'b1;  trim_sat_set <= gt_sat;
                            end
                        end
                    S_CLOSE:
                        if (!entering && cnt_q >= ALIGN_CYCLES - 1) st_q <= S_WAIT_LOCK;
                    S_WAIT_LOCK: if (!entering && ld_lock) st_q <= S_LOCKED;
                    S_LOCKED: begin
                        if (!entering && cnt_q >= RECAL_CLEAR) recal_q <= '0;
                        if (standby) st_q <= S_STBY_ENTER;
                    end
                    S_STBY_ENTER: st_q <= S_STANDBY;
                    S_STANDBY:    if (!standby) st_q <= S_WAKE;
                    S_WAKE:
                        if (!entering && cnt_q >= 11'(vreg_wait)) begin
                            if (chan_pend_q) begin
                                st_q <= S_RECAL;  chan_pend_q <= 1'b0;  recal_q <= '0;
                            end else begin
                                st_q <= S_WAIT_LOCK;  need4_q <= 1'b0;
                            end
                        end
                    default: ;   // S_FAIL: until calibrate, a new N or enable = 0
                endcase
            end
        end

    // ---- outputs: a registered function of the state ----
    logic       en_c, ring_c, divr_c, loop_c, cpen_c, cu_c, cd_c;
    logic [1:0] pre_c;
    logic [2:0] band_c;
    logic [3:0] trim_c;
    always_comb begin
        en_c   = (st_q != S_OFF);
        ring_c = (st_q != S_OFF) && (st_q != S_BIAS) && (st_q != S_VREG) && (st_q != S_STANDBY);
        divr_c = 1'b1;
        loop_c = 1'b0;            // 1: PFD running, pumps on, hold open
        cpen_c = 1'b0;
        pre_c  = PRE_NONE;
        cu_c   = 1'b0;
        cd_c   = 1'b0;
        band_c = manual ? band_man : band_q;
        trim_c = manual ? trim_man : trim_q;
        case (st_q)
            S_OFF, S_STANDBY, S_WAKE: divr_c = 1'b0;
            S_BIAS, S_VREG, S_RING: begin   // vint to vmid from en on: the band search's
                divr_c = 1'b0;              // first count starts at its preset (P1)
                pre_c  = PRE_VMID;
            end
            S_BAND: begin
                pre_c  = bs_preset;
                band_c = bs_band;
                trim_c = NOMINAL;
            end
            S_CLOSE_NOM: begin
                divr_c = 1'b0;
                pre_c  = PRE_VMID;
                if (!manual) trim_c = NOMINAL;
            end
            S_LOCK_NOM: begin
                loop_c = 1'b1;
                trim_c = NOMINAL;
            end
            S_TRIM: begin
                cpen_c = CAL_CP_EN;
                cu_c   = gt_cal_up;
                cd_c   = gt_cal_dn;
                trim_c = NOMINAL;
            end
            S_CLOSE:                divr_c = 1'b0;
            S_WAIT_LOCK, S_LOCKED:  loop_c = 1'b1;
            default: ;
        endcase
    end

    logic loop_q, cpen_q;
    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            en <= 1'b0;  ring_on <= 1'b0;  div_rst_b <= 1'b0;  preset <= PRE_NONE;
            cal_up <= 1'b0;  cal_dn <= 1'b0;  band <= '0;  trim <= NOMINAL;
            loop_q <= 1'b0;  cpen_q <= 1'b0;
            lock <= 1'b0;
        end else begin
            en <= en_c;  ring_on <= ring_c;  div_rst_b <= divr_c;  preset <= pre_c;
            cal_up <= cu_c;  cal_dn <= cd_c;  band <= band_c;  trim <= trim_c;
            loop_q <= loop_c;  cpen_q <= loop_c | cpen_c;
            lock <= (st_q == S_LOCKED) && ld_lock;
        end

    // the loop opens and closes on the falling edge after the rising edge that decided it
    always_ff @(negedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            pfd_rst <= 1'b1;
            cp_en   <= 1'b0;
            hold    <= 1'b1;
        end else begin
            pfd_rst <= !loop_q;
            cp_en   <= cpen_q;
            hold    <= !loop_q;
        end

    // ---- to the other blocks ----
    assign bs_start   = entering && (st_q == S_BAND);
    assign gt_start   = entering && (st_q == S_TRIM);
    assign ld_run     = (st_q == S_LOCK_NOM) || (st_q == S_WAIT_LOCK) || (st_q == S_LOCKED);
    assign ld_restart = entering && ((st_q == S_LOCK_NOM) || (st_q == S_WAIT_LOCK));
    assign ld_need4   = need4_q;
    assign abort      = !enable || (st_q == S_RECAL) || (st_q == S_OFF);
    assign cal_done   = done_q;
    assign cal_fail   = fail_q;
    assign cause      = cause_q;
    assign state      = st_q;
    assign recal_cnt  = recal_q;
endmodule
`default_nettype wire
