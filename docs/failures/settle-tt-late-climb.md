# The settling run's late climb at tt (row static_phase_error)

**Seen:** loop bench sign-off run of commit cc8402c (build/signoff/pll/spec/loop/tt, 2026-12-21,
14:35Z): settle_tt (its first 150 cycles) was called settled, the mean error over its last 16
cycles 4.1 ps from the 16 before (limit 10 ps), and the row took 31.3 ps from it, while its last
errors climbed: 28.8 29.1 29.3 29.6 30.0 30.5 31.1 32.0 33.3 35.8 38.1 40.1 ps (comparisons 139
… 150; comparison 0 is the first error, 1458 ps; the part holds 151 comparisons).

**What was run:** the deck of that run (settle_tt.sp: pll_loop on transistors, oscillator side
behavioural as fitted in char_tt, `.options method=trap klu`, so ngspice's default reltol of
1e-3, largest step 200 ps), with its includes unchanged, one run at a time per variant:

| run | change to settle_tt.sp | comparisons | wall |
|---|---|---|---|
| straight | no `stop`, no part: straight to the end | 301 | 684 s |
| diag | as straight, more probes (cp_int's vdump, steering nodes, up, dn, vmid), halted at 4.4 µs | 214 | 503 s |
| reltol 1e-4 | `reltol=1e-4` added to the options, largest step 200 ps as before, halted at 4.4 µs | 214 | 789 s |
| reltol 1e-4, 100 ps | `reltol=1e-4`, largest step 100 ps, halted at 4.4 µs | 214 | 1044 s |
| reltol 1e-5, 100 ps | `reltol=1e-5`, largest step 100 ps, halted at 4.0 µs | 194 | 1599 s |

(wall times on a shared machine; the sign-off run's 150 cycles took 7 min.) Phase errors as
loop.py's `comparisons`: rising crossings of v(xloop.refb) and v(div) at 0.9 V, the first
comparison at the reference edge of 138.053 ns.

**The early end is not the cause.** settle_tt_150.txt is complete: it ends at 3.14107 µs, 2.9 ns
after the last divider edge (comparison 150 at 3.13816 µs, error 40.08 ps), its last row whole,
and `<part>.done` is touched only after `wrdata` has returned. Recomputed from it: last-16 mean
31.34 ps, the 16 before 27.24 ps, difference +4.10 ps, as the bench printed. The straight run
gives the same 151 errors within 2·10⁻⁵ ps (identical time points up to 0.96 µs, then
differences in the last digit written); the diag run, halted at 4.4 µs, within 0.0 ps. Halting,
writing the part and resuming change nothing.

**The climb is not the loop either: it is the simulator's tolerance.** With the bench's numerics
the straight run climbs on (43.0 at 152, 48.4 at 156, 57.4 at 160) into a state of about 61 ps
with a ripple of exactly 14 cycles (58.6 … 63.3 ps): last-16 mean 61.06 ps, 0.41 ps below the 16
before, the 16-cycle means within 0.5 ps of each other from comparison 190 on, vint's slope over
the last 50 cycles +0.0001 mV/µs, vp's mean over the last 16 894.21 mV (893.65 mV over
comparisons 135 … 150), vint about 65 µV lower than before the climb. The climb is no decaying
tail: its steps grow (0.12 ps a cycle at 130 … 136, 2.4 ps at 148), and the mean of vcp − vint
over a cycle (cp_int's output against Cint, the T-switch between them) roughly doubles every
three cycles from comparison 133 (−0.02, −0.12, −0.29, −0.63, −1.45, −3.1 mV at 133 … 148), then
swings between −2.7 and +3.5 mV in the 14-cycle state, with cp_int's vdump − vcp between −1.4
and +2.7 mV (+0.6 mV before). With reltol 1e-4 the same deck does none of this:

| comparison | 130 | 135 | 140 | 145 | 147 | 148 | 149 | 150 | 160 | 193 |
|---|---|---|---|---|---|---|---|---|---|---|
| bench's numerics (ps) | 27.6 | 28.2 | 29.1 | 31.1 | 33.3 | 35.8 | 38.1 | 40.1 | 57.4 | 63.1 |
| reltol 1e-4, 200 ps (ps) | 25.5 | 26.2 | 26.8 | 27.0 | 27.1 | 27.1 | 27.2 | 27.2 | 27.3 | 26.9 |
| reltol 1e-4, 100 ps (ps) | 26.0 | 26.4 | 26.7 | 26.9 | 27.2 | 27.5 | 27.0 | 27.0 | 27.1 | 26.9 |
| reltol 1e-5, 100 ps (ps) | 25.6 | 26.2 | 26.5 | 26.7 | 26.7 | 26.9 | 26.8 | 26.8 | 26.9 | 26.5 |

The two reltol 1e-4 runs agree within 0.53 ps from comparison 150 on (1.2 ps in the first 20
cycles): the step does not matter, the tolerance does. Their last-16 mean at 213 comparisons is
26.86 / 26.81 ps (moved −0.13 / −0.08 ps), vcp − vint stays within 19 µV at each cycle's end
(its cycle mean within 60 µV), vint's slope over the last 50 cycles is +0.0016 / +0.0012 mV/µs
and vp's mean over the last 16 893.60 mV. At reltol 1e-5 the errors lie within 1.1 ps of both
from comparison 100 on (1.8 ps in the first 40): last-16 mean 26.56 ps at 194 comparisons (moved
−0.14 ps), vcp − vint within 12 µV at each cycle's end, vp's mean over the last 16 893.60 mV.
What the runs show is the dependence on reltol; the likely reason: at the default reltol,
Newton's tolerance on a node near 1.05 V is about 1 mV and the truncation tolerance on Cint's 40
pC about 40 fC, against the integral path's signals of tens of µV on vcp (its high-impedance
node) and about 0.1 fC a cycle, so that path is not resolved. The transient is affected too,
less: up to 33 ps apart in the first 40 cycles (1076 against 1109 ps at comparison 3),
correction after ten cycles 65.5 against 64.9 … 65.0 % (the resolved runs).

**Cause:** settle_tt's late climb (and the 61 ps state it ends in) is a numerical artefact of
the settling deck's default tolerance (reltol 1e-3), not the stop / resume and not a drift of
the loop; resolved (reltol 1e-4 or 1e-5) the loop settles at tt at **26.6 … 26.9 ps**, some 4.5
ps below the 31.3 ps the row took. The 31.3 ps quoted at tt in
static-phase-error-ss-drawn-core.md (CI runs of 854653a and d89661a) came from the same bench's
settling deck with the same default reltol (benches/loop.py at both commits).

**The criterion.** Two 16-cycle means within 10 ps cannot tell a climb that has just started: at
comparison 150 the difference was 4.1 ps while the last five errors rose 2.1 ps a cycle
(least-squares slope over the last 16: 0.68 ps a cycle). In the resolved runs, at the same
point: difference 2.19 / 1.90 / 1.54 ps (reltol 1e-4 at 200 and 100 ps, 1e-5), slope 0.061 /
0.052 / 0.043 ps a cycle, last-16 mean 26.84 / 26.84 / 26.57 ps, within 0.03 ps of each run's
last-16 mean at its end. In the bench's 61 ps state (windows from comparison 190 on) the slope
over 16 stays within 0.08 ps a cycle and the difference within 0.5 ps; in the resolved runs the
slope stays within 0.01 ps a cycle from 190 on. A sound test would have been: difference of the
two 16-cycle means under 3 ps **and** least-squares slope of the last 16 errors under 0.1 ps a
cycle; it refuses the bench's run at 150 (4.1 ps, 0.68 ps a cycle) and passes all three resolved
runs at 150. A trend test alone does not catch a wrong steady state: the bench's numerics pass
it from 192 comparisons on, at 61 ps.

**Fix:** the settling deck runs at `reltol=1e-4` (its largest step stays 200 ps), and `settled`
(benches/loop.py) asks for both: the two 16-cycle means within 3 ps and the last 16 errors'
least-squares slope under 0.1 ps a cycle (tests/test_loop_bench.py holds the climb above as a
case it refuses). The settling run still ends after 150 cycles where those have settled, at
about 1.6 times the wall time per cycle (789 s for 213 cycles against 684 s for 300 here).
**Open:** the closed transistor runs (drift, step, the full run) keep the default reltol: they
are 6 to 50 cycles long against the 130 cycles after which the climb began here, and a tighter
tolerance costs them the same factor of about 1.6; ss and ff were not run at the tighter
tolerance here (the loop bench's own runs at every corner use it since).
