cp_mismatch: up/dn currents of cp_prop and cp_int vs output voltage, trim range, calibration
* DC: the output is held by a source; a pump's current is the source current with up (or dn)
* on minus the current with both off (that removes Rp's current in cp_prop). Both pumps take
* a 10 uA bench current into ibp / ibi (bias's output later). vmid = 0.90 V.
*   prop: vp = 0.60 ... 1.20 V (vmid +- 0.3 V), code 5; mismatch = max |Iup - Idn| / mean.
*   int:  vcp = 0.30 ... 1.60 V; mismatch over 0.50 ... 1.30 V (vint's usable range);
*         the clamp: up current at 1.50 V and dn current at 0.30 V (both should be about 0),
*         and the clamp levels (the comparators' references vhi, vlo).
*   trim: Ip at vp = vmid for codes 0, 5, 15 (expect 0.5, 1, 2 x 64 uA).
*   cal:  a second cp_prop with vp free: cal_up, cal_dn -> vp - vmid vs Ip*Rp/4.
*   park: en = 0 with up = 1: current out.
* run: benches/sim_block.sh benches/blocks/cp_mismatch.sp tt|ss|ff
.param sup=0 sdn=0 ken=1 kc=5 scu=0 scd=0
Vdd vdd 0 {vdd}
Ibp vdd ibp 10u
Ibi vdd ibi 10u
Ibp2 vdd ibp2 10u
Vmid vmid 0 0.9
Vup up 0 {sup*vdd}
Vupb up_b 0 {(1-sup)*vdd}
Vdn dn 0 {sdn*vdd}
Vdnb dn_b 0 {(1-sdn)*vdd}
Ven en 0 {ken*vdd}
Vt0 t0 0 {vdd*(kc-2*floor(kc/2))}
Vt1 t1 0 {vdd*(floor(kc/2)-2*floor(kc/4))}
Vt2 t2 0 {vdd*(floor(kc/4)-2*floor(kc/8))}
Vt3 t3 0 {vdd*floor(kc/8)}
Vcu cal_up 0 {scu*vdd}
Vcd cal_dn 0 {scd*vdd}
Vvp vp 0 0.9
Vvcp vcp 0 0.9
XP vdd 0 up up_b dn dn_b en 0 0 t0 t1 t2 t3 ibp vmid vp cp_prop
XI vdd 0 up up_b dn dn_b en ibi vcp cp_int
* calibration copy: vp2 loaded only by its own Rp || Cp (and 20 fF of wire inside)
XP2 vdd 0 0 vdd 0 vdd vdd cal_up cal_dn t0 t1 t2 t3 ibp2 vmid vp2 cp_prop

.control
set noaskquit
* dc1: both off; dc2: up; dc3: dn (prop sweep)
dc Vvp 0.6 1.2 0.05
alterparam sup=1
reset
dc Vvp 0.6 1.2 0.05
alterparam sup=0
alterparam sdn=1
reset
dc Vvp 0.6 1.2 0.05
alterparam sdn=0
reset
* dc4..dc6: the same for the integral pump
dc Vvcp 0.3 1.6 0.05
alterparam sup=1
reset
dc Vvcp 0.3 1.6 0.05
alterparam sup=0
alterparam sdn=1
reset
dc Vvcp 0.3 1.6 0.05
let iup = dc2.i(vvp) - dc1.i(vvp)
let idn = dc1.i(vvp) - dc3.i(vvp)
let mm = abs(iup - idn) / ((iup + idn) / 2)
let prop_mismatch_pct = 100 * vecmax(mm)
let prop_iup_ua = 1e6 * iup[6]
let prop_idn_ua = 1e6 * idn[6]
let prop_iup_min_ua = 1e6 * vecmin(iup)
let prop_iup_max_ua = 1e6 * vecmax(iup)
let prop_idn_min_ua = 1e6 * vecmin(idn)
let prop_idn_max_ua = 1e6 * vecmax(idn)
let rp_kohm = 1e-3 * 0.6 / abs(dc1.i(vvp)[12] - dc1.i(vvp)[0])
let jup = dc5.i(vvcp) - dc4.i(vvcp)
let jdn = dc4.i(vvcp) - dc6.i(vvcp)
let ju = jup[4,20]
let jd = jdn[4,20]
let nn = abs(ju - jd) / ((ju + jd) / 2)
let int_mismatch_pct = 100 * vecmax(nn)
let int_mismatch_mid_pct = 100 * nn[8]
let int_iup_ua = 1e6 * jup[12]
let int_idn_ua = 1e6 * jdn[12]
let int_iup_min_ua = 1e6 * vecmin(ju)
let int_idn_min_ua = 1e6 * vecmin(jd)
let int_iup_at_1v50_ua = 1e6 * jup[24]
let int_idn_at_0v30_ua = 1e6 * jdn[0]
let int_iup_at_1v30_ua = 1e6 * jup[20]
let int_idn_at_0v50_ua = 1e6 * jdn[4]
echo "prop_mismatch_pct = $&prop_mismatch_pct"
echo "prop_iup_ua = $&prop_iup_ua"
echo "prop_idn_ua = $&prop_idn_ua"
echo "prop_iup_min_ua = $&prop_iup_min_ua"
echo "prop_iup_max_ua = $&prop_iup_max_ua"
echo "prop_idn_min_ua = $&prop_idn_min_ua"
echo "prop_idn_max_ua = $&prop_idn_max_ua"
echo "rp_kohm = $&rp_kohm"
echo "int_mismatch_pct = $&int_mismatch_pct"
echo "int_mismatch_mid_pct = $&int_mismatch_mid_pct"
echo "int_iup_ua = $&int_iup_ua"
echo "int_idn_ua = $&int_idn_ua"
echo "int_iup_min_ua = $&int_iup_min_ua"
echo "int_idn_min_ua = $&int_idn_min_ua"
echo "int_iup_at_1v30_ua = $&int_iup_at_1v30_ua"
echo "int_idn_at_0v50_ua = $&int_idn_at_0v50_ua"
echo "int_iup_at_1v50_ua = $&int_iup_at_1v50_ua"
echo "int_idn_at_0v30_ua = $&int_idn_at_0v30_ua"
print dc4.v(vcp) jup jdn > int_sweep.txt
* ---- trim: codes 0, 5, 15 at vp = vmid (up and dn) ----
alterparam sdn=0
alterparam sup=0
alterparam kc=0
reset
op
let tmp = i(vvp)
set i0v = "$&tmp"
alterparam sup=1
reset
op
let trim_k0_iup_ua = 1e6 * (i(vvp) - $i0v)
echo "trim_k0_iup_ua = $&trim_k0_iup_ua"
alterparam sup=0
alterparam sdn=1
reset
op
let trim_k0_idn_ua = 1e6 * ($i0v - i(vvp))
echo "trim_k0_idn_ua = $&trim_k0_idn_ua"
alterparam sdn=0
alterparam kc=15
reset
op
let tmp = i(vvp)
set i0v = "$&tmp"
alterparam sup=1
reset
op
let trim_k15_iup_ua = 1e6 * (i(vvp) - $i0v)
echo "trim_k15_iup_ua = $&trim_k15_iup_ua"
alterparam sup=0
alterparam sdn=1
reset
op
let trim_k15_idn_ua = 1e6 * ($i0v - i(vvp))
echo "trim_k15_idn_ua = $&trim_k15_idn_ua"
* ---- calibration (code 5): vp2 - vmid ----
alterparam kc=5
alterparam sdn=0
alterparam sup=0
alterparam scu=1
reset
op
let cal_up_mv = 1000 * (v(vp2) - 0.9)
echo "cal_up_mv = $&cal_up_mv"
alterparam scu=0
alterparam scd=1
reset
op
let cal_dn_mv = 1000 * (v(vp2) - 0.9)
echo "cal_dn_mv = $&cal_dn_mv"
alterparam scd=0
reset
op
let cal_off_mv = 1000 * (v(vp2) - 0.9)
echo "cal_off_mv = $&cal_off_mv"
* expected step Ip*Rp/4 from this run's own Ip (code 5) and Rp
let cal_expect_mv = 1000 * prop_iup_ua * 1e-6 * rp_kohm * 1e3 / 4
echo "cal_expect_mv = $&cal_expect_mv"
* ---- clamp levels (op at code 5, pumps off) ----
let int_vhi_v = v(xi.vhi)
let int_vlo_v = v(xi.vlo)
echo "int_vhi_v = $&int_vhi_v"
echo "int_vlo_v = $&int_vlo_v"
* ---- park: en = 0, up = 1 ----
alterparam ken=0
reset
op
let tmp = i(vvp)
set i0v = "$&tmp"
let tmp2 = i(vvcp)
set j0v = "$&tmp2"
alterparam sup=1
reset
op
let park_prop_ua = 1e6 * (i(vvp) - $i0v)
let park_int_ua = 1e6 * (i(vvcp) - $j0v)
echo "park_prop_ua = $&park_prop_ua"
echo "park_int_ua = $&park_int_ua"
.endc
.end
