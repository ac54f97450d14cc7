pfd_reset: reset pulse width, up/dn skew, complementary timing, pfd_rst, wide
* Three PFDs, each driven by its own ref and div sources through 50 ohm with 100 ps edges
* (50 MHz), each loaded with the two pumps (cp_prop at its nominal code 3 and cp_int, en = 1)
* as in the loop.
*   A: div at zero offset; pfd_rst high until 15 ns (the ref/div edges at 10 ns must give
*      no up/dn); width and skew measured on the edge at 70 ns.
*   B: div 2 ns after ref: wide must be high before ref falls (80 ns) and low after.
*   C: div 1 ns after ref: wide must stay low.
* run: benches/sim_block.sh benches/blocks/pfd_reset.sp tt|ss|ff
Vdd vdd 0 {vdd}
Vrr vrst 0 pwl(0 {vdd} 15n {vdd} 15.1n 0)
* ---- sources (ideal pulses behind 50 ohm: the bench's stimulus) ----
VrA sra 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
VdA sda 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
VrB srb 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
VdB sdb 0 pulse(0 {vdd} 12n 100p 100p 9.9n 20n)
VrC src 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
VdC sdc 0 pulse(0 {vdd} 11n 100p 100p 9.9n 20n)
RrA sra refa 50
RdA sda diva 50
RrB srb refb 50
RdB sdb divb 50
RrC src refc 50
RdC sdc divc 50
* ---- devices under test ----
XA vdd 0 refa diva vrst upa upba dna dnba widea pfd
XB vdd 0 refb divb 0 upb upbb dnb dnbb wideb pfd
XC vdd 0 refc divc 0 upc upbc dnc dnbc widec pfd
* ---- loads: the two pumps on every PFD (cp_prop trim code 3: t0 = t1 = 1, cp_int), 10 uA references ----
.subckt pfd_load vdd up upb dn dnb
Ibp vdd ibp 10u
Ibi vdd ibi 10u
* vp and vcp held at 0.9 V, cp_prop's Rp || Cp return (vint_buf's vret in the loop) there too
Vret vret 0 0.9
Vvp vp 0 0.9
Vvcp vcp 0 0.9
XP vdd 0 up upb dn dnb vdd 0 0 vdd vdd 0 0 ibp vret vp cp_prop
XI vdd 0 up upb dn dnb vdd ibi 0 vcp cp_int $ vcal_lo at 0 V: no bias here, the clamp far under vcp
.ends pfd_load
XLA vdd upa upba dna dnba pfd_load
XLB vdd upb upbb dnb dnbb pfd_load
XLC vdd upc upbc dnc dnbc pfd_load
.options method=trap
.tran 5p 92n
.save v(upa) v(upba) v(dna) v(dnba) v(widea) v(wideb) v(widec) v(upb) v(upc) v(refa) v(diva)
.meas tran up_during_rst max v(upa) from=9n to=15n
.meas tran dn_during_rst max v(dna) from=9n to=15n
.meas tran t_up_r when v(upa)={vdd/2} rise=1 td=69n
.meas tran t_up_f when v(upa)={vdd/2} fall=1 td=69n
.meas tran t_dn_r when v(dna)={vdd/2} rise=1 td=69n
.meas tran t_dn_f when v(dna)={vdd/2} fall=1 td=69n
.meas tran t_upb_f when v(upba)={vdd/2} fall=1 td=69n
.meas tran t_upb_r when v(upba)={vdd/2} rise=1 td=69n
.meas tran t_dnb_f when v(dnba)={vdd/2} fall=1 td=69n
.meas tran t_dnb_r when v(dnba)={vdd/2} rise=1 td=69n
.meas tran t_ref when v(refa)={vdd/2} rise=1 td=69n
.meas tran up_width_ps param='(t_up_f-t_up_r)*1e12'
.meas tran dn_width_ps param='(t_dn_f-t_dn_r)*1e12'
.meas tran updn_skew_rise_ps param='(t_up_r-t_dn_r)*1e12'
.meas tran updn_skew_fall_ps param='(t_up_f-t_dn_f)*1e12'
.meas tran up_upb_rise_ps param='(t_up_r-t_upb_f)*1e12'
.meas tran up_upb_fall_ps param='(t_up_f-t_upb_r)*1e12'
.meas tran dn_dnb_rise_ps param='(t_dn_r-t_dnb_f)*1e12'
.meas tran dn_dnb_fall_ps param='(t_dn_f-t_dnb_r)*1e12'
.meas tran ref_to_up_ps param='(t_up_r-t_ref)*1e12'
.meas tran wide2_high max v(wideb) from=73n to=80n
.meas tran wide2_after max v(wideb) from=81.5n to=89n
.meas tran wide1_max max v(widec) from=50n to=92n
.meas tran wide0_max max v(widea) from=20n to=92n
.meas tran t_wide2_r when v(wideb)={vdd/2} rise=1 td=69n
.meas tran wide2_delay_ns param='(t_wide2_r-t_ref)*1e9'
.end
