# ctl_comp's complement flattens above about 0.95 V (review M1, the contributing cause)

**Seen:** the complement vctl_b of `analog/ctl_comp.spice` follows vring − vctl with a slope
of −0.8 … −1.2 only over vctl ≈ 0.55 … 0.9 V; above about 0.95 V it flattens to about −0.2 at
1.35 V, and at 0.5 V it is −0.3 … −0.7 (DC sweeps of the cell loaded as
`benches/blocks/ctl_comp_dc.sp` loads it, vp tied to vctl, 10 mV steps, schematic with the
extracted ring core; local slope in brackets):

| vctl (V) | 0.5 | 0.7 | 0.9 | 1.1 | 1.3 | 1.35 |
|---|---|---|---|---|---|---|
| tt 27 °C | 0.866 (−0.59) | 0.695 (−0.94) | 0.512 (−0.86) | 0.381 (−0.43) | 0.318 (−0.23) | 0.308 (−0.20) |
| ss 125 °C | 0.931 (−0.69) | 0.763 (−0.87) | 0.596 (−0.80) | 0.465 (−0.46) | 0.396 (−0.26) | 0.384 (−0.23) |
| ff −40 °C | 0.837 (−0.44) | 0.665 (−1.02) | 0.468 (−0.91) | 0.335 (−0.41) | 0.277 (−0.21) | 0.267 (−0.18) |
| ss −40 °C | 0.712 (−0.26) | 0.566 (−0.95) | 0.382 (−0.85) | 0.269 (−0.34) | 0.221 (−0.17) | 0.213 (−0.15) |

**Cause:** the NMOS transconductor's drain is the output, so with vctl_b ≈ vring − vctl it
must leave saturation near vctl = (vring + Vtn)/2: at 0.978 V tt, 1.000 V ss, 0.975 V ff and
0.944 V ss −40 °C (operating points of those sweeps), whatever its size. At the low end the
standing resistor's 2.4 … 2.9 µA rivals the NMOS near its threshold. The device pair itself
cannot give the slope at the top: with the NMOS held saturated by a bench current copy (a
diagnostic, not a circuit), vctl_b would have to reach 0.124 / 0.232 / 0.070 / −0.018 V at
1.35 V (tt / ss / ff / ss −40 °C) with 0.28 … 0.56 mA a copy; at ss −40 °C the pair's
threshold difference (PMOS lvt 0.69 V against NMOS lvt 0.53 V) puts the aim below ground.

**What it does to the loop:** ring_vco with its four buffers, band 0, vring at 1.45 V, vp
riding on vint, frequency over 8 periods after 12 ns (32 ns transients): d f/d vint with the
cell against an ideal complement on both copies is 847 against 1032 MHz/V at vint 1.2 V, ss
125 °C, and 704 against 1248 MHz/V at ss −40 °C (0.83 and 0.58 of the ideal); Kvp/Kvi at
vint 1.2 V (vp = vint ± 0.05 V) is 0.23 with the cell against 0.20 ideal at ss 125 °C and 0.27
against 0.26 at ss −40 °C (the ideal ss −40 °C runs had not quite settled: about ±30 MHz/V on
its Kvp). So once vp rests on vint both copies flatten alike and the gains' ratio holds; what
the flattening costs is integral gain at the slow corners' lock points and band 0's top at ss
(908 against 1000 MHz at vint 1.35 V).

**Tried:** a standing resistor three times longer (fixes the 0.5 V end to −0.5 … −0.9, top
unchanged; the vi copy then settles in 38 … 55 ns instead of 25 … 32 after a 0.4 V step); a
split transconductor with a resistive level shift (slope held to about 1.05 V, but the vp
copy's bandwidth fell to 51 MHz at ss and its noise rose by about 65 % at tt); diode level
shifts and an NMOS follower (each made the slope worse). Runs: scratch decks of the cell and
of ring_vco at tt, ss, ff and ss −40 °C, schematic.

**Decision:** the cell stays. The loop does not need the slope: the model and the loop bench
take Kvi and Kvp at each lock point from transistor runs of the real cell (the tuning tables,
the vco bench's Kvp/Kvi at the lock point), and with vp resting on vint (review M1's fix,
built as vint_buf and not yet wired: docs/failures/vp-on-vint-low-end.md) the ratio the trim
depends on holds. The requirement that it "follow vctl with a slope near −1 over vint's whole
range" is answered by this reason, not met.
