cp_int_clamp: cp_int's clamp levels (the vcp at which the dn sinks and the up sources turn off)
* cp_int as in the loop: ibi and vcal_lo from the bias (the low clamp is vcal_lo less an offset
* delta made by the reference current in a resistor of Rref's kind), the bias's ibp into an
* NMOS diode (cp_prop's input), vmid / vcal_lo / vcal_hi into wire loads (cint's preset
* switches are gates), en on. vcp is a bench source in cint's place, ramped slowly (5 mV/us,
* steps of 0.1 us: 0.5 mV a step) up and back down: a DC sweep converges at each point only
* through gmin stepping (the bias and cp_int both), so the ramp is a transient: one, from one
* operating point, in three parts (the pump's current is vcp's source current):
*   low:    dn on (up off), vcp 0.60 V to 5 us, up to 0.95 V at 75 us, down to 0.60 V at 150 us
*   high:   up on (dn off) from 150 us, vcp 1.15 V from 165 us, up to 1.60 V at 260 us, down
*           to 1.15 V at 355 us
*   parked: up = dn = 0 from 355 us, vcp 0.60 V from 370 us, the low part's ramp from 375 us
*   clamp_lo_v       the low clamp's level: the mean of the vcp at which the dn current passes
*                    half its value at 0.90 V on the rising ramp (clamp_lo_rise_v: the sinks
*                    turn on) and on the falling one (clamp_lo_fall_v: they turn off); the mean
*                    takes out the comparator's lag behind the ramp
*   delta_mv         vcal_lo - clamp_lo_v, vcal_lo read at the same two instants (its mean):
*                    how far under the band search's low preset the clamp sits (> 0: below)
*   rd_drop_mv       the drop on the low comparator's offset resistor (v(lt) - v(ltb)) at
*                    vcp 0.90 V (65 us), as benches/blockfit.py and cp_mismatch.sp read the
*                    clamp (vcal_lo less this drop); clamp_lo_off_mv = rd_drop_mv - delta_mv,
*                    how far that reading lies above the clamp (the pair's body effect, and
*                    XML2 still carrying part of the tail at 0.90 V)
*   clamp_hi_v       the same for the up current (half its value at 1.20 V), clamp_hi_rise_v
*                    and clamp_hi_fall_v
*   clamp_*_hyst_mv  rising less falling point: the lag behind a 5 mV/us ramp (the comparators
*                    have no positive feedback)
*   clamp_*_width_mv vcp from 10 % to 90 % of that current on the rising ramp (the clamp's
*                    sharpness; a step of the ramp is 0.5 mV)
*   vhi_v            the high comparator's reference at the operating point (vcp 0.60 V);
*                    clamp_hi_off_mv = clamp_hi_v - vhi_v, its offset
*   vcal_lo_v        the bias's vcal_lo at the operating point
*   ibi_ua           the bias's current into ibi (through cp_int's XRB, which carries all of it)
*   idn_ua, iup_ua   the currents at 0.90 V and 1.20 V; idn_at_0v70_na and iup_at_1v50_na the
*                    currents past the clamps (rising ramps; with the ramp's 5 mV/us into the
*                    comparators' gates: a few nA)
*   idle_na          the parked residue at 0.90 V; idle_kick_na its peak over the ramp and
*                    idle_kick_fc the charge within 2 us of the low comparator's trip (its
*                    kickback), both parked
*   vcal_lo_kick_mv  vcal_lo's largest excursion from its value at 65 us over the low part's
*                    ramps (the low comparator's kickback onto the bias's follower)
*   cin_vcal_lo_ff   the gate capacitance cp_int puts on vcal_lo (XML2's cgg, the kit model's
*                    own; at the run's end: vcp 0.60 V, XML2 carrying the whole tail)
*   idd_ua           vdd's current at the operating point (bias and cp_int, vcp 0.60 V, the dn
*                    sinks clamped off)
* The operating point is guided by nodesets on the bias's xhigh_po ladder, whose model has
* non-physical solutions (docs/failures/nonphysical-operating-points.md), and checked at the
* transient's start: vdd sourcing 20 uA ... 2 mA, vcal_lo 0.6 ... 0.9 V, the offset resistor's
* drop under 0.2 V. A start outside that is run again with gmin stepping off (op_retries = 1),
* then with 100 source steps as well (op_retries = 2); a third one ends the deck with
* op_refused and no figures. The op figures (vhi_v ... ibi_ua) are the transient's first point.
* The transient is integrated by gear at reltol 1e-4: by trap at the default 1e-3 one mismatch
* sample (ff -40 C, seed 5) stepped at the low comparator's trip onto the kit's xhigh_po
* non-physical branch in cp_int's reference (XRB: ibi 4.98 V, nrg -14.3 V) and stayed there,
* and trap at 1e-4 put a spurious 0.1 ... 0.2 uA into vcp's source current at ff. A run whose
* ibi or nrg leaves 0 ... vdd anywhere in the transient ends with tran_refused, no figures.
* run: benches/sim_block.sh benches/blocks/cp_int_clamp.sp tt|ss|ff [TEMP]
*      benches/sim_block.sh --seed N benches/blocks/cp_int_clamp.sp CORNER [TEMP]   (the kit's
*      mismatch, sample N: run folder build/dev/cp_int_clamp/CORNER_TEMP_seedN)
*      python3 benches/clampstats.py SETDIR: nominal, mean, sigma and worst over a set of runs
.options method=gear reltol=1e-4
.param vdn_end=150u vup_end=355u
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
XB vdd 0 en ibp ibi vmid vcal_lo vcal_hi vref_reg bias
XLP ibp ibp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ibp's load: an NMOS diode as cp_prop's input
Cvm vmid 0 50f $ wire load estimate (to cint's preset switch)
Cvl vcal_lo 0 50f $ wire load estimate
Cvh vcal_hi 0 50f $ wire load estimate
Cvr vref_reg 0 50f $ wire load estimate (vreg's error amplifier gate)
* the detector's outputs, 10 ns edges: dn to 150 us, up from 150 to 355 us
Vup up 0 pwl(0 0 {vdn_end} 0 {vdn_end+10n} {vdd} {vup_end} {vdd} {vup_end+10n} 0)
Vupb up_b 0 pwl(0 {vdd} {vdn_end} {vdd} {vdn_end+10n} 0 {vup_end} 0 {vup_end+10n} {vdd})
Vdn dn 0 pwl(0 {vdd} {vdn_end} {vdd} {vdn_end+10n} 0)
Vdnb dn_b 0 pwl(0 0 {vdn_end} 0 {vdn_end+10n} {vdd})
Vvcp vcp 0 pwl(0 0.60 5u 0.60 75u 0.95 80u 0.95 150u 0.60 155u 0.60 165u 1.15 170u 1.15 260u 1.60 265u 1.60 355u 1.15 360u 1.15 370u 0.60 375u 0.60 445u 0.95 450u 0.95 520u 0.60)
XI vdd 0 up up_b dn dn_b en ibi vcal_lo vcp cp_int
.nodeset v(xb.ll)=0.75 v(xb.fb2)=0.79 v(xb.lm)=0.9 v(xb.lt)=1.3

.control
set noaskquit
* ---- the transient from its operating point (dn on, vcp 0.60 V): low, high, parked ----
save all @r.xi.xrb.rend1[i]
let retries = 0
tran 0.1u 520u 0 0.1u
let bad = (-i(vdd)[0] lt 20e-6) or (-i(vdd)[0] gt 2e-3) or (abs(v(xi.lt)[0] - v(xi.ltb)[0]) gt 0.2) or (v(vcal_lo)[0] lt 0.6) or (v(vcal_lo)[0] gt 0.9)
if bad
  let retries = 1
  option gminsteps=0
  tran 0.1u 520u 0 0.1u
  let bad = (-i(vdd)[0] lt 20e-6) or (-i(vdd)[0] gt 2e-3) or (abs(v(xi.lt)[0] - v(xi.ltb)[0]) gt 0.2) or (v(vcal_lo)[0] lt 0.6) or (v(vcal_lo)[0] gt 0.9)
end
if bad
  let retries = 2
  option srcsteps=100
  tran 0.1u 520u 0 0.1u
  let bad = (-i(vdd)[0] lt 20e-6) or (-i(vdd)[0] gt 2e-3) or (abs(v(xi.lt)[0] - v(xi.ltb)[0]) gt 0.2) or (v(vcal_lo)[0] lt 0.6) or (v(vcal_lo)[0] gt 0.9)
end
if bad
  echo "op_refused = 1"
  quit
end
meas tran m_nrgmin min v(xi.nrg)
meas tran m_nrgmax max v(xi.nrg)
meas tran m_ibimin min v(ibi)
meas tran m_ibimax max v(ibi)
let vddv = v(vdd)[0]
if (m_nrgmin lt 0) or (m_nrgmax gt vddv) or (m_ibimin lt 0) or (m_ibimax gt vddv)
  echo "tran_refused = 1"
  quit
end
let vhi_v = v(xi.vhi)[0]
let vcal_lo_v = v(vcal_lo)[0]
let idd_ua = -1e6 * i(vdd)[0]
let ibi_ua = 1e6 * @r.xi.xrb.rend1[i][0]
echo "vhi_v = $&vhi_v"
echo "vcal_lo_v = $&vcal_lo_v"
echo "idd_ua = $&idd_ua"
echo "ibi_ua = $&ibi_ua"
echo "op_retries = $&retries"
set vhiv = "$&vhi_v"
* low: dn current (into the pump), 0 ... 150 us
let idn = -i(vvcp)
meas tran m_idnref find idn at=65u
meas tran m_idn070 find idn at=25u
let rdn = idn / m_idnref
meas tran m_t50 when rdn=0.5 rise=1 to=75u
meas tran m_t10 when rdn=0.1 rise=1 to=75u
meas tran m_t90 when rdn=0.9 rise=1 to=75u
meas tran m_t50f when rdn=0.5 fall=1 from=75u to=150u
meas tran m_vlo50 find v(vcp) at=m_t50
meas tran m_vlo10 find v(vcp) at=m_t10
meas tran m_vlo90 find v(vcp) at=m_t90
meas tran m_vlo50f find v(vcp) at=m_t50f
let clamp_lo_rise_v = m_vlo50
let clamp_lo_fall_v = m_vlo50f
let clamp_lo_v = 0.5 * (m_vlo50 + m_vlo50f)
let clamp_lo_width_mv = 1000 * (m_vlo90 - m_vlo10)
let clamp_lo_hyst_mv = 1000 * (m_vlo50 - m_vlo50f)
meas tran m_cal50 find v(vcal_lo) at=m_t50
meas tran m_cal50f find v(vcal_lo) at=m_t50f
meas tran m_rd find v(xi.lt) at=65u
meas tran m_rdb find v(xi.ltb) at=65u
meas tran m_cal65 find v(vcal_lo) at=65u
let delta_mv = 1000 * (0.5 * (m_cal50 + m_cal50f) - clamp_lo_v)
let rd_drop_mv = 1000 * (m_rd - m_rdb)
let clamp_lo_off_mv = rd_drop_mv - delta_mv
let vcdev = abs(v(vcal_lo) - m_cal65)
meas tran m_vcpk max vcdev from=5u to=150u
let vcal_lo_kick_mv = 1000 * m_vcpk
let idn_ua = 1e6 * m_idnref
let idn_at_0v70_na = 1e9 * m_idn070
echo "clamp_lo_v = $&clamp_lo_v"
echo "clamp_lo_rise_v = $&clamp_lo_rise_v"
echo "clamp_lo_fall_v = $&clamp_lo_fall_v"
echo "clamp_lo_width_mv = $&clamp_lo_width_mv"
echo "clamp_lo_hyst_mv = $&clamp_lo_hyst_mv"
echo "delta_mv = $&delta_mv"
echo "rd_drop_mv = $&rd_drop_mv"
echo "clamp_lo_off_mv = $&clamp_lo_off_mv"
echo "vcal_lo_kick_mv = $&vcal_lo_kick_mv"
echo "idn_ua = $&idn_ua"
echo "idn_at_0v70_na = $&idn_at_0v70_na"
* high: up current (out of the pump), 170 ... 355 us
let iup = i(vvcp)
meas tran m_iupref find iup at=180u
meas tran m_iup150 find iup at=240u
let rup = iup / m_iupref
meas tran m_u50 when rup=0.5 fall=1 from=170u to=260u
meas tran m_u90 when rup=0.9 fall=1 from=170u to=260u
meas tran m_u10 when rup=0.1 fall=1 from=170u to=260u
meas tran m_u50r when rup=0.5 rise=1 from=260u to=355u
meas tran m_vhi50 find v(vcp) at=m_u50
meas tran m_vhi90 find v(vcp) at=m_u90
meas tran m_vhi10 find v(vcp) at=m_u10
meas tran m_vhi50r find v(vcp) at=m_u50r
let clamp_hi_rise_v = m_vhi50
let clamp_hi_fall_v = m_vhi50r
let clamp_hi_v = 0.5 * (m_vhi50 + m_vhi50r)
let clamp_hi_width_mv = 1000 * (m_vhi10 - m_vhi90)
let clamp_hi_hyst_mv = 1000 * (m_vhi50 - m_vhi50r)
let clamp_hi_off_mv = 1000 * (clamp_hi_v - $vhiv)
let iup_ua = 1e6 * m_iupref
let iup_at_1v50_na = 1e9 * m_iup150
echo "clamp_hi_v = $&clamp_hi_v"
echo "clamp_hi_rise_v = $&clamp_hi_rise_v"
echo "clamp_hi_fall_v = $&clamp_hi_fall_v"
echo "clamp_hi_width_mv = $&clamp_hi_width_mv"
echo "clamp_hi_hyst_mv = $&clamp_hi_hyst_mv"
echo "clamp_hi_off_mv = $&clamp_hi_off_mv"
echo "iup_ua = $&iup_ua"
echo "iup_at_1v50_na = $&iup_at_1v50_na"
* parked: up = dn = 0, 375 ... 520 us; the low comparator trips at m_tk (dne rises)
meas tran m_idle find i(vvcp) at=435u
let dne = v(xi.dne)
meas tran m_tk when dne=0.9 rise=1 from=375u to=450u
let tk1 = m_tk - 6e-6
let tk2 = m_tk - 2e-6
let tk3 = m_tk + 2e-6
meas tran m_qk integ i(vvcp) from=$&tk2 to=$&tk3
meas tran m_qb integ i(vvcp) from=$&tk1 to=$&tk2
let ires = abs(i(vvcp))
meas tran m_ipk max ires from=375u to=520u
let idle_na = 1e9 * abs(m_idle)
let idle_kick_na = 1e9 * m_ipk
let idle_kick_fc = 1e15 * (m_qk - m_qb)
echo "idle_na = $&idle_na"
echo "idle_kick_na = $&idle_kick_na"
echo "idle_kick_fc = $&idle_kick_fc"
* vcal_lo's load: XML2's gate capacitance at the run's end (vcp 0.60 V)
let cin_vcal_lo_ff = 1e15 * @m.xi.xml2.msky130_fd_pr__nfet_01v8_lvt[cgg]
echo "cin_vcal_lo_ff = $&cin_vcal_lo_ff"
.endc
.end
