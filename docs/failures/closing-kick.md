# The preset missed the closed loop's DC state

**Seen:** in the full transistor lock at tt (docs/runs/lock_tt.txt of 2026-12-20T10:26Z, run
full_tt, schematic), vp steps from 0.894 V to 0.882 V when cp_en, hold and pfd_rst switch, and
the loop settles at vint 0.9702 V where the characterisation had preset 0.9716 V. The error
undershoots to −511 ps and is still −241 ps after 50 cycles, so only 5 cycles count as locked.
The step runs of the loop bench started 330 to 520 ps out of lock (step_tt, step_ff of the
two-run form of that date) for the same reason, and at ff one of their cycles counted 15.

**Cause:** the preset missed the closed loop's DC state. vint was preset from an open-loop
characterisation (char_<c>) in which vp was held at vmid by the bench, and the step run took
its vint from the settling run's behavioural oscillator. A 1.5 mV vint offset is a 2 MHz
frequency offset at Kvi ≈ 1.4 GHz/V, a persistent drift of about 50 ps a reference cycle that
the integral path, with its zero at fc/6, removes only over microseconds; 330 … 520 ps of
start error needs a persistent 1.6 … 2.6 MHz offset of this kind. The switches' charge is not
the cause: the 12 mV kick on vp decays in Rp·Cp (21 ns) and costs about 110 ps once, and the
hold T-switch injects under 0.15 mV on 40 pF (second review, L3).

**Fix:** the closed runs are preset from the loop's own drift (benches/loop.py,
`preset_from_drift`): in the two-run form the settling run gives the settled offset and vp's
settled mean with the transistor PFD, pumps and filter (the full form aims at zero offset and
takes vp at vmid); then one or two short closed transistor runs (drift_<c>_a,
drift_<c>_b), each started at that offset, give the oscillator's frequency at the settled vp
from their divider periods, with vp's and vint's own correction taken out at the measured
Kvp and Kvi; a secant on vint puts it at 800 MHz, and the reference's phase is set from the
runs' first divider edges. The step run must start within ±50 ps of the settled offset and
holds 16 steady cycles before its 1 ns step; the full run starts from the same preset with a
first error of over 1 ns.

**Result (schematic, 2026-12-20):** step_ss started 100 ps against a settled offset of 90 ps,
step_ff 14 ps against 18 ps (loop bench, two-run form, benches/loop.py runs of 13:42Z); full_tt
(make lock, docs/runs/lock_tt.txt) came down from 1002 ps to within ±30 ps of zero by its 12th
cycle and stayed there for 15 cycles, at vint 0.9917 V against the open-loop figure of 0.9937 V
for 800 MHz (char_tt). Its later cycles carry a disturbance of about 16 cycles' period (up to
+302 ps) that this preset does not explain: open item.
