# gelhold-synth

Transistor-level clocking IP on SKY130: a dual-path integer-N PLL that gives a quadrature local
oscillator (I+, Q+, I−, Q−, CMOS, 20 fF each) from 400 to 800 MHz in 50 MHz steps, from a
50 MHz reference (N = 8 … 16), for a wideband cognitive-radio receiver. One 1.8 V ± 5 % supply
shared with a noisy DSP, −40 … 125 °C; it sleeps between bursts and relocks fast.

Its oscillator is a four-stage differential ring of saturated delay cells with a cross-coupled
latch, tuned by the effective resistance of transmission gates ("Fully-Integrated DLL/PLL-Based
CMOS Frequency Synthesizers for Wireless Systems", section 4.1), with a 3-bit MIM band bank on
every ring node. The proportional path drives a small TG, the integral path a large one.

```
 ref 50 MHz ─► kit buf ─►┌─────┐ up/dn ┌─────────┐ vp (Rp‖Cp to vmid)     ┌───────────── ring_vco ─────────────┐
                         │ pfd │──────►│ cp_prop │───────────────────────►│ small TGs (ctl_comp → PMOS gates)  │
 div ───────────────────►│     │──────►│ cp_int  │─► vcp ─┤T├─ vint ─────►│ large TGs (ctl_comp → PMOS gates)  │
   ▲                     └──┬──┘       └─────────┘   cint (40 pF, hold,   │ ring_core: 4 ring_cell, 8 cap_bank │
   │                      wide                            preset)         └────────────────┬───────────────────┘
   │                                                                          8 ring nodes │ (vring swing)
   │                                                     buf_cml2cmos × 4 ◄────────────────┘
   │                                                       → lo_i_p lo_q_p lo_i_n lo_q_n
   └── divider (TSPC div23 chain, ÷8 … 16, retimed) ◄── kit buf ◄── lo_i_p
 bias (constant-gm core, poly-referenced pump currents, filtered buffered vmid, vcal_lo/hi, vref_reg)
 vreg (vdd → vring 1.45 V, native pass device, decap, dummy load while the ring is stopped)
```

Blocks and ports: `docs/blocks.md`. Loop values: `docs/loop.md`. Review findings and what
answers them: `docs/review.md`. Design failures met: `docs/failures/`.

## Results

Every figure below comes from the transistor schematic (junction areas, estimated wire loads;
nothing is drawn or extracted yet) or, where it says so, from a behavioural stand-in; none from
a model. Runs are named as the benches print them. CI: `.ci/run` on a clean clone, 2026-12-20,
`signoff run signoff/pll.toml` over tt (1.8 V, 27 °C), ss (1.71 V, 125 °C, and −40 °C for the
cold rows) and ff (1.89 V, −40 °C).

| row | limit | tt | ss | ff | run (bench) |
|---|---|---|---|---|---|
| vco_low_end (MHz) | ≤ 400 | 178 | 138 | 260 | vco (plain deck + benches/vcomeas.py) |
| vco_high_end (MHz) | ≥ 800 | 1156 | 926 | 1545 | vco |
| vco_high_end_cold (MHz, ss −40 °C) | ≥ 800 | | 934 | | vco |
| band_overlap (%) | ≥ 15 | 98.1 | 97.7 | 98.4 | vco |
| lock_typical (cycles) | ≥ 32 | **41** | | | settle_tt (loop, two-run form) |
| lock_corners (cycles) | ≥ 32 | 41 | stopped ¹ | 44 | settle_<c> |
| lock_count (cycles) | ≤ 0 | 0 | stopped ¹ | **1** ² | step_<c> |
| lock_correction (%) | ≥ 10 | 154.8 ² | stopped ¹ | 111.5 ² | step_<c> |
| ref_spur (dBc) | ≤ −33 | −43.1 | stopped ¹ | −35.9 | step_<c> |
| static_phase_error (ps) | ≤ 150 | 55.2 | stopped ¹ | 62.3 | settle_<c> |
| power (mW) | ≤ 14 | 5.20 | | | step_tt |
| all other rows | | not built | | | `signoff/pending` |

¹ At ss the loop bench stops in step_ss: its operating point is non-physical (vmid at vdd, the
supply taking in current), which the power measurement refuses. settle_ss's waveform (read, not
printed) held 32 cycles in lock with a 45.8 ps offset. ² The step runs should start in lock, but
closing the loop kicks vp, and the alignment run is taken with the loop open, so their first
cycles are 330 … 520 ps off (step_ff counts one cycle short); the correction is taken from there.
All of these stand in `signoff/pending`.

**Full transistor lock at tt** (`make lock`, run full_tt, every block on transistors, recorded
in `docs/runs/lock_tt.txt`): first phase error 1.18 ns; the error falls to 0 in 9 cycles, then
undershoots to −511 ps and is still recovering (−241 ps) at the end of 50 cycles, so only the
last **5 cycles** count as locked: the preset vint (0.9716 V from char_tt) is about 1.5 mV above
where the closed loop settles (0.9702 V), a 2 MHz offset that the integral path removes slowly
(listed as `full_lock_tt`). Count error 0, correction 111 %, spur −41.6 dBc, static phase error
423 ps (the tail), 5.19 mW; **43 min 10 s** on one thread. An earlier run of the same bench
(`docs/runs/lock_tt_earlier.txt`, first error set to 1.2 ns, which gave only 0.89 ns at the
detector) held 45 cycles in lock, with a static phase error of 125 ps, spur −49.5 dBc and
5.19 mW, in 46 min 30 s. Either way the full run takes over the 30 minutes a corner that CI
allows, so CI's `loop` bench uses the specification's two-run form: settle_<c> (PFD, pumps,
cint, bias on transistors; oscillator and divider behavioural, fitted to the transistor
oscillator at that corner in char_<c>) and step_<c> (all transistors, 15 reference cycles with
a 1 ns reference step).

**Oscillator** (vco bench, tt): eight bands, 178 … 1156 MHz; at 800 MHz (band 0, vint ≈ 0.97 V)
Kvi 1334 MHz/V and Kvp 348 MHz/V from the five-point table (char_tt measures 1396 and 296 MHz/V
at the lock point itself). Tuning curves: `docs/plots/tuning_tt.png`; lock transient:
`docs/plots/lock_tt.png`.

**CI time**: 33 min on 8 cores (the loop bench is the longest: about 30 min a corner, run in
parallel).

## Two commands (all set-up included, on a fresh machine of this kind)

- `make lock`: the main job. The whole loop on transistors at typical locks from preset codes
  and a phase error of over 1 ns (`benches/loop.py --form full`, about 47 minutes on one
  thread), prints its figures and records them with the run time in `docs/runs/lock_tt.txt`.
- `make test`: what CI runs (`.ci/run`): set-up, the project's tests, `signoff run` on every
  configuration in `signoff/`, and the pending list.

Others: `make loop` and `make vco` (one sign-off bench at one corner, `CORNER=ss`), `make unit`,
`make plots`; `benches/sim_block.sh DECK CORNER` runs a block deck from `benches/blocks/`.

## Tools

The project needs `signoff` (the sign-off command, on PATH), ngspice 45, Python 3.11 with the
packages in `requirements.txt`, and the SKY130 kit under `$PDK_ROOT`; `tools/setup.sh`
installs the Debian and Python packages and stops if a tool or the kit is missing. The last
line of `signoff run` is its verdict: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means
that all that failed is on `signoff/pending`, which CI prints.

## Open items

Everything not met or not built stands in `signoff/pending` with its reason. In short: the
control logic (SystemVerilog), the loop model, the supply, pump and quadrature benches, the
layout, the OpenROAD flow, the datasheet and the four planted faults come in later work.
