* vreg: ring regulator vdd -> vring (about 1.45 V, ring load about 2 mA).
* Native NMOS follower (nfet_03v3_nvt, Vt near 0 at L = 0.5) as the pass device: its source
* follows the gate, so the ring sees about 1/gm (about 30 ohm) without help from the loop.
* Error amplifier: PMOS-input stage (NMOS mirror, output referred to vss) and an NMOS common
* source into a PMOS current source driving the follower's gate; Miller compensation keeps the
* gate at low impedance against the follower's Cgd. A small capacitor from vdd into the first
* stage's output feeds an inverted copy of the supply ripple to the gate, which cancels most
* of the follower's own gds feed-through (see XCF).
* vring = vref_reg * (1 + XRFT/XRFB) = 0.785 V * 1.848; vref_reg is bias's vx (its ladder tap fb2,
* filtered). The error amplifier's inputs sit at 0.785 V, not higher, so that its PMOS pair's tail
* stays saturated at ss -40 C and 1.71 V: with the inputs at 0.90 V the tail had 79 mV against its
* 116 mV of saturation, its current fell to 22 uA, and vring's ripple rose to 0.81 mV
* (docs/failures/supply-ripple-cold.md).
* Dummy load: a high_po resistor switched by an NMOS, on while ring_on = 0; an asymmetric NOR
* turns it off about 1.7 ns after ring_on rises (break: through a poly resistor, so the delay
* spreads little over the corners: 1.5 ns ff, 1.9 ns ss), just before the ring draws its
* current (2 ns after ring_on in vreg_step), and on again about 2.5 ns after ring_on falls
* (make). A fast break (0.15 ns) left the follower with no load for 1.9 ns: vring rose 41 mV,
* the follower cut off and then vring dipped 28 mV below its level when the ring came on (ff,
* vreg_step, schematic); with the timed break the dip is 1.9 mV tt, 6.0 mV ss, 4.8 mV ff.
* Quiescent current (en = 1, ring_on = 1, no ring load): about 160 uA at tt (op, scratch
* probe). en = 0 leaves 2..4 uA: the native follower's leakage through the divider. Ports as in
* docs/blocks.md.
.subckt vreg vdd vss en ring_on vref_reg vring
* enable inverter
XMEP en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEN en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* local bias: about 10 uA from vdd through a resistor into an NMOS diode (nb), mirrored into
* a PMOS diode (pb) whose gate follows vdd, so the PMOS current sources stay constant with ripple
XMBS vbr en_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ en = 0: no bias current
XRB vbr nb vss sky130_fd_pr__res_xhigh_po w=0.35 l=19 $ about 125 kohm
XMBD nb nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ NMOS unit diode
XMBO nb en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ en = 0: bias off
XMBN pb nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ copy into the PMOS diode
XMBP pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ PMOS diode, 2 units (about 5 uA a unit)
XMBX pb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ en = 0: PMOS sources off
XCB nb vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pF: quiet NMOS bias
XCBP pb vdd sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pF: pb follows vdd

* error amplifier, stage 1: PMOS lvt input pair at 0.785 V, NMOS mirror load (its output o1 is
* referred to vss, so vdd ripple does not reach the NMOS second stage); fb on the diode side
XM1 d1 fb t t sky130_fd_pr__pfet_01v8_lvt w=5 l=1 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ W/L 40 at 30 uA (gm estimate 0.7 mS); own n-well tied to t (no body effect from vdd)
XM2 o1 vref_reg t t sky130_fd_pr__pfet_01v8_lvt w=5 l=1 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM5 t pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 m=12 mult=12 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ tail 12 units, about 50 uA at tt; at ss -40 C 1.71 V 168 mV across it against 116 mV to saturate (op, schematic)
XM3 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=3 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load, 30 uA each
XM4 o1 d1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=3 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* stage 2: NMOS common source into a PMOS current source; its drain is the follower's gate
XM6 g o1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=10 mult=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 3.3x XM4 at 100 uA (XM7)
XM7 g pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 m=20 mult=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 20 units, 100 uA source, wide so g reaches vdd - 0.05 V; gate follows vdd, so little ripple reaches g
XRZ g gz vss sky130_fd_pr__res_high_po w=0.69 l=2.3 $ nulling resistor about 1 kohm
XCC gz o1 sky130_fd_pr__cap_mim_m3_1 w=19 l=19 $ Miller capacitor about 0.7 pF: loop unity gain about 33 MHz, phase margin about 60 deg at tt and ff (ac probe): holds g at low impedance (Cgd ripple of the follower)
* supply feed-forward: vdd ripple into o1 comes out of the Miller integrator at g as
* -(Cf/Cc)*ripple (about -0.25x), which cancels most of the follower's own gds feed-through
* (vring/vdd about -18 dB open loop at ss -40 C); sized so that the worst corner is least: vring's
* ripple for 10 mV at 10 MHz 0.44 / 0.37 / 0.47 / 0.50 mV at tt / ss 125 C / ff -40 C / ss -40 C
* (benches/blocks/vreg_psr.sp, schematic; 9.5 um gave 0.18 mV at tt but 0.74 mV at ss -40 C, 12.5 um
* 0.52 mV at ff -40 C): under-cancelled cold and slow, over-cancelled at tt and fast
XCF vdd o1 sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ about 0.29 pF (see above)
XMGO g en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ en = 0: follower off
C1 d1 vss 10f $ wire load estimate
C2 t vss 10f $ wire load estimate
C6 o1 vss 10f $ wire load estimate
C7 g vss 30f $ wire load estimate
XCVR vss vref_reg vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 m=4 mult=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ MOS cap at the input, 2.85 ... 2.94 pF at 0.785 V over tt / ss / ff (op, schematic): absorbs the pair's kick-back

* pass device: native follower, W = 1000: Vgs about 0.12 V at 2 mA at ss -40 C (op); W = 2000 cost phase margin
XMN vdd g vring vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 m=50 mult=50 ad=5.8 as=5.8 pd=40.58 ps=40.58

* feedback divider 1.45 -> 0.785 V (xhigh_po w = 0.69, ratio by length, the same 43.8 um as before), about 10.5 uA
XRFT vring fb vss sky130_fd_pr__res_xhigh_po w=0.69 l=20.1 $ about 63 kohm: 1 + 20.1/23.7 = 1.848
XRFB fb vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=23.7 $ about 75 kohm
XCFF vring fb sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pF feed-forward: no pole at fb
C3 fb vss 20f $ wire load estimate
XCLF fb vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ off PMOS: its drain junction clamps fb below vdd + 0.6 V, so the solver can't settle on the divider's non-physical high-voltage solution (fb at 163 V seen at tt, vring 0.13 V); in use fb is 0.785 V and the junction is reverse biased
XCLFN fb vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ off NMOS: its drain junction keeps fb above vss - 0.6 V (a tuning run's operating point put fb at -158 V, vring 2.74 V: docs/failures/tuning-vp-on-vint.md)

* decap on vring: MOS capacitors, about 80 pF (follower pole near gm/C, 60..80 MHz, estimate)
XCD vss vring vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 m=95 mult=95 ad=2.9 as=2.9 pd=20.58 ps=20.58
C4 vring vss 200f $ wire load estimate (vring mesh)

* dummy load: about 725 ohm with its switch, 2.0 mA at 1.45 V (the ring's current at tt)
* dg = NOR(ring_on, en_b): NMOS pull-downs, the ring_on one through XRDB (timed break, above),
* the en_b one strong (the regulator's own turn-off); weak series PMOS pull-ups (on after a few ns)
XMDP1 dgp ring_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak: make about 2.5 ns after ring_on falls (tt, vreg_step)
XMDP2 dg en_b dgp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDN1 dg ring_on dgn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong switch: the resistor below sets the break's delay
XRDB dgn vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=2.2 $ about 16 kohm: with dg's load (XMDS's 50 um gate, about 110 fF) dg crosses 0.9 V 1.5 .. 1.9 ns after ring_on (vreg_step, schematic: dummy_off_after_ring_on_rise_ns)
XMDN2 dg en_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDS dl dg vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=5 mult=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ switch, about 9 ohm
XRD vring dl vss sky130_fd_pr__res_high_po w=5.73 l=11.4 $ about 715 ohm (with the switch at 1.45 V: 1.98 mA tt, 1.64 ss, 2.39 ff)
C5 dg vss 10f $ wire load estimate
.ends vreg
