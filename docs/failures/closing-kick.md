# Closing the loop kicks vp, and the preset vint misses the closed loop's

**Seen:** in the full transistor lock at tt (docs/runs/lock_tt.txt, run full_tt), vp steps from
0.894 V to 0.882 V when cp_en, hold and pfd_rst switch, and the loop settles at vint 0.9702 V
where the characterisation had preset 0.9716 V. The error undershoots to −511 ps and is still
−241 ps after 50 cycles, so only 5 cycles count as locked. The step runs of the loop bench
start 330 to 520 ps out of lock (step_tt, step_ff) for the same reason, and at ff one of their
cycles counts 15.

**Cause:** the alignment run (align_<c>) measures the divider's first edge and the ring start's
pull on vint with the loop open. It misses the charge that the pumps' series switches and the
hold switch inject when the loop closes, which is about 12 mV on vp and a persistent step on
vint. A 1.5 mV vint offset is a 2 MHz frequency offset, which the integral path, with its zero
at fc/6, removes only over microseconds.

**Fix:** open. The alignment run should switch cp_en and hold at the closing time that the closed
runs use (the PFD kept in reset), so that both kicks are measured and preset. The switches'
charge injection should also be reduced at the source (dummy half-size devices). Listed as
full_lock_tt, pll:spec:lock_count and the ss rows in signoff/pending.
