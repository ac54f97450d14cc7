# Release check of pll.toml at commit 06e5d95

`signoff run signoff/pll.toml --release` in the working copy at commit 06e5d95 (2026-12-23,
02:28 … 03:41Z, 8 cores; for its first 47 minutes a development run of two ngspice threads ran
beside it). Transcribed from the run's report (build/signoff/pll/report.json, not kept): every
spec item and fault as signoff printed it.

**Verdict: SIGNOFF FAIL.** 31 of 32 spec items passed; the one that failed is an error, not a
miss: supply_jitter at tt gave no value, because the supply bench's search run find_tt27_d
stopped on an operating-point overflow in cp_int's low-clamp strip
(`docs/failures/nonphysical-operating-points.md`, last part). Commit 1113a0f clamps that strip;
the release check was not run again after it (see the end). Faults: 3 of 3 caught. Stretch rows
(gate nothing): jitter_stretch 10.89 ps against 9, quadrature 9.14° against 2.

| item | status | as printed |
|---|---|---|
| lock_typical | pass | 140 cycles (at least 32) at tt |
| lock_corners | pass | 135 cycles (at least 32) at ss; 3 values from 135 to 144 |
| lock_count | pass | 0 cycles (at most 0) at tt; 3 values from 0 to 0 |
| lock_correction | pass | 68.3933 % (at least 10) at ss; 3 values from 68.393 to 100.53 |
| ref_spur | pass | -56.0823 dBc (at most -33) at ff; 3 values from -69.034 to -56.082 |
| static_phase_error | pass | 47.42 ps (at most 150) at ss; 3 values from 1.3455 to 47.42 |
| power | pass | 5.98422 mW (at most 14) at tt |
| model_agreement | pass | 13.8628 % (at most 20) at ss; 3 values from 2.856 to 13.863 |
| bandwidth_low | pass | 1.70495 MHz (at least 1.5) at tt; 3 values from 1.7049 to 1.8186 |
| bandwidth_high | pass | 2.19793 MHz (at most 2.5) at ff; 3 values from 2.0478 to 2.1979 |
| phase_margin | pass | 60.5635 deg (at least 55) at ff; 3 values from 60.563 to 66.311 |
| bandwidth_low_cold | pass | 1.95443 MHz (at least 1.5) at ss temp=-40 |
| bandwidth_high_cold | pass | 2.32473 MHz (at most 2.5) at ss temp=-40 |
| phase_margin_cold | pass | 63.4787 deg (at least 55) at ss temp=-40 |
| bandwidth_low_hot | pass | 1.79269 MHz (at least 1.5) at ff temp=125 |
| bandwidth_high_hot | pass | 2.07845 MHz (at most 2.5) at ff temp=125 |
| phase_margin_hot | pass | 59.882 deg (at least 55) at ff temp=125 |
| wake | pass | 1.7 us (at most 3) at ff temp=125 |
| jitter | pass | 10.8901 ps (at most 12) at tt |
| vco_low_end | pass | 342.81 MHz (at most 400) at ff; 3 values from 172.49 to 342.81 |
| vco_high_end | pass | 876.931 MHz (at least 800) at ss; 3 values from 876.93 to 1401.8 |
| vco_high_end_cold | pass | 887.367 MHz (at least 800) at ss temp=-40 |
| band_overlap | pass | 97.1212 % (at least 15) at ss; 3 values from 97.121 to 97.391 |
| supply_jitter | error | 1 of 3 runs gave no value: at tt, the command of bench supply exited with 1: supply: find_tt27_d: ngspice failed (exit 0): Error: 1.35932e+190, 2 out of range for ^; see build/signoff/pll/spec/supply/tt/command.log |
| supply_jitter_cold | pass | 36.477 ps (at most 50) at ss temp=-40 |
| static_phase_error_mismatch | pass | 27.1113 ps (at most 150) at tt sample 5; 8 values from 0.68146 to 27.111 |
| logic_bench | pass | 0 checks (at most 0) at tt |
| logic_calibration_fail | pass | 1 flag (at least 1) at tt |
| logic_reset | pass | 0 outputs (at most 0) at tt |
| flow_routed | pass | 0 violations (at most 0) at tt |
| flow_setup | pass | 1.6552 ns (at least 0) at tt |
| flow_hold | pass | 0.1567 ns (at least 0) at tt |

| fault | status | as printed |
|---|---|---|
| logic_wide_level_sampled | pass | caught by spec:logic_bench: 4 checks (at most 0) at tt |
| cint_follower_gate_on_vint | pass | caught by spec:wake: 1 of 1 runs gave no value: at ff temp=125, wake_relock_us has no value: its measure found nothing, or it is not one finite real number; see /work/main/build/signoff/pll/faults/cint_follower_gate_on_vint/run/sp |
| cp_int_sink_gate_on_cascode_bias | pass | caught by spec:static_phase_error_mismatch: 3262.01 ps (at most 150) at tt sample 5; 8 values from 2334.1 to 3262, 8 outside |

**After it.** The clean-clone CI run of 1113a0f (cp_int's strip clamped) then lost the supply
bench at ss and ss −40 °C to two more non-physical operating points (cp_prop's reference; the
xhigh_po model). f9ed831 starts every supply-bench run from the bench's own supply ramp and
clamps cp_prop's reference. The release check was not run again at f9ed831: it takes about an
hour on 8 cores, and the time left after the fixes did not hold it. `signoff/pending` keeps it as
release_pll. `ring_core.toml --release` passed in a run of 2026-12-22; the ring core's cells have
not changed since.
