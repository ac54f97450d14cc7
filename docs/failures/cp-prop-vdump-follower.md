# cp_prop's vdump follower and up/dn match over vp's wider range

**Seen:** once Rp‖Cp returns to vint_buf's vret (review M1), vp rests anywhere in vint's range
instead of vmid ± 0.3 V. On the former schematic, a scratch copy of cp_mismatch.sp's prop sweep
widened to vp 0.4 … 1.35 V (codes 0, 3, 15, up and dn off for vdump) gave vdump − vp of −262 mV
at vp 1.35 V (ss −40 °C) and +34 … +131 mV at vp 0.4 V, and an up/dn mismatch of 18 % at ss,
code 15, vp 1.35 V (13.7 % at ss −40 °C). The steering node's charge C·(vp − vdump) at each pulse
gives static phase error (cp_int's case: about 6 ps a mV, `static-phase-error-ss-drawn-core.md`).

**Cause:** the follower (one 5T OTA, NMOS low-Vt pair, 10 µA) left saturation at high vp and
starved its tail at low vp; between pulses both pump currents flow into vdump, so the pump's own
up − dn current over the follower's transconductance adds to its offset. The PMOS steering and
park switches (6 / 12 µm) dropped about 0.2 V at 194 µA and 1.71 V, leaving the cascode in
triode above vp ≈ 1.15 V; one cascode shared by all DAC groups ran at 3 × the reference's density
at code 15 (Ip 1.5 … 2 % short of the (3 + k) law).

**First mend** (commit fd2c6bc, for vp 0.4 … 1.35 V; taken back in fcd115a): a cascode per DAC
group, enable switches as fingers of one width, Rb / Rpb 2.9 µm, steering switches 14 / 7 µm,
park switches XMPEN / XMNEN 144 / 48 µm, two followers in parallel (NMOS low-Vt pair 30 µA on
64 / 4 low-Vt loads, PMOS low-Vt pair 10 µA). cp_mismatch.sp (schematic, tt, ss, ff, ss −40 °C):
mismatch ≤ 0.90 %, vdump − vp −9.9 … +7.7 mV. Then, in the clean-clone CI run of commit 8aa2585
(2026-12-22 04:23Z, vp still at vmid), the model bench at ff 125 °C stopped in its pumps run:
cp_prop's current at code 3, up, had not settled (the held source's current −15.58 µA, then
−16.20 µA over the next 0.3 µs window, against the fit's 1 % test): SIGNOFF FAIL.

**Cause at ff 125 °C** (the pumps deck of `benches/blockfit.py` as committed in 806d7d8,
`pumps_deck` and `measure_pumps`, run by a scratch driver at ff, 1.89 V, 125 °C, schematic,
2026-12-22); two things together:
1. The operating point. With the held source at 0.9 V the source reads about +77 µA at code 3,
   up; −15.6 µA means Rp carried about 93 µA: the bias's vmid at 0.45 V, its ladder on the kit
   resistor's non-physical solution (`nonphysical-operating-points.md`). Reproduced in the same
   deck when a change inside cp_prop (the PMOS-pair follower off) moved gmin stepping there: lm −1.78 V, fb2 122 V, vmid 0.452 V; both off −93.0 µA, code 3 up −16.10 then
   −16.15 µA. With the mend as committed the deck solved a physical point (vmid 0.903 V) with and
   without the ramp's guesses. `check_vmid` would name this state, but `settled_mean` fails first.
2. The pump's own drift, about 0.6 µA over the last 0.6 µs (1 % of a physical reading, 4 % of
   that −16 µA one). Physical operating point, code 3 up, last two read windows: 77.92 then
   77.42 µA (−0.65 %; −0.92 % with gear integration, so not the trapezoidal ringing of the held
   source's current); vp held at 0.7 V: code 2 up 104.15 then 105.61 µA (fails); at 1.3 V: code 3
   up −4.00 then −4.84 µA (fails). The former cp_prop: 77.75 then 77.76 µA. Mechanism: with up
   held on, the dn side's current (77 µA at code 3) fills vdump beyond the followers' 40 µA, so
   vdump falls to 0.12 V (1.72 V with dn held). The disabled groups' cascodes (gates on ibp /
   pcg, sources floating near ibp − Vt) then turn on from their drains: at code 3, 120 µm of NMOS
   cascode (240 µm of PMOS with dn held) form a channel and take its charge from the shared gate lines,
   which the 10 µA references restore slowly: ibp dipped 35 mV, and nrg, prg and pcg rang back
   over about 0.8 µs, moving the on side's current. With one shared cascode the disabled groups'
   sources sat on the enabled groups' node and no cascode switched on. Neither the followers'
   40 µA nor the park switches' leakage (open only when parked) moves the on current: the gate
   switches below alone, with both kept, gave 77.052 then 77.051 µA.

**Fix** (in `analog/cp_prop.spice`, range now vp 0.60 … 1.35 V, review N2):
- a disabled group's cascode gates go to their rails: `XMNGP<g>` / `XMNGD<g>` (ncg<g> = ibp
  or vss), `XMPGP<g>` / `XMPGU<g>` (pcg<g> = pcg or vdd), 0.42 / 0.15 µm, set by the trim code;
- the calibration copy gets a cascode per group on the same gates (`XMNKC<g>`, `XMPKC<g>`,
  a quarter of the main widths): its shared cascode gave 0.89 of Ip·Rp/4 at code 15, ff 125 °C;
- PMOS steering `XMPON` / `XMPOFF` and the PMOS dummies 14 → 20 µm: vdump − vp at ss, code 15,
  vp 1.35 V went from −10.0 to −8.9 mV;
- park switches `XMPEN` / `XMNEN` 144 / 48 → 24 / 12 µm (the mismatch at ss, code 15, vp 1.35 V
  rises from 0.67 to 1.1 %): vp's capacitance at vp 0.9 V, tt, 4.24 → 3.95 pF (the former
  cp_prop 3.82 pF), parked leakage with up high at ff 125 °C 2.74 → 0.50 µA.

Pumps run after the fix (same deck and driver, ff 125 °C; held source's current, last two read
windows, code 3): up 77.026 / 77.025 µA, dn −75.954 / −75.954 µA at vp 0.9 V; code 15 up
229.36 / 229.58 µA (0.10 %); every code and window within the test at vp held at 0.7, 0.9 and
1.3 V, and in the deck with vint_buf as Rp's return. cp_mismatch.sp over 0.60 … 1.35 V at tt,
ss, ff, ss −40 °C and ff 125 °C: mismatch ≤ 1.11 %, vdump − vp −8.9 … +7.1 mV, calibration steps
0.982 … 1.001 of Ip·Rp/4 (table in `analog/cp_prop.spice`). pfd_reset.sp with this load: see
`XMPDD`'s comment (up/dn rise skew −10.6 ps at tt, −9.4 ps at ss).

**Left open:**
- The bias's ladder can still come up on its non-physical solution in the pumps deck at ff
  125 °C; which operating point gmin stepping finds depends on unrelated parts of the deck.
- The followers draw 40 µA (10 µA before).
- Above about 1.25 V at ss the calibration copy's enabled source nodes join vp through their
  cascodes: vp's capacitance (admittance at 5 MHz, scratch AC deck, schematic) is 4.41 pF at
  0.9 V, 4.68 pF at 1.3 V and 5.04 pF at 1.35 V (the former cp_prop: 4.27 and 6.07 pF at 0.9 and
  1.35 V).
