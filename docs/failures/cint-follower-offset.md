# The buffered copy of vint was up to 58 mV low

**Seen:** cint's follower (the copy of vint that now precharges vi at wake) read 29 mV low at
vint 1.3 V (tt) and 58 mV low at 1.2 V (ss −40 °C).

**Cause:** the 5-transistor follower's mirror drains sat at different voltages, so its offset
grew with the input level.

**Fix:** a two-stage OTA with an lvt mirror and Miller compensation with a series resistor
(`analog/cint.spice`): fo − vint is −0.18 … −0.95 mV over vint 0.5 … 1.3 V at tt, ss 125 °C,
ss −40 °C, ff −40 °C and ff 125 °C, with no overshoot on a 10 mV step
(`benches/blocks/cint_hold.sp` and the hold run of the model bench's block benches).
