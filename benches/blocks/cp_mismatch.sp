cp_mismatch: up/dn currents of cp_prop and cp_int vs output voltage, trim range, calibration
* DC: the output is held by a source; a pump's current is the source current with up (or dn)
* on minus the current with both off (that removes Rp's current in cp_prop). cp_prop takes a
* 10 uA bench current into ibp; cp_int takes ibi and vcal_lo from the bias, as in the loop (its
* low clamp is vcal_lo less an offset made by the reference current in a resistor of Rref's
* kind, so it needs the bias's own vx / Rref). Rp || Cp's return
* vret (vint_buf's output in the loop) is a 0.90 V bench source.
*   prop: vp = 0.60 ... 1.35 V at codes 3 (nominal), 0 and 15 (the ends): vp rests on vint
*         (Rp || Cp returns to vint_buf's vret), vint's usable range is vlo ... 1.30 V, and vp
*         must hold vlo - 0.1 V ... 1.35 V; 0.60 V covers vlo down to 0.70 V. vret stays 0.90 V
*         here: the return node's level does not change a pump's current source.
*         mismatch = max |Iup - Idn| / mean over the sweep (prop_k*_mismatch_pct, and
*         prop_mismatch_pct: the worst code).
*         vdump follower: vdump - vp with up and dn off (both currents into vdump, the state
*         between pulses) over the same sweep, in mV: prop_k*_vdump_err_mv and
*         vdump_err_mv_max, the signed value of largest magnitude (worst code).
*   int:  vcp = 0.30 ... 1.60 V; mismatch over 0.80 ... 1.30 V (vint's usable range vlo ...
*         1.30 V, vlo = 0.75 V, less the clamp's own spread); the clamp: up current at 1.50 V
*         and dn current at 0.70 V and 0.30 V (each should be about 0), and the clamp levels
*         (int_vhi_v: the high comparator's reference vhi; int_vlo_v: vcal_lo less the low
*         comparator's designed offset).
*   trim: Ip at vp = vret (0.90 V) for codes 0, 1, 3, 14, 15 (law (3 + k) x unit: expect 1/2,
*         2/3, 1, 17/6, 3 x the code-3 current), each also as a ratio to the loop's 64 uA.
*   cal:  a second cp_prop with vp free: cal_up, cal_dn -> vp - vret vs Ip*Rp/4 at codes 0, 3, 15.
*   park: en = 0 with up = 1: current out.
* run: benches/sim_block.sh benches/blocks/cp_mismatch.sp tt|ss|ff [TEMP]
.param sup=0 sdn=0 ken=1 kc=3 scu=0 scd=0
Vdd vdd 0 {vdd}
Ibp vdd ibp 10u
Ven_b en_b 0 {vdd}
XB vdd 0 en_b ibpb ibi vmidb vcal_lob vcal_hib vref_regb bias
Rlpb ibpb 0 100k
Ibp2 vdd ibp2 10u
Vret vret 0 0.9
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
XP vdd 0 up up_b dn dn_b en 0 0 t0 t1 t2 t3 ibp vret vp cp_prop
XI vdd 0 up up_b dn dn_b en ibi vcal_lob vcp cp_int
* calibration copy: vp2 loaded only by its own Rp || Cp (and 20 fF of wire inside)
XP2 vdd 0 0 vdd 0 vdd vdd cal_up cal_dn t0 t1 t2 t3 ibp2 vret vp2 cp_prop

.control
set noaskquit
* (a vector made by let lives in the plot of its analysis; figures carried from one analysis
* to the next are kept as variables with set)
* ---- proportional pump: both off, up, dn over vp = 0.60 ... 1.35 V at codes 3, 0, 15 ----
* (points: index i is vp = 0.60 + 0.05 i; 1.20 V is index 12)
set mmworst = 0
set veworst = 0
foreach kk 3 0 15
  alterparam kc=$kk
  alterparam sup=0
  alterparam sdn=0
  reset
  dc Vvp 0.6 1.35 0.05
  set poff = "$curplot"
  let ve = 1000 * (v(xp.vdump) - v(vp))
  let vemx = vecmax(ve)
  let vemn = vecmin(ve)
  let vew = vemx
  if abs(vemn) > abs(vemx)
    let vew = vemn
  end
  echo "prop_k{$kk}_vdump_err_mv = $&vew"
  if abs(vew) > abs($veworst)
    set veworst = "$&vew"
  end
  alterparam sup=1
  reset
  dc Vvp 0.6 1.35 0.05
  set pup = "$curplot"
  alterparam sup=0
  alterparam sdn=1
  reset
  dc Vvp 0.6 1.35 0.05
  let iup = {$pup}.i(vvp) - {$poff}.i(vvp)
  let idn = {$poff}.i(vvp) - i(vvp)
  let mm = abs(iup - idn) / ((iup + idn) / 2)
  let mmx = 100 * vecmax(mm)
  let iupmin = 1e6 * vecmin(iup)
  let iupmax = 1e6 * vecmax(iup)
  let idnmin = 1e6 * vecmin(idn)
  let idnmax = 1e6 * vecmax(idn)
  echo "prop_k{$kk}_mismatch_pct = $&mmx"
  echo "prop_k{$kk}_iup_min_ua = $&iupmin"
  echo "prop_k{$kk}_iup_max_ua = $&iupmax"
  echo "prop_k{$kk}_idn_min_ua = $&idnmin"
  echo "prop_k{$kk}_idn_max_ua = $&idnmax"
  if mmx > $mmworst
    set mmworst = "$&mmx"
  end
  if $kk = 3
    let rpk = 1e-3 * 0.6 / abs({$poff}.i(vvp)[12] - {$poff}.i(vvp)[0])
    set rpk = "$&rpk"
  end
end
echo "prop_mismatch_pct = $mmworst"
echo "vdump_err_mv_max = $veworst"
echo "rp_kohm = $rpk"
* ---- integral pump (the proportional pump back at code 3) ----
alterparam kc=3
alterparam sup=0
alterparam sdn=0
reset
dc Vvcp 0.3 1.6 0.05
set poff = "$curplot"
alterparam sup=1
reset
dc Vvcp 0.3 1.6 0.05
set pup = "$curplot"
alterparam sup=0
alterparam sdn=1
reset
dc Vvcp 0.3 1.6 0.05
let jup = {$pup}.i(vvcp) - {$poff}.i(vvcp)
let jdn = {$poff}.i(vvcp) - i(vvcp)
let vcpx = v(vcp)
let ju = jup[10,20]
let jd = jdn[10,20]
let nn = abs(ju - jd) / ((ju + jd) / 2)
let int_mismatch_pct = 100 * vecmax(nn)
let int_mismatch_mid_pct = 100 * nn[2]
let int_iup_ua = 1e6 * jup[12]
let int_idn_ua = 1e6 * jdn[12]
let int_iup_min_ua = 1e6 * vecmin(ju)
let int_idn_min_ua = 1e6 * vecmin(jd)
let int_iup_at_1v50_ua = 1e6 * jup[24]
let int_idn_at_0v30_ua = 1e6 * jdn[0]
let int_iup_at_1v30_ua = 1e6 * jup[20]
let int_idn_at_0v70_ua = 1e6 * jdn[8]
echo "int_mismatch_pct = $&int_mismatch_pct"
echo "int_mismatch_mid_pct = $&int_mismatch_mid_pct"
echo "int_iup_ua = $&int_iup_ua"
echo "int_idn_ua = $&int_idn_ua"
echo "int_iup_min_ua = $&int_iup_min_ua"
echo "int_idn_min_ua = $&int_idn_min_ua"
echo "int_iup_at_1v30_ua = $&int_iup_at_1v30_ua"
echo "int_idn_at_0v70_ua = $&int_idn_at_0v70_ua"
echo "int_iup_at_1v50_ua = $&int_iup_at_1v50_ua"
echo "int_idn_at_0v30_ua = $&int_idn_at_0v30_ua"
print vcpx jup jdn > int_sweep.txt
* ---- trim: codes 0, 1, 3, 14, 15 at vp = vret (up and dn) ----
foreach kk 0 1 3 14 15
  alterparam sdn=0
  alterparam sup=0
  alterparam kc=$kk
  reset
  op
  let tmp = i(vvp)
  set i0v = "$&tmp"
  alterparam sup=1
  reset
  op
  let tu = 1e6 * (i(vvp) - $i0v)
  set tuv = "$&tu"
  alterparam sup=0
  alterparam sdn=1
  reset
  op
  let td = 1e6 * ($i0v - i(vvp))
  let tu = $tuv
  let tr = (tu + td) / 2 / 64
  let ipk = (tu + td) / 2
  echo "trim_k{$kk}_iup_ua = $&tu"
  echo "trim_k{$kk}_idn_ua = $&td"
  echo "trim_k{$kk}_ratio_to_64ua = $&tr"
  set ip{$kk} = "$&ipk"
end
* ---- calibration: vp2 - vret at codes 3, 0, 15, against Ip*Rp/4 from this run's own Ip, Rp ----
alterparam sdn=0
alterparam sup=0
foreach kk 3 0 15
  alterparam kc=$kk
  alterparam scd=0
  alterparam scu=1
  reset
  op
  let cu = 1000 * (v(vp2) - v(vret))
  set cuv = "$&cu"
  alterparam scu=0
  alterparam scd=1
  reset
  op
  let cdn = 1000 * (v(vp2) - v(vret))
  let cu = $cuv
  if $kk = 0
    let ipk = $ip0
  end
  if $kk = 3
    let ipk = $ip3
  end
  if $kk = 15
    let ipk = $ip15
  end
  let ce = ipk * 1e-6 * $rpk * 1e3 / 4 * 1000
  let cer = (cu - cdn) / 2 / ce
  echo "cal_k{$kk}_up_mv = $&cu"
  echo "cal_k{$kk}_dn_mv = $&cdn"
  echo "cal_k{$kk}_expect_mv = $&ce"
  echo "cal_k{$kk}_step_over_expect = $&cer"
end
alterparam scd=0
alterparam kc=3
reset
op
let cal_off_mv = 1000 * (v(vp2) - v(vret))
echo "cal_off_mv = $&cal_off_mv"
* ---- clamp levels (op at code 3, pumps off, vcp 0.90 V): vhi, and vcal_lo less the drop on
*      the low comparator's offset resistor (with vcp above the clamp, its designed offset) ----
let int_vhi_v = v(xi.vhi)
let int_vlo_v = v(vcal_lob) - (v(xi.lt) - v(xi.ltb))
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
