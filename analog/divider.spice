* divider: programmable divider, N = 8 ... 16, four div23 cells (Vaucher chain) with range extension.
*
* .subckt divider vdd vss clk n0 n1 n2 n3 n4 rst_b div
*   clk      1.8 V CMOS clock (lo_i_p through a kit sky130_fd_sc_hd__buf_2); rising edges count
*   n4..n0   N in binary, static while running; 8 (01000) ... 16 (10000)
*   rst_b    low: divider held (clock gated off, every cell in its reset state, div low);
*            may rise at any time with respect to clk
*   div      output; rises once every N clk cycles, high for one clk cycle
*
* Division: cells 0..3 with program bits n0..n3. n4 = 1: all four cells, N = 16 + n3..n0
* (16 ... 31; only 16 is used). n4 = 0: cell 3 is bypassed (cell 2's mod input is forced high),
* N = 8 + n2..n0 (8 ... 15), whatever n3 is. So codes 0 ... 7 divide by 8 + code and codes
* 17 ... 31 divide by the code; those codes are never applied (this follows from the logic
* equations, checked with a bit-level model; only 8 ... 16 were simulated on transistors).
*
* Retiming and latency: div is the mod output of cell 0, i.e. the output of a flip-flop (FM of
* cell 0) clocked by clk_int, the gated copy of clk: its edges come one clock-gate delay plus one
* TSPC clock-to-Q after a clk rising edge, whatever the chain's ripple delays are.
* First edge: clk_int's first rising edge is the first clk rising edge after rst_b rises (the
* clock gate's enable is set only while clk is low, so a release while clk is high waits for
* clk's next low phase; no runt clk_int pulse was seen in the release sweeps). Counting that
* edge as edge 1, div first rises on clk edge N, then on every N-th edge (edge N,
* 2N, 3N, ...). See benches/blocks/divider_n.sp.
*
* Release window: rst_b (its 0.9 V crossing) must rise at least t_su before a clk rising edge
* (0.9 V at the kit buffer's output) for that edge to be edge 1; later, the next edge is edge 1.
* t_su from benches/blocks/divider_n.sp (su<d>_first): tt 0.15 ... 0.20 ns (a 5-ps sweep in
* scratch put it between 0.183 and 0.188 ns; it moves by a few ps with the time step),
* ss 125 C 0.22 ... 0.27 ns, ff -40 C 0.13 ... 0.18 ns.
* Simulated results (benches/blocks/divider_n.sp, divider_fmax.sp, 800 MHz clk through the kit
* buffer, div loaded with a kit gate and 5 fF):
*   N = 8 ... 16: ratio N and first edge on clk edge N at tt, ss (1.71 V, 125 C), ff (1.89 V, -40 C)
*   clk edge to div rise (0.9 V to 0.9 V): 0.20 ns tt, 0.26 ns ss, 0.16 ns ff
*   highest working clk (N = 16 and N = 8, 0.1 GHz steps): 2.1 GHz tt, 1.7 GHz ss, 2.7 GHz ff
*   power at 800 MHz, N = 16: 0.36 mW tt (0.33 mW ss, 0.39 mW ff)
*   standby current (rst_b low, clk stopped low or high): 7.5 nA tt, 0.14 uA ss 125 C,
*   1.5 nA ff -40 C, 5.2 uA ff 125 C (leakage; divider_n.sp at ff with TEMP = 125, where N = 8 ... 16
*   and the first edge were also right, and 0.43 mW at 800 MHz); at 400 MHz, ff 125 C (the slowest
*   clock with the most leakage on the dynamic nodes; a scratch copy of divider_n.sp) N = 8 ... 16
*   and the first edge were right too
* Standby: with rst_b low, clk_int is held low, so every TSPC node is static (stage 1 and 2 are
* static gates while their clock is low; each stage-3 output has its reset device): leakage only.
.subckt divider vdd vss clk n0 n1 n2 n3 n4 rst_b div
* --- reset distribution ---
XMr1p rst  rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; rst = not rst_b: drives the 8 rst gates of the cells (~8 fF)
XMr1n rst  rst_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; rst inverter NMOS
XMr2p rsti_b rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; rsti_b: releases after rst, so the clock gate opens after the cells' reset devices are off
XMr2n rsti_b rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; rsti_b inverter NMOS
Cwr1 rst vss 5f ; wire load estimate (rst runs along the four cells)
Cwr2 rsti_b vss 5f ; wire load estimate (rsti_b runs along the four cells)
* --- clock gate: en = rsti_b and (en or not clk), set only while clk is low, cleared at once by reset ---
XMg1p clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; clkb for the enable latch only (small: it loads clk)
XMg1n clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; clkb NMOS
* OAI21: enb = not( (en or clkb) and rsti_b )
XMg2p enb  rsti_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; OAI pull-up, reset branch
XMg3p ug1  en     vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; OAI pull-up, en and clkb in series
XMg4p enb  clkb   ug1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; OAI pull-up, series clkb
XMg2n enb  rsti_b ug2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; OAI pull-down, reset in series (fast set on release)
XMg3n ug2  en     vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; OAI pull-down, en keeps itself
XMg4n ug2  clkb   vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; OAI pull-down, clkb sets en while clk is low
XMg5p en   enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; en = not enb (feeds the OAI back: a static set/clear latch)
XMg5n en   enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; en inverter NMOS
* NAND2 + inverter: clk_int = clk and en (the only gates between clk and the counting flip-flops)
XMg6p clkn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; NAND pull-up, clk input: clk's load is this gate plus clkb
XMg7p clkn en  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; NAND pull-up, en input (static while running)
XMg6n clkn clk ug3 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; NAND pull-down, clk next to the output
XMg7n ug3  en  vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; NAND pull-down, en
XMg8p clki clkn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; clk_int driver: cell 0's 9 clock gates (~25 fF) with edges near 40 ps
XMg8n clki clkn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; clk_int driver NMOS
Cwg clki vss 3f ; wire load estimate (clk_int to cell 0)
* --- range extension: mi of cell 2 = mo of cell 3 or not n4 ---
XMe1p n4b n4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; n4b (static)
XMe1n n4b n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; n4b NMOS
XMe2p ue1 mo3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; NOR(mo3, n4b) pull-up, series
XMe3p mi2b n4b ue1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; NOR pull-up, series
XMe2n mi2b mo3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; NOR pull-down
XMe3n mi2b n4b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; NOR pull-down
XMe4p mi2 mi2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; mi2 = not mi2b (cell 2 runs at clk/4 or slower: slack of several clk cycles)
XMe4n mi2 mi2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; mi2 inverter NMOS
* --- the chain: cell k is clocked by cell k-1's co, takes mi from cell k+1's mo ---
*            vdd vss ci   p  mi  rst rst_b  co  mo
Xc0 vdd vss clki n0 mo1 rst rsti_b co0 div div23
Xc1 vdd vss co0  n1 mo2 rst rsti_b co1 mo1 div23
Xc2 vdd vss co1  n2 mi2 rst rsti_b co2 mo2 div23
Xc3 vdd vss co2  n3 vdd rst rsti_b co3 mo3 div23
Cwd div vss 2f ; wire load estimate (inside the block, to its output pin)
.ends divider
