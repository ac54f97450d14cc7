# cp_int's clamp levels over mismatch, before and after the larger clamp (2026-12-23)

**What was run.** `benches/blocks/cp_int_clamp.sp` (cp_int with ibi from the bias, en on, vcp
a bench source ramped at 5 mV/µs up and down through each clamp, dn on for the low clamp and up
on for the high one) with `benches/sim_block.sh [--seed N] --out DIR DECK CORNER TEMP`, at tt
27 °C, ss 125 °C, ff −40 °C, ss −40 °C and ff 125 °C (each corner's own vdd and res/cap corner),
once without mismatch and once with the kit's mismatch for each seed 1 … 8 (`.option seed=N`,
as sign-off's samples), schematic (every cell its netlist, the ring core's extraction; the deck
holds only bias and cp_int), two runs at a time, 2026-12-23 17:51 … 18:00Z.
- before: cp_int of commit a933ec0 (`git show a933ec0:analog/cp_int.spice`), run folders
  build/dev/cp_int_clamp_before/CORNER_TEMP[_seedN]
- after: cp_int as it is now, build/dev/cp_int_clamp_after/…
- trial (not the design): the after set's cp_int with the NMOS reference XMNR, and the bias's
  loop device XMPR and its ibi copy XMPBI, each written as one instance line a finger in place
  of `m=25` / `m=8` (the same devices and the same nominal values; the kit draws one mismatch
  sample an instance line, so `m=` gives all fingers one draw), at tt, ss −40 °C and ff 125 °C:
  build/clamp/sets/split/…

The statistics are `python3 benches/clampstats.py SETDIR --params docs/runs/params_*.json`:
nominal (no mismatch), mean and σ (n − 1) over the 8 seeds, and the worst of the 8 (the highest
low level, the lowest high level). The level is the mean of the rising and falling ramp's
half-current points (the comparator's lag behind the ramp taken out). Eight samples give σ to
about ±25 %, and the before and after sets do not share draws (the kit's draws follow the
instance lines, and the after netlist has more of them), so sample k of one set is not sample k
of the other. One start of the after set's operating point was solved again with gmin stepping
off (ss −40 °C, nominal) and one with source stepping as well (ff 125 °C seed 7: the bias's
ladder at ll 13.9 V, fb2 −3.7 V before); every other start passed at once; none was refused.

## Low clamp (dn off below), V

| corner | before: nominal | mean | σ (mV) | worst | after: nominal | mean | σ (mV) | worst | trial σ (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt 27 °C | 0.7443 | 0.7416 | 55.5 | 0.8318 | 0.7390 | 0.7439 | 54.5 | 0.8200 | 12.5 |
| ss 125 °C | 0.7520 | 0.7527 | 43.1 | 0.8285 | 0.7503 | 0.7539 | 44.4 | 0.8153 | |
| ff −40 °C | 0.7482 | 0.7424 | 67.3 | 0.8470 | 0.7416 | 0.7477 | 64.0 | 0.8408 | |
| ss −40 °C | 0.7528 | 0.7442 | 69.9 | 0.8466 | 0.7460 | 0.7528 | 66.7 | 0.8465 | 14.9 |
| ff 125 °C | 0.7603 | 0.7620 | 39.8 | 0.8378 | 0.7610 | 0.7639 | 40.8 | 0.8243 | 10.9 |

vcal_lo (nominal) is 0.7517 / 0.7610 / 0.7551 / 0.7565 / 0.7644 V: the nominal low clamp lies
3.4 … 13.5 mV under it after (3.7 … 9.0 mV before). Over the 8 samples vcal_lo itself has
σ 7.9 … 8.5 mV and a mean 9 … 11 mV above its nominal value (the bias; the before set).

What makes the low level's spread (σ over the same 8 samples each):

| corner | low comparator's offset, before → after (mV) | vlo / ibi, before → after (%) | ibi (%), before / after | trial: vlo / ibi, ibi (%) |
|---|---|---|---|---|
| tt 27 °C | 11.9 → 1.6 | 7.9 → 7.2 | 3.2 / 2.8 | 1.1, 1.9 |
| ss 125 °C | 12.0 → 1.8 | 6.4 → 5.6 | 3.0 / 2.7 | |
| ff −40 °C | 12.1 → 1.7 | 9.4 → 8.5 | 3.3 / 2.8 | |
| ss −40 °C | 12.3 → 1.7 | 9.7 → 9.0 | 4.1 / 3.5 | 1.1, 1.9 |
| ff 125 °C | 11.8 → 1.7 | 5.9 → 5.1 | 2.5 / 2.4 | 1.5, 2.0 |

vlo / ibi is what the copy of the reference and Rlo add to the bias's current; with XMNR (one
mismatch draw for its 25 fingers) in the chain it is 5 … 10 % before and after alike, and with
the fingers drawn one by one (trial) 1.1 … 1.5 %. The rest of the trial's σ is ibi itself
(1.9 … 2.0 %: the bias's Rref, its loop's offset and its copy).

## High clamp (up off above), V

| corner | before: nominal | mean | σ (mV) | worst | after: nominal | mean | σ (mV) | worst | comparator's offset σ, before → after (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt 27 °C | 1.3870 | 1.3817 | 6.9 | 1.3690 | 1.3853 | 1.3855 | 7.4 | 1.3770 | 7.8 → 1.2 |
| ss 125 °C | 1.3165 | 1.3116 | 6.8 | 1.2990 | 1.3160 | 1.3163 | 7.1 | 1.3080 | 7.9 → 1.2 |
| ff −40 °C | 1.4570 | 1.4515 | 7.1 | 1.4385 | 1.4544 | 1.4548 | 7.7 | 1.4460 | 8.1 → 1.2 |
| ss −40 °C | 1.3250 | 1.3193 | 7.6 | 1.3057 | 1.3157 | 1.3162 | 7.1 | 1.3080 | 8.6 → 1.2 |
| ff 125 °C | 1.4520 | 1.4466 | 6.9 | 1.4340 | 1.4547 | 1.4550 | 7.8 | 1.4460 | 7.8 → 1.2 |

The high level's σ is now its divider's (thirteen res_xhigh_po segments of 0.35 × 5 µm, about
3.5 % each): 10/13 vdd moves by about 7 mV σ. At ss −40 °C the comparator's systematic offset
was 9.5 mV before and is 0.2 mV after.

Sharpness and lag (nominal runs, after; before in brackets): 10 … 90 % of the current within
0.05 … 0.6 mV (one ramp step is 0.5 mV) at both clamps (0.02 … 0.74); rising less falling point
2.3 … 3.6 mV on the low clamp (0.06 … 0.55) and 2.3 … 3.1 mV on the high one (0.08 … 0.14),
the larger comparators' lag behind 5 mV/µs, taken out of the level by the mean. Parked, the
low comparator's trip puts −0.4 … −1.5 fC onto vcp (−0.4 … −0.5 fC before), under 40 µV on
cint. vdd's current (bias and cp_int, dn clamped off): 171.7 / 162.5 / 193.9 / 137.7 /
225.3 µA against 158.1 / 150.4 / 178.0 / 125.7 / 209.0 µA before (+12.1 … +16.3 µA).

## Against the lowest lock point

The lowest channel, 400 MHz (N = 8), locks where the band that the band search keeps runs
400 MHz with vp at rest on vint. From the model's fitted tuning tables of an earlier CI run
(docs/runs/params_*.json: the model bench on the drawn core, commit 7bc2c25, 2026-12-22), with
the band search run on the model's counts (model.cal.band_search) and the vint from the model's
own surface (Params.vint_for; a straight line between band 7's first two points at dvp = 0
gives the same within 1 mV): tt band 7 0.876 V, ss 125 °C band 3 0.911 V, ff −40 °C band 7
0.780 V, ss −40 °C band 2 0.899 V, ff 125 °C band 7 0.768 V (kept by the search's fallback,
without its margin; at ff −40 °C likewise). Over N = 8 … 16 it is the lowest at every corner but
ss 125 °C, where N = 9 locks at 0.908 V. The committed band bank is the one of these tables (a
larger bank that moved them up was tried and not taken: `docs/failures/band7-low-end-hot.md`);
the fits of 2026-12-25 give the same 400 MHz lock point at ff 125 °C, 0.768 V.

**Criterion:** at every corner and temperature, lock point − (low clamp's mean + 3σ) ≥ 10 % of
(vcal_hi − vcal_lo) (the band search's margin), 53.7 … 54.3 mV from the same tables.

| corner | lock point (V) | need (mV) | margin before (mV) | margin after (mV) | margin, trial (mV) |
|---|---|---|---|---|---|
| tt 27 °C | 0.876 | 53.7 | −31.9 | −31.3 | +105.2 |
| ss 125 °C | 0.911 | 54.3 | +29.4 | +24.0 | |
| ff −40 °C | 0.780 | 53.9 | −164.3 | −159.9 | |
| ss −40 °C | 0.899 | 54.2 | −55.2 | −54.3 | +113.6 |
| ff 125 °C | 0.768 | 54.2 | −113.0 | −118.1 | −19.0 |

The criterion is not met at any corner, before or after. With the reference's fingers drawn one
by one (trial) it is met at tt and ss −40 °C and missed at ff 125 °C by 73 mV, where the lock
point itself sits at the clamp.

## The rest of cp_int

`benches/blocks/cp_mismatch.sp` (schematic, 2026-12-23 18:08 … 18:42Z, run folders
build/dev/cp_mismatch_after/CORNER[_TEMP]; the design of a933ec0 at tt only, build/dev/
cp_mismatch_before/tt, which gave the same int figures to the last digit printed):

| figure | tt | ss 125 °C | ff −40 °C | ss −40 °C | ff 125 °C |
|---|---|---|---|---|---|
| int_iup_ua / int_idn_ua (vcp 1.20 V) | 2.395 / 2.541 | 2.142 / 2.398 | 2.806 / 2.915 | 2.040 / 2.125 | 2.968 / 3.478 |
| int_mismatch_pct (0.80 … 1.30 V; at most 20) | 5.96 | 11.35 | 3.87 | 4.10 | 15.93 |
| int_idn_at_0v70_ua / int_iup_at_1v50_ua | 9e-6 / 1.1e-5 | 2.6e-4 / 9.3e-4 | 8e-6 / 6.7e-6 | 8e-6 / 3.6e-6 | 2.8e-4 / 7.7e-3 |
| int_vlo_v / int_vhi_v | 0.738 / 1.385 | 0.750 / 1.316 | 0.741 / 1.454 | 0.745 / 1.316 | 0.760 / 1.454 |
| park_int_ua (en = 0, up on) | 4.0e-5 | 2.3e-3 | 1.9e-6 | 6.9e-12 | 0.085 |

Ii and the up / dn ratio are those of the model's fitted tables (docs/runs/params_*.json:
ii_up_a, ii_dn_a) at every corner. (In the clamp deck the design of a933ec0 gave 2.69 µA of dn
current at ff −40 °C against 2.92 µA now and in the fitted table; its other corners agree to
0.1 %. Not looked into further.)

Pump bench: `signoff sim signoff/pll.toml pump --corner tt -j 2` (8 mismatch samples,
2026-12-23 17:41 … 17:51Z, schematic): static_phase_error_mismatch met, 0.28 … 20.54 ps (at
most 150 ps; the fault's note gives 0.7 … 27.1 ps for the design of 2026-12-22). The planted fault
tests/faults/cp_int_sink_gate_on_cascode_bias.patch applies (one line of offset) to the new
cp_int.spice, and the pump bench on a patched copy of the project (the same command,
2026-12-23 18:45 … 18:58Z) missed the row as it should: 2407.7 … 3146.3 ps, 8 of 8 samples
outside.

## Not run

The trial at ss 125 °C and ff −40 °C; more than 8 samples; a sample set that shares draws
between before and after; the deck at the crossings of supply, temperature and res/cap; the
pump bench at ss and ff; every other sign-off bench that holds cp_int (model, loop, supply,
settling), which now see its comparators' larger gates on vcp (about 0.4 pF at 1.5 V from the
ramp's current past the clamp, 0.1 pF before, beside cint's 40 pF) and its 12 … 16 µA more
from vdd.
