* vreg_psr: 10 mV peak, 10 MHz ripple on vdd (through 0.5 ohm); ripple on vring, vmid and vp,
* with bias and vreg together, the ring running (ring_on = 1, ring load on: high_po w 5.73,
* l 11 and an NMOS switch, 2.04 mA at 1.45 V at tt) and cp_prop as in lock: its own Rp || Cp
* (5.6 kohm || 3.75 pF) from vp to vint_buf's vret, vint_buf on vint (1.0 V from the bench,
* cint's place), vp following vret (no source on vp), up and dn off, en = 1, trim code 3, its
* reference fed from bias's ibp. vp carries its next stage as an estimate (the oscillator's
* small-TG input, below). vmid is unloaded now (it only presets vint for the band search).
* The run starts from the DC operating point (en high from t = 0), so the filters are settled.
* run: benches/sim_block.sh benches/blocks/vreg_psr.sp tt|ss [TEMP] (budget: vring 0.6 mV peak)
* Runs (schematic, vp then resting at vmid): vring ripple 0.22 mV tt, 0.29 mV ss 125 C, 0.82 mV
* ss -40 C; vmid 0.09 .. 0.12 mV, vp 0.16 .. 0.19 mV. The cold corner misses the budget: vreg's supply feed-forward XCF
* at 7.5 / 11.5 / 12.5 / 13.5 um (9.5 in the design) gave 0.99 / 0.66 / 0.62 / 0.62 mV at
* ss -40 C but 0.22 / 0.42 / 0.56 / 0.71 mV at tt (scratch copies of vreg), so the feed-forward
* alone cannot reach it. With vp on vint_buf's vret (vint 1.0 V): vring 0.81 mV, vmid 0.08 mV,
* vp 0.26 mV at ss -40 C (benches/sim_block.sh benches/blocks/vreg_psr.sp ss -40, 2026-12-22).
.options method=trap reltol=1e-4
Vdds vdds 0 dc {vdd} sin({vdd} 10m 10meg)
Rdd vdds vdd 0.5
Ven en 0 {vdd}
XB vdd 0 en ibp ibi vmid vcal_lo vcal_hi vref_reg bias
* ibi's load: an NMOS diode as cp_int's input (cp_int is not on vmid)
XLI ibi ibi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cp_prop in lock between pulses: up = dn = 0 (up_b = dn_b = vdd), en = 1, no calibration,
* code 3 (t0 = t1 = 1); ports vdd vss up up_b dn dn_b en cal_up cal_dn t0 t1 t2 t3 ibp vret vp
Vint vint 0 1.0
XVB vdd 0 en vint vret vint_buf
XP vdd 0 0 vdd 0 vdd vdd 0 0 vdd vdd 0 0 ibp vret vp cp_prop
Cvpl vp 0 30f $ vp's next stage, estimate: ring_vco's vp TG (2 + 2 um) and the ctl_comp / small-TG gates behind it
XR vdd 0 en ring_on vref_reg vring vreg
Vron ring_on 0 {vdd}
XRLS rld ring_on 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRLR vring rld 0 sky130_fd_pr__res_high_po w=5.73 l=11.0
Cring vring 0 0.5p $ ring supply wiring
.save v(vdd) v(vring) v(vmid) v(vref_reg) v(vp)
.control
tran 0.5n 1.5u 0 0.5n
meas tran vdd_pp pp v(vdd) from=1.1u to=1.5u
meas tran vring_pp pp v(vring) from=1.1u to=1.5u
meas tran vmid_pp pp v(vmid) from=1.1u to=1.5u
meas tran vp_pp pp v(vp) from=1.1u to=1.5u
meas tran vref_pp pp v(vref_reg) from=1.1u to=1.5u
meas tran vring_avg avg v(vring) from=1.1u to=1.5u
meas tran vmid_avg avg v(vmid) from=1.1u to=1.5u
let vdd_pk_mV = vdd_pp/2*1e3
let vring_pk_mV = vring_pp/2*1e3
let vmid_pk_mV = vmid_pp/2*1e3
let vp_pk_mV = vp_pp/2*1e3
let vref_pk_mV = vref_pp/2*1e3
let psr_db = 20*log10(vdd_pp/vring_pp)
echo "vdd_ripple_peak_mV = $&vdd_pk_mV"
echo "vring_ripple_peak_mV = $&vring_pk_mV"
echo "vring_rejection_dB = $&psr_db"
echo "vmid_ripple_peak_mV = $&vmid_pk_mV"
echo "vp_ripple_peak_mV = $&vp_pk_mV"
echo "vref_reg_ripple_peak_mV = $&vref_pk_mV"
echo "vring_dc = $&vring_avg"
echo "vmid_dc = $&vmid_avg"
.endc
.end
