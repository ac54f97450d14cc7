* vreg_psr: 10 mV peak, 10 MHz ripple on vdd (through 0.5 ohm); ripple on vring and on vmid,
* with bias and vreg together, the ring running (ring_on = 1, ring load on: high_po w 5.73,
* l 11 and an NMOS switch, 2.04 mA at 1.45 V at tt) and vmid loaded by cp_prop's Rp || Cp (13 kohm || 1.6 pF) to a quiet vp.
* The run starts from the DC operating point (en high from t = 0), so the filters are settled.
.options method=trap reltol=1e-4
Vdds vdds 0 dc {vdd} sin({vdd} 10m 10meg)
Rdd vdds vdd 0.5
Ven en 0 {vdd}
XB vdd 0 en ibp ibi vmid vcal_lo vcal_hi vref_reg bias
XLP ibp ibp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLI ibi ibi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Rp vmid vp 13k
Cp vmid vp 1.6p
Cvp vp 0 50f $ pump output capacitance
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
meas tran vref_pp pp v(vref_reg) from=1.1u to=1.5u
meas tran vring_avg avg v(vring) from=1.1u to=1.5u
meas tran vmid_avg avg v(vmid) from=1.1u to=1.5u
let vdd_pk_mV = vdd_pp/2*1e3
let vring_pk_mV = vring_pp/2*1e3
let vmid_pk_mV = vmid_pp/2*1e3
let vref_pk_mV = vref_pp/2*1e3
let psr_db = 20*log10(vdd_pp/vring_pp)
echo "vdd_ripple_peak_mV = $&vdd_pk_mV"
echo "vring_ripple_peak_mV = $&vring_pk_mV"
echo "vring_rejection_dB = $&psr_db"
echo "vmid_ripple_peak_mV = $&vmid_pk_mV"
echo "vref_reg_ripple_peak_mV = $&vref_pk_mV"
echo "vring_dc = $&vring_avg"
echo "vmid_dc = $&vmid_avg"
.endc
.end
