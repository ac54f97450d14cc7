# The regulator dipped 28 mV when the ring restarted

**Seen:** benches/blocks/vreg_step.sp at ff: vring dipped 28 mV at the ring's restart against
the 20 mV wake budget.

**Cause:** the dummy load switched off about 0.15 ns after ring_on, before the ring drew its
current: for about 1.9 ns the follower had no load, cut off, and vring rose 41 mV; when the
ring came on it dipped 28 mV.

**Fix:** the dummy load's turn-off goes through a 0.35 × 2.2 µm poly resistor (`XRDB` in
`analog/vreg.spice`), so it comes 1.5 … 1.9 ns after ring_on. Dip (vreg_step, schematic):
tt 1.9 mV, ss 6.0, ss −40 °C 5.2, ff 4.8 mV; back within 1 mV in 9, 18, 6 and 14 ns. The fix
is timed to the bench's ring model, which draws from 2 ns after ring_on: a ring starting 1 ns
earlier gives 17.1 mV at ff and 22.3 mV at ss; the wake runs of the model bench (real ring)
gave 12.9 mV at tt and 20.5 mV at ff 125 °C.
