// regs: pll_ctrl's register block (synchronous bus on clk_ref, registered readback).
//
//  addr  name      access  bits
//  0x0   CTRL      rw      0 enable, 1 standby (taken only from locked), 2 calibrate (write 1:
//                          recalibrate now; reads 0), 3 manual (band and trim from BAND, TRIM)
//  0x1   NDIV      rw      4:0 N, 8 ... 16 (reset 16); any other value is refused: NERR is set,
//                          the old N stays and the loop is not disturbed
//  0x2   BAND      rw      2:0 write: the manual band; read: the band driven now
//  0x3   TRIM      rw      3:0 write: the manual trim; read: the trim driven now
//  0x4   LOCKWIN   rw      1:0 accepted count error of a 32-cycle lock window (reset 1)
//  0x5   STATUS    r, w1c  0 lock, 1 loss of lock (sticky, write 1 to clear), 2 cal_done,
//                          3 cal_fail, 4 NERR (refused N, sticky, write 1 to clear),
//                          6:5 recalibrations after loss of lock, 7 trim_sat (a trim
//                          saturated: its aim lay outside the DAC and the loop closed at the
//                          nearer end, code 0 or 15, or no gain was measured and the loop
//                          closed at the nominal code 3; sticky, write 1 to clear)
//  0x6   CAUSE     r       2:0 cal_fail cause: 1 no band holds the channel, 2 no div clock,
//                          4 lock lost after three recalibrations; 3 is not raised (a trim
//                          outside the DAC sets trim_sat instead) and is not reused
//  0x7   STATE     r       3:0 seq state (rtl/seq.sv)
//  0x8   DCT       rw      7:0 target calibration count difference (reset 40, fc 1.24 MHz)
//  0x9   VREGWAIT  rw      7:0 reference cycles for vring to settle after the ring starts
//                          (reset 10: the wake waits VREGWAIT + 1 = 11 cycles, 220 ns, for
//                          the regulator's 200 ns settling budget)
//  0xA   DC        r       7:0 last calibration count difference, low byte (signed 13 bits)
//  0xB   DCHI      r       4:0 its high bits
//  0xC   SETTLE    rw      7:0 reference cycles from a preset, band or calibration step to the
//                          start of its 512-cycle count, so that vint has reached its preset
//                          (reset SETTLE_RESET, pll_ctrl's parameter: model/cal.py
//                          SETTLE_CYCLES, 96 cycles, 1.92 us; 0 and 1 both wait one cycle)
`default_nettype none
module regs #(
    parameter logic [7:0] SETTLE_RESET = 8'd0     // set by pll_ctrl (its SETTLE_RESET)
) (
    input  wire        clk_ref,
    input  wire        rst_n,
    input  wire [3:0]  addr,
    input  wire [7:0]  wdata,
    input  wire        wr,
    output logic [7:0] rdata,
    // control
    output logic       enable,
    output logic       standby,
    output logic       manual,
    output logic       cal_req,      // pulse
    output logic [4:0] ndiv,
    output logic       n_changed,    // pulse: a new valid N
    output logic [2:0] band_man,
    output logic [3:0] trim_man,
    output logic [1:0] tol,
    output logic [7:0] dct,
    output logic [7:0] vreg_wait,
    output logic [7:0] settle,
    // status in
    input  wire        lock,
    input  wire        lol_set,      // pulse from seq
    input  wire        trim_sat_set, // pulse from seq
    input  wire        cal_done,
    input  wire        cal_fail,
    input  wire [2:0]  cause,
    input  wire [3:0]  state,
    input  wire [1:0]  recal_cnt,
    input  wire [2:0]  band_now,
    input  wire [3:0]  trim_now,
    input  wire [12:0] dc
);
    logic lol_q, nerr_q, tsat_q;
    wire  n_ok = (wdata[7:5] == 3'b000) && (wdata[4:0] >= 5'd8) && (wdata[4:0] <= 5'd16);

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            enable    <= 1'b0;
            standby   <= 1'b0;
            manual    <= 1'b0;
            cal_req   <= 1'b0;
            ndiv      <= 5'd16;
            n_changed <= 1'b0;
            band_man  <= 3'd0;
            trim_man  <= 4'd3;    // model/cal.py NOMINAL_CODE
            tol       <= 2'd1;
            dct       <= 8'd40;
            vreg_wait <= 8'd10;
            settle    <= SETTLE_RESET;
            lol_q     <= 1'b0;
            nerr_q    <= 1'b0;
            tsat_q    <= 1'b0;
            rdata     <= 8'h00;
        end else begin
            cal_req   <= 1'b0;
            n_changed <= 1'b0;
            if (lol_set)      lol_q  <= 1'b1;
            if (trim_sat_set) tsat_q <= 1'b1;
            if (wr)
                case (addr)
                    4'h0: begin
                        enable  <= wdata[0];
                        standby <= wdata[1];
                        cal_req <= wdata[2];
                        manual  <= wdata[3];
                    end
                    4'h1:
                        if (n_ok) begin
                            ndiv      <= wdata[4:0];
                            n_changed <= (wdata[4:0] != ndiv);
                        end else
                            nerr_q <= 1'b1;
                    4'h2: band_man  <= wdata[2:0];
                    4'h3: trim_man  <= wdata[3:0];
                    4'h4: tol       <= wdata[1:0];
                    4'h5: begin
                        if (wdata[1] && !lol_set)      lol_q  <= 1'b0;
                        if (wdata[4])                  nerr_q <= 1'b0;
                        if (wdata[7] && !trim_sat_set) tsat_q <= 1'b0;
                    end
                    4'h8: dct       <= wdata;
                    4'h9: vreg_wait <= wdata;
                    4'hC: settle    <= wdata;
                    default: ;
                endcase
            case (addr)
                4'h0: rdata <= {4'b0, manual, 1'b0, standby, enable};
                4'h1: rdata <= {3'b0, ndiv};
                4'h2: rdata <= {5'b0, band_now};
                4'h3: rdata <= {4'b0, trim_now};
                4'h4: rdata <= {6'b0, tol};
                4'h5: rdata <= {tsat_q, recal_cnt, nerr_q, cal_fail, cal_done, lol_q, lock};
                4'h6: rdata <= {5'b0, cause};
                4'h7: rdata <= {4'b0, state};
                4'h8: rdata <= dct;
                4'h9: rdata <= vreg_wait;
                4'hA: rdata <= dc[7:0];
                4'hB: rdata <= {3'b0, dc[12:8]};
                4'hC: rdata <= settle;
                default: rdata <= 8'h00;
            endcase
        end
endmodule
`default_nettype wire
