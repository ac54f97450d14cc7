# Band 7's bottom is too high at ff 125 °C for the 400 MHz channel (open; a larger bank tried and not taken)

**State:** open. The bank below (twice the switched capacitance, keepers on the off plates) moved
band 7 down as intended, but band 0's top at ss fell with it, so the band search's 10 % margin
for 800 MHz at ss was lost (the model bench's `search_room_min_pct` on that bank: 8.60 at
ss 125 °C, 8.16 at ss −40 °C, against 10; N = 16, band 0; `signoff sim signoff/pll.toml model
--corner ss`, 2026-12-24, extracted core) where the committed bank holds it (band 0 settled at
vcal_hi counts 563 at ss 125 °C and 568 at ss −40 °C). The committed bank (2 × 2 µm units, no
keepers) stays; the 400 MHz channel at ff 125 °C keeps band 7 by the band search's fallback,
without its margin (`signoff/pending`). A bank that holds both ends needs band 7's bottom at
ff 125 °C at most about 328 MHz with band 0's top at ss at least about 859 MHz (ss 125 °C) and
868 MHz (ss −40 °C) at vcal_hi; not drawn yet. The trial's figures and changes follow.

**Seen:** band 7 ran 375.4 MHz at vint = vlo = 0.75 V and 1091.4 MHz at 1.30 V at ff 1.89 V
125 °C (`docs/runs/params_ff_temp_125.json`, the model bench's tuning table of an earlier CI run;
the vco bench at that corner on the committed core, 2026-12-23: 373.2 / 1098.0 MHz). So 400 MHz
(N = 8) locked at 0.768 V, 13 mV above cp_int's low clamp (about 0.755 V), and the band search
kept band 7 without its 10 % margin: for the 400 MHz channel `model/cal.py` has_margin asks
f7(0.75 V) ≤ (4000 MHz − f7(1.30 V)) / 9 = 323 MHz. The vco rows judged the low end at ff −40 °C
only (342.8 MHz), though near threshold the fast process runs fastest hot.

**Cause:** the band bank moved band 7 only 1.33 × below band 0 at that point (497.7 / 375.4 MHz),
with 7 × 2 × 2 µm MIM units a node (51 fF at the kit's low-capacitance corner, which ff takes).

**Arithmetic:** taking a band's period as T = T0 + k C at a fixed vint, the bank added 0.655 ns
to band 0's 2.009 ns at ff 125 °C, 0.75 V. Band 7 at 300 MHz (3.33 ns, so that 400 MHz locks
near 0.84 V) needs 1.32 ns: about twice the switched capacitance. What that costs is band 0's
top at ss 125 °C, 876.9 MHz against the 840 MHz asked: an off bit loads its node with its bottom
plate's capacitance to everything but the node (the MIM, 5 … 10 times larger, is in series), so
the off-state load grows with the plates, not with the MIMs. Scratch runs of the vco bench's
points on the extracted core (ss 125 °C, band 0 at 1.30 V, 877.3 MHz with the committed core,
2026-12-23): 5 fF more on every node 852.5 MHz (0.57 % a fF, so 840 MHz leaves about 7 fF); every
MIM twice the area with the same plates 875.0 MHz; with the switches twice as wide as well
861.2 MHz; with the plates' parasitics 1.6 × as well 850.8 MHz. So the bank was redrawn for the
least plate per fF (trial; `analog/cap_bank.spice`, `layout/cap_bank.tcl` and
`layout/ring_core.tcl` as they stand in commit 61b914e are the committed bank):
- one wide MIM a bit (7.0 × 4.7, 7.0 × 2.35 and 4.1 × 2.0 µm of capm, 57.6 µm² a node, 2.06 ×
  the units' 28 µm²): less plate perimeter (its fringe to the substrate is most of a plate's
  capacitance) per fF than 2 × 2 µm units;
- switches 1.5 × as wide, not 2 ×: 0.75 / 1.5 / 3 µm, R*C about 36 ps at tt against the 1.25 ns
  period; going back to 0.5 / 1 / 2 µm would give back 5 MHz at ss;
- the two banks of a cell, whose nodes are in antiphase, face each other with their plate
  contacts: 0.85 µm apart their plates' coupling (1.5 fF, doubled by the antiphase) cost band 0
  14 MHz at ss (scratch run with it taken out); the node pin moved from 2.86 to 3.66 µm in the
  bank, which puts the pair 2.01 µm apart (`layout/ring_core.tcl`: 4 MHz back);
- capm 6 % under the first drawing's 61.3 µm² (5 MHz back at ss, band 7 at ff 125 °C at 292
  instead of 284 MHz in the scratch runs).
The keepers of `docs/failures/cap-bank-off-plates.md` cost 0.4 % more (their wells and node line
about 2 fF a node). The bank is 9.26 × 15.75 µm (13.34 before); the core 65.7 × 76.8 µm.

**Result** (the vco bench, `signoff sim signoff/pll.toml vco --corner tt | ss | ff`, whose runs
include ss −40 °C and ff 125 °C, 2026-12-23, extracted core, vp on vint; MHz at vint 0.75 / 1.30 V;
the margin is has_margin's test for 400 MHz in band 7: f7(0.75) against (4000 − f7(1.30)) / 9,
and f7(1.30) against (4000 − f7(0.75)) / 9):

| corner | band 7 | band 0 | overlap | 400 MHz margin, low / high side | before: band 7, band 0 at 1.30 V |
|---|---|---|---|---|---|
| tt | 177.5 / 643.9 | 320.4 / 1063.2 | 94.7 % | 177.5 ≤ 372.9 / 643.9 ≥ 424.7 | 235.7 / 815.4, 1096.0 |
| ss 125 °C | 130.2 / 486.4 | 252.0 / 850.9 | 94.0 % | 130.2 ≤ 390.4 / 486.4 ≥ 430.0 | 174.9 / 619.9, 876.9 |
| ff −40 °C | 264.0 / 878.5 | 446.1 / 1362.7 | 94.8 % | 264.0 ≤ 346.8 / 878.5 ≥ 415.1 | 346.8 / 1105.7, 1401.2 |
| ss −40 °C | 78.0 / 469.3 | 162.1 / 860.3 | 96.2 % | 78.0 ≤ 392.3 / 469.3 ≥ 435.8 | 105.9 / 609.2, 887.3 |
| ff 125 °C | 288.1 / 889.1 | 474.4 / 1323.3 | 94.9 % | 288.1 ≤ 345.7 / 889.1 ≥ 412.4 | 375.4 / 1091.4, 1361.3 |

Before: band 7 from the model bench's tuning tables of an earlier CI run
(`docs/runs/params_*.json`), band 0 at 1.30 V from the CI run of 3d8d5c4 (README) and at ff 125
°C from the vco bench on the committed core (2026-12-23). The vco bench reads each point 10 ns
after the ring's start (up to about 3 % low, `benches/vco.sp`).

The 400 MHz channel's lock point, from the model bench's tuning runs alone (blockfit's osc_deck
on its schedule, vp on vint, linear between the grid's points; scratch runs tune_<corner>_v* of
2026-12-23, extracted core), in the band nearest 400 MHz at vmid: band 7 at 0.850 V at ff 125 °C
(0.768 V before) and 0.848 V at ff −40 °C; band 4 at 0.897 V at tt, band 1 at 0.904 V at ss and
0.911 V at ss −40 °C. At ff 125 °C it is 95 mV above cp_int's low clamp (about 0.755 V), so
55 mV plus 3 σ of the clamp holds for σ up to 13 mV.

What else moved (extracted core, 2026-12-23): core_fmax 1059.3 / 835.7 / 1350.8 MHz at tt / ss /
ff (1091.7 / 861.8 / 1391.1 before; `signoff run signoff/ring_core.toml`, SIGNOFF PASS). The
800 MHz lock point in band 0 rose 15 … 38 mV: 1.040 V tt, 1.241 V ss, 0.906 V ff, 1.214 V ss
−40 °C, 0.941 V ff 125 °C (1.018, 1.212, 0.891, 1.176, 0.923 V before), Kvp / Kvi there 225 / 1184,
139 / 829, 415 / 2270, 111 / 715, 298 / 1670 MHz/V (ratio 0.190, 0.167, 0.183, 0.156, 0.178;
0.171 … 0.184 before). vint's low end (review N1, `docs/failures/vp-on-vint-low-end.md`): band 7
at ss −40 °C runs 16.7 MHz at 0.650 V and 9.3 MHz at 0.625 V, so the lowest vint at which it runs
12.5 MHz or more is 0.650 V on the deck's 25 mV grid (about 0.638 V between the points), 100 mV
under vlo; band 0 there 0.625 V (19.6 MHz), as before (`benches/blocks/vint_low_end.sp` at
ss −40 °C, its band loop cut to band 7, and to band 0, in a scratch copy, 2026-12-23).

**The trial's bank** (`analog/cap_bank.spice`; the layout scripts drew the same devices, the
bank 9.26 × 15.75 µm, the two banks of a cell with their plate contacts 2.01 µm apart):

```
XC0 node bt0 sky130_fd_pr__cap_mim_m3_1 w=4.1 l=2
XC1 node bt1 sky130_fd_pr__cap_mim_m3_1 w=7 l=2.35
XC2 node bt2 sky130_fd_pr__cap_mim_m3_1 w=7 l=4.7
XS0 bt0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XS1 bt1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XS2 bt2 b2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XP0 bt0 b0 node node sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1 bt1 b1 node node sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2 bt2 b2 node node sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
```

XP0 … XP2 are the off plates' keepers (a least-size PMOS from each bottom plate to its node,
gate on the bit: with the bit off the plate follows its node, with it on the PMOS is off). With
them, two starts of the 24 off plates at 0.2 V and at 1.2 V ran 0.02 MHz apart after 280 ns at
tt, band 0, vint 1.0 V, against 1.1 MHz without (scratch runs of the vco bench's oscillator,
extracted core, 2026-12-23); they cost band 0 0.4 % at ss 125 °C. They go with the bank
(`signoff/pending` cap_bank_off_plates).
