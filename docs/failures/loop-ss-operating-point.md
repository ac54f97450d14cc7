# The loop bench stops at ss on a non-physical operating point again

**Seen:** CI run of commit 0d83d23 (loop bench, ss 1.71 V 125 °C): align_ss refused its
operating point: vref_reg at 23.8 V, vmid at 1.71 V, the supply taking in 24.2 mA (the
res_xhigh_po branch of review L4). The same bench passed align_ss in the runs of 13:42Z, with
ring_vco still carrying ctl_comp's 20 pF plate. The full form at tt (`make lock` of c8205a0,
17:47Z) stopped the same way in drift_tt_a: vring near −0.49 V (every PMOS body on it
outside the rails).

**Cause:** every run's operating point started from the node voltages at the end of the supply
ramp (ramp_<corner>, 3 µs), and at that time the bias has not settled: at ss vmid is 0.52 V
against its 0.905 V, vref_reg 0.73 V against 0.905 V and vring 1.19 V against 1.47 V (the
taps' filters, about 3 µs and 1.4 µs, need about 20 µs). Those guesses are not a DC point, and
from them the solver could find the kit resistors' non-physical branch; which branch it found
changed with any change in the netlist. Repeated on this machine from the same ramp, band 0,
vint 1.188 V (build/dev/ssop, 17:50Z): the same 24.2 mA.

**Fix, first step:** the characterisation's first run (char_<corner>_scan: bias, regulator,
ring_vco and buffers, no loop) solves its own operating point from the same ramp state, and
that point is checked (no supply taking in current, no node outside the rails) and settled (a
DC solution). Its node voltages now replace the ramp's for the blocks the two decks share
(bias, regulator, vmid, vcal, vref_reg, vring; not ibp and ibi, which that deck loads with
100 kΩ): `benches/loop.py`, `settled_overlay`, with its test in `tests/test_loop_bench.py`.
From those guesses align_ss found the physical point (vref_reg 0.905 V, vring 1.468 V, the
supply giving 2.16 mA) and its first divider edge at 139.9 ns (build/dev/ssop/ov, 18:05Z,
schematic). A 30 µs ramp also settles the bias (vmid 0.904 V) but takes 5.6 min instead of
0.7 min a corner, so it was not kept.

**Seen again:** with that step alone the loop bench at ss (`signoff sim signoff/pll.toml loop
--corner ss`, 18:08Z) passed align_ss and settle_ss, then refused drift_ss_a: 24.1 mA taken in,
vref_reg 23.8 V. Its log shows why: the first Newton solve from the guesses failed (a singular
matrix at the PFD's up_b), so ngspice went on to gmin stepping, and that path, from any
guesses, can end on the ladder's non-physical branch; align_ss had gone the same way and
landed on the physical one by chance.

**Fix, second step:** align's own operating point is pll_core's DC solution in the very state
each closed run starts from (ring stopped, divider held, loop open), checked as it ran. The
closed runs (settle, drift, step, full) now take their guesses from it. Given the drift_ss_a
deck with those guesses, Newton converged at once, with no gmin stepping, on the physical
point (vref_reg 0.905 V, supply giving 2.16 mA; build/dev/ssop/drift, 18:24Z).
