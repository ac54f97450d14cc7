# The ring's start pulled the held integral voltage

**Seen:** a transistor run started "in lock" at the integral voltage where the behavioural
settling run ended drifted by about 100 ps a reference cycle (run step_tt): the oscillator ran
about 4 MHz slow. vint had fallen 2.7 mV from its initial condition when the ring started
(run align_tt, tt), while the characterisation, which drives vint from a source, saw no such
step.

**Cause:** starting the ring swings the large TGs' gate charge; it is drawn from the 40 pF
integral capacitor through ring_vco's control pass gates. With Kvi about 1.5 GHz/V at 800 MHz,
2.7 mV is 4 MHz, which the proportional path alone holds only with a 0.75 ns phase error.

**Fix:** in the loop bench, the closed runs preset vint 2.7 mV (the measured step) above the
value for 800 MHz. The same step comes at every wake from standby: the wake sequence and the
loop model must carry it (pending with the model and the logic).

**Since (review L1):** vi is precharged from cint's buffered copy of vint before it is handed
to vint, so the restart takes almost no charge from Cint: +0.075 mV at tt, +0.141 mV at
ff 125 °C (wake runs of the model bench's block benches, schematic;
`docs/failures/ring-stuck-in-standby.md` has the form that works).
