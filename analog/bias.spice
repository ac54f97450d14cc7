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
* vcal_lo 0.752 / 0.761 / 0.755 / 0.757 / 0.764 V at tt / ss / ff / ss -40 C / ff 125 C
* (bias_dc, development runs, schematic).
* Budget: about 134 uA (0.24 mW) at tt (bias_dc). en = 0: 0.5 nA at tt, 20 nA at ss 125 C.
*
* Private helper cells (used only here): bias_ota (5-transistor OTA, NMOS input) and bias_buf2
* (two-stage Miller buffer for vmid). Ports of bias as in docs/blocks.md.

* ---------------------------------------------------------------------------------------
* 5-transistor OTA: NMOS lvt input pair, PMOS lvt mirror load, tail from the core's nb.
* inp is the input on the mirror's diode side (non-inverting), inn the output side.
.subckt bias_ota vdd vss nb inp inn out tail_m=1
XM1 d1 inp t vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ input pair: lvt keeps the tail node above 0.1 V at 0.5..1.3 V inputs
XM2 out inn t vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ mirror load: lvt leaves room for the input pair's drains; its gate follows vdd
XM4 out d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM5 t nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 m={tail_m} ad=2.9 as=2.9 pd=20.58 ps=20.58 $ tail: copy of the core's MN1 (about 4 uA a unit at tt)
C1 t vss 5f $ wire load estimate
C2 d1 vss 5f $ wire load estimate
.ends bias_ota

* ---------------------------------------------------------------------------------------
* Two-stage buffer (unity gain) for vmid. Stage 1: PMOS lvt input pair (own n-well tied to
* its sources), NMOS mirror load, so its output o1 is referred to vss; stage 2: NMOS common
* source into a PMOS current source whose gate (pb = the loop's vgr) follows vdd. Miller
* capacitor with a nulling resistor. Sinks a lot, sources up to the 40 uA of XM7.
.subckt bias_buf2 vdd vss en_b pb in out
XM1 d1 out t t sky130_fd_pr__pfet_01v8_lvt w=5 l=1 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ feedback on the mirror's diode side
XM2 o1 in t t sky130_fd_pr__pfet_01v8_lvt w=5 l=1 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM5 t pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 m=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ tail: 1:1 copy of MPR, about 10 uA
XM3 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load, 5 uA each
XM4 o1 d1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6 out o1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8x XM4 at 40 uA: no systematic offset
XM7 out pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 m=32 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 4x MPR: 40 uA source, covers the +20 uA steady calibration load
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
XMN2 vpg vn ns vss sky130_fd_pr__nfet_01v8 w=10 l=1 m=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 8 units: dVgs about 30 mV at tt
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
XMPR fb vgr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 m=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ loop device, drain near 0.8 V like its copies' (about 0.6..0.8 V)
XRREF fb vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=25 $ Rref: about 79 kohm at tt
XCC vgr vdd sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ about 5 pF to vdd: loop's dominant pole, vdd-referenced gate
XMPD2 vgr en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ en = 0: copies off
C1 fb vss 20f $ wire load estimate

* loop B: a second OTA forces the ladder's tap fb2 = vx, so the taps are vx times a ratio
* ladder (xhigh_po w = 0.69, about 3.15 kohm/um at tt): lt 1.30 | lm 0.90 | fb2 0.79 | ll 0.75 | vss
* Only taps below fb2 may carry capacitance: a cap above fb2 would put a pole in the loop;
* taps above fb2 are read through gates or a large filter resistor. ll (50 mV under fb2,
* 5 kohm from it) carries only its wire: a 0.45 pF filter there leaves a pole at 1/(XRL4 C) with
* its zero 16x higher, and loop B's phase margin is 34 ... 40 deg with it, 53 ... 62 deg without
* (unity gain 5.3 ... 9.6 MHz; tt, ss, ff, ss -40 C, ff 125 C; ac loop gain broken at XAL's
* input, development runs, schematic).
XAL vdd vss vn fb2 vxf vgl bias_ota tail_m=2
XMPL lt vgl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 m=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ ladder source, saturated at 0.41 V (ss)
XRL1 lt lm vss sky130_fd_pr__res_xhigh_po w=0.69 l=12.66 $ 1.30 -> 0.90 V
XRL2 lm fb2 vss sky130_fd_pr__res_xhigh_po w=0.69 l=3.48 $ 0.90 -> 0.79 V
XRL3 fb2 ll vss sky130_fd_pr__res_xhigh_po w=0.69 l=1.32 $ 0.79 -> 0.748 V (XRL3 + XRL4 = 25 um as before: the ladder's current stays)
XRL4 ll vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=23.68 $ 0.748 -> 0 V: with the vcal_lo follower's systematic offset (+4 ... +13 mV) vcal_lo lands at or just above 0.75 V at every corner, inside the model's tuning table, whose first point is vlo
XCCL vgl vdd sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ about 5 pF to vdd, as XCC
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
C11 ll vss 10f $ wire load estimate (short route to XBL)

* pump currents: 1:1 copies of MPR, sourced from vdd
XMPBP ibp vgr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 m=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPBI ibi vgr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 m=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
C2 ibp vss 30f $ wire load estimate (route to cp_prop)
C3 ibi vss 30f $ wire load estimate (route to cp_int)

* vref_reg = fb2 (vx, 0.785 V at tt) filtered outside the loop; vreg divides vring by 1.848. The
* filter's branch on loop B's feedback node is 330 kohm against the node's own 31 kohm (an
* estimate from the ladder; loop B's margin was not measured again with it). vref_reg within 1 %
* 2.27 us after en at tt (bias_dc, development run, schematic)
XRRF fb2 vref_reg vss sky130_fd_pr__res_xhigh_po w=0.35 l=50 $ about 330 kohm: loads fb2 lightly (a gate behind it)
XCRF vref_reg vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF: pole near 0.5 MHz
C4 vref_reg vss 20f $ wire load estimate

* vcal_lo: tap ll through a single-stage follower, so the 40 pF preset does not disturb the
* ladder (a direct tap moved lm by -140 mV and vref_reg by -13 mV during a preset). With cint
* preset from vcal_hi to vcal_lo, vint is within 1 mV of vcal_lo after 5.4 us (tt) and 9.5 us
* (ss -40 C), and vref_reg moves by -0.24 ... +0.43 mV (tt; development runs, schematic).
XBL vdd vss vn ll vcal_lo vcal_lo bias_ota tail_m=2 $ NMOS lvt input as vcal_hi's: at 0.75 V in and 1.71 V its tail keeps 106 mV above saturation (ss -40 C), the PMOS pair's tail only 64 mV
XCLO vcal_lo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF output cap (single-stage: output-pole compensated)
C5 vcal_lo vss 30f $ wire load estimate

* vmid: lm filtered below 100 kHz, then buffered
XRMF lm lmf vss sky130_fd_pr__res_xhigh_po w=0.35 l=60 $ about 400 kohm
XCMF vss lmf vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 m=12 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ MOS cap about 10 pF: pole near 50 kHz
XBM vdd vss en_b vgr lmf vmid bias_buf2
XCMD vss vmid vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 m=12 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ local decap about 10 pF on vmid
C6 vmid vss 50f $ wire load estimate

* vcal_hi: single-stage follower (its load is the 40 pF preset only)
XBH vdd vss vn lt vcal_hi vcal_hi bias_ota tail_m=2
XCHD vcal_hi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF output cap (single-stage: output-pole compensated)
C7 vcal_hi vss 30f $ wire load estimate
.ends bias
