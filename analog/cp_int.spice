* cp_int: integral charge pump, about 2.4 uA, with its output clamped to vint's usable range.
*
* Reference: 10 uA sourced by bias into ibi (this block's NMOS diode), self-biased cascodes as
* in cp_prop (ibi is the NMOS cascode gate; 0.25 V across a res_xhigh_po sets the sources'
* Vds). Output cells: ii_m reference fingers (0.4 uA each) a polarity, rail enable switches, one
* cascode, and a differential steering pair to vcp or to vdump (a unity-gain OTA copy of
* vcp, 1 pF), so the sources never stop and their drains never jump.
* Clamp (not ideal, but no leakage onto vcp): two comparators, vcp against vhi = 10/13 vdd (a
* res_xhigh_po divider of vdd: 1.32 V at 1.71 V, above the top of vint's range, 1.30 V) and
* against vlo = vx x (Rlo/Rref) / 5 from the reference current (about 0.75 V at every corner, the
* low end of vint's usable range; a ratio of vdd would move it by 75 mV over 1.71 ... 1.89 V).
* Above vhi the up sources' enable switch opens; below vlo the dn sinks' enable switch opens.
* The comparators' inputs are gates only: nothing leaks onto vcp.
* Clamp points with ibi from bias, vcp ramped at 5 mV/us, pumps parked (development runs,
* schematic): dn off below 0.744 / 0.752 / 0.748 / 0.753 / 0.753 V, up off above 1.387 / 1.317 /
* 1.457 / 1.325 / 1.452 V at tt / ss / ff / ss -40 C / ff 125 C. The low level draws Rlo's
* 1.7 ... 2.4 uA and its comparator's tail 2.0 ... 3.4 uA (vcp 0.9 V, the same runs). With a bench
* current of exactly 10 uA into ibi (cp_mismatch.sp) vlo follows Rlo's absolute value instead:
* 0.64 V at ff, 0.86 V at ss.
* en = 0 opens the series switches to vcp (XMNEN, XMPEN); the sources keep running into vdump.
* Figures: benches/blocks/cp_mismatch.sp.
*
* Ports: vdd vss up up_b dn dn_b en ibi vcp (docs/blocks.md).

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

.subckt cp_int vdd vss up up_b dn dn_b en ibi vcp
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
XMNR nrs nrg nrb vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=25
* dummy enable switch (gate vdd), same density as the output's (10 uA per 1.5 um)
XMNRS nrb vdd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* ---- copy of 10 uA for the PMOS reference ----
XMNPC pcg ibi npcs vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNP npcs nrg npb vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=25
XMNPS npb vdd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* PMOS self-biased cascode reference: prg (diode) -> Rpb (0.25 V) -> pcg
XRPB prg pcg vss sky130_fd_pr__res_xhigh_po w=0.35 l=3.4
XMPRC prg pcg prs vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPR prs prg prb vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=25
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
* ---- output: NMOS sinks (ii_m fingers), enable switch dne (en AND vcp above vlo) ----
XMNS ncn nrg nb vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={ii_m}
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
XMPS ncp prg pb vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={ii_m}
XMPE pb upeb vdd vdd sky130_fd_pr__pfet_01v8 w={3*ii_m/25} l=0.15 ad={3*ii_m/25*0.29} as={3*ii_m/25*0.29} pd={2*(3*ii_m/25+0.29)} ps={2*(3*ii_m/25+0.29)}
XMPC nsp pcg ncp vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.5 ad=1.51 as=1.51 pd=11 ps=11
XMPON xp up_b nsp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPEN vcp enb xp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ park, as XMNEN
XMPOFF vdump up nsp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- vdump follower: 5T OTA, NMOS lvt pair, low-Vt PMOS loads, 4.8 uA tail (12 reference fingers) ----
XMOT ot nrg vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=12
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
* ---- low clamp level: 5 reference fingers (2 uA = ibi/5) into Rlo, xhigh_po of Rref's width
*      (bias's XRREF, w = 0.69, l = 25), so vlo = vx x (Rlo/Rref) / 5, about 0.75 V, not a
*      ratio of vdd. The copy is a 1/5 replica of the reference column (XMPRS, XMPR, XMPRC), so
*      that its fingers' drain sits at XMPR's: XMPR runs near the edge of saturation (Vsd about
*      0.13 V at ff 125 C), and a copy with more Vsd drew up to 5 % more. Rlo: four strips of
*      29.74 um (119.0 um, about 376 kohm at tt). ----
XMLRS1 lrb vss ls1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ dummy enable switch: five of XMPRS in series (1/5 its conductance at 1/5 its current: the same drop; one w = 0.6 device, narrower, dropped more: -4.5 % at ss -40 C)
XMLRS2 ls1 vss ls2 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMLRS3 ls2 vss ls3 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMLRS4 ls3 vss ls4 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMLRS5 ls4 vss vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMLR lrs prg lrb vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=5 $ 5 of XMPR's 25 fingers (0.4 uA each)
XMLRC vlo pcg lrs vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.7 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ cascode: its source within 10 mV of XMPRC's (prs) at every corner; at l = 0.5 (XMPRC's density) it sat 50 mV lower
XMLCL vlo vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ off NMOS: its drain junction keeps vlo above -0.6 V (an unguided operating point at ff 125 C put vlo at -99 kV without it: the kit's voltage coefficient turns a long xhigh_po's resistance negative)
XRLO1 vlo rlo1 vss sky130_fd_pr__res_xhigh_po w=0.69 l=29.74 $ Rlo strip 1 of 4
XRLO2 rlo1 rlo2 vss sky130_fd_pr__res_xhigh_po w=0.69 l=29.74 $ strip 2
XRLO3 rlo2 rlo3 vss sky130_fd_pr__res_xhigh_po w=0.69 l=29.74 $ strip 3
XRLO4 rlo3 vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=29.74 $ strip 4
* junction clamps on the strip (off devices whose drain junctions hold each link node within
* vss - 0.6 ... vdd + 0.6 V): an operating point of the supply bench at tt overflowed the kit's
* xhigh_po model in XRLO2's body on its way ("1.36e190 out of range for ^", find_tt27_d of a
* sign-off run of 2026-12-23), and a pump-bench mismatch sample did so before; in use the
* junctions are reverse biased by 0.2 ... 1.6 V (about 1 fF and well under 1 pA each)
XLCP0 vlo vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ off PMOS: vlo below vdd + 0.6 V
XLCP1 rlo1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ off PMOS on link 1
XLCN1 rlo1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ off NMOS on link 1
XLCP2 rlo2 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ off PMOS on link 2
XLCN2 rlo2 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ off NMOS on link 2
XLCP3 rlo3 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ off PMOS on link 3
XLCN3 rlo3 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ off NMOS on link 3
Clrs lrs vss 2f $ wire load estimate
Crlo rlo2 vss 10f $ wire load estimate (strip links)
* filter on the levels (the comparators' kickback), 0.5 pF each
XCVH vhi vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCVL vlo vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
* ---- high comparator: NMOS pair vcp / vhi, 2 uA tail (5 fingers); ch high when vcp > vhi ----
XMHT ht nrg vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=5
XMH1 hd vcp ht vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH2 ch vhi ht vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH3 hd hd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH4 ch hd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIH1 ch chb vdd vss cpi_inv
* upeb = NAND(en, vcp below vhi)
XNH vdd chb upeb vdd vss cpi_nand2 $ the clamp alone opens the rail switch: the sources keep running while parked (docs/failures/pump-enable-transient.md)
* ---- low comparator: NMOS lvt pair vcp / vlo, 2 uA tail (5 fingers), PMOS mirror load as the
*      high comparator's; cl high when vcp > vlo ----
XMLT lt nrg vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=5 $ tail: 5 reference fingers, 2 uA
XML1 ld vcp lt vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt: at the trip point (ss -40 C, 1.71 V) the tail keeps 62 mV above saturation; the PMOS pair's tail from vdd had 3 mV across it there
XML2 cl vlo lt vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML3 ld ld vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load as XMH3/XMH4
XML4 cl ld vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIL1 cl clb vdd vss cpi_inv
XIL2 clb clok vdd vss cpi_inv
* dne = en AND vcp above vlo
XNL vdd clok dneb vdd vss cpi_nand2
XIL3 dneb dne vdd vss cpi_inv
* wire load estimate (vcp to cint's T-switch)
Cvcp vcp vss 10f
* wire load estimate (steering nodes)
Cnsn nsn vss 2f
* wire load estimate
Cnsp nsp vss 2f
.ends cp_int
