# The loop model skipped a reference edge

**Seen:** the logic bench's plant called `Loop.advance(t_end)` with a `t_end` computed another
way than the model's own edge times (k·Tref from picoseconds), a rounding error below a
reference edge; the model's phase detector then missed that edge, and the loop ran away
(vint to 0.86 V) where the same stimulus with k·Tref locked.

**Cause:** `Loop._first_after` added a tolerance of 1e-7 of a period before rounding down, so
an edge a rounding error after the present time was counted as passed.

**Fix:** the tolerance now only ever keeps an edge (−1e-9 of a period): an edge at or after the
present time is still to come (`model/loop.py`); the start keeps its own rule (edges strictly
after t = 0). The model's tests and the logic bench pass with it.
