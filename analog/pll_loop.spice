* pll_loop: the loop side of pll_core (parent; the decks .include it): the reference pin's kit
* buffer, the PFD, both pumps, the integral capacitor with its hold and presets, vint_buf (the
* low-impedance copy of vint that Rp || Cp returns to, so that vp rests at vint) and the bias.
* Its outputs vint, vp and vcopy (cint's buffered copy of vint) drive the oscillator side
* (pll_osc), and vref_reg drives pll_osc's regulator; div comes back from pll_osc's divider.
* The loop bench's settling run puts its behavioural stand-in for pll_osc on these same nets.
* Ports: logic inputs at vdd levels (docs/blocks.md, pll_core's list):
*   en        bias on (stays on in standby)
*   pfd_rst   PFD held in reset;  cp_en  both pumps on;  hold  T-switch open, vint held
*   preset1:0 00 none, 01 vmid, 10 vcal_lo, 11 vcal_hi;  cal_up, cal_dn  cp_prop calibration
*   t3:0      cp_prop trim;  ref  the reference pin;  div  the divider's output
*   wide      the PFD's wide-pulse flag, to the logic
.subckt pll_loop vdd vss ref en pfd_rst cp_en hold preset0 preset1 cal_up cal_dn
+ t0 t1 t2 t3 div wide vint vp vcopy vref_reg

xbias vdd vss en ibp ibi vmid vcal_lo vcal_hi vref_reg bias

* detector: the reference pin through a kit buffer, as a digital input of the chip
xrefb ref vss vss vdd vdd refb sky130_fd_sc_hd__buf_2
xpfd vdd vss refb div pfd_rst up up_b dn dn_b wide pfd

* pumps and loop filter (Rp||Cp inside cp_prop, Cint inside cint); Rp||Cp returns to vret,
* vint_buf's copy of vint (on whenever the bias is, standby too: vp rests at the held vint)
xvbuf vdd vss en vint vret vint_buf
xcpp vdd vss up up_b dn dn_b cp_en cal_up cal_dn t0 t1 t2 t3 ibp vret vp cp_prop
xcpi vdd vss up up_b dn dn_b cp_en ibi vcal_lo vcp cp_int
xcint vdd vss vcp vint hold preset0 preset1 vmid vcal_lo vcal_hi vcopy cint

* estimated wire loads of the nets this side drives (routing across the macro, 100 to 300 um)
Cw_vint vint vss 15f   $ wire load estimate: vint to the ring's large TGs and ctl_comp
Cw_vp vp vss 10f       $ wire load estimate: vp to the small TGs and ctl_comp
Cw_refb refb vss 8f    $ wire load estimate: reference line to the PFD
Cw_up up vss 4f        $ wire load estimate: PFD to both pumps, each of the four lines
Cw_upb up_b vss 4f     $ wire load estimate
Cw_dn dn vss 4f        $ wire load estimate
Cw_dnb dn_b vss 4f     $ wire load estimate
.ends pll_loop
