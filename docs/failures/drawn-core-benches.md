# Two benches that did not survive the drawn core

**Seen (1), the core bench at ss:** the first form of `benches/core.sp` fed vring from bias and
vreg. With the drawn core's extraction in it, its operating point at ss 125 °C fell, for one
device order of the extracted netlist, on the bias ladder's non-physical branch (a ladder node
at −40984 V, vref_reg −0.99 V, vring 1.12 V): the ring slowed and stopped and the 11th edge was
never found (two runs under `signoff sim` while the core was being drawn). Other layout variants of the same circuit
had run at 872.7 MHz; with `.options rshunt=1e12` the failing one ran at 873.3 MHz.

**Cause (1):** the kit's res_xhigh_po with its voltage coefficient gives the bias more than one
DC solution (`docs/failures/nonphysical-operating-points.md`); which one Newton finds depends on
where it starts, and a new device order moves the start.

**Fix (1):** the row judges the core alone, so the bench now feeds vring from a bench source at
the regulator's level (1.45 V, at or below what the regulator gave in that bench at each corner:
1.450 / 1.468 / 1.454 V) and vp from a source at vmid + 0.3 V; no bias in it. `signoff run
signoff/ring_core.toml` (00:53Z): 1091.7 / 861.8 / 1391.1 MHz at tt / ss / ff.

**Seen (2), the vco bench at ss −40 °C:** on the drawn core (run of 00:40Z) bands 5, 6 and 7 at
vint 0.5 V printed nothing: the measure of the second edge ran past the run's end, so
vco_high_end_cold went unmeasured.

**Cause (2):** each point's window is set from the slowest frequency expected there (fsl, band 7
at ss −40 °C times 0.85, scaled up for faster bands). Those values came from the schematic;
the drawn core runs at about 0.9 of it, and at vint 0.5 V band 5 ran at 86.7 MHz where the window
expected at least 107.7.

**Fix (2):** fsl from the drawn core's own run (band 7 about 78, 116, 243, 436, 579 MHz, times
0.85). `signoff sim signoff/pll.toml vco --corner ss` on the committed layout (01:15Z): every
point printed; vco_high_end 835.4 MHz, vco_high_end_cold 848.6 MHz, vco_low_end 117.2 MHz,
band_overlap 98.2 %.

**Seen (3), the model bench's tuning table at ss, ff and ff 125 °C:** in the CI run of commit
c579b84 (the first on the drawn core) the model bench printed no row at those three corners:
at ss a window at vint 0.5 V (band 4, vp − 0.1 V) held no two edges of any output; at ff and
ff 125 °C a point's periods "moved" 2.5 and 2.7 % inside its window (limit 2 %).

**Cause (3):** the windows were set from the schematic's tt frequencies at 0.75 of them; the
drawn core at ss runs at about 0.72. The movement was partly real (after vp's step down the
periods still moved by 1 % 3 ns later; after a band change, about 2 % 8 ns later at ff 125 °C,
the regulator's answer to the new load) and partly read noise: the buffer edges pass in one
50 ps step of those runs, so an edge is read up to some 20 ps off, and the drift was taken from
one output's first and last periods.

**Fix (3):** windows hold 1.6 periods at 0.65 of the guess; settling 14 ns after a band change,
8 ns after vp's step up, 6 ns after its step down; the drift is the change along a line fitted
through all four outputs' periods. Designer's runs of the same decks (the CI run's corner
set-up): the worst drift of tune_ff-40_v0700, tune_ff125_v0900 and tune_ss125_v0500 0.90,
1.19 and 0.62 %, every window with a figure. The tuning runs take about 40 % longer.

**Seen (4), the jitter and wake runs in the second CI run on the drawn core (commit ac78258):**
at tt the jitter estimate's gain_tt run was ended by the jitter bench's own 1200 s limit beside
the busy CI (the first CI run on the drawn core had finished the same six runs in 1723 s), so
jitter_rms_ps went unprinted; at ff 125 °C the wake bench's log held "Error: 1.39344e+218, 2
out of range for ^" from a kit resistor's body during ngspice's dynamic gmin stepping, which
ngspice then abandoned for true gmin stepping, which completed on a physical point (vmid
0.903 V, vring 1.464 V) and ran the transient to its end; the bench counted the line and
printed no model row at ff 125 °C.

**Fix (4):** the jitter bench's runs have no wall-clock limit of their own (the sign-off
bench's limit bounds the bench); the error filter of the benches' ngspice runs
(`loop.ngspice_errors`) leaves out the error lines of a dynamic gmin trial that ngspice reports
as failed when a later stepping completes, and keeps every other (tests in
`tests/test_loop_bench.py`). Designer's runs of the model bench at tt and at ff 125 °C on this
code were started at 02:55Z and 03:06Z; their outcome is in the closing record of this change
(README, CI note).

**Seen (5), the wake run at ff 125 °C in the CI run of commit 854653a:** the model bench at ff
125 °C stopped with "recovery: the supply has not recovered before the end of the run (time
constant 0.1 ns)". The run's first point put vring at 2.178 V in standby with vdd at 1.89 V:
ngspice's dynamic gmin stepping had failed, and its true gmin stepping had completed on the kit
resistors' non-physical branch (the same run in the CI run of ac78258 had completed on a
physical point, 1.464 V; cp_int's follower loads changed between the two). From there vring
fell over 80 ns to 1.71 V, which the recovery read as a 0.46 V dip that never settled.

**Fix (5):** the wake run's first point is checked as the loop bench checks its own runs
(review L4): vring, vint, vcopy and vmid within the rails by 0.15 V (`standby_physical`); where
it is not, the same deck runs again with ngspice's source stepping in place of Newton from the
guesses and gmin stepping (`.options noopiter gminsteps=0`), which raises the supplies from zero
as a supply ramp does, and the bench fails if that point too lies outside. The same deck with
source stepping (development run, 08:20Z): vring 1.4635 V in standby, flat until ring_on, dip
16.8 mV, recovered to 1.4635 V. Pinning vring at 1.45 V by an initial condition instead left
the regulator's inner nodes on the wrong branch: vring ran up to 1.86 V before ring_on.

**Seen (6), CI time:** the project's CI of commit d053d38 did not finish within its 7200 s. On
this machine the clean-clone run of ac78258 had spent 7998 s in the sign-off of pll.toml alone.
The loop bench ran at each corner the same block benches and fit as the model bench (the fit at
ff −40 °C alone took 4075 s with two ngspice runs at once), and its runs are one long chain:
at ff, 18 minutes waiting for a free core behind the vco bench (sign-off starts the benches in
the order of the rows), then characterisation 11, align 8, settling 9, two drift runs of 14
each, the step run about 38 minutes (CI run of 854653a, 08:14Z); at ss the settling run of 150
cycles did not settle and a run of 300 followed from the start (10 minutes more).

**Fix (6):** in one sign-off run the model and loop benches at a corner share one fit
(`benches/pll.py` shared_fit: the same header, cells and code give the same fit; the first
bench runs it and keeps it in <out>/spec/fits, the other waits for it there); the two drift
runs run side by side, 2 mV apart around the characterisation's estimate, and the preset comes
from the secant and the straight line through both (`loop.drift_preset`); the settling run is
one 300-cycle run that halts after 150 cycles and ends there where those have settled
(`run_ngspice`'s early end). At tt the settling run ended after its first 150 cycles with the
same figures as the two-run version (development run, 08:13Z: offset 31.3 ps, 137 locked cycles,
its last-16 mean moved 4.1 ps). Clean-clone CI run of d89661a (08:25Z): 101 min 31 s in all,
its first 35 minutes beside the end of the run of 854653a; loop benches 72, 61 and 73 minutes
at tt, ss and ff (85, 89 and 112 in the run of 854653a), every step run in lock (first error
20, 90 and 6 ps against settled offsets of 31, 89 and 17 ps).

**Seen (7), in that run:** the 2 mV between the drift runs moved the divider's first edge across
its release in drift_tt_b and drift_ff_a, so each began a whole oscillator period off (first
errors 1327 and −1275 ps) and its frequency, taken over cycles 3 … 7 while the loop pulled in,
read 0.9 and 5.8 MHz off. The preset's first-edge line fell back to the characterisation's
slope from the other run (as it is written to), and the secant took the pulled frequency with a
slope 0.40 and 1.66 times the characterisation's, inside the guard of 1/3 … 3; the step runs
started in lock all the same. Not yet mended: a drift run that begins beyond the lock limit
should leave the secant to the other run and the characterisation's slope.

**Mended (7):** every closed run (drift, step, full) now places its own reference: it runs
with the loop open, halts after its own divider's first edge after the release (ngspice's pipe
mode), measures its reference buffer's delay on an early pulse and the oscillator's period over
its last edges, sets the reference source's and the loop switches' waveforms for the times
still to come so that its first comparison falls on its divider's second edge with the error it
aims at, and resumes (`benches/loop.py` `closed_run`, `placement`). No run is placed from
another's edges, so no edge can cross the release between runs; the align run that gave the
edges before is gone. A run whose divider gives more or less than one edge between the release
and the halt stops with an error (`tests/test_loop_bench.py`).
