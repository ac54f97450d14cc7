* ctl_comp_dc: both ctl_comp copies as ring_vco uses them, loaded by the ring core's TG gates
* vctl -> vctl_b transfer and power of each copy (vring 1.45 V from bench sources, one for each
* copy so that each copy's current is read alone), then the small-signal bandwidth from vctl
* to vctl_b at the lock point (vi copy at vctl 0.97 V, vp copy at 0.90 V) and the vi copy's
* settling after a 0.4 V step of vctl (1 ns ramps, both ways; the vi copy's plate sets it).
* Prints vib_at_<vctl>, vpb_at_<vctl> (V; <vctl> as 0p5 for 0.5 V), p_vi_uw_at_<vctl>, p_vp_uw_at_<vctl> (uW),
* bw_vi_mhz, bw_vp_mhz, settle_dn_ns and settle_up_ns (to within 1 mV of the final level).
* The ring nodes are held at one snapshot of the running ring (a cell in mid-switch), so the TG
* channels under the gates are partly on, as in the ring's average.
Vring vring 0 1.45
Vrci vri 0 1.45
Vrcp vrp 0 1.45
Vc vctl 0 dc 0.9 ac 0 pwl(0 0.9 10n 0.9 11n 0.5 3.01u 0.5 3.011u 0.9)
Vp vpc 0 dc 0.9 ac 0
* the two copies as ring_vco instantiates them (XCI on vi with its plate cfw_vi, XCP on vp
* with the default, smallest plate); keep cfw_vi equal to XCI's cfw in ring_vco
.param cfw_vi = 2
XCI vri 0 vctl vib ctl_comp cfw={cfw_vi}
XCP vrp 0 vpc vpb ctl_comp
* next stage: the ring core's TG gates (vi and vp on the NMOS, vi_b and vp_b on the PMOS)
XC vring 0 vctl vib vpc vpb 0 0 0 n0p n0n n1p n1n n2p n2n n3p n3n ring_core
V0p n0p 0 1.45
V0n n0n 0 0
V1p n1p 0 1.2
V1n n1n 0 0.25
V2p n2p 0 0.25
V2n n2n 0 1.2
V3p n3p 0 0
V3n n3n 0 1.45
.options method=trap
.control
let pts = vector(6)
let pts[0] = 0
let pts[1] = 0.5
let pts[2] = 0.7
let pts[3] = 0.9
let pts[4] = 1.1
let pts[5] = 1.3
let k = 0
while k < 6
  let x = pts[k]
  alter vc dc = $&x
  alter vp dc = $&x
  op
  let vb = v(vib)
  let vq = v(vpb)
  let pi = -i(vrci)*1.45e6
  let pp = -i(vrcp)*1.45e6
  let iv = floor(x + 1e-6)
  let fv = floor(10*x + 0.5) - 10*iv
  echo "vib_at_{$&iv}p{$&fv} = $&vb"
  echo "vpb_at_{$&iv}p{$&fv} = $&vq"
  echo "p_vi_uw_at_{$&iv}p{$&fv} = $&pi"
  echo "p_vp_uw_at_{$&iv}p{$&fv} = $&pp"
  let k = k + 1
end
* bandwidth at the lock point
alter vc dc = 0.97
alter vp dc = 0.9
alter vc ac = 1
ac dec 40 100k 10g
meas ac bwi when vdb(vib)=vdb(vib)[0]-3 fall=1
let bw_vi_mhz = bwi/1e6
echo "bw_vi_mhz = $&bw_vi_mhz"
alter vc ac = 0
alter vp ac = 1
ac dec 40 100k 10g
meas ac bwp when vdb(vpb)=vdb(vpb)[0]-3 fall=1
let bw_vp_mhz = bwp/1e6
echo "bw_vp_mhz = $&bw_vp_mhz"
* settling of the vi copy: vctl 0.9 -> 0.5 V at 10 ns, back at 3.01 us
alter vp dc = 0.9
tran 0.1n 6.01u 0 1n
meas tran vlo find v(vib) at=3.009u
meas tran vhi find v(vib) at=6.009u
let thd = vlo - 1e-3
let thu = vhi + 1e-3
meas tran tdn when v(vib)=$&thd cross=last from=11n to=3.009u
meas tran tup when v(vib)=$&thu cross=last from=3.011u to=6.009u
let settle_dn_ns = (tdn - 11n)*1e9
let settle_up_ns = (tup - 3.011u)*1e9
echo "settle_dn_ns = $&settle_dn_ns"
echo "settle_up_ns = $&settle_up_ns"
.endc
.end
