# The jitter bench's ring never ran free

**Seen:** the ISF run (20 charge kicks in one transient) refused its own estimate on the
reworked ring_vco: the edge-line misfit was 417 … 509 fs against its 125 fs limit, and the
period kept moving by about 4 ps over 100 ns.

**Cause:** the bench held vi and vpi stiff from sources. With vi held, the cells' common modes
split slowly into an alternating pattern (cells 1 and 3 about 35 mV up, 0 and 2 down, about
35 ns), which moved the period by 3.4 ps between 30 and 140 ns (run held2, no kicks); with
nothing held the period stayed within 0.1 ps from 10 to 280 ns (run free). A kick's own
recovery also lasts about 8 cycles (Γdc about 0.7: the ring is sensitive to common-mode
charge), longer than the 2.5 periods the fit skipped.

**Fix:** the ISF run holds only ctl_comp's outputs (vi_b, vp_b) against vring, vi and vpi reach
vint and vp through ring_vco's own switches; 12 cycles between kicks with 8 periods skipped
after each; kicks spaced by the measured period (`benches/jitter.py`). Misfit 27 fs; 9.99 ps
rms at tt with the 20 pF plate, 10.03 ps with the smallest plate (runs isf_tt, build of the
jitter bench at tt, schematic). The ring's own share rose from 1.28 to 6.23 ps: the earlier
bench, with vi held, may have read it low.
