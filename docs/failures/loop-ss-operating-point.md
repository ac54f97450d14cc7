# The loop bench stops at ss on a non-physical operating point again

**Seen:** CI run of commit 0d83d23 (loop bench, ss 1.71 V 125 °C): align_ss refused its
operating point: vref_reg at 23.8 V, vmid at 1.71 V, the supply taking in 24.2 mA (the
res_xhigh_po branch of review L4). The same bench passed align_ss in the runs of 13:42Z, with
ring_vco still carrying ctl_comp's 20 pF plate.

**Cause (as read):** every run's operating point starts from the node voltages of the supply
ramp (ramp_ss), and at its end (3 µs) the bias has not settled: vmid is 0.52 V against its
0.90 V (its 50 kHz filter needs about 20 µs). From those guesses the solver can still find the
non-physical branch; which branch it finds changes with any change in the netlist.

**Fix:** open. The guesses for the bias's ladder and vmid should be its settled values (a longer
ramp of the bias alone, or the settled bias state from the model bench's block runs), or the
ramp should hold the filter's capacitor at its settled level. The bench refuses the point
(review L4), so nothing non-physical is measured; the ss loop rows stand in `signoff/pending`.
