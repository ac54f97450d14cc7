pfdgain: the detector's and both pumps' charge per reference cycle against the detector offset
* pll_loop as the loop has it, the same circuit as benches/pump.sp: the reference pin through
* its kit buffer, the PFD, cp_prop (trim code 3, Rp || Cp to vint_buf's vret), cp_int, cint
* (hold = 0: the T-switch closed, as in lock), vint_buf and the bias. The reference (50 MHz) and
* the divider's output come from sources with 100 ps edges behind 50 ohm; the divider's output
* stage is a kit buffer, as the reference pin's is. The offset is the divider source's delay,
* measured at the detector's own inputs (0.9 V crossings of the reference after its buffer and
* of div): dt = t(div) - t(ref), dt > 0 (reference first) widens up.
* vint: preset to vmid through the operating point and released 3 ns into each run. The loop
* closes from vmid (the sequencer's close_nom preset) and locks at 800 MHz with vint 0.89 ...
* 1.21 V over the corners (docs/datasheet.md), inside the pumps' range; vmid (0.90 V) is the
* middle of the band search's window vcal_lo ... vcal_hi, and the one preset every corner locks
* near. The bench measures each point from its own operating point: it reads no other run.
* Points: target offsets -400, -100, -50, -25, 0, +25, +50, +100, +400 ps, one transient each
* (reference edges at 10, 30 ... 110 ns): the first (-400 ps of source delay) gives the path
* skew between the sources and the detector's inputs (dt - delay, the same at every offset to
* 0.05 ps), and the others' source delays are the target less that skew.
* Charge per cycle, cycles 5 (90 ns) and 6 (110 ns), each between the points 2 ns before its
* reference edge and 2 ns before the next (the pulses over); cycles 1 to 4 settle. Both pumps'
* charge lands first on a node that drains slowly into its capacitor: vp's gates and wiring
* (about 0.3 pF beside Cp, Rp (Cp + 0.3 pF) about 22 ns) and vcp's (cp_int's comparator gates,
* behind cint's T-switch); at -400 ps cycle 5's charge was within 0.3 % of cycle 8's at tt and
* within 2 % of cycle 13's at ss (development runs, 2026-12-24):
*   integral      qi = Cint x (vint's change over the cycle), Cint the sum of cint's four MIM
*                 capacitances as this sample draws them (as pump.sp);
*   proportional  qp = the charge through Rp (the four res_xhigh_po strips' currents, each read
*                 in its head resistor, integrated over the cycle) + Cp x (the change of vp - vret
*                 over the cycle): the charge the pump put into Rp || Cp.
* At ss -40 C the integral pump's charge is still growing by some 14 % a cycle at cycle 5 (cint's
* T-switch passes little at vmid there), and the post script refuses it as not settled.
* Signs: positive charge raises vint and vp (up), so both rise with dt.
* The up and dn widths: 0.9 V points of the detector's up and dn outputs, cycle 6.
* Each point prints
*   pfdgain_k<i>_target_ps, pfdgain_k<i>_vint0_mv, pfdgain_k<i>_dt_ps, pfdgain_k<i>_qi5_fc,
*   pfdgain_k<i>_qi6_fc, pfdgain_k<i>_qp5_fc, pfdgain_k<i>_qp6_fc, pfdgain_k<i>_up_ps,
*   pfdgain_k<i>_dn_ps   (i = 0 ... 8)
* and benches/pfdgainmeas.py turns them into the gains and their ratios. Nine transients of
* 128 ns: tt, ss and ff side by side in 6 min 14 s (signoff sim, 2026-12-25).
* Loads: vint, vp, vcopy and vref_reg carry their next stage (ring_vco's gates and vreg's
* reference input, estimated below as capacitors: gates only, no DC path), as in pump.sp.
.include $ROOT/analog/pll_loop.spice
.param toff=0
Vdd vdd 0 {vdd}
* static controls (levels from the logic): bias on, pumps on, no calibration, hold off, trim
* code 3 (t0 = t1 = 1)
Ven en 0 {vdd}
Vcpen cp_en 0 {vdd}
Vhold hold 0 0
Vcalu cal_up 0 0
Vcald cal_dn 0 0
Vt0 t0 0 {vdd}
Vt1 t1 0 {vdd}
Vt2 t2 0 0
Vt3 t3 0 0
Vp1 preset1 0 0
* pfd_rst: the detector held in reset through the operating point, released at 5 ns, before the
* first edges (10 ns), through a kit buffer
Vprs prs 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
Xprb prs 0 0 vdd vdd pfd_rst sky130_fd_sc_hd__buf_2
* preset0: vint on vmid through the operating point, released at 3 ns (a kit buffer drives it)
Vp0s p0s 0 pwl(0 {vdd} 3n {vdd} 3.1n 0)
Xp0b p0s 0 0 vdd vdd preset0 sky130_fd_sc_hd__buf_2
* ---- the reference and the divider's output: 50 MHz, first edge at 10 ns ----
Vrefs refs 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
Rref refs ref 50
Vdivs divs 0 pulse(0 {vdd} {10n + toff*1p} 100p 100p 9.9n 20n)
Rdiv divs divi 50
* the divider's output stage stand-in: a kit buffer, like the reference pin's
Xdivb divi 0 0 vdd vdd div sky130_fd_sc_hd__buf_2
* wire load estimate (divider output to the PFD, as inside pll_osc)
Cw_div div 0 5f
* ---- the loop side ----
Xloop vdd 0 ref en pfd_rst cp_en hold preset0 preset1 cal_up cal_dn t0 t1 t2 t3 div wide
+ vint vp vcopy vref_reg pll_loop
* next stages (oscillator side), estimated as in pump.sp
Cl_vint vint 0 160f
Cl_vp vp 0 40f
Cl_vcopy vcopy 0 5f
Cl_vref vref_reg 0 10f
Cl_wide wide 0 2f
* operating-point guide: the loop's mid-rail nodes
.nodeset v(xloop.vmid)=0.9 v(vint)=0.9 v(xloop.vret)=0.9 v(vp)=0.9
.options method=trap reltol=1e-4 vntol=1e-7 abstol=1e-13 chgtol=1e-17
.save i(vdd) v(xloop.vmid) v(vint) v(xloop.refb) v(div) v(xloop.up) v(xloop.dn) v(vp)
+ v(xloop.vret) @r.xloop.xcpp.xrp0.rend1[i] @r.xloop.xcpp.xrp1.rend1[i]
+ @r.xloop.xcpp.xrp2.rend1[i] @r.xloop.xcpp.xrp3.rend1[i]

.control
set noaskquit
* the reads: 2 ns before the reference edges at 90, 110 and 130 ns (cycles 5 and 6 measured)
set ta = 88e-9
set tm = 108e-9
set tb = 128e-9
* the operating point: vint on vmid and a supply that sources current; gmin stepping can end on
* a point the kit's resistor model allows and no circuit has (vint 0.80 V, 1.03 mA from the
* supply, with vmid at 0.89 V, in a development run of a trial detector at tt), so such a start
* is solved once more with gmin stepping off (source stepping), as benches/loop.py does, and the
* runs that follow keep that option
op
let dvop = abs(v(vint) - v(xloop.vmid))
let iop = -i(vdd)
if dvop > 2e-3 | iop < 0
  echo "pfdgain_op_retried = 1"
  option gminsteps=0
  op
end
let cint = @c.xloop.xcint.xc0.c1[capacitance] + @c.xloop.xcint.xc1.c1[capacitance] + @c.xloop.xcint.xc2.c1[capacitance] + @c.xloop.xcint.xc3.c1[capacitance]
let cp = @c.xloop.xcpp.xcp.c1[capacitance]
let cint_pf = cint * 1e12
let cp_pf = cp * 1e12
let idd_ua = -1e6 * i(vdd)
let vmid_v = v(xloop.vmid)
let vint_v = v(vint)
echo "pfdgain_cint_pf = $&cint_pf"
echo "pfdgain_cp_pf = $&cp_pf"
echo "pfdgain_idd_ua = $&idd_ua"
echo "pfdgain_vmid_v = $&vmid_v"
echo "pfdgain_vint_v = $&vint_v"
set cintv = "$&cint"
set cpv = "$&cp"
set skew = 0
set k = 0
foreach target -400 -100 -50 -25 0 25 50 100 400
  let on = $target - ($skew)
  set o = "$&on"
  alterparam toff = $o
  reset
  tran 2p $tb 0 100p
  meas tran tr_ref when v(xloop.refb)=0.9 rise=1 td=$tm
  meas tran tr_div when v(div)=0.9 rise=1 td=$tm
  let dt = (tr_div - tr_ref) * 1e12
  * this run's start: vint on vmid (the post script checks it)
  let v0 = (v(vint)[0] - v(xloop.vmid)[0]) * 1e3
  if $k = 0
    let sk = dt - ($o)
    set skew = "$&sk"
  end
  * integral: vint's change from its start (meas keeps 7 digits: the change keeps the uV's)
  let vrel = v(vint) - v(vint)[0]
  meas tran va find vrel at=$ta
  meas tran vm find vrel at=$tm
  meas tran vb find vrel at=$tb
  let qia = ($cintv) * (vm - va) * 1e15
  let qib = ($cintv) * (vb - vm) * 1e15
  * proportional: the charge through Rp (its strips' head currents, vp to vret) and on Cp
  let irp = @r.xloop.xcpp.xrp0.rend1[i] + @r.xloop.xcpp.xrp1.rend1[i] + @r.xloop.xcpp.xrp2.rend1[i] + @r.xloop.xcpp.xrp3.rend1[i]
  let qrp = integ(irp)
  let vpr = v(vp) - v(xloop.vret)
  meas tran qra find qrp at=$ta
  meas tran qrm find qrp at=$tm
  meas tran qrb find qrp at=$tb
  meas tran pa find vpr at=$ta
  meas tran pm find vpr at=$tm
  meas tran pb find vpr at=$tb
  let qpa = (qrm - qra + ($cpv) * (pm - pa)) * 1e15
  let qpb = (qrb - qrm + ($cpv) * (pb - pm)) * 1e15
  * the detector's outputs, the last cycle
  meas tran tu_r when v(xloop.up)=0.9 rise=1 td=$tm
  meas tran tu_f when v(xloop.up)=0.9 fall=1 td=$tm
  meas tran td_r when v(xloop.dn)=0.9 rise=1 td=$tm
  meas tran td_f when v(xloop.dn)=0.9 fall=1 td=$tm
  let wu = (tu_f - tu_r) * 1e12
  let wd = (td_f - td_r) * 1e12
  echo "pfdgain_k{$k}_target_ps = $target"
  echo "pfdgain_k{$k}_vint0_mv = $&v0"
  echo "pfdgain_k{$k}_dt_ps = $&dt"
  echo "pfdgain_k{$k}_qi5_fc = $&qia"
  echo "pfdgain_k{$k}_qi6_fc = $&qib"
  echo "pfdgain_k{$k}_qp5_fc = $&qpa"
  echo "pfdgain_k{$k}_qp6_fc = $&qpb"
  echo "pfdgain_k{$k}_up_ps = $&wu"
  echo "pfdgain_k{$k}_dn_ps = $&wd"
  let kn = $k + 1
  set k = "$&kn"
end
.endc
.end
