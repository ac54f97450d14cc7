* quad: quadrature bench: the spacing of the four output phases at 800 MHz
* The oscillator side as the design has it (analog/pll_osc.spice): vreg on bias's vref_reg,
* ring_vco on the drawn, extracted ring_core, the four buf_cml2cmos, the divider's kit buffer
* on lo_i_p with its matched dummies on the other three outputs, and the divider (N = 16,
* running) behind it. Each output is loaded with 20 fF (the power row's load) besides that.
* vint is a bench source (the oscillator's bench, as benches/vco.sp); vp rests on vint through
* vint_buf, as in the loop at rest; vcopy (cint's buffered copy of vint) is vint itself.
* Band 0: at 800 MHz the band search keeps band 0 at every corner (the one band that reaches
* 800 MHz at vmid or above; the tuning tables in docs/runs/params_*.json).
* Search for 800 MHz (a short search of its own): one short run a point, vint held from the
* operating point on, 20 ns settle after the ring's start, then 4 periods of lo_i_p (the run
* ends at 31 ns: 4 periods and the wait for the first edge take 10.6 ns at 470 MHz, about band
* 0's speed at 0.9 V at ss):
*   points at 0.90 and 1.10 V, the first guess linear between them, then secant steps from the
*   last point and the nearer earlier one, until a point lies within 8 MHz of 800 MHz (at most
*   4 points after the two ends). Printed per point: quad_f<i> (MHz) at quad_v<i> (V).
* Measurement run at the found vint: 25 ns settle (the phases settle within about 10 ns, the
* period within about 22 ns: tt scratch run, 60 ns, 10 ps steps), then a window of 36 periods
* at a 20 ps step at most (62 a period: the same error within 0.002 deg as 5 and 10 ps steps,
* tt scratch runs); the four outputs over the window go to quad_wave.txt, which
* benches/quadmeas.py reads: rising edges at vdd/2, each output's phase to lo_i_p's edge in
* each period, averaged over the window, the spacings lo_i_p -> lo_q_p -> lo_i_n -> lo_q_n ->
* lo_i_p and the largest error from 90 deg (quad_error_deg), each half of the window apart as
* a settling check. The ring's two compared pairs (r0p/r0n, r2p/r2n) go to quad_ring.txt for
* the ring's own spacings (quad_ring_*), so that the buffers' share shows apart.
* Under mismatch (sign-off's samples) every device of the side draws its own: ring, buffers,
* kit buffers, regulator and bias; the search runs again in every sample.
.include $ROOT/analog/ring_vco.spice
.include $ROOT/analog/divider.spice
.include $ROOT/analog/pll_osc.spice
Vdd vdd 0 {vdd}
* bias and regulator enabled from the start (their operating point is the starting state)
Ven en 0 {vdd}
Xbias vdd 0 en ibp ibi vmid vcal_lo vcal_hi vref_reg bias
Rlp ibp 0 100k $ the pumps' bias inputs, as resistive sinks
Rli ibi 0 100k
* operating-point guard against vreg's non-physical state (benches/vco.sp); released in the
* transient
.nodeset v(xosc.vring)=1.45
* ring_on rises at 0.2 .. 0.3 ns (real 100 ps edge): the ring starts from its parked state and
* vreg's dummy load hands over to it, as at wake
Vrun run 0 pwl(0 0 0.2n 0 0.3n {vdd})
.param vintv=1.0
Vint vint 0 {vintv}
* vp: vint_buf's copy of vint (Rp || Cp's return in the loop), so vp rests on vint
Xvb vdd 0 en vint vp vint_buf
C_vp vp 0 10f $ wire load estimate: vp to ring_vco and cp_prop
* codes through kit buffers: band 0 (b2:0 = 000), N = 16 (n4:0 = 10000)
Vlo los 0 0
Vhi his 0 {vdd}
xkb0 los 0 0 vdd vdd b0 sky130_fd_sc_hd__buf_2
xkb1 los 0 0 vdd vdd b1 sky130_fd_sc_hd__buf_2
xkb2 los 0 0 vdd vdd b2 sky130_fd_sc_hd__buf_2
xkn0 los 0 0 vdd vdd n0 sky130_fd_sc_hd__buf_2
xkn1 los 0 0 vdd vdd n1 sky130_fd_sc_hd__buf_2
xkn2 los 0 0 vdd vdd n2 sky130_fd_sc_hd__buf_2
xkn3 los 0 0 vdd vdd n3 sky130_fd_sc_hd__buf_2
xkn4 his 0 0 vdd vdd n4 sky130_fd_sc_hd__buf_2
* divider released at 2 ns (100 ps edge, through a kit buffer), so dclk carries its real load
Vdr drs 0 pwl(0 0 2n 0 2.1n {vdd})
xkdr drs 0 0 vdd vdd drb sky130_fd_sc_hd__buf_2
Xosc vdd 0 en run vref_reg vint vp vint b0 b1 b2 n0 n1 n2 n3 n4 drb lo_i_p lo_q_p lo_i_n lo_q_n
+ div pll_osc
* each output's load (the power row's 20 fF)
Cl1 lo_i_p 0 20f
Cl2 lo_q_p 0 20f
Cl3 lo_i_n 0 20f
Cl4 lo_q_n 0 20f
* div's own wire load is in pll_osc; the PFD and logic behind it do not reach the outputs
.options method=trap
.save lo_i_p lo_q_p lo_i_n lo_q_n xosc.r0p xosc.r0n xosc.r2p xosc.r2n
.control
let flock = 800
let ftol = 8
* search points: vs[i] (V), fs[i] (MHz, -1: not measured); st[0] the chosen point's index
let vs = vector(6)
let fs = vector(6)
let fs = 0 * fs - 1
let st = vector(2)
let st[0] = -1
let vs[0] = 0.9
let vs[1] = 1.1
let vlo = 0.75
let vhi = 1.3
let i = 0
while i < 6
  if i >= 2
    * next guess: secant through the last point and the earlier one nearest 800 MHz in f
    let ib = 0
    let j = 1
    while j < i - 1
      if abs(fs[j] - flock) < abs(fs[ib] - flock)
        let ib = j
      end
      let j = j + 1
    end
    let ia = i - 1
    if i = 2
      let ia = 1
      let ib = 0
    end
    if fs[ia] = fs[ib]
      echo "quad: search points with equal frequencies, no step"
      break
    end
    let vn = vs[ia] + (flock - fs[ia])*(vs[ib] - vs[ia])/(fs[ib] - fs[ia])
    if vn < vlo
      let vn = vlo
    end
    if vn > vhi
      let vn = vhi
    end
    let vs[i] = vn
  end
  let vv = vs[i]
  alterparam vintv = $&vv
  reset
  tran 25p 31n 0 25p
  let t1 = -1
  let t2 = -1
  meas tran t1 when v(lo_i_p)=0.9 rise=1 td=20.3n > /dev/null
  meas tran t2 when v(lo_i_p)=0.9 rise=5 td=20.3n > /dev/null
  if t1 > 0
    if t2 > t1
      let fs[i] = 4/(t2 - t1)/1e6
    end
  end
  if fs[i] <= 0
    echo "quad: no 4 periods of lo_i_p measured at vint $&vv V"
    break
  end
  let x = fs[i]
  echo "quad_v{$&i} = $&vv"
  echo "quad_f{$&i} = $&x"
  if i >= 2
    if abs(fs[i] - flock) <= ftol
      let st[0] = i
      break
    end
  end
  let i = i + 1
end
if st[0] >= 0
  let k = st[0]
  let vv = vs[k]
  alterparam vintv = $&vv
  reset
  * window: 36 periods of the point's frequency after 25 ns
  let tw0 = 25n
  let tstop = tw0 + 36/(fs[k]*1e6)
  tran 20p $&tstop $&tw0 20p
  echo "quad_vint = $&vv"
  set wr_singlescale
  set wr_vecnames
  wrdata quad_wave.txt v(lo_i_p) v(lo_q_p) v(lo_i_n) v(lo_q_n)
  wrdata quad_ring.txt v(xosc.r0p) v(xosc.r0n) v(xosc.r2p) v(xosc.r2n)
else
  echo "quad: no vint within $&ftol MHz of 800 MHz found in band 0"
end
.endc
.end
