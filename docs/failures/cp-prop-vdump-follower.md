# cp_prop's vdump follower and up/dn match over vp 0.4 … 1.35 V (tried, not on the main line)

**Seen:** once Rp‖Cp returns to a buffered vint (review M1), vp rests anywhere in 0.4 … 1.35 V
instead of vmid ± 0.3 V. On the former schematic, a scratch copy of cp_mismatch.sp's prop sweep
widened to vp 0.4 … 1.35 V (codes 0, 3, 15, up and dn off for vdump) gave vdump − vp of −262 mV
at vp 1.35 V (ss −40 °C) and +34 … +131 mV at vp 0.4 V, and an up/dn mismatch of 18 % at ss,
code 15, vp 1.35 V (13.7 % at ss −40 °C). The steering node's charge C·(vp − vdump) at each pulse
gives static phase error (cp_int's case: about 6 ps a mV, `static-phase-error-ss-drawn-core.md`).

**Cause:**
- The follower (one 5T OTA, NMOS low-Vt pair, regular PMOS loads): at high vp its input leaves
  saturation (od is one regular PMOS Vsg, up to 1.3 V at ss −40 °C, below vdd); at vp 0.4 V its
  tail has no headroom (the pair's Vgs is about vp). Between pulses both pump currents flow into
  vdump, so the pump's own up − dn current over the follower's transconductance adds to its
  offset (about 9 mV per µA with 10 µA at ss).
- The pump at code 15 and 1.71 V: the PMOS steering switch (w = 6) and park switch (w = 12)
  dropped about 0.2 V at 194 µA, leaving the cascode in triode above vp ≈ 1.15 V.

**Attempts** (the scratch sweep above, schematic, worst of codes 0, 3, 15):
1. Low-Vt PMOS loads (cp_int's fix) and a second, PMOS-pair OTA in parallel for the low end;
   park switches 4 × wider. vdump − vp: tt +42 mV, ss −67 … +35 mV (code 15); mismatch ss 9.7 %.
   Not enough: the up − dn current at code 15 (3 µA at tt, and the PMOS side still drooping at
   ss) over about 150 µS.
2. Plus one cascode per DAC group at the reference's density, enable switches as fingers of one
   width (a narrow reference switch against wide group switches differed by 1 mV of drop, 3 % of
   current at −40 °C), PMOS / NMOS steering switches 12 / 6 um (dummies to match), PMOS park
   switch 96 um, follower pairs and loads l = 2. Mismatch ≤ 1.1 % at every corner; vdump − vp
   ss −20.9 … +12.1 mV, ss −40 °C −28 mV (code 15; the mismatch current and a systematic
   offset of ±7 mV).
3. Follower tails 20 µA each with wide l = 2 pairs: ss −11 … +6 mV, ss −40 °C −15 mV (code 15),
   but the pairs' gates added 0.35 pF to vp (4.2 pF), moving Rp‖Cp's pole; the kept design
   takes smaller pairs (16 / 1, +0.11 pF) and puts the current where the error is: NMOS-pair
   OTA 30 µA with long low-Vt loads (64 / 4), PMOS-pair OTA 10 µA; sources' resistors Rb, Rpb
   2.9 um (0.21 V at tt) to balance the two sides at ss −40 °C; steering 14 / 7 um, PMOS park
   switch 144 um, NMOS 48 um.

**Result** (cp_mismatch.sp, schematic): mismatch over 0.4 … 1.35 V ≤ 0.9 % and vdump − vp within
±10 mV at tt, ss, ff and ss −40 °C (figures in `analog/cp_prop.spice`), with thin margin at ss
(−9.9 mV, code 15, vp 1.35 V) and ss −40 °C (−9.2 mV).

**Left open:**
- The wider steering switches load the detector's outputs 2.3 × more (gate width); in
  pfd_reset.sp (tt, this schematic as load) up / dn widths went from 194.9 / 196.1 ps to
  191.7 / 186.4 ps and the up/dn rise skew from +0.3 to −5.2 ps (ss: −4.0 ps, was +1.3 ps).
  The detector's balance was not re-tuned here.
- The calibration copy still shares one cascode per polarity, so at code 15 its step is 0.965
  of Ip·Rp/4 at ss (0.988 before), the main DAC now following the (3 + k) law more closely.
- The follower draws 40 µA (10 µA before).

**Then, in the clean-clone CI run of commit 8aa2585** (2026-12-22 04:23Z, this cp_prop, vp still
at vmid): every loop row held at tt, ss and ff, the static phase error falling to 5.3 / 4.4 /
13.1 ps (27.0 / 38.4 / 20.5 before) with the spur at ff −48.9 dBc (−59.3 before) and model
agreement 3.9 / 12.2 / 7.2 %; but the model bench at ff 125 °C stopped in its pumps run:
cp_prop's current at code 3, up, had not settled (the held source's current −15.58 µA, then
−16.20 µA over the next 0.3 µs window, against the fit's 1 % test), so the `_hot` rows and the
wake row went unmeasured and the wake row's fault could not be judged: SIGNOFF FAIL. The
change was reverted on the main line (its code stays on branch cp-prop-range). What to find
before it comes back: why the pump's on current still moves after 0.9 µs at ff 125 °C (the
follower's 40 µA into vdump and the much wider park switches' leakage are the suspects), with
the pumps run at ff 125 °C as its test; and the detector's skew above.
