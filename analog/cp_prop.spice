* cp_prop: proportional charge pump with a 4-bit current DAC, Rp||Cp to vret (vint_buf's copy of
* vint), calibration mode.
*
* Ip(k) = (3 + k) x unit, k = t3..t0 binary, 0 ... 15 (review L7; model/cal.py's DAC_FIXED_UNITS = 3,
* NOMINAL_CODE = 3): unit = unit_m / ref_m x 10 uA = 28/26 x 10 uA = 10.8 uA, so code 0 = 32 uA,
* code 1 = 43 uA (0.67 x the nominal 64 uA), code 3 = 65 uA (nominal), code 14 = 183 uA (2.86 x),
* code 15 = 194 uA. The 0.7 ... 2.8 x that the trim must reach at 800 MHz (L7) lies inside codes
* 1 ... 14, one code of margin at each end.
* Output range: Rp || Cp returns to vint_buf's vret, so vp rests on vint, anywhere in vint's
* usable range vlo ... 1.30 V; the pump holds its figures over vp = 0.60 ... 1.35 V (vlo - 0.1 V
* ... 1.35 V for vlo down to 0.70 V).
* Reference: 10 uA sourced by bias into ibp (this block's NMOS diode). ibp is also the NMOS
* cascode gate: self-biased cascode, ibp -> resistor (0.21 V at tt) -> diode gate nrg, so the
* current sources sit at Vds = 0.21 V + (Vgs difference). The PMOS side is a copy of 10 uA into
* a PMOS self-biased cascode reference (prg / pcg).
* DAC: unit cell = unit_m fingers of the reference finger (10 uA / ref_m = 0.38 uA); groups of
* 3 (fixed), 1, 2, 4, 8 units, each with its own enable switches at the rail (fingers of one
* width, one finger a unit, the references' switches at the same density) and its own cascode
* (width per unit wcu, the reference cascode at the same density), so every group's sources
* sit at the reference's Vds at every code. A disabled group's cascode gate is switched from
* ibp / pcg to its rail (ncg<g>, pcg<g>), so that cascode stays off whatever its drain does.
* The cascodes' drains meet at nsn / nsp, steered by a differential switch pair: to vp (up /
* dn high) or to vdump (otherwise), so the sources never turn off and their drains never jump
* (no charge sharing). vdump follows vp through two unity-gain OTAs in parallel (NMOS lvt pair
* for the upper part of vp's range, PMOS lvt pair for the lower part), decoupled by 1 pF.
* Calibration: a quarter-size copy of the DAC (unit_m/4 = 7 fingers a unit, same codes, same
* enables, a cascode per group as the main DAC's) driving vp directly, switched by cal_up /
* cal_dn: Ip/4 continuously into Rp, vp = vret +- Ip*Rp/4 (= vint +- Ip*Rp/4).
* en = 0 opens the series switches to vp (XMNEN, XMPEN) and the calibration switches: no
* current out, vp relaxes to vret through Rp; the sources keep running into vdump.
* Figures: benches/blocks/cp_mismatch.sp, schematic, 2026-12-22, one run a corner
* (`benches/sim_block.sh benches/blocks/cp_mismatch.sp tt`, `... ss`, `... ff`, `... ss -40`,
* `... ff 125`); over vp = 0.60 ... 1.35 V, codes 0 / 3 / 15, vret = 0.90 V:
*   corner      up/dn mismatch, %       vdump - vp, worst, mV     calibration step / (Ip*Rp/4)
*   tt 27 C     0.19 / 0.17 / 0.19      +4.7 / +4.6 / -5.1        0.997 / 0.990 / 1.000
*   ss 125 C    0.41 / 0.47 / 1.11      -5.8 / -6.2 / -8.9        0.995 / 0.985 / 1.000
*   ff -40 C    0.22 / 0.20 / 0.20      +5.5 / +5.5 / +5.4        0.998 / 0.991 / 0.999
*   ss -40 C    0.28 / 0.29 / 0.61      -7.4 / -7.6 / -8.8        0.995 / 0.982 / 0.999
*   ff 125 C    0.37 / 0.46 / 0.51      +7.1 / +7.1 / +6.7        0.997 / 0.994 / 1.001
* (budgets: mismatch 5 %, vdump - vp +-10 mV). The worst mismatch is code 15 at vp = 1.35 V,
* ss: the PMOS stack's headroom at 1.71 V. Ip up / dn at vp = vret, tt: code 0 32.3 / 32.4 uA,
* code 1 43.1 / 43.1, code 3 64.6 / 64.7, code 14 183.1 / 183.3, code 15 193.9 / 194.1 uA (the
* other corners within 0.3 %). Parked (en = 0) with up high: 0.50 uA out at ff 125 C (XMPEN's
* leakage), under 0.01 uA at the other corners.
*
* Ports: vdd vss up up_b dn dn_b en cal_up cal_dn t0 t1 t2 t3 ibp vret vp (docs/blocks.md).

* helper cells (prefixed cpp_)
.subckt cpp_inv a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends cpp_inv
.subckt cpp_nand2 a b y vdd vss
XMN1 y a n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMN2 n1 b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends cpp_nand2

.subckt cp_prop vdd vss up up_b dn dn_b en cal_up cal_dn t0 t1 t2 t3 ibp vret vp
* ===================== design values (change here) =====================
* unit = unit_m reference fingers; keep unit_m a multiple of 4 for the quarter-size
* calibration copy. ref_m = 26 fingers share the 10 uA reference, so a finger carries
* 0.385 uA and unit = 28/26 x 10 uA = 10.77 uA: code 3 = 6 units = 64.6 uA (the loop's
* 64 uA; 28 fingers of 0.4 uA would put code 1 at exactly 0.70 x, with no margin)
.param unit_m = 28
.param ref_m = 26
* Rp = four res_xhigh_po strips in parallel, each rp_l long, w = 0.69 as bias's Rref (so
* Ip*Rp is a ratio of like resistors): 5.6 kohm at tt. Loop values from the measured
* Kvp = 348 MHz/V at 800 MHz (vco bench, tt): Ip*Rp = 2 pi N fc / Kvp = 0.36 V for
* fc = 1.25 MHz at N = 16 (docs/loop.md)
.param rp_l = 7.2
* Cp = one cap_mim_m3_1 square, cp_w on a side: 3.75 pF, pole at 6 fc = 7.5 MHz with Rp
.param cp_w = 43
* NMOS group-switch width per unit (PMOS: twice): 1.7 um for 10.8 uA keeps each switch's
* drop near the 10 mV that the old 1 um per 6.4 uA had (switch drop in the sources' headroom)
.param wsu = 1.7
* cascodes, one per group: NMOS wcu per unit, PMOS twice (l = 0.5), the calibration copy a
* quarter: 10 um per 10.8 uA keeps every group's sources at the reference's Vds at every code
* (one cascode shared by all groups ran at 3 x that density at code 15: Ip 1.5 ... 2 % short of
* the (3 + k) law, and the calibration step 0.89 of Ip*Rp/4 at ff 125 C)
.param wcu = 10
* =======================================================================
* reference enable-switch width: same current density as a unit group (wsu per unit)
.param wsr = {wsu*ref_m/unit_m}
* reference cascode width: the groups' cascode density (wcu per unit_m fingers), so the
* sources and the reference diode sit at the same Vds at every code
.param wcr = {wcu*ref_m/unit_m}

* ---- logic: group enables (NMOS gate high = on; PMOS gate low = on) ----
XIE en enb vdd vss cpp_inv
XIE2 enb ena vdd vss cpp_inv
* the trim alone sets the groups: the sources keep running while the pump is parked, since
* switching them disturbs the shared gate lines for microseconds (a loop closing 10 ns after
* cp_en rose saw its first pulses pull vp the wrong way: docs/failures/pump-enable-transient.md)
XN0 t0 vdd e0b vdd vss cpp_nand2
XN1 t1 vdd e1b vdd vss cpp_nand2
XN2 t2 vdd e2b vdd vss cpp_nand2
XN3 t3 vdd e3b vdd vss cpp_nand2
XI0 e0b e0 vdd vss cpp_inv
XI1 e1b e1 vdd vss cpp_inv
XI2 e2b e2 vdd vss cpp_inv
XI3 e3b e3 vdd vss cpp_inv
XNCU cal_up en cub vdd vss cpp_nand2
XNCD cal_dn en cdb vdd vss cpp_nand2
XICD cdb cd vdd vss cpp_inv

* ---- NMOS reference: ibp -> Rb -> nrg (diode gate); ibp is the cascode gate ----
* Rb: xhigh_po 0.35 x 2.9 um, about 21 kohm: 0.21 V at 10 uA (tt) sets the sources' Vds
* (0.17 V at tt), low enough for the NMOS stack under vp = 0.60 V at 194 uA (ss); with Rpb
* the same, the NMOS and PMOS sides agree within 0.3 % at ss -40 C
XRB ibp nrg vss sky130_fd_pr__res_xhigh_po w=0.35 l=2.9
* reference cascode: the groups' cascode density (wcr = 9.3 um at 10 uA)
XMNRC nrg ibp nrs vss sky130_fd_pr__nfet_01v8 w={wcr} l=0.5 ad={wcr*0.29} as={wcr*0.29} pd={2*(wcr+0.29)} ps={2*(wcr+0.29)}
* reference source: ref_m fingers of w = 1, l = 2 (long: matching and output resistance)
XMNR nrs nrg nrb vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={ref_m} mult={ref_m}
* dummy enable switches (gate vdd), same density as the groups' switches
XMNRS1 nrb vdd nrb2 vss sky130_fd_pr__nfet_01v8 w={wsr} l=0.15 ad={wsr*0.29} as={wsr*0.29} pd={2*(wsr+0.29)} ps={2*(wsr+0.29)}
XMNRS2 nrb2 vdd vss vss sky130_fd_pr__nfet_01v8 w={wsr} l=0.15 ad={wsr*0.29} as={wsr*0.29} pd={2*(wsr+0.29)} ps={2*(wsr+0.29)}

* ---- copy of 10 uA for the PMOS reference (same cascode and fingers as the NMOS reference) ----
XMNPC pcg ibp npcs vss sky130_fd_pr__nfet_01v8 w={wcr} l=0.5 ad={wcr*0.29} as={wcr*0.29} pd={2*(wcr+0.29)} ps={2*(wcr+0.29)}
XMNP npcs nrg npb vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={ref_m} mult={ref_m}
XMNPS1 npb vdd npb2 vss sky130_fd_pr__nfet_01v8 w={wsr} l=0.15 ad={wsr*0.29} as={wsr*0.29} pd={2*(wsr+0.29)} ps={2*(wsr+0.29)}
XMNPS2 npb2 vdd vss vss sky130_fd_pr__nfet_01v8 w={wsr} l=0.15 ad={wsr*0.29} as={wsr*0.29} pd={2*(wsr+0.29)} ps={2*(wsr+0.29)}
* PMOS reference: vdd -> switches -> source (prg diode through Rpb) -> cascode -> prg -> Rpb -> pcg
* Rpb: as Rb (0.21 V at 10 uA at tt), xhigh_po 0.35 x 2.9 um
XRPB prg pcg vss sky130_fd_pr__res_xhigh_po w=0.35 l=2.9
* PMOS reference cascode: twice the NMOS width (hole mobility), the PMOS groups' cascode density
XMPRC prg pcg prs vdd sky130_fd_pr__pfet_01v8 w={2*wcr} l=0.5 ad={2*wcr*0.29} as={2*wcr*0.29} pd={2*(2*wcr+0.29)} ps={2*(2*wcr+0.29)}
* PMOS reference source: ref_m fingers of w = 2, l = 2
XMPR prs prg prb vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={ref_m} mult={ref_m}
XMPRS1 prb vss prb2 vdd sky130_fd_pr__pfet_01v8 w={2*wsr} l=0.15 ad={2*wsr*0.29} as={2*wsr*0.29} pd={2*(2*wsr+0.29)} ps={2*(2*wsr+0.29)}
XMPRS2 prb2 vss vdd vdd sky130_fd_pr__pfet_01v8 w={2*wsr} l=0.15 ad={2*wsr*0.29} as={2*wsr*0.29} pd={2*(2*wsr+0.29)} ps={2*(2*wsr+0.29)}
* junction clamps on the PMOS reference (off devices): prg, prs and prb sit on PMOS diffusions
* (clamped above vdd + 0.6 V by their n-well) and pcg on an NMOS drain (clamped above -0.6 V);
* the other side of each had no clamp, and a supply-bench operating point at ss 125 C solved
* prg at -1.1e4 V and pcg at 29.9 V through XRPB's voltage coefficient (find_ss125_b of the CI
* run of 1113a0f, 2026-12-23; docs/failures/nonphysical-operating-points.md); in use each
* junction is reverse biased (about 1 fF, well under 1 pA)
XCLRG prg vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ off NMOS: prg above -0.6 V
XCLRS prs vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ off NMOS: prs above -0.6 V
XCLRB prb vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ off NMOS: prb above -0.6 V
XCLCG pcg vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ off PMOS: pcg below vdd + 0.6 V

* ---- main DAC, NMOS sinks: group g = units x unit_m fingers; enable switch + dummy (gate vdd)
*      that matches the calibration copy's second switch, each m = units fingers of w = wsu
*      (one width in every group: with one device of units x wsu the narrow reference switch
*      and the wide group switches differed by 1 mV of drop, 3 % of current at -40 C);
*      drains on ncn<g>, each group's own cascode ----
* group F: 3 unit(s) (fixed: always on)
XMNSF ncnF nrg nbF vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={3*unit_m} mult={3*unit_m}
XMNWF nbF vdd ndF vss sky130_fd_pr__nfet_01v8 w={wsu} l=0.15 ad={wsu*0.29} as={wsu*0.29} pd={2*(wsu+0.29)} ps={2*(wsu+0.29)} m=3 mult=3
XMNEF ndF vdd vss vss sky130_fd_pr__nfet_01v8 w={wsu} l=0.15 ad={wsu*0.29} as={wsu*0.29} pd={2*(wsu+0.29)} ps={2*(wsu+0.29)} m=3 mult=3
* group 0: 1 unit(s)
XMNS0 ncn0 nrg nb0 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={1*unit_m} mult={1*unit_m}
XMNW0 nb0 vdd nd0 vss sky130_fd_pr__nfet_01v8 w={wsu} l=0.15 ad={wsu*0.29} as={wsu*0.29} pd={2*(wsu+0.29)} ps={2*(wsu+0.29)} m=1 mult=1
XMNE0 nd0 e0 vss vss sky130_fd_pr__nfet_01v8 w={wsu} l=0.15 ad={wsu*0.29} as={wsu*0.29} pd={2*(wsu+0.29)} ps={2*(wsu+0.29)} m=1 mult=1
* group 1: 2 unit(s)
XMNS1 ncn1 nrg nb1 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={2*unit_m} mult={2*unit_m}
XMNW1 nb1 vdd nd1 vss sky130_fd_pr__nfet_01v8 w={wsu} l=0.15 ad={wsu*0.29} as={wsu*0.29} pd={2*(wsu+0.29)} ps={2*(wsu+0.29)} m=2 mult=2
XMNE1 nd1 e1 vss vss sky130_fd_pr__nfet_01v8 w={wsu} l=0.15 ad={wsu*0.29} as={wsu*0.29} pd={2*(wsu+0.29)} ps={2*(wsu+0.29)} m=2 mult=2
* group 2: 4 unit(s)
XMNS2 ncn2 nrg nb2 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={4*unit_m} mult={4*unit_m}
XMNW2 nb2 vdd nd2 vss sky130_fd_pr__nfet_01v8 w={wsu} l=0.15 ad={wsu*0.29} as={wsu*0.29} pd={2*(wsu+0.29)} ps={2*(wsu+0.29)} m=4 mult=4
XMNE2 nd2 e2 vss vss sky130_fd_pr__nfet_01v8 w={wsu} l=0.15 ad={wsu*0.29} as={wsu*0.29} pd={2*(wsu+0.29)} ps={2*(wsu+0.29)} m=4 mult=4
* group 3: 8 unit(s)
XMNS3 ncn3 nrg nb3 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={8*unit_m} mult={8*unit_m}
XMNW3 nb3 vdd nd3 vss sky130_fd_pr__nfet_01v8 w={wsu} l=0.15 ad={wsu*0.29} as={wsu*0.29} pd={2*(wsu+0.29)} ps={2*(wsu+0.29)} m=8 mult=8
XMNE3 nd3 e3 vss vss sky130_fd_pr__nfet_01v8 w={wsu} l=0.15 ad={wsu*0.29} as={wsu*0.29} pd={2*(wsu+0.29)} ps={2*(wsu+0.29)} m=8 mult=8
* NMOS cascodes, one per group (wcu per unit, l = 0.5): the reference's density at every code;
* gates: ibp for the fixed group, ncg<g> (switched below) for the others
XMNCF nsn ibp ncnF vss sky130_fd_pr__nfet_01v8 w={3*wcu} l=0.5 ad={3*wcu*0.29} as={3*wcu*0.29} pd={2*(3*wcu+0.29)} ps={2*(3*wcu+0.29)}
XMNC0 nsn ncg0 ncn0 vss sky130_fd_pr__nfet_01v8 w={1*wcu} l=0.5 ad={1*wcu*0.29} as={1*wcu*0.29} pd={2*(1*wcu+0.29)} ps={2*(1*wcu+0.29)}
XMNC1 nsn ncg1 ncn1 vss sky130_fd_pr__nfet_01v8 w={2*wcu} l=0.5 ad={2*wcu*0.29} as={2*wcu*0.29} pd={2*(2*wcu+0.29)} ps={2*(2*wcu+0.29)}
XMNC2 nsn ncg2 ncn2 vss sky130_fd_pr__nfet_01v8 w={4*wcu} l=0.5 ad={4*wcu*0.29} as={4*wcu*0.29} pd={2*(4*wcu+0.29)} ps={2*(4*wcu+0.29)}
XMNC3 nsn ncg3 ncn3 vss sky130_fd_pr__nfet_01v8 w={8*wcu} l=0.5 ad={8*wcu*0.29} as={8*wcu*0.29} pd={2*(8*wcu+0.29)} ps={2*(8*wcu+0.29)}
* steering: to vp while dn is high, else to vdump; w = 7: its drop at 194 uA (about 60 mV, ss)
* fits the NMOS stack under vp = 0.60 V
XMNON xn dn nsn vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMNEN vp ena xn vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ park: en = 0 cuts the path to vp (the sources keep running into vdump); half XMPEN's width
XMNOFF vdump dn_b nsn vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
* dummy gate loads: each of up, up_b, dn, dn_b carries one PMOS-type and one NMOS-type gate
* (a steering switch plus a dummy of the other type: PMOS 20 um, S/D at vdd, on dn / dn_b;
* NMOS 7 um, S/D at vss, on up / up_b), so the detector's four outputs see the same
* voltage-dependent load: equal up / dn rise and fall times. With this load,
* benches/blocks/pfd_reset.sp (schematic, 2026-12-22, `benches/sim_block.sh
* benches/blocks/pfd_reset.sp tt` and `... ss`): up / dn widths 189.0 / 178.8 ps at tt,
* 238.9 / 233.7 ps at ss; up - dn rise skew -10.6 ps at tt, -9.4 ps at ss (the same deck with
* the 6 / 3 um steering switches of before: 194.9 / 196.1 ps, 245.2 / 249.2 ps, +0.3, +1.3 ps)
XMPDD vdd dn vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMPDDB vdd dn_b vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMNDU vss up vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMNDUB vss up_b vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58

* ---- main DAC, PMOS sources (mirror of the PMOS reference; switch fingers and a cascode per
*      group, as the NMOS side) ----
* group F: 3 unit(s) (fixed: always on)
XMPSF ncpF prg pbF vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={3*unit_m} mult={3*unit_m}
XMPWF pbF vss pdF vdd sky130_fd_pr__pfet_01v8 w={2*wsu} l=0.15 ad={2*wsu*0.29} as={2*wsu*0.29} pd={2*(2*wsu+0.29)} ps={2*(2*wsu+0.29)} m=3 mult=3
XMPEF pdF vss vdd vdd sky130_fd_pr__pfet_01v8 w={2*wsu} l=0.15 ad={2*wsu*0.29} as={2*wsu*0.29} pd={2*(2*wsu+0.29)} ps={2*(2*wsu+0.29)} m=3 mult=3
* group 0: 1 unit(s)
XMPS0 ncp0 prg pb0 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={1*unit_m} mult={1*unit_m}
XMPW0 pb0 vss pd0 vdd sky130_fd_pr__pfet_01v8 w={2*wsu} l=0.15 ad={2*wsu*0.29} as={2*wsu*0.29} pd={2*(2*wsu+0.29)} ps={2*(2*wsu+0.29)} m=1 mult=1
XMPE0 pd0 e0b vdd vdd sky130_fd_pr__pfet_01v8 w={2*wsu} l=0.15 ad={2*wsu*0.29} as={2*wsu*0.29} pd={2*(2*wsu+0.29)} ps={2*(2*wsu+0.29)} m=1 mult=1
* group 1: 2 unit(s)
XMPS1 ncp1 prg pb1 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={2*unit_m} mult={2*unit_m}
XMPW1 pb1 vss pd1 vdd sky130_fd_pr__pfet_01v8 w={2*wsu} l=0.15 ad={2*wsu*0.29} as={2*wsu*0.29} pd={2*(2*wsu+0.29)} ps={2*(2*wsu+0.29)} m=2 mult=2
XMPE1 pd1 e1b vdd vdd sky130_fd_pr__pfet_01v8 w={2*wsu} l=0.15 ad={2*wsu*0.29} as={2*wsu*0.29} pd={2*(2*wsu+0.29)} ps={2*(2*wsu+0.29)} m=2 mult=2
* group 2: 4 unit(s)
XMPS2 ncp2 prg pb2 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={4*unit_m} mult={4*unit_m}
XMPW2 pb2 vss pd2 vdd sky130_fd_pr__pfet_01v8 w={2*wsu} l=0.15 ad={2*wsu*0.29} as={2*wsu*0.29} pd={2*(2*wsu+0.29)} ps={2*(2*wsu+0.29)} m=4 mult=4
XMPE2 pd2 e2b vdd vdd sky130_fd_pr__pfet_01v8 w={2*wsu} l=0.15 ad={2*wsu*0.29} as={2*wsu*0.29} pd={2*(2*wsu+0.29)} ps={2*(2*wsu+0.29)} m=4 mult=4
* group 3: 8 unit(s)
XMPS3 ncp3 prg pb3 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={8*unit_m} mult={8*unit_m}
XMPW3 pb3 vss pd3 vdd sky130_fd_pr__pfet_01v8 w={2*wsu} l=0.15 ad={2*wsu*0.29} as={2*wsu*0.29} pd={2*(2*wsu+0.29)} ps={2*(2*wsu+0.29)} m=8 mult=8
XMPE3 pd3 e3b vdd vdd sky130_fd_pr__pfet_01v8 w={2*wsu} l=0.15 ad={2*wsu*0.29} as={2*wsu*0.29} pd={2*(2*wsu+0.29)} ps={2*(2*wsu+0.29)} m=8 mult=8
* PMOS cascodes, one per group (2 x wcu per unit, l = 0.5); gates: pcg for the fixed group,
* pcg<g> (switched below) for the others
XMPCF nsp pcg ncpF vdd sky130_fd_pr__pfet_01v8 w={6*wcu} l=0.5 ad={6*wcu*0.29} as={6*wcu*0.29} pd={2*(6*wcu+0.29)} ps={2*(6*wcu+0.29)}
XMPC0 nsp pcg0 ncp0 vdd sky130_fd_pr__pfet_01v8 w={2*wcu} l=0.5 ad={2*wcu*0.29} as={2*wcu*0.29} pd={2*(2*wcu+0.29)} ps={2*(2*wcu+0.29)}
XMPC1 nsp pcg1 ncp1 vdd sky130_fd_pr__pfet_01v8 w={4*wcu} l=0.5 ad={4*wcu*0.29} as={4*wcu*0.29} pd={2*(4*wcu+0.29)} ps={2*(4*wcu+0.29)}
XMPC2 nsp pcg2 ncp2 vdd sky130_fd_pr__pfet_01v8 w={8*wcu} l=0.5 ad={8*wcu*0.29} as={8*wcu*0.29} pd={2*(8*wcu+0.29)} ps={2*(8*wcu+0.29)}
XMPC3 nsp pcg3 ncp3 vdd sky130_fd_pr__pfet_01v8 w={16*wcu} l=0.5 ad={16*wcu*0.29} as={16*wcu*0.29} pd={2*(16*wcu+0.29)} ps={2*(16*wcu+0.29)}
* steering: to vp while up is high (up_b low), else to vdump; w = 20: about 55 mV at 194 uA
* (ss), in the PMOS stack's headroom at vp = 1.35 V and 1.71 V (at w = 14, 78 mV: the dump
* path's up - dn current took vdump - vp to -10.0 mV at code 15, ss)
XMPON xp up_b nsp vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMPEN vp enb xp vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ park, as XMNEN: about 45 mV at 194 uA (ss); a wider park pair costs vp capacitance (about 2 fF per um) and parked leakage (about 20 nA per um at ff 125 C)
XMPOFF vdump up nsp vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ---- calibration copy: quarter size (unit_m/4 fingers a unit), second switch = cal_dn / cal_up;
*      switch widths a quarter of the main ones (wsu/4 per unit: 0.425 um, above the 0.42 minimum) ----
* cal group F: 3 quarter unit(s) (fixed: on while en = 1)
XMNKSF kcnF nrg kbF vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={3*unit_m/4} mult={3*unit_m/4}
XMNKWF kbF cd kdF vss sky130_fd_pr__nfet_01v8 w={3*wsu/4} l=0.15 ad={3*wsu/4*0.29} as={3*wsu/4*0.29} pd={2*(3*wsu/4+0.29)} ps={2*(3*wsu/4+0.29)}
XMNKEF kdF ena vss vss sky130_fd_pr__nfet_01v8 w={3*wsu/4} l=0.15 ad={3*wsu/4*0.29} as={3*wsu/4*0.29} pd={2*(3*wsu/4+0.29)} ps={2*(3*wsu/4+0.29)}
XMPKSF kcpF prg qbF vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={3*unit_m/4} mult={3*unit_m/4}
XMPKWF qbF cub qdF vdd sky130_fd_pr__pfet_01v8 w={6*wsu/4} l=0.15 ad={6*wsu/4*0.29} as={6*wsu/4*0.29} pd={2*(6*wsu/4+0.29)} ps={2*(6*wsu/4+0.29)}
XMPKEF qdF enb vdd vdd sky130_fd_pr__pfet_01v8 w={6*wsu/4} l=0.15 ad={6*wsu/4*0.29} as={6*wsu/4*0.29} pd={2*(6*wsu/4+0.29)} ps={2*(6*wsu/4+0.29)}
* cal group 0: 1 quarter unit(s)
XMNKS0 kcn0 nrg kb0 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={1*unit_m/4} mult={1*unit_m/4}
XMNKW0 kb0 cd kd0 vss sky130_fd_pr__nfet_01v8 w={1*wsu/4} l=0.15 ad={1*wsu/4*0.29} as={1*wsu/4*0.29} pd={2*(1*wsu/4+0.29)} ps={2*(1*wsu/4+0.29)}
XMNKE0 kd0 e0 vss vss sky130_fd_pr__nfet_01v8 w={1*wsu/4} l=0.15 ad={1*wsu/4*0.29} as={1*wsu/4*0.29} pd={2*(1*wsu/4+0.29)} ps={2*(1*wsu/4+0.29)}
XMPKS0 kcp0 prg qb0 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={1*unit_m/4} mult={1*unit_m/4}
XMPKW0 qb0 cub qd0 vdd sky130_fd_pr__pfet_01v8 w={2*wsu/4} l=0.15 ad={2*wsu/4*0.29} as={2*wsu/4*0.29} pd={2*(2*wsu/4+0.29)} ps={2*(2*wsu/4+0.29)}
XMPKE0 qd0 e0b vdd vdd sky130_fd_pr__pfet_01v8 w={2*wsu/4} l=0.15 ad={2*wsu/4*0.29} as={2*wsu/4*0.29} pd={2*(2*wsu/4+0.29)} ps={2*(2*wsu/4+0.29)}
* cal group 1: 2 quarter unit(s)
XMNKS1 kcn1 nrg kb1 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={2*unit_m/4} mult={2*unit_m/4}
XMNKW1 kb1 cd kd1 vss sky130_fd_pr__nfet_01v8 w={2*wsu/4} l=0.15 ad={2*wsu/4*0.29} as={2*wsu/4*0.29} pd={2*(2*wsu/4+0.29)} ps={2*(2*wsu/4+0.29)}
XMNKE1 kd1 e1 vss vss sky130_fd_pr__nfet_01v8 w={2*wsu/4} l=0.15 ad={2*wsu/4*0.29} as={2*wsu/4*0.29} pd={2*(2*wsu/4+0.29)} ps={2*(2*wsu/4+0.29)}
XMPKS1 kcp1 prg qb1 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={2*unit_m/4} mult={2*unit_m/4}
XMPKW1 qb1 cub qd1 vdd sky130_fd_pr__pfet_01v8 w={4*wsu/4} l=0.15 ad={4*wsu/4*0.29} as={4*wsu/4*0.29} pd={2*(4*wsu/4+0.29)} ps={2*(4*wsu/4+0.29)}
XMPKE1 qd1 e1b vdd vdd sky130_fd_pr__pfet_01v8 w={4*wsu/4} l=0.15 ad={4*wsu/4*0.29} as={4*wsu/4*0.29} pd={2*(4*wsu/4+0.29)} ps={2*(4*wsu/4+0.29)}
* cal group 2: 4 quarter unit(s)
XMNKS2 kcn2 nrg kb2 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={4*unit_m/4} mult={4*unit_m/4}
XMNKW2 kb2 cd kd2 vss sky130_fd_pr__nfet_01v8 w={4*wsu/4} l=0.15 ad={4*wsu/4*0.29} as={4*wsu/4*0.29} pd={2*(4*wsu/4+0.29)} ps={2*(4*wsu/4+0.29)}
XMNKE2 kd2 e2 vss vss sky130_fd_pr__nfet_01v8 w={4*wsu/4} l=0.15 ad={4*wsu/4*0.29} as={4*wsu/4*0.29} pd={2*(4*wsu/4+0.29)} ps={2*(4*wsu/4+0.29)}
XMPKS2 kcp2 prg qb2 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={4*unit_m/4} mult={4*unit_m/4}
XMPKW2 qb2 cub qd2 vdd sky130_fd_pr__pfet_01v8 w={8*wsu/4} l=0.15 ad={8*wsu/4*0.29} as={8*wsu/4*0.29} pd={2*(8*wsu/4+0.29)} ps={2*(8*wsu/4+0.29)}
XMPKE2 qd2 e2b vdd vdd sky130_fd_pr__pfet_01v8 w={8*wsu/4} l=0.15 ad={8*wsu/4*0.29} as={8*wsu/4*0.29} pd={2*(8*wsu/4+0.29)} ps={2*(8*wsu/4+0.29)}
* cal group 3: 8 quarter unit(s)
XMNKS3 kcn3 nrg kb3 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={8*unit_m/4} mult={8*unit_m/4}
XMNKW3 kb3 cd kd3 vss sky130_fd_pr__nfet_01v8 w={8*wsu/4} l=0.15 ad={8*wsu/4*0.29} as={8*wsu/4*0.29} pd={2*(8*wsu/4+0.29)} ps={2*(8*wsu/4+0.29)}
XMNKE3 kd3 e3 vss vss sky130_fd_pr__nfet_01v8 w={8*wsu/4} l=0.15 ad={8*wsu/4*0.29} as={8*wsu/4*0.29} pd={2*(8*wsu/4+0.29)} ps={2*(8*wsu/4+0.29)}
XMPKS3 kcp3 prg qb3 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={8*unit_m/4} mult={8*unit_m/4}
XMPKW3 qb3 cub qd3 vdd sky130_fd_pr__pfet_01v8 w={16*wsu/4} l=0.15 ad={16*wsu/4*0.29} as={16*wsu/4*0.29} pd={2*(16*wsu/4+0.29)} ps={2*(16*wsu/4+0.29)}
XMPKE3 qd3 e3b vdd vdd sky130_fd_pr__pfet_01v8 w={16*wsu/4} l=0.15 ad={16*wsu/4*0.29} as={16*wsu/4*0.29} pd={2*(16*wsu/4+0.29)} ps={2*(16*wsu/4+0.29)}
* calibration cascodes, one per group (a quarter of the main ones, the same switched gates),
* straight onto vp
XMNKCF vp ibp kcnF vss sky130_fd_pr__nfet_01v8 w={3*wcu/4} l=0.5 ad={3*wcu/4*0.29} as={3*wcu/4*0.29} pd={2*(3*wcu/4+0.29)} ps={2*(3*wcu/4+0.29)}
XMPKCF vp pcg kcpF vdd sky130_fd_pr__pfet_01v8 w={6*wcu/4} l=0.5 ad={6*wcu/4*0.29} as={6*wcu/4*0.29} pd={2*(6*wcu/4+0.29)} ps={2*(6*wcu/4+0.29)}
XMNKC0 vp ncg0 kcn0 vss sky130_fd_pr__nfet_01v8 w={1*wcu/4} l=0.5 ad={1*wcu/4*0.29} as={1*wcu/4*0.29} pd={2*(1*wcu/4+0.29)} ps={2*(1*wcu/4+0.29)}
XMPKC0 vp pcg0 kcp0 vdd sky130_fd_pr__pfet_01v8 w={2*wcu/4} l=0.5 ad={2*wcu/4*0.29} as={2*wcu/4*0.29} pd={2*(2*wcu/4+0.29)} ps={2*(2*wcu/4+0.29)}
XMNKC1 vp ncg1 kcn1 vss sky130_fd_pr__nfet_01v8 w={2*wcu/4} l=0.5 ad={2*wcu/4*0.29} as={2*wcu/4*0.29} pd={2*(2*wcu/4+0.29)} ps={2*(2*wcu/4+0.29)}
XMPKC1 vp pcg1 kcp1 vdd sky130_fd_pr__pfet_01v8 w={4*wcu/4} l=0.5 ad={4*wcu/4*0.29} as={4*wcu/4*0.29} pd={2*(4*wcu/4+0.29)} ps={2*(4*wcu/4+0.29)}
XMNKC2 vp ncg2 kcn2 vss sky130_fd_pr__nfet_01v8 w={4*wcu/4} l=0.5 ad={4*wcu/4*0.29} as={4*wcu/4*0.29} pd={2*(4*wcu/4+0.29)} ps={2*(4*wcu/4+0.29)}
XMPKC2 vp pcg2 kcp2 vdd sky130_fd_pr__pfet_01v8 w={8*wcu/4} l=0.5 ad={8*wcu/4*0.29} as={8*wcu/4*0.29} pd={2*(8*wcu/4+0.29)} ps={2*(8*wcu/4+0.29)}
XMNKC3 vp ncg3 kcn3 vss sky130_fd_pr__nfet_01v8 w={8*wcu/4} l=0.5 ad={8*wcu/4*0.29} as={8*wcu/4*0.29} pd={2*(8*wcu/4+0.29)} ps={2*(8*wcu/4+0.29)}
XMPKC3 vp pcg3 kcp3 vdd sky130_fd_pr__pfet_01v8 w={16*wcu/4} l=0.5 ad={16*wcu/4*0.29} as={16*wcu/4*0.29} pd={2*(16*wcu/4+0.29)} ps={2*(16*wcu/4+0.29)}

* ---- cascode gates of the switched groups (static: they change with the trim code only) ----
* enabled: ncg<g> = ibp, pcg<g> = pcg through an NMOS pass switch (no DC current: minimum size);
* disabled: ncg<g> at vss, pcg<g> at vdd. With one side held on (a long pulse, or a bench
* holding up or dn), the other side's current fills vdump beyond what the follower carries
* and vdump runs to a rail; a disabled group's cascode with its gate on ibp / pcg then turned
* on from its drain, and its gate charge disturbed the shared gate lines for about a
* microsecond (docs/failures/cp-prop-vdump-follower.md)
XMNGP0 ncg0 e0 ibp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNGD0 ncg0 e0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPGP0 pcg0 e0 pcg vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPGU0 pcg0 e0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNGP1 ncg1 e1 ibp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNGD1 ncg1 e1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPGP1 pcg1 e1 pcg vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPGU1 pcg1 e1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNGP2 ncg2 e2 ibp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNGD2 ncg2 e2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPGP2 pcg2 e2 pcg vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPGU2 pcg2 e2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNGP3 ncg3 e3 ibp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNGD3 ncg3 e3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPGP3 pcg3 e3 pcg vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPGU3 pcg3 e3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- vdump follower: two 5-transistor OTAs in unity gain, in parallel on vdump ----
* vdump - vp is the OTAs' systematic offset (from +3 ... +7 mV at vp = 0.60 V to -3 ... -7 mV
* at 1.35 V over the corners: finite gain) plus the pump's own up - dn current, which both flow
* into vdump between pulses, over the OTAs' transconductance.
* (a) NMOS lvt pair, the upper part of the range (its tail starves below vp of about 0.7 V).
* tail: 3 x ref_m reference fingers = 30 uA: transconductance for the pump's up - dn current at
* the top code; 40 uA took od lower and the error at vp = 1.35 V larger
XMOT ot nrg vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={3*ref_m} mult={3*ref_m}
* pair 16 / 1: moderate inversion at 15 uA; gate area kept small (XMO1 and XMQ1 load vp)
XMO1 od vp ot vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMO2 vdump vdump ot vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* loads low-Vt (as cp_int's follower): od sits 0.1 ... 0.2 V nearer vdd, so XMO1 stays
* saturated up to vp 1.35 V at 1.71 V; 64 / 4: wide for a low Vsg (od higher), long for output
* resistance (the offset from od differing from vdump is their Vds difference over the gain)
XMO3 od od vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=4 ad=18.6 as=18.6 pd=128.6 ps=128.6
XMO4 vdump od vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=4 ad=18.6 as=18.6 pd=128.6 ps=128.6
* (b) PMOS lvt pair, the lower part of the range, where (a)'s tail starves (its own tail is out
* of headroom above vp of about 0.9 V): tail ref_m PMOS reference fingers = 10 uA; pair 16 / 1
* as (a); NMOS loads 16 / 2
XMQT oq2 prg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={ref_m} mult={ref_m}
XMQ1 oq vp oq2 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMQ2 vdump vdump oq2 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMQ3 oq oq vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMQ4 vdump oq vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* vdump decoupling: 1 pF MIM (holds vdump while one side's current is steered to vp)
XCD vdump vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* ---- loop filter: Rp || Cp from vp to vret (vint_buf's copy of vint) ----
XRP0 vp vret vss sky130_fd_pr__res_xhigh_po w=0.69 l={rp_l}
XRP1 vp vret vss sky130_fd_pr__res_xhigh_po w=0.69 l={rp_l}
XRP2 vp vret vss sky130_fd_pr__res_xhigh_po w=0.69 l={rp_l}
XRP3 vp vret vss sky130_fd_pr__res_xhigh_po w=0.69 l={rp_l}
XCP vp vret sky130_fd_pr__cap_mim_m3_1 w={cp_w} l={cp_w}
* wire load estimate (vp to the oscillator's small TG, 100 um)
Cvp vp vss 20f
* wire load estimate (steering nodes)
Cnsn nsn vss 3f
* wire load estimate
Cnsp nsp vss 3f
.ends cp_prop
