# Recorded runs

- `lock_tt.txt`: the full transistor lock at tt (`make lock`), written by tools/record_lock.sh
  with its run time: run full_tt of 2026-12-21 18:03Z, the loop bench of commit 133d3ba (after
  cp_int's follower was mended; the divider then released at 100.3 ns, now 60.3 ns);
  `lock_tt_earlier.txt`: the first loop's record, kept for comparison.
- `params_tt.json`, `params_ss.json`, `params_ff.json`, `params_ff_temp_125.json`,
  `params_ss_temp_-40.json`: the loop parameters that the model bench fitted
  (benches/blockfit.py) on the drawn core (ring core extracted, every other block its
  schematic) in the clean-clone CI run of commit dadd327 (2026-12-21 22:15Z) at tt, ss 125 °C,
  ff −40 °C, ff 125 °C and ss −40 °C. Copied from the runs' folders
  (build/signoff/pll/spec/model/<corner>/blockfit/params.json); their field `runs` names the
  block runs. They are the input of `docs/loop_fitted.md` (`python3 -m model.looptable`).
