# Recorded runs

- `lock_tt.txt`: the full transistor lock at tt (`make lock`), written by tools/record_lock.sh
  with its run time: 2026-12-22 17:45Z, the loop bench with vp resting on vint (commit
  7bc2c25's tree); `lock_tt_earlier.txt`: the first loop's record, kept for comparison.
- `params_tt.json`, `params_ss.json`, `params_ff.json`, `params_ff_temp_125.json`,
  `params_ss_temp_-40.json`: the loop parameters that the model bench fitted
  (benches/blockfit.py) on the drawn core (ring core extracted, every other block its
  schematic, vp resting on vint) in the clean-clone CI run of commit 7bc2c25 (2026-12-22
  17:24Z) at tt, ss 125 °C,
  ff −40 °C, ff 125 °C and ss −40 °C. Copied from the runs' folders
  (build/signoff/pll/spec/model/<corner>/blockfit/params.json); their field `runs` names the
  block runs. They are the input of `docs/loop_fitted.md` (`python3 -m model.looptable`).
