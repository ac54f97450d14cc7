# Recorded runs

- `lock_tt.txt`: the full transistor lock at tt (`make lock`), written by tools/record_lock.sh
  with its run time; `lock_tt_earlier.txt`: the first loop's record, kept for comparison.
- `params_tt.json`, `params_ss.json`, `params_ff.json`, `params_ff_temp_125.json`: the loop
  parameters that the model bench fitted (benches/blockfit.py) on the drawn core (ring core
  extracted, every other block its schematic, cp_int with its mended follower) in the CI run of
  commit d89661a (clean clone, 2026-12-21 08:25Z) at tt, ss 125 °C, ff −40 °C and ff 125 °C.
  Copied from the runs' folders; their field `runs` names the block runs. They are the input of
  `docs/loop_fitted.md` (`python3 -m model.looptable`).
