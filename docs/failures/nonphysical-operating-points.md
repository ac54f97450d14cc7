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

**Again, at vint's raised low end:** cp_int's low clamp level moved to vlo (0.75 V) from the
reference current into a resistor string (`XRLO1 … 4`, so that it does not move with vdd as
the 3/13 vdd tap did); an unguided operating point at ff 125 °C put that node at −99 kV (the
string's voltage coefficient turned its resistance negative), and the bias's ladder tap ll,
moved to 0.75 V, once came up at 106 V at ss 125 °C (development runs of the two cells,
schematic). Fix: junction clamps again, an off NMOS on cp_int's `vlo` (`XMLCL`) and an off PMOS
on the bias's ll (`XCLQ`); the earlier note's "vdd-referenced divider" stays for the high clamp.

**And in the bias's ladder at ff 125 °C:** the model bench's pumps run, with a changed cp_prop,
once solved the ladder at lm −1.78 V and fb2 122 V (vmid 0.45 V), so Rp carried about 93 µA and
cp_prop's code 3 read −16.1 µA instead of +77 µA (scratch runs of the pumps deck at ff 125 °C,
2026-12-22; the same fault as the CI run of 8aa2585's "unsettled" pump current, see
cp-prop-vdump-follower.md). Fix: junction clamps on fb2 (an off PMOS, `XCLF`) and under lm (an
off NMOS, `XCLN`), beside `XCLP` and `XCLQ`.
