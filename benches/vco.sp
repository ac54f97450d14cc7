* vco: sign-off VCO bench, every band x five vint points, vp at rest, plus vp -/+ 0.1 V
* ring_vco + the four buf_cml2cmos (20 fF each), so the ring carries its real next stage;
* vring from the real regulator (bias + vreg), band bits through kit buffers.
* Prints only raw points (MHz): f_b<band>_v<k> (vint = 0.5 0.7 0.9 1.1 1.3 for k = 0 .. 4,
* vp = vmid) and fvp_b<band>_lo / fvp_b<band>_hi (vint = 0.9 V, vp = vmid - 0.1 / + 0.1 V).
* A point whose measure fails (or runs past its window) prints nothing. benches/vcomeas.py
* computes fmin_mhz, fmax_mhz, overlap_min_pct, kvi_mhz_per_v and kvp_mhz_per_v from them.
* One transient a band (the operating point with bias and vreg is slow to solve, so vint and
* vp step through their seven values inside the run on 2 ns ramps: the regulator sees no big
* load step); the ring starts at vint = 0.5 V, where it draws least. Each window's length is
* set for that band's expected speed (.control below), so faster bands run shorter.
.include $ROOT/analog/ring_core.spice
.include $ROOT/analog/ring_vco.spice
.param bb0=0 bb1=0 bb2=0
Vdd vdd 0 {vdd}
* bias and regulator enabled from the start (their operating point is the starting state)
Ven_bias en 0 {vdd}
Vring_on ring_on 0 {vdd}
Xbias vdd 0 en ibp ibi vmid vcal_lo vcal_hi vref_reg bias
Rlp ibp 0 100k
Rli ibi 0 100k
Xvreg vdd 0 en ring_on vref_reg vring vreg
* operating-point guard: at tt with vint = 1.0 V the solver once settled vreg in a non-physical
* state (its divider node fb at 163 V, vring 0.13 V, kept through a 50 ns transient); the
* nodeset steers it to the real state and is released in the transient
.nodeset v(vring)=1.45
* the ring's own enable rises at 0.2 .. 0.3 ns (real 100 ps edge): the ring starts from its
* parked, fully differential state
Vrun run 0 pwl(0 0 0.2n 0 0.3n {vdd})
* vint: 0.5, 0.7, 0.9 (three windows: vp at rest, low, high), 1.1, 1.3 V; ta<i>/tb<i> are the
* start/end of the ramp into window i, set per band by the .control section
.param ta1=30n tb1=32n ta2=50n tb2=52n ta3=70n tb3=72n ta4=90n tb4=92n ta5=110n tb5=112n
.param ta6=130n tb6=132n
Vint vint 0 pwl(0 0.5 {ta1} 0.5 {tb1} 0.7 {ta2} 0.7 {tb2} 0.9 {ta5} 0.9 {tb5} 1.1 {ta6} 1.1 {tb6} 1.3)
* vp: bias's vmid is 0.889 .. 0.902 V (benches/blocks/bias_dc.sp, all corners), inside
* 0.85 .. 0.95 V, so vp is vmid itself through Vdp, which is 0 V (a wire) except in the two
* Kvp windows (window 3: -0.1 V, window 4: +0.1 V); they follow the vint = 0.9 V window, so
* only vp's small steps (not vint's large one) precede them
Vdp vp vmid pwl(0 0 {ta3} 0 {tb3} -0.1 {ta4} -0.1 {tb4} 0.1 {ta5} 0.1 {tb5} 0)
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
* windows i = 0 .. 6: vint 0.5, 0.7, 0.9, 0.9 (vp - 0.1), 0.9 (vp + 0.1), 1.1, 1.3 V
* fsl: band 7's lowest expected frequency: at ss -40 C (114, about 140, 322, 260, 345, 476,
* 639 MHz in this bench's run with the small TG 3/3.75; 106, 130, 315, 265, 340, 472, 638 MHz
* with the present cell, still inside the windows) times 0.85; the low vint end is slower
* cold than at 125 C (lvt thresholds). Band b is taken as 1 + 0.055 (7 - b) times faster (the
* runs at ss 125 C and ss -40 C gave 1.40 .. 1.61 for band 0)
let fsl = vector(7)
let fsl[0] = 97e6
let fsl[1] = 117e6
let fsl[2] = 273e6
let fsl[3] = 221e6
let fsl[4] = 293e6
let fsl[5] = 404e6
let fsl[6] = 543e6
* periods measured a window (from the first rising edge after the settle time); a window
* lasts np + 1.2 expected periods. The first settle is 25 ns: vreg rings for tens of ns after
* the ring starts (a 10 ns settle left the vint 0.7 V window of band 0 or 1 up to 3 % low);
* the vp low window used to follow vint's 0.7 -> 0.9 V step directly and read up to 3 % low
let npl = vector(7)
let npl[0] = 1
let npl[1] = 2
let npl[2] = 2
let npl[3] = 2
let npl[4] = 2
let npl[5] = 3
let npl[6] = 3
let tramp = 2e-9
let tset = 4e-9
* window 2 follows the largest step (vint 0.7 -> 0.9 V doubles the ring's current): longer settle
let tset2 = 15e-9
let tset0 = 25e-9
let tda = vector(7)
let tea = vector(7)
let bd = 0
while bd < 8
  let bb2v = floor(bd/4)
  let bb1v = floor((bd - 4*bb2v)/2)
  let bb0v = bd - 4*bb2v - 2*bb1v
  alterparam bb0 = $&bb0v
  alterparam bb1 = $&bb1v
  alterparam bb2 = $&bb2v
  let sc = 1 + 0.055*(7 - bd)
  * schedule: window 0 starts with the ring (en at 0.3 ns); window i > 0 begins with a ramp
  let t = 0.3e-9 + tset0
  let i = 0
  while i < 7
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
      if i = 6
        alterparam ta6 = $&ta
        alterparam tb6 = $&tb
      end
      let t = tb + tset
      if i = 2
        let t = tb + tset2
      end
    end
    let tda[i] = t
    let t = t + (npl[i] + 1.2)/(fsl[i]*sc)
    let tea[i] = t
    let i = i + 1
  end
  let tstop = tea[6]
  reset
  * 25 ps steps: 50 a cycle at 800 MHz
  tran 25p $&tstop 0 25p
  let i = 0
  while i < 7
    let td = tda[i]
    let r2 = npl[i] + 1
    let t1 = -1
    let t2 = -1
    meas tran t1 when v(lo_i_p)=0.9 rise=1 td=$&td > /dev/null
    meas tran t2 when v(lo_i_p)=0.9 rise=$&r2 td=$&td > /dev/null
    * a point counts only if its edges lie inside its own window
    if t1 > 0
      if t2 > t1
        if t2 < tea[i]
          let fx = npl[i]/(t2 - t1)/1e6
          if i = 0
            echo "f_b{$&bd}_v0 = $&fx"
          end
          if i = 1
            echo "f_b{$&bd}_v1 = $&fx"
          end
          if i = 2
            echo "f_b{$&bd}_v2 = $&fx"
          end
          if i = 3
            echo "fvp_b{$&bd}_lo = $&fx"
          end
          if i = 4
            echo "fvp_b{$&bd}_hi = $&fx"
          end
          if i = 5
            echo "f_b{$&bd}_v3 = $&fx"
          end
          if i = 6
            echo "f_b{$&bd}_v4 = $&fx"
          end
        end
      end
    end
    let i = i + 1
  end
  let bd = bd + 1
end
.endc
.end
