* cint: the integral capacitor with a low-leakage T-switch hold and the preset switches.
*
* Cint: four cap_mim_m3_1 of 70.6 x 70.6 um in parallel, about 40 pF at tt (MIM: linear, no
* gate leakage), vint to vss.
* T-switch (vcp -> mid -> vint): two transmission gates in series, closed while hold = 0.
* While hold = 1 both open and a third gate connects mid to a unity-gain follower of vint, so
* the inner gate sees almost no drain-source voltage and its gates are reverse-biased (NMOS gate
* at vss with vint >= 0.5 V, PMOS gate at vdd with vint <= 1.3 V): what the outer gate leaks
* from vcp goes into the follower, not into Cint. The switches are l = 0.5 (less subthreshold
* current and DIBL than minimum length), single fingers (small junctions on vint).
* Follower: two-stage OTA in unity gain (NMOS lvt pair, about 2 uA tail and 2 uA in the second
* stage, from a res_xhigh_po into an NMOS diode). Its input is a gate on vint (the kit models
* carry no gate current).
* Presets: preset1 preset0 = 01 vint to vmid, 10 to vcal_lo, 11 to vcal_hi, 00 none; one
* lvt transmission gate (NMOS 3/0.35, PMOS 8/0.35) each (vmid's through 2.4 kohm), decoded by
* static gates.
* Droop: benches/blocks/cint_hold.sp (standby with everything on vint: ring_vco stopped, both
* pumps parked; ff, 1.89 V, 125 C): vint moves +0.27 / +0.14 / -0.06 mV/ms at 0.5 / 0.9 /
* 1.3 V, at most 11 pA (4.3 ... 4.5 mV/ms, 0.18 nA at every level, with regular-Vt preset
* gates), and fo - vint is -0.46 ... -0.67 mV (2026-12-23, development run, schematic).
*
* Ports: vdd vss vcp vint hold preset0 preset1 vmid vcal_lo vcal_hi fo (docs/blocks.md); fo is
* the follower's output, the buffered copy of vint that holds ring_vco's vi while the ring is
* stopped (its vcopy port).

* helper cells (prefixed cint_)
.subckt cint_inv a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends cint_inv
.subckt cint_nand2 a b y vdd vss
XMN1 y a n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMN2 n1 b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends cint_nand2
* transmission gate a <-> b, on while g = 1 (gb = 0): NMOS 0.84/0.5, PMOS 1.5/0.5
.subckt cint_tg a b g gb vdd vss
XMN a g b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP a gb b vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends cint_tg
* preset gate: wider and shorter (mid-rail at ss and near vcal_hi at ff -40 C, with the
* PMOS's body at vdd, the minimum gate is too weak to charge 40 pF in 2 us); lvt: with regular
* Vt both devices are nearly off at vmid at ss -40 C, 1.71 V, and vint took 48 us to come within
* 1 mV of vmid from vcal_hi (benches/blocks/preset_settle.sp, docs/failures/preset-slew.md)
.subckt cint_tgp a b g gb vdd vss
XMN a g b vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP a gb b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.6 ps=16.6
.ends cint_tgp

.subckt cint vdd vss vcp vint hold preset0 preset1 vmid vcal_lo vcal_hi fo
* ---- Cint: 4 x 70.6 x 70.6 um MIM, about 40 pF ----
XC0 vint vss sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6
XC1 vint vss sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6
XC2 vint vss sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6
XC3 vint vss sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6
* ---- control decode ----
XIH hold holdb vdd vss cint_inv
XIP0 preset0 p0b vdd vss cint_inv
XIP1 preset1 p1b vdd vss cint_inv
* 01: vmid
XNM preset0 p1b smb vdd vss cint_nand2
XIM smb sm vdd vss cint_inv
* 10: vcal_lo
XNL p0b preset1 slb vdd vss cint_nand2
XIL slb sl vdd vss cint_inv
* 11: vcal_hi
XNHI preset0 preset1 shb vdd vss cint_nand2
XIHI shb sh vdd vss cint_inv
* ---- T-switch: outer (vcp - mid) and inner (mid - vint) gates closed while hold = 0 ----
XTO vcp mid holdb hold vdd vss cint_tg
XTI mid vint holdb hold vdd vss cint_tg
* follower output onto mid while hold = 1
XTF fo mid hold holdb vdd vss cint_tg
* ---- follower of vint: two-stage OTA in unity gain ----
* A 5-transistor OTA in unity gain left fo 7 mV above vint at 0.5 V and 9 .. 29 mV below it at
* 1.2 .. 1.3 V (tt; -58 mV at 1.2 V at ss -40 C): its mirror's two drains sit at different
* voltages (a systematic offset of dVds over a gain of about 30). The second stage makes the
* first stage's output sit at the diode's voltage: M6 carries 2 x M3's current in 2 x M3's W/L,
* so Vsg6 = Vsg3 and both mirror drains are equal for any vint.
* fo holds ring_vco's vi (about 150 fF of TG gates) while the ring is stopped, and the middle
* node of the T-switch while hold = 1. fo - vint with these sizes (DC sweep of cint alone in
* hold, schematic, development runs): -0.18 ... -0.95 mV over vint 0.5 ... 1.3 V at tt, ss 125 C,
* ss -40 C, ff -40 C and ff 125 C (the worst, -0.95 mV, at 0.5 V, ss -40 C); in standby with
* the whole loop: benches/blocks/cint_hold.sp.
* bias: res_xhigh_po 0.35 x 80 um (about 0.6 Mohm) into an NMOS diode: about 2 uA
XRB vdd nb vss sky130_fd_pr__res_xhigh_po w=0.35 l=80
* diode and tail 4/2: long for matching, wide for a small Vds,sat (the tail's drain sits near
* 0.1 V when vint is 0.5 V; with 2/2 tail and a 4/1 pair fo was 0.9 .. 1.9 mV low there)
XMB nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT ft nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pair: lvt, 10/1 (weak inversion at 1 uA: the lowest Vgs, so the tail keeps its headroom at
* vint = 0.5 V); vint on the mirror's output side, fo on the diode's
XM1 o1 vint ft vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2 fd fo ft vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* PMOS mirror: lvt, 4/1 (l = 1 for gain and matching). The pair's drains sit at vdd - Vsg3,
* and at vint = 1.3 V with vdd = 1.71 V the pair needs that above 1.3 V - Vgs1 + Vds,sat: a
* regular-Vt 2/1 mirror (Vsg about 0.85 V at ss -40 C) pushed the pair into triode there
* (fo 54 mV low at 1.2 V, ss -40 C)
XM3 fd fd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 o1 fd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* second stage: PMOS lvt common source, 2 x M3's W/L at 2 x its current (the tail's copy XM7)
XM6 fo o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM7 fo nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Miller compensation: 0.5 pF MIM (about 2 fF/um2) with a res_xhigh_po 0.35 x 10 um (about
* 75 kohm, several times 1/gm6) in series, which puts the zero in the left half-plane under
* the second pole: a 10 mV step on vint with 150 fF on fo overshot 2 .. 2.7 mV with 25 kohm
* (tt, ss, ff, ff 125 C) and none with 75 kohm (settles in about 0.1 us)
XRZ fo fz vss sky130_fd_pr__res_xhigh_po w=0.35 l=10
XCC fz o1 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* load and hold capacitor of fo: 0.2 pF MIM (fo's second pole sits on it with vi's gates)
XCF fo vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* wire load estimate (fo to ring_vco's vi precharge gate, about 100 um)
Cfo fo vss 10f
* ---- presets ----
XRTM vmid vmr vss sky130_fd_pr__res_high_po w=0.69 l=4.6 $ about 2.4 kohm: keeps cint's 40 pF off vmid's buffer through the lvt gate (without it vint went 14 ... 47 mV past vmid and back; with it 0.1 ... 4.4 mV)
XTM vmr vint sm smb vdd vss cint_tgp
XTL vcal_lo vint sl slb vdd vss cint_tgp
XTH vcal_hi vint sh shb vdd vss cint_tgp
* wire load estimates (mid, vmr)
Cmid mid vss 2f
Cvmr vmr vss 2f
.ends cint
