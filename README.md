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

RESULTS_TABLE

## Two commands (all set-up included, on a fresh machine of this kind)

- `make lock`: the main job. The whole loop on transistors at typical locks from preset codes
  and a 1 ns phase error (`benches/loop.py --form full`), prints its figures and records them
  with the run time in `docs/runs/lock_tt.txt`.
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
