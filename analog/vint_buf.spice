* vint_buf: low-impedance unity-gain copy of vint, the return of cp_prop's Rp || Cp (review M1),
* so that vp rests at vint and the small TG works at the large TG's operating point.
*
* Two stages, compensated by the output capacitor:
*  stage 1: native NMOS input pair (nfet_03v3_nvt: Vgs about 0 ... 0.2 V, so the tail keeps its
*    headroom at vint = 0.5 V) folded into PMOS cascodes (the fold nodes sit about 0.3 V under
*    vdd, so the pair keeps its drain headroom at vint = 1.35 V with vdd = 1.71 V); NMOS mirror;
*    output o1. A lag network Rs + Cs on o1 gives a high gain at DC (offset, load regulation),
*    a flat gain gm1 x Rs from about 2 MHz up, and leaves o1's own pole (Rs with o1's few tens
*    of fF) well above the crossover.
*  stage 2: NMOS common source Mo (gate o1) against a PMOS current source from vdd (gate pb,
*    which follows vdd), into the decoupling capacitor Cl on vret, the dominant pole.
*  Output impedance about 1 / (gm1 x Rs x gm(Mo)) in the flat band (no rise with frequency up
*    to the crossover), shunted by Cl above it. Not a source follower: vret - vint is the
*    loop's residual, not a Vgs.
*  The input is a thick-oxide gate: no DC path from vint, on or off.
* Bias: self-contained, a resistor-referenced current (vdd - Vgs) / R gated by en. The ports
*  carry no bias current (bias's ibp and ibi already feed the two pumps; a current from bias
*  would need a new port on bias); this reference needs no start-up circuit and costs 8 uA
*  (its own branch and the PMOS diode's). Its spread over the corners (0.83 x tt at ss 125 C,
*  1.24 x at ff -40 C) is covered by sizing for ss; its supply ripple is filtered (Rf, Cf)
*  before the mirrors.
* en = 0: reference off, nb to vss, pb to vdd, o1 to vss: every current off, vret floats; vint
*  sees only the input gate.
* Current at tt: reference 4, PMOS diode 4, tail 24 (12 a side), fold sources 2 x 20 (8 into
*  each cascode), output 80 uA; 126 uA, 0.23 mW.
* Area: Cl (4 x 65 x 65 um MIM, about 17 000 um2) dominates; the other MIMs add about 1 800 um2.
*
* Figures: benches/blocks/vint_buf.sp, schematic, with cp_prop (code 15) as its load; columns
* tt 27 C | ss 125 C | ff -40 C | ss -40 C (run as `benches/sim_block.sh ... ss -40`):
*   vret - vint, worst over vint 0.5 ... 1.35 V, no load (mV)     0.11 | 0.17 | 0.07 | 0.15
*   the same, worst of +-50 uA and of cal_up / cal_dn (mV)        0.22 | 0.33 | 0.17 | 0.25
*   |Zout| worst up to 7.5 MHz, no DC load (ohm)                   116 |  200 |   68 |  130
*   |Zout| peak up to 1 GHz, no DC load (ohm)                      120 |  200 |   83 |  132
*   |Zout| worst up to 7.5 MHz while sourcing 50 uA (ohm)          245 |  648 |  107 |  551
*   output noise, worst over 1 ... 25 MHz (nV/rtHz)               23.5 | 32.1 | 18.0 | 21.6
*   vret ripple for 10 mV at 10 MHz on vdd (mV peak)             0.020 | 0.12 | 0.007 | 0.046
*   power at vint 0.9 V (mW; at 1.8, 1.71, 1.89, 1.71 V)          0.23 | 0.18 | 0.29 | 0.16
*   step of vint, 10 mV: overshoot (%)                             5.8 |  4.8 | 11.6 |  5.1
* Budget (architecture, vint_buf): 20 mV, 280 ohm, 40 nV/rtHz, 0.7 mV, 0.3 mW at 1.8 V: met at
* every corner. While it sources 50 uA (cp_prop's cal_dn at the top code) Mo runs on about 15
* uA and |Zout| rises over 280 ohm at ss; calibration is a DC state (the detector is held in
* reset), where the offset stays under 0.33 mV.
*
* Ports: vdd vss en vint vret (docs/blocks.md).
.subckt vint_buf vdd vss en vint vret
* enable inverter
XMEP en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEN en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- reference: vdd -> en switch -> Rr -> NMOS diode nr, about 4 uA at tt ----
XMSW rt en_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ en switch (a few mV drop at 4 uA)
XRR rt nr vss sky130_fd_pr__res_xhigh_po w=0.35 l=35 $ about 260 kohm: (vdd - Vgs) / R = 4 uA at tt
XMNR nr nr vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit NMOS (4 uA), long L for matching and output resistance
XRF nr nb vss sky130_fd_pr__res_xhigh_po w=0.35 l=30 $ about 220 kohm: keeps vdd's ripple off the mirror gates
XCF nb vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF: pole near 0.9 MHz
XMNBO nb en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ en = 0: NMOS mirrors off
XKNRP nr vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ junction clamp (off): nr below vdd + 0.6 V, against xhigh_po's non-physical DC solutions (docs/failures/nonphysical-operating-points.md)
XKNBP nb vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ junction clamp (off): nb below vdd + 0.6 V
XKRTN rt vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ junction clamp (off): rt above -0.6 V

* ---- PMOS bias: 4 uA into the PMOS diode pb; pcas = pb - 4 uA x Rc for the PMOS cascodes ----
XMNB1 pcas nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit copy of the reference
XMPB pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ PMOS unit diode (4 uA)
XRC pb pcas vss sky130_fd_pr__res_high_po w=0.35 l=50 $ about 50 kohm (high_po, linear): 0.2 V under pb, so the fold sources keep about 0.3 V of Vsd
XCPB pb vdd sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pF: pb follows vdd (supply rejection of the current sources)
XCPC pcas vdd sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pF: pcas follows vdd
XMPBO pb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ en = 0: PMOS sources off

* ---- stage 1: native NMOS pair, folded cascode, NMOS mirror ----
XMT t nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=6 mult=6 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail: 6 units, 24 uA; Vds 0.3 V or more at vint 0.5 V
XM1 vf1 vint t vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 m=4 mult=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ native, 40/0.9 (L 0.6 ... 0.9 in the kit): weak inversion, gm/Id about 20; thick-oxide gate on vint
XM2 vf2 vret t vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 m=4 mult=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ feedback side
XMP3 vf1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 m=5 mult=5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ fold source, 5 units (20 uA): 12 to the pair, 8 to the cascode; L = 2 for output resistance
XMP4 vf2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 m=5 mult=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP5 o1 pcas vf1 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ cascode on vint's side: o1 rises with vint, Mo inverts, so vret's side closes the loop negative
XMP6 dm pcas vf2 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ cascode, mirror diode side
XMN7 dm dm vss vss sky130_fd_pr__nfet_01v8 w=2 l=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror diode (8 uA); 2/1.5: area for flicker (the largest noise after the pair's) with its pole still above 100 MHz
XMN8 o1 dm vss vss sky130_fd_pr__nfet_01v8 w=2 l=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror output, as XMN7
XMOO o1 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ en = 0: output stage off
XRS o1 os vss sky130_fd_pr__res_high_po w=0.35 l=43 $ Rs about 44 kohm at tt: flat gain gm1 x Rs about 9; high_po (linear): o1 is a high-impedance node, where xhigh_po's model admits non-physical DC solutions
XCS os vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ Cs 1.8 pF: lag zero near 2 MHz, a decade under the crossover
C1 o1 vss 5f $ wire load estimate
C3 vf1 vss 5f $ wire load estimate
C4 vf2 vss 5f $ wire load estimate

* ---- stage 2: NMOS common source against a PMOS source, into Cl ----
XMO vret o1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4/0.15: 80 uA at moderate inversion with little gate capacitance on o1 (the second pole)
XMPS vret pb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 m=20 mult=20 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 20 units: 80 uA at tt, 65 at ss 125 C; sources the 50 uA load with 15 uA left in Mo; L = 2 for output resistance
XCL1 vret vss sky130_fd_pr__cap_mim_m3_1 w=65 l=65 $ Cl: 4 x 8.5 pF = 34 pF at tt (30 pF at the low corner); more than the 20 pF minimum for the phase margin at ff -40 C
XCL2 vret vss sky130_fd_pr__cap_mim_m3_1 w=65 l=65
XCL3 vret vss sky130_fd_pr__cap_mim_m3_1 w=65 l=65
XCL4 vret vss sky130_fd_pr__cap_mim_m3_1 w=65 l=65
C2 vret vss 50f $ wire load estimate (vret to cp_prop, 200 um)
.ends vint_buf
