pump: the detector offset at which the integral pump's net charge per reference cycle is zero
* pll_loop as the loop has it: the reference pin through its kit buffer, the PFD, cp_prop (trim
* code 3, Rp || Cp to vint_buf's vret), cp_int, cint (hold = 0: the T-switch closed, as in lock),
* vint_buf and the bias. The reference (50 MHz) and the divider's output come from sources with
* 100 ps edges behind 50 ohm; the divider's output stage is a kit buffer, as the reference pin's
* is. The deliberate offset is the divider source's delay (its pulse times), so the detector
* sees real edges; the offset is measured at the detector's own inputs (0.9 V crossings of the
* reference after its buffer and of div), dt = t(div) - t(ref): dt > 0 (reference first) widens
* up. vint is preset to vmid (cint's own preset switch, as the band search leaves it) through
* the operating point and released 3 ns into the run.
* Net charge of the integral pump per cycle: q = Cint x (vint's change over nmeas cycles) /
* nmeas, read 2 ns before each reference edge (pulses over, vcp back on vint), after nset
* cycles; Cint is the sum of cint's four MIM capacitances as this sample draws them.
* Runs: a search in the control section (zero source delay, 100 ps toward the zero, then
* regula falsi on the bracket), 3 to 6 runs. The charge is close to a straight line in dt: through
* zero it rises 2.4 ... 2.9 fC a ns against 2.0 ... 2.8 away from it, a little steeper where dn
* is the longer pulse (benches/pfdgain.sp at tt, ss and ff, schematic, 2026-12-25), and this
* bench finds 1.8 ... 3.1 fC a ns at the zero (tt's 8 samples, ss, ff, 2026-12-25); the search
* closes on the zero rather than drawing one line through fixed points. Each run prints
*   pump_k<i>_dt_ps, pump_k<i>_q_fc, pump_k<i>_dv_uv   (i = 0, 1, ...)
* and benches/pumpmeas.py finds static_phase_error_ps, the magnitude of the zero, from them.
* Per sample it also prints what shows the sample's mismatch: the up and dn widths at the
* detector's outputs in the run at zero source delay (cycle 2), vint, vmid, cint's
* capacitance, and the supply current at the operating point (which pumpmeas.py checks).
* Loads: vint, vp, vcopy and vref_reg carry their next stage (ring_vco's gates and vreg's
* reference input, estimated below as capacitors: gates only, no DC path).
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
* pfd_rst: the detector held in reset through the operating point (the solver may otherwise leave
* a flip-flop set), released at 5 ns, before the first edges (10 ns), through a kit buffer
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
* next stages (oscillator side), estimated: vint to ring_vco's vi (about 150 fF of the large TGs'
* gates, ring_vco's note) and ctl_comp's input gate; vp to the small TGs and ctl_comp; vcopy to
* ring_vco's precharge gates; vref_reg to vreg's input pair; the wide flag to a logic gate
Cl_vint vint 0 160f
Cl_vp vp 0 40f
Cl_vcopy vcopy 0 5f
Cl_vref vref_reg 0 10f
Cl_wide wide 0 2f
* operating-point guide: the loop's mid-rail nodes
.nodeset v(xloop.vmid)=0.9 v(vint)=0.9 v(xloop.vret)=0.9 v(vp)=0.9
.options method=trap reltol=1e-4 vntol=1e-7 abstol=1e-13 chgtol=1e-17
.save i(vdd) v(xloop.vmid) v(vint) v(xloop.refb) v(div) v(xloop.up) v(xloop.dn) v(vp) v(xloop.vcp)

.control
set noaskquit
* cycles: nset settle (vint's change per cycle is steady from the first: 4.8 against 4.9 uV in
* the development run at tt), then nmeas measured; vint read 2 ns before each reference edge
set nset = 1
set nmeas = 2
let tstop = 10e-9 + ($nset + $nmeas) * 20e-9 - 2e-9
set tstop = "$&tstop"
let ta = 10e-9 + $nset * 20e-9 - 2e-9
set ta = "$&ta"
let tb = $ta + $nmeas * 20e-9
set tb = "$&tb"
* the operating point: vint on vmid, a supply that sources current (a solution far outside the
* supplies, as the kit's xhigh_po allows, shows here), and Cint as this sample draws it
op
let cint = @c.xloop.xcint.xc0.c1[capacitance] + @c.xloop.xcint.xc1.c1[capacitance] + @c.xloop.xcint.xc2.c1[capacitance] + @c.xloop.xcint.xc3.c1[capacitance]
let cint_pf = cint * 1e12
let idd_ua = -1e6 * i(vdd)
let vmid_v = v(xloop.vmid)
echo "pump_cint_pf = $&cint_pf"
echo "pump_idd_ua = $&idd_ua"
echo "pump_vmid_v = $&vmid_v"
set cintv = "$&cint"
* ---- the search: runs k = 0 ... at most 5 ----
* k = 0 at zero source delay, k = 1 100 ps toward the zero (the charge rises with dt), then
* regula falsi (Illinois) on the bracket once there is one; while there is none, a secant step
* taken 1.25 times as far (at most 2 ns), so that a near-straight charge is bracketed by the next
* run; it stops at |q| <= 0.01 fC (4 ps of the integral pump's 2.4 uA, about 1 ps of
* the steeper charge near coincidence) or a bracket under 4 ps. The measured dt is the source delay plus the run's own dt - delay.
set o = 0
set k = 0
set done = 0
set hasn = 0
set hasp = 0
set side = 0
while $k < 6
  if $done = 0
    alterparam toff = $o
    reset
    tran 2p $tstop 0 100p
    meas tran tr_ref when v(xloop.refb)=0.9 rise=2
    meas tran tr_div when v(div)=0.9 rise=2
    let dt = (tr_div - tr_ref) * 1e12
    * (meas keeps 7 digits: vint's change from its start, not vint itself, keeps the uV's digits)
    let vrel = v(vint) - v(vint)[0]
    meas tran va find vrel at=$ta
    meas tran vb find vrel at=$tb
    let dv = (vb - va) / $nmeas
    let q = ($cintv) * dv * 1e15
    let dvu = dv * 1e6
    let skew = dt - ($o)
    echo "pump_k{$k}_dt_ps = $&dt"
    echo "pump_k{$k}_q_fc = $&q"
    echo "pump_k{$k}_dv_uv = $&dvu"
    if $k = 0
      * the sample's detector at zero source delay: up and dn widths (0.9 V points), cycle 2
      meas tran tu_r when v(xloop.up)=0.9 rise=2
      meas tran tu_f when v(xloop.up)=0.9 fall=2
      meas tran td_r when v(xloop.dn)=0.9 rise=2
      meas tran td_f when v(xloop.dn)=0.9 fall=2
      let wu = (tu_f - tu_r) * 1e12
      let wd = (td_f - td_r) * 1e12
      echo "pump_up_width_ps = $&wu"
      echo "pump_dn_width_ps = $&wd"
      let vint0 = v(vint)[0]
      echo "pump_vint_v = $&vint0"
    end
    * keep the newest point on each side of zero (Illinois: a side kept twice has its charge halved)
    if q < 0
      if $side = -1
        if $hasp = 1
          let qph = ($qp) / 2
          set qp = "$&qph"
        end
      end
      set dtn = "$&dt"
      set qn = "$&q"
      set hasn = 1
      set side = -1
    else
      if $side = 1
        if $hasn = 1
          let qnh = ($qn) / 2
          set qn = "$&qnh"
        end
      end
      set dtp = "$&dt"
      set qp = "$&q"
      set hasp = 1
      set side = 1
    end
    if abs(q) <= 0.01
      set done = 1
    end
    if $hasn = 1
      if $hasp = 1
        if abs(($dtp) - ($dtn)) < 4
          set done = 1
        end
      end
    end
    * the next point
    if $k = 0
      if q < 0
        let nx = dt + 100
      else
        let nx = dt - 100
      end
    else
      if $hasn = 1
        if $hasp = 1
          let nx = ($dtn) - ($qn) * (($dtp) - ($dtn)) / (($qp) - ($qn))
        else
          let nx = dt - q * (dt - ($dtl)) / (q - ($ql))
        end
      else
        let nx = dt - q * (dt - ($dtl)) / (q - ($ql))
      end
      if $hasn + $hasp < 2
        let nx = dt + 1.25 * (nx - dt)
      end
      if nx > dt + 2000
        let nx = dt + 2000
      end
      if nx < dt - 2000
        let nx = dt - 2000
      end
    end
    set dtl = "$&dt"
    set ql = "$&q"
    let on = nx - skew
    set o = "$&on"
  end
  let kn = $k + 1
  set k = "$&kn"
end
.endc
.end
