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
* Follower: 5-transistor OTA (NMOS lvt pair, unity gain, about 2 uA tail from a res_xhigh_po
* into an NMOS diode). Its input is a gate on vint (the kit models carry no gate current).
* Presets: preset1 preset0 = 01 vint to vmid, 10 to vcal_lo, 11 to vcal_hi, 00 none; one
* transmission gate (NMOS 3/0.35, PMOS 8/0.35) each, decoded by static gates.
* Droop: benches/blocks/cint_hold.sp (ff, 1.89 V, 125 C).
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
* PMOS's body at vdd, the minimum gate is too weak to charge 40 pF in 2 us)
.subckt cint_tgp a b g gb vdd vss
XMN a g b vss sky130_fd_pr__nfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP a gb b vdd sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.6 ps=16.6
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
* ---- follower of vint (unity-gain 5T OTA) ----
* bias: res_xhigh_po 0.35 x 80 um (about 0.6 Mohm) into an NMOS diode: about 2 uA
XRB vdd nb vss sky130_fd_pr__res_xhigh_po w=0.35 l=80
XMB nb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT ft nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pair: lvt (works with vint down to 0.5 V)
XM1 fd vint ft vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 fo fo ft vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3 fd fd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 fo fd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* compensation / hold of fo (and mid through XTF): 0.2 pF MIM
XCF fo vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* ---- presets ----
XTM vmid vint sm smb vdd vss cint_tgp
XTL vcal_lo vint sl slb vdd vss cint_tgp
XTH vcal_hi vint sh shb vdd vss cint_tgp
* wire load estimate (mid)
Cmid mid vss 2f
.ends cint
