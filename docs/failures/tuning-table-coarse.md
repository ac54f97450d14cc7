# The model's tuning table was too coarse at the lock point

**Seen:** the fit's first table (five vint points, 0.5 … 1.3 V) put band 0's 800 MHz point at
tt where the transistor ring runs at 815 MHz (vint 1.004 V): a line between the 0.9 and
1.1 V points reads 800 MHz there.

**Fix:** a sixth tuning point at the lock point itself, run beside the wake run
(`benches/blockfit.py`), so the model interpolates through the point the loop uses.
