* ring_vco_start: start-up after en rises (band 0, vint 1.3 V, vp 0.9 V), four buffers loaded
.include $ROOT/analog/ring_vco.spice
Vdd vdd 0 {vdd}
Vring vring 0 1.45
Ven en 0 pwl(0 0 2n 0 2.1n {vdd})
Vint vint 0 1.3
Vp vp 0 0.9
XV vdd 0 vring en vint vp 0 0 0 n0p n0n n1p n1n n2p n2n n3p n3n vint ring_vco
XBIP vdd 0 vring n0p n0n en lo_i_p buf_cml2cmos
XBIN vdd 0 vring n0n n0p en lo_i_n buf_cml2cmos
XBQP vdd 0 vring n2p n2n en lo_q_p buf_cml2cmos
XBQN vdd 0 vring n2n n2p en lo_q_n buf_cml2cmos
Cl1 lo_i_p 0 20f
Cl2 lo_i_n 0 20f
Cl3 lo_q_p 0 20f
Cl4 lo_q_n 0 20f
.options method=trap
.save lo_i_p i(vring) i(vdd)
.control
tran 20p 20n 0 20p
meas tran ts when v(lo_i_p)=0.9 rise=1
meas tran t2 when v(lo_i_p)=0.9 rise=2
meas tran t5 when v(lo_i_p)=0.9 rise=5
meas tran istb avg i(vring) from=0 to=2n
meas tran iring avg i(vring) from=t2 to=t5
meas tran ivdd avg i(vdd) from=t2 to=t5
let st = (ts - 2.05e-9)*1e9
let p1 = 1/(t2 - ts)/1e6
let fs = 3/(t5 - t2)/1e6
let ir = -iring*1e3
let iv = -ivdd*1e3
let isb = -istb*1e6
echo "startup_ns = $&st"
echo "f_first_period_mhz = $&p1"
echo "f_steady_mhz = $&fs"
echo "iring_ma = $&ir"
echo "ivdd_ma = $&iv"
echo "iring_stopped_ua = $&isb"
.endc
.end
