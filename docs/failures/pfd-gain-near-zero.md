# Detector and pumps: twice the gain near zero offset

**Seen:** pll_loop on transistors (reference through 50 Ω and its kit buffer, PFD, both pumps at
trim 3, cint, vint_buf, bias; the divider's output from a source through a kit buf_2 at a fixed
offset) put out about twice the charge per ps of offset within ±50 ps of zero as away from it,
and the loop locks inside that steep part. `benches/pfdgain.sp` (`benches/pfdgainmeas.py`)
measures it: nine offsets at the detector's inputs (−400 … +400 ps), each pump's charge per
reference cycle (cycles 5 and 6 of a run; the integral pump's as Cint × vint's change, the
proportional pump's as the charge through Rp plus Cp's), the up and dn widths. `gain_ratio` is
the slope between −50 and +50 ps over the mean of the two far slopes (−400 … −100 and
+100 … +400 ps); `pfd_step` is (up − dn − dt) at +400 ps less the same at −400 ps; `pfd_gain` the
slope of (up − dn) against dt between −50 and +50 ps.

Before (`signoff sim signoff/pll.toml pfdgain --corner tt,ss,ff`, schematic, 2026-12-24,
build/signoff/pfdgain_before; 4 min 54 s for the three beside each other):

| corner | int gain_ratio | int far (dn / up), µA | prop gain_ratio | prop far (dn / up), µA | pfd_gain | pfd_step, ps |
|---|---|---|---|---|---|---|
| tt | 2.74 | 2.42 (2.58 / 2.25) | 2.08 | 62.2 (68.6 / 55.7) | 1.38 | 69.9 |
| ss | 2.53 | 2.35 (2.62 / 2.09) | 1.87 | 59.2 (63.5 / 54.9) | 1.44 | 96.9 |
| ff | 2.81 | 2.64 (2.86 / 2.43) | 2.55 | 68.6 (75.7 / 61.6) | 1.37 | 59.0 |

The 25 ps segments next to zero reached 3.5 (tt) and 4.4 (ff) times the far gain for the
integral pump.

**Cause: the detector's edges were too slow for its own shortest pulse.** The output drivers
(`pfd_drv`: 0.84 / 1.65 then 2 / 4) had been sized for 10 … 20 fF; each output now carries
cp_prop's 20 µm PMOS steering gate or its 20 µm dummy, a 7 µm NMOS gate, cp_int's 2 µm and 1 µm
gates and the route, about 70 fF. Inside the flip-flop, y fell through a stack whose ab device
was 1 µm wide, and q (one 0.84 / 1.65 inverter) drove the first driver stage, the TG and, through
it, the 2 / 4 complementary driver. A pulse of the reset's minimum width (about 180 ps at tt)
ended before its nodes had reached their full swing; a pulse that leads by 100 ps or more
reaches it. A node that has not finished rising starts its fall from lower down and falls
earlier, so the lagging pulse ends early and the leading one late, by an amount that grows from
zero at coincidence to its full size about 100 ps away: the leading pulse is longer than the
offset plus the lagging one, and the step sits across zero.

Shown by probing the detector's nodes (scratch deck of pump.sp's circuit, tt, 2026-12-24, the
cycle at 30 ns, source offset +200 ps so that up leads by 188 ps):
- the lagging flip-flop's q peaked at 1.63 V and the lagging dn output at 1.69 V (1.80 V
  supply); the leading ones reached 1.83 and 1.84 V; c (the TG's far side) 1.55 against 1.82 V;
- from y's rise to the output's fall: 165 ps for the lagging dn, 191 ps for the leading up; from
  y's fall to the output's rise 224 … 243 ps (q rose 84 … 94 ps after y, with a long tail);
- y itself rose 4.6 ps later in the leading flip-flop (its keeper had flipped).

And by a diagnostic deck in which the flip-flops were replaced by sources (50 ps edges, pulses
of 180 ps plus the offset) feeding the real drivers and pumps (development runs, tt): with the
old drivers the output widths still stepped by 3 ps and the integral pump's gain ratio was
1.17, its segment next to zero 1.34 of its side's far gain; with drivers of 2 / 4 and 4 / 8 the
widths were the offset plus a constant and the ratios 0.99 (both pumps; 1.00 / 0.98 at ss, 0.98
/ 0.98 at ff). So the pumps' switching is not the cause. The pumps' own up / dn difference away
from zero (the dn side's far gain 10 … 25 % above the up side's, integral and proportional, at
every corner, also with the source-driven detector) is a separate property of the pumps.

**Fix** (`analog/pfd.spice`): every node of the shortest pulse reaches its full swing, and the
reset window is kept by taking a gate delay off the pulse instead of letting slow edges do it.
Lines that changed:
- `pfd_drv`: `XI1` 0.84 / 1.65 → 2 / 4, `XI2` 2 / 4 → 4 / 8, `XTGN` 0.84 → 2 µm, `XTGP` 1.65 →
  4 µm, `XI4` 2 / 4 → 4 / 8 (junction areas with them);
- `pfd_ff`: `XMNY1`, `XMNY2` 2 → 4 µm, `XMNY3` 1 → 4 µm; `XMPYA` 4 → 6 µm;
- `pfd_ff`: `XIQ y q pfd_inv 0.84 / 1.65` replaced by `XDL1`, `XDL2` (two minimum inverters, y to
  yd), `XIQ yd y q0 pfd_nor2 wn=1 wp=4`, `XIQ1 q0 q1 pfd_inv 1.5 / 3`, `XIQ2 q1 q pfd_inv 4 / 8`,
  with wire loads `Cq0`, `Cq1`, `Cyd` of 1 fF: q rises two inverter delays after y falls and
  falls as soon as y rises, with sharp edges, and y carries a light load;
- `pfd`: `XIB` 1.5 / 3 → 3 / 6 (the RC's capacitance, and ab driven fast), `XRD` 1.92 → 1.44 µm.

**Trials** (development runs of the scratch deck `build/dev/pfd_trial/quick.sp`: pfdgain.sp's
circuit, seven offsets, cycles 2 and 3; "all" is the slope from −50 to +50 ps over the mean far
gain, int / prop; pfd_reset.sp widths as up / dn; schematic, 2026-12-24):

| trial | change (from the one before unless said) | tt all | pfd_reset tt / ss / ff, ps |
|---|---|---|---|
| 1 | drivers 1.3 / 2.6 and 4 / 8, TG 1.3 / 2.6, XIQ 1.3 / 2.6, XMNY3 2 µm | 1.34 / 1.29 | |
| 4 | XIQ 2 / 4, XMNY1 … 3 at 3 µm | 1.12 / 1.13 | 257 / 322 / 204 (too wide; the gates' share of the width spread 1.60 ss/ff, the resistor alone could not centre it) |
| 5 | XIB 3 / 6, XMPYA 6 µm; XRD 0.80 µm | | 203 / 253 / 158 |
| 6 | XRD 0.75 µm | 1.25 / 1.18 (ff 1.25 / 1.18 in the same way) | |
| 7a | 6 with the y keeper's NMOS returned to ny2 (cut by ab) | 1.24 / 1.18: no change, kept out | |
| 7b | 6 with XIQ 3 / 6, XI1 and TG 2 / 4 | 1.13 / 1.10 (ff 1.16 / 1.09) | — / 263 / 161 (spread 1.63) |
| 8a | 7b with the stack at 4 µm | 1.10 / 1.09 | 220 / 277 / 169 (spread 1.64) |
| 8b, 8c | 7b with a NOR of 0.65 / 3 (and 8a's stack, XMPYA 8) | 1.17 / 1.13, 1.14 / 1.10 | |
| 9 | 8a with XIQ 1 / 2 and two buffers to q | 1.09 / 1.07 (ff 1.12 / 1.07) | 217 / 272 / 164 (spread 1.66: no room for the window) |
| 11 | 9 without XMWDN | | — / 273 / 165 (spread 1.66) |
| 14 | 9 with q = NOR(y, y four inverters later), XRD 1.25 µm | ff 1.41 / 1.44 | — / 136 / 106 (the delay too long) |
| 15 | two inverters, XRD 1.36 µm | ff 1.14 / 1.08 | — / 246 / 159 (spread 1.55) |
| 17 | the fix with the NOR at 1.5 / 6 and the y keeper's NMOS at l = 4 | 1.22 / 1.14 (widths 173 / 165 at tt: worse) | |

The fix is trial 15 with `Cyd` added and `XRD` at 1.44 µm (at 1.31 µm, `Cyd`'s 1 fF took the
widths to 192 / 227 ps at tt / ss; the two minimum inverters' delay is that sensitive to their
load). The ideal-detector runs above are the floor of what the detector can reach with these
pumps.

**After** (`signoff sim signoff/pll.toml pfdgain --corner tt,ss,ff`, `--corner ss --at temp=-40`,
`--corner ff --at temp=125`, schematic, 2026-12-25, build/signoff/pfdgain_after*):

| corner | int gain_ratio | int far (dn / up), µA | prop gain_ratio | prop far (dn / up), µA | pfd_gain | pfd_step, ps |
|---|---|---|---|---|---|---|
| tt | 1.134 | 2.29 (2.48 / 2.09) | 1.102 | 56.8 (63.4 / 50.2) | 1.08 | 12.9 |
| ss | 1.134 | 2.14 (2.33 / 1.95) | 1.098 | 52.1 (55.3 / 48.9) | 1.12 | 21.1 |
| ff | 1.146 | 2.55 (2.84 / 2.27) | 1.086 | 64.0 (73.4 / 54.7) | 1.06 | 9.2 |
| ss −40 °C | not settled (see below) | | 0.957 | 48.8 (56.9 / 40.8) | 1.13 | 24.0 |
| ff 125 °C | 1.078 | 3.05 (3.31 / 2.80) | 1.164 | 67.9 (70.4 / 65.4) | 1.07 | 10.6 |

The 25 ps segments (each over the mean far gain) lie within 0.94 … 1.25 (integral) and 0.76 …
1.29 (proportional): the pumps' own dn / up difference sets most of that (0.88 … 1.07 of each
side's far gain with the source-driven detector).

At ss −40 °C the bench refuses the integral pump's figures, rightly: its charge per cycle at
−400 ps was still growing by 14 % from cycle 5 to 6 (−0.355, −0.415 fC) and by 4 % a cycle after
13 cycles (−0.71 fC, development run of `build/dev/pfd_trial/settle.sp`). The charge piles up on
vcp: with vint at vmid (0.906 V) vcp sat 13.5 mV below vint after eight cycles and cint's mid node
half way between (development run, ss −40 °C, 2026-12-25): cint's T-switch passes almost nothing
at mid-rail with 1.71 V at −40 °C. That is cint's, not the detector's, and is left to it.

Reset pulse and the rest (`benches/sim_block.sh benches/blocks/pfd_reset.sp`, schematic,
2026-12-25; before: the same bench on the old netlist, 2026-12-24):

| corner | up / dn width, ps, before | after | up − dn skew rise / fall, ps, before | after | `wide` at 2 ns / 1 ns, after |
|---|---|---|---|---|---|
| tt | 189.0 / 178.7 | 203.1 / 200.3 | −10.6 / −0.3 | −3.1 / −0.4 | set (2.14 ns after ref) / low |
| ss | 238.9 / 233.7 | 241.3 / 241.6 | −9.4 / −4.2 | −2.1 / −2.4 | set (2.82 ns; before: not set) / low |
| ff | 145.0 / 134.9 (under the 150 ps floor) | 161.7 / 158.5 | −9.3 / +0.8 | −2.9 / +0.3 | set (1.64 ns) / low |
| ss −40 °C | | 218.1 / 213.1 | | −3.8 / +1.2 | set (2.61 ns) / low |
| ff 125 °C | | 185.7 / 188.0 | | −1.0 / −3.3 | set (1.88 ns) / low |

(The widths this file's header gave, 195 / 196, 245 / 249 and 151 / 151 ps, predate the pumps'
20 µm steering switches; on the old netlist with today's pumps the floor at ff was 134.9 ps.)
No up or dn output while pfd_rst is high at any corner (at most 0.26 mV, ff 125 °C). Transistors
92 → 112 a detector (per flip-flop: two delay inverters, the NOR and two buffer inverters in
place of one inverter); every new device carries its junction areas.

Static phase error (`signoff sim signoff/pll.toml pump`, schematic): 8 mismatch samples at tt (`--corner tt`, `-j 2`, 6 min 4 s beside two other runs):
3.6 … 87.5 ps (signed −14.0 … +87.5 ps, the zero's slope 1.90 … 2.83 µA); ss 38.5 ps (slope
1.84 µA), ff 7.3 ps (3.14 µA) (`--corner ss,ff --samples 0`, 2 min 14 s), 2026-12-25, all under
the 150 ps limit. Before: 0.7 … 27.1 ps over the 8 samples at tt, 1.0 ps at ss and 14.9 ps at ff, as the
pump bench's entry in signoff/pll.toml quotes them (not run again here). The offset grew because the
charge per ps at the zero fell from 6 … 13 fC a ns to 1.8 … 3.1: the same mismatch charge now
moves the zero 2 … 4 times as far. The detector's steep middle had hidden the pumps' mismatch;
it was a dead-zone-like gain, not a virtue.
