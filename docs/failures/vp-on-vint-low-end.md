# With vp resting on vint, the ring stops at the low end of vint's range (review M1's fix)

**Seen:** with Rp || Cp returned to vint_buf (vp resting on vint: a trial wiring, the same two
netlist lines that `analog/pll_loop.spice` now holds: `xvbuf vdd vss en vint vret vint_buf` and
cp_prop's return port on `vret` instead of `vmid`), both
transmission gates lose their drive together as vint falls, and the ring slows and then stops
well inside vint's usable range (0.50 … 1.30 V, docs/blocks.md; vcal_lo, the band search's low
preset, is 0.50 … 0.52 V). Runs: the oscillator as in the loop (bias, vreg, ring_vco with the
extracted core, four buffers with 20 fF, vint_buf on vint and vp on its output), 70 ns from
the operating point, frequency of lo_i_p's last periods:

| corner | band | vint 0.50 | 0.55 | 0.60 | 0.65 | 0.70 V |
|---|---|---|---|---|---|---|
| tt 27 °C | 0 | stopped | one edge after 45 ns | 97 MHz | 166 MHz | 247 MHz |
| tt 27 °C | 7 | | | | 116 MHz | 173 MHz |
| ss −40 °C | 0 | | | stopped | | 86 MHz |
| ss −40 °C | 7 | | | | | about 55 MHz |

With vp at vmid (0.9 V) band 0 ran at 249 MHz at vint 0.50 V, tt (the same deck, vp − vret
= +0.4 V). The model bench's fit with the trial wiring failed on this at once: its tuning run at vint
0.50 V (tune_tt27_v0500) had no edge in its first window.

**Cause:** at vint 0.5 V the large TGs' NMOS gate sits at 0.5 V and their PMOS gates at
vi_b ≈ 0.87 V under vring 1.45 V (ctl_comp at tt), both near threshold; with vp at vmid the
small TGs kept 0.9 V on their NMOS gates and carried the ring. Resting vp on vint takes that
away. The review's estimate (M1) looked at the lock points (0.55 … 1.3 V over the corners,
all with vp at vmid) and not at the band search's presets.

**What it breaks if nothing else changes:** the band search counts at vcal_lo; a stopped ring
gives the divider no clock and the search ends in cal_fail (no divider clock); the tuning
table's 0.5 V points, the vco bench's band ends at vint's low end (vco_low_end) and the
acquisition from a low vint (the ring restarts once the pumps raise vint past about 0.6 V).

**Fix:** vint's usable range is raised to vlo … 1.30 V, vlo = 0.75 V (not a floor under vp, which
would bring back review M1's roaming gain at low vint). vlo is set from
`benches/blocks/vint_low_end.sp` (ring_vco with the extracted core, its four buffers, the real
bias and regulator, vp on vint_buf's copy of vint; each band stepped down from 0.85 V in 25 mV,
each point called running only while its last periods are steady at full swing): no band
stopped at any corner down to 0.45 … 0.5 V; the ring slows instead, by about a decade per
100 mV below 0.65 V at ss −40 °C (band 0: 36.6 MHz at 0.65 V, 10.6 at 0.60, 2.6 at 0.55, 0.59 at
0.50 V), so the 70 ns runs above read slow starts as stops. Taking a band as running where it
runs at 12.5 MHz or more, the highest such floor is 0.625 V (every band at ss −40 °C; 0.525 V
at tt, 0.50 V at ss 125 °C), so 0.725 V keeps the 100 mV asked for; vlo = 0.75 V keeps the
band search's low count and the tuning table's low point off the ring's steep edge (band 7
runs 106 MHz there at ss −40 °C), at no cost to a row: band 7 at vlo runs 343 MHz at ff −40 °C
against the 400 MHz row, and adjacent bands overlap by 97 %.
The bias's vcal_lo, cp_int's low clamp (now from the reference current into a resistor of
Rref's kind, 0.744 … 0.753 V over the five corners, instead of 3/13 vdd), the model's tuning
grid and the vco bench's band ends start at vlo. The vco bench on the extracted core, vp on
vint: band 7 at vlo 108 MHz at ss −40 °C and 343 MHz at ff −40 °C, band 0 at 1.30 V 888 MHz at
ss −40 °C and 1401 MHz at ff −40 °C (`signoff sim signoff/pll.toml vco --corner ss --at
temp=-40` and `--corner ff`, 2026-12-22).

**What the wiring gives where the ring runs** (the same trial at tt 27 °C, 2026-12-22,
`signoff sim signoff/pll.toml model|loop --corner tt --at temp=27` with the trial wiring, schematic with
the extracted ring core, the model bench's tuning grid moved from 0.5 … 1.3 V to 0.65 … 1.3 V
so that every band runs; not a sign-off run):
- loop bench: locked 290 cycles, count error 0, correction 74.1 %, spur −63.5 dBc, static
  phase error 24.7 ps, power 5.81 mW, model agreement 2.5 % (every loop row met; the settling
  run, the drift runs' preset and the step run worked unchanged in kind with vp preset as
  vp − vint);
- model bench: the nine kept cases after the trim at 1.86 … 2.29 MHz and at least 59.7°, no
  trim saturated (codes 1 … 6; before, at tt: 1.84 … 2.31 MHz, 63.5°); over the 72 cases of
  every band and channel (68 with the band search's margin) 1.82 … 2.57 MHz, the trim's need
  0.40 … 2.63 × the nominal Ip; three cases outside the aim of 1.5 … 2.5 MHz and 55°: N = 8,
  bands 0, 1, 2 (2.23 MHz 53.9°, 2.13 MHz 54.0°, 2.57 MHz 58.2°), at code 0 or 1. Kvp at the
  lock points 131 … 318 MHz/V, Kvi (vp riding on vint) 800 … 1980 MHz/V;
- jitter 8.71 ps at tt (ring 5.22, vreg 5.56, bias and vmid 3.45, ctl_comp vi copy 1.66,
  vint_buf 1.49, pumps 0.89 ps; before 9.10 ps);
- wake 0.82 µs at tt (the row is judged at ff 125 °C).
So the fix holds at tt once the low end is settled; cp_int's Ii (about 0.67 × in the review)
is not yet set: the lowest margins are at N = 8 in the fastest bands.
