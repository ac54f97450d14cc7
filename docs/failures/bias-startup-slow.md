# The loop bench could not start from a settled supply ramp

**Seen:** three µs after a 200 ns supply ramp, vmid was 0.575 V at tt (settled 0.894 V): its
50 kHz filter needs about 20 µs. A DC sweep of the supply needed gmin stepping at every point
(about 10 s a point). At ss, solving the operating point at vdd = 0 overflowed the PFD's
res_xhigh_po (`xpfd.xrw`, "out of range for ^"); a stack node in cp_int (`xcpi.xnl.n1`) swung
between 0 and 14 V in the ss ramp.

**Fix:** the ramp run (ramp_<c>) starts with `uic`; its node voltages are starting guesses for
every later run (the loop side and the regulator, every resistor node), the stray stack nodes
left out, and every run checks its first points: a supply taking in over 1 µA or a node beyond
a rail stops the bench (review L4; `benches/loop.py`). The bias's slow start-up itself is open:
the wake never restarts it (it stays on in standby).

**Later (the sequencer against the bias's start-up):** pll_ctrl waited 128 cycles (2.56 µs) in
its bias state before the band search, which presets vint to vmid; `benches/blocks/bias_dc.sp`
(2026-12-22, schematic) puts vmid within 1 mV of its end 21.6 µs after en at tt and ff, 29.5 µs
at ss −40 °C, and vref_reg within 1 % by 1.6 … 3.3 µs. **Fix:** BIAS_CYCLES = 2000 (40 µs) in
`rtl/seq.sv`; the logic bench passes with it (0 failures), the flow meets timing with it
(setup +1.655 ns, hold +0.157 ns). A start-up with pll_ctrl driving pll_core's transistors has
not been simulated (pending cold_start_on_transistors).
