# A 20 pF plate on ctl_comp's vi copy slowed the integral path

**Seen:** with ctl_comp's noise-filter plate at 100 µm (about 20 pF from vi_b to vring, the
largest form of the review L2 repair) on the vi copy in ring_vco:
- the vco bench's stepped vint points read band 0 at 476 MHz instead of 711 MHz at vint 0.9 V
  (vi_b settles with a 3.3 MHz pole), and the bench had to run one point a run;
- at wake the large TGs' PMOS gates shared their charge with vi_b (about 25 mV) and the ring ran
  at 789, 801 and 810 MHz at 13, 50 and 130 ns after the start (scratch wake run, tt, band 0,
  vint 1.0 V);
- the jitter bench's ring kept changing its period by about 4 ps over 100 ns, so its edge-line
  misfit (417 … 509 fs against 125 fs) refused the estimate;
- the full transistor lock (make lock, run full_tt at 14:48Z, docs/runs/lock_tt.txt) reached
  ±30 ps by cycle 12 and then swung to +302 ps with a period of about 16 reference cycles
  (cause not isolated; the plate's pole is one candidate).
The plate bought about 0.15 ps of jitter (1.78 → 1.63 ps for ctl_comp with a 13 pF plate,
scratch run of the jitter bench).

**Fix:** both copies use the smallest plate (cfw = 2 µm, about 8 fF). The runs above were not
repeated on this form in the session that made the change; the CI run's vco, model and loop
benches are its first runs.
