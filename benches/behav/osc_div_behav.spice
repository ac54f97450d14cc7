* osc_div_behav: behavioural stand-in for pll_osc (regulator, ring_vco, buffers, divider) in
* the loop bench's settling run (the two-run form of the locked-loop check). Bench-only: never
* part of the IP. Same ports as analog/pll_osc.spice, so the settling deck puts it where
* pll_core puts pll_osc; en, ring_on, vref_reg, vcopy, the band, N and div_rst_b codes are
* driven as in pll_core and read by nothing here. Its parameters are fitted by benches/loop.py
* to the transistor oscillator at the same corner (run char_*, vp stepped about vint):
*   f = fc + k1 (vint - vc) + k2 (vint - vc)^2 + kvp (vp - vint - dvpc)      (Hz)
* where dvpc is the vp - vint at which fc was measured (0 in char_*: vp rests on vint through
* vint_buf in the loop). k1 and k2 are fitted at fixed vp - vint, so they hold the share of vp
* riding on vint (the integral path's whole gain); kvp is the slope in vp - vint. The phase is
* counted in oscillator cycles on a 1 F node; the divider's output rises each time the phase
* passes a multiple of ndiv (ph0 sets the first one by the node's initial condition), with an
* edge of about 100 ps, through an output resistance like a kit buffer's. In the settling deck
* pll_loop (on transistors) holds vint_buf, so vp rides on vint there as in pll_core.
.subckt osc_div_behav vdd vss en ring_on vref_reg vint vp vcopy b0 b1 b2 n0 n1 n2 n3 n4
+ div_rst_b lo_i_p lo_q_p lo_i_n lo_q_n div fc=800e6 vc=0.9 k1=500e6 k2=0 kvp=150e6 dvpc=0
+ ndiv=16 vhi=1.8
Bph vss ph I = fc + k1*(V(vint)-vc) + k2*(V(vint)-vc)*(V(vint)-vc) + kvp*(V(vp)-V(vint)-dvpc)
Cph ph vss 1
Bdiv divi vss V = vhi/2*(1 + tanh(40*sin(2*pi*V(ph)/ndiv)))
Rdiv divi div 1k       $ output resistance of about a kit buffer's (buf_2, 1 to 2 kohm)
* the loads that pll_osc puts on the loop side's nets (estimates: no transistor here)
Cl_vint vint vss 150f  $ load estimate: ring_vco's vi through its on TG, the large TGs' gates and ctl_comp (about 150 fF)
Cl_vp vp vss 50f       $ load estimate: the small TGs' gates and ctl_comp on the vp path
Cw_div div vss 8f      $ wire load estimate, as in pll_osc: divider output to the PFD
* the outputs carry no signal here: held at vss so that the bench's 20 fF loads have a DC path
Rlip lo_i_p vss 1meg
Rlqp lo_q_p vss 1meg
Rlin lo_i_n vss 1meg
Rlqn lo_q_n vss 1meg
.ends osc_div_behav
