* bias: bandgap-free constant-gm (beta-multiplier) core with start-up and a MOS reference
* vx = Vgs(MN3) + (R2/Rs)*dVgs (CTAT + PTAT; about 0.79 V, within +-0.7 % over tt/ss/ff/ss -40 C
* in bias_dc). Two loops copy vx onto xhigh_po resistors:
*  loop A: vx across Rref alone -> ibp, ibi (1:1 PMOS copies, sourced from vdd).
*    Rref = XRREF, sky130_fd_pr__res_xhigh_po, w = 0.69, l = 25 (about 79 kohm at tt), so
*    Ip*Rp is vx times a resistor ratio when Rp is xhigh_po w = 0.69.
*  loop B: vx onto a tap of a ladder (xhigh_po w = 0.69, ratio by length):
*    vcal_hi 1.30 (buffered), vmid 0.90 (filtered at about 50 kHz, buffered), vcal_lo 0.75
*    (buffered: the low end of vint's usable range); vref_reg is fb2 = vx itself, 0.785 V, filtered
*    at about 0.5 MHz (vreg multiplies it by 1.848; its error amplifier's PMOS pair needs the low
*    input level for its tail's headroom at ss -40 C, analog/vreg.spice).
* vcal_lo 0.752 / 0.760 / 0.755 / 0.762 / 0.757 V at tt / ss / ff / ss -40 C / ff 125 C
* (bias_dc, 2026-12-23, development runs, schematic).
* Presets (cint's 40 pF through its preset gates): vint stays within 1 mV of its preset from
* 0.56 us (ff -40 C) ... 1.20 us (ss 125 C, vmid from vcal_hi) after the slowest change of a band
* search, and within 0.07 mV 96 reference cycles after any change (benches/blocks/
* preset_settle.sp at tt, ss, ff, ss -40 C, ff 125 C, 2026-12-23, development runs, schematic).
* Budget: about 262 uA (0.47 mW) at tt (bias_dc, 2026-12-23; 134 uA before the preset followers
* grew, docs/failures/preset-slew.md). en = 0: 0.8 nA at tt, 29 nA at ss 125 C, 0.42 uA at
* ff 125 C.
*
* Private helper cells (used only here): bias_ota (5-transistor OTA, NMOS input), bias_otap
* (the same with a PMOS input) and bias_buf2 (two-stage Miller buffer for vmid). Ports of bias as
* in docs/blocks.md.

* ---------------------------------------------------------------------------------------
* 5-transistor OTA: NMOS lvt input pair, PMOS lvt mirror load, tail from an NMOS line nb.
* inp is the input on the mirror's diode side (non-inverting), inn the output side; pm fingers
* of pair and mirror keep a follower's current density (and so its offset) as its tail grows.
.subckt bias_ota vdd vss nb inp inn out tail_m=1 pm=1
XM1 d1 inp t vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 m={pm} mult={pm} ad=1.74 as=1.74 pd=12.58 ps=12.58 $ input pair: lvt keeps the tail node above 0.1 V at 0.5..1.3 V inputs
XM2 out inn t vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 m={pm} mult={pm} ad=1.74 as=1.74 pd=12.58 ps=12.58
XM3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 m={pm} mult={pm} ad=1.45 as=1.45 pd=10.58 ps=10.58 $ mirror load: lvt leaves room for the input pair's drains; its gate follows vdd
XM4 out d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 m={pm} mult={pm} ad=1.45 as=1.45 pd=10.58 ps=10.58
XM5 t nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 m={tail_m} mult={tail_m} ad=2.9 as=2.9 pd=20.58 ps=20.58 $ tail: copy of the line's diode (the core's MN1, about 4 uA a unit at tt; nf, 5 uA)
C1 t vss 5f $ wire load estimate
C2 d1 vss 5f $ wire load estimate
.ends bias_ota

* ---------------------------------------------------------------------------------------
* 5-transistor OTA with a PMOS lvt input pair (n-wells at vdd), NMOS mirror load, tail from a
* PMOS line; inp on the mirror's diode side (non-inverting), inn the output side.
.subckt bias_otap vdd vss pb inp inn out tail_m=1 pm=1
XM1 d1 inp t vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 m={pm} mult={pm} ad=1.45 as=1.45 pd=10.58 ps=10.58 $ input pair, wells at vdd: the output's jump at a preset then reaches no well tied to t (and so not inp)
XM2 out inn t vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 m={pm} mult={pm} ad=1.45 as=1.45 pd=10.58 ps=10.58
XM3 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m={pm} mult={pm} ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load, bias_buf2's first-stage density
XM4 out d1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m={pm} mult={pm} ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5 t pb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 m={tail_m} mult={tail_m} ad=1.45 as=1.45 pd=10.58 ps=10.58 $ tail, l = 2 as its line: 96 mV above saturation at 0.76 V in, 1.71 V, ss -40 C (l = 4: 50 mV); regular Vt: off at en = 0 (lvt leaked 0.97 uA at ff 125 C)
C1 t vss 5f $ wire load estimate
C2 d1 vss 5f $ wire load estimate
.ends bias_otap

* ---------------------------------------------------------------------------------------
* Two-stage buffer (unity gain) for vmid. Stage 1: PMOS lvt input pair (own n-well tied to
* its sources), NMOS mirror load, so its output o1 is referred to vss; stage 2: NMOS common
* source into a PMOS current source whose gate (pb: pbm, a copy of the loop's vgr) follows vdd. Miller
* capacitor with a nulling resistor. Sinks a lot, sources up to the 40 uA of XM7.
.subckt bias_buf2 vdd vss en_b pb in out
XM1 d1 out t t sky130_fd_pr__pfet_01v8_lvt w=5 l=1 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ feedback on the mirror's diode side
XM2 o1 in t t sky130_fd_pr__pfet_01v8_lvt w=5 l=1 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM5 t pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ tail: 1:1 copy of MPR, about 10 uA
XM3 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load, 5 uA each
XM4 o1 d1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6 out o1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8x XM4 at 40 uA: no systematic offset
XM7 out pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 m=32 mult=32 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 4x MPR: 40 uA source, covers the +20 uA steady calibration load
XRZ o1 oz vss sky130_fd_pr__res_high_po w=0.69 l=2.3 $ nulling resistor about 1 kohm (1/gm of XM6)
XCC oz out sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ Miller capacitor about 4 pF: unity gain near 5 MHz, below the output pole with 10 pF
XMOFF o1 en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ en = 0: output stage off
C1 o1 vss 10f $ wire load estimate
C2 t vss 10f $ wire load estimate
.ends bias_buf2

* ---------------------------------------------------------------------------------------
.subckt bias vdd vss en ibp ibi vmid vcal_lo vcal_hi vref_reg
* enable inverter
XMEP en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEN en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* beta-multiplier core, about 4.2 uA a branch at tt: I = dVgs(MN1, MN2)/Rs
XMP1 vn vpg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ PMOS mirror 1:1, long L (4) for supply rejection
XMP2 vpg vpg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN1 vn vn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit NMOS, moderate inversion
XMN2 vpg vn ns vss sky130_fd_pr__nfet_01v8 w=10 l=1 m=8 mult=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 8 units: dVgs about 30 mV at tt
XRS ns vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=6 $ Rs about 19 kohm sets the core current
XCVP vpg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ holds vpg to vdd (ripple)
XCVN vn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ holds vn to vss

* start-up: su high while vn is low pulls vpg down and vn up; off once vn is up
XMSU1 su en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up (well under 1 uA)
XMSU2 su vn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ senses vn: holds su low when the core runs
XMSU3 vpg su vn vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ injects start current vpg -> vn
XMSU4 su en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ en = 0: no start
* power-down
XMPD1 vpg en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMND1 vn en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference vx = Vgs(MN3) + I*R2: R2/Rs = 13.9/6 sets the PTAT slope against Vgs's CTAT slope
XMP3 vx vpg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR2 vx vd3 vss sky130_fd_pr__res_xhigh_po w=0.69 l=13.9
XMN3 vd3 vd3 vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRVF vx vxf vss sky130_fd_pr__res_xhigh_po w=0.35 l=10 $ vx filter, about 65 kohm
XCVF vxf vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ about 0.45 pF: pole near 5 MHz (light: vx is read by a gate)

* loop A: OTA forces fb = vx across Rref alone; MPR and its copies carry I = vx/Rref
* (10 uA at tt). Rref carries no other load, so the pump currents don't move when the
* ladder's taps are loaded (vcal_lo preset, vmid filter charging).
XAR vdd vss vn fb vxf vgr bias_ota tail_m=2
XMPR fb vgr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ loop device, drain near 0.8 V like its copies' (about 0.6..0.8 V)
XRREF fb vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=25 $ Rref: about 79 kohm at tt
XCC vgr vdd sky130_fd_pr__cap_mim_m3_1 w=64 l=64 $ about 8.2 pF to vdd: loop's dominant pole, vdd-referenced gate (5 pF and bias_buf2's output-stage gates before those moved to pbm: the same unity gain, 5.5 ... 9.0 MHz, and 72 ... 75 deg)
XMPD2 vgr en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ en = 0: copies off
C1 fb vss 20f $ wire load estimate

* loop B: a second OTA forces the ladder's tap fb2 = vx, so the taps are vx times a ratio
* ladder (xhigh_po w = 0.69, about 3.15 kohm/um at tt): lt 1.30 | lm 0.90 | fb2 0.79 | ll 0.75 | vss
* Only taps below fb2 may carry capacitance: a cap above fb2 would put a pole in the loop;
* taps above fb2 are read through gates or a large filter resistor. ll (30 mV under fb2,
* 3 kohm from it) carries its wire and the vcal_lo filter's resistor: a 0.45 pF filter right on
* ll left a pole at 1/(XRL4 C) with its zero 16x higher, and loop B's phase margin was 34 ... 40
* deg with it. Now 63 ... 67 deg, unity gain 5.5 ... 9.2 MHz (tt, ss, ff, ss -40 C, ff 125 C;
* ac loop gain broken at XAL's input, with cint and the presets' loads, 2026-12-23,
* development runs, schematic).
XAL vdd vss vn fb2 vxf vgl bias_ota tail_m=2
XMPL lt vgl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ ladder source, saturated at 0.41 V (ss)
XRL1 lt lm vss sky130_fd_pr__res_xhigh_po w=0.69 l=12.66 $ 1.30 -> 0.90 V
XRL2 lm fb2 vss sky130_fd_pr__res_xhigh_po w=0.69 l=3.48 $ 0.90 -> 0.79 V
XRL3 fb2 ll vss sky130_fd_pr__res_xhigh_po w=0.69 l=0.95 $ 0.785 -> 0.755 V at tt (XRL3 + XRL4 = 25 um as before: the ladder's current stays)
XRL4 ll vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=24.05 $ 0.755 -> 0 V: with the vcal_lo follower's systematic offset (-2 ... -5 mV) vcal_lo lands at or just above 0.75 V at every corner, inside the model's tuning table, whose first point is vlo
XCCL vgl vdd sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ about 2 pF to vdd: with the followers' filters on lt and ll, 5 pF halved loop B's unity gain; 2 pF gives it back (5.5 ... 9.2 MHz, 63 ... 67 deg)
XMPD3 vgl en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ en = 0: ladder off
* en = 0: ladder discharged (XMPD4..6). XCLP is an off PMOS whose drain junction clamps lm
* below vdd + 0.6 V: without it the operating-point solver found a non-physical state at ss
* (lm near 60 V; xhigh_po's voltage coefficient makes its current saturate at tens of volts)
XCLP lm vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCLQ ll vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ the same clamp on ll: XRL3 is short, and beyond about 15 V across it the kit's voltage coefficient turns its resistance negative (a trial with XRL3 at 1.27 um and no clamp: an unguided operating point at ss 125 C put ll at 106 V)
XCLF fb2 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ the same clamp on fb2 (a pumps run at ff 125 C once solved fb2 at 122 V with lm at -1.78 V, vmid 0.45 V: docs/failures/nonphysical-operating-points.md); about 1 fF of junction, beside C10's 20 fF
XCLN lm vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ off NMOS: its drain junction keeps lm above -0.6 V (the same run)
XTRK lt en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ trickle (well under 1 uA) into the ladder: with loop B not yet driving, the taps still have a defined path (the solver found a negative lm at ff without it); loop B only supplies the rest, the taps stay vx times ratios
XMPD4 lm en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPD5 fb2 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPD6 ll en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
C8 lt vss 20f $ wire load estimate
C9 lm vss 20f $ wire load estimate
C10 fb2 vss 20f $ wire load estimate
C11 ll vss 10f $ wire load estimate (short route to XRFL)

* pump currents: 1:1 copies of MPR, sourced from vdd
XMPBP ibp vgr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPBI ibi vgr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
C2 ibp vss 30f $ wire load estimate (route to cp_prop)
C3 ibi vss 30f $ wire load estimate (route to cp_int)

* vref_reg = fb2 (vx, 0.785 V at tt) filtered outside the loop; vreg divides vring by 1.848. The
* filter's branch on loop B's feedback node is 330 kohm against the node's own 31 kohm (an
* estimate from the ladder; loop B's margin was not measured again with it). vref_reg within 1 %
* 2.27 us after en at tt (bias_dc, development run, schematic)
XRRF fb2 vref_reg vss sky130_fd_pr__res_xhigh_po w=0.35 l=50 $ about 330 kohm: loads fb2 lightly (a gate behind it)
XCRF vref_reg vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF: pole near 0.5 MHz
C4 vref_reg vss 20f $ wire load estimate

* vcal_lo, vcal_hi: each tap through an RC filter into a single-stage follower that slews and
* settles cint's 40 pF (docs/failures/preset-slew.md). A follower's output jumps by up to 0.5 V
* when its preset connects (its output cap shares charge with 40 pF) and its input pair kicks
* its input; the filter keeps that off the ladder, and keeps the pair's gates off loop B (with
* the pairs' gates straight on ll and lt, loop B's phase margin was 21 ... 27 deg at ss -40 C;
* with the filters and XCCL see loop B above). Tails from their own lines, copies of loop A's
* MPR: flatter over the corners than the core's current, and the followers' kicks stay off vn
* and vgr.
XMPF nf vgr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 m=4 mult=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ half of MPR: 5 uA at tt into the NMOS line nf
XMNF nf nf vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ nf diode, 5 uA a unit of 10/1 (XBH's tail)
XMNP pf nf vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 5 uA into the PMOS line pf
XMPP pf pf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 m=4 mult=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ pf diode, 1.25 uA a finger at tt, the same device as XBL's tail
XMPD7 nf en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ en = 0: nf at vss
XMPD8 pf en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ en = 0: pf at vdd
C12 nf vss 10f $ wire load estimate
C13 pf vss 10f $ wire load estimate

* vcal_lo: the 40 pF preset does not disturb the ladder (a direct tap moved lm by -140 mV and
* vref_reg by -13 mV during a preset). PMOS pair: vcal_lo's output jumps up at its preset, and
* an NMOS pair's tail would follow it up and dump the pair's charge into the input.
XRFL ll llf vss sky130_fd_pr__res_xhigh_po w=0.35 l=30 $ about 220 kohm: ll (3 kohm under fb2) sees the filter, not the pair
XCFL llf vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ about 0.5 pF: pole near 1.4 MHz; the pair's kick on llf about 15 mV at the change, under 4 mV after 0.3 us (ss 125 C)
XBL vdd vss pf llf vcal_lo vcal_lo bias_otap tail_m=48 pm=24 $ 60 uA tail at tt: 40 pF slews at about 1 V/us; 24 fingers put the pair in weak inversion (gm for the last millivolts); offset -2 ... -5 mV
XCLO vcal_lo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF output cap (single-stage: output-pole compensated)
C5 vcal_lo vss 30f $ wire load estimate
C14 llf vss 10f $ wire load estimate

* vmid: lm filtered below 100 kHz, then buffered
XRMF lm lmf vss sky130_fd_pr__res_xhigh_po w=0.35 l=60 $ about 400 kohm
XCMF vss lmf vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 m=12 mult=12 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ MOS cap about 10 pF: pole near 50 kHz
XMNM pbm nf vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 uA into pbm
XMPM pbm pbm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ pbm diode as MPR: buf2's currents as on vgr, but its output's jump at the vmid preset no longer reaches vgr (ibp, ibi moved 0.2 % at ss -40 C with buf2 on vgr)
XMPD9 pbm en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ en = 0: buf2 off, as with vgr at vdd
C16 pbm vss 10f $ wire load estimate
XBM vdd vss en_b pbm lmf vmid bias_buf2
XCMD vss vmid vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 m=12 mult=12 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ local decap about 10 pF on vmid
C6 vmid vss 50f $ wire load estimate

* vcal_hi: NMOS pair (vcal_hi's output jumps down at its preset, so the pair's tail stays with
* the input); its load is the 40 pF preset only
XRFH lt ltf vss sky130_fd_pr__res_xhigh_po w=0.35 l=15 $ about 110 kohm: lt (above fb2) sees the filter, not the pair
XCFH ltf vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF: pole near 1.4 MHz, and the pair's kick small enough not to hold up vint's last millivolts
XBH vdd vss nf ltf vcal_hi vcal_hi bias_ota tail_m=12 pm=16 $ 60 uA tail at tt (1 V/us into 40 pF); 16 fingers: pair in weak inversion; at 1.30 V in and out, 1.71 V, ss -40 C the mirror's output keeps 0.32 V above saturation
XCHD vcal_hi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF output cap (single-stage: output-pole compensated)
C7 vcal_hi vss 30f $ wire load estimate
C15 ltf vss 10f $ wire load estimate
.ends bias
