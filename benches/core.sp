* core: the drawn ring core alone at its fastest (row core_fmax of signoff/ring_core.toml).
* ring_core (extracted by sign-off) in band 0 (b0 = b1 = b2 = 0), its supply vring from a bench
* source at the regulator's level (vreg holds vring at 1.45 V: docs/blocks.md; it printed
* 1.450 / 1.468 / 1.454 V at tt / ss / ff in this bench with bias and vreg in it, so 1.45 V is
* at or below it at every corner), both controls at the top of their usable range
* (docs/blocks.md: vint 0.5 ... 1.3 V; vp vmid +- 0.3 V, vmid 0.889 ... 0.902 V at every
* corner) through the two ctl_comp copies that ring_vco uses for the TG PMOS gates, and each
* ring node loaded as in the oscillator: the four buf_cml2cmos on cells 0 and 2 (20 fF each, as
* benches/vco.sp), the matched dummies on cells 1 and 3 inside the core.
* Bias and vreg were in this bench at first: at ss their operating point fell, for one device
* order of the extracted netlist, on the bias ladder's non-physical branch (vref_reg -0.99 V,
* vring 1.12 V), which a bench of the core alone need not carry.
* The ring starts from a fully differential travelling state set by .ic (released after the
* operating point); fmax_mhz is the mean of 10 periods of n0p after 15 ns, when the start has
* died out. Prints fmax_mhz and vring_v (vring's mean over the same window).
.include $ROOT/analog/ctl_comp.spice
.include $ROOT/analog/buf_cml2cmos.spice
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vring vring 0 1.45
* controls: vint at 1.3 V (cp_int clamps just above), vp at 0.9 + 0.3 V
Vint vint 0 1.3
Vp vp 0 1.2
XCI vring 0 vint vi_b ctl_comp cfw=2
XCP vring 0 vp vp_b ctl_comp cfw=2
XC vring 0 vint vi_b vp vp_b 0 0 0 n0p n0n n1p n1n n2p n2n n3p n3n ring_core
* the oscillator's buffers on cells 0 and 2, enabled, each into 20 fF
XBIP vdd 0 vring n0p n0n en lo_i_p buf_cml2cmos
XBIN vdd 0 vring n0n n0p en lo_i_n buf_cml2cmos
XBQP vdd 0 vring n2p n2n en lo_q_p buf_cml2cmos
XBQN vdd 0 vring n2n n2p en lo_q_n buf_cml2cmos
Cl1 lo_i_p 0 20f
Cl2 lo_i_n 0 20f
Cl3 lo_q_p 0 20f
Cl4 lo_q_n 0 20f
* a travelling state of the ring (cells non-inverting, one crossing from cell 3 to cell 0)
.ic v(n0p)=0 v(n0n)=1.45 v(n1p)=0 v(n1n)=1.45 v(n2p)=1.45 v(n2n)=0 v(n3p)=1.45 v(n3n)=0
.options method=trap
.save n0p vring
.control
* 10 ps steps: about 65 a cycle at ff -40 C's top (about 1.5 GHz on the schematic)
tran 10p 30n 0 10p
meas tran t1 when v(n0p)=0.72 rise=1 from=15n
meas tran t11 when v(n0p)=0.72 rise=11 from=15n
meas tran vrm avg v(vring) from=t1 to=t11
let fmax = 10/(t11 - t1)/1e6
echo "fmax_mhz = $&fmax"
echo "vring_v = $&vrm"
.endc
.end
