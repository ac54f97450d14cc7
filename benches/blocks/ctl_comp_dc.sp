* ctl_comp_dc: vctl -> vctl_b transfer and supply power, vring 1.45 V (ideal source)
* prints vctl_b_at_<vctl with p for the point> and p_uw_at_<...> (power drawn from vring)
Vring vring 0 1.45
Vc vctl 0 0.9
X1 vring 0 vctl vctl_b ctl_comp
.control
alter vc 0.0
op
let vb = v(vctl_b)
let p = -i(vring)*1.45e6
echo "vctl_b_at_0p0 = $&vb"
echo "p_uw_at_0p0 = $&p"
alter vc 0.5
op
let vb = v(vctl_b)
let p = -i(vring)*1.45e6
echo "vctl_b_at_0p5 = $&vb"
echo "p_uw_at_0p5 = $&p"
alter vc 0.7
op
let vb = v(vctl_b)
let p = -i(vring)*1.45e6
echo "vctl_b_at_0p7 = $&vb"
echo "p_uw_at_0p7 = $&p"
alter vc 0.9
op
let vb = v(vctl_b)
let p = -i(vring)*1.45e6
echo "vctl_b_at_0p9 = $&vb"
echo "p_uw_at_0p9 = $&p"
alter vc 1.1
op
let vb = v(vctl_b)
let p = -i(vring)*1.45e6
echo "vctl_b_at_1p1 = $&vb"
echo "p_uw_at_1p1 = $&p"
alter vc 1.3
op
let vb = v(vctl_b)
let p = -i(vring)*1.45e6
echo "vctl_b_at_1p3 = $&vb"
echo "p_uw_at_1p3 = $&p"
.endc
.end
