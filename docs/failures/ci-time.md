# CI over the hour (review M3)

**Seen:** the clean-clone CI run of d89661a took 101 min 31 s on this machine, reached only by
the model and loop benches sharing one fit through a file in sign-off's output folder (removed:
M3); the project's CI of commit c095f74, the first without the shared fit, passed in 4285 s
(71 min 25 s), and of commit a26009b (the benches of dadd327) in 4648 s (77 min 28 s).

**Where the time goes** (every ngspice run's wall and CPU time, `tools/ci_times.py`, printed at
the end of every CI run). In the clean-clone run of f42348d (20:52Z, 79 min 3 s in all; in its last
twenty minutes a designer's short runs, about 8 CPU-minutes, ran beside it, three of them in
its model folder at ff −40 °C) its own runs took about 468 CPU-minutes on 8 cores before the
faults and 24 in them, so even a perfect packing needs about 58 minutes before the faults:

| bench, corner | span (min) | CPU (min) | its longest runs (wall / CPU min) |
|---|---|---|---|
| loop ff | 51.3 | 74.3 | step_ff 33.4 / 33.1, settle_ff 12.0 / 10.5, drift_ff_a, _b 10.7, 11.1 / 9.1, 9.5 |
| loop ss | 47.9 | 62.7 | step_ss 21.2 / 20.9, settle_ss 19.8 / 18.2 (300 cycles) |
| loop tt | 40.6 | 57.3 | step_tt 22.9 / 22.8, settle_tt 11.5 / 9.9 |
| model ff −40 °C | 69.3 | about 72 | six tuning runs of 7 … 11 CPU-minutes, wake_ff-40 8.7 |
| model tt with the jitter | 73.0 | 60.5 | gain_tt 17.7 / 14.9, isf_tt 12.5 / 12.4 (after the fit, 42 minutes in) |
| model ss −40 °C, ss, ff 125 °C | 55.1, 42.0, 64.2 | 39.0, 26.9, about 29 | tuning runs of 3 … 5 CPU-minutes |
| vco tt, ss, ff, ss −40 °C | 9.7 … 17.3 | 45 | one deck a corner, started 41 … 48 minutes in (eight benches at a time) |
| faults (the model bench at ff 125 °C, the logic bench) | 5.5 | 24 | the whole fit again at ff 125 °C |

**Cause:** the sign-off is bound by its CPU, not by one chain. The loop bench's chain at ff
(ramp, characterisation, settling and drift runs side by side, the step run of 16 steady and 10
stepped cycles) takes 50 minutes; the model benches run at the background priority one run at a
time while the loop's closed runs fill the cores, so their long runs come last (the jitter's
chain of gain_tt and isf_tt, about 27 CPU-minutes one after the other, starts only once the tt
fit has ended); the vco benches wait for a free slot (eight benches at a time); the faults follow
the whole specification. At ff −40 °C every transistor run costs more: a tuning deck made 4 970
time points in its first 80 ns at 9.5 Newton iterations a point, against 3 101 points at 4.7 at
ff 125 °C (runs x_ff and x_ff_temp_125, the same deck to 80 ns).

**What was done, with what it gave:**
1. The shared fit removed (M3): each bench runs what its own rows need; the loop bench its own
   characterisation, operating point and block runs for the model's answer to its own step
   (about 5 CPU-minutes a corner), the vco bench 18 runs a corner instead of 40, the model bench
   its tuning runs in passes at a fixed vp with settles and windows by corner.
2. Closed runs place their own reference at their halt (no align run); scan and band segments
   shortened; drift runs of four comparisons; pll_core's operating point beside the refine runs.
3. Tried and dropped (commit 787c94d, back in 133d3ba): starting the step run at once from the
   characterisation's estimate beside the drift runs and trimming its vint before its loop
   closes through cint's own preset switches. The shortest pulse moved vint by about 1 mV and
   injected charge, far above the 0.03 mV the step run needs, and the trim oscillated in
   drift_ff_a/b.
4. Tried and left (the solver): on drift_ff_a's deck to 195 ns, the largest step of 25 ps took
   503 s (10 067 points, 5.3 iterations a point); 50 and 100 ps were slower (at 65 ns when 25 ps
   had reached 138 ns: more rejected steps), 15 ps no faster, and the gear method 15 % slower at
   tt (89 ns in 276 s) though 30 % faster at ff −40 °C on a tuning deck (40 ns: 72 s against
   102 s, 4.3 against 9.3 iterations a point). Gear would move every tuning figure and was not
   taken without the fit's checks run again on it.
5. Commit f42348d: the closed runs release their divider at 60.3 ns instead of 100.3 ns (the
   ring's wake has settled to about 0.1 MHz by the loop's close: `benches/loop.py` T_REL), and
   the band scan runs as two runs of four bands side by side (char_ff_scan 143 s before, 99 s
   after). The chain before the closed runs at ff took 5.9 minutes (6.7 before).
6. Commit dadd327: the model bench at the jitter's corner (tt) fits and runs the jitter at the
   normal priority, so that the jitter's chain starts earlier; the settling run gets a third
   stage (450 cycles) beside the step run where it has not settled by 300 (settle_ss of the run
   of f42348d had not, so static_phase_error went unprinted at ss and that run ended SIGNOFF
   FAIL). Its clean-clone CI run (22:15Z, nothing else running): **63 min 16 s**, SIGNOFF OPEN
   for pll.toml with both faults caught, 447 CPU-minutes in its ngspice runs. The jitter's chain
   started 27 minutes in (42 before) and ended at 48; the loop bench's chain at ff took 47.2
   minutes; settle_ss settled at 450 cycles (38.4 ps) beside step_ss, which took its preset at
   300 (36.3 ps; first error 32 ps). The last to end were the model bench at ff −40 °C (55.6
   minutes) and the vco bench at ff (56.3: it started at 45, when a slot freed), then the faults
   (6.3 minutes, the whole fit at ff 125 °C again). Its runs before the faults took 416
   CPU-minutes in 56.3 minutes, 7.4 of the 8 cores on average: a perfect packing would still
   need 52 minutes, and 58 with the faults.
7. The last clean-clone run, of commit 37f12e6 (2026-12-21 23:27Z; the same code as dadd327 but for comments, docstrings and one equivalent line), gave the same figures and exit 0, SIGNOFF OPEN, and took 75 min 47 s: its ngspice runs took 514 CPU-minutes against 447, every bench about 15 % more (the loop bench at ff 78.4 against 67.3), so this machine's speed moved by that much between the two runs, and 63 minutes is no bound.

8. The solver at ff −40 °C, looked at again (2026-12-22, on tune_ff-40_v0900's deck of the CI
   run of dadd327 cut to its first 40 ns, one ngspice thread; the counts below do not depend
   on the machine's load; frequency of lo_i_p's rising edges over 20 … 40 ns, in the ring's start):
   | run | time points (rejected) | Newton iterations | frequency (MHz) |
   |---|---|---|---|
   | trapezoidal, the bench's settings (largest step 60 ps) | 2 361 (707) | 22 028 | 824.73 |
   | the same, iteration limit 25 or 50 | the same | the same | 824.73 |
   | trapezoidal, largest step 5 ps | 8 014 (0) | 26 018 | 822.62 |
   | trapezoidal, reltol 1e-4 | 6 033 (2 035) | 23 682 | 822.06 |
   | Gear, the bench's settings | 3 105 (986) | 13 363 | 810.57 |
   | Gear, largest step 5 ps | 8 014 (0) | 26 108 | 822.14 |
   | trapezoidal with damping xmu 0.45 / 0.40 | 2 286 / 2 300 | 21 766 / 22 439 | 819.41 / 813.57 |
   | trapezoidal, the four output buffers (buf_cml2cmos) taken out | 1 391 (429) | 6 321 | (ring node) |
   The same deck at tt 27 °C took 6 195 iterations over 1 317 points, at ff 27 °C 7 861 over 1 590,
   at tt −40 °C 8 670 over 1 558. So the cost at ff −40 °C is the output buffers' fast edges
   there (about 9.3 iterations a point against 4.5 without them), and the rejected points are the
   truncation error's (a higher iteration limit changes nothing). Gear at the bench's settings
   reads the ring 1.7 % slow against the 5 ps reference and trapezoidal damping 0.4 … 1.1 %
   slow: neither is taken, since a tuning point must hold to about 0.1 % (blockfit.py,
   WINDOW_PERIODS). The bench's own trapezoidal setting reads 0.3 % fast there, the same for
   every band and vp point of a run, so the gains (slopes) carry little of it. No solver
   setting found gives the time back without the accuracy.

9. The clean-clone CI run of 8aa2585 (2026-12-22 04:23Z; cp_prop with per-group cascodes and
   two vdump followers, later reverted) took 89 min 19 s and 583 CPU-minutes in its ngspice
   runs (loop 71.7 / 74.7 / 87.6 at tt / ss / ff, model 69.2 / 34.9 / 85.0 / 47.1 / 35.3 at tt /
   ss / ff / ss −40 °C / ff 125 °C), against 447 for dadd327's: part of it that cp_prop's larger
   netlist sits in every deck of the loop and model benches, part this machine's speed (item 7),
   which these figures do not separate. It ended SIGNOFF FAIL for another reason
   (docs/failures/cp-prop-vdump-follower.md).

**Not done (the levers left):** the model's tuning runs at ff −40 °C (about 60 CPU-minutes, the
slow Newton convergence above); the wake and hold runs at the model corners whose rows do not
use them (about 15 CPU-minutes: the wake row is judged at ff 125 °C alone); the vco bench's
single deck a corner, which cannot start before a slot frees. The 60 minutes aimed at are not
reached: `signoff/pending` (ci_time).

**Then (vp resting on vint):** the clean-clone CI run of 7bc2c25 (2026-12-22 17:24Z, 8 cores,
empty HOME) took 40 min 52 s with other work on the same machine (`make lock` and block decks,
about 175 CPU-minutes beside it); CI's own ngspice runs took about 195 CPU-minutes. The model
bench's tuning runs start at vint 0.75 V with vp on vint (the ring's slow low-vint points at
0.5 and 0.7 V are gone from the grid). The clean-clone run of ee86447 (18:25Z, nothing else running, the same
benches and figures) took 25 min 50 s and 177.5 CPU-minutes. `ci_time` has left
`signoff/pending`.

10. The supply bench (2026-12-23; 10 mV at 10 MHz through 0.5 Ω, four ripple periods at 6.25 ps,
    the ripple run within F_TOL of 800 MHz, the settling rule and the deck's blocks unchanged).
    Under CI load a corner cost: the first search pair 1.5 min, the second (6.25 ps, 110 ns)
    6.5 min, the ripple run (6.25 ps, 652 ns, about 104 000 steps) 29.5 min.
    - **Second search pair shortened (taken):** it reads 40 … 60 ns of a 60 ns run instead of
      70 … 110 ns of 110 ns. Read again from the waveforms of the CI run of 2026-12-22 (find
      runs c and d at every corner), 40 … 60 ns reads 1.05 … 1.35 MHz under 70 … 110 ns, the
      two runs of a pair alike within 0.05 MHz, so the secant's slope holds and the lock point
      moves by about +1 mV (the ripple run about 1.2 MHz higher; F_TOL is 5 MHz). 30 … 50 ns
      was not taken (at ss 125 °C the frequency still turns there). tt 27 °C, `signoff sim
      signoff/pll.toml supply --corner tt --out build/sf/tt -j 1` (01:43Z, other work on the
      machine): find c, d 2.5 / 2.4 and 2.1 / 2.1 min wall / CPU (6.5 / 5.3 and 6.6 / 5.4 in the
      CI run), lock point vint 1.0173 V (1.0162 V), local slope 1.235 GHz/V (1.233).
    - **An earlier window (not taken):** a window that starts a whole ripple period earlier
      keeps the tone's phase, but the start has not died away there. The same waveforms, with
      the window 150 … 550 ns, give tt 16.61 ps (13.24 from 250 ns; parabolic part 13.99 against
      11.33 ps), ss 125 °C refused by the settling rule (period steps 85, 42, 37 kHz), ff −40 °C
      28.54 ps (27.27), ss −40 °C 50.97 ps (50.55). A window moved by less than a period reads
      the tone at another phase: from 200 ns tt 16.21, ff −40 °C 23.57 ps. Moving the ripple's
      start and the window 30 ns earlier together would keep the phase and add about 0.3 … 0.7
      ps of parabola (windows from 220 ns: 11.88, 9.54, 11.28, 9.76 ps of parabola against 11.33,
      8.87, 10.86, 9.42) for 30 of 652 ns; not run.
    - **A coarser step before the window (tried, not taken):** ngspice-45 reads its largest step
      again on `resume`: with no tmax on the tran line, `set nostepsizelimit` before it and
      `unset nostepsizelimit` at a halt, the largest step goes from a fiftieth of the run to the
      tran's step (a test deck, RC with a 100 MHz sine: 1.75 ns before the halt, 10 ps after).
      A `tran` given at a halt starts a new run from the operating point instead. The ripple run
      at tt with free steps until 200 ns and 6.25 ps from there on (same search, same run):
      1 430 and 4 505 points over 0 … 50 and 50 … 200 ns (largest 926 ps, median 33 ps) against
      8 018 and 24 000; 6.25 ps at most inside the window; 22.3 min wall against 29.6 in the CI
      run. But the figure moved: 10.96 ps against 13.24 (tone 2.28 ps peak in both; parabolic
      part 8.37 against 11.33 ps), the mean frequency 799.313 MHz where the lock point 1.1 mV
      higher should have given about 800.8, and vint rose 34.9 µV over the window against
      64.5 µV. Some slow state is left elsewhere by the coarse part (vp, vret, vring and vdd
      agree within 0.15 mV with a run at 6.25 ps throughout: find run c at tt with free steps
      until 30 ns, whose frequency then stood 5.9 MHz high and fell back with about 8 ns, 1.1 MHz
      high still over 40 … 60 ns). The figure is not the same measurement, so the ripple run
      keeps 6.25 ps throughout; the bench now reads the largest step inside the window from the
      time vector, prints it and refuses a figure over 6.25 ps.
    - **The bench as left (second pair shortened, 6.25 ps throughout), against the CI run of
      2026-12-22 22:16Z:** ss −40 °C, `signoff sim signoff/pll.toml supply --corner ss --at
      temp=-40 --out build/sf/ss40 -j 1` (02:37Z, about 12 ngspice runs of other work on the 8
      cores): lock point 1.1734 V (1.1719), 801.755 MHz (800.572), ripple periods 801.700,
      801.757, 801.778, 801.808 MHz (800.517, 800.557, 800.599, 800.629), **50.05 ps** (50.55;
      tone 21.27 against 21.37 ps peak, parabolic part 8.95 against 9.42 ps); a, b 0.9 / 0.9 min,
      c, d 2.1 / 2.1 and 1.9 / 1.9, ripple run 25.6 / 25.6, bench 28.7 min wall and 31.4
      CPU-minutes (38.0 and 43.2 in the CI run). tt 27 °C: its ripple run at the lock point of
      the search above (1.0173 V), made by the bench's own deck() and measure() and run alone
      (build/sf/tt_final, 02:40Z, same load): 800.886 MHz (799.439), periods 800.823, 800.870,
      800.907, 800.939 MHz, **11.42 ps** (13.24; tone 2.12 against 2.28 ps, parabolic part 9.36
      against 11.33 ps, vint +57.8 against +64.5 µV over the window), 24.5 / 24.4 min. The tt
      figure moves by 1.8 ps with the 1.45 MHz higher landing: most of it is the parabola of
      the open loop's drift, which the figure keeps and which depends on the lock point (the
      same bench landing at 794.63 MHz read 11.47 ps, build/supply of 2026-12-22). Neither
      figure is the truer; the cold row's figure agrees within 0.5 ps. Saved a corner: about 4
      minutes of wall and 7 CPU-minutes in the search (8 and 13.5 before, under CI load); the
      ripple run, 80 % of the bench, is unchanged. Not run: ss 125 °C and ff −40 °C with this
      bench.
11. Fewer instances a step (2026-12-23). A transient evaluates every transistor at every step,
    and the ripple run's 104 000 steps are fixed by its window and its 200 steps a cycle, so the
    count of instances sets its time.
    - **The drawn core's fingers merged (taken):** Magic's extraction holds each wide device as
      its fingers (272 transistors and 56 MIM units against the schematic's 88 and 24).
      `tools/merge_parallel.py` merges parallel fingers into one instance with m (and the kit's
      mult or mf, so that mismatch draws the whole device's sigma), keeping each node's junction
      area, perimeter and every wiring capacitor; `signoff/pll.toml` simulates that netlist
      (its `extracted` key; `make netlist`). The supply bench's search run find_tt27_c at tt
      (60 ns at 6.25 ps), both netlists side by side under CI load: 820.3124 against 820.3123
      MHz, 135 against 179 s. Every bench on the core gains alike.
    - **The supply bench's oscillator side less its divider (taken):** the divider (196
      transistors, on vdd, not on the path from the ripple to lo_i_p) is left out; its kit clock
      buffer and the three dummies stay, the divider's clock input as 7 fF on the buffer's
      output (`benches/supply.py` osc_side). The same search run, merged core: 820.339 against
      820.312 MHz, 110 against 135 s.
    - Together, the whole supply bench at tt (`signoff sim signoff/pll.toml supply --corner tt
      --at temp=27 --out build/sx -j 1`, 08:05 … 08:22Z, beside the CI run of f429990): ripple
      run 14.7 min wall against 33.7 (build/fx, 2026-12-23 05:25Z, beside fewer runs), bench 17.0
      against 38.2 min. Its figure 12.87 ps against 11.29: the tone 0.80 against 0.95 ps peak,
      the open loop's parabola 11.56 against 9.54 ps (vint +83.5 against +58.7 µV over the
      window: the parked pumps' offset integrating on Cint, which depends on the operating point
      the run starts from; this run had cp_int's new junction clamps on its PMOS reference,
      nonphysical-operating-points.md).
