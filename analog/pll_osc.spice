* pll_osc: the oscillator side of pll_core (parent; the decks .include it): the ring's
* regulator, ring_vco, the four output buffers, and the divider with its clock's kit buffer on
* lo_i_p (an equal dummy kit buffer on each of the other three outputs).
* It takes vint, vp and vcopy from the loop side (pll_loop) and vref_reg from its bias, and
* gives div back to the PFD. Needs ring_core (a cell) and ring_vco and divider included before it.
* Ports: logic inputs at vdd levels (docs/blocks.md, pll_core's list):
*   en        regulator on (stays on in standby)
*   ring_on   ring running, dummy load off, output buffers on (0 in standby)
*   b2:0      band;  n4:0  N (8 .. 16);  div_rst_b  divider released
*   lo_i_p lo_q_p lo_i_n lo_q_n   the quadrature outputs;  div  the divider's output
.subckt pll_osc vdd vss en ring_on vref_reg vint vp vcopy b0 b1 b2 n0 n1 n2 n3 n4 div_rst_b
+ lo_i_p lo_q_p lo_i_n lo_q_n div

xvreg vdd vss en ring_on vref_reg vring vreg

* oscillator and its four output buffers; I from cell 0, Q from cell 2 (docs/blocks.md)
xvco vdd vss vring ring_on vint vp b0 b1 b2 r0p r0n r1p r1n r2p r2n r3p r3n vcopy ring_vco
xbip vdd vss vring r0p r0n ring_on lo_i_p buf_cml2cmos
xbqp vdd vss vring r2p r2n ring_on lo_q_p buf_cml2cmos
xbin vdd vss vring r0n r0p ring_on lo_i_n buf_cml2cmos
xbqn vdd vss vring r2n r2p ring_on lo_q_n buf_cml2cmos

* divider, clocked from lo_i_p through a kit buffer (no extra tap on the ring)
xdclk lo_i_p vss vss vdd vdd dclk sky130_fd_sc_hd__buf_2
* matched dummies: the divider's kit buffer is a load on lo_i_p alone, which delays I+ against
* the other three phases; an equal kit buffer on each of the others gives the four outputs the
* same load. Each dummy's output drives only its wire stub (Cw_dmy*, 1 fF estimate): the
* buffer's input is its first stage, which the output load does not reach
xdmq lo_q_p vss vss vdd vdd dmy_qp sky130_fd_sc_hd__buf_2
xdmn lo_i_n vss vss vdd vdd dmy_in sky130_fd_sc_hd__buf_2
xdmm lo_q_n vss vss vdd vdd dmy_qn sky130_fd_sc_hd__buf_2
xdiv vdd vss dclk n0 n1 n2 n3 n4 div_rst_b div divider

* estimated wire loads of the nets this side drives
Cw_dclk dclk vss 8f    $ wire load estimate: divider clock line
Cw_div div vss 8f      $ wire load estimate: divider output to the PFD and the logic
Cw_dmyqp dmy_qp vss 1f $ wire load estimate: dummy buffer's output stub
Cw_dmyin dmy_in vss 1f $ wire load estimate: dummy buffer's output stub
Cw_dmyqn dmy_qn vss 1f $ wire load estimate: dummy buffer's output stub
.ends pll_osc
