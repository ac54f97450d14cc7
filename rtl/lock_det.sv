// lock_det: lock and loss-of-lock detection over 32-cycle windows of the reference.
//
// A window is good when the divider made 32 +- tol edges in it (div_cnt comes from the Gray
// counter sampled on ref's falling edge, so div edges within a few hundred ps of ref's rising
// edges never make 31 or 33 at random: R6) and `wide` was not seen in it. `wide` (an up or dn
// pulse over about 1.5 ns, held by the PFD until ref falls) toggles a flop in its own domain;
// the toggle is synchronised into the ref domain, where each change sets a sticky flag that
// is read, and only then cleared, at the end of the window (second review, case 1): no pulse
// is lost between windows and none is cleared by the edge that samples it.
// Acquisition: lock after `need` good windows in a row (4 at cold start, 1 after a wake).
// Locked: loss of lock after 2 bad windows in a row. run = 0 freezes every counter and masks
// the outputs (standby, calibration); restart begins a new acquisition with a new window.
`default_nettype none
module lock_det #(
    parameter int W          = 12,
    parameter int WIN        = 32,   // reference cycles a window (architecture: lock_det)
    parameter int ACQ_WINDOWS = 64   // windows allowed to acquire lock (41 us) before acq_fail
) (
    input  wire          clk_ref,
    input  wire          rst_n,
    input  wire          wide,        // from the PFD (its own timing)
    input  wire [W-1:0]  div_cnt,     // freq_count, ref domain
    input  wire          run,         // 1: loop closed and watched
    input  wire          restart,     // pulse: new acquisition from this cycle
    input  wire          need4,       // 1: 4 good windows to lock (cold start), 0: 1 (wake)
    input  wire [1:0]    tol,         // accepted count error (default 1)
    output logic         lock,        // acquired (0 while run = 0 and at a restart)
    output logic         lol,         // pulse: 2 bad windows in a row while locked
    output logic         acq_fail,    // pulse: no lock within ACQ_WINDOWS windows
    output logic         win_end,     // pulse: a window was judged (bench visibility)
    output logic         win_good
);
    // ---- wide: toggle catcher and synchroniser ----
    logic wide_tog;
    always_ff @(posedge wide or negedge rst_n)
        if (!rst_n) wide_tog <= 1'b0;
        else        wide_tog <= ~wide_tog;

    logic ws1, ws2, ws3;
    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) {ws1, ws2, ws3} <= 3'b000;
        else        {ws1, ws2, ws3} <= {wide_tog, ws1, ws2};
    wire wide_ev = ws2 ^ ws3;          // one cycle per wide pulse

    // ---- windows ----
    logic [4:0]   wcyc_q;              // 0 ... WIN-1
    logic [W-1:0] base_q;
    logic         wide_seen_q;
    logic [2:0]   good_q;              // good windows in a row while acquiring
    logic         bad_q;               // one bad window while locked
    logic [6:0]   acq_q;               // windows spent acquiring
    logic         lock_q;

    wire [W-1:0] cnt      = div_cnt - base_q;
    wire [W-1:0] lo_lim   = WIN - tol;
    wire [W-1:0] hi_lim   = WIN + tol;
    wire         seen     = wide_seen_q | wide_ev;
    wire         good_now = (cnt >= lo_lim) && (cnt <= hi_lim) && !seen;
    wire         at_end   = run && (wcyc_q == WIN - 1);
    wire [2:0]   need     = need4 ? 3'd4 : 3'd1;

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            wcyc_q      <= '0;
            base_q      <= '0;
            wide_seen_q <= 1'b0;
            good_q      <= '0;
            bad_q       <= 1'b0;
            acq_q       <= '0;
            lock_q      <= 1'b0;
            lol         <= 1'b0;
            acq_fail    <= 1'b0;
            win_end     <= 1'b0;
            win_good    <= 1'b0;
        end else begin
            lol      <= 1'b0;
            acq_fail <= 1'b0;
            win_end  <= 1'b0;
            if (restart) begin
                wcyc_q      <= '0;
                base_q      <= div_cnt;
                wide_seen_q <= 1'b0;
                good_q      <= '0;
                bad_q       <= 1'b0;
                acq_q       <= '0;
                lock_q      <= 1'b0;
            end else if (run) begin
                if (at_end) begin
                    // the window is read: judge it, then clear the sticky flag
                    wcyc_q      <= '0;
                    base_q      <= div_cnt;
                    wide_seen_q <= 1'b0;
                    win_end     <= 1'b1;
                    win_good    <= good_now;
                    if (!lock_q) begin
                        if (good_now) begin
                            if (good_q + 1'b1 >= need) begin
                                lock_q <= 1'b1;
                                good_q <= '0;
                            end else
                                good_q <= good_q + 1'b1;
                        end else
                            good_q <= '0;
                        if (acq_q == ACQ_WINDOWS - 1) begin
                            acq_fail <= !(good_now && (good_q + 1'b1 >= need));
                            acq_q    <= '0;
                        end else
                            acq_q <= acq_q + 1'b1;
                    end else begin
                        if (good_now)
                            bad_q <= 1'b0;
                        else if (bad_q) begin
                            lol    <= 1'b1;
                            lock_q <= 1'b0;
                            bad_q  <= 1'b0;
                        end else
                            bad_q <= 1'b1;
                    end
                end else begin
                    wcyc_q <= wcyc_q + 1'b1;
                    if (wide_ev) wide_seen_q <= 1'b1;
                end
            end
        end
    // a lock from before a restart is not this acquisition's: masked in the restart cycle
    assign lock = lock_q && run && !restart;
endmodule
`default_nettype wire
