* pll_core: the whole analog loop of gelhold-synth (parent; the decks .include it after
* pll_loop and pll_osc). Two sides:
*   pll_loop  ref -> kit buffer -> pfd -> cp_prop (vp, Rp||Cp to vint_buf's copy of vint) and
*             cp_int (vcp) -> cint (vint, hold, preset, vcopy: a buffered copy of vint); bias
*   pll_osc   vreg (vring); vint, vp -> ring_vco (large and small TGs; vi held at vcopy while
*             the ring is stopped) -> four buf_cml2cmos -> lo_i_p lo_q_p lo_i_n lo_q_n;
*             lo_i_p -> kit buffer -> divider (/N) -> div
* Between them: vint, vp, vcopy and vref_reg one way, div the other (their wire loads sit in
* the side that drives them).
* Ports: logic inputs at vdd levels from the control logic (here from the bench through kit
* buffers); div and wide go back to the logic (freq_count, lock_det).
*   en        bias and regulator on (stay on in standby)
*   ring_on   ring running, dummy load off, output buffers on (0 in standby)
*   pfd_rst   PFD held in reset;  cp_en  both pumps on;  hold  T-switch open, vint held
*   preset1:0 00 none, 01 vmid, 10 vcal_lo, 11 vcal_hi;  cal_up, cal_dn  cp_prop calibration
*   t3:0      cp_prop trim;  b2:0  band;  n4:0  N (8 .. 16);  div_rst_b  divider released
.subckt pll_core vdd vss ref en ring_on pfd_rst cp_en hold preset0 preset1 cal_up cal_dn
+ t0 t1 t2 t3 b0 b1 b2 n0 n1 n2 n3 n4 div_rst_b lo_i_p lo_q_p lo_i_n lo_q_n div wide

xloop vdd vss ref en pfd_rst cp_en hold preset0 preset1 cal_up cal_dn t0 t1 t2 t3 div wide
+ vint vp vcopy vref_reg pll_loop
xosc vdd vss en ring_on vref_reg vint vp vcopy b0 b1 b2 n0 n1 n2 n3 n4 div_rst_b
+ lo_i_p lo_q_p lo_i_n lo_q_n div pll_osc
.ends pll_core
