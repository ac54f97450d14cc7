# The band bank's switched-off bottom plates float, and the ring's frequency remembers them

**Seen:** in the loop bench at tt (`signoff sim signoff/pll.toml loop --corner tt`, 2026-12-22,
vp resting on vint, schematic with the extracted ring core) the two drift runs, 2 mV of vint
apart, read 803.03 MHz (drift_tt_a, vint 1.0175 V) and 801.46 MHz (drift_tt_b, 1.0195 V): a
slope of the wrong sign, so the step run's preset fell back to the characterisation's Kvi
(the bench says so: `kvi_source`). Both decks run again with more probes gave the same
figures. drift_tt_a's ring steps up by 2.8 MHz between 125 and 150 ns while vint, vp − vint,
vi, vi_b, vp_b, vring and vret each hold within 0.3 mV; drift_tt_b has no step.

**Cause:** in band 0 every bank switch is off (analog/cap_bank.spice, XS0 … XS2), so each MIM's
bottom plate (`bt0 … bt2` of each of the eight banks) has no DC path: it sits where the
switch's junction leakage and the swing coupled through the MIM leave it, 0.15 … 0.55 V in
these runs, and creeps by tens of mV per 100 ns. The switch's drain junction capacitance on
that plate is voltage-dependent, so the load each ring node sees, and the frequency, depend
on the plates' history: the step came with a 5 … 15 mV shift of the plates, about 0.35 % of
frequency.

**Effect:** a frequency offset of up to about 3 MHz at 800 MHz that moves on its own over
hundreds of ns, in bands with switches off: the drift runs' secant cannot be trusted at that
scale (the step run settled in the same state as drift_tt_a and started in lock, first error
12 against 22 ps), and the model's tuning table reads the bank in whichever state its run left.

**Fix (not made yet):** a defined DC level on each off plate, e.g. a long, weak PMOS or NMOS
(or a high-value resistor) from each bottom plate to a fixed level while its switch is off,
sized so that its conductance does not load the node's Q at 800 MHz; it changes the drawn
bank (layout/cap_bank.tcl) and its LVS. Listed in `signoff/pending` (cap_bank_off_plates).
