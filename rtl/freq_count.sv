// freq_count: divider edge counting for pll_ctrl.
//
// A free-running Gray counter in the div domain (asynchronous reset, R7: it is known after
// reset even with the divider stopped) is sampled on the falling edge of ref, 10 ns from the
// rising edges that the PFD compares, through a two-flop synchroniser whose second stage takes
// the next rising edge, so that the Gray-to-binary conversion and the counts behind it have a
// whole cycle (about 13 ns at the slow corner: docs/failures/flow-half-cycle-count.md); only
// one bit of a Gray code changes per div edge, so a sample taken during a change is the old or
// the new count, never a third value (R6). The ref domain converts it to binary (div_cnt) for
// lock_det and for the WINDOW-cycle measurements of the calibration. A measurement waits
// `settle` reference cycles (register SETTLE, rtl/regs.sv) from its request, which comes with
// the preset, band or calibration step it measures, so that vint has reached its preset before
// the count starts (P1). A count that stays still for TIMEOUT reference cycles while the
// divider runs means no div clock (div_dead, R7); while the divider is held in reset the wait
// starts again, so the first count after a release is judged on the divider since then.
`default_nettype none
module freq_count #(
    parameter int W       = 12,   // 4095 edges: 8 x fref over a 512-cycle window does not wrap
    parameter int WINDOW  = 512,  // reference cycles a calibration count (model/cal.py WINDOW)
    parameter int TIMEOUT = 64    // the slowest div (178 MHz / 16) changes every 4.5 cycles
) (
    input  wire           clk_ref,
    input  wire           rst_n,        // ref-domain reset, released synchronously
    input  wire           abort,        // drop the measurement in progress
    input  wire           div,          // divider output (its own clock domain)
    input  wire           div_run,      // div_rst_b as driven: 0 holds the divider in reset
    output logic [W-1:0]  div_cnt,      // divider edges so far, binary, ref domain
    output logic          div_dead,     // no divider edge for TIMEOUT cycles of div_run
    input  wire  [7:0]    settle,       // register SETTLE: cycles from a request to its count
    input  wire           meas_start,   // pulse: settle, then count WINDOW cycles
    output logic          meas_busy,
    output logic          meas_done,    // pulse: meas_count / meas_timeout valid
    output logic [W-1:0]  meas_count,
    output logic          meas_timeout
);
    // ---- div domain: Gray counter, asynchronous reset ----
    logic [W-1:0] bin_q, gray_q;
    wire  [W-1:0] bin_nx = bin_q + 1'b1;
    always_ff @(posedge div or negedge rst_n)
        if (!rst_n) begin
            bin_q  <= '0;
            gray_q <= '0;
        end else begin
            bin_q  <= bin_nx;
            gray_q <= bin_nx ^ (bin_nx >> 1);
        end

    // ---- ref domain: two-flop synchroniser, sampled on the falling edge ----
    // sync1 samples on the falling edge, 10 ns from the div edges of a locked loop; sync2 takes
    // it on the next rising edge (10 ns to resolve), so div_cnt is a whole cycle's logic from
    // the rising-edge registers that read it
    logic [W-1:0] sync1, sync2;
    always_ff @(negedge clk_ref or negedge rst_n)
        if (!rst_n) sync1 <= '0;
        else        sync1 <= gray_q;
    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) sync2 <= '0;
        else        sync2 <= sync1;

    // Gray to binary: bit i is the XOR of the Gray bits i and above
    function automatic logic [W-1:0] gray2bin(input logic [W-1:0] g);
        gray2bin[W-1] = g[W-1];
        for (int i = W - 2; i >= 0; i--)
            gray2bin[i] = gray2bin[i+1] ^ g[i];
    endfunction
    assign div_cnt = gray2bin(sync2);

    // ---- time-out: cycles since the sampled count last moved ----
    logic [W-1:0] last_q;
    logic [6:0]   idle_q;   // saturates at TIMEOUT
    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            last_q <= '0;
            idle_q <= '0;
        end else begin
            last_q <= div_cnt;
            if (!div_run || div_cnt != last_q) idle_q <= '0;
            else if (idle_q < TIMEOUT)  idle_q <= idle_q + 1'b1;
        end
    assign div_dead = (idle_q >= TIMEOUT);

    // ---- WINDOW-cycle measurement ----
    localparam logic [1:0] M_IDLE = 2'd0, M_SETTLE = 2'd1, M_COUNT = 2'd2;
    logic [1:0]   mst_q;
    logic [9:0]   mcyc_q;   // up to WINDOW (and up to 255 while settling)
    logic [W-1:0] base_q;
    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            mst_q        <= M_IDLE;
            mcyc_q       <= '0;
            base_q       <= '0;
            meas_done    <= 1'b0;
            meas_count   <= '0;
            meas_timeout <= 1'b0;
        end else begin
            meas_done <= 1'b0;
            if (abort) mst_q <= M_IDLE;
            else case (mst_q)
                M_IDLE:
                    if (meas_start) begin
                        mst_q  <= M_SETTLE;
                        mcyc_q <= '0;
                    end
                M_SETTLE:   // settle cycles from the request (0 and 1 both mean one)
                    if (mcyc_q + 10'd1 >= {2'b00, settle}) begin
                        mst_q  <= M_COUNT;
                        mcyc_q <= '0;
                        base_q <= div_cnt;
                    end else
                        mcyc_q <= mcyc_q + 1'b1;
                M_COUNT:
                    if (div_dead) begin             // no div clock: give up at once
                        mst_q        <= M_IDLE;
                        meas_done    <= 1'b1;
                        meas_timeout <= 1'b1;
                        meas_count   <= '0;
                    end else if (mcyc_q == WINDOW - 1) begin
                        mst_q        <= M_IDLE;
                        meas_done    <= 1'b1;
                        meas_timeout <= 1'b0;
                        meas_count   <= div_cnt - base_q;
                    end else
                        mcyc_q <= mcyc_q + 1'b1;
                default: mst_q <= M_IDLE;
            endcase
        end
    assign meas_busy = (mst_q != M_IDLE);
endmodule
`default_nettype wire
