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

Each figure names its source: **extracted** (transistors, with the ring core simulated from its
drawn layout's extraction and every other block from its schematic, which carries junction
areas and estimated wire loads), **schematic** (the same before the core was drawn), or
**model** (the edge-by-edge loop model in `model/`, fitted at that corner to the model bench's
transistor block benches on the extracted core). Corners: tt (1.8 V, 27 °C), ss (1.71 V,
125 °C; −40 °C for the cold row) and ff (1.89 V, −40 °C; 125 °C for the wake row), as
`signoff/pll.limits.toml` sets them.

| row | limit | tt | ss | ff | source, run (bench) |
|---|---|---|---|---|---|
| core_fmax (MHz, `ring_core.toml`) | ≥ 800 | 1091.7 | 861.8 | 1391.1 | extracted, core |
| vco_low_end (MHz) | ≤ 400 | 151.7 | 117.2 | 220.6 | extracted, vco |
| vco_high_end (MHz) | ≥ 800 | 1052.0 | 835.4 | 1351.1 | extracted, vco |
| vco_high_end_cold (MHz, ss −40 °C) | ≥ 800 | | 848.6 | | extracted, vco |
| band_overlap (%) | ≥ 15 | 97.8 | 98.2 | 97.8 | extracted, vco |
| bandwidth_low (MHz) | ≥ 1.5 | 1.87 | **1.18** ² | 1.88 | model (model) |
| bandwidth_high (MHz) | ≤ 2.5 | 2.21 | 2.28 | **3.00** ³ | model (model) |
| phase_margin (°) | ≥ 55 | 63.6 | 64.1 | 59.7 | model (model) |
| wake (µs, ff 125 °C) | ≤ 3 | | | 1.42 ⁴ | model with the hold and wake benches (model) |
| jitter (ps rms, 10 kHz … 25 MHz) | ≤ 12 | 8.93 ⁵ | | | model estimate from .noise and the ISF (model) |
| lock_typical, lock_corners (cycles) | ≥ 32 | 137 | 276 | 143 | extracted + behavioural oscillator, settle_<c> (loop) |
| lock_count (cycles) | ≤ 0 | 0 | 0 | 0 | extracted, step_<c> (loop) |
| lock_correction (%) | ≥ 10 | 63.0 | 41.7 | 90.6 | extracted, step_<c> (loop) |
| ref_spur (dBc) | ≤ −33 | −63.9 | −74.9 | −54.6 | extracted, step_<c> (loop) |
| static_phase_error (ps) | ≤ 150 | 31.3 | 89.3 ⁷ | 16.5 | extracted + behavioural oscillator, settle_<c> (loop) |
| power (mW) | ≤ 14 | 5.56 | 5.44 | 6.02 | extracted, step_<c> (loop) |
| model_agreement (%) | ≤ 20 | 2.4 | 9.7 | 8.5 | model fitted at the corner against step_<c> (loop) |
| logic_bench (failed checks) | ≤ 0 | 0 | | | cocotb on Icarus around the model (logic) |
| logic_calibration_fail (flag) | ≥ 1 | 1 | | | logic |
| logic_reset (unknown outputs) | ≤ 0 | 0 | | | Icarus reset test (logic) |
| jitter_stretch (ps, stretch) | ≤ 9 | 8.93 ⁵ | | | model estimate (model) |
| supply, pump mismatch, quadrature, flow rows | | not built | | | `signoff/pending` |

Where each figure comes from:
- **core_fmax**: `signoff run signoff/ring_core.toml`, which also passed DRC (kit KLayout deck
  and Magic's full rules) and LVS for ring_cell, cap_bank and ring_core, and caught the layout
  fault (`tests/faults/ring_core_bank_via_missing.patch`, by LVS); the same figures in the
  clean-clone CI runs of commits 854653a and d89661a. Extracted-to-schematic ratio 0.917 /
  0.928 / 0.893: `docs/layout.md`.
- **vco rows**: the clean-clone CI run of commit d89661a (08:25Z), the same as in the runs of
  ac78258 and 854653a. Kvp and Kvi at the 800 MHz lock point (band 0): tt 172 and 1117 MHz/V
  (vint 1.053 V), ss 76 and 811 MHz/V (1.257 V), ss −40 °C 27 and 748 MHz/V (1.226 V), ff 441
  and 1916 MHz/V (0.891 V).
- **model rows**: tt, ss and ff −40 °C from the same CI run (the model and loop benches of one
  run share the fit at each corner). ² At ss, N = 16 locks at vint 1.256 V where Kvp is about
  74 MHz/V and needs 4.0 × the nominal Ip, beyond the DAC's 3 × (`signoff/pending`,
  `docs/failures/trim-range.md`); on the schematic it was 1.65 MHz. ³ At ff, N = 8 (400 MHz,
  band 7, Kvp 480 MHz/V) needs 0.37 × the nominal Ip, under the DAC's 0.5 × (3.25 MHz on the
  schematic). ⁴ ff 125 °C, same CI run: bandwidth 1.87 … 2.29 MHz, margin 62.4°, droop over
  1 ms plus start error 4.55 mV against 8 mV; its wake run's first operating point (gmin
  stepping) put vring at 2.178 V and ran again from source stepping (vring 1.4635 V in standby,
  dip 16.8 mV; `docs/failures/drawn-core-benches.md`). ⁵ 8.93 ps rms: ring 5.29, vreg 5.12,
  bias and vmid 4.71, ctl_comp's vi copy 1.59, pumps 0.76 ps; the stretch limit of 9 ps is met
  (9.07 ps before cp_int's follower was mended).
- **loop rows** (two-run form: supply ramp, characterisation, align, settling run until
  settled, two drift runs side by side, step run in lock): from the same CI run. settle_tt
  ended after its first 150 cycles, settled; settle_ss ran its 300 cycles; settle_ff its first
  150. Each step run started in lock: step_tt 20 ps against the settled 31 ps, step_ss 90 against 89 ps, step_ff 6 against 17 ps (band 1); over their 16 steady cycles the errors stay within 12, 5 and 31 ps of those offsets. In drift_tt_b and drift_ff_a the divider's first edge crossed its release (a first error a whole oscillator period off, 1327 and −1275 ps): the preset took the first-edge line from the other run with the characterisation's slope, and the secant used both runs' frequencies, the crossed run's pulled by its start (`docs/failures/drawn-core-benches.md`). ⁷ 182.9 ps before cp_int's vdump follower was mended (its low-Vt loads keep
  vdump within −7 … +12 mV of vcp up to the clamp; with regular loads it fell 32 mV below at
  vint 1.25 V at ss): `docs/failures/static-phase-error-ss-drawn-core.md`.
- **logic rows**: the same CI run (`tb/run_logic.py`, 11 cases).

**Full transistor lock at tt** (`make lock`, run full_tt, 02:42Z, `docs/runs/lock_tt.txt`;
transistors with the ring core extracted, before cp_int's follower was mended): preset from the
closed loop's own drift (drift_tt_a/b, a secant on vint), first error 1198 ps, falling smoothly
through zero at cycle 26 to about −120 ps: the last **36** of 50 cycles count as locked (32
needed); count error 0, correction 58.8 %, spur −52.9 dBc, 5.56 mW. The 50 cycles end before
the integral path settles (its last-16-cycle mean still moving), so no static phase error is
printed from it. 107 min on one thread beside a CI run (67 … 83 min on the schematic), so CI
keeps the two-run form.

**Logic**: pll_ctrl synthesises to sky130_fd_sc_hd in Yosys with no latch: 2663 cells,
23 895 µm² (typical Liberty; `make synth`). The logic bench passes its 11 cases (cold start at
N = 8, 12, 16 on the tt, ss and ff parameter sets, channel change, 1 ms standby and wake, N = 7
and 17 refused, dead and 3 × divider, no band, div edges within ±100 ps, `wide` at its
threshold, late and early divider, bands overlapping 15 %, manual mode, trim out of range,
three failed recalibrations); its planted fault (`tests/faults/logic_wide_level_sampled.patch`)
is caught.

**CI time**: the project's CI of commit 414a356 (schematic) passed in 74 min (4458 s); that of
d053d38, the first on the drawn core, did not finish within its 7200 s. On this machine the
clean-clone run of commit 854653a (one fit a corner shared by the model and loop benches) took
135 min, its last 40 beside the next CI run; its sign-off of pll.toml ended SIGNOFF FAIL for
the wake row alone (mended in d89661a). The run of d89661a (drift runs side by side, the
settling run ending where it has settled): 101 min 31 s, SIGNOFF OPEN for pll.toml (everything failed on `signoff/pending`) and SIGNOFF PASS for ring_core.toml, its first 35 minutes beside the end of the run before; its loop benches took 72, 61 and 73 minutes at tt, ss and ff (85, 89 and 112 before). The longest chain is the loop bench at ff,
which starts when the vco bench's runs leave the cores (sign-off starts the benches in the
order of the rows) and then runs its transistor runs one after another (step_ff about 35
minutes); the 30 minutes the plan aims at are not reached.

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

Everything not met or not built stands in `signoff/pending` with its reason. In short: the trim's reach (bandwidth_low at ss, bandwidth_high at ff, the trim's code at ss N = 15), the noise budgets of vreg and bias, the supply, pump and quadrature benches, the OpenROAD flow, the datasheet and two faults come in later work.
