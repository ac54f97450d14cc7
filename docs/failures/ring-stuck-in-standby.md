# The ring never restarted with vi held at vint in standby

**Seen:** with vi (the large TGs' NMOS gates) held at cint's buffered copy of vint while the
ring was stopped (the first form of the review L1 change), the wake run at tt (vint 0.97 V,
band 0) never restarted the ring: it sat in a common-mode state, both nodes of each pair low or
both high, stable in a ring of four stages. At vint 1.3 V the "stopped" ring drew 1.5 mA from
vring. The jitter bench's ring start failed the same way.

**Cause:** with the TGs on, cell 3 drives n0p/n0n through its TGs harder than the 1 µm park
devices hold them, so the park does not hold.

**Fix:** in standby vi is grounded and the large TGs' PMOS gates sit at vring (every TG off, the
park holds). vint reaches vi through a T-switch whose middle node is held at the buffered copy
while open (no leak from vint); at wake vi is first charged from the copy (the follower, not
Cint), and about 20 ns later handed to vint (`analog/ring_vco.spice`). The restart moved vint
by +0.075 mV at tt and +0.141 mV at ff 125 °C (wake runs of the model bench's block benches,
wake_tt27 and wake_ff125, schematic), where the ring_vco before the L1 change moved it by
−5.2 and −5.35 mV (runs wakepre_tt, wakepre_ff125).
