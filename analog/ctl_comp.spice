* ctl_comp: complement generator for the TG PMOS gates, vctl -> vctl_b ~ vring - vctl.
* An lvt NMOS transconductor (gate vctl) sinks current from an lvt PMOS diode to vring. With
* the same Vt flavour and about equal strength, Vsg(P) ~ Vgs(N), so vctl_b ~ vring - vctl while
* the NMOS saturates. A resistor to vss keeps a few uA in the diode at low vctl, so vctl_b sits
* near vring - 0.58 V there and settles instead of floating
* (docs/failures/ctl-comp-floating.md).
* Noise (review L2): the first cut (NMOS 0.5/0.5, PMOS 1/0.5) put 514 nV/rtHz at 10 kHz and
* 42 nV/rtHz at 1 MHz on vi_b, where the oscillator's sensitivity is about -700 MHz/V: 7.7 ps
* rms of closed-loop jitter from the vi copy alone and 1.3 ps from the vp copy (-121 MHz/V;
* .noise of the first cut at tt with the gains and the trimmed loop of the jitter bench, a
* scratch run). Above about 300 kHz, where the loop stops suppressing the oscillator's noise,
* the NMOS's thermal noise leads, so the repair is mostly gm: both devices at L = 2 .. 2.8 um,
* three fingers each (about 4 x the first cut's current and gm at the lock point), and 87 x
* (NMOS) and 96 x (PMOS) the first cut's area for the flicker. Jitter bench at tt
* (benches/jitter.py, runs gain_tt, ctl_tt, schematic, ring_vco of commit 34c9f4f): vi copy
* 1.84 ps, vp copy 0.37 ps, 1.88 ps together (budget 2 ps); two fingers (half the current)
* gave 2.2 ps for the vi copy in a scratch run.
* Capacitor from vctl_b to vring (cfw = the MIM plate's side in um): the noise that matters
* lies at 0.3 .. 3 MHz, so a plate must put the pole there, and a pole that low is slow:
* 13 pF (cfw = 80) on the vi copy bought 1.78 -> 1.63 ps in a scratch run; 20 pF (cfw = 100)
* puts vi_b's bandwidth at 3.3 MHz tt (2.1 ss) and its settling to 1 mV after vctl
* 0.9 -> 0.5 V at 1.5 us tt (benches/blocks/ctl_comp_dc.sp), which the vco bench's 4 .. 25 ns
* windows, the loop's characterisation and a vint preset then see (with cfw = 100 the jitter
* bench's 24 ns steps read Kvi 801 instead of about 1330 MHz/V). The default is the smallest
* plate (cfw = 2, about 8 fF), so the vp path keeps its bandwidth and both copies stay one
* cell; a larger plate on the vi copy is an instance parameter (XCI in ring_vco).
* Long channels shift the two lvt thresholds differently, so the same W/L no longer gives the
* complement: the PMOS diode is W/L 4 against the NMOS's 0.93 (the first cut: 2 against 1).
* Measured (benches/blocks/ctl_comp_dc.sp: both copies driving the ring core's TG gates,
* vring 1.45 V from bench sources), vctl_b in V, this cell (first cut in the same deck):
*   vctl        0.5            0.7            0.9            1.1            1.3
*   tt 27 C     0.866 (0.889)  0.695 (0.732)  0.512 (0.506)  0.381 (0.341)  0.318 (0.269)
*   ss 125 C    0.931 (0.937)  0.763 (0.778)  0.596 (0.571)  0.465 (0.410)  0.396 (0.330)
*   ff -40 C    0.837 (0.873)  0.665 (0.716)  0.468 (0.471)  0.335 (0.303)  0.277 (0.237)
*   power from vring, tt: 7, 36, 102, 178, 223 uW at vctl 0.5 .. 1.3 V (about 130 uW at the
*   lock point, vint 0.97 V; first cut 3 .. 52 uW); ss 9 .. 173 uW; ff 7 .. 292 uW
*   bandwidth vctl -> vctl_b (-3 dB, cfw = 2), loaded by the extracted ring core: vp copy at
*   0.9 V 189 MHz tt, 144 MHz ss, 248 MHz ff; vi copy at 0.97 V 141 MHz tt, 103 ss, 191 ff,
*   183 ss -40 C (ctl_comp_dc.sp at each corner; on the schematic core they were 214, 164,
*   281 and 152 MHz tt, first cut 179, 128, 249)
* The slope is near -1 only over vctl 0.55 ... 0.9 V: the NMOS leaves saturation near
* (vring + Vt) / 2, about 0.95 V (docs/failures/ctl-comp-slope.md: why the cell stays)
*   vi_b settling to 1 mV after vctl 0.9 -> 0.5 V: 25 ns tt with cfw = 2 (first cut 47 ns),
*   1.5 us with cfw = 100
* TG complement as in "Fully-Integrated DLL/PLL-Based CMOS Frequency Synthesizers for
* Wireless Systems", 4.1.3 (Vctrl and its complement drive the two gates of the TG).
.subckt ctl_comp vring vss vctl vctl_b cfw=2
* transconductor: lvt (matches the diode's low Vt, so the pair tracks over corners); three
* fingers of 2.6/2.8 (W/L 0.93, a little under the first cut's 1 to hold the power at the lock
* point under 0.15 mW): gm for the thermal floor, 87 x the first cut's area for the flicker
XMN vctl_b vctl vss vss sky130_fd_pr__nfet_01v8_lvt w=2.6 l=2.8 m=3 mult=3 ad=0.75 as=0.75 pd=5.78 ps=5.78
* PMOS diode from vring: lvt (its low |Vt| lets vctl_b reach about 0.87 V at vctl = 0.5 V);
* three fingers of 8/2: W/L 4 per finger (the long-channel lvt PMOS needs the extra width to
* hold vctl_b ~ vring - vctl), 96 x the first cut's area
XMP vctl_b vctl_b vring vring sky130_fd_pr__pfet_01v8_lvt w=8 l=2 m=3 mult=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
* standing current: about 3 uA at vctl_b = 0.9 V (xhigh_po, about 300 kohm at tt: the first
* cut's 2 uA scaled with the fingers)
XRS vctl_b vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=40
* MIM from vctl_b to vring (vctl_b follows vring at high frequency, as the complement should):
* cfw = 2 (about 8 fF) by default, see the header for a larger plate
XCF vctl_b vring sky130_fd_pr__cap_mim_m3_1 w={cfw} l={cfw}
* wire load estimate: route to the eight PMOS gates
Cw vctl_b vss 5f
.ends ctl_comp
