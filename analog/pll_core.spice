* pll_core: the whole analog loop of gelhold-synth (parent; the decks .include it).
* ref 50 MHz -> kit buffer -> pfd; pfd -> cp_prop (vp, Rp||Cp to vmid) and cp_int (vcp) ->
* cint (vint, hold, preset); vint, vp -> ring_vco (large and small TGs) -> four buf_cml2cmos
* -> lo_i_p lo_q_p lo_i_n lo_q_n; lo_i_p -> kit buffer -> divider (/N) -> pfd.
* bias feeds the pumps, vmid and the presets; vreg makes vring for the ring and its buffers.
* Ports: logic inputs at vdd levels from the control logic (here from the bench through kit
* buffers); div and wide go back to the logic (freq_count, lock_det).
*   en        bias and regulator on (stay on in standby)
*   ring_on   ring running, dummy load off, output buffers on (0 in standby)
*   pfd_rst   PFD held in reset;  cp_en  both pumps on;  hold  T-switch open, vint held
*   preset1:0 00 none, 01 vmid, 10 vcal_lo, 11 vcal_hi;  cal_up, cal_dn  cp_prop calibration
*   t3:0      cp_prop trim;  b2:0  band;  n4:0  N (8 .. 16);  div_rst_b  divider released
.subckt pll_core vdd vss ref en ring_on pfd_rst cp_en hold preset0 preset1 cal_up cal_dn
+ t0 t1 t2 t3 b0 b1 b2 n0 n1 n2 n3 n4 div_rst_b lo_i_p lo_q_p lo_i_n lo_q_n div wide

xbias vdd vss en ibp ibi vmid vcal_lo vcal_hi vref_reg bias
xvreg vdd vss en ring_on vref_reg vring vreg

* oscillator and its four output buffers; I from cell 0, Q from cell 2 (docs/blocks.md)
xvco vdd vss vring ring_on vint vp b0 b1 b2 r0p r0n r1p r1n r2p r2n r3p r3n vcopy ring_vco
xbip vdd vss vring r0p r0n ring_on lo_i_p buf_cml2cmos
xbqp vdd vss vring r2p r2n ring_on lo_q_p buf_cml2cmos
xbin vdd vss vring r0n r0p ring_on lo_i_n buf_cml2cmos
xbqn vdd vss vring r2n r2p ring_on lo_q_n buf_cml2cmos

* divider, clocked from lo_i_p through a kit buffer (no extra tap on the ring)
xdclk lo_i_p vss vss vdd vdd dclk sky130_fd_sc_hd__buf_2
xdiv vdd vss dclk n0 n1 n2 n3 n4 div_rst_b div divider

* detector: the reference pin through a kit buffer, as a digital input of the chip
xrefb ref vss vss vdd vdd refb sky130_fd_sc_hd__buf_2
xpfd vdd vss refb div pfd_rst up up_b dn dn_b wide pfd

* pumps and loop filter
xcpp vdd vss up up_b dn dn_b cp_en cal_up cal_dn t0 t1 t2 t3 ibp vmid vp cp_prop
xcpi vdd vss up up_b dn dn_b cp_en ibi vcp cp_int
xcint vdd vss vcp vint hold preset0 preset1 vmid vcal_lo vcal_hi vcopy cint

* estimated wire loads between blocks (routing across the macro, about 100 to 300 um each)
Cw_vint vint vss 15f   $ wire load estimate: vint to the ring's large TGs and ctl_comp
Cw_vp vp vss 10f       $ wire load estimate: vp to the small TGs and ctl_comp
Cw_dclk dclk vss 8f    $ wire load estimate: divider clock line
Cw_div div vss 8f      $ wire load estimate: divider output to the PFD and the logic
Cw_refb refb vss 8f    $ wire load estimate: reference line to the PFD
Cw_up up vss 4f        $ wire load estimate: PFD to both pumps, each of the four lines
Cw_upb up_b vss 4f     $ wire load estimate
Cw_dn dn vss 4f        $ wire load estimate
Cw_dnb dn_b vss 4f     $ wire load estimate
.ends pll_core
