* ctl_comp: complement generator for the TG PMOS gates, vctl -> vctl_b ~ vring - vctl.
* An lvt NMOS transconductor (gate vctl) sinks current from an lvt PMOS diode to vring. With
* the same Vt flavour and about equal strength (PMOS twice as wide), Vsg(P) ~ Vgs(N), so
* vctl_b ~ vring - vctl while the NMOS saturates. A resistor to vss keeps about 2 uA in the
* diode at low vctl, so vctl_b sits near vring - 0.55 V there (the true complement at
* vctl = 0.5 V) and settles in a few ns instead of floating.
* Measured (benches/blocks/ctl_comp_dc.sp, ideal vring 1.45 V):
*   vctl      0.5    0.7    0.9    1.1    1.3
*   tt        0.89   0.73   0.51   0.34   0.27 V   (vring - vctl: 0.95 0.75 0.55 0.35 0.15)
*   ss 125 C  0.94   0.78   0.57   0.41   0.33 V
*   ff -40 C  0.87   0.72   0.47   0.30   0.24 V
*   power from vring 3 .. 52 uW at tt (vctl 0.5 .. 1.3 V), 72 uW at most (ff)
* TG complement as in "Fully-Integrated DLL/PLL-Based CMOS Frequency Synthesizers for
* Wireless Systems", 4.1.3 (Vctrl and its complement drive the two gates of the TG).
.subckt ctl_comp vring vss vctl vctl_b
* transconductor: lvt (matches the diode's low Vt, so the pair tracks over corners);
* W/L = 0.5/0.5 keeps the current at 35 uA or less (vctl 1.3 V, tt)
XMN vctl_b vctl vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* PMOS diode from vring: lvt, 2 x the NMOS width for about equal strength; its |Vt| (lvt)
* lets vctl_b reach about 0.9 V at vctl = 0.5 V (a regular diode stopped near 0.7 V)
XMP vctl_b vctl_b vring vring sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* standing current: about 2 uA at vctl_b = 0.9 V (xhigh_po, about 450 kohm at tt)
XRS vctl_b vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=60
* wire load estimate: route to the eight PMOS gates
Cw vctl_b vss 5f
.ends ctl_comp
