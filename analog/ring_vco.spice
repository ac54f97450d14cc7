* ring_vco: ring_core + two ctl_comp (vint -> vi_b, vp -> vp_b) + the enable (parent, .included).
* Needs ring_core: a deck includes $ROOT/analog/ring_core.spice before this file.
* en = 1 (vdd): vint and vp pass to the TG NMOS gates through on-TGs, ctl_comp drives the
* PMOS gates. en = 0: the control TGs open, vi is held at vcopy (a buffered copy of vint) and vp is pulled
* to vss, and
* n0p/n0n are parked at vss/vring: the parked node breaks the ring, so it stops and the cells
* hold, and it restarts from a full differential state when en rises. vi_b and vp_b are NOT
* parked at vring: ctl_comp then rests at its vctl = 0 level (about 0.9 V), so on enable the
* complements start near their final value instead of slewing down from vring on ctl_comp's
* 2 uA (that took tens of ns at vint = 0.5 V and falsified the first periods).
.subckt ring_vco vdd vss vring en vint vp b0 b1 b2 n0p n0n n1p n1n n2p n2n n3p n3n vcopy
* en inverter (vdd logic)
XIEN en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XIEP en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* control pass TGs: on-resistance ~1 kohm, negligible against the 100 MHz vp path
XGIN vint en vi vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGIP vint en_b vi vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGPN vp en vpi vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGPP vp en_b vpi vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* park: while en = 0, vi is held at vcopy (cint's buffered copy of vint) through a small TG, so
* at wake vi already sits at vint and the restart shares no charge with Cint (review L1: the
* grounded vi took 2.7 .. 4.6 mV from vint at every wake); vpi is pulled to vss
XKIN vcopy en_b vi vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKIP vcopy en vi vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKP vpi en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* complements for the TG PMOS gates
XCI vring vss vi vi_b ctl_comp
XCP vring vss vpi vp_b ctl_comp
* park one ring pair: n0p to vss, n0n to vring
XK0 n0p en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU0 n0n en vring vring sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCORE vring vss vi vi_b vpi vp_b b0 b1 b2 n0p n0n n1p n1n n2p n2n n3p n3n ring_core
.ends ring_vco
