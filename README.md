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
extraction: `docs/layout.md` (floorplan, extracted-to-schematic ratio, picture). Every other
block is simulated from its schematic (junction areas and estimated wire loads).

Blocks and ports: `docs/blocks.md` (the control logic's register map: `rtl/regs.sv`). Loop values
and the fitted loop per corner: `docs/loop.md`. Review findings and what answers each:
`doc/design_review.rst`. Design failures met: `docs/failures/`. Open items: `signoff/pending`.

Review M1's fix (Rp‖Cp returned to a buffered copy of vint, so that vp rests at vint) is part
built: `vint_buf` and its block bench (`benches/blocks/vint_buf.sp`, every budget line met at
tt, ss, ff and ss −40 °C). cp_prop's match and vdump follower over vp 0.4 … 1.35 V were mended
and then taken back: the model bench's pumps run at ff 125 °C did not settle with them
(`docs/failures/cp-prop-vdump-follower.md`). It is not wired: with vp resting on vint the ring stops at
the low end of vint's range, which the wiring must settle first; a trial of the wiring at tt
met every loop row and gave 1.86 … 2.29 MHz, 59.7° and 8.71 ps there
(`docs/failures/vp-on-vint-low-end.md`; its code on branch vp-on-vint).

## Results

CI state: the last clean-clone CI run, of commit 8aa2585 (2026-12-22 04:23Z, 89 min 19 s),
ended SIGNOFF FAIL: with cp_prop's mend for vp's wider range the model bench's pumps run at
ff 125 °C did not settle, so the `_hot` rows and the wake row (and its fault) went unjudged;
every loop row held at tt, ss and ff. The mend was taken back (fcd115a); the model bench at
ff 125 °C run again alone on the reverted tree (`signoff sim signoff/pll.toml model --corner ff
--at temp=125`) gave the figures of the table below (1.83 / 2.14 MHz, 60.4°, wake 1.44 µs).
The final commit's whole CI was not run in the same session.

From the clean-clone CI run of commit dadd327 (2026-12-21 22:15Z, 8 cores, empty HOME) unless a
row says otherwise. Each figure names its source: **extracted** (transistors, with the ring
core simulated from its drawn layout's extraction and every other block from its schematic),
or **model** (the edge-by-edge loop model in `model/`, fitted at that corner to the model
bench's own transistor block benches on the extracted core). Corners as
`signoff/pll.limits.toml` sets them: tt (1.8 V, 27 °C), ss (1.71 V, 125 °C), ff (1.89 V,
−40 °C); the `_cold` rows at ss −40 °C and the `_hot` rows and wake at ff 125 °C. **Bold**:
missed, listed in `signoff/pending`.

| row | limit | tt | ss | ff | source (bench, runs) |
|---|---|---|---|---|---|
| core_fmax (MHz, `ring_core.toml`) | ≥ 800 | 1091.7 | 861.8 | 1391.1 | extracted (core) |
| vco_low_end (MHz) | ≤ 400 | 151.7 | 117.2 | 220.6 | extracted (vco) |
| vco_high_end (MHz) | ≥ 800 | 1052.0 | 835.4 | 1351.1 | extracted (vco) |
| vco_high_end_cold (MHz) | ≥ 800 | | 848.6 (−40 °C) | | extracted (vco) |
| band_overlap (%) | ≥ 15 | 97.8 | 98.2 | 97.8 | extracted (vco) |
| bandwidth_low (MHz) | ≥ 1.5 | 1.84 | **1.04** ¹ | 1.96 | model (model) |
| bandwidth_high (MHz) | ≤ 2.5 | 2.31 | 2.19 | **3.03** ¹ | model (model) |
| phase_margin (°) | ≥ 55 | 63.5 | 64.2 | 59.9 | model (model) |
| bandwidth_low_cold, _high_cold (MHz), phase_margin_cold (°) | ≥ 1.5, ≤ 2.5, ≥ 55 | | 1.54, **2.67**, **51.3** (−40 °C) ¹ | | model (model) |
| bandwidth_low_hot, _high_hot (MHz), phase_margin_hot (°) | ≥ 1.5, ≤ 2.5, ≥ 55 | | | 1.83, 2.14, 60.4 (125 °C) | model (model) |
| wake (µs) | ≤ 3 | | | 1.44 (125 °C) ² | model with the hold and wake benches (model) |
| jitter (ps rms, 10 kHz … 25 MHz) | ≤ 12 | 9.10 ³ | | | model estimate from .noise and the ISF (model) |
| jitter_stretch (ps, stretch) | ≤ 9 | **9.10** ³ | | | as jitter |
| lock_typical, lock_corners (cycles) | ≥ 32 | 137 | 427 | 143 | extracted + behavioural oscillator, settle_<c> (loop) |
| lock_count (cycles) | ≤ 0 | 0 | 0 | 0 | extracted, step_<c> (loop) |
| lock_correction (%) | ≥ 10 | 64.8 | 44.8 | 94.8 | extracted, step_<c> (loop) |
| ref_spur (dBc) | ≤ −33 | −66.7 | −78.1 | −59.3 | extracted, step_<c> (loop) |
| static_phase_error (ps) | ≤ 150 | 27.0 | 38.4 | 20.5 | extracted + behavioural oscillator, settle_<c> (loop) |
| power (mW) | ≤ 14 | 5.55 | | | extracted, step_tt (loop) |
| model_agreement (%) | ≤ 20 | 1.8 | 8.4 | 6.3 | model against step_<c>, on the loop bench's own block runs (loop) |
| logic_bench (failed checks) | ≤ 0 | 0 | | | cocotb on Icarus around the model, 12 cases with the reset test (logic) |
| logic_calibration_fail (flag) | ≥ 1 | 1 | | | logic |
| logic_reset (unknown outputs) | ≤ 0 | 0 | | | Icarus reset test (logic) |
| supply_jitter(_cold), static_phase_error_mismatch, flow_routed, flow_setup, flow_hold; quadrature (stretch) | | not built | | | `signoff/pending` |

Where the figures come from:
- **core_fmax**: `signoff run signoff/ring_core.toml` in the same CI run, which also passed DRC
  (the kit's KLayout deck and Magic's full rules) and LVS for ring_cell, cap_bank and ring_core,
  and caught the layout fault (`tests/faults/ring_core_bank_via_missing.patch`, by LVS).
  Extracted-to-schematic ratio 0.917 / 0.928 / 0.893: `docs/layout.md`.
- **vco rows**: Kvp and Kvi at the 800 MHz lock point (band 0), as the vco bench prints them:
  tt 172 and 1117 MHz/V (vint 1.053 V), ss 76 and 811 MHz/V (1.257 V), ss −40 °C 27 and
  748 MHz/V (1.226 V), ff 441 and 1916 MHz/V (0.891 V).
- **model rows**: ¹ vp rests at the bias's fixed vmid while vint roams 0.6 … 1.3 V (review M1):
  at ss, N = 16 locks in band 0 at vint 1.248 V where Kvp is 64 MHz/V and needs 4.6 × the
  nominal Ip (N = 15: 3.4 ×, 1.42 MHz), beyond the DAC's 3 ×; at ff, N = 8 (band 7, Kvp
  485 MHz/V) needs 0.36 ×, under the DAC's 0.5 ×; at ss −40 °C, N = 9 in band 1 reads
  2.67 MHz with 51.3° at code 1. A trim outside the DAC clamps its code, closes the loop and
  sets trim_sat (review M2): the kept cases with a clamped code are 0 at tt, 2 at ss, 1 at ff,
  2 at ss −40 °C and 0 at ff 125 °C (`trim_saturated`, model bench). The fix (vp resting on a
  buffered copy of vint) is not built yet: `signoff/pending`, `docs/failures/trim-range.md`.
  ² ff 125 °C: droop over 1 ms plus start error 4.56 mV against 8 mV (hold_ff125, wake_ff125).
  ³ 9.10 ps rms: ring 5.38, vreg 5.24, bias and vmid 4.81, ctl_comp's vi copy 1.61, pumps 0.77,
  ctl_comp's vp copy 0.40 ps (gain_tt, isf_tt, ring_tt, ctl_tt, pump_tt on the extracted core;
  `docs/plots/phase_noise_tt.png`); the stretch limit of 9 ps is missed by 0.10 ps (8.93 ps in
  the CI run of d89661a; the difference is not taken apart here).
- **loop rows** (the specification's two-run form; `benches/loop.py`): the settling runs
  settled after 150 cycles at tt and ff and after 450 at ss (its last 16 cycles' mean moved
  −0.2 ps from the 16 before, slope −0.05 ps a cycle); at ss the step run took its preset from
  the settling run's first 300 cycles (offset 36.3 ps) and ran beside its last stage. Each step
  run started in lock, its first error against the settled offset: tt 26 against 27 ps, ss 32
  against 36 ps, ff 13 against 20 ps (band 1); over their 16 steady cycles the errors stay
  within 14, 36 and 26 ps of those offsets. Every closed run placed its own reference from its
  own divider's first edge after the release at 60.3 ns. power is judged at tt alone (the bench
  printed 5.44 mW at ss and 6.02 mW at ff). Read from the bench's notes of each run (phase
  error by reference cycle); the waveforms were not plotted.
- **logic rows**: `tb/run_logic.py`, 12 cases (one of them the reset test in Icarus): cold
  start at N = 8, 12, 16 on the tt, ss and ff parameter sets, channel change, 1 ms standby and wake, N = 7 and 17 refused, dead and
  3 × divider, no band, div edges within ±100 ps, `wide` at its threshold, late and early
  divider, bands overlapping 15 %, manual mode, a trim above the DAC and one below it (the loop
  locked at the clamped code, trim_sat set, cal_fail clear), three failed recalibrations.

**Full transistor lock at tt** (`make lock`, run full_tt of 18:03Z with the loop bench of
commit 133d3ba, after cp_int's follower was mended; `docs/runs/lock_tt.txt`, ring core
extracted): preset from the closed loop's own drift (drift_tt_a/b, a secant on vint), first
error 1199 ps, falling smoothly through zero at cycle 25 to about −140 ps: the last **36** of
50 cycles count as locked (32 needed); count error 0, correction 60.1 %. The 50 cycles end
before the integral path settles (its last-16-cycle mean still moving 120 ps), so no static
phase error is printed from it. 60 min 25 s on one thread, which is over the 30 minutes a
corner at which the specification lets the two-run form stand in, so CI keeps the two-run form.
The record predates the present loop bench's earlier divider release (60 ns instead of 100 ns);
the full form was not run again with it.

**Logic**: pll_ctrl synthesises to sky130_fd_sc_hd in Yosys with no latch: 2680 cells,
23 927 µm² (typical Liberty; `make synth`). Two planted faults in `signoff/pll.toml`, both
caught in the CI run: `tests/faults/logic_wide_level_sampled.patch` (by logic_bench) and
`tests/faults/cint_follower_gate_on_vint.patch` (cint's follower gate on vint: vint runs off in
standby, −816 mV/ms against the design's +4.4 mV/ms at ff 125 °C, and the wake row reads
12.92 µs against 3).

## CI time

The clean-clone CI run of commit dadd327 (2026-12-21 22:15Z, 8 cores, nothing else
running, empty HOME) took **63 min 16 s**, over the 60 minutes aimed at (`ci_time` in
`signoff/pending`): SIGNOFF OPEN for `pll.toml` (everything that failed is on
`signoff/pending`) with both of its faults caught, SIGNOFF PASS for `ring_core.toml` with its
layout fault caught, 329 tests passed, pll_ctrl synthesised. Its ngspice runs took 447
CPU-minutes on 8 cores (from `tools/ci_times.py`, which samples every ngspice run while CI
runs: "from" is the bench's first run's start after the sign-off began, "span" its first start
to its last end, in minutes; the project's own tests' few ngspice runs are left out here):

| bench | corner | from (min) | span (min) | CPU (min) | runs: wall / CPU (min) |
|---|---|---|---|---|---|
| loop | tt | 0.0 | 39.6 | 54.2 | ramp_tt 0.3 / 0.3, char_tt_scan0 1.0 / 0.9, char_tt_scan1 0.9 / 0.9, char_tt_band 0.8 / 0.8, op_tt 0.4 / 0.4, char_tt_refine0 1.8 / 1.7, char_tt_refine1 1.8 / 1.8, pumps_tt27 11.6 / 1.7, drift_tt_b 8.2 / 6.4, drift_tt_a 8.0 / 6.2, settle_tt 11.1 / 9.1, step_tt 22.7 / 22.6, filter_tt27 0.4 / 0.2, pfd_tt27 1.2 / 0.6, div_tt27 0.8 / 0.4, ctl_tt27 0.1 / 0.1 |
| model | tt | 0.0 | 47.7 | 48.1 | ramp_tt 0.3 / 0.3, tune_tt27_v0900 2.4 / 2.3, tune_tt27_v1100 2.7 / 2.7, tune_tt27_v1300 3.2 / 2.7, tune_tt27_v0700 3.8 / 2.8, tune_tt27_v0500 3.5 / 3.1, wake_tt27 3.0 / 3.0, tune_tt27_v1048 2.8 / 2.8, pumps_tt27 1.4 / 1.4, fmax_tt27 1.3 / 1.3, hold_tt27 0.3 / 0.3, ctl_tt27 0.1 / 0.1, pfd_tt27 0.5 / 0.5, div_tt27 0.4 / 0.4, filter_tt27 0.1 / 0.1, op_tt 0.0 / 0.0, ctl_tt 3.0 / 2.9, gain_tt 8.5 / 8.4, pump_tt 0.4 / 0.4, isf_tt 12.1 / 12.0, ring_tt 0.5 / 0.5 |
| loop | ss | 0.0 | 44.4 | 63.8 | ramp_ss 1.5 / 1.5, char_ss_scan0 0.6 / 0.6, char_ss_scan1 0.7 / 0.7, char_ss_band 0.8 / 0.8, op_ss 0.4 / 0.4, char_ss_refine0 1.8 / 1.8, char_ss_refine1 2.0 / 1.9, pumps_ss125 10.8 / 1.9, drift_ss_a 7.2 / 5.3, drift_ss_b 7.4 / 5.4, settle_ss 25.1 / 23.1, filter_ss125 0.4 / 0.2, pfd_ss125 1.2 / 0.7, div_ss125 0.7 / 0.5, ctl_ss125 0.1 / 0.0, step_ss 19.1 / 18.9 |
| model | ff_temp_125 | 0.0 | 45.6 | 28.1 | ramp_ff 2.6 / 1.1, tune_ff125_v0900 13.2 / 3.3, tune_ff125_v1100 5.2 / 2.9, tune_ff125_v1300 2.8 / 2.5, tune_ff125_v0700 4.4 / 3.1, tune_ff125_v0500 6.0 / 3.3, wake_ff125 2.8 / 2.4, tune_ff125_v0925 3.9 / 3.2, pumps_ff125 2.4 / 1.9, fmax_ff125 2.2 / 1.8, hold_ff125 0.7 / 0.6, ctl_ff125 0.1 / 0.1, pfd_ff125 1.0 / 0.8, div_ff125 0.7 / 0.6, filter_ff125 0.7 / 0.5 |
| model | ss_temp_-40 | 0.0 | 50.1 | 34.3 | ramp_ss 0.4 / 0.3, tune_ss-40_v0900 18.2 / 5.4, tune_ss-40_v1100 16.4 / 4.6, tune_ss-40_v1300 3.7 / 2.9, tune_ss-40_v0700 6.9 / 4.6, tune_ss-40_v0500 5.3 / 4.1, wake_ss-40 3.8 / 3.1, tune_ss-40_v1232 4.7 / 3.9, pumps_ss-40 2.9 / 2.0, fmax_ss-40 3.3 / 2.0, hold_ss-40 0.3 / 0.2, ctl_ss-40 0.0 / 0.0, pfd_ss-40 0.7 / 0.6, div_ss-40 0.4 / 0.4, filter_ss-40 0.2 / 0.2 |
| model | ff | 0.0 | 55.6 | 61.5 | ramp_ff 0.4 / 0.3, tune_ff-40_v0900 23.0 / 9.1, tune_ff-40_v1100 10.1 / 6.8, tune_ff-40_v1300 7.9 / 6.5, tune_ff-40_v0700 13.4 / 10.4, tune_ff-40_v0500 10.5 / 8.5, wake_ff-40 7.8 / 7.2, tune_ff-40_v1000 7.8 / 7.4, pumps_ff-40 2.4 / 2.0, fmax_ff-40 1.5 / 1.5, hold_ff-40 0.4 / 0.4, ctl_ff-40 0.1 / 0.1, pfd_ff-40 0.8 / 0.8, div_ff-40 0.4 / 0.4, filter_ff-40 0.2 / 0.2 |
| loop | ff | 0.0 | 47.2 | 67.3 | ramp_ff 0.3 / 0.3, char_ff_scan0 1.4 / 1.4, char_ff_scan1 1.3 / 1.3, char_ff_band 1.7 / 1.7, char_ff_refine0 2.3 / 2.2, op_ff 0.6 / 0.6, drift_ff_a 10.4 / 8.3, pumps_ff-40 12.8 / 2.3, drift_ff_b 10.8 / 8.6, settle_ff 11.4 / 9.4, step_ff 29.9 / 29.7, filter_ff-40 0.5 / 0.3, pfd_ff-40 1.3 / 0.8, div_ff-40 0.6 / 0.4, ctl_ff-40 0.1 / 0.0 |
| model | ss | 0.0 | 44.8 | 26.4 | ramp_ss 3.0 / 1.4, tune_ss125_v0900 13.0 / 3.2, tune_ss125_v1100 5.1 / 2.8, tune_ss125_v1300 2.5 / 2.2, tune_ss125_v0700 4.3 / 2.9, tune_ss125_v0500 4.9 / 3.2, wake_ss125 2.8 / 2.4, tune_ss125_v1253 3.0 / 2.5, pumps_ss125 2.4 / 1.9, fmax_ss125 2.0 / 1.7, hold_ss125 0.7 / 0.5, ctl_ss125 0.1 / 0.1, pfd_ss125 1.0 / 0.8, div_ss125 0.7 / 0.5, filter_ss125 0.4 / 0.3 |
| core (copy) | tt | 1.4 | 1.4 | 0.6 | deck 1.4 / 0.6 |
| core (copy) | ff | 1.4 | 1.5 | 0.6 | deck 1.5 / 0.6 |
| core (copy) | ss | 1.4 | 1.3 | 0.5 | deck 1.3 / 0.5 |
| vco | tt | 39.7 | 7.5 | 7.4 | deck 7.5 / 7.4 |
| vco | ss | 44.4 | 4.9 | 4.9 | deck 4.9 / 4.9 |
| vco | ff | 45.0 | 11.3 | 11.3 | deck 11.3 / 11.3 |
| vco | ss_temp_-40 | 45.8 | 6.6 | 6.6 | deck 6.6 / 6.6 |
| model (copy) | ff_temp_125 | 56.3 | 6.3 | 31.1 | ramp_ff 0.9 / 0.9, tune_ff125_v0900 3.6 / 3.6, tune_ff125_v1100 3.2 / 3.1, tune_ff125_v1300 3.2 / 3.1, tune_ff125_v0700 4.1 / 4.0, tune_ff125_v0500 4.0 / 4.0, pumps_ff125 1.6 / 1.5, fmax_ff125 1.9 / 1.8, pfd_ff125 0.7 / 0.6, div_ff125 0.6 / 0.6, hold_ff125 0.4 / 0.4, tune_ff125_v0926 3.7 / 3.7, ctl_ff125 0.1 / 0.1, wake_ff125 3.2 / 3.2, filter_ff125 0.5 / 0.5 |
| all | | 0.0 | 62.7 | 446.6 | |

The sign-off is bound by its CPU as much as by one chain: the loop bench's chain at ff (its
step run 30 minutes) ends at 47 minutes, the model bench at ff −40 °C (tuning runs of 7 … 10
CPU-minutes each: slow Newton convergence at −40 °C) and the vco bench at ff (it starts only
when a slot of the eight frees, 45 minutes in) at 56, and the faults then rerun the whole fit at
ff 125 °C (6.3 minutes). What was tried and what is left: `docs/failures/ci-time.md`. The run
before it (commit f42348d, 79 min 3 s) ended SIGNOFF FAIL: its settling run at ss had not
settled by 300 cycles, so no static phase error was printed there; the third stage mends it.

The last clean-clone run, of commit 37f12e6 (2026-12-21 23:27Z; the same code as dadd327 but for comments, docstrings and one equivalent line), gave the same figures and exit 0, SIGNOFF OPEN, and took 75 min 47 s: its ngspice runs took 514 CPU-minutes against 447, every bench about 15 % more (the loop bench at ff 78.4 against 67.3), so this machine's speed moved by that much between the two runs, and 63 minutes is no bound.

## Two commands (all set-up included, on a fresh machine of this kind)

- `make lock`: the main job. The whole loop on transistors at typical, preset from the closed
  loop's own drift and started over 1 ns out of lock (`benches/loop.py --form full`, on the
  extracted core, about an hour on one thread); it prints each reference cycle's phase error
  every five cycles with the time elapsed, then its figures, and records them with the run time
  in `docs/runs/lock_tt.txt`.
- `make test`: what CI runs (`.ci/run`): set-up (Debian and Python packages), the ring core's
  layout from its scripts, `signoff run` on every configuration in `signoff/` (`pll.toml`: the
  IP's rows and two faults; `ring_core.toml`: the drawn core's DRC, LVS, core_fmax and layout
  fault), the project's tests and pll_ctrl's synthesis beside them, the table of where the
  time went, and the pending list.

Others: `make model`, `make loop` and `make vco` (one sign-off bench at one corner,
`CORNER=ss`), `make logic` (the logic bench), `make synth` (Yosys: cells, area, no latch),
`make unit`, `make plots`, `make layout` (the core's .mag files in `build/layout/`), `make
extract` (its netlist as sign-off simulates it); `benches/sim_block.sh DECK CORNER [TEMP]` runs
a block deck from `benches/blocks/`.

## Benches

No bench reads another's results or keeps a cache: each measures what its own rows need in its
own run folder (`tests/test_bench_isolation.py`).

| bench | what runs | rows |
|---|---|---|
| vco | `benches/vco.sp`, one transient a point: each band's two ends over vint's usable range, band 0 around 800 MHz and the lock runs there, which print Kvp and Kvi with the vint where they were taken | vco_low_end, vco_high_end, vco_high_end_cold, band_overlap |
| model | `benches/pll.py --bench model`: the block benches of the fit (`benches/blockfit.py`: the tuning table of every band at six vint and three vp points, in passes at a fixed vp; pump currents per code and direction, calibration-mode steps, Rp, Cp, Cint, PFD reset, divider latency, first edge and limit, ctl_comp's pole, hold and wake benches), the loop model's rows with each case's trim code; at tt the jitter estimate (`benches/jitter.py`) | bandwidth_*, phase_margin*, wake, jitter, jitter_stretch |
| loop | `benches/pll.py --bench loop --model`: supply ramp, characterisation (band scan, three vint points, refine runs), pll_core's operating point, the settling run until settled beside two drift runs, the step run in lock (16 steady cycles, then a 1 ns step and 10 cycles), each closed run placing its own reference; the model on the same step from the bench's own block runs (`benches/loop.py`) | lock_*, ref_spur, static_phase_error, power, model_agreement |
| logic | `tb/run_logic.py`: cocotb on Icarus, pll_ctrl closed around the loop model, 12 cases, one of them the reset test | logic_bench, logic_calibration_fail, logic_reset |

## Tools

The project needs `signoff` (the sign-off command, on PATH), ngspice 45, Icarus Verilog 13,
Yosys (with read_slang), Magic and Netgen (the core's layout, its DRC and LVS), KLayout's Python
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
bandwidth rows at ss, ff and ss −40 °C and the margin at ss −40 °C (vp resting on vint, review
M1: vint_buf built, not wired), the jitter stretch row, the noise budgets of vreg and bias, the supply, pump
and quadrature benches, the OpenROAD flow, the datasheet and the second circuit fault; and CI's
time (above).
