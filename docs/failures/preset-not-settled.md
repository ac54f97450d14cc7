# vint's presets do not settle within the band search's wait

**Seen:** the model bench's preset run (benches/blockfit.py `preset_<c>`: pll_loop with the ref
held and both pumps parked, vint preset vmid, vcal_lo, vcal_hi, vcal_lo, vcal_hi, vmid, 12.8 µs
each; schematic, main at 61b914e, development fits of 2026-12-23 in build/dev/fits/). Time for
vint to come within 1 mV of its level, against SETTLE's 128 cycles (2.56 µs):

| corner | vmid → vcal_lo | vcal_lo → vcal_hi | vcal_hi → vcal_lo | vcal_hi → vmid |
|---|---|---|---|---|
| tt 27 °C | 3.28 µs | 5.48 µs | 5.38 µs | 1.67 µs |
| ss 125 °C | 4.50 µs | 5.92 µs | 6.76 µs | 3.14 µs |
| ff −40 °C | 2.44 µs | 5.22 µs | 4.26 µs | 0.80 µs |
| ff 125 °C | 2.37 µs | 3.49 µs | 3.59 µs | 0.77 µs, after a 9.8 mV undershoot |
| ss −40 °C | 5.26 µs | 9.52 µs | 9.76 µs | not within 20 % of the way in 12.8 µs |

vcal_lo's and vcal_hi's followers slew cint's 40 pF at 0.09 (ss −40 °C) … 0.35 V/µs (ff
125 °C), and their 1.8 pF output capacitors share charge with cint at the connection (vint
jumps about 20 mV). At ss −40 °C from vcal_hi toward vmid, vmid holds 0.9055 V while cint's vmid
preset gate (NMOS 3/0.35 ‖ PMOS 8/0.35) rises from 58 kΩ at vint 1.25 V to 506 kΩ at 1.06 V:
vint is at 1.05 V after 12.8 µs. At ff 125 °C the same connection kicks vmid to 1.008 V, then it
sags to about 0.88 V, and vint undershoots vmid by 9.8 mV.

**Effect:** with SETTLE at 128 the model's counts over the fitted trajectories are up to 7
counts short at vcal_hi (tt, ss 125 °C, ff −40 °C; no kept band moved there). The fit refuses
ss −40 °C (no step into vmid comes near it) and ff 125 °C (its closed form cannot undershoot:
10.06 mV off in the last 20 % of the way, bound 10 mV), so the model bench has no parameters
at either.

**Fix:** the followers (analog/bias.spice), cint's lvt preset gates and XRTM
(analog/cint.spice) and SETTLE's reset value 96 (docs/failures/preset-slew.md). The preset run
now starts from power-up and steps vint as the sequencer and the band search do; every count of
it starts within 0.07 mV of its level at the five corners, and the fit holds at every corner
(preset-slew.md, "From power-up").
