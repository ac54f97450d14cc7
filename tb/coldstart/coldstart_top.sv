// ============================================================================================
// coldstart_top: pll_ctrl for ngspice's d_cosim (Icarus, simulation="ivlng") in the cold-start
// run (benches/coldstart.py). One input vector, one output vector (d_cosim's ports; a
// vector's first netlist node is its most significant bit, as a Verilog concatenation):
//   din  = {ref, div, wide}                 (from the analog side through adc bridges)
//   dout = {en, ring_on, pfd_rst, cp_en, hold, preset0, preset1, cal_up, cal_dn, t0 ... t3,
//           b0 ... b2, n0 ... n4, div_rst_b, lock, cal_fail, done}   (OUT_ORDER in
//           coldstart.py; done is the bench's: the run may end, DONE_CYCLES reference cycles
//           after lock or after cal_fail)
// The register bus is driven here as software would: rst_n low for RST_CYCLES reference
// cycles, then NDIV = NDIV on the reference rising edge WR_NDIV_CYCLE and CTRL = enable on
// edge WR_CTRL_CYCLE (edges counted from the first, 0); if the register map has a SETTLE
// register (A_SETTLE >= 0) it is read back once, after reset, and logged (not written).
// Register addresses come from rtl/regs.sv's header through the deck writer (-P parameters).
// The event log EVENT_LOG (one line an event, time in ns) is what coldstart.py reads:
//   W t addr data | R t addr data | S t state | M t | C t count band preset cal_up cal_dn
//   timeout | L t good | K t lock | F t cal_fail cause | T t dc | O t dout (hex) | E t edges
// ============================================================================================
`timescale 1ns/1ps
`default_nettype none
module coldstart_top #(
    parameter int A_CTRL        = 0,
    parameter int A_NDIV        = 1,
    parameter int A_SETTLE      = -1,    // -1: no SETTLE register in this map
    parameter int NDIV          = 16,
    parameter int RST_CYCLES    = 10,
    parameter int WR_NDIV_CYCLE = 49,
    parameter int WR_CTRL_CYCLE = 50,
    parameter int DONE_CYCLES   = 128,   // done: this many cycles after lock or cal_fail
    parameter int NOUT          = 25
) (
    input  wire  [2:0]      din,
    output wire  [NOUT-1:0] dout
);
    wire clk_ref = din[2];
    wire div     = din[1];
    wire wide    = din[0];

    // ---- software: reset, then NDIV and CTRL.enable ----
    logic       rst_n;
    initial begin rst_n = 1'bx; #0.001 rst_n = 1'b0; end   // a definite edge: every flop reset
    logic [3:0] addr  = 4'h0;
    logic [7:0] wdata = 8'h00;
    logic       wr    = 1'b0;
    integer     edges = 0;                // reference rising edges seen so far
    integer     fd;
    logic [7:0] rdata;
    initial fd = $fopen("coldstart_events.txt", "w");

    // bus changes on the falling edge, taken on the next rising edge (regs is synchronous)
    always @(negedge clk_ref) begin
        wr <= 1'b0;
        if (edges == RST_CYCLES) rst_n <= 1'b1;
        if (edges == WR_NDIV_CYCLE) begin
            addr <= 4'(A_NDIV);  wdata <= 8'(NDIV);  wr <= 1'b1;
        end
        if (edges == WR_CTRL_CYCLE) begin
            addr <= 4'(A_CTRL);  wdata <= 8'h01;  wr <= 1'b1;   // CTRL: enable
        end
        if (A_SETTLE >= 0 && edges == WR_NDIV_CYCLE - 4)
            addr <= 4'(A_SETTLE);                                 // read back SETTLE
    end
    always @(posedge clk_ref) begin
        if (wr) begin
            $fwrite(fd, "W %0.3f %0d %0d\n", $realtime, addr, wdata);
            $fflush(fd);
        end
        if (A_SETTLE >= 0 && edges == WR_NDIV_CYCLE - 3) begin   // rdata registered on the edge before
            $fwrite(fd, "R %0.3f %0d %0d\n", $realtime, A_SETTLE, rdata);
            $fflush(fd);
        end
        edges <= edges + 1;
        if ((edges % 1000) == 0) begin
            $fwrite(fd, "E %0.3f %0d\n", $realtime, edges);
            $fflush(fd);
        end
    end

    // ---- the control logic ----
    logic       en, ring_on, pfd_rst, cp_en, hold, cal_up, cal_dn, div_rst_b, lock, cal_fail;
    logic [1:0] preset;
    logic [3:0] trim;
    logic [2:0] band;
    logic [4:0] ndiv;
    logic       done = 1'b0;
    integer     after = 0;
    pll_ctrl u_ctrl (
        .clk_ref, .rst_n, .div, .wide, .addr, .wdata, .wr, .rdata,
        .en, .ring_on, .pfd_rst, .cp_en, .hold, .preset, .cal_up, .cal_dn, .trim, .band,
        .ndiv, .div_rst_b, .lock, .cal_fail
    );
    assign dout = {en, ring_on, pfd_rst, cp_en, hold, preset[0], preset[1], cal_up, cal_dn,
                   trim[0], trim[1], trim[2], trim[3], band[0], band[1], band[2],
                   ndiv[0], ndiv[1], ndiv[2], ndiv[3], ndiv[4], div_rst_b, lock, cal_fail,
                   done};

    // ---- done: the run may end ----
    always @(posedge clk_ref)
        if (lock || cal_fail) begin
            after <= after + 1;
            if (after >= DONE_CYCLES) done <= 1'b1;
        end

    // ---- the event log (pll_ctrl's own nets, read by name) ----
    always @(u_ctrl.state) begin
        $fwrite(fd, "S %0.3f %0d\n", $realtime, u_ctrl.state);  $fflush(fd);
    end
    always @(posedge u_ctrl.meas_start) begin
        $fwrite(fd, "M %0.3f\n", $realtime);  $fflush(fd);
    end
    always @(posedge clk_ref)
        if (u_ctrl.meas_done) begin   // the registered pulse, read on the edge after it
            $fwrite(fd, "C %0.3f %0d %0d %0d %0d %0d %0d\n", $realtime, u_ctrl.meas_count,
                    band, preset, cal_up, cal_dn, u_ctrl.meas_timeout);
            $fflush(fd);
        end
    always @(posedge clk_ref)
        if (u_ctrl.ld_win_end) begin
            $fwrite(fd, "L %0.3f %0d\n", $realtime, u_ctrl.ld_win_good);  $fflush(fd);
        end
    always @(lock) begin
        $fwrite(fd, "K %0.3f %0d\n", $realtime, lock);  $fflush(fd);
    end
    always @(cal_fail or u_ctrl.cause) begin
        $fwrite(fd, "F %0.3f %0d %0d\n", $realtime, cal_fail, u_ctrl.cause);  $fflush(fd);
    end
    always @(u_ctrl.dc) begin
        $fwrite(fd, "T %0.3f %0d\n", $realtime, $signed(u_ctrl.dc));  $fflush(fd);
    end
    always @(dout) begin
        $fwrite(fd, "O %0.3f %h\n", $realtime, dout);  $fflush(fd);
    end
endmodule
`default_nettype wire
