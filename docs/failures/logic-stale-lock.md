# The sequencer entered lock on a stale lock flag

**Seen:** logic bench (`tb/run_logic.py`), case "standby requested early" and a channel change:
the lock from the nominal-code wait carried into the wait after the trim, so the sequencer
entered LOCKED without four new good windows, and after a channel change the gain trim began
before the loop had locked at the nominal code.

**Cause:** `lock_det` kept its lock output through the restart of its window count, and `seq`
read it in the first cycle of the new state.

**Fix:** `lock_det` masks `lock` in its restart cycle and `seq` ignores it in a state's first
cycle (`rtl/lock_det.sv`, `rtl/seq.sv`). The bench now also checks that the trim's gain is taken
at the lock point (phase error under `wide`'s threshold, frequency within 0.1 %).
