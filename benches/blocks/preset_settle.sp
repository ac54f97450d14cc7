* preset_settle: vint's settling onto the band search's presets (vmid, vcal_lo, vcal_hi)
* What it measures: cint's 40 pF moved by the bias's preset outputs through cint's preset gates,
* in the steps a band search makes (rtl/band_search.sv, model/cal.py band_search): vint settled
* at vmid, then vcal_lo, vcal_hi, vcal_lo, vcal_hi, vmid (the preset before a close), and
* vcal_lo, vmid (vmid from below, as a recalibration from a low lock point starts), each held
* for SETTLE + 512 reference cycles of 20 ns (SETTLE: the wait before a count, parameter
* settle, model/cal.py SETTLE_CYCLES). For each step (lo1 hi1 lo2 hi2 mid1 lo3 mid2), from the
* preset change:
*   t1mv_<s>_us          until vint stays within 1 mV of the step's end value
*   t10mv_<s>_us         the same within 10 mV
*   err_at_count_<s>_mv  vint minus the end value SETTLE cycles after the change (the count starts)
*   errmax_<s>_mv        largest |vint - end value| inside the 512-cycle count window
*   erravg_<s>_mv        mean vint - end value over the count window (a count error follows it)
*   sag_<s>_mv           the preset output's largest move from its level before the change
*                        (signed: the charge it shares with 40 pF at the old level)
*   slew_<s>_v_per_us    vint's 20 ... 80 % slope, tau_<s>_us its 10 mV -> 1 mV time / ln 10
*   over_<s>_mv          how far vint goes past the end value, away from where it started
*   drift_<s>_mv         vint's move over the step's last 2 us (a settled step: well under 1 mV)
*   offset_<s>_mv        end value minus the preset output's level before the change
*   settled_<s>          1 if |offset| < 0.5 mV and |drift| < 0.2 mV, else 0 (the step's times
*                        are then no settled figures)
* (t1mv is the time of the last sample outside the band, interpolated to the band's edge), and
* over the whole run: t1mv_worst_us, err_at_count_worst_mv, errmax_worst_mv, unsettled_steps;
* the pump currents' largest moves from their levels before the first change from 20 ns after
* each change (ibp_move_pct, ibi_move_pct) and over whole steps (ibp_peak_pct, ibi_peak_pct),
* the moves of vgr (the gate of the bias's pump-current copies) and vref_reg (mV), the
* preset levels and the bias's power before the first change. settle = 96 (1.92 us) is the
* wait proposed for register SETTLE: at least 1.5 x the slowest corner's t1mv
* (docs/failures/preset-slew.md).
* Its measurement is checked on known waveforms by tests/test_preset_settle.py (the sections
* between "---- circuit ----" and "---- measurement ----" are its interface).
* Circuit as analog/pll_loop.spice wires it during a count: bias (en = 1), cint (hold = 0, so
* vcp joins vint; presets 01 vmid, 10 vcal_lo, 11 vcal_hi), vint_buf on vint with cp_prop's
* Rp || Cp on its vret, both pumps parked (cp_en = 0, PFD in reset: up = dn = 0, trim code 3,
* cal off) on vp and vcp, and the oscillator side's loads on vint and vp as capacitors
* (estimates, as benches/behav/osc_div_behav.spice). Logic levels through kit buffers; the
* preset codes through 100 ohm with 0.1 ns edges into kit buffers. The bias has its own
* supply source (its current). vint starts at vmid from the operating point (preset 01),
* guided by node sets (docs/failures/nonphysical-operating-points.md).
* run: benches/sim_block.sh benches/blocks/preset_settle.sp tt|ss|ff [TEMP]
.options method=trap reltol=1e-4
.param tr=0.1n tc=20n settle=96 win=512 t1=1u
.param tstep={(settle+win)*tc}
.param t2={t1+tstep} t3={t1+2*tstep} t4={t1+3*tstep} t5={t1+4*tstep} t6={t1+5*tstep}
.param t7={t1+6*tstep} tend={t1+7*tstep}
.csparam settle={settle}
.csparam win={win}
.csparam tc={tc}
.csparam t1={t1}
.csparam tstep={tstep}
.csparam tend={tend}
.csparam vddv={vdd}

* ---- circuit ----
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Vddl vddl 0 {vdd}
* static logic levels: hi holds en and the complements up_b, dn_b and trim bits 0 and 1;
* lo holds hold, cp_en, up, dn, cal_up, cal_dn and trim bits 2 and 3
Vhi shi 0 {vdd}
Vlo slo 0 0
xkhi shi 0 0 vddl vddl hi sky130_fd_sc_hd__buf_2
xklo slo 0 0 vddl vddl lo sky130_fd_sc_hd__buf_2
* preset code preset1 preset0: 01 (vmid) -> t1 10 (vcal_lo) -> t2 11 (vcal_hi) -> t3 10 ->
* t4 11 -> t5 01 (vmid) -> t6 10 (vcal_lo) -> t7 01 (vmid)
Vp0 p0s 0 pwl(0 {vdd} {t1} {vdd} {t1+tr} 0 {t2} 0 {t2+tr} {vdd} {t3} {vdd} {t3+tr} 0 {t4} 0 {t4+tr} {vdd}
+ {t6} {vdd} {t6+tr} 0 {t7} 0 {t7+tr} {vdd})
Vp1 p1s 0 pwl(0 0 {t1} 0 {t1+tr} {vdd} {t5} {vdd} {t5+tr} 0 {t6} 0 {t6+tr} {vdd} {t7} {vdd} {t7+tr} 0)
Rp0 p0s p0i 100
Rp1 p1s p1i 100
xkp0 p0i 0 0 vddl vddl p0 sky130_fd_sc_hd__buf_2
xkp1 p1i 0 0 vddl vddl p1 sky130_fd_sc_hd__buf_2

XB vddb 0 hi ibp ibi vmid vcal_lo vcal_hi vref_reg bias
* ammeters on the pump references
Vmp ibp ibp_p 0
Vmi ibi ibi_p 0
xvbuf vdd 0 hi vint vret vint_buf
xcpp vdd 0 lo hi lo hi lo lo lo hi hi lo lo ibp_p vret vp cp_prop
xcpi vdd 0 lo hi lo hi lo ibi_p vcp cp_int
xcint vdd 0 vcp vint lo p0 p1 vmid vcal_lo vcal_hi fo cint
* wire load estimates, as in pll_loop
Cw_vint vint 0 15f
Cw_vp vp 0 10f
* the oscillator side's loads (estimates, as benches/behav/osc_div_behav.spice)
Cl_vint vint 0 150f $ ring_vco's vi through its on TG, the large TGs' gates and ctl_comp
Cl_vp vp 0 50f $ the small TGs' gates and ctl_comp on the vp path
Cl_fo fo 0 5f $ ring_vco's vcopy: its T-switch's middle node gate while the ring runs
Cl_vr vref_reg 0 50f $ vreg's error amplifier input gate and its route
* operating-point guesses (docs/failures/nonphysical-operating-points.md)
.nodeset v(vmid)=0.9 v(vcal_lo)=0.75 v(vcal_hi)=1.3 v(vref_reg)=0.785 v(vint)=0.9 v(vret)=0.9 v(vp)=0.9 v(vcp)=0.9
.nodeset v(xb.lt)=1.3 v(xb.lm)=0.9 v(xb.fb2)=0.785 v(xb.ll)=0.75 v(xb.fb)=0.785

* ---- measurement ----
.save v(vint) v(vmid) v(vcal_lo) v(vcal_hi) v(vref_reg) v(vp) v(vret) v(p0) v(p1) v(xb.vgr) i(Vmp) i(Vmi) i(Vddb)
.control
set noaskquit
let tmx = 10e-9
tran 5n $&tend 0 $&tmx
let ix = vector(length(time))
* levels before the first change
let tq = t1 - 2e-9
meas tran vmid0 find v(vmid) at=$&tq > /dev/null
meas tran vcal_lo0 find v(vcal_lo) at=$&tq > /dev/null
meas tran vcal_hi0 find v(vcal_hi) at=$&tq > /dev/null
meas tran vref0 find v(vref_reg) at=$&tq > /dev/null
meas tran vgr0 find v(xb.vgr) at=$&tq > /dev/null
meas tran ibp0 find i(Vmp) at=$&tq > /dev/null
meas tran ibi0 find i(Vmi) at=$&tq > /dev/null
meas tran iddb0 avg i(Vddb) from=0.5u to=$&tq > /dev/null
let pb = -iddb0*vddv*1e3
let ibp_ua = ibp0*1e6
let ibi_ua = ibi0*1e6
echo "vmid = $&vmid0"
echo "vcal_lo = $&vcal_lo0"
echo "vcal_hi = $&vcal_hi0"
echo "vref_reg = $&vref0"
echo "ibp_ua = $&ibp_ua"
echo "ibi_ua = $&ibi_ua"
echo "bias_power_mw = $&pb"
* moves from the levels before the first change: the pump currents (%) from 20 ns after each
* change and over whole steps (the parked pumps' inputs also see vint's jump through their own
* capacitances in the first nanoseconds, and cp_int's low clamp takes more of ibi while vint sits
* near it), the gate vgr of the bias's pump-current copies (loop A's output, mV) and vref_reg (mV)
let dibp = 100*abs(i(Vmp) - ibp0)/ibp0
let dibi = 100*abs(i(Vmi) - ibi0)/ibi0
let dvr = 1e3*abs(v(vref_reg) - vref0)
let dvg = 1e3*abs(v(xb.vgr) - vgr0)
let mv_ibp = 0
let mv_ibi = 0
let mv_vr = 0
let mv_vg = 0
let pk_ibp = 0
let pk_ibi = 0
let worst_t1 = 0
let worst_cnt = 0
let worst_wmx = 0
let nuns = 0

* ---- the seven steps ----
foreach k 1 2 3 4 5 6 7
  if $k = 1
    set s = lo1
    set src = vcal_lo
  end
  if $k = 2
    set s = hi1
    set src = vcal_hi
  end
  if $k = 3
    set s = lo2
    set src = vcal_lo
  end
  if $k = 4
    set s = hi2
    set src = vcal_hi
  end
  if $k = 5
    set s = mid1
    set src = vmid
  end
  if $k = 6
    set s = lo3
    set src = vcal_lo
  end
  if $k = 7
    set s = mid2
    set src = vmid
  end
  let ta = t1 + ($k - 1)*tstep
  let tb = ta - 2e-9
  let te = ta + tstep - 2e-9
  let tcs = ta + settle*tc
  let tdr = te - 2e-6
  meas tran v0 find v(vint) at=$&tb > /dev/null
  meas tran vend find v(vint) at=$&te > /dev/null
  meas tran vdr find v(vint) at=$&tdr > /dev/null
  meas tran vcs find v(vint) at=$&tcs > /dev/null
  meas tran wmax max v(vint) from=$&tcs to=$&te > /dev/null
  meas tran wmin min v(vint) from=$&tcs to=$&te > /dev/null
  meas tran wavg avg v(vint) from=$&tcs to=$&te > /dev/null
  meas tran spre find v($src) at=$&tb > /dev/null
  meas tran smax max v($src) from=$&ta to=$&te > /dev/null
  meas tran smin min v($src) from=$&ta to=$&te > /dev/null
  let w = (time ge ta) and (time le te)
  let wl = (time ge ta + 20e-9) and (time le te)
  let mv_ibp = (vecmax(dibp*wl) gt mv_ibp) ? vecmax(dibp*wl) : mv_ibp
  let mv_ibi = (vecmax(dibi*wl) gt mv_ibi) ? vecmax(dibi*wl) : mv_ibi
  let pk_ibp = (vecmax(dibp*w) gt pk_ibp) ? vecmax(dibp*w) : pk_ibp
  let pk_ibi = (vecmax(dibi*w) gt pk_ibi) ? vecmax(dibi*w) : pk_ibi
  let mv_vr = (vecmax(dvr*w) gt mv_vr) ? vecmax(dvr*w) : mv_vr
  let mv_vg = (vecmax(dvg*w) gt mv_vg) ? vecmax(dvg*w) : mv_vg
  * time from the change until vint stays within 1 mV (10 mV) of vend: the last sample outside
  * the band, interpolated to the band's edge between it and the next sample (none outside: 0)
  foreach b 1 10
    let lim = $b*1e-3
    let o = w and (abs(v(vint) - vend) gt lim)
    let tx_$b = ta
    if vecmax(o) > 0
      let kk = vecmax(ix*o)
      let y0 = v(vint)[kk]
      let y1 = v(vint)[kk + 1]
      let lvl = vend + ((y0 gt vend) ? lim : -lim)
      let tx_$b = time[kk] + (lvl - y0)*(time[kk + 1] - time[kk])/(y1 - y0)
    end
  end
  * 20 ... 80 % of the step: the first samples past each level, interpolated (a level never
  * passed leaves the slope at 0, and the step is then no settled step)
  let o_slew = 0
  let l20 = v0 + 0.2*(vend - v0)
  let l80 = v0 + 0.8*(vend - v0)
  let p20 = w and ((v(vint) - l20)*(v0 - l20) le 0)
  let p80 = w and ((v(vint) - l80)*(v0 - l80) le 0)
  if (vecmax(p20) > 0) and (vecmax(p80) > 0) and (abs(vend - v0) > 2e-3)
    let kk = vecmin(ix*p20 + length(time)*(1 - p20))
    let x20 = time[kk - 1] + (l20 - v(vint)[kk - 1])*(time[kk] - time[kk - 1])/(v(vint)[kk] - v(vint)[kk - 1])
    let kk = vecmin(ix*p80 + length(time)*(1 - p80))
    let x80 = time[kk - 1] + (l80 - v(vint)[kk - 1])*(time[kk] - time[kk - 1])/(v(vint)[kk] - v(vint)[kk - 1])
    let o_slew = 0.6*(vend - v0)/(x80 - x20)*1e-6
  end
  let o_t1 = (tx_1 - ta)*1e6
  let o_t10 = (tx_10 - ta)*1e6
  let o_cnt = (vcs - vend)*1e3
  let a = abs(wmax - vend)
  let b = abs(wmin - vend)
  let o_wmx = ((a gt b) ? a : b)*1e3
  let o_wav = (wavg - vend)*1e3
  let a = smax - spre
  let b = smin - spre
  let o_sag = ((abs(a) gt abs(b)) ? a : b)*1e3
  let o_tau = (tx_1 - tx_10)/ln(10)*1e6
  let o_dr = (vend - vdr)*1e3
  * past the end value: the largest excursion beyond it on the side away from v0 (none: 0)
  let dirn = (v0 gt vend) ? 1 : -1
  let o_ov = vecmax(w*(dirn*(vend - v(vint))))*1e3
  let o_off = (vend - spre)*1e3
  * settled: the end value within 0.5 mV of the preset output's level before the change and
  * still by under 0.2 mV over the last 2 us (else the step's times are no settled figures)
  let o_set = ((abs(o_off) lt 0.5) and (abs(o_dr) lt 0.2)) ? 1 : 0
  echo "t1mv_{$s}_us = $&o_t1"
  echo "t10mv_{$s}_us = $&o_t10"
  echo "err_at_count_{$s}_mv = $&o_cnt"
  echo "errmax_{$s}_mv = $&o_wmx"
  echo "erravg_{$s}_mv = $&o_wav"
  echo "sag_{$s}_mv = $&o_sag"
  echo "slew_{$s}_v_per_us = $&o_slew"
  echo "tau_{$s}_us = $&o_tau"
  echo "over_{$s}_mv = $&o_ov"
  echo "drift_{$s}_mv = $&o_dr"
  echo "offset_{$s}_mv = $&o_off"
  echo "settled_{$s} = $&o_set"
  echo "vstart_{$s} = $&v0"
  echo "vend_{$s} = $&vend"
  let nuns = nuns + 1 - o_set
  let worst_t1 = (o_t1 gt worst_t1) ? o_t1 : worst_t1
  let worst_cnt = (abs(o_cnt) gt worst_cnt) ? abs(o_cnt) : worst_cnt
  let worst_wmx = (o_wmx gt worst_wmx) ? o_wmx : worst_wmx
end
echo "ibp_move_pct = $&mv_ibp"
echo "ibi_move_pct = $&mv_ibi"
echo "ibp_peak_pct = $&pk_ibp"
echo "ibi_peak_pct = $&pk_ibi"
echo "vref_reg_move_mv = $&mv_vr"
echo "vgr_move_mv = $&mv_vg"
echo "t1mv_worst_us = $&worst_t1"
echo "err_at_count_worst_mv = $&worst_cnt"
echo "errmax_worst_mv = $&worst_wmx"
echo "unsettled_steps = $&nuns"
let wait = settle
echo "settle_cycles = $&wait"
.endc
.end
