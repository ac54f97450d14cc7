# vreg and bias at the crossings after the error amplifier's input level moved (2026-12-23)

`docs/runs/crossings.md` records every block deck at the four crossings at commit 7e75290. Commit
e96ab57 then moved vreg's error-amplifier inputs from 0.90 to 0.785 V (vref_reg from the bias
ladder's tap fb2; `docs/failures/supply-ripple-cold.md`). The three decks of those two cells were
run again at each crossing with `benches/sim_block.sh --vdd V --rc RC DECK PROCESS TEMP`
(schematic; run folders build/cx2/ and build/scratch/, not kept), one thread a run. The other
decks were not run again: their figures in `crossings.md` predate the change (vring is 1.4496 V
at tt now, against 1.45 V aimed at before; the bench decks that hold vring from vreg are
ring_vco_start, buf_cml2cmos_duty, cint_hold and vint_low_end).

Crossings: a ss 1.71 V −40 °C res/cap high; b ff 1.71 V 125 °C low; c ff 1.89 V −40 °C high;
d ss 1.71 V 125 °C low.

| deck: figure | budget | a | b | c | d |
|---|---|---|---|---|---|
| vreg_psr: vring_ripple_peak_mV | ≤ 0.6 mV | 0.495 met | 0.314 met | 0.590 met | 0.286 met |
| vreg_step: vring_run (V) | 1.40 … 1.50 V | 1.467 met | 1.456 met | 1.424 met | 1.510 **MISSED** |
| vreg_step: handover_dip_mV | ≤ 20 mV | 5.20 met | 4.02 met | 6.11 met | 4.23 met |
| vreg_step: handover_recovery_1mV_ns | ≤ 200 ns | 6.4 met | 21.5 met | 12.0 met | 15.2 met |
| vreg_step: regulation_margin_below_1v70_mV | ≥ 150 mV | 103.2 **MISSED** | 202.9 met | 188.3 met | 136.6 **MISSED** |
| bias_dc: vref_reg (V) | info | 0.794 | 0.788 | 0.771 | 0.818 |
| bias_dc: vmid (V) | info | 0.905 | 0.898 | 0.878 | 0.931 |
| bias_dc: vcal_lo (V) | info | 0.757 | 0.757 | 0.741 | 0.781 |
| bias_dc: t_vref_reg_1pct_us | info | 3.26 | 1.57 | 2.95 | 1.66 |
| bias_dc: t_vmid_1mV_us | info | 29.4 | 21.6 | 29.1 | 21.7 |

The misses are on `signoff/pending` (crossing_vreg_headroom_cold, crossing_vreg_level_ss_rclow).
The ripple at a, 0.811 mV before, is met now.
