* bias_dc: bias operating point and start-up (en rising with vdd up; and a vdd ramp with en tied high)
* Loads: ibp and ibi each into an NMOS diode W/L = 2/1 (the pumps' input diodes), vmid into
* 10 pF of wire/preset plus Rp = 13 kohm to a 0.9 V vp node, vcal_lo/vcal_hi into wire loads,
* vref_reg into a gate (vreg's error amplifier input).
.options method=trap reltol=1e-4
.param tr=0.1n

* run 1: vdd already up, en rises at 1 us (stimulus through 100 ohm, 0.1 ns edges)
Vdd vdd 0 {vdd}
Ven en_s 0 pulse(0 {vdd} 1u {tr} {tr} 1 2)
Ren en_s en 100
XB vdd 0 en ibp ibi vmid vcal_lo vcal_hi vref_reg bias
Vmp ibp ibp_d 0
Vmi ibi ibi_d 0
XLP ibp_d ibp_d 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLI ibi_d ibi_d 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cvm vmid 0 0.2p
Rp vmid vp 13k
Vvp vp 0 0.9
Clo vcal_lo 0 50f
Chi vcal_hi 0 50f
Cvr vref_reg 0 50f

* run 2: vdd ramps 0 -> vdd in 10 us, en tied to vdd2
Vdd2 vdd2 0 pwl(0 0 1u 0 11u {vdd})
XB2 vdd2 0 vdd2 ibp2 ibi2 vmid2 vcal_lo2 vcal_hi2 vref_reg2 bias
XLP2 ibp2 ibp2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLI2 ibi2 ibi2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.save v(vdd) v(vdd2) v(ibi2) v(vmid) v(vcal_lo) v(vcal_hi) v(vref_reg) i(Vmp) i(Vmi) i(Vdd) v(ibp) v(vmid2) v(vref_reg2) v(ibp2) i(Vdd2) v(en)
.control
tran 10n 60u 0 20n
* final values (59 us) first, then the start-time searches
meas tran m_vmid find v(vmid) at=59u
meas tran m_vcal_lo find v(vcal_lo) at=59u
meas tran m_vcal_hi find v(vcal_hi) at=59u
meas tran m_vref_reg find v(vref_reg) at=59u
meas tran ibp_a find i(Vmp) at=59u
meas tran ibi_a find i(Vmi) at=59u
meas tran idd_a avg i(Vdd) from=55u to=59u
meas tran idd_off_a find i(Vdd) at=0.9u
meas tran vdd_v find v(vdd) at=59u
meas tran vref_reg_ramp find v(vref_reg2) at=59u
meas tran ibp2_end find v(ibp2) at=59u
let p_mw = -idd_a*vdd_v*1e3
let ibp_ua = ibp_a*1e6
let ibi_ua = ibi_a*1e6
let idd_ua = -idd_a*1e6
let idd_off_ua = -idd_off_a*1e6
* settle times: the last time the signal leaves its band around the final value
let ib_hi = 1.05*ibp_a
let ib_lo = 0.95*ibp_a
let vr_hi = 1.01*m_vref_reg
let vr_lo = 0.99*m_vref_reg
let vm_hi = m_vmid+1e-3
let vm_lo = m_vmid-1e-3
let i2_lo = 0.99*ibp2_end
* a search that finds no crossing keeps these zeros
let t_ib_a = 0
let t_ib_b = 0
let t_vr_a = 0
let t_vr_b = 0
let t_vm_a = 0
let t_vm_b = 0
* start: ibp within 5 % of its final value (en rises at 1 us)
meas tran t_ib_a when i(Vmp)=ib_lo cross=LAST
meas tran t_ib_b when i(Vmp)=ib_hi cross=LAST
let t_ibp95 = (t_ib_a gt t_ib_b) ? t_ib_a : t_ib_b
* vref_reg within 1 %; vmid within 1 mV (vmid's filter is below 100 kHz)
meas tran t_vr_a when v(vref_reg)=vr_lo cross=LAST
meas tran t_vr_b when v(vref_reg)=vr_hi cross=LAST
let t_vr99 = (t_vr_a gt t_vr_b) ? t_vr_a : t_vr_b
meas tran t_vm_a when v(vmid)=vm_lo cross=LAST
meas tran t_vm_b when v(vmid)=vm_hi cross=LAST
let t_vm1m = (t_vm_a gt t_vm_b) ? t_vm_a : t_vm_b
* vdd ramp (1 -> 11 us): time at which ibp2's diode reaches 99 % of its final voltage
meas tran t_ibp2 when v(ibp2)=i2_lo cross=LAST
meas tran vdd_at_ibp2 find v(vdd2) when v(ibp2)=i2_lo cross=LAST
let t_start_us = (t_ibp95-1e-6)*1e6
let t_vr_us = (t_vr99-1e-6)*1e6
let t_vm_us = (t_vm1m-1e-6)*1e6
let t2_us = t_ibp2*1e6
echo "vmid = $&m_vmid"
echo "vcal_lo = $&m_vcal_lo"
echo "vcal_hi = $&m_vcal_hi"
echo "vref_reg = $&m_vref_reg"
echo "bias_power_mw = $&p_mw"
echo "ibp_uA = $&ibp_ua"
echo "ibi_uA = $&ibi_ua"
echo "idd_uA = $&idd_ua"
echo "idd_off_uA = $&idd_off_ua"
echo "t_start_ibp95_us = $&t_start_us"
echo "t_vref_reg_1pct_us = $&t_vr_us"
echo "t_vmid_1mV_us = $&t_vm_us"
echo "t_ramp_ibp99_abs_us = $&t2_us"
.endc
.end
