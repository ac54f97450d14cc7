# Operating points on the kit resistors' non-physical branches

**Seen:** the operating-point solver settled with the regulator's feedback node at 163 V and
vring at 0.13 V (vco bench, tt, vint 1.0 V), and it stayed there through a 50 ns transient;
the bias's ladder came up at tens of volts, or negative at ff; the integral pump's first clamp
(an ibi copy into a resistor string) converged to −1500 V.

**Cause:** the kit's res_xhigh_po model has a voltage coefficient in its body resistance, which
gives the DC equations solutions far outside the supplies; nothing in those nets bounded them.

**Fix:** a junction clamp on each such node: an off PMOS whose drain junction conducts above
vdd + 0.6 V on the regulator's feedback node (vreg `XCLF`) and the bias's ladder (`XCLP`, with
a sub-µA trickle into the ladder), and a vdd-referenced divider for the integral pump's clamp.
The clamps are reverse biased in use. The vco bench also sets `.nodeset v(vring)=1.45`.

**Again, in the PFD:** the operating point of the whole loop at ss overflowed the resistor
model on the `wide` filter's node (run align_ss: "out of range for ^" in the res_xhigh_po body
that feeds an inverter's gate; ngspice recovered by gmin stepping, but the bench counts any
ngspice error as a failed run). Fix: off-transistor junction clamps to both rails on that node
(pfd `XCLWP`, `XCLWN`).
