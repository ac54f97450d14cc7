* ring_cell: saturated differential delay cell of the TG-tuned ring VCO.
* Technique: "Fully-Integrated DLL/PLL-Based CMOS Frequency Synthesizers for Wireless
* Systems", section 4.1 (4.1.2: input pair, PMOS cross-coupled latch, no tail source,
* rail-to-rail swing, the latch sharpens the edges; 4.1.3/4.1.4: the transmission gate between
* adjacent cells is the voltage-controlled resistor that tunes the delay, f ~ 1/(2 N C R)).
* Change from the reference cell: a PMOS input pair (MP3, MP4) beside the NMOS pair, so each
* latch node is a CMOS inverter driven from the opposite input, plus the PMOS latch. With the
* NMOS pair alone the cell topped out near 700 MHz at tt (lumped 4-cell ring, TGs fully on,
* exploratory runs): the NMOS had to overpower an on latch PMOS from a slowly rising TG output.
* The TG is split: a large TG on vi/vi_b (integral path, vint) and a small TG on vp/vp_b
* (proportional path) in parallel, sized for Kvp ~ Kvi/3 at 800 MHz (tt).
* Measured with these sizes (benches/vco.sp: bias + vreg, ring_vco, four buffers, 20 fF each):
* band 0 at vint 1.3 V: 1155 MHz tt, 926 MHz ss 125 C, 933 MHz ss -40 C, 1539 MHz ff -40 C;
* at 800 MHz (tt, band 0, vint about 0.97 V) the ring takes 1.82 mA from vring.
* Non-inverting stage: out_p follows in_p (in_p high pulls dn low, in_n low pulls dp high).
* out_p/out_n are the TG outputs = the next cell's inputs (the ring nodes).
* PMOS bodies on vring (the cell's n-well), NMOS bodies on vss.
.subckt ring_cell vring vss in_p in_n out_p out_n vi vi_b vp vp_b
* Sizes from band-0 runs (ring_vco + 4 buffers, ideal vring, vint 1.3 V; scratch sweeps): the
* cell is mostly self-loaded (its own gates and junctions), so widths buy little beyond the
* fixed loads (12 fF wire, bank, buffer taps). From N16/P16/TG 10/14 to N20/P24/TG 12/16:
* 802 -> 859 MHz at ss 125 C (vring 1.43 V); from there N24/P28/TG 14/18 gave only +1.6 %
* more for +14 % current (vring 1.45 V).
* NMOS input pair: lvt, L = 0.15 (speed at vring = 1.45 V; 2 x min L is far too slow here);
* W = 22: pulls the latch node down; N 16 -> 12 lost 2 % at ss 125 C; N20/P24 -> N22/P28 +0.8 %
XMN1 dn in_p vss vss sky130_fd_pr__nfet_01v8_lvt w=22 l=0.15 ad=6.38 as=6.38 pd=44.6 ps=44.6
XMN2 dp in_n vss vss sky130_fd_pr__nfet_01v8_lvt w=22 l=0.15 ad=6.38 as=6.38 pd=44.6 ps=44.6
* PMOS input pair: regular Vt (lvt PMOS needs L >= 0.35, slower), L = 0.15; W = 28: the rise
* edge is the slow one (PMOS mobility), the widest device; P 16 -> 12 lost 6 % at ss 125 C
XMP3 dp in_n vring vring sky130_fd_pr__pfet_01v8 w=28 l=0.15 ad=8.12 as=8.12 pd=56.6 ps=56.6
XMP4 dn in_p vring vring sky130_fd_pr__pfet_01v8 w=28 l=0.15 ad=8.12 as=8.12 pd=56.6 ps=56.6
* cross-coupled PMOS latch: regular Vt, W = 2.7 (1/10 of the input PMOS): sharpens the edges
* and holds full swing; in the scratch sweeps W = 2 .. 6 moved the ss 125 C top by < 1 %
XMP1 dn dp vring vring sky130_fd_pr__pfet_01v8 w=2.7 l=0.15 ad=0.78 as=0.78 pd=5.98 ps=5.98
XMP2 dp dn vring vring sky130_fd_pr__pfet_01v8 w=2.7 l=0.15 ad=0.78 as=0.78 pd=5.98 ps=5.98
* large TG (vi on the NMOS, vi_b on the PMOS): the tuning resistor. NMOS lvt 12/0.15 passes
* the low half; PMOS lvt 16/0.35 (lvt PMOS has no 0.15 model) the high half with its gate at
* ctl_comp's output. Wider TGs add as much junction load as conductance (14/20 was slower than
* 10/14 with the N16/P16 pair); a regular-Vt PMOS at L = 0.15 instead was 3 .. 8 % slower
XTLN1 dn vi out_n vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XTLP1 dn vi_b out_n vring sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.6 ps=32.6
XTLN2 dp vi out_p vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XTLP2 dp vi_b out_p vring sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.6 ps=32.6
* small TG (vp on the NMOS, vp_b on the PMOS): 0.22 of the large TG's widths. The vco bench
* (tt) gave Kvp/Kvi = 0.44 with 1/3 (4/0.15, 5/0.35; latch 4) and 0.37 with 1/4 (3/0.15,
* 3.75/0.35; latch 3), but those runs read the vp-low point too soon after vint's big step
* (vring droop); the corrected bench gives 348/1334 = 0.26 with these sizes (tt): the small
* TG should grow back toward 1/4 .. 1/3 (open item, not re-simulated).
* Kvi is taken over vint 0.9 .. 1.1 at 800 MHz, Kvp at vint 0.9, where the small TG's share of
* the conductance is larger
XTSN1 dn vp out_n vss sky130_fd_pr__nfet_01v8_lvt w=2.7 l=0.15 ad=0.78 as=0.78 pd=5.98 ps=5.98
XTSP1 dn vp_b out_n vring sky130_fd_pr__pfet_01v8_lvt w=3.4 l=0.35 ad=0.99 as=0.99 pd=7.38 ps=7.38
XTSN2 dp vp out_p vss sky130_fd_pr__nfet_01v8_lvt w=2.7 l=0.15 ad=0.78 as=0.78 pd=5.98 ps=5.98
XTSP2 dp vp_b out_p vring sky130_fd_pr__pfet_01v8_lvt w=3.4 l=0.35 ad=0.99 as=0.99 pd=7.38 ps=7.38
* wire loads: the cell is drawn (layout/ring_cell.tcl); its extraction brings them (the 2 fF
* estimates on dn and dp left with the drawing)
.ends ring_cell
