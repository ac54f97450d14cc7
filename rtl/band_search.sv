// band_search: the band for the channel, exactly model/cal.py band_search.
//
// Each step asks freq_count for a WINDOW-cycle count with the band and vint preset shown on
// band / preset (seq passes them to the core). Counts fall as the band number rises.
//  1. successive approximation at vmid: keep a trial bit when its count is >= WINDOW;
//  2. nearest of b (counted now if no bit was kept), b - 1, b + 1 (strictly nearer replaces);
//  3. margin from the counts at vcal_lo and vcal_hi: 10 (W - c_lo) >= span and
//     10 (c_hi - W) >= span; else step toward the room until a band has the margin, the step
//     leaves 0 ... 7, or the direction turns back;
//  4. else the band tried that holds the channel with the most room (second review, case 2);
//     none: fail, cause 1 (no band). A count that times out: fail, cause 2 (no div clock).
`default_nettype none
module band_search #(
    parameter int W      = 12,
    parameter int WINDOW = 512
) (
    input  wire          clk_ref,
    input  wire          rst_n,
    input  wire          abort,         // back to idle at once
    input  wire          start,         // pulse
    output logic         meas_start,    // to freq_count
    input  wire          meas_done,
    input  wire [W-1:0]  meas_count,
    input  wire          meas_timeout,
    output logic [2:0]   band,          // band under test, then the result
    output logic [1:0]   preset,        // 1 vmid, 2 vcal_lo, 3 vcal_hi while counting
    output logic         busy,
    output logic         done,          // pulse
    output logic         fail,          // valid with done
    output logic [2:0]   cause          // 0 none, 1 no band, 2 no div clock
);
    localparam logic [1:0] PRE_VMID = 2'd1, PRE_LO = 2'd2, PRE_HI = 2'd3;
    // steps
    localparam logic [2:0] P_SAR = 3'd0, P_B0 = 3'd1, P_NBL = 3'd2, P_NBH = 3'd3,
                           P_MLO = 3'd4, P_MHI = 3'd5;
    localparam logic [1:0] S_IDLE = 2'd0, S_ISSUE = 2'd1, S_WAIT = 2'd2;
    localparam int S = W + 6;              // signed width for 10 x (count difference)

    logic [1:0]   st_q;
    logic [2:0]   ph_q;
    logic [1:0]   bit_q;       // SAR bit index 2, 1, 0
    logic [2:0]   b_q;         // SAR result
    logic         cb_v_q;
    logic [W-1:0] cb_q;
    logic [2:0]   best_q;
    logic [W-1:0] cbest_q;
    logic [2:0]   mb_q;        // band in the margin walk
    logic [W-1:0] clo_q;
    logic signed [1:0] dir_q;  // 0 none yet, -1 faster, +1 slower
    logic         hold_v_q;
    logic [2:0]   hold_b_q;
    logic [W-1:0] hold_r_q;

    localparam logic [W-1:0] WIN_U = WINDOW;
    localparam logic signed [S-1:0] WIN_S = WINDOW;

    // distance of a count from WINDOW
    function automatic logic [W-1:0] off_target(input logic [W-1:0] c);
        off_target = (c >= WIN_U) ? c - WIN_U : WIN_U - c;
    endfunction

    // ---- step 3's evaluation of the band mb_q, from clo_q and the new c_hi ----
    wire signed [S-1:0] c_lo_s  = $signed({{(S-W){1'b0}}, clo_q});
    wire signed [S-1:0] c_hi_s  = $signed({{(S-W){1'b0}}, meas_count});
    wire signed [S-1:0] hold_r_s = $signed({{(S-W){1'b0}}, hold_r_q});
    wire signed [S-1:0] w_s     = WIN_S;
    wire signed [S-1:0] span    = c_hi_s - c_lo_s;
    wire signed [S-1:0] room_lo = w_s - c_lo_s;
    wire signed [S-1:0] room_hi = c_hi_s - w_s;
    wire        margin_ok = (10 * room_lo >= span) && (10 * room_hi >= span);
    wire        holds     = (room_lo >= 0) && (room_hi >= 0);
    wire signed [S-1:0] room = (room_lo < room_hi) ? room_lo : room_hi;
    wire        more_room = holds && (!hold_v_q || room > hold_r_s);
    wire        step_dn   = room_hi < room_lo;          // toward the faster band
    wire        turns     = (dir_q != 0) && (step_dn != (dir_q < 0));
    wire        edge_out  = step_dn ? (mb_q == 3'd0) : (mb_q == 3'd7);
    wire        hv_n      = hold_v_q | more_room;       // holder after this band
    wire [2:0]  hb_n      = more_room ? mb_q : hold_b_q;

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            st_q <= S_IDLE;   ph_q <= P_SAR;   bit_q <= 2'd2;
            b_q <= '0;        cb_v_q <= 1'b0;  cb_q <= '0;
            best_q <= '0;     cbest_q <= '0;   mb_q <= '0;     clo_q <= '0;
            dir_q <= '0;      hold_v_q <= 1'b0; hold_b_q <= '0; hold_r_q <= '0;
            band <= '0;       preset <= PRE_VMID;
            meas_start <= 1'b0; done <= 1'b0;  fail <= 1'b0;   cause <= '0;
        end else begin
            meas_start <= 1'b0;
            done       <= 1'b0;
            if (abort) st_q <= S_IDLE;
            else case (st_q)
                S_IDLE:
                    if (start) begin
                        st_q <= S_ISSUE;  ph_q <= P_SAR;  bit_q <= 2'd2;
                        b_q <= '0;        cb_v_q <= 1'b0;
                        dir_q <= '0;      hold_v_q <= 1'b0;
                        fail <= 1'b0;     cause <= '0;
                    end
                S_ISSUE: begin
                    // set up the next count, skipping neighbours outside 0 ... 7
                    case (ph_q)
                        P_SAR: begin
                            band <= b_q | (3'd1 << bit_q);  preset <= PRE_VMID;
                            meas_start <= 1'b1;             st_q <= S_WAIT;
                        end
                        P_B0: begin
                            band <= b_q;  preset <= PRE_VMID;
                            meas_start <= 1'b1;  st_q <= S_WAIT;
                        end
                        P_NBL:
                            if (b_q == 3'd0) ph_q <= P_NBH;
                            else begin
                                band <= b_q - 1'b1;  preset <= PRE_VMID;
                                meas_start <= 1'b1;  st_q <= S_WAIT;
                            end
                        P_NBH:
                            if (b_q == 3'd7) begin
                                ph_q <= P_MLO;  mb_q <= best_q;
                            end else begin
                                band <= b_q + 1'b1;  preset <= PRE_VMID;
                                meas_start <= 1'b1;  st_q <= S_WAIT;
                            end
                        P_MLO: begin
                            band <= mb_q;  preset <= PRE_LO;
                            meas_start <= 1'b1;  st_q <= S_WAIT;
                        end
                        default: begin   // P_MHI
                            band <= mb_q;  preset <= PRE_HI;
                            meas_start <= 1'b1;  st_q <= S_WAIT;
                        end
                    endcase
                end
                S_WAIT:
                    if (meas_done) begin
                        if (meas_timeout) begin
                            st_q <= S_IDLE;  done <= 1'b1;  fail <= 1'b1;  cause <= 3'd2;
                        end else begin
                            st_q <= S_ISSUE;
                            case (ph_q)
                                P_SAR: begin
                                    if (meas_count >= WIN_U) begin
                                        b_q <= band;  cb_q <= meas_count;  cb_v_q <= 1'b1;
                                    end
                                    if (bit_q != 2'd0) bit_q <= bit_q - 1'b1;
                                    else if (meas_count >= WIN_U) begin
                                        ph_q <= P_NBL;  best_q <= band;  cbest_q <= meas_count;
                                    end else if (cb_v_q) begin
                                        ph_q <= P_NBL;  best_q <= b_q;  cbest_q <= cb_q;
                                    end else
                                        ph_q <= P_B0;
                                end
                                P_B0: begin
                                    ph_q <= P_NBL;  best_q <= b_q;  cbest_q <= meas_count;
                                end
                                P_NBL: begin
                                    if (off_target(meas_count) < off_target(cbest_q)) begin
                                        best_q <= band;  cbest_q <= meas_count;
                                    end
                                    ph_q <= P_NBH;
                                end
                                P_NBH: begin
                                    ph_q <= P_MLO;
                                    if (off_target(meas_count) < off_target(cbest_q)) begin
                                        best_q <= band;  cbest_q <= meas_count;  mb_q <= band;
                                    end else
                                        mb_q <= best_q;
                                end
                                P_MLO: begin
                                    clo_q <= meas_count;  ph_q <= P_MHI;
                                end
                                default: begin   // P_MHI: judge band mb_q
                                    hold_v_q <= hv_n;
                                    hold_b_q <= hb_n;
                                    if (more_room) hold_r_q <= room[W-1:0];
                                    if (margin_ok) begin
                                        st_q <= S_IDLE;  done <= 1'b1;  band <= mb_q;
                                    end else if (turns || edge_out) begin
                                        st_q <= S_IDLE;  done <= 1'b1;
                                        if (hv_n) band <= hb_n;
                                        else begin
                                            band <= best_q;  fail <= 1'b1;  cause <= 3'd1;
                                        end
                                    end else begin
                                        ph_q  <= P_MLO;
                                        dir_q <= step_dn ? -2'sd1 : 2'sd1;
                                        mb_q  <= step_dn ? mb_q - 1'b1 : mb_q + 1'b1;
                                    end
                                end
                            endcase
                        end
                    end
                default: st_q <= S_IDLE;
            endcase
        end
    assign busy = (st_q != S_IDLE);
endmodule
`default_nettype wire
