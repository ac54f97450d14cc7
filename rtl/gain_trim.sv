// gain_trim: the proportional-gain trim at the lock point, exactly model/cal.py trim_code.
//
// With vint held at the lock point (seq: hold = 1, PFD in reset), cp_prop's calibration mode
// drives Ip/4 into Rp: cal_up, then cal_dn, each counted over WINDOW cycles. The difference
// dc = count(cal_up) - count(cal_dn) is proportional to Kvp Ip Rp / N, the loop's own gain
// (review R2, L7). Ip = (F + code) units (F = DAC_FIXED_UNITS = 3), measured at
// NOMINAL_CODE = 3, so the code is the k in 0 ... 15 that minimises
// |(F + k) dc - (F + 3) dct| (the lower k on a tie), found in 16 cycles by adding dc to
// (F + k) dc at each step: an ideal unit count beyond the DAC gives its nearer end, 0 or 15.
// sat when dc <= 0 or the ideal unit count lies more than half a unit outside the DAC:
// 2 (F + 3) dct < (2F - 1) dc or > (2F + 31) dc. With dc <= 0 no gain was measured: no
// search, the code is NOMINAL_CODE, the code the loop has just locked with.
`default_nettype none
module gain_trim #(
    parameter int W = 12
) (
    input  wire          clk_ref,
    input  wire          rst_n,
    input  wire          abort,        // back to idle at once
    input  wire          start,        // pulse
    input  wire [7:0]    dct,          // target count difference (register, default 40)
    output logic         meas_start,   // to freq_count
    input  wire          meas_done,
    input  wire [W-1:0]  meas_count,
    input  wire          meas_timeout,
    output logic         cal_up,
    output logic         cal_dn,
    output logic         busy,
    output logic         done,         // pulse
    output logic         sat,          // code at the DAC's end or no gain (valid with done)
    output logic         timeout,      // no div clock (valid with done)
    output logic [3:0]   code,
    output logic signed [W:0] dc       // last count difference (status / bench)
);
    localparam int F        = 3;     // model/cal.py DAC_FIXED_UNITS
    localparam int NOMINAL  = 3;     // model/cal.py NOMINAL_CODE: the code measured at
    localparam int P        = 21;    // product width: 37 x 4095 < 2^20

    localparam logic [2:0] T_IDLE = 3'd0, T_UP = 3'd1, T_DN = 3'd2, T_CALC = 3'd3,
                           T_SEARCH = 3'd4;
    logic [2:0]   st_q;
    logic [W-1:0] c_up_q;
    logic [3:0]   k_q;
    logic signed [P-1:0] acc_q;      // (F + k) dc
    logic [P-1:0]        best_q;     // smallest error so far

    wire signed [P-1:0] dcx    = {{(P-W-1){dc[W]}}, dc};                  // sign-extended
    wire signed [P-1:0] target = $signed({{(P-11){1'b0}}, 11'(F + NOMINAL) * {3'b0, dct}});
    wire signed [P-1:0] diff   = acc_q - target;
    wire        [P-1:0] err    = diff[P-1] ? -diff : diff;
    wire        no_gain        = (dc <= 0);
    wire        out_of_range   = no_gain
                               || (2 * target < (2 * F - 1) * dcx)
                               || (2 * target > (2 * F + 31) * dcx);

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            st_q       <= T_IDLE;
            c_up_q     <= '0;
            k_q        <= '0;
            acc_q      <= '0;
            best_q     <= '0;
            meas_start <= 1'b0;
            cal_up     <= 1'b0;
            cal_dn     <= 1'b0;
            done       <= 1'b0;
            sat        <= 1'b0;
            timeout    <= 1'b0;
            code       <= 4'(NOMINAL);
            dc         <= '0;
        end else begin
            meas_start <= 1'b0;
            done       <= 1'b0;
            if (abort) begin
                st_q   <= T_IDLE;
                cal_up <= 1'b0;
                cal_dn <= 1'b0;
            end else case (st_q)
                T_IDLE:
                    if (start) begin
                        st_q       <= T_UP;
                        cal_up     <= 1'b1;
                        cal_dn     <= 1'b0;
                        meas_start <= 1'b1;
                        sat        <= 1'b0;
                        timeout    <= 1'b0;
                    end
                T_UP:
                    if (meas_done) begin
                        if (meas_timeout) begin
                            st_q    <= T_IDLE;
                            cal_up  <= 1'b0;
                            done    <= 1'b1;
                            timeout <= 1'b1;
                        end else begin
                            st_q       <= T_DN;
                            c_up_q     <= meas_count;
                            cal_up     <= 1'b0;
                            cal_dn     <= 1'b1;
                            meas_start <= 1'b1;
                        end
                    end
                T_DN:
                    if (meas_done) begin
                        cal_dn <= 1'b0;
                        if (meas_timeout) begin
                            st_q    <= T_IDLE;
                            done    <= 1'b1;
                            timeout <= 1'b1;
                        end else begin
                            st_q <= T_CALC;
                            dc   <= $signed({1'b0, c_up_q}) - $signed({1'b0, meas_count});
                        end
                    end
                T_CALC: begin                    // k = 0: acc = F dc
                    st_q  <= no_gain ? T_IDLE : T_SEARCH;   // no gain: nothing to search,
                    done  <= no_gain;                        // the code stays NOMINAL
                    if (no_gain) code <= 4'(NOMINAL);
                    k_q   <= '0;
                    acc_q <= F * dcx;
                    sat   <= out_of_range;
                end
                T_SEARCH: begin
                    if (k_q == 0 || err < best_q) begin
                        best_q <= err;
                        code   <= k_q;
                    end
                    acc_q <= acc_q + dcx;
                    if (k_q == 4'd15) begin
                        st_q <= T_IDLE;
                        done <= 1'b1;
                    end else
                        k_q <= k_q + 1'b1;
                end
                default: st_q <= T_IDLE;
            endcase
        end
    assign busy = (st_q != T_IDLE);
endmodule
`default_nettype wire
