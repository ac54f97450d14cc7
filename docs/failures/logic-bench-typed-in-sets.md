# The logic bench's cases were tuned to typed-in parameter sets

**Seen:** logic bench (`tb/run_logic.py`, 2026-12-23) with its tt, ss and ff sets generated from
the fits of the CI run of 7bc2c25 (`docs/runs/params_*.json`) in place of the sets typed in
from earlier runs: three failed checks.
- Case 2 (bands overlapping 15 %): lock flagged with the model's phase error at 500 … 518 ps
  (the bench's bound was 500 ps), closing at 1.21 ps a cycle.
- Trim below the DAC: code 0 but not saturated (trim_sat clear), so both of the case's checks
  on trim_sat failed.

**Cause, case 2:** the case's synthetic bands (`overlap_params`) were typed for the first loop:
200 MHz over vint 0.5 … 1.3 V, so Kvi = 251 MHz/V in every band, against the fitted tt set's
1195 MHz/V at its 800 MHz lock point (band 0, vint 1.016 V); and their span no longer matched
the presets, which sit at 0.752 … 1.289 V since vint's usable range starts at vlo. With the
fitted Ii (2.47 µA on 40.3 pF) the loop's zero Kvi·Ii/(2π·Kvp·Ip·Rp·Cint) fell to 19 kHz, an
integral tail of 411 reference cycles. At the flag (band 4, trim 4, vint 1.2195 V): vp − vint
10.4 mV, so the proportional path still carried Kvp × 10.4 mV ≈ 3.1 MHz that the integral path
hands over to vint with that tail: 519 ps / 411 cycles = 1.26 ps a cycle, as seen. Not a
clamp (vint 165 mV under vint_max), not a saturated proportional path (10 mV of the model's
±300 mV), not `wide` (no pulse in the last 32 cycles; its threshold less the reset pulse is
1314 ps at tt). The linear loop there: −3 dB 1.77 MHz, 74°. The lock detector did what it is
built to do: 4 windows of 32 ± 1 edges with no `wide`.

**Cause, trim below the DAC:** the case scaled Kvp by 3 to put the trim's aim below the DAC,
for the typed-in 298 MHz/V at 800 MHz. The fitted Kvp there is 218 MHz/V, so the count
difference came to 74 (not about 100): the ideal unit count 6 × 40 / 74 = 3.24 lies within half
a unit of the DAC's lowest 3 units, code 0 unsaturated, which `model/cal.py` gives too (the
bench's check of the trim against cal.py passed).

**Fix (bench, not logic):** case 2's bands take the set's own Kvi and Kvp at its 800 MHz lock
point and span its presets (lock at 18 ps, the specification's lock at once); the trim cases
scale Kvp from the set's own count difference so that the aim lies at 2.0 units (Kvp × 4.77)
and 24 units (Kvp × 0.40). The bench's bound on the phase error at a lock flag is now what the
flag promises, `wide`'s threshold less the PFD's reset (about 1.3 ns), with the specification's
lock (|phase error| within 300 ps for 32 cycles) checked separately within 1000 cycles of the
flag; the error at every flag is printed (`docs/blocks.md`, control logic: lock).
