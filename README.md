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
 ref 50 MHz ─► kit buf ─►┌─────┐ up/dn ┌─────────┐ vp (Rp‖Cp to vret)     ┌───────────── ring_vco ─────────────┐
                         │ pfd │──────►│ cp_prop │───────────────────────►│ small TGs (ctl_comp → PMOS gates)  │
 div ───────────────────►│     │──────►│ cp_int  │─► vcp ─┤T├─ vint ──┬──►│ large TGs (ctl_comp → PMOS gates)  │
   ▲                     └──┬──┘       └────▲────┘  cint 40 pF, preset │  │ ring_core: 4 ring_cell, 8 cap_bank │
   │                      wide              └── vret ◄─ vint_buf ◄──────┘  └────────────────┬───────────────────┘
   │                                                                          8 ring nodes │ (vring swing)
   │                                                     buf_cml2cmos × 4 ◄────────────────┘
   │                                                       → lo_i_p lo_q_p lo_i_n lo_q_n
   └── divider (TSPC div23 chain, ÷8 … 16, retimed) ◄── kit buf ◄── lo_i_p
 bias (constant-gm core, poly-referenced pump currents, filtered buffered vmid, vcal_lo/hi, vref_reg)
 vreg (vdd → vring 1.45 V, native NMOS follower, decap, dummy load while the ring is stopped)
 pll_ctrl (rtl/, SystemVerilog, clk = ref): regs · seq (start-up, standby, wake) · band_search ·
   gain_trim · lock_det · freq_count → en, ring_on, pfd_rst, cp_en, hold, preset, cal_up/dn,
   trim, band, ndiv, div_rst_b; ← div, wide
```

The ring core (four cells, eight banks) is drawn in Magic by three short Tcl scripts in
`layout/` (`make layout`), DRC- and LVS-clean, and every transistor bench simulates its
extraction (parallel fingers merged into one instance each): `docs/layout.md` (floorplan, extracted-to-schematic ratio, picture). Every other
block is simulated from its schematic (junction areas and estimated wire loads).

The datasheet: `docs/datasheet.md` (pins, register map, modes and their timing, the electrical
table at every corner with each figure's run and source, what an integrator provides).
Blocks and ports: `docs/blocks.md` (the control logic's register map: `rtl/regs.sv`). Loop values
and the fitted loop per corner: `docs/loop.md`. Review findings and what answers each:
`doc/design_review.rst`. Design failures met: `docs/failures/`. Open items: `signoff/pending`.

vp rests on vint (review M1): cp_prop's Rp‖Cp returns to `vint_buf`'s low-impedance copy vret
of vint, so the small TG works at the large TG's operating point and Kvp/Kvi stays near the
width ratio at every lock point (0.18 … 0.19 at 800 MHz on the vco bench, tt to ss −40 °C).
With vp on vint the ring slows steeply as vint falls, so vint's usable range is vlo … 1.30 V
with vlo = 0.75 V, over 100 mV above the highest vint at which any band falls under 12.5 MHz at
any corner (0.625 V at ss −40 °C; `benches/blocks/vint_low_end.sp`,
`docs/failures/vp-on-vint-low-end.md`): the bias's vcal_lo
(the band search's low preset), cp_int's low clamp (from the reference current, not a ratio of
vdd), the model's tuning grid and the vco bench's band ends start there. cp_prop holds its
up/dn match and its dump follower over vp 0.60 … 1.35 V at every corner
(`docs/failures/cp-prop-vdump-follower.md`), and cp_int's Ii is 2.4 µA (0.6 × the current
that suited vp at vmid: the integral path's gain is now Kvi + Kvp).

## Results

From the clean-clone CI run of commit f302d5f (2026-12-25 01:16Z, 8 cores, empty HOME, 64 min
59 s, nothing else running): every row of `pll.toml` met (41 of 42 spec items; the one other,
the project's preset_settled_hot, was met at 0.0021 mV but refused by the sign-off as a figure
that seemed to lack its unit's prefix, mended since by the model bench's `as_printed`, the
design unchanged), 3 of 3 faults caught; `ring_core.toml` SIGNOFF PASS. Every row comes from
that run. Each figure names its source: **extracted** (transistors, with the ring core
simulated from its drawn layout's extraction and every other block from its schematic),
**schematic** (transistors, no drawn block in the deck), or **model** (the edge-by-edge loop
model in `model/`, fitted at that corner to the model bench's own transistor block benches on
the extracted core). Corners as `signoff/pll.limits.toml` sets them: tt (1.8 V, 27 °C), ss
(1.71 V, 125 °C), ff (1.89 V, −40 °C); the `_cold` rows at ss −40 °C and the `_hot` rows and
wake at ff 125 °C. **Bold**: missed, listed in `signoff/pending`.

| row | limit | tt | ss | ff | source (bench, runs) |
|---|---|---|---|---|---|
| core_fmax (MHz, `ring_core.toml`) | ≥ 800 | 1091.7 | 861.8 | 1391.1 | extracted (core) |
| vco_low_end (MHz) | ≤ 400 | 232.9 | 172.5 | 342.8 | extracted (vco: band 7 at vlo 0.75 V) |
| vco_low_end_hot (MHz) | ≤ 400 | | | 373.2 (125 °C) | extracted (vco) |
| vco_high_end (MHz) | ≥ 800 | 1095.8 | 876.9 | 1401.2 | extracted (vco: band 0 at 1.30 V) |
| vco_high_end_cold (MHz) | ≥ 800 | | 887.3 (−40 °C) | | extracted (vco) |
| band_overlap (%) | ≥ 15 | 97.3 | 97.1 | 97.3 | extracted (vco) |
| bandwidth_low (MHz) | ≥ 1.5 | 1.78 | 1.85 | 1.87 | model (model) |
| bandwidth_high (MHz) | ≤ 2.5 | 2.18 | 2.10 | 2.25 | model (model) |
| phase_margin (°) | ≥ 55 | 65.5 | 64.4 | 60.9 | model (model) |
| bandwidth_low_cold, _high_cold (MHz), phase_margin_cold (°) | ≥ 1.5, ≤ 2.5, ≥ 55 | | 1.91, 2.34, 63.4 (−40 °C) | | model (model) |
| bandwidth_low_hot, _high_hot (MHz), phase_margin_hot (°) | ≥ 1.5, ≤ 2.5, ≥ 55 | | | 1.80, 2.29, 63.6 (125 °C) | model (model) |
| wake (µs) | ≤ 3 | | | 0.80 (125 °C) ¹ | model with the hold and wake benches (model) |
| jitter (ps rms, 10 kHz … 25 MHz) | ≤ 12 | 10.10 ² | | | model estimate from .noise and the ISF (model) |
| jitter_stretch (ps, stretch) | ≤ 9 | **10.10** ² | | | as jitter |
| lock_typical, lock_corners (cycles) | ≥ 32 | 288 | 282 | 293 | extracted + behavioural oscillator, settle_<c> (loop) |
| lock_count (cycles) | ≤ 0 | 0 | 0 | 0 | extracted, step_<c> (loop) |
| lock_correction (%) | ≥ 10 | 65.3 | 53.5 | 94.0 | extracted, step_<c> (loop) |
| ref_spur (dBc) | ≤ −33 | −66.9 | −61.4 | −70.7 | extracted, step_<c> (loop) |
| static_phase_error (ps) | ≤ 150 | 23.7 | 58.1 | 1.8 | extracted + behavioural oscillator, settle_<c> (loop) |
| power (mW) | ≤ 14 | 6.25 | | | extracted, step_tt (loop) |
| model_agreement (%) | ≤ 20 | 9.1 | 4.8 | 9.2 | model against step_<c>, on the loop bench's own block runs (loop) |
| supply_jitter (ps pk-pk) | ≤ 50 | 13.08 | 13.17 | 30.31 | extracted (supply: 10 mV at 10 MHz on vdd through 0.5 Ω; the 10 MHz tone 0.88, 2.20, 8.23 ps peak, the rest mostly the open loop's drift) |
| supply_jitter_cold (ps pk-pk) | ≤ 50 | | 36.28 (−40 °C) | | extracted (supply; tone 14.92 ps peak) |
| static_phase_error_mismatch (ps, 8 samples) | ≤ 150 | 87.5 (3.6 … 87.5) | | | schematic (pump) |
| quadrature (°, stretch, 10 samples) | ≤ 2 | **6.68** (2.33 … 6.68) | | | extracted (quad) |
| logic_bench (failed checks) | ≤ 0 | 0 | | | cocotb on Icarus around the model, 14 cases with the reset test (logic) |
| logic_calibration_fail (flag) | ≥ 1 | 1 | | | logic |
| logic_reset (unknown outputs) | ≤ 0 | 0 | | | Icarus reset test (logic) |
| flow_routed (violations) | ≤ 0 | 0 | | | routed logic (flow) |
| flow_setup, flow_hold (ns) | ≥ 0 | 1.451, 0.098 | | | routed logic, worst of ss −40 °C 1.60 V and ff 1.95 V with a 5 % derate (flow) |
| *project:* model_agreement_small_step (%) | ≤ 20 | 8.3 | | | model against the difference of small_tt_step and small_tt_nostep, a 20 ps reference delay in lock (loop) |
| *project:* pfd_gain_linearity_int, _prop | 0.8 … 1.2 | 1.134, 1.102 | 1.134, 1.098 | 1.146, 1.086 | schematic (pfdgain) |
| *project:* preset_settled (mV) | ≤ 1 | 0.012 | 0.065 | 0.002 | schematic (the model bench's preset run); ss −40 °C 0.054, ff 125 °C 0.002 |
| *project:* preset_count_shift (counts) | ≤ 1 | 0.007 | 0.022 | 0.002 | model's tuning over the preset run's vint; ss −40 °C 0.031, ff 125 °C 0.003 |

Where the figures come from:
- **vco rows**: vp rests on vint through vint_buf in the deck, as in the loop; band ends at
  vlo = 0.75 V and 1.30 V. The lock point's gains as the vco bench prints them (band 0,
  800 MHz): Kvp / Kvi 146 / 857 MHz/V at ss, 442 / 2399 at ff, 310 / 1724 at ff 125 °C:
  Kvp/Kvi 0.17 … 0.18, near the small-to-large TG width ratio (review M1).
- **model rows**: every channel N = 8 … 16 at the band the logic's band search keeps (its
  counts over vint's fitted preset trajectory), after the logic's trim: no trim saturated at
  any corner, and over every band that reaches a channel with the band search's margin none
  misses the aim of 1.5 … 2.5 MHz and 55° (`aim_misses` 0 at every corner). The band search's
  10 % margin holds for every channel at tt, ss and ss −40 °C (least room 28.6, 12.6, 12.0 %),
  not for 400 MHz at ff −40 °C (6.1 %) and ff 125 °C (2.2 %), where band 7 is kept by the
  fallback (`signoff/pending`). The model takes the pumps' DC currents; through ±50 ps of
  offset the detector and pumps give 0.92 … 1.03 (proportional) and 1.02 … 1.07 (integral) of
  them (pfdgain bench), and the 20 ps step agrees within 8.3 % at tt.
  ¹ ff 125 °C: droop +0.13 mV/ms, droop over 1 ms plus start error 0.27 mV against 8 mV
  (hold_ff125, wake_ff125; cint's lvt preset gates). ² 10.10 ps rms: vreg 6.50, ring 5.83,
  bias 4.37 (through vref_reg into vring), ctl_comp's vi copy 1.76, vint_buf 1.56, pumps
  0.99, ctl_comp's vp copy 0.40 ps (gain_tt, isf_tt, ring_tt, ctl_tt, pump_tt on the
  extracted core, its fingers merged); the stretch limit of 9 ps is missed.
- **loop rows** (the specification's two-run form; `benches/loop.py`): every settling run
  settled in its first 300 cycles (last-16-cycle means moved −0.1, −0.3 and −0.6 ps at tt, ss,
  ff; the integral path's tail after a dip to about −160 ps at tt needs more than 150); every
  step run started in lock, its first error against the settled offset: tt 25 against 24 ps,
  ss 58 against 58 ps, ff −20 against −2 ps (band 1); each preset took its drift runs' own
  secant. power is judged at tt alone (6.05 mW at ss, 6.83 mW at ff). The 20 ps step at tt:
  transistors −20.6, −19.5, −17.7, −15.5, −13.1, −9.9 ps over the first six comparisons, the
  model −20.0, −18.7, −16.9, −15.0, −13.1, −11.4 (30.7 % apart before the detector's mend,
  `docs/failures/pfd-gain-near-zero.md`). Read from the bench's notes of each run (phase
  error by reference cycle); the waveforms were not plotted.
- **logic rows**: `tb/run_logic.py`, 14 cases (one of them the reset test in Icarus), every
  case starting from the vint power-up leaves (the preset run's vint_powerup_v): cold start at
  N = 16 (tt), 12 (ss 125 °C), 8 (ff 125 °C), 16 (ss −40 °C) and 8 (ff −40 °C, then a drift
  to 125 °C in lock), channel change, 1 ms standby and wake, N = 7 and 17 refused, dead and
  3 × divider, no band, div edges within ±100 ps, `wide` at its threshold, late and early
  divider, bands overlapping 15 %, manual mode, a trim above the DAC and one below it, three
  failed recalibrations. Its parameter sets (`tb/params/`) are generated from the model
  bench's development fits of 2026-12-25 (`docs/runs/params_*.json`, `tools/gen_params.py`),
  which gave the same rows as this run's fits.

**Full transistor lock at tt** (`make lock MOST=150`, 2026-12-22 22:54Z; `docs/runs/lock_tt.txt`,
ring core extracted; the detector as it was before its mend of 2026-12-25, not run since): preset from the closed loop's own drift (the drift runs' secant, Kvi
1169 MHz/V), first error 1209 ps, through zero at cycle 18 to about −130 ps and back to a
settled −31 ps: settled in 150 cycles (last-16-cycle mean moved 0.4 ps), **140** of 150 cycles
locked (32 needed), count error 0, correction 73.7 %, spur −68.8 dBc, static phase error
31.1 ps, power 5.98 mW. 60 min 51 s wall (55.3 CPU-minutes for the full run), beside other
runs: over the 30 minutes a corner at which the specification lets the full run replace the
two-run form, so CI keeps the two-run form at every corner (the full form was not run at ss or
ff; their loop benches' transistor runs took 21.0 and 29.4 CPU-minutes against tt's 23.5 in
the CI run of ee86447, so the full form would take about as long there). An earlier run halted every 10 cycles for its
progress report, and each halt kicked the loop by about 14 ps, so it could not settle; runs now
halt every 50 cycles (`docs/failures/full-run-halt-kicks.md`).

**Logic**: pll_ctrl synthesises to sky130_fd_sc_hd in Yosys with no latch: 2710 cells,
24 124 µm² (typical Liberty; `make synth`). Three planted faults in `signoff/pll.toml`, each
caught in the CI run: `tests/faults/logic_wide_level_sampled.patch` (by logic_bench, 7 failed
checks), `tests/faults/cint_follower_gate_on_vint.patch` (cint's follower gate on vint: vint
runs off in standby and the loop relocks 15.72 µs after the wake request at ff 125 °C, against
the wake row's 3 µs) and `tests/faults/cp_int_sink_gate_on_cascode_bias.patch` (by
static_phase_error_mismatch: 2950 … 3713 ps over the 8 samples).

## CI time

The last clean-clone CI run, of commit f302d5f (2026-12-25 01:16Z, 8 cores, empty HOME, nothing
else running), took **64 min 59 s** (433 CPU-minutes by `time`; 406 CPU-minutes in ngspice,
`tools/ci_times.py`), over the aim of 30 minutes. Its longest benches: the model bench at
ss −40 °C (39.9 minutes, its tuning runs beside the others') and ff (36.5), the loop bench at ff
(31.2), the supply bench (25 … 28 a corner, started after the others' first runs), then the
faults (796 s). The run before, of 3d8d5c4, took 41 min 54 s; this one adds the pfdgain
bench (8 CPU-minutes a corner), the 20 ps pair at tt (22 CPU-minutes) and the preset run (1 a
corner), and its settling runs settled at 300 cycles where they settled at 150 before.

## Two commands (all set-up included, on a fresh machine of this kind)

- `make lock`: the main job. The whole loop on transistors at typical, preset from the closed
  loop's own drift and started over 1 ns out of lock (`benches/loop.py --form full`, on the
  extracted core), run until settled (150, 300 or 450 cycles; `make lock MOST=150` ends it at
  150: about an hour on one thread); it prints each reference cycle's phase error every 50
  cycles with the time elapsed, then its figures, and records them with the run time in
  `docs/runs/lock_tt.txt`.
- `make test`: what CI runs (`.ci/run`): set-up (Debian and Python packages), the ring core's
  layout from its scripts, `signoff run` on every configuration in `signoff/` (`pll.toml`: the
  IP's rows and two faults; `ring_core.toml`: the drawn core's DRC, LVS, core_fmax and layout
  fault), the project's tests and pll_ctrl's synthesis beside them, the table of where the
  time went, and the pending list.

Others: `make model`, `make loop` and `make vco` (one sign-off bench at one corner,
`CORNER=ss`), `make logic` (the logic bench), `make synth` (Yosys: cells, area, no latch),
`make flow` (the OpenROAD flow of pll_ctrl), `make crossings` (every block deck at the crossings
of the specification's ranges, recorded in `docs/runs/crossings.md`; outside CI), `make unit`, `make plots`, `make layout` (the core's .mag files in `build/layout/`), `make
extract` (Magic's extraction of it), `make netlist` (that extraction with its parallel fingers
merged, as `signoff/pll.toml` simulates it: `docs/layout.md`); `benches/sim_block.sh DECK CORNER [TEMP]` runs
a block deck from `benches/blocks/`.

## Benches

No bench reads another's results or keeps a cache: each measures what its own rows need in its
own run folder (`tests/test_bench_isolation.py`).

| bench | what runs | rows |
|---|---|---|
| vco | `benches/vco.sp`, one transient a point: each band's two ends over vint's usable range, band 0 around 800 MHz and the lock runs there, which print Kvp and Kvi with the vint where they were taken | vco_low_end, vco_high_end, vco_high_end_cold, band_overlap |
| model | `benches/pll.py --bench model`: the block benches of the fit (`benches/blockfit.py`: the tuning table of every band at six vint and three vp points, in passes at a fixed vp; pump currents per code and direction, calibration-mode steps, Rp, Cp, Cint, PFD reset, divider latency, first edge and limit, ctl_comp's pole, hold and wake benches, and the preset run: pll_loop from power-up through the start-up states and the band search's presets, each count's vint error at its start and the counts of band 0 at 800 MHz and band 7 at 400 MHz over it), the loop model's rows with each case's trim code; at tt the jitter estimate (`benches/jitter.py`) | bandwidth_*, phase_margin*, wake, jitter, jitter_stretch; the project's preset_settled*, preset_count_shift* |
| loop | `benches/pll.py --bench loop --model`: supply ramp, characterisation (band scan, three vint points, refine runs), pll_core's operating point, the settling run until settled beside two drift runs, the step run in lock (16 steady cycles, then a 1 ns step and 10 cycles), at tt beside it a pair of runs from the same preset, one with every reference edge 20 ps late from its 17th comparison, whose difference is the loop's response to the small step; each closed run placing its own reference; the model on the same steps from the bench's own block runs (`benches/loop.py`) | lock_*, ref_spur, static_phase_error, power, model_agreement; the project's model_agreement_small_step (tt) |
| supply | `benches/supply.py`: the loop side locked between the pumps' pulses (bias, vint_buf, cp_prop with its Rp‖Cp, cp_int, cint; no source on vint or vp) and pll_osc less its divider (its kit clock buffer and dummies kept, its clock input as 7 fF) on the extracted core; its own search for vint at 800 MHz in band 0, then 10 mV peak at 10 MHz on vdd through 0.5 Ω and lo_i_p's time-interval error over four ripple periods at 200 steps a cycle, the mean frequency removed (`benches/supplymeas.py`) | supply_jitter, supply_jitter_cold |
| pump | `benches/pump.sp`: pll_loop (reference buffer, PFD, both pumps, cint, vint_buf, bias) at detector offsets set by the divider source's edge, the offset at which the integral pump's net charge per cycle is zero (`benches/pumpmeas.py`), 8 mismatch samples at tt | static_phase_error_mismatch |
| pfdgain | `benches/pfdgain.sp`: pump.sp's circuit at nine detector offsets (−400 … +400 ps), each pump's charge per reference cycle and the up and dn widths; the charge per ps through ±50 ps over that between 100 and 400 ps on either side (`benches/pfdgainmeas.py`) | the project's pfd_gain_linearity_int, pfd_gain_linearity_prop |
| quad | `benches/quad.sp`: pll_osc at 800 MHz (its own vint search), the four outputs' rising edges over 36 periods, the largest error of their spacing from 90° (`benches/quadmeas.py`), 10 mismatch samples at tt | quadrature (stretch) |
| logic | `tb/run_logic.py`: cocotb on Icarus, pll_ctrl closed around the loop model on the sets fitted at the five corner-temperatures (`tb/params/`, `tools/gen_params.py`), every case from the vint power-up leaves, 14 cases, one of them the reset test | logic_bench, logic_calibration_fail, logic_reset |
| flow | `flow/run_flow.py`: pll_ctrl through the kit's stock OpenROAD flow (`flow/config.mk`, `flow/pll_ctrl.sdc`: ref 20 ns, div 10 ns, wide 20 ns; slow ss −40 °C 1.60 V and fast ff 1.95 V corners with a 5 % derate); violations from the router's DRC report, slack from the final stage's corner report | flow_routed, flow_setup, flow_hold |

## Tools

The project needs `signoff` (the sign-off command, on PATH), ngspice 45, Icarus Verilog 13,
Yosys (with read_slang), Magic and Netgen (the core's layout, its DRC and LVS), OpenROAD with
the OpenROAD flow scripts under `$FLOW_HOME` (the flow bench; its `make lvs` is not called), KLayout's Python
module under `$PYTHON_EXE` (`tools/layout_png.py`), Python 3.11 with the packages in
`requirements.txt` (numpy, pytest, matplotlib, cocotb), and the SKY130 kit under `$PDK_ROOT`;
`tools/setup.sh` installs the Debian and Python packages and stops if a tool or the kit is
missing. The last line of `signoff run` is its verdict: only **SIGNOFF PASS** is signed off.
SIGNOFF OPEN means that all that failed is on `signoff/pending`, which CI prints.

Blocks and ports: `docs/blocks.md` (the control logic's register map: `rtl/regs.sv`). Loop
values and the fitted loop per corner: `docs/loop.md`, `docs/loop_fitted.md`. Review findings
and what answers each: `doc/design_review.rst`. Design failures met: `docs/failures/`.

## Open items

Everything not met or not built stands in `signoff/pending` with its reason. In short: the
jitter and quadrature stretch rows, the noise budgets of vreg and bias, the crossings that
vreg and cp_prop's dump follower miss, vp's ripple near the top of cp_prop's range, the band
search's 10 % margin for 400 MHz at ff, cp_int's low clamp under mismatch against the lowest
lock point, cint's T-switch at ss −40 °C, the band bank's floating off plates, the channel
change that recalibrates, pll_ctrl never run with pll_core's transistors, and the release
check.
