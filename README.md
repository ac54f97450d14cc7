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
| bandwidth_low (MHz) | ≥ 1.5 | 1.86 | **1.19** ² | 1.93 | model (model) |
| bandwidth_high (MHz) | ≤ 2.5 | 2.24 | 2.12 | **3.00** ³ | model (model) |
| phase_margin (°) | ≥ 55 | 63.2 | 64.1 | 59.6 | model (model) |
| wake (µs, ff 125 °C) | ≤ 3 | | | 1.42 ⁴ | model with the hold and wake benches (model) |
| jitter (ps rms, 10 kHz … 25 MHz) | ≤ 12 | 9.07 ⁵ | | | model estimate from .noise and the ISF (model) |
| lock_typical, lock_corners (cycles) | ≥ 32 | 136 | 276 | 143 | extracted + behavioural oscillator, settle_<c> (loop) |
| lock_count (cycles) | ≤ 0 | 0 | 0 | 0 | extracted, step_<c> (loop) |
| lock_correction (%) | ≥ 10 | 61.7 | 39.9 | 91.0 | extracted, step_<c> (loop) |
| ref_spur (dBc) | ≤ −33 | −66.7 | −66.6 | −58.8 | extracted, step_<c> (loop) |
| static_phase_error (ps) | ≤ 150 | 62.6 | **182.9** ⁷ | 18.5 | extracted + behavioural oscillator, settle_<c> (loop) |
| power (mW) | ≤ 14 | 5.56 | 5.44 | 6.02 | extracted, step_<c> (loop) |
| model_agreement (%) | ≤ 20 | 3.6 | 11.9 | 8.6 | model fitted beside the runs against step_<c> (loop) |
| logic_bench (failed checks) | ≤ 0 | 0 | | | cocotb on Icarus around the model (logic) |
| logic_calibration_fail (flag) | ≥ 1 | 1 | | | logic |
| logic_reset (unknown outputs) | ≤ 0 | 0 | | | Icarus reset test (logic) |
| jitter_stretch (ps, stretch) | ≤ 9 | 9.07 ⁵ | | | model estimate (model) |
| supply, pump mismatch, quadrature, flow rows | | not built | | | `signoff/pending` |

Where each figure comes from:
- **core_fmax**: `signoff run signoff/ring_core.toml` (00:53Z), which also passed DRC (kit
  KLayout deck and Magic's full rules) and LVS for ring_cell, cap_bank and ring_core, and
  caught the layout fault (`tests/faults/ring_core_bank_via_missing.patch`, by LVS).
  Extracted-to-schematic ratio 0.917 / 0.928 / 0.893: `docs/layout.md`.
- **vco rows**: the CI run of commit ac78258 on a clean clone (01:59Z). Kvp and Kvi at the
  800 MHz lock point (band 0): tt 172 and 1117 MHz/V (vint 1.053 V), ss 76 and 811 MHz/V
  (1.257 V), ss −40 °C 27 and 748 MHz/V (1.226 V), ff 441 and 1916 MHz/V (0.891 V).
- **model rows**: tt, ss and ff −40 °C from the same CI run. ² At ss, N = 16 locks at vint
  1.253 V where Kvp is 74 MHz/V and needs 4.0 × the nominal Ip, beyond the DAC's 3 ×
  (`signoff/pending`, `docs/failures/trim-range.md`); on the schematic it was 1.65 MHz. ³ At
  ff, N = 8 (400 MHz, band 7, Kvp 480 MHz/V) needs 0.37 × the nominal Ip, under the DAC's 0.5 ×
  (3.25 MHz on the schematic). ⁴ ff 125 °C: that CI run printed no model row there (an
  abandoned gmin trial's error line voided the wake run; `docs/failures/drawn-core-benches.md`);
  after the fix, `signoff sim signoff/pll.toml model --corner ff --at temp=125` (03:35Z):
  bandwidth 1.91 … 2.27 MHz, margin 62.5°, wake 1.42 µs, droop over 1 ms plus start error
  4.55 mV against 8 mV. ⁵ The jitter of the first CI run on the drawn core (commit c579b84,
  00:55Z; in the run of ac78258 the jitter's gain run hit the jitter bench's own 1200 s limit
  beside the busy CI, now removed): 9.07 ps rms; the stretch limit of 9 ps is missed by
  0.07 ps.
- **loop rows** (two-run form: supply ramp, characterisation, align, settling run until
  settled, two drift runs, step run in lock): tt from the CI run of ac78258 on the extracted
  core: settle_tt 136 locked cycles, settled; step_tt started in lock (68 ps against the
  settled 63 ps); model agreement 3.6 % on the same 1 ns step. ss from the same CI run:
  settle_ss_300 276 locked cycles, settled; step_ss started in lock (183 against 183 ps); model
  agreement 11.9 %. ⁷ On the drawn core 800 MHz locks at ss at vint 1.253 V (1.19 V on the
  schematic, where the offset was 90.3 ps), near the top of cp_int's range; the pumps' balance
  there is not yet measured (`signoff/pending`). ff from the same CI run: settle_ff 143 locked
  cycles, settled; step_ff started in lock (23 against 18 ps); model agreement 8.6 %. The loop
  benches at ss and ff took over two hours in that run (their limit was 110 minutes, now 150).
- **logic rows**: the CI runs above (`tb/run_logic.py`, 11 cases, 90 s).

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

**CI time**: the project's CI of commit 414a356 (schematic) passed in 74 min (4458 s). On the
drawn core the benches are slower (the fit's tuning runs are longer, the extracted netlist
larger): on this machine the clean-clone CI run of commit ac78258 (01:59Z, beside a `make lock`
and two designer's runs) had its loop benches at ss and ff still in their step runs after
110 minutes; the loop bench's limit is now 150 minutes and the model bench's 130. That run
cannot end better than SIGNOFF FAIL: it printed no jitter at tt and no model row at ff 125 °C
(both mended since, see ⁴ and ⁵) and bandwidth_low at ss was not yet on the pending list; the
commits after it have had no full CI run here. The model-bench fault is
left out for time (`signoff/pending`); the 45 minutes the plan aims at are not reached.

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
