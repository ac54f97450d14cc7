* buf_cml2cmos_duty: duty cycle and supply current at 800 MHz into 20 fF, and off state
* Inputs: ring-like 0 .. 1.45 V differential pair, 150 ps edges, through 2 kohm (a ring node's
* source impedance order) into the buffer; also loaded by a second buffer's opposite input
* as in the ring (in_p of one = in_n of the other).
Vdd vdd 0 {vdd}
Vring vring 0 1.45
Vip ip0 0 pulse(0 1.45 0 150p 150p 475p 1.25n)
Vin in0 0 pulse(1.45 0 0 150p 150p 475p 1.25n)
Rip ip0 inp 2k
Rin in0 inn 2k
Ven en 0 pwl(0 0 1n 0 1.1n {vdd} 30n {vdd} 30.1n 0)
X1 vdd 0 vring inp inn en out buf_cml2cmos
X2 vdd 0 vring inn inp en outb buf_cml2cmos
Cl out 0 20f
Cl2 outb 0 20f
.options method=trap
.save out i(vdd) inp inn
.control
tran 5p 40n 0 5p
meas tran tr1 when v(out)=0.9 rise=10
meas tran tf1 when v(out)=0.9 fall=1 td=$&tr1
meas tran tr2 when v(out)=0.9 rise=11
meas tran iavg avg i(vdd) from=10n to=28.75n
meas tran ioff avg i(vdd) from=35n to=40n
meas tran voff max v(out) from=35n to=40n
let duty = (tf1 - tr1)/(tr2 - tr1)*100
let pbuf = -iavg*1.8e3/2
let ioffua = -ioff*1e6
echo "duty_pct = $&duty"
echo "p_buf_mw = $&pbuf"
echo "i_off_ua = $&ioffua"
echo "v_out_off = $&voff"
.endc
.end
