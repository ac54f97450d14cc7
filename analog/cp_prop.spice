* cp_prop: proportional charge pump with a 4-bit current DAC, Rp||Cp to vmid, calibration mode.
*
* Ip(k) = (3 + k) x unit, k = t3..t0 binary, 0 ... 15 (review L7; model/cal.py's DAC_FIXED_UNITS = 3,
* NOMINAL_CODE = 3): unit = unit_m / ref_m x 10 uA = 28/26 x 10 uA = 10.8 uA, so code 0 = 32 uA,
* code 1 = 43 uA (0.67 x the nominal 64 uA), code 3 = 65 uA (nominal), code 14 = 183 uA (2.86 x),
* code 15 = 194 uA. The 0.7 ... 2.8 x that the trim must reach at 800 MHz (L7) lies inside codes
* 1 ... 14, one code of margin at each end.
* Reference: 10 uA sourced by bias into ibp (this block's NMOS diode). ibp is also the NMOS
* cascode gate: self-biased cascode, ibp -> resistor (0.25 V) -> diode gate nrg, so the
* current sources sit at Vds = 0.25 V + (Vgs difference) and the cascodes keep the current
* flat over vp = vmid +- 0.3 V. The PMOS side is a copy of 10 uA into a PMOS self-biased
* cascode reference (prg / pcg).
* DAC: unit cell = unit_m fingers of the reference finger (10 uA / ref_m = 0.38 uA); groups of
* 3 (fixed), 1, 2, 4, 8 units, each with its own enable switch at the rail (switch width
* proportional to current in every group and in the references: same density everywhere),
* sharing one cascode per polarity. The cascode's drain is steered by a differential switch
* pair: to vp (up / dn high) or to vdump (otherwise), so the sources never turn off and
* their drains never jump (no charge sharing). vdump follows vp through a unity-gain OTA
* (NMOS lvt pair, 10 uA), decoupled by 1 pF.
* Calibration: a quarter-size copy of the DAC (unit_m/4 = 7 fingers a unit, same codes, same
* enables) driving vp directly, switched by cal_up / cal_dn: Ip/4 continuously into Rp,
* vp = vmid +- Ip*Rp/4.
* en = 0 opens the series switches to vp (XMNEN, XMPEN) and the calibration switches: no
* current out, vp relaxes to vmid through Rp; the sources keep running into vdump.
* Figures: benches/blocks/cp_mismatch.sp (schematic). Ip up / dn at vp = vmid, tt: code 0
* 32.8 / 32.7 uA, code 1 43.5 / 43.5, code 3 65.3 / 65.0, code 14 183.2 / 181.1, code 15
* 193.5 / 191.3 uA (ss and ff within 2 % of these). Up/dn mismatch over vp = vmid +- 0.3 V,
* worst of codes 0, 3, 15: 1.3 % tt, 4.1 % ss (code 15 at vp = 1.2 V: the PMOS side's
* headroom at 1.71 V), 0.8 % ff. Calibration steps 0.97 ... 0.99 of Ip*Rp/4 (codes 0, 3, 15).
*
* Ports: vdd vss up up_b dn dn_b en cal_up cal_dn t0 t1 t2 t3 ibp vmid vp (docs/blocks.md).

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

.subckt cp_prop vdd vss up up_b dn dn_b en cal_up cal_dn t0 t1 t2 t3 ibp vmid vp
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
* main cascodes: NMOS wcn, PMOS wcp (l = 0.5); sized for the top code (194 uA, 3 x the nominal)
* at the density that w = 40 / 80 had at 128 uA, so the sources keep their Vds at the top code
.param wcn = 60
.param wcp = 120
* =======================================================================
* reference enable-switch width: same current density as a unit group (wsu per unit)
.param wsr = {wsu*ref_m/unit_m}
* reference cascode width: the main cascode's density at the nominal code 3 (6 units), so the
* sources and the reference diode sit at the same Vds at the nominal code
.param wcr = {wcn*ref_m/(6*unit_m)}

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
* Rb: xhigh_po 0.35 x 3.4 um, about 25 kohm: 0.25 V of Vds headroom for the sources at 10 uA
XRB ibp nrg vss sky130_fd_pr__res_xhigh_po w=0.35 l=3.4
* reference cascode: density of the main cascode at code 3 (wcr = 9.3 um at 10 uA)
XMNRC nrg ibp nrs vss sky130_fd_pr__nfet_01v8 w={wcr} l=0.5 ad={wcr*0.29} as={wcr*0.29} pd={2*(wcr+0.29)} ps={2*(wcr+0.29)}
* reference source: ref_m fingers of w = 1, l = 2 (long: matching and output resistance)
XMNR nrs nrg nrb vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={ref_m}
* dummy enable switches (gate vdd), same density as the groups' switches
XMNRS1 nrb vdd nrb2 vss sky130_fd_pr__nfet_01v8 w={wsr} l=0.15 ad={wsr*0.29} as={wsr*0.29} pd={2*(wsr+0.29)} ps={2*(wsr+0.29)}
XMNRS2 nrb2 vdd vss vss sky130_fd_pr__nfet_01v8 w={wsr} l=0.15 ad={wsr*0.29} as={wsr*0.29} pd={2*(wsr+0.29)} ps={2*(wsr+0.29)}

* ---- copy of 10 uA for the PMOS reference (same cascode and fingers as the NMOS reference) ----
XMNPC pcg ibp npcs vss sky130_fd_pr__nfet_01v8 w={wcr} l=0.5 ad={wcr*0.29} as={wcr*0.29} pd={2*(wcr+0.29)} ps={2*(wcr+0.29)}
XMNP npcs nrg npb vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={ref_m}
XMNPS1 npb vdd npb2 vss sky130_fd_pr__nfet_01v8 w={wsr} l=0.15 ad={wsr*0.29} as={wsr*0.29} pd={2*(wsr+0.29)} ps={2*(wsr+0.29)}
XMNPS2 npb2 vdd vss vss sky130_fd_pr__nfet_01v8 w={wsr} l=0.15 ad={wsr*0.29} as={wsr*0.29} pd={2*(wsr+0.29)} ps={2*(wsr+0.29)}
* PMOS reference: vdd -> switches -> source (prg diode through Rpb) -> cascode -> prg -> Rpb -> pcg
* Rpb: 0.25 V at 10 uA, xhigh_po 0.35 x 3.4 um
XRPB prg pcg vss sky130_fd_pr__res_xhigh_po w=0.35 l=3.4
* PMOS reference cascode: twice the NMOS width (hole mobility), main PMOS cascode's density at code 3
XMPRC prg pcg prs vdd sky130_fd_pr__pfet_01v8 w={2*wcr} l=0.5 ad={2*wcr*0.29} as={2*wcr*0.29} pd={2*(2*wcr+0.29)} ps={2*(2*wcr+0.29)}
* PMOS reference source: ref_m fingers of w = 2, l = 2
XMPR prs prg prb vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={ref_m}
XMPRS1 prb vss prb2 vdd sky130_fd_pr__pfet_01v8 w={2*wsr} l=0.15 ad={2*wsr*0.29} as={2*wsr*0.29} pd={2*(2*wsr+0.29)} ps={2*(2*wsr+0.29)}
XMPRS2 prb2 vss vdd vdd sky130_fd_pr__pfet_01v8 w={2*wsr} l=0.15 ad={2*wsr*0.29} as={2*wsr*0.29} pd={2*(2*wsr+0.29)} ps={2*(2*wsr+0.29)}

* ---- main DAC, NMOS sinks: group g = units x unit_m fingers; enable switch + dummy (gate vdd)
*      that matches the calibration copy's second switch; all drains on ncn ----
* group F: 3 unit(s) (fixed: always on)
XMNSF ncn nrg nbF vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={3*unit_m}
XMNWF nbF vdd ndF vss sky130_fd_pr__nfet_01v8 w={3*wsu} l=0.15 ad={3*wsu*0.29} as={3*wsu*0.29} pd={2*(3*wsu+0.29)} ps={2*(3*wsu+0.29)}
XMNEF ndF vdd vss vss sky130_fd_pr__nfet_01v8 w={3*wsu} l=0.15 ad={3*wsu*0.29} as={3*wsu*0.29} pd={2*(3*wsu+0.29)} ps={2*(3*wsu+0.29)}
* group 0: 1 unit(s)
XMNS0 ncn nrg nb0 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={1*unit_m}
XMNW0 nb0 vdd nd0 vss sky130_fd_pr__nfet_01v8 w={1*wsu} l=0.15 ad={1*wsu*0.29} as={1*wsu*0.29} pd={2*(1*wsu+0.29)} ps={2*(1*wsu+0.29)}
XMNE0 nd0 e0 vss vss sky130_fd_pr__nfet_01v8 w={1*wsu} l=0.15 ad={1*wsu*0.29} as={1*wsu*0.29} pd={2*(1*wsu+0.29)} ps={2*(1*wsu+0.29)}
* group 1: 2 unit(s)
XMNS1 ncn nrg nb1 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={2*unit_m}
XMNW1 nb1 vdd nd1 vss sky130_fd_pr__nfet_01v8 w={2*wsu} l=0.15 ad={2*wsu*0.29} as={2*wsu*0.29} pd={2*(2*wsu+0.29)} ps={2*(2*wsu+0.29)}
XMNE1 nd1 e1 vss vss sky130_fd_pr__nfet_01v8 w={2*wsu} l=0.15 ad={2*wsu*0.29} as={2*wsu*0.29} pd={2*(2*wsu+0.29)} ps={2*(2*wsu+0.29)}
* group 2: 4 unit(s)
XMNS2 ncn nrg nb2 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={4*unit_m}
XMNW2 nb2 vdd nd2 vss sky130_fd_pr__nfet_01v8 w={4*wsu} l=0.15 ad={4*wsu*0.29} as={4*wsu*0.29} pd={2*(4*wsu+0.29)} ps={2*(4*wsu+0.29)}
XMNE2 nd2 e2 vss vss sky130_fd_pr__nfet_01v8 w={4*wsu} l=0.15 ad={4*wsu*0.29} as={4*wsu*0.29} pd={2*(4*wsu+0.29)} ps={2*(4*wsu+0.29)}
* group 3: 8 unit(s)
XMNS3 ncn nrg nb3 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={8*unit_m}
XMNW3 nb3 vdd nd3 vss sky130_fd_pr__nfet_01v8 w={8*wsu} l=0.15 ad={8*wsu*0.29} as={8*wsu*0.29} pd={2*(8*wsu+0.29)} ps={2*(8*wsu+0.29)}
XMNE3 nd3 e3 vss vss sky130_fd_pr__nfet_01v8 w={8*wsu} l=0.15 ad={8*wsu*0.29} as={8*wsu*0.29} pd={2*(8*wsu+0.29)} ps={2*(8*wsu+0.29)}
* main NMOS cascode: 32 ... 194 uA, w = wcn = 60, l = 0.5 (wide: small Vgs change over the codes)
XMNC nsn ibp ncn vss sky130_fd_pr__nfet_01v8 w={wcn} l=0.5 ad={wcn*0.29} as={wcn*0.29} pd={2*(wcn+0.29)} ps={2*(wcn+0.29)}
* steering: to vp while dn is high, else to vdump; w = 3 (was 2 for 128 uA): at 194 uA and
* vp = vmid - 0.3 V its drop stays inside the cascode's headroom
XMNON xn dn nsn vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNEN vp ena xn vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ park: en = 0 cuts the path to vp (the sources keep running into vdump); twice the steering width, fully on in use
XMNOFF vdump dn_b nsn vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* dummy gate loads: each of up, up_b, dn, dn_b carries one PMOS-type and one NMOS-type gate
* (a steering switch plus a dummy of the other type: PMOS 6 um, S/D at vdd, on dn / dn_b;
* NMOS 3 um, S/D at vss, on up / up_b), so the detector's four outputs see the same
* voltage-dependent load: equal up / dn rise and fall times
XMPDD vdd dn vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
XMPDDB vdd dn_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
XMNDU vss up vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNDUB vss up_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* ---- main DAC, PMOS sources (mirror of the PMOS reference) ----
* group F: 3 unit(s) (fixed: always on)
XMPSF ncp prg pbF vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={3*unit_m}
XMPWF pbF vss pdF vdd sky130_fd_pr__pfet_01v8 w={6*wsu} l=0.15 ad={6*wsu*0.29} as={6*wsu*0.29} pd={2*(6*wsu+0.29)} ps={2*(6*wsu+0.29)}
XMPEF pdF vss vdd vdd sky130_fd_pr__pfet_01v8 w={6*wsu} l=0.15 ad={6*wsu*0.29} as={6*wsu*0.29} pd={2*(6*wsu+0.29)} ps={2*(6*wsu+0.29)}
* group 0: 1 unit(s)
XMPS0 ncp prg pb0 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={1*unit_m}
XMPW0 pb0 vss pd0 vdd sky130_fd_pr__pfet_01v8 w={2*wsu} l=0.15 ad={2*wsu*0.29} as={2*wsu*0.29} pd={2*(2*wsu+0.29)} ps={2*(2*wsu+0.29)}
XMPE0 pd0 e0b vdd vdd sky130_fd_pr__pfet_01v8 w={2*wsu} l=0.15 ad={2*wsu*0.29} as={2*wsu*0.29} pd={2*(2*wsu+0.29)} ps={2*(2*wsu+0.29)}
* group 1: 2 unit(s)
XMPS1 ncp prg pb1 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={2*unit_m}
XMPW1 pb1 vss pd1 vdd sky130_fd_pr__pfet_01v8 w={4*wsu} l=0.15 ad={4*wsu*0.29} as={4*wsu*0.29} pd={2*(4*wsu+0.29)} ps={2*(4*wsu+0.29)}
XMPE1 pd1 e1b vdd vdd sky130_fd_pr__pfet_01v8 w={4*wsu} l=0.15 ad={4*wsu*0.29} as={4*wsu*0.29} pd={2*(4*wsu+0.29)} ps={2*(4*wsu+0.29)}
* group 2: 4 unit(s)
XMPS2 ncp prg pb2 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={4*unit_m}
XMPW2 pb2 vss pd2 vdd sky130_fd_pr__pfet_01v8 w={8*wsu} l=0.15 ad={8*wsu*0.29} as={8*wsu*0.29} pd={2*(8*wsu+0.29)} ps={2*(8*wsu+0.29)}
XMPE2 pd2 e2b vdd vdd sky130_fd_pr__pfet_01v8 w={8*wsu} l=0.15 ad={8*wsu*0.29} as={8*wsu*0.29} pd={2*(8*wsu+0.29)} ps={2*(8*wsu+0.29)}
* group 3: 8 unit(s)
XMPS3 ncp prg pb3 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={8*unit_m}
XMPW3 pb3 vss pd3 vdd sky130_fd_pr__pfet_01v8 w={16*wsu} l=0.15 ad={16*wsu*0.29} as={16*wsu*0.29} pd={2*(16*wsu+0.29)} ps={2*(16*wsu+0.29)}
XMPE3 pd3 e3b vdd vdd sky130_fd_pr__pfet_01v8 w={16*wsu} l=0.15 ad={16*wsu*0.29} as={16*wsu*0.29} pd={2*(16*wsu+0.29)} ps={2*(16*wsu+0.29)}
* main PMOS cascode, w = wcp = 120, l = 0.5
XMPC nsp pcg ncp vdd sky130_fd_pr__pfet_01v8 w={wcp} l=0.5 ad={wcp*0.29} as={wcp*0.29} pd={2*(wcp+0.29)} ps={2*(wcp+0.29)}
* steering: to vp while up is high (up_b low), else to vdump; twice the NMOS widths
XMPON xp up_b nsp vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
XMPEN vp enb xp vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6 $ park, as XMNEN
XMPOFF vdump up nsp vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6

* ---- calibration copy: quarter size (unit_m/4 fingers a unit), second switch = cal_dn / cal_up;
*      switch widths a quarter of the main ones (wsu/4 per unit: 0.425 um, above the 0.42 minimum) ----
* cal group F: 3 quarter unit(s) (fixed: on while en = 1)
XMNKSF kcn nrg kbF vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={3*unit_m/4}
XMNKWF kbF cd kdF vss sky130_fd_pr__nfet_01v8 w={3*wsu/4} l=0.15 ad={3*wsu/4*0.29} as={3*wsu/4*0.29} pd={2*(3*wsu/4+0.29)} ps={2*(3*wsu/4+0.29)}
XMNKEF kdF ena vss vss sky130_fd_pr__nfet_01v8 w={3*wsu/4} l=0.15 ad={3*wsu/4*0.29} as={3*wsu/4*0.29} pd={2*(3*wsu/4+0.29)} ps={2*(3*wsu/4+0.29)}
XMPKSF kcp prg qbF vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={3*unit_m/4}
XMPKWF qbF cub qdF vdd sky130_fd_pr__pfet_01v8 w={6*wsu/4} l=0.15 ad={6*wsu/4*0.29} as={6*wsu/4*0.29} pd={2*(6*wsu/4+0.29)} ps={2*(6*wsu/4+0.29)}
XMPKEF qdF enb vdd vdd sky130_fd_pr__pfet_01v8 w={6*wsu/4} l=0.15 ad={6*wsu/4*0.29} as={6*wsu/4*0.29} pd={2*(6*wsu/4+0.29)} ps={2*(6*wsu/4+0.29)}
* cal group 0: 1 quarter unit(s)
XMNKS0 kcn nrg kb0 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={1*unit_m/4}
XMNKW0 kb0 cd kd0 vss sky130_fd_pr__nfet_01v8 w={1*wsu/4} l=0.15 ad={1*wsu/4*0.29} as={1*wsu/4*0.29} pd={2*(1*wsu/4+0.29)} ps={2*(1*wsu/4+0.29)}
XMNKE0 kd0 e0 vss vss sky130_fd_pr__nfet_01v8 w={1*wsu/4} l=0.15 ad={1*wsu/4*0.29} as={1*wsu/4*0.29} pd={2*(1*wsu/4+0.29)} ps={2*(1*wsu/4+0.29)}
XMPKS0 kcp prg qb0 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={1*unit_m/4}
XMPKW0 qb0 cub qd0 vdd sky130_fd_pr__pfet_01v8 w={2*wsu/4} l=0.15 ad={2*wsu/4*0.29} as={2*wsu/4*0.29} pd={2*(2*wsu/4+0.29)} ps={2*(2*wsu/4+0.29)}
XMPKE0 qd0 e0b vdd vdd sky130_fd_pr__pfet_01v8 w={2*wsu/4} l=0.15 ad={2*wsu/4*0.29} as={2*wsu/4*0.29} pd={2*(2*wsu/4+0.29)} ps={2*(2*wsu/4+0.29)}
* cal group 1: 2 quarter unit(s)
XMNKS1 kcn nrg kb1 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={2*unit_m/4}
XMNKW1 kb1 cd kd1 vss sky130_fd_pr__nfet_01v8 w={2*wsu/4} l=0.15 ad={2*wsu/4*0.29} as={2*wsu/4*0.29} pd={2*(2*wsu/4+0.29)} ps={2*(2*wsu/4+0.29)}
XMNKE1 kd1 e1 vss vss sky130_fd_pr__nfet_01v8 w={2*wsu/4} l=0.15 ad={2*wsu/4*0.29} as={2*wsu/4*0.29} pd={2*(2*wsu/4+0.29)} ps={2*(2*wsu/4+0.29)}
XMPKS1 kcp prg qb1 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={2*unit_m/4}
XMPKW1 qb1 cub qd1 vdd sky130_fd_pr__pfet_01v8 w={4*wsu/4} l=0.15 ad={4*wsu/4*0.29} as={4*wsu/4*0.29} pd={2*(4*wsu/4+0.29)} ps={2*(4*wsu/4+0.29)}
XMPKE1 qd1 e1b vdd vdd sky130_fd_pr__pfet_01v8 w={4*wsu/4} l=0.15 ad={4*wsu/4*0.29} as={4*wsu/4*0.29} pd={2*(4*wsu/4+0.29)} ps={2*(4*wsu/4+0.29)}
* cal group 2: 4 quarter unit(s)
XMNKS2 kcn nrg kb2 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={4*unit_m/4}
XMNKW2 kb2 cd kd2 vss sky130_fd_pr__nfet_01v8 w={4*wsu/4} l=0.15 ad={4*wsu/4*0.29} as={4*wsu/4*0.29} pd={2*(4*wsu/4+0.29)} ps={2*(4*wsu/4+0.29)}
XMNKE2 kd2 e2 vss vss sky130_fd_pr__nfet_01v8 w={4*wsu/4} l=0.15 ad={4*wsu/4*0.29} as={4*wsu/4*0.29} pd={2*(4*wsu/4+0.29)} ps={2*(4*wsu/4+0.29)}
XMPKS2 kcp prg qb2 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={4*unit_m/4}
XMPKW2 qb2 cub qd2 vdd sky130_fd_pr__pfet_01v8 w={8*wsu/4} l=0.15 ad={8*wsu/4*0.29} as={8*wsu/4*0.29} pd={2*(8*wsu/4+0.29)} ps={2*(8*wsu/4+0.29)}
XMPKE2 qd2 e2b vdd vdd sky130_fd_pr__pfet_01v8 w={8*wsu/4} l=0.15 ad={8*wsu/4*0.29} as={8*wsu/4*0.29} pd={2*(8*wsu/4+0.29)} ps={2*(8*wsu/4+0.29)}
* cal group 3: 8 quarter unit(s)
XMNKS3 kcn nrg kb3 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={8*unit_m/4}
XMNKW3 kb3 cd kd3 vss sky130_fd_pr__nfet_01v8 w={8*wsu/4} l=0.15 ad={8*wsu/4*0.29} as={8*wsu/4*0.29} pd={2*(8*wsu/4+0.29)} ps={2*(8*wsu/4+0.29)}
XMNKE3 kd3 e3 vss vss sky130_fd_pr__nfet_01v8 w={8*wsu/4} l=0.15 ad={8*wsu/4*0.29} as={8*wsu/4*0.29} pd={2*(8*wsu/4+0.29)} ps={2*(8*wsu/4+0.29)}
XMPKS3 kcp prg qb3 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={8*unit_m/4}
XMPKW3 qb3 cub qd3 vdd sky130_fd_pr__pfet_01v8 w={16*wsu/4} l=0.15 ad={16*wsu/4*0.29} as={16*wsu/4*0.29} pd={2*(16*wsu/4+0.29)} ps={2*(16*wsu/4+0.29)}
XMPKE3 qd3 e3b vdd vdd sky130_fd_pr__pfet_01v8 w={16*wsu/4} l=0.15 ad={16*wsu/4*0.29} as={16*wsu/4*0.29} pd={2*(16*wsu/4+0.29)} ps={2*(16*wsu/4+0.29)}
* calibration cascodes (a quarter of the main ones) straight onto vp
XMNKC vp ibp kcn vss sky130_fd_pr__nfet_01v8 w={wcn/4} l=0.5 ad={wcn/4*0.29} as={wcn/4*0.29} pd={2*(wcn/4+0.29)} ps={2*(wcn/4+0.29)}
XMPKC vp pcg kcp vdd sky130_fd_pr__pfet_01v8 w={wcp/4} l=0.5 ad={wcp/4*0.29} as={wcp/4*0.29} pd={2*(wcp/4+0.29)} ps={2*(wcp/4+0.29)}

* ---- vdump follower: 5-transistor OTA in unity gain, NMOS lvt pair (vp down to 0.6 V at ss) ----
* tail: ref_m reference fingers = 10 uA
XMOT ot nrg vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={ref_m}
XMO1 od vp ot vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO2 vdump vdump ot vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO3 od od vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO4 vdump od vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* vdump decoupling: 1 pF MIM (holds vdump while one side's current is steered to vp)
XCD vdump vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* ---- loop filter: Rp || Cp from vp to vmid ----
XRP0 vp vmid vss sky130_fd_pr__res_xhigh_po w=0.69 l={rp_l}
XRP1 vp vmid vss sky130_fd_pr__res_xhigh_po w=0.69 l={rp_l}
XRP2 vp vmid vss sky130_fd_pr__res_xhigh_po w=0.69 l={rp_l}
XRP3 vp vmid vss sky130_fd_pr__res_xhigh_po w=0.69 l={rp_l}
XCP vp vmid sky130_fd_pr__cap_mim_m3_1 w={cp_w} l={cp_w}
* wire load estimate (vp to the oscillator's small TG, 100 um)
Cvp vp vss 20f
* wire load estimate (steering nodes)
Cnsn nsn vss 3f
* wire load estimate
Cnsp nsp vss 3f
.ends cp_prop
