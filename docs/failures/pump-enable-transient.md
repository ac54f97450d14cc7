# The pumps pushed the wrong way just after they were enabled

**Seen:** in the loop bench's settling run at tt, the loop closed (cp_en, pfd_rst, hold on the
falling reference edge, as the wake sequence has it) and the first up pulses of over 1 ns pulled
vp down instead of up; the phase error grew from 0.94 ns to 1.4 ns before the integral path
turned it, and the run ended 10 cycles in lock. With cp_en high from the start, the same up
pulse raised vp by 21 mV as it should.

**Cause:** cp_en opened and closed the rail switches of every current-source group. Switching
them kicked the shared gate lines (nrg, prg: about 4 pF fed by 10 µA), which took microseconds
to recover; meanwhile the sources' drains and the dump node (its follower sources only 10 µA)
ran away, and each steering edge shared their charge with vp.

**Fix:** the sources run whenever the bias does (the trim alone selects the groups; the clamp
alone gates cp_int's rail switches), and en parks each pump by a series switch between its
steering pair and the output. The pumps now draw their currents in standby (about 0.3 mW).
