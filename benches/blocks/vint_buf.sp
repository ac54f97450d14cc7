vint_buf: offset, load regulation, output impedance, noise, supply ripple, power and step of vint_buf
* The buffer drives its load in the loop: cp_prop itself, whose Rp || Cp (5.6 kohm || 3.75 pF
* at tt) returns to vret through cp_prop's port vmid, fed from a bench 10 uA into ibp, up = dn =
* 0, en = 1, trim code 15, cal_up / cal_dn from bench sources; vp carries its next stage as an
* estimate (30 fF). The supply comes through 0.5 ohm (vdd); the buffer's own supply current is
* measured apart (Vmeas). vint comes from a bench source through 100 ohm with 15 fF of wire.
*   offset:  vret - vint over vint 0.5 ... 1.35 V (dc sweep), printed at 0.5, 0.7, 0.9, 1.1,
*            1.3, 1.35 V with the worst: no load (offset_none), a bench load drawing 50 uA out
*            of vret (the buffer sources, offset_src), pushing 50 uA into it (the buffer sinks,
*            offset_snk), and cp_prop's calibration current (code 15, Ip/4 about 48 uA) through
*            Rp (offset_calup: the buffer sinks; offset_caldn: it sources), with vp - vret;
*            offset_worst_abs_mv over all of them (budget 20 mV).
*   zout:    |Zout| from an AC current into vret, at vint 0.5, 0.9, 1.35 V, each with no load
*            and with the +-50 uA loads: the worst up to 7.5 MHz (the Rp*Cp pole) without DC
*            load, the lock state (zout_worst_to_7p5mhz_ohm, budget 280 ohm), the same with
*            the +-50 uA loads of calibration beside it, and the peak up to 1 GHz (peaking).
*   noise:   output noise density at vret, worst over 1 ... 25 MHz (.noise), vint 0.5, 0.9,
*            1.35 V (budget 40 nV/rtHz; the 100 ohm source's own 1.3 nV/rtHz included).
*   psr:     10 mV peak, 10 MHz on the supply source (through the 0.5 ohm), vint 0.5, 0.9,
*            1.35 V; peak ripple on vret (budget 0.7 mV) and on vp over 0.6 ... 1.0 us (four
*            periods, after the bias filter has settled). vp's ripple at vint 1.35 V is
*            cp_prop's own: with an ideal source on vret it is 1.46 mV at ss (scratch run).
*   power:   the buffer's own supply current x vdd at vint 0.9 V, no load (budget 0.3 mW at
*            1.8 V, the tt run).
*   step:    +10 mV step of vint (1 ns edges, 100 ohm source) at vint 0.5, 0.9, 1.35 V:
*            overshoot of vret in % of the step (the loaded loop's phase margin) and the 1 %
*            settling time (the lag network's slow tail); the worst.
*   en:      the current out of the vint source with the buffer on and off (en = 0); the kit's
*            models carry no gate current, so this checks the DC paths only.
* run: benches/sim_block.sh benches/blocks/vint_buf.sp tt|ss|ff [TEMP]
.param vin=0.9 iload=0 vstep=0 vrip=0 ken=1 kc=15 scu=0 scd=0
* rshunt: 1 Tohm from every node to ground. Without it, at ss -40 C, the Newton steps of the
* dc sweeps overflow the xhigh_po model of cp_prop's PMOS reference resistor (XRPB: "out of
* range for ^", recovered by gmin stepping); the figures agree to 0.1 uV with and without it.
.options method=trap reltol=1e-4 rshunt=1e12
Vdds vdds 0 dc {vdd} sin({vdd} {vrip} 10meg)
Rdd vdds vdd 0.5
Vmeas vdd vddb 0
Ven en 0 {ken*vdd}
Vins vins 0 dc {vin} pulse({vin} {vin+vstep} 20n 1n 1n 1 2)
Rin vins vint 100
Cw_vint vint 0 15f
XB vddb 0 en vint vret vint_buf
* bench load on vret: iload > 0 draws current out of vret (the buffer sources); the AC unit
* current for the output impedance
Iload vret 0 dc {iload} ac 1
* cp_prop: ports vdd vss up up_b dn dn_b en cal_up cal_dn t0 t1 t2 t3 ibp vmid vp
Ibp vdd ibp 10u
Vt0 t0 0 {vdd*(kc-2*floor(kc/2))}
Vt1 t1 0 {vdd*(floor(kc/2)-2*floor(kc/4))}
Vt2 t2 0 {vdd*(floor(kc/4)-2*floor(kc/8))}
Vt3 t3 0 {vdd*floor(kc/8)}
Vcu cal_up 0 {scu*vdd}
Vcd cal_dn 0 {scd*vdd}
XP vdd 0 0 vdd 0 vdd vdd cal_up cal_dn t0 t1 t2 t3 ibp vret vp cp_prop
Cvpl vp 0 30f $ vp's next stage, estimate: ring_vco's vp TG and the ctl_comp / small-TG gates behind it
* first guesses for the operating point (the dc sweeps start at vint 0.5 V; cp_prop's Rp is
* xhigh_po, whose model has non-physical solutions: docs/failures/nonphysical-operating-points.md)
.nodeset v(vret)=0.5 v(vp)=0.5 v(vint)=0.5

.control
set noaskquit
* ---- power and the gate current, at vint 0.9 V ----
op
let pw = 1e3 * v(vdd) * i(vmeas)
let iin_on = 1e9 * i(vins)
echo "power_mw = $&pw"
echo "vint_current_on_na = $&iin_on"
alterparam ken=0
reset
op
let iin_off = 1e9 * i(vins)
echo "vint_current_en0_na = $&iin_off"
alterparam ken=1

* ---- offset over vint: no load, +50 uA sourced, 50 uA sunk, calibration up / down ----
* sweep points 0.5 + 0.05 k: 0.5 (0), 0.7 (4), 0.9 (8), 1.1 (12), 1.3 (16), 1.35 (17)
set worst_all = 0
foreach ci 1 2 3 4 5
  alterparam iload=0
  alterparam scu=0
  alterparam scd=0
  set case = none
  if $ci = 2
    alterparam iload=50u
    set case = src
  end
  if $ci = 3
    alterparam iload=-50u
    set case = snk
  end
  if $ci = 4
    alterparam scu=1
    set case = calup
  end
  if $ci = 5
    alterparam scd=1
    set case = caldn
  end
  reset
  dc Vins 0.5 1.35 0.05
  let off = 1e3 * (v(vret) - v(vint))
  let o50 = off[0]
  let o70 = off[4]
  let o90 = off[8]
  let o110 = off[12]
  let o130 = off[16]
  let o135 = off[17]
  let ow = vecmax(abs(off))
  echo "offset_{$case}_0p50_mv = $&o50"
  echo "offset_{$case}_0p70_mv = $&o70"
  echo "offset_{$case}_0p90_mv = $&o90"
  echo "offset_{$case}_1p10_mv = $&o110"
  echo "offset_{$case}_1p30_mv = $&o130"
  echo "offset_{$case}_1p35_mv = $&o135"
  echo "offset_{$case}_worst_abs_mv = $&ow"
  if $ci = 4
    let vpr = 1e3 * vecmin(v(vp) - v(vret))
    echo "cal_up_vp_minus_vret_min_mv = $&vpr"
  end
  if $ci = 5
    let vpr = 1e3 * vecmax(v(vp) - v(vret))
    echo "cal_dn_vp_minus_vret_max_mv = $&vpr"
  end
  if ow > $worst_all
    set worst_all = "$&ow"
  end
end
echo "offset_worst_abs_mv = $worst_all"
alterparam scu=0
alterparam scd=0

* ---- output impedance: vint 0.5, 0.9, 1.35 V, each with no load, +50 uA, -50 uA ----
set zw = 0
set zlw = 0
set zpw = 0
foreach vv 050 090 135
  foreach li 1 2 3
    if $vv = 050
      alterparam vin=0.5
    end
    if $vv = 090
      alterparam vin=0.9
    end
    if $vv = 135
      alterparam vin=1.35
    end
    alterparam iload=0
    set il = none
    if $li = 2
      alterparam iload=50u
      set il = src
    end
    if $li = 3
      alterparam iload=-50u
      set il = snk
    end
    reset
    ac dec 20 1k 1g
    let zm = mag(v(vret))
    meas ac zlo max zm from=1k to=7.5e6
    meas ac zpk max zm from=1k to=1g
    echo "zout_v{$vv}_{$il}_max_to_7p5mhz_ohm = $&zlo"
    echo "zout_v{$vv}_{$il}_peak_ohm = $&zpk"
    if $li = 1
      if zlo > $zw
        set zw = "$&zlo"
      end
    end
    if $li > 1
      if zlo > $zlw
        set zlw = "$&zlo"
      end
    end
    if zpk > $zpw
      set zpw = "$&zpk"
    end
  end
end
echo "zout_worst_to_7p5mhz_ohm = $zw"
echo "zout_loaded_worst_to_7p5mhz_ohm = $zlw"
echo "zout_peak_to_1ghz_ohm = $zpw"
alterparam iload=0

* ---- noise at vret over 1 ... 25 MHz ----
set nw = 0
foreach vv 050 090 135
  if $vv = 050
    alterparam vin=0.5
  end
  if $vv = 090
    alterparam vin=0.9
  end
  if $vv = 135
    alterparam vin=1.35
  end
  reset
  noise v(vret) Iload dec 20 1meg 25meg
  setplot previous
  let nmax = 1e9 * vecmax(onoise_spectrum)
  echo "noise_v{$vv}_max_nv_rthz = $&nmax"
  if nmax > $nw
    set nw = "$&nmax"
  end
end
echo "noise_worst_1_25mhz_nv_rthz = $nw"

* ---- supply ripple: 10 mV peak, 10 MHz on the supply source ----
set rw = 0
set rpw = 0
alterparam vrip=10m
foreach vv 050 090 135
  if $vv = 050
    alterparam vin=0.5
  end
  if $vv = 090
    alterparam vin=0.9
  end
  if $vv = 135
    alterparam vin=1.35
  end
  reset
  tran 0.5n 1u 0 0.5n
  meas tran vdd_pp pp v(vdd) from=0.6u to=1u
  meas tran vret_pp pp v(vret) from=0.6u to=1u
  meas tran vp_pp pp v(vp) from=0.6u to=1u
  let vdd_pk = 1e3 * vdd_pp / 2
  let vret_pk = 1e3 * vret_pp / 2
  let vp_pk = 1e3 * vp_pp / 2
  echo "psr_v{$vv}_vdd_ripple_peak_mv = $&vdd_pk"
  echo "psr_v{$vv}_vret_ripple_peak_mv = $&vret_pk"
  echo "psr_v{$vv}_vp_ripple_peak_mv = $&vp_pk"
  if vret_pk > $rw
    set rw = "$&vret_pk"
  end
  if vp_pk > $rpw
    set rpw = "$&vp_pk"
  end
end
echo "vret_ripple_peak_worst_mv = $rw"
echo "vp_ripple_peak_worst_mv = $rpw"
alterparam vrip=0

* ---- step: +10 mV on vint (1 ns edges through 100 ohm) ----
set ow = 0
set tw = 0
alterparam vstep=10m
foreach vv 050 090 135
  if $vv = 050
    alterparam vin=0.5
  end
  if $vv = 090
    alterparam vin=0.9
  end
  if $vv = 135
    alterparam vin=1.35
  end
  reset
  tran 0.05n 200n 0 0.05n
  meas tran v0 find v(vret) at=19n
  meas tran v1 find v(vret) at=195n
  meas tran vmx max v(vret) from=20n to=195n
  let ovs = 100 * (vmx - v1) / (v1 - v0)
  let vhi = v1 + 0.01 * (v1 - v0)
  let vlo = v1 - 0.01 * (v1 - v0)
  let vr = v(vret)
  let tv = time
  let n = length(tv)
  let k = n - 1
  let ts = 0
  while k > 0
    if vr[k] > vhi
      let ts = tv[k] - 21n
      break
    end
    if vr[k] < vlo
      let ts = tv[k] - 21n
      break
    end
    let k = k - 1
  end
  let ts_ns = 1e9 * ts
  echo "step_v{$vv}_overshoot_pct = $&ovs"
  echo "step_v{$vv}_settle_1pct_ns = $&ts_ns"
  if ovs > $ow
    set ow = "$&ovs"
  end
  if ts_ns > $tw
    set tw = "$&ts_ns"
  end
end
echo "step_overshoot_worst_pct = $ow"
echo "step_settle_1pct_worst_ns = $tw"
.endc
.end
