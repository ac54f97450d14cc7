# vmid sags in calibration mode at high trim codes (open)

**Seen:** the model bench's calibration-mode runs (cal_up, cal_dn per trim code, blockfit
`filter` runs): from about code 10 … 11 the bias's vmid buffer cannot take cp_prop's
calibration current (Ip/4 up to 48 µA) and vmid falls, to 0.34 V at code 15 (tt) and 0.40 V
(ff 125 °C). The fit records those points as unsettled and says so.

**Effect:** none on the calibration as built: the gain trim measures at the nominal code 3
(+90.3 / −89.8 mV at tt), and the trim computes the code from that one measurement. A trim
that measured at a high code would read a wrong gain.

**Fix:** open: a stronger vmid buffer (bias) or a calibration current that returns to the
pump's own supply. Listed in `signoff/pending` as budget_vmid_calibration.

**No longer applies:** Rp‖Cp now returns to vint_buf's vret, not to the bias's vmid, so the
calibration current no longer loads vmid; vint_buf holds vret within 0.33 mV of vint with the
calibration current of the top code (benches/blocks/vint_buf.sp, every corner, schematic).
