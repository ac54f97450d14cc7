* ring_vco: ring_core + two ctl_comp (vint -> vi_b, vp -> vp_b) + the enable (parent, .included).
* Needs ring_core, which sign-off supplies as a cell (the drawn core, extracted).
*
* en = 0 (standby): vi (the large TGs' NMOS gates) is grounded, their PMOS gates (vbc) are at
* vring and vpi is pulled to vss, so every TG is off, and n0p/n0n are parked at vss/vring:
* the parked node breaks the ring, so it stops and the cells hold, and it restarts from a
* full differential state when en rises. The TGs must be
* off for the park to hold: with vi held at a copy of vint (about 0.97 V) the cell driving n0
* overpowered the park through its TG and the ring sat in a common-mode state (every pair
* both low or both high, stable in a ring of four stages) from which it never started (tt,
* vint 0.97 V: benches/blocks/ring_vco_start.sp with vint 0.97 V, scratch, and the wake run
* wdbg in build/blockfit/dev); at vint 1.3 V it drew 1.5 mA from vring while "stopped".
* vint reaches vi through a T-switch (vint - x - vi): while it is open, x is held at vcopy (cint's
* buffered copy of vint), so the outer gate sees no drain-source voltage and vint leaks nothing
* into the grounded vi (review L1: the old single 2/0.15 gate leaked 0.14 ... 0.32 nA at ff
* 125 C).
* Wake, two phases: en rises: the park and vi's ground release, and vi is charged from vcopy
* (the follower, not Cint) while the ring starts; about 20 ns later (ph2, an RC delay) vi
* leaves vcopy for vint through the T-switch. vi then already sits at vint, so the restart
* takes almost no charge from Cint: vint moved +0.07 mV at wake (run wake_tt27, pll_core,
* tt, band 0, vint 1.004 V, schematic) where the ring_vco before review L1 (vi grounded, one
* gate from vint) moved it -5.2 mV (run wakepre_tt, the same bench with that ring_vco).
* vp_b is NOT parked at vring: its ctl_comp rests at its vctl = 0 level (about 0.9 V), so on
* enable the complement starts near its final value instead of slewing down from vring.
.subckt rv_inv a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends rv_inv
.subckt rv_nand2 a b y vdd vss
XMN1 y a n1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2 n1 b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends rv_nand2
* transmission gate a <-> b, on while g = 1 (gb = 0); w = n-width, 2 x for the PMOS
.subckt rv_tg a b g gb vdd vss w=1
XMN a g b vss sky130_fd_pr__nfet_01v8 w={w} l=0.15 ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}
XMP a gb b vdd sky130_fd_pr__pfet_01v8 w={2*w} l=0.15 ad={2*w*0.29} as={2*w*0.29} pd={2*(2*w+0.29)} ps={2*(2*w+0.29)}
.ends rv_tg

.subckt ring_vco vdd vss vring en vint vp b0 b1 b2 n0p n0n n1p n1n n2p n2n n3p n3n vcopy
* ---- enable and the two wake phases (vdd logic) ----
XIEN en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XIEP en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ph2 = en AND (en delayed): rises about 20 ns after en (res_xhigh_po 0.35 x 20 um, about
* 0.15 Mohm, into 0.2 pF MIM: tau about 30 ns; the follower had vi within 20 mV of vint 10 ns
* after en, tt, run wake_tt27), falls with en at once. At the hand-over vi - vint shares
* 150 fF x (vi - vint) with Cint: 20 mV is 75 uV on vint
XRD en ed vss sky130_fd_pr__res_xhigh_po w=0.35 l=20
XCD ed vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XID1 ed edb vdd vss rv_inv
XID2 edb edd vdd vss rv_inv
XND en edd ph2b vdd vss rv_nand2
XID3 ph2b ph2 vdd vss rv_inv
* ph1 = en AND NOT ph2: vi on vcopy while the ring starts
XN1 en ph2b ph1b vdd vss rv_nand2
XI1 ph1b ph1 vdd vss rv_inv
* ---- vi: T-switch from vint (on in phase 2), its middle node x on vcopy otherwise ----
* 2/0.15 gates (about 1 kohm each, 2 kohm in series: 0.3 ns with vi's 150 fF; the integral
* path is slow)
XTA1 vint x ph2 ph2b vdd vss rv_tg w=2
XTA2 x vi ph2 ph2b vdd vss rv_tg w=2
* x held at vcopy while the T-switch is open (only TA2's leak to the grounded vi to supply)
XTX vcopy x ph2b ph2 vdd vss rv_tg w=0.5
* phase 1: vi charged from vcopy (1/0.15: the follower, not this gate, sets the time)
XTC vcopy vi ph1 ph1b vdd vss rv_tg w=1
* standby: vi grounded, every large TG off
XKI vi en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- vp: control pass TG (on-resistance about 1 kohm, negligible against the 100 MHz vp
*      path), vpi pulled to vss in standby ----
XGPN vp en vpi vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGPP vp en_b vpi vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKP vpi en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* complements for the TG PMOS gates: both copies with ctl_comp's smallest plate (cfw = 2 um,
* about 8 fF from vctl_b to vring). The vi copy's input is vint itself (a gate: nothing leaks),
* so vi_b sits at the lock point's complement through standby; the large TGs' PMOS gates (vbc)
* take vi_b while the ring runs and vring in standby (off), and at wake ctl_comp pulls vbc's
* charge back within nanoseconds, long before the divider is released (the vreg wait, 200 ns).
* A 20 pF plate (cfw = 100) on the vi copy bought about 0.15 ps of jitter but put a 3.3 MHz
* pole on vi_b: every vint step then took hundreds of ns to settle (the vco bench read up to
* 3 % low), the restart's charge from vbc moved the frequency for over 100 ns (789 MHz at
* 13 ns, 810 MHz at 130 ns after the start, scratch wake run, tt, band 0, vint 1.0 V), and the
* jitter bench's ring never reached a steady period (docs/failures/ctl-comp-plate.md).
XCI vring vss vint vi_b ctl_comp cfw=2
* 2/0.15: vbc carries the coupling currents of the 8 large TGs' PMOS gates while running
XTB vi_b vbc en en_b vdd vss rv_tg w=2
XUB vbc en vring vring sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCP vring vss vpi vp_b ctl_comp cfw=2
* park one ring pair: n0p to vss, n0n to vring
XK0 n0p en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU0 n0n en vring vring sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* wire load estimate (x, vi's routing to the four cells is in ring_core's TG gates)
Cx x vss 2f
XCORE vring vss vi vbc vpi vp_b b0 b1 b2 n0p n0n n1p n1n n2p n2n n3p n3n ring_core
.ends ring_vco
