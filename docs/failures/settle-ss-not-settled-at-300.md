# The settling run at ss had not settled by 300 cycles (row static_phase_error)

**Seen:** clean-clone CI run of f42348d (2026-12-21 20:52Z, extracted core): settle_ss ran its
300 cycles (first error 1328 ps) and was NOT settled by the bench's criterion. Its last window's
mean had moved 1.4 ps from the one before (limit 3 ps), but that window's slope was 0.10 ps a
cycle (limit under 0.1). The means of its last five windows of 16 cycles were 32.5, 31.4, 33.2,
34.9 and 36.4 ps. So no static phase error was printed at ss, the row failed outside the pending
list, and the run ended SIGNOFF FAIL. Read from its per-cycle errors: after the overshoot to
−265 ps near cycle 62 and +77 ps near cycle 150, the error came down to about 31 ps near cycle
240 and was still climbing slowly at 300, a slow ring-down of the integral path, not noise.

**Cause:** the settling run stopped at 300 cycles, while at ss the loop's ring-down needs more.
The run of c095f74 (divider released at 100.3 ns) had settled within its 300; the earlier
release of f42348d moved the run's timing.

**Fix (commit dadd327):** a third stage. The settling run is one run of 450 cycles that halts
after 150 and 300 and ends at the first stage that has settled (`benches/loop.py`
SETTLE_CYCLES). Where it has not settled by 300 (PRESET_AT), the step run takes its preset there
(offset and vp over the last window) and runs beside the last stage, so the chain is no longer.
Criterion and limits unchanged. Clean-clone CI run of dadd327: settle_ss settled at 450 cycles
(its last-16 mean moved −0.2 ps, slope −0.05 ps a cycle), with a static phase error of 38.4 ps.
step_ss took its preset at 300 cycles (36.3 ps) and started in lock (first error 32 ps).
