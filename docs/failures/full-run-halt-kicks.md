# The full run's halts kicked the loop, and its reference was cut short

**Seen (1):** `make lock` at tt with the full run made to go on until settled (150, 300 or 450
cycles, as the settling run), 2026-12-22 20:03Z: ngspice refused the reference's new waveform
for 450 cycles ("alter: too many args", a PWL of 1805 points), the run went on with no
reference after the early pulse, and the bench stopped at its first progress report ("reference
edges: needs at least 1 samples, got 0"), 8 minutes in. The bench had not checked ngspice's
answer to `alter`.

**Fix (1):** a closed run's reference is set 50 cycles at a time (REF_CHUNK in
`benches/loop.py`; a PWL of 209 points had always been taken), each piece at a halt while the
reference is high in the piece's first cycle; a run whose log shows a refused `alter` fails.

**Seen (2):** the run of 20:30Z (halted every 10 cycles for its progress report, every 20 for
the reference's next piece) settled with a pattern of period 10 cycles on its phase error, at
cycles 150 … 189 of the same shape each time: −26 −27 −36 −40 −40 −37 −34 −31 −28 −27 ps. The
dip starts two cycles after each halt (the halts fell 3 ns after cycles 10, 20, …), is about
14 ps deep and is gone in about 8 cycles. It is the halt and resume of the transient in
ngspice's pipe mode, not the loop: there is no 5 MHz source in an integer-N loop at N = 16.
A run whose last 32 cycles hold that pattern cannot pass the settling test (mean moved < 3 ps,
slope < 0.1 ps a cycle), so the run was stopped at 189 cycles after 69 minutes; its figures
were not recorded. The earlier record (50 cycles, halted every 5) shows a milder form of it.

**Fix (2):** a closed run halts only where it must: every 50 cycles, where it sets the
reference's next piece, gives make lock's progress report and, at the settling run's counts
(150, 300), the settling check. A kick at a halt has gone 8 cycles later, so it stays outside
the last 32 cycles read at the next halt and outside the 16 steady and 10 step cycles of the
step run (which halts only once, before its loop closes). `make lock MOST=150` ends the full
run after 150 cycles whether settled or not.
