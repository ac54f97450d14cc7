# Supply ripple at ss −40 °C: the ring's TIE reaches the 50 ps limit through vring

**Seen:** the supply bench (`benches/supply.py`, 10 mV peak at 10 MHz on vdd through 0.5 Ω,
the loop side locked between pulses with no source on vint or vp, pll_osc on the extracted
ring core, band 0 at 800 MHz), 2026-12-22:

| run | lock point | TIE pk-pk | 10 MHz tone | drift part | vring | vp | vint |
|---|---|---|---|---|---|---|---|
| `signoff sim signoff/pll.toml supply --corner ss --at temp=125` | vint 1.207 V, 802.3 MHz | 15.4 ps | 4.6 ps peak (23 MHz/V) | 8.8 ps | 0.29 mV | 0.35 mV | 0.017 mV |
| `signoff sim signoff/pll.toml supply --corner ss --at temp=-40` | vint 1.174 V, 802.3 MHz | 50.1 ps | 21.3 ps peak (107 MHz/V) | 9.1 ps | 0.87 mV | 0.26 mV | 0.015 mV |

(ripple as the 10 MHz component's peak over the window 250 … 650 ns; MHz/V is the tone as a
frequency modulation per volt of vdd's own 10 MHz component, the budget's Ks of 60 MHz/V.)
Both runs printed no figure when they ran: their ripple runs came out at 802.3 MHz, outside the
bench's tolerance of then (2 MHz; the search reads at 25 ps steps, the ripple run at 6.25 ps).
The figures above are the same runs' waveforms measured again with the bench's present
measurement (tolerance 5 MHz), not a new simulation.

**Cause (as far as read):** at ss −40 °C vring carries 0.87 mV of the 10 mV (vreg's budget
0.6 mV; benches/blocks/vreg_psr.sp read 0.81 mV there, pending budget_vreg_ripple_cold), three
times its ripple at ss 125 °C, and the tone per volt of vdd is 4.6 times larger. vp carries
0.26 … 0.35 mV and vint 0.015 mV at both corners, so the vp and vint paths change little
between the two; the difference follows vring. The split between vring and the ring's and
buffers' own vdd paths was not measured (no run with vring or vp held).

**Drift:** the per-ripple-period mean frequency rises by about 0.1 MHz over the window at both
corners (a parabola of about 9 ps in the TIE). vint rises by 47 … 64 µV over the 400 ns (the
parked pumps' offset current integrating on Cint with the loop open; the loop would take it out
at every reference edge), worth about 40 … 50 kHz at Kvi 0.8 … 0.9 GHz/V; the rest, as in a run
without ripple at tt (build/supply/diag, a frequency creep of 0.02 MHz per 100 ns with vint, vp,
vring and vret steady), is not identified. The bench keeps that part in its figure and refuses
the figure where it exceeds 10 ps; the ripple's own TIE lies within the figure ± that part, so
at ss −40 °C it lies between 41 and 59 ps.

**Fix, first read:** The regulator's rejection at ss −40 °C is the path to mend (vreg's supply
feed-forward alone could not reach 0.6 mV at every corner, benches/blocks/vreg_psr.sp's
trials); the row supply_jitter_cold stays unmet until then.

**Runs again (22:16Z, the search's second pair at the ripple run's step, so each run lands
within 0.6 MHz):** `signoff sim signoff/pll.toml supply` at tt 27 C, ss 125 C, ff −40 C and ss
−40 C. ss −40 C: 800.57 MHz, **50.55 ps** (tone 21.37 ps peak, 107.5 MHz/V; parabolic part
9.42 ps; vring 0.87 mV); ss 125 C 15.45 ps. The tt and ff runs were refused by the settling
rule of then (a parabola over 10 ps: 11.33 and 10.86 ps), though their ripple periods' mean
frequencies rise by equal steps (799.363, 799.420, 799.464, 799.505 MHz at tt): the open loop's
steady integration, not a start. The rule now refuses only a start still dying away
(benches/supplymeas.py start_decaying); the same waveforms then give tt 13.24 ps and ff −40 C
27.28 ps (tone 8.47 ps peak, 42.6 MHz/V). Attempts on the cold row: none yet.

**Fix (attempt 1, met):** the cause was the error amplifier's tail, not the pass device. At ss
−40 °C and 1.71 V (operating point of benches/blocks/vreg_psr.sp's circuit, schematic) the PMOS lvt
pair's threshold is 0.67 V and its gate-source 0.72 V, so with the inputs at 0.90 V its source sat
1.62 V up and the tail XM5 had 79 mV across it against the 116 mV it needs to saturate; the tail
gave 22 µA, the pair's gm fell to 177 µS and with it the loop gain at 10 MHz. Changed lines:
- `analog/bias.spice`: XRRF takes vref_reg from the ladder's tap fb2 (vx, 0.785 V at tt) instead
  of lm (0.90 V).
- `analog/vreg.spice`: the divider XRFT / XRFB from 16.8 / 27 µm to 20.1 / 23.7 µm (vring =
  1.848 × vref_reg, the same gain from vx; total length kept, so the divider's current stays);
  the supply feed-forward XCF from 9.5 to 12 µm square.
- nodesets of fb and vref_reg at 0.785 V in the benches that guide the operating point.

With the inputs at 0.785 V the tail has 168 mV (30 µA, gm 226 µS) at ss −40 °C. vring's ripple for
10 mV at 10 MHz (vreg_psr.sp, schematic, 2026-12-23), by XCF's side:

| XCF (µm) | tt | ss 125 °C | ff −40 °C | ss −40 °C |
|---|---|---|---|---|
| 9.5 | 0.18 | 0.27 | 0.25 | 0.74 |
| 11 | 0.31 | 0.25 | 0.37 | 0.60 |
| 11.5 | 0.37 | 0.30 | 0.42 | 0.55 |
| **12** | **0.44** | **0.37** | **0.47** | **0.50** |
| 12.5 | 0.51 | 0.45 | 0.52 | 0.44 |
| 14 | 0.75 | 0.76 | 0.70 | 0.34 |

(mV peak; 12 µm also 0.31 mV at ff 1.71 V 125 °C and 0.29 mV at ss 125 °C with res/cap low.)
The feed-forward under-cancels slow and cold and over-cancels at tt and fast; 12 µm makes the
worst corner least. The supply bench (`signoff sim signoff/pll.toml supply`, 2026-12-23, ring
core extracted): ss −40 °C **36.48 ps** (800.57 MHz; tone 14.91 ps peak, 75.0 MHz/V; vring 0.545
mV; parabolic part 9.37 ps), tt 13.37 ps (tone 0.86 ps peak, 4.3 MHz/V: vring's over-cancelled
0.44 mV nearly cancels the ring's and buffers' own paths there; parabolic part 11.50 ps). The
regulation margin at ss −40 °C is unchanged (103 mV, vreg_step.sp): it is set by the native
follower's gate-source and the gate driver's PMOS, not by the error amplifier
(crossing_vreg_headroom_cold).

**Its cost and the other corners (release run of 06e5d95, `signoff run signoff/pll.toml
--release`, 2026-12-23):** supply_jitter 13.68 ps at ss 125 °C and 27.53 ps at ff −40 °C (15.45
and 27.28 before), supply_jitter_cold 36.48 ps. The jitter row at tt went from 9.76 to 10.89 ps
(limit 12, stretch 9): vreg's share from 5.70 to 6.88 ps and the bias's from 4.24 to 4.77 ps,
as vring is now 1.848 × vref_reg (1.622 before), so the error amplifier's input noise reaches
vring 14 % larger. The tt supply run of that release stopped on an operating-point overflow in
cp_int (nonphysical-operating-points.md, last part); 13.37 ps at tt is the development run above.

**With the bench of f9ed831** (its own supply ramp as the operating points' start, the second
search pair at 60 ns; `signoff sim signoff/pll.toml supply --corner C --at temp=T`, 2026-12-23
05:25 … 06:08Z, ring core extracted): tt 11.29 ps, ss 125 °C 13.87 ps, ff −40 °C 27.89 ps, ss
−40 °C **36.09 ps** (tone 14.83 ps peak; ripple periods 801.685, 801.739, 801.765, 801.795 MHz,
a steady ramp). The ss 125 °C run has cp_prop's reference clamps; the other three started
before them.
