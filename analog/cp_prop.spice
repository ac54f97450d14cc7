* cp_prop: proportional charge pump with a 4-bit current DAC, Rp||Cp to vmid, calibration mode.
*
* Ip = (5 + k)/10 x Ip,nom, k = t3..t0 binary (0.5 ... 2 x; code 5 = Ip,nom = 64 uA).
* Reference: 10 uA sourced by bias into ibp (this block's NMOS diode). ibp is also the NMOS
* cascode gate: self-biased cascode, ibp -> resistor (0.25 V) -> diode gate nrg, so the
* current sources sit at Vds = 0.25 V + (Vgs difference) and the cascodes keep the current
* flat over vp = vmid +- 0.3 V. The PMOS side is a copy of 10 uA into a PMOS self-biased
* cascode reference (prg / pcg).
* DAC: unit cell = 0.1 Ip,nom = unit_m fingers of the 0.4 uA reference finger; groups of
* 5 (fixed), 1, 2, 4, 8 units, each with its own enable switch at the rail (switch drop
* proportional to current in every group and in the references: same density everywhere),
* sharing one cascode per polarity. The cascode's drain is steered by a differential switch
* pair: to vp (up / dn high) or to vdump (otherwise), so the sources never turn off and
* their drains never jump (no charge sharing). vdump follows vp through a unity-gain OTA
* (NMOS lvt pair, 10 uA), decoupled by 1 pF.
* Calibration: a quarter-size copy of the DAC (same codes, same enables) driving vp directly,
* switched by cal_up / cal_dn: Ip/4 continuously into Rp, vp = vmid +- Ip*Rp/4.
* en = 0 opens the series switches to vp (XMNEN, XMPEN) and the calibration switches: no
* current out, vp relaxes to vmid through Rp; the sources keep running into vdump.
* Figures: benches/blocks/cp_mismatch.sp.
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
* Ip,nom = 10 x unit_m x 0.4 uA (unit_m = 16 -> 64 uA; keep it a multiple of 4 for the
* quarter-size calibration copy); 0.4 uA = one reference finger
.param unit_m = 16
* Rp = four res_xhigh_po strips in parallel, each rp_l long, w = 0.69 as bias's Rref (so
* Ip*Rp is a ratio of like resistors): 5.6 kohm at tt. Loop values from the measured
* Kvp = 348 MHz/V at 800 MHz (vco bench, tt): Ip*Rp = 2 pi N fc / Kvp = 0.36 V for
* fc = 1.25 MHz at N = 16 (docs/loop.md)
.param rp_l = 7.2
* Cp = one cap_mim_m3_1 square, cp_w on a side: 3.75 pF, pole at 6 fc = 7.5 MHz with Rp
.param cp_w = 43
* =======================================================================
* reference enable-switch width: same current density as a unit group (1 um per unit)
.param wsr = {25/unit_m}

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

* reference cascode: density of the main cascode at code 5 (64 uA in w = 40)
XMNRC nrg ibp nrs vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.6 ps=12.6
* reference source: 25 fingers of w = 1, l = 2 (long: matching and output resistance)
XMNR nrs nrg nrb vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=25
* dummy enable switches (gate vdd), same density as the groups' switches
XMNRS1 nrb vdd nrb2 vss sky130_fd_pr__nfet_01v8 w={wsr} l=0.15 ad={wsr*0.29} as={wsr*0.29} pd={2*(wsr+0.29)} ps={2*(wsr+0.29)}
XMNRS2 nrb2 vdd vss vss sky130_fd_pr__nfet_01v8 w={wsr} l=0.15 ad={wsr*0.29} as={wsr*0.29} pd={2*(wsr+0.29)} ps={2*(wsr+0.29)}

* ---- copy of 10 uA for the PMOS reference ----
XMNPC pcg ibp npcs vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.6 ps=12.6
XMNP npcs nrg npb vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=25
XMNPS1 npb vdd npb2 vss sky130_fd_pr__nfet_01v8 w={wsr} l=0.15 ad={wsr*0.29} as={wsr*0.29} pd={2*(wsr+0.29)} ps={2*(wsr+0.29)}
XMNPS2 npb2 vdd vss vss sky130_fd_pr__nfet_01v8 w={wsr} l=0.15 ad={wsr*0.29} as={wsr*0.29} pd={2*(wsr+0.29)} ps={2*(wsr+0.29)}
* PMOS reference: vdd -> switches -> source (prg diode through Rpb) -> cascode -> prg -> Rpb -> pcg
* Rpb: 0.25 V at 10 uA, xhigh_po 0.35 x 3.4 um
XRPB prg pcg vss sky130_fd_pr__res_xhigh_po w=0.35 l=3.4
XMPRC prg pcg prs vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.6 ps=24.6
* PMOS reference source: 25 fingers of w = 2, l = 2
XMPR prs prg prb vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=25
XMPRS1 prb vss prb2 vdd sky130_fd_pr__pfet_01v8 w={2*wsr} l=0.15 ad={2*wsr*0.29} as={2*wsr*0.29} pd={2*(2*wsr+0.29)} ps={2*(2*wsr+0.29)}
XMPRS2 prb2 vss vdd vdd sky130_fd_pr__pfet_01v8 w={2*wsr} l=0.15 ad={2*wsr*0.29} as={2*wsr*0.29} pd={2*(2*wsr+0.29)} ps={2*(2*wsr+0.29)}

* ---- main DAC, NMOS sinks: group g = units x unit_m fingers; enable switch + dummy (gate vdd)
*      that matches the calibration copy's second switch; all drains on ncn ----
* group F: 5 unit(s)
XMNSF ncn nrg nbF vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={5*unit_m}
XMNWF nbF vdd ndF vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6
XMNEF ndF vdd vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6
* group 0: 1 unit(s)
XMNS0 ncn nrg nb0 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={1*unit_m}
XMNW0 nb0 vdd nd0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNE0 nd0 e0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* group 1: 2 unit(s)
XMNS1 ncn nrg nb1 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={2*unit_m}
XMNW1 nb1 vdd nd1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNE1 nd1 e1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* group 2: 4 unit(s)
XMNS2 ncn nrg nb2 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={4*unit_m}
XMNW2 nb2 vdd nd2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNE2 nd2 e2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* group 3: 8 unit(s)
XMNS3 ncn nrg nb3 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={8*unit_m}
XMNW3 nb3 vdd nd3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMNE3 nd3 e3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
* main NMOS cascode: 32 ... 128 uA, w = 40 l = 0.5 (wide: small Vgs change over the code range)
XMNC nsn ibp ncn vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6
* steering: to vp while dn is high, else to vdump (w = 2: saturated at 128 uA, acts as a second cascode)
XMNON xn dn nsn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNEN vp ena xn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ park: en = 0 cuts the path to vp (the sources keep running into vdump); twice the steering width, fully on in use
XMNOFF vdump dn_b nsn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* dummy gate loads: each of up, up_b, dn, dn_b carries one PMOS-type and one NMOS-type gate
* (a steering switch plus a dummy of the other type: PMOS 4 um, S/D at vdd, on dn / dn_b;
* NMOS 2 um, S/D at vss, on up / up_b), so the detector's four outputs see the same
* voltage-dependent load: equal up / dn rise and fall times
XMPDD vdd dn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPDDB vdd dn_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNDU vss up vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNDUB vss up_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- main DAC, PMOS sources (mirror of the PMOS reference) ----
* group F: 5 unit(s)
XMPSF ncp prg pbF vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={5*unit_m}
XMPWF pbF vss pdF vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6
XMPEF pdF vss vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6
* group 0: 1 unit(s)
XMPS0 ncp prg pb0 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={1*unit_m}
XMPW0 pb0 vss pd0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPE0 pd0 e0b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* group 1: 2 unit(s)
XMPS1 ncp prg pb1 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={2*unit_m}
XMPW1 pb1 vss pd1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPE1 pd1 e1b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* group 2: 4 unit(s)
XMPS2 ncp prg pb2 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={4*unit_m}
XMPW2 pb2 vss pd2 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMPE2 pd2 e2b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
* group 3: 8 unit(s)
XMPS3 ncp prg pb3 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={8*unit_m}
XMPW3 pb3 vss pd3 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6
XMPE3 pd3 e3b vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6
* main PMOS cascode, w = 80 l = 0.5
XMPC nsp pcg ncp vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=161 ps=161
* steering: to vp while up is high (up_b low), else to vdump
XMPON xp up_b nsp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPEN vp enb xp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ park, as XMNEN
XMPOFF vdump up nsp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- calibration copy: quarter size (unit_m/4 fingers a unit), second switch = cal_dn / cal_up ----
* cal group F: 5 quarter unit(s)
XMNKSF kcn nrg kbF vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={5*unit_m/4}
XMNKWF kbF cd kdF vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.362 as=0.362 pd=3.08 ps=3.08
XMNKEF kdF ena vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.362 as=0.362 pd=3.08 ps=3.08
XMPKSF kcp prg qbF vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={5*unit_m/4}
XMPKWF qbF cub qdF vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMPKEF qdF enb vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
* cal group 0: 1 quarter unit(s)
XMNKS0 kcn nrg kb0 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={1*unit_m/4}
XMNKW0 kb0 cd kd0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNKE0 kd0 e0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPKS0 kcp prg qb0 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={1*unit_m/4}
XMPKW0 qb0 cub qd0 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPKE0 qd0 e0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* cal group 1: 2 quarter unit(s)
XMNKS1 kcn nrg kb1 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={2*unit_m/4}
XMNKW1 kb1 cd kd1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNKE1 kd1 e1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPKS1 kcp prg qb1 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={2*unit_m/4}
XMPKW1 qb1 cub qd1 vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPKE1 qd1 e1b vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cal group 2: 4 quarter unit(s)
XMNKS2 kcn nrg kb2 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={4*unit_m/4}
XMNKW2 kb2 cd kd2 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNKE2 kd2 e2 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPKS2 kcp prg qb2 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={4*unit_m/4}
XMPKW2 qb2 cub qd2 vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPKE2 qd2 e2b vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cal group 3: 8 quarter unit(s)
XMNKS3 kcn nrg kb3 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={8*unit_m/4}
XMNKW3 kb3 cd kd3 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNKE3 kd3 e3 vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPKS3 kcp prg qb3 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={8*unit_m/4}
XMPKW3 qb3 cub qd3 vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPKE3 qd3 e3b vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* calibration cascodes (quarter of the main ones) straight onto vp
XMNKC vp ibp kcn vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XMPKC vp pcg kcp vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6

* ---- vdump follower: 5-transistor OTA in unity gain, NMOS lvt pair (vp down to 0.6 V at ss) ----
* tail: 25 reference fingers = 10 uA
XMOT ot nrg vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=25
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
