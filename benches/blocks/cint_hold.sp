cint_hold: droop of vint with hold = 1 (T-switch open, presets 00)
* Three copies of cint hold vint at the ends and the middle of its range, with the pump node
* vcp at the worst place for each (vcp far from vint, so the outer switch leaks its most):
*   A: vint 0.50 V, vcp at vdd;  B: vint 1.30 V, vcp at 0 V;  C: vint 0.90 V, vcp from a
*   parked cp_int (en = 0, as in standby).
* vint starts at its level (.ic); the first 3 us are left to settle the follower, then the
* slope from 3 us to 15 us is extrapolated to 1 ms. Preset sources 0.9 / 0.5 / 1.3 V.
* run: benches/sim_block.sh benches/blocks/cint_hold.sp ff 125
Vdd vdd 0 {vdd}
Vhold hold 0 {vdd}
Vmid vmid 0 0.9
Vlo vcal_lo 0 0.5
Vhi vcal_hi 0 1.3
Vcpa vcpa 0 {vdd}
Vcpb vcpb 0 0
XA vdd 0 vcpa vinta hold 0 0 vmid vcal_lo vcal_hi foa cint
XB vdd 0 vcpb vintb hold 0 0 vmid vcal_lo vcal_hi fob cint
XC vdd 0 vcpc vintc hold 0 0 vmid vcal_lo vcal_hi foc cint
Ibi vdd ibi 10u
XP vdd 0 0 vdd 0 vdd 0 ibi vcpc cp_int
.ic v(vinta)=0.5 v(vintb)=1.3 v(vintc)=0.9
.options method=trap
.tran 10n 15u
.save v(vinta) v(vintb) v(vintc) v(vcpc)
.meas tran va1 find v(vinta) at=3u
.meas tran va2 find v(vinta) at=15u
.meas tran vb1 find v(vintb) at=3u
.meas tran vb2 find v(vintb) at=15u
.meas tran vc1 find v(vintc) at=3u
.meas tran vc2 find v(vintc) at=15u
.meas tran vcpc_v find v(vcpc) at=15u
.meas tran droop_a_mv_per_ms param='(va2-va1)/12e-6*1e-3*1e3'
.meas tran droop_b_mv_per_ms param='(vb2-vb1)/12e-6*1e-3*1e3'
.meas tran droop_c_mv_per_ms param='(vc2-vc1)/12e-6*1e-3*1e3'
.meas tran droop_mv_per_ms param='max(max(abs(droop_a_mv_per_ms),abs(droop_b_mv_per_ms)),abs(droop_c_mv_per_ms))'
* leakage that 40 pF would need for this droop (1 mV/ms = 1 V/s -> 40 pA)
.meas tran leak_na param='droop_mv_per_ms*40e-12/1e-9'
.end
