# Recorded runs

- `lock_tt.txt`: the full transistor lock at tt (`make lock`), written by tools/record_lock.sh
  with its run time; `lock_tt_earlier.txt`: the first loop's record, kept for comparison.
- `params_tt.json`, `params_ss.json`, `params_ff_temp_125.json`: the loop parameters that the
  model bench fitted (benches/blockfit.py) in the CI run of commit 0d83d23 (clean clone,
  2026-12-20 15:07Z) at tt, ss 125 °C and ff 125 °C, copied from that run's folders; their
  field `runs` names the block runs. They are the input of `docs/loop_fitted.md`
  (`python3 -m model.looptable`).
