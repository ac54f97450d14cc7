* vreg_step: ring hand-over transient (dummy load -> ring) and back, with bias feeding vref_reg
* Ring model: the ring draws about 2 mA at 1.45 V; here a high_po resistor (w 5.73, l 11) from
* vring to vss switched by an NMOS whose gate is a bench pulse 2 ns after ring_on (the ring
* starts a little after its enable): 2.04 mA at 1.45 V at tt, 3 % more than the dummy (1.98 mA)
* to show a mismatch. A resistor tracks high_po's corners like the dummy does, which a real
* ring will not (see the report).
* vreg times its dummy's break for this 2 ns (analog/vreg.spice); copies of this deck with the
* ring drawing 1 ns after ring_on gave a dip of 17.1 mV ff and 22.3 mV ss, 3 ns after gave
* 18.9 mV ff and 6.3 mV ss (schematic): the hand-over holds the 20 mV budget for a ring that
* starts up to 1 ns later than this model's, but not one that starts 1 ns earlier at ss.
* ring_on and the ring-load gate come through 100 ohm with 0.1 ns edges; vdd through 0.5 ohm.
* run: benches/sim_block.sh benches/blocks/vreg_step.sp tt|ss|ff [TEMP]
* Then a slow vdd ramp (dummy load on) for the regulation headroom.
.options method=trap reltol=1e-4
.param tr=0.1n t1=2u t2=3u

Vdds vdds 0 pwl(0 {vdd} 1 {vdd})
Rdd vdds vdd 0.5
Ven en 0 {vdd}
XB vdd 0 en ibp ibi vmid vcal_lo vcal_hi vref_reg bias
XLP ibp ibp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLI ibi ibi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR vdd 0 en ring_on vref_reg vring vreg

* ring_on rises at t1, falls at t2
Vron ron_s 0 pulse(0 {vdd} {t1} {tr} {tr} {t2-t1} 1)
Rron ron_s ring_on 100
* ring load: on 2 ns after ring_on rises, off 1 ns after it falls
Vrl rl_s 0 pulse(0 {vdd} {t1+2n} {tr} {tr} {t2-t1-1n} 1)
Rrl rl_s rlg 100
XRLS rld rlg 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRLR vring rld 0 sky130_fd_pr__res_high_po w=5.73 l=11.0
Vmr rld2 0 0
Cring vring 0 0.5p $ ring supply wiring

.save v(vring) v(vdds) v(vdd) v(ring_on) v(vref_reg) i(Vdds) v(xr.dl) v(xr.dg) v(xr.g)
.control
tran 0.05n 4u 0 0.2n
meas tran v_vdd0 find v(vdds) at=1u
* standby (dummy load) and running (ring load) levels
meas tran v_standby avg v(vring) from=1.5u to=1.99u
meas tran v_run avg v(vring) from=2.8u to=2.99u
meas tran v_peak max v(vring) from=2u to=2.2u
meas tran v_dip min v(vring) from=2u to=2.2u
meas tran idd_standby avg i(Vdds) from=1.5u to=1.99u
let rise = (v_peak-v_standby)*1e3
let dip = (v_run-v_dip)*1e3
let tstep = 2e-6
let hi = v_run+1e-3
let lo = v_run-1e-3
let t_a = 0
let t_b = 0
meas tran t_a when v(vring)=hi cross=LAST from=2u to=2.99u
meas tran t_b when v(vring)=lo cross=LAST from=2u to=2.99u
let t_last = (t_a gt t_b) ? t_a : t_b
let t_rec_ns = (t_last-tstep)*1e9
let dv_mv = (v_run-v_standby)*1e3
let i_sb_ma = -idd_standby*1e3
echo "vring_standby = $&v_standby"
echo "vring_run = $&v_run"
echo "vring_run_minus_standby_mV = $&dv_mv"
echo "handover_rise_mV = $&rise"
echo "handover_dip_mV = $&dip"
echo "handover_recovery_1mV_ns = $&t_rec_ns"
echo "idd_standby_mA = $&i_sb_ma"
* ring stops at t2 (dummy back on)
meas tran v_sb2 avg v(vring) from=3.8u to=3.99u
meas tran v2max max v(vring) from=3u to=3.99u
meas tran v2min min v(vring) from=3u to=3.99u
let t_c = 0
let t_d = 0
let hi2 = v_sb2+1e-3
let lo2 = v_sb2-1e-3
meas tran t_c when v(vring)=hi2 cross=LAST from=3u to=3.99u
meas tran t_d when v(vring)=lo2 cross=LAST from=3u to=3.99u
let t_last2 = (t_c gt t_d) ? t_c : t_d
let t_rec2_ns = (t_last2-3e-6)*1e9
let exc2 = (v2max-v_sb2)*1e3
let exc2n = (v_sb2-v2min)*1e3
echo "stop_rise_mV = $&exc2"
echo "stop_dip_mV = $&exc2n"
echo "stop_recovery_1mV_ns = $&t_rec2_ns"
meas tran t_dg_on when v(xr.dg)=0.9 rise=1 from=3u
meas tran t_dg_off when v(xr.dg)=0.9 fall=1 from=2u
let make_ns = (t_dg_on-3e-6)*1e9
let break_ns = (t_dg_off-2e-6)*1e9
echo "dummy_off_after_ring_on_rise_ns = $&break_ns"
echo "dummy_on_after_ring_on_fall_ns = $&make_ns"
* headroom: a second run in which vdd ramps from its corner value down to 1.45 V over 20 us
* (4.5 us .. 24.5 us, after the hand-over events; dummy load on). Quasi-static ramp: a DC
* sweep is avoided because the xhigh_po voltage coefficient lets the solver land in
* non-physical states at some sweep points.
alter @vdds[pwl] = [ 0 $&v_vdd0 4.5u $&v_vdd0 24.5u 1.45 ]
tran 2n 24.5u 0 10n
meas tran v_170 find v(vring) when v(vdd)=1.70 fall=1 from=4.5u
meas tran v_start find v(vring) at=4.4u
let v_drop = v_170-10e-3
let vdd_drop = 0
meas tran vdd_drop find v(vdd) when v(vring)=v_drop fall=1 from=4.5u
let line_mV = (v_start-v_170)*1e3
let hr_mV = (1.70-vdd_drop)*1e3
let hd = (1.70-v_170)*1e3
echo "vring_at_vdd_nominal = $&v_start"
echo "vring_at_vdd_1v70 = $&v_170"
echo "line_nominal_to_1v70_mV = $&line_mV"
echo "vdd_minus_vring_at_1v70_mV = $&hd"
echo "vdd_at_10mV_below_1v70_level = $&vdd_drop"
echo "regulation_margin_below_1v70_mV = $&hr_mV"
.endc
.end
