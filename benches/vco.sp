* vco: sign-off VCO bench: each band's frequency at the two ends of vint's usable range, vp at
* rest on vint, and the 800 MHz lock point in band 0 with its gains there
* ring_vco + the four buf_cml2cmos (20 fF each), so the ring carries its real next stage;
* vring from the real regulator (bias + vreg), band bits through kit buffers; vp from vint_buf
* on vint, as in the loop (cp_prop's Rp || Cp returns to vint_buf's vret, so vp rests at vint).
* vint's usable range is vlo .. 1.30 V, vlo = 0.75 V: the lowest vint at which every band runs
* at every corner with vp on vint, with 100 mV to spare (benches/blocks/vint_low_end.sp, run at
* tt, ss, ff, ss -40 C and ff 125 C; docs/failures/vp-on-vint-low-end.md).
* Prints only raw points (MHz, vp = vint): f_b<band>_v<k>, vint = 0.75 0.825 0.9 1.1 1.3 V for
* k = 0 .. 4, and these points only (the model bench makes the full tuning table for the loop
* model; this bench is no second one):
* - every band at k = 0 and 4, vint's two ends: vco_low_end is band 7 at vlo, vco_high_end
*   band 0 at 1.3 V, and band_overlap takes each band's span from its two ends;
* - band 0 also at the two points around 800 MHz, which the lock point is interpolated between:
*   0.9 V (vmid, where the band search counts), then 0.825 V if 0.9 V runs at 800 MHz or more,
*   else 1.1 V (band 0 rises with vint). The ends and 0.9 V alone are not enough: band 0's
*   curve is S-shaped, and a line over 0.9 .. 1.3 V put the first lock run 20 mV high at tt
*   (vp at vmid then), which costs a secant pass (three lock runs) where the inner point costs
*   one short run. If band 0's ends do not hold 800 MHz, neither point nor lock runs.
* Then the lock point of 800 MHz in band 0 (review L7: gains are taken at the lock point):
* lock_b0_vint is vint at 800 MHz, interpolated linearly between those two points and,
* when the run there misses 800 MHz by more than 8 MHz, moved once by a secant step with the
* local Kvi (lock_b0_iter = 1 or 2 says which set of runs is printed). At that vint the lock
* runs measure lock_b0_f (vp = vint), lock_b0_f_vplo / _vphi (vp = vint -/+ lock_b0_dvp, each
* the mean of two windows in the order -, +, +, -, which cancels a steady drift),
* lock_b0_f_again (vp = vint once more at the end of that run: its drift) and, in two more
* runs with the same timing, lock_b0_f_vilo / _vihi (vint -/+ lock_b0_dvi, vp = vint: vp rides
* on vint, so this is the integral path's gain, both gates' share). Nothing
* of the lock runs is printed if a point of band 0 that the interpolation needs is missing or
* band 0 does not hold 800 MHz.
* Every table point is read 10 ns after the ring starts (the lock runs 25 ns after), when it
* has not quite settled: at wake
* ring_vco connects the large TGs' PMOS gates (held at vring in standby) to vi_b, whose 20 pF
* takes a charge that relaxes over more than 100 ns. Band 0 at vint 1.0 V, tt (a 150 ns scratch
* run): 789 MHz at 13 ns, 801 at 50 ns, 810 at 130 ns; so the table reads up to about 3 % low,
* and the lock point sits about 15 mV of vint above the settled one.
* A point whose measure fails (or runs past its window) prints nothing. benches/vcomeas.py
* computes fmin_mhz, fmax_mhz, overlap_min_pct and the gains at the lock point from them.
* One transient a (band, vint) point, vint held from the operating point on: ring_vco's vi copy
* of ctl_comp carries a 20 pF noise filter (a pole near 2.7 MHz, review L2), so a vint step
* inside a run takes some 300 ns to settle (stepping vint every 20 ns, as this bench first
* did, read band 0 at 476 instead of 711 MHz at vint 0.9 V, tt), while the operating point
* starts it settled. Only vp steps inside a run (its copy passes 100 MHz): 2 ns ramps, 4 ns
* settle. Each window's length, and the run's largest time step (50 steps a cycle at three times
* the slowest frequency expected there, at least 25 ps), are set for the point's expected speed
* (control section below); at 25 ps steps throughout and 25 ns settles a run at tt -40 C ran
* past sign-off's time limit, then 15 minutes a run, and with 20 ns settles one at ff did.
.include $ROOT/analog/ring_vco.spice
.param bb0=0 bb1=0 bb2=0
Vdd vdd 0 {vdd}
* bias and regulator enabled from the start (their operating point is the starting state)
Ven_bias en 0 {vdd}
Xbias vdd 0 en ibp ibi vmid vcal_lo vcal_hi vref_reg bias
Rlp ibp 0 100k
Rli ibi 0 100k
* vreg's ring_on rises with the ring's enable (run, below), as in the wake sequence: its dummy
* load carries the regulator until the ring draws (with ring_on high from the start the
* regulator idled unloaded at the operating point and took the ring's start as a load step)
Xvreg vdd 0 en run vref_reg vring vreg
* operating-point guard: at tt with vint = 1.0 V the solver once settled vreg in a non-physical
* state (its divider node fb at 163 V, vring 0.13 V, kept through a 50 ns transient); the
* nodeset steers it to the real state and is released in the transient
.nodeset v(vring)=1.45
* the ring's own enable rises at 0.2 .. 0.3 ns (real 100 ps edge): the ring starts from its
* parked, fully differential state
Vrun run 0 pwl(0 0 0.2n 0 0.3n {vdd})
* vint: held at vintv for the whole run (set per run by the control section)
.param vintv=0.5
Vint vint 0 {vintv}
* vp: vint_buf's copy vret of vint (Rp || Cp's return in the loop), through Vdp, which is 0 V
* (a wire: vp at rest) except in the Kvp windows: window i (0 .. 5) holds dp<i>, reached on a
* ramp from ta<i> to tb<i>
Xvb vdd 0 en vint vret vint_buf
C_vret vret 0 10f $ wire load estimate: vret to cp_prop (the filter's return)
.param ta1=30n tb1=32n ta2=50n tb2=52n ta3=70n tb3=72n ta4=90n tb4=92n ta5=110n tb5=112n
.param dp1=0 dp2=0 dp3=0 dp4=0 dp5=0
Vdp vp vret pwl(0 0 {ta1} 0 {tb1} {dp1} {ta2} {dp1} {tb2} {dp2} {ta3} {dp2} {tb3} {dp3}
+ {ta4} {dp3} {tb4} {dp4} {ta5} {dp4} {tb5} {dp5})
* band bits through kit buffers
Vb0 b0s 0 {bb0*vdd}
Vb1 b1s 0 {bb1*vdd}
Vb2 b2s 0 {bb2*vdd}
xkb0 b0s 0 0 vdd vdd b0 sky130_fd_sc_hd__buf_2
xkb1 b1s 0 0 vdd vdd b1 sky130_fd_sc_hd__buf_2
xkb2 b2s 0 0 vdd vdd b2 sky130_fd_sc_hd__buf_2
XV vdd 0 vring run vint vp b0 b1 b2 n0p n0n n1p n1n n2p n2n n3p n3n vint ring_vco
XBIP vdd 0 vring n0p n0n run lo_i_p buf_cml2cmos
XBIN vdd 0 vring n0n n0p run lo_i_n buf_cml2cmos
XBQP vdd 0 vring n2p n2n run lo_q_p buf_cml2cmos
XBQN vdd 0 vring n2n n2p run lo_q_n buf_cml2cmos
Cl1 lo_i_p 0 20f
Cl2 lo_i_n 0 20f
Cl3 lo_q_p 0 20f
Cl4 lo_q_n 0 20f
.options method=trap
.save lo_i_p
.control
* fsl[k]: band 7's lowest expected frequency at vint point k (vit below), ss -40 C, about 0.85 x
* what it runs there: at vlo 108 MHz (`signoff sim signoff/pll.toml vco --corner ss --at
* temp=-40`, 2026-12-22, extracted core, vp on vint); at 0.9 V vp = vint = vmid as before (243
* MHz, run of 00:40Z on the drawn core), 0.825 V between them; 1.1 and 1.3 V are the vp-at-vmid
* figures (436, 579 MHz), lower bounds now that vp rides up with vint. The low vint end is
* slower cold than at 125 C (lvt thresholds). Band b is taken as 1 + 0.055 (7 - b) times faster (the runs at ss
* 125 C and ss -40 C gave 1.40 .. 1.61 for band 0). Bands 1 .. 7 run k = 0 and 4 alone, band 0
* any of them.
let fsl = vector(5)
let fsl[0] = 90e6
let fsl[1] = 130e6
let fsl[2] = 206e6
let fsl[3] = 370e6
let fsl[4] = 492e6
let vit = vector(5)
let vit[0] = 0.75
let vit[1] = 0.825
let vit[2] = 0.9
let vit[3] = 1.1
let vit[4] = 1.3
* periods measured at point k (from the first rising edge after the settle time); a window
* lasts np + 1.2 expected periods
let npl = vector(5)
let npl[0] = 1
let npl[1] = 2
let npl[2] = 2
let npl[3] = 3
let npl[4] = 3
* settle: 10 ns after the ring's start (vreg's dummy load hands over to the ring as in a wake,
* so vring moves a few mV; with vint stepped inside a run and vreg unloaded at the start a 10 ns
* settle had read up to 3 % low), 4 ns after each vp ramp
let tset0 = 10e-9
* the lock runs settle 25 ns after the ring's start: with 10 ns a window at vint + dvi read
* 973 MHz where band 0 runs 922 MHz at 1.1 V (tt), an early-cycle reading
let tsetl = 25e-9
let tset = 4e-9
let tramp = 2e-9
* band 0's points (MHz at vit; -1 = not measured)
let fb0 = vector(5)
let fb0 = 0 * fb0 - 1
* lock runs (band 0, 800 MHz): 4 periods a window, at least 600 MHz expected in every window
* (vint - dvi and vp - dvp lower it by up to about 130 MHz)
let flock = 800
let dvi = 0.05
let dvp = 0.1
let npk = 4
let fslk = 600e6
* per run: nwin windows (1 .. 6), vp - vint dw[i], periods nw[i], expected lowest frequency fw[i]
let dw = vector(6)
let nw = vector(6)
let fw = vector(6)
let tda = vector(6)
let tea = vector(6)
let fxw = vector(6)
* figures carried from run to run live in this vector (a vector made by let after an analysis
* belongs to that analysis's plot and is not seen from the next one; an element of a vector
* made here is): st[0] lock vint (-1: none), st[1] lock passes, st[2 .. 5] f, f_vplo, f_vphi,
* f_again of the run at the lock vint, st[6], st[7] f at vint -/+ dvi
let st = vector(8)
let st = 0 * st - 1
let st[1] = 0
* run counters and band 0's interpolation pair, made here for the same reason
let kk = 0
let nk = 0
let k = 0
let ka = -1
let kb = -1
let go = 1
* runs: bd = 0 .. 7 the bands, bd = 8 the lock runs, bd = 9 their secant step. A band's runs
* kk = 0, 1 are its ends (k = 0, 4); band 0's kk = 2 is k = 2 (0.9 V) and kk = 3 is k = 1 or 3,
* the side of 0.9 V where 800 MHz lies. In a lock pass, kk = 0 is the run at vl (six windows),
* kk = 1, 2 at vl -/+ dvi.
let bd = 0
while bd < 10
  let lockrun = 0
  if bd > 7
    let lockrun = 1
    if st[0] < 0
      break
    end
  end
  let bdb = bd
  if lockrun = 1
    let bdb = 0
  end
  let bb2v = floor(bdb/4)
  let bb1v = floor((bdb - 4*bb2v)/2)
  let bb0v = bdb - 4*bb2v - 2*bb1v
  alterparam bb0 = $&bb0v
  alterparam bb1 = $&bb1v
  alterparam bb2 = $&bb2v
  let sc = 1 + 0.055*(7 - bdb)
  let nk = 2
  if bd = 0
    let nk = 4
  end
  if lockrun = 1
    let nk = 3
  end
  let kk = 0
  while kk < nk
    * this run's settings
    let dw = 0 * dw
    let nwin = 1
    if lockrun = 0
      let k = kk
      if kk = 1
        let k = 4
      end
      if kk = 3
        let k = 3
        if fb0[2] >= flock
          let k = 1
        end
      end
      let vv = vit[k]
      let nw = 0 * nw + npl[k]
      let fw = 0 * fw + fsl[k] * sc
    else
      let vv = st[0]
      let nw = 0 * nw + npk
      let fw = 0 * fw + fslk
      if kk = 0
        let nwin = 6
        let dw[1] = 0 - dvp
        let dw[2] = dvp
        let dw[3] = dvp
        let dw[4] = 0 - dvp
      end
      if kk = 1
        let vv = st[0] - dvi
      end
      if kk = 2
        let vv = st[0] + dvi
      end
    end
    alterparam vintv = $&vv
    let x = dw[1]
    alterparam dp1 = $&x
    let x = dw[2]
    alterparam dp2 = $&x
    let x = dw[3]
    alterparam dp3 = $&x
    let x = dw[4]
    alterparam dp4 = $&x
    let x = dw[5]
    alterparam dp5 = $&x
    * schedule: window 0 starts with the ring (en at 0.3 ns); window i > 0 begins with a ramp
    let t = 0.3e-9 + tset0
    if lockrun = 1
      let t = 0.3e-9 + tsetl
    end
    let i = 0
    while i < nwin
      if i > 0
        let ta = t
        let tb = t + tramp
        if i = 1
          alterparam ta1 = $&ta
          alterparam tb1 = $&tb
        end
        if i = 2
          alterparam ta2 = $&ta
          alterparam tb2 = $&tb
        end
        if i = 3
          alterparam ta3 = $&ta
          alterparam tb3 = $&tb
        end
        if i = 4
          alterparam ta4 = $&ta
          alterparam tb4 = $&tb
        end
        if i = 5
          alterparam ta5 = $&ta
          alterparam tb5 = $&tb
        end
        let t = tb + tset
      end
      let tda[i] = t
      let t = t + (nw[i] + 1.2)/fw[i]
      let tea[i] = t
      let i = i + 1
    end
    * unused ramps after the run's end
    while i < 6
      let ta = t + 3e-9*i
      let tb = ta + tramp
      if i = 1
        alterparam ta1 = $&ta
        alterparam tb1 = $&tb
      end
      if i = 2
        alterparam ta2 = $&ta
        alterparam tb2 = $&tb
      end
      if i = 3
        alterparam ta3 = $&ta
        alterparam tb3 = $&tb
      end
      if i = 4
        alterparam ta4 = $&ta
        alterparam tb4 = $&tb
      end
      if i = 5
        alterparam ta5 = $&ta
        alterparam tb5 = $&tb
      end
      let i = i + 1
    end
    let tstop = tea[nwin - 1]
    * largest step: 50 a cycle at three times the slowest frequency expected in the first window,
    * but at least 25 ps (50 a cycle at 800 MHz, the step of every point before): only the slow
    * points run coarser
    let tmx = 1/(150*fw[0])
    if tmx < 25e-12
      let tmx = 25e-12
    end
    reset
    tran $&tmx $&tstop 0 $&tmx
    let fxw = 0 * fxw - 1
    let i = 0
    while i < nwin
      let td = tda[i]
      let r2 = nw[i] + 1
      let t1 = -1
      let t2 = -1
      meas tran t1 when v(lo_i_p)=0.9 rise=1 td=$&td > /dev/null
      meas tran t2 when v(lo_i_p)=0.9 rise=$&r2 td=$&td > /dev/null
      * a point counts only if its edges lie inside its own window
      if t1 > 0
        if t2 > t1
          if t2 < tea[i]
            let fxw[i] = nw[i]/(t2 - t1)/1e6
          end
        end
      end
      let i = i + 1
    end
    if lockrun = 0
      let fx = fxw[0]
      if fx > 0
        echo "f_b{$&bd}_v{$&k} = $&fx"
      end
      if bd = 0
        let fb0[k] = fxw[0]
        * band 0 goes on to its inner points only if its ends were measured and hold 800 MHz,
        * and to the second one only if 0.9 V was measured
        let go = 1
        if kk = 1
          if fb0[0] <= 0
            let go = 0
          end
          if fb0[4] <= 0
            let go = 0
          end
          if fb0[0] > flock
            let go = 0
          end
          if fb0[4] < flock
            let go = 0
          end
        end
        if kk = 2
          if fb0[2] <= 0
            let go = 0
          end
        end
        * the pair around 800 MHz: (0, 1) or (1, 2) below 0.9 V, (2, 3) or (3, 4) above
        if kk = 3
          let ka = k - 1
          let kb = k
          if fb0[k] < flock
            let ka = k
            let kb = k + 1
          end
        end
        if go = 0
          break
        end
      end
    else
      if kk = 0
        let st[2] = fxw[0]
        let st[3] = (fxw[1] + fxw[4])/2
        let st[4] = (fxw[2] + fxw[3])/2
        let st[5] = fxw[5]
        if fxw[1] <= 0
          let st[3] = -1
        end
        if fxw[4] <= 0
          let st[3] = -1
        end
        if fxw[2] <= 0
          let st[4] = -1
        end
        if fxw[3] <= 0
          let st[4] = -1
        end
      end
      if kk = 1
        let st[6] = fxw[0]
      end
      if kk = 2
        let st[7] = fxw[0]
      end
    end
    let kk = kk + 1
  end
  if bd = 0
    * the lock point: linear between the pair of band 0's points around 800 MHz (none if a
    * point is missing or the pair does not rise through 800 MHz)
    if ka >= 0
      if fb0[ka] > 0
        if fb0[kb] > fb0[ka]
          if fb0[ka] <= flock
            if fb0[kb] >= flock
              let st[0] = vit[ka] + (vit[kb] - vit[ka])*(flock - fb0[ka])/(fb0[kb] - fb0[ka])
            end
          end
        end
      end
    end
  end
  if lockrun = 1
    * a lock pass: every window must be measured
    let lock_ok = 1
    let i = 2
    while i < 8
      if st[i] <= 0
        let lock_ok = 0
      end
      let i = i + 1
    end
    if lock_ok = 0
      let x = st[0]
      echo "vco: a lock run at vint $&x V lost a window"
      break
    end
    let st[1] = st[1] + 1
    let ferr = st[2] - flock
    let kvil = (st[7] - st[6]) / (2*dvi)
    * one secant step, if the runs missed 800 MHz by more than 8 MHz and the slope is sane
    let again = 0
    if bd = 8
      if abs(ferr) > 8
        if kvil > 0
          let again = 1
        end
      end
    end
    if again = 1
      let st[0] = st[0] - ferr/kvil
      let i = 2
      while i < 8
        let st[i] = -1
        let i = i + 1
      end
    else
      let x = st[1]
      echo "lock_b0_iter = $&x"
      let x = st[0]
      echo "lock_b0_vint = $&x"
      echo "lock_b0_dvp = $&dvp"
      echo "lock_b0_dvi = $&dvi"
      let x = st[2]
      echo "lock_b0_f = $&x"
      let x = st[3]
      echo "lock_b0_f_vplo = $&x"
      let x = st[4]
      echo "lock_b0_f_vphi = $&x"
      let x = st[6]
      echo "lock_b0_f_vilo = $&x"
      let x = st[7]
      echo "lock_b0_f_vihi = $&x"
      let x = st[5]
      echo "lock_b0_f_again = $&x"
      break
    end
  end
  let bd = bd + 1
end
.endc
.end
