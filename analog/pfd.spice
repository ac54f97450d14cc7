* pfd: tri-state phase-frequency detector with a delayed AND reset and the `wide` flag.
*
* Two dynamic resettable flip-flops with D tied high (one per input), each with weak keepers
* so that every internal node is static (the reference or the divider may stop):
*   x  (armed)   charged high through P(rst)+P(clk) while clk is low, pulled low by N(rst);
*   y  (q_b)     pulled low by N(clk)+N(x)+N(ab) on the rising clk edge; pulled high by P(ab)
*                (the fast reset, ab active low) and held high by P(x) while x is low;
*   q = not y    (internal up / dn, to the output drivers).
* Reset loop: y_u and y_d low (both set) -> a = NOR(y_u, y_d) rises -> res_xhigh_po into the
* next inverter's gate (the RC) -> ab falls -> y pulled up directly (and, one gate later,
* rst = NOT ab OR pfd_rst clears x, so the flip-flop stays reset while clk is high).
* q = NOR(y, y two inverters later) through two inverters: q rises that delay after y falls and
* falls as soon as y rises, so the output pulse is y's less a delay of gates, with sharp edges.
* Widths: the RC follows the resistor's corner (ss/ff about 1.35 ... 1.5), the gates the
* transistors' (about 1.8 ... 2.1); the gate delay taken off y's pulse cancels part of the
* gates' spread in the loop, so the ss/ff spread of the width (1.52) fits the 150 ... 250 ps
* window (1.67), and the resistor centres it. pfd_reset.sp (schematic, cp_prop at code 3 and
* cp_int as load, development runs of 2026-12-25), up / dn width: tt 203.1 / 200.3 ps, ss
* 241.3 / 241.6, ff 161.7 / 158.5, ss -40 C 218.1 / 213.1, ff 125 C 185.7 / 188.0 ps; up / dn
* skew within 3.8 ps (rise) and 3.3 ps (fall) at all five.
* Gain: every node of the lagging (shortest) pulse reaches its full swing before the reset
* edge, so the leading pulse is the offset plus the lagging one and the pumps' charge is a
* straight line through zero offset (benches/pfdgain.sp, docs/failures/pfd-gain-near-zero.md).
* Slope from -50 to +50 ps over the mean slope from 100 to 400 ps on either side (signoff sim
* signoff/pll.toml pfdgain, schematic, 2026-12-25), integral / proportional pump: tt 1.13 / 1.10,
* ss 1.13 / 1.10, ff 1.15 / 1.09, ff 125 C 1.08 / 1.16, ss -40 C - / 0.96 (the integral pump's
* charge does not settle there in the bench's six cycles); (up - dn - offset) moves by 9 ... 24
* ps from -400 to +400 ps.
* Outputs: up = q through two inverters, up_b = not q through an always-on transmission gate
* (standing in for the first inverter's delay) and one inverter; the same for dn.
* wide: (up_i OR dn_i) = NAND(y_u, y_d) through a res_xhigh_po into an inverter's gate (an RC
* low-pass: a pulse shorter than the threshold never reaches the inverter's switching point),
* then a reset-dominant set/reset latch: set while the filtered pulse is high and ref is high,
* cleared while ref is low, so it holds from about 1.5 ns into a long pulse until ref falls.
* pfd_reset.sp (the runs above): set by a 2 ns divider offset and not by 1 ns at all five
* corners, rising 2.14 / 2.82 / 1.64 / 2.61 / 1.88 ns after ref's edge at tt / ss / ff /
* ss -40 C / ff 125 C for 2 ns.
*
* Ports: vdd vss ref div pfd_rst up up_b dn dn_b wide (docs/blocks.md).

* -------- helper cells (names prefixed pfd_ so they can't clash with other leaf files) --------
* static inverter; single finger junction estimates ad = as = w*0.29, pd = ps = 2(w+0.29)
.subckt pfd_inv a y vdd vss wn=0.65 wp=1.3 lnn=0.15 lpp=0.15
XMN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={lnn} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={lpp} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends pfd_inv

* 2-input NAND (series NMOS twice as wide)
.subckt pfd_nand2 a b y vdd vss wn=1.3 wp=1.3
XMN1 y a n1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMN2 n1 b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP1 y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMP2 y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends pfd_nand2

* resettable D=1 flip-flop (dynamic core, static through keepers); y = q_b, q = output.
* rst (active high) clears x and holds it low; ab (active low, the fast reset) pulls y up
* directly, so the reset loop is y -> NOR -> RC -> inverter -> y (three gates and the RC).
.subckt pfd_ff clk rst ab y q vdd vss
* x: armed node, charged while clk is low and rst is low
XMPX1 nx rst vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
XMPX2 x clk nx vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
XMNX x rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* keeper of x: weak (l = 2, W/L 0.21) so rst and the precharge stack overpower it
XIKX x xk vdd vss pfd_inv wn=0.42 wp=0.42
XMKXP x xk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMKXN x xk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
* y: set by clk AND x AND ab (clk device at the output node for speed); the ab device opens
* the stack at the same time as the fast reset pull-up closes, so the reset never fights it
* (w = 4 each: y falls fast, so the reset's NOR sees sharp inputs)
XMNY1 y clk ny vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNY2 ny x ny2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNY3 ny2 ab vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* fast reset pull-up (ab low): the end of the up/dn pulse; w = 6 against the stack of w = 4
XMPYA y ab vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* holding pull-up while x is low (after the reset, and while pfd_rst is high)
XMPY y x vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* q = not y, delayed on its rising edge only: yd is y two minimum inverters later, and
* q0 = NOR(yd, y) rises when yd falls (the late input on the output-side PMOS) and falls as
* soon as y rises; the delay of the two inverters is taken off the pulse with sharp edges
XDL1 y yd1 vdd vss pfd_inv wn=0.42 wp=0.84
XDL2 yd1 yd vdd vss pfd_inv wn=0.42 wp=0.84
XIQ yd y q0 vdd vss pfd_nor2 wn=1 wp=4
* two inverters to q: a light load on y, and q driven for the drivers' 2 / 4 inverter and TG
XIQ1 q0 q1 vdd vss pfd_inv wn=1.5 wp=3
XIQ2 q1 q vdd vss pfd_inv wn=4 wp=8
* keeper of y through its own minimum inverter (keeps the long keeper gates off q), weak (l = 2)
XIKY y yk vdd vss pfd_inv wn=0.42 wp=0.42
XMKYP y yk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMKYN y yk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
* wire load estimate
Cy y vss 1f
* wire load estimate
Cq q vss 2f
* wire load estimate
Cq0 q0 vss 1f
* wire load estimate
Cq1 q1 vss 1f
* wire load estimate (the delay line)
Cyd yd vss 1f
.ends pfd_ff

* output driver pair from q: out = q (two inverters), out_b = not q (always-on TG + inverter)
* sized for the pumps' switch gates: each output carries cp_prop's 20 um PMOS steering gate or
* its dummy, a 7 um NMOS gate, cp_int's 2 um and 1 um and the route, about 70 fF
.subckt pfd_drv q out out_b vdd vss
XI1 q a vdd vss pfd_inv wn=2 wp=4
XI2 a out vdd vss pfd_inv wn=4 wp=8
* TG: always on, gives q -> c about the delay of the first inverter of the true path (XI1's size)
XTGN q vdd c vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTGP q vss c vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XI4 c out_b vdd vss pfd_inv wn=4 wp=8
* wire load estimate
Ca a vss 1f
* wire load estimate
Cc c vss 1f
* wire load estimate (route to the pumps)
Cout out vss 5f
* wire load estimate (route to the pumps)
Coutb out_b vss 5f
.ends pfd_drv

* ---------------------------------- the block ----------------------------------
.subckt pfd vdd vss ref div pfd_rst up up_b dn dn_b wide
* input buffers: two inverters each, the first small (light load on the 50 ohm source / divider)
XIR1 ref refb vdd vss pfd_inv wn=0.84 wp=1.65
XIR2 refb clkr vdd vss pfd_inv wn=1.3 wp=2.6
XID1 div divb vdd vss pfd_inv wn=0.84 wp=1.65
XID2 divb clkd vdd vss pfd_inv wn=1.3 wp=2.6
* wire load estimate
Cclkr clkr vss 2f
* wire load estimate
Cclkd clkd vss 2f
* the two flip-flops (identical, identical loads: skew by symmetry)
XFU clkr rst ab yu upi vdd vss pfd_ff
XFD clkd rst ab yd dni vdd vss pfd_ff
* reset: a = NOR(y_u, y_d) = up_i AND dn_i -> RC -> inverter -> ab (active low, pulls y up)
* (two halves with the inputs in opposite order: equal load and delay from y_u and y_d)
XNR1 yu yd a vdd vss pfd_nor2 wn=0.42 wp=2
XNR2 yd yu a vdd vss pfd_nor2 wn=0.42 wp=2
* delay resistor: xhigh_po 0.35 x 1.44 um (about 10.4 kohm at tt) centres the width window;
* the capacitor is XIB's gate (a gate's capacitance spreads less over the corners than a MIM's)
XRD a a2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=1.44
* 3 / 6: the RC's capacitance, and ab (both flip-flops' XMPYA and XMNY3) driven fast
XIB a2 ab vdd vss pfd_inv wn=3 wp=6
* wire load estimate (ab runs to both flip-flops)
Cab ab vss 2f
* rst = not ab OR pfd_rst: clears and holds x (slower path, not in the pulse-width loop)
XIP pfd_rst prb vdd vss pfd_inv wn=0.42 wp=0.84
XNB ab prb rst vdd vss pfd_nand2 wn=1 wp=1
* wire load estimate (runs to both flip-flops)
Crst rst vss 2f
* output drivers
XDU upi up up_b vdd vss pfd_drv
XDD dni dn dn_b vdd vss pfd_drv
* ---- wide: RC-filtered (up_i OR dn_i), reset-dominant latch cleared while ref is low ----
* o2 = NAND(y_u, y_d) = up_i OR dn_i drives the filter
XNO yu yd o2 vdd vss pfd_nand2 wn=0.42 wp=0.42
* filter: res_xhigh_po 0.35 x 60 um (about 0.44 Mohm) into the gate of XIW (no MIM: a gate's
* capacitance spreads less over the corners than the MIM's); pulses shorter than the threshold
* never reach XIW's switching point
XRW o2 o3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=60
XIW o3 o4 vdd vss pfd_inv wn=1 wp=2
XCLWP o3 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ off PMOS: drain junction clamps o3 below vdd + 0.6 V
XCLWN o3 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ off NMOS: clamps o3 above -0.6 V; both keep the operating-point search off the resistor model's overflow (seen at ss, docs/failures/nonphysical-operating-points.md); about 1 fF more on the filter node
XIW2 o4 setw vdd vss pfd_inv wn=0.42 wp=0.84
* latch node wb: pulled low by setw AND ref_high (clkr), pulled high while ref is low (refb high
* -> use clkr low: PMOS gate clkr)
XMWN1 wb setw nw vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMWN2 nw clkr vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMWP wb clkr vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIWQ wb wide vdd vss pfd_inv wn=0.65 wp=1.3
* weak keeper of wb through wide
XMKWP wb wide vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMKWN wb wide vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
* wire load estimate (route to the logic)
Cwide wide vss 5f
* dummy gate on clkd: the wide latch hangs two gates on clkr; one minimum NMOS gate evens the
* two clocks' loads (a copy of both gates over-did it); skew in the header
XMWDN vss clkd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends pfd

* 2-input NOR (series PMOS)
.subckt pfd_nor2 a b y vdd vss wn=0.65 wp=2.6
XMN1 y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMN2 y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP1 y a n1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMP2 n1 b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends pfd_nor2
