* cp_int: integral charge pump, about 2.4 uA, with its output clamped to vint's usable range.
*
* Reference: 10 uA sourced by bias into ibi (this block's NMOS diode), self-biased cascodes as
* in cp_prop (ibi is the NMOS cascode gate; 0.25 V across a res_xhigh_po sets the sources'
* Vds). Output cells: ii_m reference fingers (0.4 uA each) a polarity, rail enable switches, one
* cascode, and a differential steering pair to vcp or to vdump (a unity-gain OTA copy of
* vcp, 1 pF), so the sources never stop and their drains never jump.
* Clamp (no leakage onto vcp: the comparators' inputs are gates): above vhi = 10/13 vdd (a
* res_xhigh_po divider of vdd, 1.32 V at 1.71 V, over the top of vint's range) the up sources'
* rail switch opens; below vcal_lo - delta the dn sinks' rail switch opens. vcal_lo is the
* bias's buffered low preset, the level at which the band search counts, so the lowest lock
* point sits over the clamp by the search's own margin plus delta, whatever the reference
* current does; delta is a designed offset of the low comparator (Rd, below), and this
* block's only load on vcal_lo is one gate, 0.38 ... 0.42 pF (XML2's cgg).
* Figures (benches/blocks/cp_int_clamp.sp, schematic, 2026-12-23 20:48Z, nominal and 8 mismatch
* samples a corner; docs/runs/cp-int-clamp.md), at tt / ss / ff / ss -40 C / ff 125 C:
*   delta 11.2 / 12.9 / 10.7 / 10.8 / 13.5 mV, over the samples sigma 1.3 ... 1.8 mV and mean
*   - 3 sigma 6.4 ... 8.2 mV (never above vcal_lo); dn off below 0.740 / 0.748 / 0.744 /
*   0.746 / 0.751 V; up off above 1.385 / 1.316 / 1.454 / 1.316 / 1.455 V (its comparator's
*   offset sigma 0.8 mV, the divider's 7 mV).
*   vdd's current with the bias 159.4 / 151.6 / 179.4 / 127.0 / 210.4 uA (vcp 0.60 V).
* en = 0 opens the series switches to vcp (XMNEN, XMPEN); the sources keep running into vdump.
* Figures: benches/blocks/cp_mismatch.sp.
*
* Ports: vdd vss up up_b dn dn_b en ibi vcal_lo vcp (docs/blocks.md).

* helper cells (prefixed cpi_)
.subckt cpi_inv a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends cpi_inv
.subckt cpi_nand2 a b y vdd vss
XMN1 y a n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMN2 n1 b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends cpi_nand2

.subckt cp_int vdd vss up up_b dn dn_b en ibi vcal_lo vcp
* design value: Ii = ii_m x 0.4 uA (ii_m = 6 -> 2.4 uA). With vp resting on vint the integral
* path's gain is Kvi + Kvp (both gates ride on vint), so Ii is 0.6 x the 4.0 uA that put the zero
* at fc / 6 with vp at vmid. The model's least margin after trim, with 2.8 uA / 2.4 uA: tt 64.8 /
* 66.0, ss 61.9 / 63.1, ff 58.1 / 60.5, ss -40 C 62.4 / 63.5, ff 125 C 60.4 / 62.2 deg; -3 dB
* bandwidth 1.76 ... 2.33 MHz with 2.4 uA (fits of the model bench at the five corners with vp on
* vint and Ii 2.8 uA, run signoff sim signoff/pll.toml model of 2026-12-22 16:42Z, schematic with
* the extracted ring core; Ii scaled in the model)
.param ii_m = 6
.param wne = {max(0.42, 1.5*ii_m/25)}
* ---- NMOS reference: ibi -> Rb (0.25 V) -> nrg; ibi is the cascode gate ----
XRB ibi nrg vss sky130_fd_pr__res_xhigh_po w=0.35 l=3.4
* reference cascode (same density as the output cascode: 10 uA in w = 2)
XMNRC nrg ibi nrs vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* reference source: 25 fingers of w = 1, l = 2
XMNR nrs nrg nrb vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=25 mult=25
* dummy enable switch (gate vdd), same density as the output's (10 uA per 1.5 um)
XMNRS nrb vdd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* ---- copy of 10 uA for the PMOS reference ----
XMNPC pcg ibi npcs vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNP npcs nrg npb vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=25 mult=25
XMNPS npb vdd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* PMOS self-biased cascode reference: prg (diode) -> Rpb (0.25 V) -> pcg
XRPB prg pcg vss sky130_fd_pr__res_xhigh_po w=0.35 l=3.4
XMPRC prg pcg prs vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPR prs prg prb vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=25 mult=25
XMPRS prb vss vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* junction clamps on the PMOS reference (off devices), as cp_prop's: prg, prs and prb sit on
* PMOS diffusions (clamped above vdd + 0.6 V by their n-well) and pcg on an NMOS drain (clamped
* above -0.6 V); the other side of each had no clamp, and the supply bench's first search run
* at tt solved prg at -1.69e4 V, pcg at 46.7 V (find_tt27_a, 2026-12-23, the deck without the
* divider; docs/failures/nonphysical-operating-points.md); in use each junction is reverse
* biased (about 1 fF, well under 1 pA)
XCLRG prg vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ off NMOS: prg above -0.6 V
XCLRS prs vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ off NMOS: prs above -0.6 V
XCLRB prb vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ off NMOS: prb above -0.6 V
XCLCG pcg vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ off PMOS: pcg below vdd + 0.6 V
* ---- output: NMOS sinks (ii_m fingers), enable switch dne (en AND vcp above the low clamp) ----
XMNS ncn nrg nb vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={ii_m} mult={ii_m}
XMNE nb dne vss vss sky130_fd_pr__nfet_01v8 w={wne} l=0.15 ad={wne*0.29} as={wne*0.29} pd={2*(wne+0.29)} ps={2*(wne+0.29)} $ the reference's density (1.5 um for 25 fingers), but not under the kit's 0.42 um: at 6 fingers 0.42 um, 2.4 uA, a drop of a few mV
XMNC nsn ibi ncn vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.5 ad=0.754 as=0.754 pd=5.78 ps=5.78
* steering (w = 1: small charge injection at a few uA)
XMNON xn dn nsn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNEN vcp ena xn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ park: en = 0 cuts the path to vcp; twice the steering width
XIEN en enb vdd vss cpi_inv
XIEN2 enb ena vdd vss cpi_inv
XMNOFF vdump dn_b nsn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* dummy gate loads: each of up, up_b, dn, dn_b carries one PMOS-type and one NMOS-type gate
* (a steering switch plus a dummy of the other type: PMOS 2 um, S/D at vdd, on dn / dn_b;
* NMOS 1 um, S/D at vss, on up / up_b), so the detector's four outputs see the same
* voltage-dependent load: equal up / dn rise and fall times
XMPDD vdd dn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPDDB vdd dn_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNDU vss up vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNDUB vss up_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- output: PMOS sources, enable switch upeb (low = on: en AND vcp below vhi) ----
XMPS ncp prg pb vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={ii_m} mult={ii_m}
XMPE pb upeb vdd vdd sky130_fd_pr__pfet_01v8 w={3*ii_m/25} l=0.15 ad={3*ii_m/25*0.29} as={3*ii_m/25*0.29} pd={2*(3*ii_m/25+0.29)} ps={2*(3*ii_m/25+0.29)}
XMPC nsp pcg ncp vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.5 ad=1.51 as=1.51 pd=11 ps=11
XMPON xp up_b nsp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPEN vcp enb xp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ park, as XMNEN
XMPOFF vdump up nsp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- vdump follower: 5T OTA, NMOS lvt pair, low-Vt PMOS loads, 4.8 uA tail (12 reference fingers) ----
XMOT ot nrg vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=12 mult=12
XMO1 od vcp ot vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO2 vdump vdump ot vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* loads low-Vt: od sits 0.1 ... 0.2 V nearer vdd, so that XMO1 stays saturated up to the clamp
* (vcp 1.30 V at ss); with regular PMOS loads vdump fell 32 mV below vcp at 1.25 V (ss), and
* the steering nodes' charge at each switching gave 183 ps of static phase error at 800 MHz
* (docs/failures/static-phase-error-ss-drawn-core.md). Now vdump - vcp is within -7 ... +12 mV
* over vcp 0.45 ... 1.30 V at every corner (DC sweep, docs/failures)
XMO3 od od vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO4 vdump od vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* vdump decoupling 1 pF MIM
XCD vdump vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* ---- high clamp level: a 13-segment res_xhigh_po divider of vdd (3.7 uA): vhi = 10/13 vdd
*      (1.38 V at tt, 1.32 V at ss, 1.45 V at ff). Each segment 0.35 x 5 um (about 37 kohm). ----
XRV0 dv1 vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=5
XRV1 dv2 dv1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=5
XRV2 dv3 dv2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=5
XRV3 dv4 dv3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=5
XRV4 dv5 dv4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=5
XRV5 dv6 dv5 vss sky130_fd_pr__res_xhigh_po w=0.35 l=5
XRV6 dv7 dv6 vss sky130_fd_pr__res_xhigh_po w=0.35 l=5
XRV7 dv8 dv7 vss sky130_fd_pr__res_xhigh_po w=0.35 l=5
XRV8 dv9 dv8 vss sky130_fd_pr__res_xhigh_po w=0.35 l=5
XRV9 vhi dv9 vss sky130_fd_pr__res_xhigh_po w=0.35 l=5
XRV10 dv11 vhi vss sky130_fd_pr__res_xhigh_po w=0.35 l=5
XRV11 dv12 dv11 vss sky130_fd_pr__res_xhigh_po w=0.35 l=5
XRV12 vdd dv12 vss sky130_fd_pr__res_xhigh_po w=0.35 l=5
* filter on the high level (the comparator's kickback), 0.5 pF
XCVH vhi vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
* ---- high comparator: NMOS pair vcp / vhi, 2 uA tail (5 fingers); ch high when vcp > vhi ----
XMHT ht nrg vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=5 mult=5
XMH1 hd vcp ht vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ input pair, 4 fingers of w = 4 a side (ABBA BAAB with XMH2): 32 um^2 a side
XMH2 ch vhi ht vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMH3 hd hd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ mirror load, 4 fingers of w = 4 a side (common centroid), lvt: a regular PMOS's Vsg (1.17 V at ss -40 C, w = 16, l = 2) left the pair 8 mV of Vds at vhi and a 21 mV offset; long, so its gm stays under the pair's
XMH4 ch hd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMH5 chb ch vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ second stage: PMOS common source at the load's current density (0.8 uA in W/L 1.5 against 1 uA in 2), so it trips near ch = hd (the inverter it replaces tripped near vdd/2, where the pair ran out of Vds); short and small, so ch stays fast
XMH6 chb nrg vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2 $ its sink: 2 reference fingers, 0.8 uA; chb high when vcp < vhi
* upeb = NAND(en, vcp below vhi)
XNH vdd chb upeb vdd vss cpi_nand2 $ the clamp alone opens the rail switch: the sources keep running while parked (docs/failures/pump-enable-transient.md)
* ---- low comparator: vcp against vcal_lo, tripping delta below it: tails of 3 and 1
*      reference fingers at the two sources, Rd between them. At balance Rd carries half the
*      tails' difference (one finger's current), and the pair's body effect (its sources
*      differ by that drop) adds to it. Rd is of Rref's kind and width, so Rd x (one finger) =
*      vx x (Rd/Rref) / 25; the tails' Vds (0.2 ... 0.4 V) against the reference fingers'
*      (XMNR near triode when hot) moves delta 10.7 ... 13.5 mV over the corners (figures
*      above). cl high when vcp > vcal_lo - delta ----
XMLTA lt nrg vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3 mult=3 $ vcp side's tail: 3 reference fingers, 1.2 uA
XMLTB ltb nrg vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ vcal_lo side's tail: 1 finger, 0.4 uA (3:1: 0.8 uA a side at balance, as the mirror and second stage are sized for)
XRD lt ltb vss sky130_fd_pr__res_xhigh_po w=0.69 l=6.85 $ Rd about 22 kohm (delta 11.2 mV at tt); Rref's width, so Rd/Rref is a length ratio at every corner
XCLTA lt vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ off PMOS: lt below vdd + 0.6 V (Rd is xhigh_po: docs/failures/nonphysical-operating-points.md)
XCLTB ltb vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ off PMOS: ltb likewise
XML1 ld vcp lt vss sky130_fd_pr__nfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ input pair, 8 fingers of w = 4 a side (common centroid with XML2): 64 um^2 a side, so that delta's sigma stays under 2 mV; lvt: the tails keep 0.2 V at the trip (ss -40 C), with a regular pair 0.07 V
XML2 cl vcal_lo ltb vss sky130_fd_pr__nfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ the only device on vcal_lo: a gate, about 0.4 pF
XML3 ld ld vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror load, 4 fingers of w = 2 a side (common centroid); long (W/L 1), so its gm is well under the pair's and its mismatch counts less
XML4 cl ld vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XML5 clb cl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second stage: PMOS common source at the load's density at balance (0.8 uA in W/L 1), so it trips near a balanced mirror; short and small, so cl stays fast
XML6 clb nrg vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2 $ its sink, 0.8 uA; clb high when vcp below the clamp
Cltb ltb vss 2f $ wire load estimate (Rd's ends)
XIL2 clb clok vdd vss cpi_inv
* dne = en AND vcp above the low clamp
XNL vdd clok dneb vdd vss cpi_nand2
XIL3 dneb dne vdd vss cpi_inv
* wire load estimate (vcp to cint's T-switch)
Cvcp vcp vss 10f
* wire load estimate (steering nodes)
Cnsn nsn vss 2f
* wire load estimate
Cnsp nsp vss 2f
.ends cp_int
