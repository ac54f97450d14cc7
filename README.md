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
 vreg (vdd → vring 1.45 V, native NMOS follower, decap, dummy load while the ring is stopped)
 pll_ctrl (rtl/, SystemVerilog, clk = ref): regs · seq (start-up, standby, wake) · band_search ·
   gain_trim · lock_det · freq_count → en, ring_on, pfd_rst, cp_en, hold, preset, cal_up/dn,
   trim, band, ndiv, div_rst_b; ← div, wide
```

The ring core (four cells, eight banks) is drawn in Magic by three short Tcl scripts in
`layout/` (`make layout`), DRC- and LVS-clean, and every transistor bench simulates its
extraction: `docs/layout.md` (floorplan, extracted-to-schematic ratio, picture).

Blocks and ports: `docs/blocks.md` (the control logic's register map: `rtl/regs.sv`). Loop values
and the fitted loop per corner: `docs/loop.md`. Review findings and what answers each:
`doc/design_review.rst`. Design failures met: `docs/failures/`. Open items: `signoff/pending`.

## Results

Each figure names its source: **schematic** (transistors with junction areas and estimated wire
loads; nothing is drawn or extracted yet) or **model** (the edge-by-edge loop model in `model/`,
fitted at that corner to the model bench's transistor block benches). Runs are named as the
benches print them; the notes under the table say which run gave each column. Corners: tt
(1.8 V, 27 °C), ss (1.71 V, 125 °C; −40 °C for the cold row) and ff (1.89 V, −40 °C; 125 °C for
the wake row), as `signoff/pll.limits.toml` sets them.

| row | limit | tt | ss | ff | source, run (bench) |
|---|---|---|---|---|---|
| vco_low_end (MHz) | ≤ 400 | 179 | 131 | 266 | schematic, vco |
| vco_high_end (MHz) | ≥ 800 | 1136 | 895 | 1523 | schematic, vco |
| vco_high_end_cold (MHz, ss −40 °C) | ≥ 800 | | 942 | | schematic, vco |
| band_overlap (%) | ≥ 15 | 98.0 | 97.3 | 98.3 | schematic, vco |
| bandwidth_low (MHz) | ≥ 1.5 | 1.85 | 1.65 ² | 2.01 | model fitted in blockfit_<c> (model) |
| bandwidth_high (MHz) | ≤ 2.5 | 2.39 | 2.28 | **3.25** ³ | model (model) |
| phase_margin (°) | ≥ 55 | 63.4 | 64.3 | 61.6 | model (model) |
| wake (µs, ff 125 °C) | ≤ 3 | | | 1.38 ⁴ | model with the hold and wake benches (model) |
| jitter (ps rms, 10 kHz … 25 MHz) | ≤ 12 | 10.0 | | | model estimate from .noise and the ISF (model) |
| lock_typical, lock_corners (cycles) | ≥ 32 | 289 | 130 | 141 | schematic + behavioural oscillator, settle_<c> (loop) |
| lock_count (cycles) | ≤ 0 | 0 | 0 | 0 | schematic, step_<c> (loop) |
| lock_correction (%) | ≥ 10 | 75.8 | 50.1 | 88.0 | schematic, step_<c> (loop) |
| ref_spur (dBc) | ≤ −33 | −68.4 | −71.0 | −94.4 | schematic, step_<c> (loop) |
| static_phase_error (ps) | ≤ 150 | 62.0 | 90.3 | 18.5 | schematic + behavioural oscillator, settle_<c> (loop) |
| power (mW) | ≤ 14 | 5.45 | 5.38 | 6.28 | schematic, step_<c> (loop) |
| model_agreement (%) | ≤ 20 | 12.2 | 12.4 | 5.7 | model fitted beside the runs against step_<c> (loop) |
| logic_bench (failed checks) | ≤ 0 | 0 | | | cocotb on Icarus around the model (logic) |
| logic_calibration_fail (flag) | ≥ 1 | 1 | | | logic |
| logic_reset (unknown outputs) | ≤ 0 | 0 | | | Icarus reset test (logic) |
| jitter_stretch (ps, stretch) | ≤ 9 | 10.0 | | | model estimate (model) |
| supply, pump mismatch, quadrature, flow rows | | not built | | | `signoff/pending` |

Where each figure comes from (every figure from the schematic or from the model fitted to
schematic block benches; nothing is drawn yet):
- **vco rows**: vco bench runs of 2026-12-20 (`signoff sim signoff/pll.toml vco`, one corner a
  run, 14:00 … 14:45Z) with ctl_comp's vi copy carrying a 20 pF plate, since reduced to its
  smallest (`docs/failures/ctl-comp-plate.md`); the ff column is from the bench one step before
  its last. Kvp and Kvi at the 800 MHz lock point (band 0): tt 257 and 1327 MHz/V (vint
  0.994 V), ss 102 and 867 MHz/V (1.194 V), ss −40 °C 53 and 860 MHz/V. The ss column is the final circuit: `signoff sim signoff/pll.toml vco --corner ss`, 15:57Z (Kvp 98 and Kvi 863 MHz/V at the lock point, vint 1.191 V).
- **model rows**: tt and ss from the CI run of commit 0d83d23 (the circuit is unchanged since;
  tt's rows from its fit blockfit_tt27 through `python3 -m model.rows`, as the bench computes
  them); ff −40 °C from `signoff sim signoff/pll.toml model --corner ff` (18:07Z, final
  circuit). ⁴ ff 125 °C from the same sim run and the CI run of 0d83d23: wake 1.38 µs,
  bandwidth 1.84 … 2.31 MHz, margin 62.0°; droop over 1 ms plus start error 4.55 mV against
  8 mV (runs hold_ff125, wake_ff125: droop +4.42 mV/ms, restart +0.13 mV, vring dip 17.3 mV).
  ² At ss, N = 16, the trim's count difference (12) is too coarse: the logic flags the code
  outside the DAC (cal_fail) although the clamped top code gives 1.65 MHz
  (`trim_count_quantisation_ss` in `signoff/pending`). ³ At ff, N = 8 (400 MHz, band 7, Kvp
  523 MHz/V) needs 0.35 × the nominal Ip, under the DAC's 0.5 × (`docs/failures/trim-range.md`,
  three attempts).
- **jitter**: `benches/jitter.py` at tt (20 charge kicks on n1p in one transient for the
  impulse sensitivity function, `.noise` at 8 points of the cycle, closed-loop shaping from the
  fitted loop): 10.0 ps rms with the smallest plate (9.99 ps with the 20 pF plate); by source:
  ring 6.2 (large TGs' flicker 5.0), bias and vmid 5.4, vreg 5.3, ctl_comp 1.9 + 0.5, pumps
  0.9, divider, PFD and reference under 0.1 ps. An estimate: ngspice's devices are silent in a
  transient. Plot: `docs/plots/phase_noise_tt.png`.
- **loop rows** (two-run form: supply ramp, characterisation, align, settling run until
  settled, two drift runs, step run in lock; schematic, final circuit): the CI run of commit
  55d76ce on a clean clone (20:47Z): settle_tt_300 289 locked cycles, settle_ss 130,
  settle_ff 141, each settled (last-16-cycle mean moved under 2 ps); step runs started in lock
  (first error against the settled offset: tt 61 against 62 ps, ss 90 against 90, ff 2 against
  18). model_agreement: the model fitted beside each corner's closed runs, on the same 1 ns
  step: 12.2, 12.4 and 5.7 % rms.
- **logic rows**: the CI run below (`tb/run_logic.py`, 11 cases, 90 s).

**Full transistor lock at tt** (`make lock`, run full_tt, 02:42Z, `docs/runs/lock_tt.txt`;
transistors with the ring core extracted): preset from the closed loop's own drift
(drift_tt_a/b, a secant on vint), first error 1198 ps, falling smoothly through zero at cycle
26 to about −120 ps: the last **36** of 50 cycles count as locked (32 needed); count error 0,
correction 58.8 %, spur −52.9 dBc, 5.56 mW. The 50 cycles end before the integral path settles
(its last-16-cycle mean still moving), so no static phase error is printed from it. 107 min on
one thread beside a CI run (67 … 83 min on the schematic), so CI keeps the two-run form.

**Logic**: pll_ctrl synthesises to sky130_fd_sc_hd in Yosys with no latch: 2663 cells,
23 895 µm² (typical Liberty; `make synth`). The logic bench passes its 11 cases (cold start at
N = 8, 12, 16 on the tt, ss and ff parameter sets, channel change, 1 ms standby and wake, N = 7
and 17 refused, dead and 3 × divider, no band, div edges within ±100 ps, `wide` at its
threshold, late and early divider, bands overlapping 15 %, manual mode, trim out of range,
three failed recalibrations); its planted fault (`tests/faults/logic_wide_level_sampled.patch`)
is caught.

**CI time**: the project's CI of commit c8205a0 passed in 78 min (4666 s). On this machine a
clean clone with an empty HOME took 89 min for commit d60772e (19:13Z, beside a `make lock`
and a loop bench) and 96 min for commit 55d76ce (20:47Z, SIGNOFF OPEN); the loop benches set it (64 … 80 min a
corner, their model fits beside the closed runs), then the logic fault (2 min). The model-bench
fault is left out for time (`signoff/pending`); the 45 minutes the plan aims at are not
reached.

## Two commands (all set-up included, on a fresh machine of this kind)

- `make lock`: the main job. The whole loop on transistors at typical, preset from the closed
  loop's own drift and started over 1 ns out of lock (`benches/loop.py --form full`, on the
  extracted core, 107 minutes on one thread beside CI), prints its figures and records them with the run time in
  `docs/runs/lock_tt.txt`.
- `make test`: what CI runs (`.ci/run`): set-up (Debian and Python packages), the project's
  tests, pll_ctrl's synthesis, the ring core's layout from its scripts, `signoff run` on every
  configuration in `signoff/` (`pll.toml`: the IP's rows; `ring_core.toml`: the drawn core's
  DRC, LVS and core_fmax), and the pending list.

Others: `make model`, `make loop` and `make vco` (one sign-off bench at one corner,
`CORNER=ss`), `make logic` (the logic bench), `make synth` (Yosys: cells, area, no latch),
`make unit`, `make plots`, `make layout` (the core's .mag files in `build/layout/`), `make
extract` (its netlist as sign-off simulates it); `benches/sim_block.sh DECK CORNER [TEMP]` runs a block deck from
`benches/blocks/`.

## Benches

| bench | what runs | rows |
|---|---|---|
| vco | one deck a (band, vint) point, the 800 MHz lock point in band 0 with Kvp and Kvi there | vco_low_end, vco_high_end, vco_high_end_cold, band_overlap |
| model | `benches/pll.py --bench model`: the block benches (`benches/blockfit.py`: tuning table of every band with vp steps, pump currents per code and direction, calibration-mode steps, PFD reset, divider latency and first edge, ctl_comp's pole, hold and wake benches), the fit, the loop model's rows; at tt the jitter estimate (`benches/jitter.py`) | bandwidth_low, bandwidth_high, phase_margin, wake, jitter |
| loop | `benches/pll.py --bench loop`: supply ramp, characterisation, settling run until settled, drift runs, step run in lock with a 1 ns step (`benches/loop.py`); the model on the same step | lock_*, ref_spur, static_phase_error, power, model_agreement |
| logic | `tb/run_logic.py`: cocotb on Icarus, pll_ctrl closed around the loop model, 11 cases; a reset test | logic_bench, logic_calibration_fail, logic_reset |

## Tools

The project needs `signoff` (the sign-off command, on PATH), ngspice 45, Icarus Verilog 13,
Yosys (with read_slang), Magic and Netgen (the core's layout, its DRC and LVS), KLayout's Python
module under `$PYTHON_EXE` (`tools/layout_png.py`), Python 3.11 with the packages in `requirements.txt` (numpy, pytest,
matplotlib, cocotb), and the SKY130 kit under `$PDK_ROOT`; `tools/setup.sh` installs the
Debian and Python packages and stops if a tool or the kit is missing. The last line of
`signoff run` is its verdict: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that all
that failed is on `signoff/pending`, which CI prints.

## Open items

Everything not met or not built stands in `signoff/pending` with its reason. In short: the trim's reach (bandwidth_high at ff, the quantised trim at ss), the noise budgets of vreg, bias and ring, the supply, pump and quadrature benches, the OpenROAD flow, the datasheet and two faults come in later work.
