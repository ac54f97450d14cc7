# Review table

Each finding of the plan's reviews, the change it made, and the test or run that answers it (or
the part, not yet built, that will). Runs are named as in `docs/runs/` and the README; "not built"
parts stand in `signoff/pending`.

## First review (R1 … R8)

| finding | built in | answered by | state |
|---|---|---|---|
| R1 closed-loop −3 dB bandwidth, not crossover | loop values from the measured Kvp (fc 1.25 MHz, fz fc/6, fp 6 fc at tt): see `docs/loop.md` | rows bandwidth_low/high, phase_margin (model bench) | model not built: pending |
| R2 gain trim measures Kvp·Ip·Rp/N | cp_prop calibration mode (cal_up/cal_dn drive Ip/4 into Rp) | logic bench cases N = 8 and 16; model rows | calibration hook built; logic and model not built: pending |
| R3 VCO range margin at ss 125 °C, ff −40 °C, after extraction | band plan from measured tuning curves, generous wire loads (12 fF a ring node) | rows vco_low_end, vco_high_end, vco_high_end_cold, band_overlap (vco bench) | met at every corner on the schematic: top 926 MHz at ss 125 °C, 934 MHz at ss −40 °C, bottom 260 MHz at ff −40 °C; the extracted-to-schematic ratio waits for the layout |
| R4 regulator headroom, ripple through vmid | PMOS-pass regulator with a vdd-referenced driver; vmid filtered and buffered | rows supply_jitter, supply_jitter_cold (supply bench) | supply bench not built: pending |
| R5 wake: load step, unparked PFD, unpinned first edge | vreg dummy load (ring_on), pfd_rst, divider first edge on the N-th clock edge after rst_b (divider_n bench, every corner); the ring's start pulls vint by 2.7 mV (align runs), which the wake model must carry | wake row (model bench, wake and hold benches) | circuit hooks built; wake bench and model not built: pending |
| R6 lock detector sampling, standby | `wide` held to ref's falling edge in the PFD | logic bench cases | logic not built: pending |
| R7 dead or overrun divider, X at reset | divider max ≥ 1.2 × fastest band top; cp_int clamp | divider fmax per corner (benches/blocks/divider_fmax.sp); logic bench | logic not built: pending |
| R8 transistor loop within CI time | full lock recorded as `make lock`; CI uses the two-run form | `docs/runs/lock_tt.txt` (46 min 30 s at tt, over 30); CI 33 min on 8 cores | answered: two-run form in CI |

## Second review (cases 1 and 2)

Both cases concern the control logic, which is not built yet. Their rules are written into the
logic's description (`docs/blocks.md`, "Control logic") and the cases stand in `signoff/pending`
until the logic bench shows them.

| case | held for the plan? | rule taken | state |
|---|---|---|---|
| 1. A late divider edge is not seen by the lock detector | yes: `wide` cleared at ref's falling edge is never sampled by the rising-edge logic when div is late | `wide` is synchronised in pll_ctrl and kept sticky until read at the end of each 32-cycle window; bench cases with early and late divider edges with real edge timing | not built yet (pending) |
| 2. Band search refuses channels that the oscillator covers | yes: a 10% margin at each end needs 20% overlap where the row asks 15% | the 10% margin is a preference; otherwise the band that holds the channel with most room; cal_fail only when no band holds it | not built yet (pending) |
