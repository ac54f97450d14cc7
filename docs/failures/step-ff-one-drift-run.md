# The ff step run started out of lock from one drift run

**Seen:** CI run of commit d60772e (clean clone, 19:13Z), loop bench at ff: drift_ff_a found the
oscillator at 801.118 MHz with its first error 88 ps against the aimed 18.5 ps; the step run,
preset from that one run, started at 72 ps against the settled offset of 18 ps (54 ps off, the
bench's start limit 50 ps), so count error, correction, spur and model agreement were not
printed at ff and the run ended SIGNOFF FAIL. An earlier run of the same bench (17:58Z, guesses
from the ramp) started at 61 ps, within the limit only by chance.

**Cause:** with one drift run the preset's first divider edge is moved for the new vint by a
slope estimated from the characterisation's Kvi over the whole start (ring start, wake,
closing kick), which at ff misses by about a quarter; the frequency correction of 1.1 MHz moves
that edge by about 200 ps, so the estimate's error alone is about 50 ps.

**Fix:** the two-run form takes two drift runs, as the full form does (the second is left out
only where the first lands within 0.1 MHz): the second run measures how the first edge moves
with vint. CI run of commit 55d76ce (20:47Z): step_ff started at 2 ps against 18 ps, step_tt 61
against 62, step_ss 90 against 90; every ff loop row printed and met. It costs one drift run a
corner (CI 96 min against 89).
