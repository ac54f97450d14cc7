# cp_int's low clamp spreads by 40 … 70 mV over mismatch

**Seen:** at ff 125 °C the 400 MHz channel (N = 8, band 7) locks at vint 0.768 V, 8 mV above
cp_int's nominal low clamp (0.760 V) and 4 mV above vcal_lo (0.764 V). The clamp's spread had
been estimated by hand at σ 12 … 17 mV. Simulated over 8 mismatch samples
(`benches/blocks/cp_int_clamp.sp --seed 1 … 8`, schematic, 2026-12-23,
docs/runs/cp-int-clamp.md) the low clamp's σ is 40 … 70 mV at tt, ss 125 °C, ff −40 °C,
ss −40 °C and ff 125 °C, its worst sample 0.83 … 0.85 V: above the lowest lock point at
ff −40 °C (0.780 V) and ff 125 °C (0.768 V). The low comparator's own offset was σ 12 mV of that; the
high comparator's σ 8 mV, with a 9.5 mV systematic offset at ss −40 °C.

**Cause:** (1) the comparators' pairs and mirrors were small (w = 2, l = 0.5), and each drove an
inverter that tripped near vdd/2, where the pair's drain had run out of Vds (the high one: its
regular PMOS load's Vsg is 1.17 V at ss −40 °C). (2) The level is ibi / 5 into Rlo, and ibi /
5 was copied through the NMOS reference (XMNR), its copy into the PMOS reference (XMNP) and
that reference (XMPR), each an `m=25` instance: the kit draws one mismatch sample an instance
line whatever its m, so each gives all 25 fingers the draw of one finger of 2 … 4 µm² (σVth
2.4 … 2.9 mV, 4 … 5 % of current at these densities). The bias's ibi (its XMPR and XMPBI,
`m=8`) adds 3 %. Rlo and the 1/5 copy were the smaller part.

**Fix (cp_int):** the comparators' pairs w = 16, l = 2 (lvt for the low one), mirror loads
w = 8, l = 4 (low) and lvt w = 16, l = 8 (high), common-centroid, and a PMOS second stage at the
load's current density in place of the first inverter, so each trips where its mirror is
balanced: offsets σ 1.6 … 1.8 mV (low) and 1.2 mV (high), the ss −40 °C high offset 0.2 mV.
The low level from the clamp's own replica of the NMOS reference column (XMNR's 25 fingers,
XMNRC's cascode, XMNRS's switch, each the same device, one line a finger) into a long-channel
PMOS mirror 5:1, so that it leaves out the PMOS reference and tracks XMNR at every corner (XMNR
runs at the edge of saturation, in triode at 125 °C: a 1/5 copy with a 0.42 µm cascode drew
−5 … +7 % across the corners); Rlo twice its area (two strips a level). Nominal clamp 0.739 …
0.761 V, 3 … 14 mV under vcal_lo. Cost: 12 … 16 µA more from vdd (10 µA of it the replica).

**Not fixed:** the low level's σ is still 41 … 67 mV: XMNR's single draw and the bias's ibi
remain in it. Trial (not in the design): XMNR in cp_int and XMPR / XMPBI in the bias written
one line a finger (the same devices, the same nominal levels): σ 11 … 15 mV at tt, ss −40 °C
and ff 125 °C, vlo / ibi within 1.1 … 1.5 %, the rest ibi's own 2 % (the bias's Rref, w = 0.69,
l = 25, alone about 1.1 %). So a level from ibi cannot reach σ 5 mV with the bias as it is; the
design criterion (lock point − (mean + 3σ) ≥ 10 % of vcal_hi − vcal_lo, about 54 mV) is met
nowhere before or after, and in the trial at tt and ss −40 °C but not at ff 125 °C, where the
lowest lock point sits at the clamp itself.
