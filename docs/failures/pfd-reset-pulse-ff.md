# PFD reset pulse just under its budget at ff

**Seen:** the PFD's shortest up pulse is 148.5 ps at ff 1.89 V −40 °C (pfd_reset bench), against
the architecture's 150 … 250 ps (192 ps at tt, 241 ps at ss).

**Cause:** the reset delay is an RC of a res_xhigh_po and a gate, plus gates; the kit's
resistor showed no temperature dependence here, so the gates' 2.2 × spread from ss to ff sets
the spread.

**Also:** the narrower of the two pulses sets the floor, since the reset waits for the later
edge; the `wide` latch's extra load on the reference clock skewed the two clocks.

**Fix:** one minimum-width dummy gate (`XMWDN`) on the divider-side clock to balance the two
clocks (a full copy of the `wide` load over-corrected by 4.5 ps), and the reset resistor from
1.87 to 1.92 µm (`analog/pfd.spice`). Up / dn widths (benches/blocks/pfd_reset.sp, schematic,
pump load at code 3): tt 195.0 / 196.1 ps, ss 245.2 / 249.2 ps, ff 151.1 / 151.4 ps, all inside
150 … 250 ps with thin margins (1.1 ps at the ff floor, 0.8 ps at the ss ceiling).
