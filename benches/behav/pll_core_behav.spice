* pll_core_behav: a behavioural stand-in for analog/pll_core.spice, for designing the loop
* and its bench only. It is never part of the IP and no sign-off run uses it: benches/loop.py
* takes it with --core behav. Same ports as pll_core.
* Oscillator: phase integrator, f = f0 + Kvi (vint - vint0) + Kvp (vp - vmid).
* Divider: the phase divided by N (16). PFD: XSPICE flip-flops with a reset delay.
* Pumps: currents Ip, Ii switched by up/dn; Rp, Cp and Cint as in the plan.
.subckt pll_core vdd vss ref en ring_on pfd_rst cp_en hold preset0 preset1 cal_up cal_dn
+ t0 t1 t2 t3 b0 b1 b2 n0 n1 n2 n3 n4 div_rst_b lo_i_p lo_q_p lo_i_n lo_q_n div wide
.param f0=800e6 kvi=500e6 kvp=150e6 vint0=0.9 vmidv=0.9 ip=64e-6 ii=13e-6
.param rp=13k cp=1.6p cint=40p ndiv=16 trst=200p
* oscillator phase in cycles on a 1 F node
Bph vss ph I = f0 + kvi*(V(vint)-vint0) + kvp*(V(vp)-vmidv)
Cph ph vss 1
Bosc lo_i_p vss V = 0.9 + 0.9*tanh(20*sin(2*pi*V(ph)))
Bq lo_q_p vss V = 0.9 + 0.9*tanh(20*sin(2*pi*V(ph) - pi/2))
Bin lo_i_n vss V = 0.9 - 0.9*tanh(20*sin(2*pi*V(ph)))
Bqn lo_q_n vss V = 0.9 - 0.9*tanh(20*sin(2*pi*V(ph) - pi/2))
Bdiv div vss V = 0.9 + 0.9*tanh(20*sin(2*pi*V(ph)/ndiv))
* detector
aref [ref div] [refd divd] adc1
apu one pu1
a_up one refd null rst upd nup dff1
a_dn one divd null rst dnd ndn dff1
a_and [upd dnd] rst0 and1
a_or [rst0 prd] rst or1
a_prst [pfd_rst] [prd] adc1
a_out [upd dnd] [upa dna] dac1
.model adc1 adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model dac1 dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)
.model pu1 d_pullup
.model dff1 d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
.model and1 d_and(rise_delay={trst} fall_delay=10p)
.model or1 d_or(rise_delay=1p fall_delay=1p)
* pumps and filter
Bcpp vmid vp I = ip*(V(upa)-V(dna))
Rp vp vmid {rp}
Cp vp vmid {cp}
Vmid vmid vss {vmidv}
Bcpi vss vint I = ii*(V(upa)-V(dna))
Cint vint vss {cint}
Rwide wide vss 1meg
.ends pll_core
