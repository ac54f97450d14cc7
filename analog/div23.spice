* div23: TSPC modulus-2/3 cell of the programmable divider (Vaucher-style chain).
*
* .subckt div23 vdd vss ci p mi rst rst_b co mo
*   vdd vss  supply
*   ci       input clock (rising edges count): clk_int for cell 0, co of the previous cell otherwise
*   p        program bit, static: 1 = this cell divides by 3 once a division cycle (when mi is high)
*   mi       mod in, active high, from the next cell's mo (tie high in the last active cell)
*   rst      reset, active high; rst_b its complement (both from the divider's one inverter)
*   co       output clock to the next cell: high for one ci period, period 2 or 3 ci periods
*   mo       mod out to the previous cell, active high for one ci period once a division cycle
*
* State on each ci rising edge (three edge-triggered TSPC flip-flops, Yuan-Svensson form):
*   A+ = not A and not B      B+ = A and mi and p      M+ = A and mi      (co = A, mo = M)
*   States (A,B): 00 -> 10 -> 00 (divide by 2) or 00 -> 10 -> 01 -> 00 (divide by 3).
* Each flip-flop is stage 1 (static gate X = F(inputs), its pull-up gated by a ci PMOS),
* stage 2 (Y precharged while ci is low, Y = not X on the rising edge), stage 3 (Q = not Y,
* held while ci is low). Q therefore takes F(inputs): FA stores A (F = nor(A,B)), FB stores
* Bb = not B (F = nand(A,mi,p)), FM stores Mb = not M (F = nand(A,mi)).
* Reset: the divider holds ci low (its clock gate) for the whole of rst, so stages 1 and 2 are
* static; one small device then drives each floating Q node: A = 0, Bb = not p (a p-inverter
* enabled by rst), Mb = 1. This reset state (A=0, B=p, M=0 in every cell) is the chain's
* state right after the edge that raises div (there with M=1), so the first output comes N
* edges after release (found with a bit-level model of the chain, confirmed on transistors).
* With ci held low nothing is dynamic in reset: standby current is leakage only.
* Exercised inside the divider only (benches/blocks/divider_n.sp, divider_fmax.sp; figures in
* analog/divider.spice); there is no cell-level bench.
.subckt div23 vdd vss ci p mi rst rst_b co mo
* --- FA: A+ = nor(A,B) ---
XMap1a   ua1    b      vdd    vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; stage 1 nor(A,B) pull-up: three PMOS in series, wide
XMap1b   ua2    a      ua1    vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; stage 1 pull-up, A input
XMap1c   xa     ci     ua2    vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; stage 1 clock PMOS next to X (X holds while ci is high)
XMan1a   xa     a      vss    vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; stage 1 pull-down, A input
XMan1b   xa     b      vss    vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; stage 1 pull-down, B input
XMap2    ya     ci     vdd    vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; stage 2 precharge of Y while ci is low (half a period at 2 GHz)
XMan2    ya     xa     s2a    vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; stage 2 evaluate: Y must fall fast on ci rise (sets the glitch on Q)
XMan3    s2a    ci     vss    vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; stage 2 clock foot, same width as the X device
XMap4    a      ya     vdd    vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; stage 3 pull-up of Q (rising Q is the counted edge)
XMan4    a      ci     s3a    vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; stage 3 clock device: Q holds while ci is low
XMan5    s3a    ya     vss    vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; stage 3 pull-down; narrow so the evaluate glitch on a held 1 stays small
XMars    a      rst    vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; reset: A = 0 (ci is held low in reset, stage 3 is off: no contention)
* --- FB: Bb+ = nand(A,mi,p) ---
XMbp1a   ub1    a      vdd    vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; stage 1 nand3 pull-up, A input (parallel devices, half width)
XMbp1b   ub1    mi     vdd    vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; stage 1 nand3 pull-up, mi input
XMbp1c   ub1    p      vdd    vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; stage 1 nand3 pull-up, p input
XMbp1d   xb     ci     ub1    vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; stage 1 clock PMOS
XMbn1a   xb     a      ub2    vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; stage 1 nand3 pull-down, A (the late input) next to X
XMbn1b   ub2    mi     ub3    vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; stage 1 nand3 pull-down, mi
XMbn1c   ub3    p      vss    vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; stage 1 nand3 pull-down, p (static)
XMbp2    yb     ci     vdd    vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; stage 2 precharge of Y while ci is low (half a period at 2 GHz)
XMbn2    yb     xb     s2b    vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; stage 2 evaluate: Y must fall fast on ci rise (sets the glitch on Q)
XMbn3    s2b    ci     vss    vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; stage 2 clock foot, same width as the X device
XMbp4    bb     yb     vdd    vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; stage 3 pull-up of Q (rising Q is the counted edge)
XMbn4    bb     ci     s3b    vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; stage 3 clock device: Q holds while ci is low
XMbn5    s3b    yb     vss    vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; stage 3 pull-down; narrow so the evaluate glitch on a held 1 stays small
XMbrp1   ur1    p      vdd    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; reset driver: Bb = not p, enabled by rst (PMOS half)
XMbrp2   bb     rst_b  ur1    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; reset enable, PMOS half
XMbrn1   bb     rst    ur2    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; reset enable, NMOS half
XMbrn2   ur2    p      vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; reset driver: Bb = not p (NMOS half)
* --- FM: Mb+ = nand(A,mi) ---
XMmp1a   um1    a      vdd    vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; stage 1 nand2 pull-up, A input
XMmp1b   um1    mi     vdd    vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; stage 1 nand2 pull-up, mi input
XMmp1c   xm     ci     um1    vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; stage 1 clock PMOS
XMmn1a   xm     a      um2    vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; stage 1 nand2 pull-down, A next to X
XMmn1b   um2    mi     vss    vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; stage 1 nand2 pull-down, mi
XMmp2    ym     ci     vdd    vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; stage 2 precharge of Y while ci is low (half a period at 2 GHz)
XMmn2    ym     xm     s2m    vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; stage 2 evaluate: Y must fall fast on ci rise (sets the glitch on Q)
XMmn3    s2m    ci     vss    vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; stage 2 clock foot, same width as the X device
XMmp4    mb     ym     vdd    vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; stage 3 pull-up of Q (rising Q is the counted edge)
XMmn4    mb     ci     s3m    vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; stage 3 clock device: Q holds while ci is low
XMmn5    s3m    ym     vss    vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; stage 3 pull-down; narrow so the evaluate glitch on a held 1 stays small
XMmrs    mb     rst_b  vdd    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; reset: Mb = 1 (M = 0)
* --- output inverters ---
XMip1    b      bb     vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; B = not Bb for FA; n:p near 1:1 puts the threshold low (glitch on Bb is a dip)
XMin1    b      bb     vss    vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; B inverter NMOS
XMip2    mo     mb     vdd    vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1  ; mo = not Mb: drives the previous cell's mi (or div, 10 fF)
XMin2    mo     mb     vss    vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; mo inverter NMOS
XMip3    ab     a      vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; co buffer, first inverter
XMin3    ab     a      vss    vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; co buffer, first inverter NMOS
XMip4    co     ab     vdd    vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; co buffer, second inverter: drives the next cell's 9 clock gates (~20 fF)
XMin4    co     ab     vss    vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; co buffer, second inverter NMOS
Cwa a vss 2f    ; wire load estimate (A fans out to all three flip-flops)
Cwc co vss 3f   ; wire load estimate (co runs to the next cell)
Cwm mo vss 3f   ; wire load estimate (mo runs to the previous cell)
.ends div23
