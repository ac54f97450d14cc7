# The drawn ring core

`ring_core` (four `ring_cell`, eight `cap_bank`, eight dummy buffer inputs) is drawn by three
short Magic Tcl scripts, one block each: `layout/ring_cell.tcl`, `layout/cap_bank.tcl` and
`layout/ring_core.tcl`, which places the two cells and the kit's device generators for the
dummies and draws every wire itself. `make layout` builds them into `build/layout/` (about 4 s);
`make extract` writes Magic's extraction (`signoff extract`, `build/extracted/ring_core.spice`,
capacitance only), and `make netlist` the netlist that `signoff/pll.toml` simulates
(`build/netlist/ring_core.spice`, its `extracted` key): the same extraction with each device's
parallel fingers merged into one instance (`tools/merge_parallel.py`: m, and the kit's mult or
mf so that mismatch draws the whole device's sigma; each node keeps its junction area and
perimeter, and all 453 wiring capacitors stay), 84 transistors and 24 MIM instances in place
of 272 and 56. The drawing has each wide device as fingers (a 22 µm input device as eight of
2.75 µm), and a transient evaluates every instance at every step. Side by side at tt (the
supply bench's search run find_tt27_c, 60 ns at 6.25 ps, 2026-12-23) the merged core gave
820.3124 MHz against 820.3123 MHz and took 135 s against 179 s. Nothing built is committed.
Sign-off of the core alone: `signoff/ring_core.toml` (kind analog: DRC in the kit's KLayout
deck and Magic's full rules, LVS by netgen, the row core_fmax from `benches/core.sp`, on Magic's
own extraction); in `signoff/pll.toml` ring_core is listed with its layout and the merged
netlist, so every transistor bench there simulates the extracted core.

![ring core](plots/ring_core_layout.png)

*docs/plots/ring_core_layout.png, from `tools/layout_png.py` (KLayout, the kit's layer colours).*

## Floorplan

65.6 × 72.0 µm (4727 µm²). Two rows of two cells (23.0 × 12.5 µm each) face a 20 µm channel
between them, the second row turned 180°, so that every link of the ring joins neighbours; each
cell's outputs are its outer pins, and each bank (9.26 × 13.34 µm) sits right behind its
cell's output pin, outside the rows. Every ring node is drawn alike: met3 risers from the pins, a
met4 run, two via3, 28.74 µm pin to pin for all eight nodes (the straight link across the
channel carries a 3.73 µm stub to match); the bank strap is a via3 on the output pin and 7.2 µm
of met4 over the cell; the tap is a 1.0 µm met4 stub whose end is the port (ring_vco's buffers on
n0 and n2, the dummies on n1 and n3). The ring's crossing (cell 3 to cell 0) is one of the links
across the channel and has no extra via. Supplies and controls come in on vertical met3 straps
left (vss, vring, vi, vi_b, vp, vp_b) and right (vss, vring, b0, b1, b2), 1.5 µm for vss and
vring.

Extracted capacitance of each ring node (sum of every capacitor on the net, layout as built by
the scripts, `signoff extract`): 23.2 … 24.3 fF; the spread is 1.07 fF (4.5 % of the mean),
0.37 fF (1.6 %) without the dummies' own gate wiring (0.72 … 0.77 fF on n1 and n3, which the
buffers' hook-up in ring_vco matches on n0 and n2). The wiring the core adds to a node is about
3.4 fF (the schematic estimated 12 fF).

## Extracted against schematic (review L5)

The core bench (`benches/core.sp`: band 0, vint 1.3 V, vp 1.2 V through ctl_comp copies, vring
1.45 V, four buffers; fmax over 10 periods), transistors:

| corner | schematic with its wire estimates | four extracted cells, schematic bank, 12 fF a node ¹ | extracted core | extracted / schematic |
|---|---|---|---|---|
| tt | 1190.3 MHz | 0.911 | 1091.7 MHz | 0.917 |
| ss (125 °C) | 929.1 MHz | 0.922 | 861.8 MHz | 0.928 |
| ff (−40 °C) | 1557.7 MHz | 0.886 | 1391.1 MHz | 0.893 |

¹ The first step (one cell drawn, extracted, four in the ring with the schematic bank and the
schematic's 12 fF node estimate), run with the first form of the core bench (bias and vreg in
it), as a ratio to the schematic in that bench (tt 1189.5, ss 941.9, ff 1564.1 MHz). With the
drawn bank as well it was 0.895 at ss; the drawn core's node wiring (3.4 fF against 12) gave it
back. The 850 MHz mark for band 0's top at ss (926 MHz on the schematic × 0.928 ≈ 859 MHz) was
met, so the bank and cell were not rebalanced.

Runs: the extracted-core column is `signoff run signoff/ring_core.toml` (spec core_fmax,
00:53Z, layout of the committed scripts); the schematic column is the same bench with the
schematic cells of the commit before the drawing (their wire-load estimates still in), run from
`signoff sim signoff/ring_core.toml core --schematic`'s decks; the middle column is a designer's
run on that bench's decks with build/extracted/ring_cell.spice in place of the schematic cell.

What the drawing costs is mostly inside the cell: the kit's fingered devices put about 18 fF on
each latch node (dn, dp) against the schematic's 2 fF estimate, of which about 12 fF is
source-to-drain coupling inside the devices, fixed by their widths.

## Not done

- The ring's own noise (budget_ring_noise, 6.2 ps against 6 ps at tt): twice the length of the
  large TGs was not tried; band 0's top at ss (about 835 MHz in the vco bench on the drawn core)
  leaves no room for it.
- Density and antenna rules are not run by the kind's checks (its notes say so).
