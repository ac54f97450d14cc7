vint_low_end: the low end of vint's usable range with vp resting on vint (review N1), and every band at vlo and at 1.30 V
* The oscillator as in the loop with vp resting on vint (docs/failures/vp-on-vint-low-end.md):
* bias, vreg (ring_on rising as the ring's enable), ring_vco (with the extracted ring core
* through sim_block), its four buf_cml2cmos with 20 fF each, band bits through kit buffers,
* the vring nodeset of benches/vco.sp. vint is a bench source in cint's place, held from the
* operating point on (vcopy tied to it, as in benches/vco.sp); vint_buf copies it onto vret,
* which is ring_vco's vp (cp_prop's Rp || Cp returns there: at rest no current in Rp, so
* vp = vret), with 10 fF of wire.
* One transient a point, from the operating point, the ring enabled at 0.3 ns. A point runs when
* lo_i_p (rising edges at vdd / 2), after a settle of 30 ns plus one expected period, gives two
* windows A, B of 4 expected periods with 3 edges or more each, their frequencies within 3 %,
* full swing over B (more than 0.8 vdd) and B's last edge within 1.5 periods of the run's end.
* A point that does not is run twice more (windows from its own edges' rate, or 4 x longer)
* before it counts as stopped; a run the simulator cuts short is re-run with 4 x shorter steps
* (its failure, not the ring's). Printed: f_b<band>_mv<vint in mV> = MHz (window B).
* Per band: 1.30 V, then vint from 0.85 V down in 25 mV steps to 0.45 V; the sweep ends at the
* band's first point that does not run (vstop_b<band>_mv is then the point above it, v_stop, and
* vstop_b<band>_seen = 1), or at its first running point under 1 MHz, or at 0.45 V (seen = 0:
* no stop found; vstop is then the lowest point run, an upper bound of v_stop). vfloor_b<band>_mv
* is the lowest grid point down to which the band runs at 12.5 MHz or more (see below). Then each
* band at vlo (one run of its own when vlo is off the grid), and, over the spans
* [f(vlo), f(1.30 V)], overlap_b<b>_b<b+1>_pct as a share of the narrower span (as
* benches/vcomeas.py), fmin_b7_vlo_mhz, fmax_b0_vhi_mhz, overlap_min_pct; vlo_stop_corner_mv and
* vlo_floor_corner_mv are the corner's worst vstop and vfloor + 100 mV, up to 10 mV.
*
* Runs: benches/sim_block.sh benches/blocks/vint_low_end.sp tt | ss | ff [TEMP], schematic with the
* extracted ring core, 2026-12-22 (tt 27, ss 125, ff -40 and ss -40 C with this deck's body at
* vlo 0.75 V, on the grid, and its vlo 0.73 V points in a run of their own, the grid cut to
* 0.75 V; ff 125 C this deck with vlo at 0.73 V). Since then the deck's own .include of vint_buf
* is gone (sim_block supplies it as a listed cell) and its vlo is 0.75 V; not run again since. Wall time a corner, one thread, four runs side by
* side: tt 39 min, ss 125 C 36, ff -40 C 73, ss -40 C 39, ff 125 C 42 min.
*
* No band stops at any corner (vstop_seen = 0 everywhere). With windows as long as the ring's
* period the ring runs steadily, with full swing, down to the sweep's end; its frequency only
* falls, about x 0.6 per 25 mV at tt and x 0.5 at ss -40 C (subthreshold). vstop (mV), bands 0 .. 7:
*   tt 27 C     450 450 450 450 450 450 450 450   (band 7 at 0.45 V: 4.1 MHz)
*   ss 125 C    450 450 450 450 450 450 450 450   (8.4 MHz)
*   ff -40 C    450 450 450 450 450 450 450 450   (3.1 MHz)
*   ss -40 C    500 500 500 500 525 525 525 525   (ended under 1 MHz: band 0 0.59 MHz at 0.50 V,
*                                                    band 7 0.79 MHz at 0.525 V)
*   ff 125 C    450 450 450 450 450 450 450 450   (57 MHz)
* The "stopped" points of docs/failures/vp-on-vint-low-end.md are slow rings seen through 70 ns
* (tt band 0 at 0.50 V runs at 16.9 MHz, ss -40 C band 0 at 0.60 V at 10.6 MHz). So N1 as
* written (v_stop + 100 mV) gives no more than 0.63 V, a bound set by where the sweep ends, not by
* a stop: the ring's stop does not bound vint's low end; its frequency does. The controller's
* freq_count takes 64 reference cycles without a divider edge (1.28 us at 50 MHz) for no clock:
* under 12.5 MHz at N = 16 the band search at vcal_lo ends in cal_fail. vfloor (mV), the lowest
* vint at which the band runs at 12.5 MHz or more:
*   tt 27 C     500 500 500 500 500 500 525 525
*   ss 125 C    450 475 475 475 475 475 475 500
*   ff -40 C    500 500 500 500 500 525 525 525
*   ss -40 C    625 625 625 625 625 625 625 625   (12.7 MHz band 7 .. 20.4 MHz band 0 at 0.625 V)
*   ff 125 C    450 450 450 450 450 450 450 450
* vlo = 0.625 + 0.100 V, up to 10 mV: 0.73 V (ss -40 C). The design takes vlo = 0.75 V
* (benches/pllmeas.py VLO, the bias's vcal_lo), a grid point 20 mV above it, and this deck's vlo
* is set there (its figures at 0.75 V are the sweep's f_b<band>_mv750 lines). Every band at
* 0.73 V and at 1.30 V (MHz), from the runs above:
*   at 0.73 V      band 0    1    2    3    4    5    6    7
*   tt 27 C          299  282  266  254  238  228  218  210
*   ss 125 C         239  223  208  196  182  173  165  157
*   ff -40 C         419  400  382  366  347  335  322  312
*   ss -40 C         130  121  112  105   97   92   87   82
*   ff 125 C         469  449  429  412  391  378  364  352
*   at 1.30 V
*   tt 27 C         1092 1046  997  956  908  875  842  815
*   ss 125 C         878  832  785  748  703  673  644  620
*   ff -40 C        1405 1354 1310 1264 1210 1173 1135 1105
*   ss -40 C         887  836  785  745  700  667  637  610
*   ff 125 C        1356 1313 1271 1235 1184 1152 1120 1092
* vco_low_end (band 7 at vlo, at most 400 MHz): 82 .. 352 MHz, 312 MHz at ff -40 C: met.
* vco_high_end (band 0 at 1.30 V, 800 MHz or more): 878 MHz ss 125 C, 887 MHz ss -40 C: met.
* band_overlap (15 % or more): least 97.4 % (ss 125 C and ff 125 C; tt 97.7, ff -40 C 97.8,
* ss -40 C 98.6 %): met; the bands' spans lie almost on one another (band 7 runs at 63 .. 81 % of
* band 0's frequency).
.include $ROOT/analog/ring_vco.spice
.param bb0=0 bb1=0 bb2=0 vintv=0.85
Vdd vdd 0 {vdd}
* bias and regulator enabled from the start (their operating point is the starting state)
Ven_bias en 0 {vdd}
Xbias vdd 0 en ibp ibi vmid vcal_lo vcal_hi vref_reg bias
Rlp ibp 0 100k
Rli ibi 0 100k
* vreg's ring_on rises with the ring's enable, as in the wake sequence (benches/vco.sp)
Xvreg vdd 0 en run vref_reg vring vreg
* operating-point guard against vreg's non-physical state (benches/vco.sp)
.nodeset v(vring)=1.45
* the ring's own enable rises at 0.2 .. 0.3 ns: the ring starts from its parked state
Vrun run 0 pwl(0 0 0.2n 0 0.3n {vdd})
* vint: a bench source in cint's place, held at vintv from the operating point on
Vint vint 0 {vintv}
* vp resting on vint: vint_buf copies vint onto vret, which is ring_vco's vp (cp_prop's Rp || Cp
* returns there in the loop; at rest no current flows in Rp, so vp = vret); 10 fF of wire
XB vdd 0 en vint vret vint_buf
Cw_vp vret 0 10f
* band bits through kit buffers
Vb0 b0s 0 {bb0*vdd}
Vb1 b1s 0 {bb1*vdd}
Vb2 b2s 0 {bb2*vdd}
xkb0 b0s 0 0 vdd vdd b0 sky130_fd_sc_hd__buf_2
xkb1 b1s 0 0 vdd vdd b1 sky130_fd_sc_hd__buf_2
xkb2 b2s 0 0 vdd vdd b2 sky130_fd_sc_hd__buf_2
* vcopy (cint's buffered copy of vint) tied to vint, as in benches/vco.sp
XV vdd 0 vring run vint vret b0 b1 b2 n0p n0n n1p n1n n2p n2n n3p n3n vint ring_vco
XBIP vdd 0 vring n0p n0n run lo_i_p buf_cml2cmos
XBIN vdd 0 vring n0n n0p run lo_i_n buf_cml2cmos
XBQP vdd 0 vring n2p n2n run lo_q_p buf_cml2cmos
XBQN vdd 0 vring n2n n2p run lo_q_n buf_cml2cmos
Cl1 lo_i_p 0 20f
Cl2 lo_i_n 0 20f
Cl3 lo_q_p 0 20f
Cl4 lo_q_n 0 20f
.options method=trap
.save lo_i_p vdd
.control
set noaskquit
* ---- settings ----
* vlo under test: every band's frequency is printed at vlo and at 1.30 V (vco_low_end,
* vco_high_end, band_overlap); off the grid it takes one run a band of its own
let vlo = 0.75
let vhi = 1.3
* grid: vtop down to vbot in 25 mV
let vtop = 0.85
let vbot = 0.45
let dvg = 0.025
let ng = 1 + floor((vtop - vbot)/dvg + 0.5)
* ffl: the floor of vfloor_b<band>_mv; fend: a band's sweep ends at its first running point
* slower than this (still running: the sweep goes no lower, see the header)
let ffl = 12.5
let fend = 1
* windows: settle tset0 + one expected period after the ring's start, then windows A and B of
* nper periods at the expected frequency fe; a point that does not run at the first attempt is
* run up to twice more, settling 2 x tset0 + one period, with fe from the edges it gave (0.8 x
* their rate) if slower than fe, else fe / 4
let tset0 = 30e-9
let nper = 4
let tol = 0.03
* vectors every run needs, made before the first analysis (a vector made by let after an
* analysis belongs to that analysis's plot: benches/vco.sp)
let fr = vector(8*ng)
let fr = 0 * fr - 1
let vst = vector(8)
let vst = 0 * vst - 1
let vfl = vector(8)
let vfl = 0 * vfl - 1
let stp = 0*vector(8)
let fhi = vector(8)
let fhi = 0 * fhi - 1
let flo = vector(8)
let flo = 0 * flo - 1
let ed = vector(400)
let rs = vector(8)
let bd = 0
let kk = 0
let att = 0
let fe = 0
let fe1 = 0
let fprev = 0
let vv = 0
let mv = 0
let tset = 0
let wa = 0
let tstop = 0
let tmx = 0
let grid = 0
let done = 0
let kvl = 0
let rvl = (vtop - vlo)/dvg
let vlgrid = 0
if abs(rvl - floor(rvl + 0.5)) < 1e-3
  let vlgrid = 1
  let kvl = floor(rvl + 0.5)
end
* rs: the last point's result: rs[0] 1 if running, rs[1], rs[2] f of windows A, B (MHz), rs[3],
* rs[4] rising edges in A, B, rs[5] lo_i_p's swing over B (share of vdd), rs[6] 1 if a
* transient stopped short of its end (the simulator's failure, not the ring's)
let bd = 0
while bd < 8
  let bb2v = floor(bd/4)
  let bb1v = floor((bd - 4*bb2v)/2)
  let bb0v = bd - 4*bb2v - 2*bb1v
  alterparam bb0 = $&bb0v
  alterparam bb1 = $&bb1v
  alterparam bb2 = $&bb2v
  * points: kk = 0 at vhi, kk = 1 .. ng the grid from vtop down, kk = ng + 1 at vlo if it is off
  * the grid
  let kk = 0
  let done = 0
  let fprev = 250e6
  while kk < ng + 2
    let grid = 0
    if kk = 0
      let vv = vhi
      let fe = 400e6
    end
    if kk > 0
      if kk <= ng
        let grid = 1
        let vv = vtop - (kk - 1)*dvg
        let fe = 0.6*fprev
        if done = 1
          let kk = ng + 1
        end
      end
    end
    if kk = ng + 1
      let grid = 0
      if vlgrid = 1
        break
      end
      let vv = vlo
      * expected: the grid point below vlo, else half the one above
      let kb = ceil(rvl)
      let fe = 0.5e6*fr[bd*ng + kb - 1]
      if fe <= 0
        let fe = 1e6
      end
      if kb < ng
        if fr[bd*ng + kb] > 0
          let fe = 1e6*fr[bd*ng + kb]
        end
      end
    end
    let mv = floor(vv*1000 + 0.5)
    alterparam vintv = $&vv
    let tmx = 1/(150*fe)
    if tmx < 25e-12
      let tmx = 25e-12
    end
    if tmx > 1e-9
      let tmx = 1e-9
    end
    let att = 0
    let tset = tset0 + 1/fe
    while att < 3
      let wa = nper/fe
      let tstop = 0.3e-9 + tset + 2*wa
      reset
      tran $&tmx $&tstop 0 $&tmx
      let vth = 0.5*v(vdd)[0]
      let tend = time[length(time) - 1]
      let ta = 0.3e-9 + tset
      let tb = ta + wa
      * rising edges of lo_i_p after ta
      let nedg = 0
      let k = 1
      while k < 400
        let te = -1
        meas tran te when v(lo_i_p)=$&vth rise=$&k td=$&ta > /dev/null
        if te < 0
          break
        end
        let ed[nedg] = te
        let nedg = nedg + 1
        let k = k + 1
      end
      let na = 0
      let nb = 0
      let a1 = -1
      let a2 = -1
      let b1 = -1
      let b2 = -1
      let i = 0
      while i < nedg
        if ed[i] < tb
          if na = 0
            let a1 = ed[i]
          end
          let a2 = ed[i]
          let na = na + 1
        else
          if nb = 0
            let b1 = ed[i]
          end
          let b2 = ed[i]
          let nb = nb + 1
        end
        let i = i + 1
      end
      let ymx = 0
      let ymn = 0
      meas tran ymx max v(lo_i_p) from=$&tb to=$&tstop > /dev/null
      meas tran ymn min v(lo_i_p) from=$&tb to=$&tstop > /dev/null
      let rs = 0 * rs
      let rs[3] = na
      let rs[4] = nb
      let rs[5] = (ymx - ymn)/v(vdd)[0]
      * (tstop is passed rounded to 6 digits: a run counts as cut short only 0.1 % before it)
      if tend < 0.999*tstop
        let rs[6] = 1
      end
      if na > 2
        let rs[1] = (na - 1)/(a2 - a1)/1e6
      end
      if nb > 2
        let rs[2] = (nb - 1)/(b2 - b1)/1e6
        * running: two periods or more in each window, the windows' frequencies within tol,
        * full swing over B, the last edge within 1.5 periods of the end, the run complete
        if na > 2
          if abs(rs[2] - rs[1]) < tol*rs[2]
            if rs[5] > 0.8
              if tstop - b2 < 1.5e-6/rs[2]
                if rs[6] = 0
                  let rs[0] = 1
                end
              end
            end
          end
        end
      end
      if rs[0] = 1
        break
      end
      * the next attempt: fe from the edges seen after ta if they were slower than fe, else fe / 4
      let att = att + 1
      if rs[6] = 1
        * the simulator gave up (time step too small): the same windows with steps 4 x shorter
        let tmx = tmx/4
        if tmx < 25e-12
          let tmx = 25e-12
        end
        continue
      end
      let fm = 0
      if nedg > 1
        let fm = (nedg - 1)/(ed[nedg - 1] - ed[0])
      end
      if fm > 0
        if fm < fe
          let fe = 0.8*fm
        else
          let fe = fe/4
        end
      else
        let fe = fe/4
      end
      let tset = 2*tset0 + 1/fe
    end
    let fa = rs[1]
    let fb = rs[2]
    let nb = rs[4]
    if rs[0] = 1
      echo "f_b{$&bd}_mv{$&mv} = $&fb"
      if kk = 0
        let fhi[bd] = fb
        let fprev = 0.5e6*fb
      end
      if grid = 1
        let fr[bd*ng + kk - 1] = fb
        let vst[bd] = mv
        if fb >= ffl
          let vfl[bd] = mv
        end
        let fprev = 1e6*fb
        if fb < fend
          let done = 1
        end
        if kk = kvl + 1
          if vlgrid = 1
            let flo[bd] = fb
          end
        end
      end
      if kk = ng + 1
        let flo[bd] = fb
      end
    else
      echo "stopped_b{$&bd}_mv{$&mv}_edges_last_window = $&nb"
      if fb > 0
        echo "unsteady_b{$&bd}_mv{$&mv}_fa = $&fa"
        echo "unsteady_b{$&bd}_mv{$&mv}_fb = $&fb"
      end
      if rs[6] = 1
        let tcut = 1e9*tend
        echo "simfail_b{$&bd}_mv{$&mv}_ended_ns = $&tcut"
      end
      if grid = 1
        let stp[bd] = 1
        let done = 1
      end
    end
    let kk = kk + 1
  end
  let x = vst[bd]
  let y = stp[bd]
  let z = vfl[bd]
  echo "vstop_b{$&bd}_mv = $&x"
  echo "vstop_b{$&bd}_seen = $&y"
  echo "vfloor_b{$&bd}_mv = $&z"
  let bd = bd + 1
end
* ---- this corner's figures ----
let vsw = vecmax(vst)
let vfw = vecmax(vfl)
let nseen = 0
let b = 0
while b < 8
  let nseen = nseen + stp[b]
  let b = b + 1
end
let vlc = 10*ceil((vsw + 100)/10 - 1e-6)
let vlf = 10*ceil((vfw + 100)/10 - 1e-6)
echo "vstop_worst_mv = $&vsw"
echo "vstop_seen_bands = $&nseen"
echo "vlo_stop_corner_mv = $&vlc"
echo "vfloor_worst_mv = $&vfw"
echo "vlo_floor_corner_mv = $&vlf"
* spans [f at vlo, f at vhi]; overlap of bands b (faster) and b + 1 as a share of the narrower
* span (benches/vcomeas.py)
let vlm = floor(vlo*1000 + 0.5)
echo "vlo_used_mv = $&vlm"
let omin = 1000
let b = 0
while b < 7
  let sf = fhi[b] - flo[b]
  let ss = fhi[b+1] - flo[b+1]
  let sn = sf
  if ss < sf
    let sn = ss
  end
  let ov = 100*(fhi[b+1] - flo[b])/sn
  if flo[b] < 0
    let ov = -1000
  end
  if fhi[b+1] < 0
    let ov = -1000
  end
  let bn = b + 1
  echo "overlap_b{$&b}_b{$&bn}_pct = $&ov"
  if ov < omin
    let omin = ov
  end
  let b = b + 1
end
let fmin = flo[7]
let fmax = fhi[0]
echo "fmin_b7_vlo_mhz = $&fmin"
echo "fmax_b0_vhi_mhz = $&fmax"
echo "overlap_min_pct = $&omin"
.endc
.end
