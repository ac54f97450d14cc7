cint_hold: droop of vint in standby, with everything that sits on vint (review L1)
* Three copies of the standby state hold vint at 0.5, 0.9 and 1.3 V (A, B, C: below, in the
* middle and at the top of vint's usable range 0.75 ... 1.30 V). With vint_buf on vint:
* droop 4.53 / 4.42 / 4.30 mV/ms, fo - vint -0.49 / -0.46 / -0.67 mV at ff 125 C
* (benches/sim_block.sh benches/blocks/cint_hold.sp ff 125, 2026-12-22, schematic). Each copy is what the loop leaves on vint while it sleeps:
* cint with hold = 1 (T-switch open, presets 00), ring_vco stopped (en = 0: vi grounded, its
* own T-switch from vint open with the middle node and ctl_comp's input at cint's follower
* output fo, its vcopy port), cp_int parked (en = 0) on vcp, cp_prop parked
* (en = 0) on vp with its Rp || Cp to vint_buf's copy of vint (vint_buf on, its input a gate on
* vint), and the bias and regulator that feed them (bias on, regulator on with its dummy load,
* ring_on = 0). Logic levels come through kit buffers.
* vint starts at its level (.ic; every other node from the operating point, so vcp sits where
* its own leakage puts it); the slope from 5 us to 20 us is extrapolated to 1 ms. The
* follower's tracking fo - vint is the drain-source voltage of the off gates next to vint (the
* T-switches' inner gates in cint and ring_vco) and sets where vi sits when ring_vco hands it
* from fo to vint at wake.
* run: benches/sim_block.sh benches/blocks/cint_hold.sp ff 125
.include $ROOT/analog/ring_vco.spice

* one standby copy: bias, vreg, cint, ring_vco (stopped), vint_buf, both pumps parked
.subckt hold_copy vdd hi lo vint fo vcp vp vring
xbias vdd 0 hi ibp ibi vmid vcal_lo vcal_hi vref_reg bias
xvreg vdd 0 hi lo vref_reg vring vreg
xvco vdd 0 vring lo vint vp lo lo lo n0p n0n n1p n1n n2p n2n n3p n3n fo ring_vco
* cp_prop: up = dn = 0 (the PFD held in reset), en = 0, cal off, trim code 3
xvbuf vdd 0 hi vint vret vint_buf
xcpp vdd 0 lo hi lo hi lo lo lo hi hi lo lo ibp vret vp cp_prop
xcpi vdd 0 lo hi lo hi lo ibi vcal_lo vcp cp_int
xcint vdd 0 vcp vint hi lo lo vmid vcal_lo vcal_hi fo cint
* wire load estimates, as in pll_core
Cw_vint vint 0 15f
Cw_vp vp 0 10f
.ends hold_copy

Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
* logic levels through kit buffers: hi holds en, hold, cp_prop's trim bits 0 and 1 and the
* complements up_b, dn_b; lo holds ring_on, cp_en, presets, cal, up, dn, band bits
Vhi shi 0 {vdd}
Vlo slo 0 0
xkhi shi 0 0 vddl vddl hi sky130_fd_sc_hd__buf_2
xklo slo 0 0 vddl vddl lo sky130_fd_sc_hd__buf_2
XA vdd hi lo vinta foa vcpa vpa vringa hold_copy
XB vdd hi lo vintb fob vcpb vpb vringb hold_copy
XC vdd hi lo vintc foc vcpc vpc vringc hold_copy
.ic v(vinta)=0.5 v(vintb)=0.9 v(vintc)=1.3
* operating-point guesses (docs/failures/nonphysical-operating-points.md)
.nodeset v(xa.vmid)=0.9 v(vringa)=1.45 v(xa.xvreg.fb)=0.785 v(xb.vmid)=0.9 v(vringb)=1.45 v(xb.xvreg.fb)=0.785 v(xc.vmid)=0.9 v(vringc)=1.45 v(xc.xvreg.fb)=0.785
.options method=trap
.save v(vinta) v(vintb) v(vintc) v(foa) v(fob) v(foc) v(vcpa) v(vcpb) v(vcpc)
.tran 20n 20u 0 50n
.meas tran va1 find v(vinta) at=5u
.meas tran va2 find v(vinta) at=20u
.meas tran vb1 find v(vintb) at=5u
.meas tran vb2 find v(vintb) at=20u
.meas tran vc1 find v(vintc) at=5u
.meas tran vc2 find v(vintc) at=20u
.meas tran foa2 find v(foa) at=20u
.meas tran fob2 find v(fob) at=20u
.meas tran foc2 find v(foc) at=20u
.meas tran vcpa_v find v(vcpa) at=20u
.meas tran vcpb_v find v(vcpb) at=20u
.meas tran vcpc_v find v(vcpc) at=20u
.meas tran droop_a_mv_per_ms param='(va2-va1)/15e-6*1e-3*1e3'
.meas tran droop_b_mv_per_ms param='(vb2-vb1)/15e-6*1e-3*1e3'
.meas tran droop_c_mv_per_ms param='(vc2-vc1)/15e-6*1e-3*1e3'
.meas tran track_a_mv param='(foa2-va2)*1e3'
.meas tran track_b_mv param='(fob2-vb2)*1e3'
.meas tran track_c_mv param='(foc2-vc2)*1e3'
.meas tran droop_mv_per_ms param='max(max(abs(droop_a_mv_per_ms),abs(droop_b_mv_per_ms)),abs(droop_c_mv_per_ms))'
* leakage that 40 pF would need for this droop (1 mV/ms = 1 V/s -> 40 pA)
.meas tran leak_na param='droop_mv_per_ms*40e-12/1e-9'
.end
