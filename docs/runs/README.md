# Recorded runs

- `lock_tt.txt`: the full transistor lock at tt (`make lock`), written by tools/record_lock.sh
  with its run time; `lock_tt_earlier.txt`: the first loop's record, kept for comparison.
- `params_tt.json`, `params_ss.json`, `params_ff.json`: the loop parameters that the model bench
  fitted (benches/blockfit.py) on the drawn core (ring core extracted, every other block its
  schematic) in the CI run of commit ac78258 (clean clone, 2026-12-21 01:59Z) at tt, ss 125 °C
  and ff −40 °C; `params_ff_temp_125.json`: the same at ff 125 °C from `signoff sim
  signoff/pll.toml model --corner ff --at temp=125` (03:35Z, commit 2443fa7's benches), since
  that CI run printed no model row there. Copied from the runs' folders; their field `runs`
  names the block runs. They are the input of `docs/loop_fitted.md`
  (`python3 -m model.looptable`).
