# cp_int's enable switch under the kit's minimum width

**Seen:** with cp_int's Ii set to 2.4 µA (`ii_m` 6), every deck holding cp_int stopped at load:
"could not find a valid modelname" for `xcpi.xmne` (w = 0.36 µm); the first clean-clone CI run
of that commit (33a55c0, 2026-12-22 17:17Z) was stopped by hand once `make lock`'s ramp run
failed the same way. The project's tests passed: none of them loads cp_int into ngspice.

**Cause:** the dn sinks' enable switch XMNE scales its width with the finger count (1.5 µm for
the reference's 25 fingers, so that every switch carries the same current density), and
1.5 × 6 / 25 = 0.36 µm lies under the kit's 0.42 µm, where the kit has no model bin. At 7
fingers it was exactly 0.42 µm.

**Fix:** `wne = max(0.42, 1.5 × ii_m / 25)`: at 6 fingers 0.42 µm carries 2.4 µA (5.7 µA/µm
against the reference's 6.7), a drop of a few mV across a fully-on switch.
