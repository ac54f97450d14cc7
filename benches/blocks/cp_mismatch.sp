cp_mismatch: up/dn currents of cp_prop and cp_int vs output voltage, trim range, calibration
* DC: the output is held by a source; a pump's current is the source current with up (or dn)
* on minus the current with both off (that removes Rp's current in cp_prop). Both pumps take
* a 10 uA bench current into ibp / ibi (bias's output later). vmid = 0.90 V.
*   prop: vp = 0.60 ... 1.20 V (vmid +- 0.3 V) at codes 3 (nominal), 0 and 15 (the ends);
*         mismatch = max |Iup - Idn| / mean over the sweep (prop_mismatch_pct: the worst code).
*   int:  vcp = 0.30 ... 1.60 V; mismatch over 0.50 ... 1.30 V (vint's usable range);
*         the clamp: up current at 1.50 V and dn current at 0.30 V (both should be about 0),
*         and the clamp levels (the comparators' references vhi, vlo).
*   trim: Ip at vp = vmid for codes 0, 1, 3, 14, 15 (law (3 + k) x unit: expect 1/2, 2/3, 1,
*         17/6, 3 x the code-3 current), each also as a ratio to the loop's 64 uA.
*   cal:  a second cp_prop with vp free: cal_up, cal_dn -> vp - vmid vs Ip*Rp/4 at codes 0, 3, 15.
*   park: en = 0 with up = 1: current out.
* run: benches/sim_block.sh benches/blocks/cp_mismatch.sp tt|ss|ff
.param sup=0 sdn=0 ken=1 kc=3 scu=0 scd=0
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
* (a vector made by let lives in the plot of its analysis; figures carried from one analysis
* to the next are kept as variables with set)
* ---- proportional pump: both off, up, dn over vp at codes 3, 0, 15 ----
set mmworst = 0
foreach kk 3 0 15
  alterparam kc=$kk
  alterparam sup=0
  alterparam sdn=0
  reset
  dc Vvp 0.6 1.2 0.05
  set poff = "$curplot"
  alterparam sup=1
  reset
  dc Vvp 0.6 1.2 0.05
  set pup = "$curplot"
  alterparam sup=0
  alterparam sdn=1
  reset
  dc Vvp 0.6 1.2 0.05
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
print vcpx jup jdn > int_sweep.txt
* ---- trim: codes 0, 1, 3, 14, 15 at vp = vmid (up and dn) ----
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
* ---- calibration: vp2 - vmid at codes 3, 0, 15, against Ip*Rp/4 from this run's own Ip, Rp ----
alterparam sdn=0
alterparam sup=0
foreach kk 3 0 15
  alterparam kc=$kk
  alterparam scd=0
  alterparam scu=1
  reset
  op
  let cu = 1000 * (v(vp2) - v(vmid))
  set cuv = "$&cu"
  alterparam scu=0
  alterparam scd=1
  reset
  op
  let cdn = 1000 * (v(vp2) - v(vmid))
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
let cal_off_mv = 1000 * (v(vp2) - v(vmid))
echo "cal_off_mv = $&cal_off_mv"
* ---- clamp levels (op at code 3, pumps off) ----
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
