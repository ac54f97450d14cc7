# The band search counted while vint still slewed to its preset

**Seen:** at ss −40 °C, 1.71 V, N = 16 the band search counted band 0 at vcal_hi while vint was
still on its way there: 482 edges against 565 with a settled preset (design review, fifth round).
`benches/blocks/preset_settle.sp` on that design (bias and cint of a933ec0, SETTLE 128 cycles,
2026-12-23, development runs, schematic) puts vint within 1 mV of vcal_lo or vcal_hi 2.35 …
6.74 µs after a change at tt, ss 125 °C, ff −40 °C and ff 125 °C, and 128 cycles after the
change it is still 7 … 107 mV away at the vcal_hi and vcal_lo steps there. At ss −40 °C no step to vcal_hi or vmid
settles inside the 12.8 µs it is held; with 4096-cycle steps (the same deck, `win = 4096`) vint
is within 1 mV 9.5 µs after vcal_lo → vcal_hi, 9.8 µs after vcal_hi → vcal_lo, 15 µs after
vcal_lo → vmid and 48 µs after vcal_hi → vmid.

**Cause:** two, one in each cell.
- The vcal_lo and vcal_hi followers were single-stage OTAs on two units of the core's current
  (8 µA at tt, 4.8 µA at ss −40 °C). When its preset connects, a follower's 1.8 pF output shares
  its charge with cint's 40 pF and falls (or rises) 0.41 … 0.50 V toward vint's old level, so the
  follower carries the whole step: 0.05 … 0.17 V/µs, and then a time constant of 0.63 µs (tt) …
  0.93 µs (ss −40 °C) near the end, its pair in moderate inversion.
- cint's preset gates were regular-Vt: at vmid at ss −40 °C, 1.71 V, the NMOS sees 0.81 V of
  gate with 0.9 V of source-body and the PMOS its body at vdd, so both are nearly off.

**Fix:**
- cint: lvt preset gates, the same sizes (`cint_tgp`), and vmid's through 2.4 kΩ (XRTM): with
  the lvt gate alone bias_buf2 saw cint's 40 pF directly and vint went 14 … 47 mV past vmid
  before settling (9.7 mV at ff 125 °C before); with XRTM 0.1 … 4.4 mV.
- bias: the followers are 5-transistor OTAs with 60 µA tails at tt (XBH: NMOS pair of 16
  fingers; XBL: PMOS pair of 24 fingers, wells at vdd), on their own lines nf and pf, copies of
  loop A's MPR: flatter over the corners than the core's current (50 … 53 µA at ss −40 °C,
  73 µA at ff 125 °C, operating points of the preset deck), and the followers' kicks do not
  reach vn or vgr. Each reads its tap through an RC filter (XRFL 220 kΩ / XCFL 0.5 pF on ll,
  XRFH 110 kΩ / XCFH 1 pF on lt). XBL's offset is −2 … −5 mV where the old follower's was
  +4 … +13 mV, so the tap ll moves up (XRL3 0.95 µm, XRL4 24.05 µm, the same total). vmid's buffer bias_buf2 moves from vgr to its own line pbm
  (a copy at MPR's size); XCC grows from 5 to 8.2 pF to keep loop A as it was without
  bias_buf2's gates on vgr, and XCCL falls from 5 to 2 pF to give loop B back the bandwidth the
  filters took.

Trials on the way (preset_settle.sp unless said; development runs, schematic, 2026-12-23):
- NMOS-pair followers on ten units of the core's current, pairs of five fingers behind
  100 kΩ / 1.8 pF filters: 1.75 µs at ss −40 °C (24 µA there), the pump references moving 0.2 %.
- The PMOS pair's wells at its tail node: 85 mV on ll at each vcal_lo preset (the off gate's
  gate-well capacitance); with the wells at vdd, 16 mV.
- The pairs' gates straight on ll and lt: loop B's phase margin 21 … 27° at ss −40 °C (56° on
  the old design); the filters give 63 … 67° with XCCL at 2 pF.
- Two-stage Miller followers (an output stage strong in the preset's direction, 20 µA each):
  phase margin 30 … 44° with 40 pF behind the gate at ss −40 °C, overshoot, and a 0.35 … 0.42 µs
  tail.
- Preset gates of twice the width: the vcal steps about 10 % faster, the vmid steps slower
  (0.24 → 0.36 µs at ss 125 °C: bias_buf2 sees 40 pF more directly).
- 220 kΩ / 0.5 pF on lt as on ll: the pair's kick on ltf held vint's last millivolts, 0.23 µs
  against 0.09 µs with 110 kΩ / 1 pF.
- 40 … 50 µA tails (XBH 8 units, XBL 40 fingers): 1.36 µs at ss 125 °C, 46 µW less there.
- XBL's tail at l = 4: 50 mV above saturation at 0.76 V in, 1.71 V, ss −40 °C (l = 2: 96 mV); lvt
  tails: 0.97 µA at en = 0 at ff 125 °C (regular Vt: 0.42 µA, 0.39 µA before).
- XRTM at 4.3 kΩ (l = 9.2 µm): no overshoot, but 1.69 µs at ss 125 °C and 1.77 µs at ss −40 °C.
- bias_buf2 on vgr with the lvt gates: ibp and ibi moved 0.2 % at the vmid preset at ss −40 °C
  (vmid's output jump through bias_buf2's output stage onto vgr); on pbm, 0.014 %.

**Figures after the fix** (preset_settle.sp, settle = 96, 2026-12-23, development runs,
schematic; before: the same deck on a933ec0's bias and cint with settle = 128; a * marks a step
that had not settled in its 12.8 µs).

Time from the change until vint stays within 1 mV of its end value (µs), before / after:

| corner | lo1 | hi1 | lo2 | hi2 | mid1 | lo3 | mid2 |
|---|---|---|---|---|---|---|---|
| tt 27 °C | 3.27 / 0.58 | 5.48 / 0.62 | 5.37 / 0.80 | 5.48 / 0.62 | 1.66 / 0.84 | 3.27 / 0.58 | 0.65 / 0.75 |
| ss 125 °C | 4.49 / 0.87 | 5.92 / 0.90 | 6.74 / 1.16 | 5.92 / 0.90 | 3.12 / 1.20 | 4.49 / 0.87 | 2.32 / 1.07 |
| ff −40 °C | 2.43 / 0.36 | 5.22 / 0.56 | 4.25 / 0.52 | 5.22 / 0.56 | 0.79 / 0.41 | 2.43 / 0.36 | 0.52 / 0.51 |
| ss −40 °C | 5.25 / 0.82 | 9.48* / 0.78 | 9.72* / 1.15 | 9.48* / 0.78 | 12.66* / 0.98 | 7.09 / 0.82 | 10.93* / 0.77 |
| ff 125 °C | 2.35 / 0.47 | 3.48 / 0.50 | 3.59 / 0.61 | 3.48 / 0.50 | 0.76 / 0.78 | 2.35 / 0.47 | 0.67 / 0.70 |

lo1: vmid → vcal_lo, hi1 and hi2: vcal_lo → vcal_hi, lo2: vcal_hi → vcal_lo, mid1: vcal_hi →
vmid, lo3: vmid → vcal_lo, mid2: vcal_lo → vmid.

vint minus its end value when the count starts (mV; before at 128 cycles, after at 96):

| corner | lo1 | hi1 | lo2 | hi2 | mid1 | lo3 | mid2 |
|---|---|---|---|---|---|---|---|
| tt 27 °C | +3.1 / −0.001 | −78.3 / 0.000 | +77.1 / −0.004 | −78.3 / 0.000 | 0.0 / +0.001 | +3.1 / −0.001 | 0.0 / 0.000 |
| ss 125 °C | +9.3 / −0.013 | −80.8 / +0.007 | +107.4 / −0.065 | −80.8 / +0.007 | +2.8 / +0.008 | +9.3 / −0.013 | −0.6 / −0.010 |
| ff −40 °C | +0.8 / 0.000 | −80.9 / 0.000 | +36.1 / 0.000 | −80.9 / 0.000 | 0.0 / 0.000 | +0.8 / 0.000 | 0.0 / 0.000 |
| ss −40 °C | +17.6 / −0.005 | −291.7 / +0.003 | +299.1 / −0.026 | −291.7 / +0.003 | +101.8 / −0.012 | +94.7 / −0.005 | −26.9 / +0.004 |
| ff 125 °C | +0.6 / 0.000 | −7.4 / 0.000 | +9.0 / 0.000 | −7.4 / 0.000 | 0.0 / 0.000 | +0.6 / 0.000 | 0.0 / 0.000 |

The largest error inside a count window, after: at most 0.064 mV (lo2 at ss 125 °C; before up
to 299 mV). The preset output's own move when its preset connects (sag, mV), before / after: vcal_lo +63 … +490 / +80 … +457, vcal_hi −413 … −502 /
−408 … −462, vmid −67 … +105 / −46 … +99. vint's excursion past its end value: vmid steps
0.09 … 4.4 mV (ff 125 °C the most), vcal steps at most 1.04 mV.

**The wait:** 96 reference cycles (1.92 µs): 1.61 × the slowest corner's 1 mV time, 1.20 µs (vmid
from vcal_hi at ss 125 °C; the slowest vcal step, vcal_hi → vcal_lo, 1.16 µs there). vmid's
buffer sets it: bias_buf2 closes at 1.1 … 2.2 MHz with the preset on (phase margin 70 … 77°).

**What else moved** (bias_dc.sp and ac loop gains broken at the amplifiers' inputs, 2026-12-23,
development runs, schematic; before: a933ec0's bias):
- Levels: vcal_lo 0.752 / 0.760 / 0.755 / 0.762 / 0.757 V at tt / ss / ff / ss −40 °C /
  ff 125 °C (before 0.752 / 0.761 / 0.755 / 0.757 / 0.764); vcal_hi 1.290 … 1.310 V (1.289 …
  1.306); vmid, vref_reg, ibp and ibi within 0.03 mV and 0.01 % of before.
- Supply current at tt: 262 µA, 0.47 mW (134 µA, 0.24 mW before): 0.23 mW more; en = 0:
  0.8 nA at tt, 29 nA at ss 125 °C, 0.42 µA at ff 125 °C (0.5 nA, 20 nA, 0.39 µA).
- Start-up (en rising, vdd up): ibp within 5 % 0.43 … 1.81 µs after en (0.40 … 1.47 µs before),
  vref_reg within 1 % 1.5 … 2.9 µs (1.6 … 3.3 µs), vmid within 1 mV 21.5 … 29.1 µs (21.6 …
  29.4 µs), all inside the sequencer's 40 µs.
- Loop A: 5.5 … 9.0 MHz, 73 … 75° (5.6 … 8.5 MHz, 74 … 75°). Loop B: 5.5 … 9.2 MHz, 63 … 67°
  (5.4 … 9.7 MHz, 52 … 61°). The followers: 1.1 … 3.4 MHz, over 100° with their preset on,
  22 … 62 MHz and 74 … 85° with it off.
- Headroom at ss −40 °C, 1.71 V: XBL's tail 96 mV above saturation (0.76 V in), XBH's mirror
  output 0.32 V above saturation (1.30 V in and out).
- During the steps: vgr (the pump-current copies' gate) moves at most 0.008 mV, ibp at most
  0.019 % from 20 ns after a change (before 0.037 … 0.054 %), vref_reg at most 0.22 mV (0.21 …
  0.73 mV before). ibi's ammeter reads more at ff 125 °C (2.4 % from 20 ns, 11 % in the first
  nanoseconds of a change) than ibp's, although both are copies of the same gate: what cp_int's
  input takes while vint sits at vcal_lo, 0.757 V there, near its low clamp.
- cint's hold (cint_hold.sp, ff 125 °C): vint moves +0.27 / +0.14 / −0.06 mV/ms at 0.5 / 0.9 /
  1.3 V (4.53 / 4.42 / 4.30 mV/ms with the regular-Vt preset gates; the same with the old bias
  and the new cint, so the change is the gates'); fo − vint unchanged (−0.46 … −0.67 mV).

**Shape of the trajectories** (the same runs; the model bench fits its own run, below): vint's
20 … 80 % slope (V/µs) and its time constant from 10 mV to 1 mV of the end (µs).

| corner | vcal_lo from vmid | vcal_lo from vcal_hi | vcal_hi from vcal_lo | vmid from vcal_hi | vmid from vcal_lo |
|---|---|---|---|---|---|
| tt 27 °C | −0.45, 0.101 | −1.24, 0.084 | +1.36, 0.054 | −1.15, 0.166 | +0.42, 0.179 |
| ss 125 °C | −0.31, 0.155 | −0.93, 0.136 | +1.04, 0.089 | −0.85, 0.249 | +0.30, 0.255 |
| ff −40 °C | −0.69, 0.061 | −1.73, 0.047 | +1.85, 0.087 | −1.62, 0.038 | +0.59, 0.117 |
| ss −40 °C | −0.34, 0.150 | −0.91, 0.139 | +1.04, 0.064 | −0.84, 0.128 | +0.30, 0.111 |
| ff 125 °C | −0.54, 0.076 | −1.63, 0.057 | +1.86, 0.046 | −1.45, 0.187 | +0.51, 0.183 |

The step from vmid to vcal_lo (0.14 V) is exponential nearly all the way, so its slope is the
step over its time constant, not a slew; the vcal steps slew at the follower's tail current
into 41.8 pF, the vmid steps through XRTM and the gate. The vmid steps go past vmid by up to
4.4 mV (ff 125 °C) and the vcal steps by up to 1.0 mV (over_<step>_mv in the deck's output), so
a form without an overshoot misses them by that much; at ff −40 °C vmid from vcal_hi comes
within 1 mV while it overshoots (0.96 mV past), hence its short time constant.

## From power-up, with the start-up sequence's preset (2026-12-24)

**Seen:** two faults on the landed design (61b914e: bias and cint of a933ec0, freq_count's
fixed 16-cycle wait). (1) Nothing set vint before the band state: power-up leaves cint at about
1 mV, and the search's first count started 18 cycles after vmid's preset connected, vint at
0.426 V (tt) and 0.354 V (ss −40 °C) against vmid's 0.894 and 0.905 V. (2) 16 cycles after each
step vint was 94 … 486 mV from vcal_lo or vcal_hi; at ss −40 °C band 0 counted 482.9 at vcal_hi
against 565.2 settled (N = 16: under 512, no band holds 800 MHz).

**Fix:** the circuits above, SETTLE 96, and the sequencer presets vint to vmid from the cycle en
rises, through bias, vreg and ring (rtl/seq.sv), so the band state's first count starts 2141
cycles (42.82 µs) after en.

**Run:** the model bench's preset run `preset_<c>` (benches/blockfit.py `preset_deck`,
`PRESET_SCHEDULE`, lengths from model/cal.py) holds pll_loop as the logic does from power-up:
supply from 0 V (200 ns ramp, every node from 0 V, uic), en = 0 and preset 00 until 2 µs, then en
and vmid's preset together, held 2043 cycles (bias 2000, vreg 32, ring VREGWAIT + 1 = 11) + 2
(band_search's first request) + 96 + 512 (the first count); then vcal_lo, vcal_hi, vcal_lo,
vcal_hi, vmid, each 3 + 96 + 512 cycles; hold = 1, pfd_rst = 1, cp_en = 0 as seq holds them (the
earlier run held hold = 0); ref held; 116.2 µs, about 30 s a run. `LANDED_SCHEDULE` (vmid from
the band state, 16 cycles) gives the rows "before". pll_ctrl in Icarus (scratch, 2026-12-24)
takes the first count's base 2141 cycles after en on its pins and puts each preset on its pins
3 cycles after a count's end (4 where band_search skips a neighbour), as the schedule does. The
fit (`fit_preset`) takes the five steps between presets; the rise from power-up is vmid's own
start-up (vint within 1 mV of vmid's level 21.6 … 29.3 µs after en), not fitted. vint at en is the
parameter `vint_powerup_v`.

**Figures** (mV; counts at N = 16 for band 0 at vcal_hi, N = 8 for band 7 at vcal_lo: the
corner's tuning table over the run's vint in each count's window, against vint settled at the
level; c_lo the worse of its two counts; shift the largest |count − settled| over every count,
both bands at vmid too). Before: scratch runs of the same deck with `LANDED_SCHEDULE`
(2026-12-24, schematic; the landed design's rows with 61b914e's analog/ in place of today's),
counts on the tables of docs/runs/params_tt.json and params_ss_temp_-40.json (the fits of the
CI run of 7bc2c25).
After: `signoff sim signoff/pll.toml model --corner tt`, `--corner ss --at temp=125`, `--at
temp=-40`, `--corner ff --at temp=-40`, `--at temp=125` (2026-12-25 00:42 … 01:05Z, the design
as committed with this note: the committed band bank, the detector's mend; schematic with the
ring core extracted; each corner's own fit; the fits are docs/runs/params_*.json), figures
preset_vint_powerup_mv, preset_err_start_mv, preset_err_mean_mv, preset_count_shift.

| run | corner | vint at en | first count: vint − vmid | worst at a count's start | worst mean over a count | band 0 c_hi run / settled | band 7 c_lo run / settled | shift |
|---|---|---|---|---|---|---|---|---|
| landed design, landed schedule | tt 27 °C | 1.014 | −467.7 | 467.7 | 60.7 | 650.0 / 691.8 | 398.8 / 304.4 | 94.4 |
| | ss −40 °C | 0.782 | −551.0 | 551.0 | 214.9 | 482.9 / 565.2 | 356.2 / 146.4 | 248.5 |
| landed schedule, new circuits | tt 27 °C | 0.966 | −469.4 | 469.4 | 9.27 | 692.2 / 692.6 | 306.6 / 304.5 | 5.5 |
| | ss −40 °C | 0.741 | −559.1 | 559.1 | 12.26 | 564.5 / 565.3 | 162.0 / 156.3 | 5.7 |
| new sequence, model bench | tt 27 °C | 0.966 | −0.012 | 0.012 | 0.0044 | 689.93 / 689.93 | 304.43 / 304.43 | 0.007 |
| | ss 125 °C | 0.934 | −0.048 | 0.065 | 0.019 | 560.84 / 560.84 | 235.93 / 235.93 | 0.022 |
| | ff −40 °C | 1.025 | −0.002 | 0.002 | 0.0010 | 894.40 / 894.40 | 454.66 / 454.66 | 0.002 |
| | ss −40 °C | 0.741 | −0.054 | 0.054 | 0.022 | 565.15 / 565.15 | 156.24 / 156.24 | 0.031 |
| | ff 125 °C | 1.359 | −0.002 | 0.002 | 0.0014 | 865.70 / 865.70 | 492.73 / 492.73 | 0.003 |

After: every count starts within 0.065 mV of its level (the largest: vcal_lo from vcal_hi at
ss 125 °C); the first within 0.054 mV of vmid (ss −40 °C), the tail of vmid's own start-up.
(The same figures for vint on the trial bank of docs/failures/band7-low-end-hot.md, runs of
2026-12-24: the presets do not depend on the bank.) Before, vint under the tuning table's lowest point (0.75 V) in the first count
reads the table's edge: those counts are upper bounds (the ring runs slower there, or stops).
At ss 125 °C, tt 125 °C and ff 125 °C vcal_hi (1.306 … 1.310 V) lies above the table's top
point (1.3 V), so the counts at vcal_hi there are lower bounds, in the model's band search too. At ss, band 0's room above 512
at N = 16 is 12.8 % (125 °C) and 12.0 % (−40 °C) of its span settled (8.8 and 8.3 % on the
trial bank, which was not taken for it); at ff, band 7's room below 512 at N = 8 is 6.0 %
(−40 °C) and 2.1 % (125 °C), under the search's 10 % whatever the preset does
(`signoff/pending` band_search_margin_400mhz_ff).
