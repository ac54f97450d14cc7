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

**And on cp_int's low-clamp strip's links:** the release run `signoff run signoff/pll.toml
--release` of 06e5d95 (2026-12-23, 02:28 … 03:41Z) lost the supply bench at tt: its search run
find_tt27_d stopped its operating point with "Error: 1.35932e+190, 2 out of range for ^ in line
b.xcpi.xrlo2.brbody" (the kit's xhigh_po expression overflowing in XRLO2 on the way through
gmin stepping), although the point it then reached was the physical one (vring 1.4496 V). The
same deck at vint 24 µV lower with the earlier nodeset of vref_reg (0.9 V) had run clean, and a
pump-bench mismatch sample had met the same overflow before (pending then as
cp_int_lo_strip_unclamped). Only vlo had a clamp (to vss). Fix: off PMOS on vlo and off PMOS and
NMOS on each link rlo1 … rlo3 (`XLCP0 … XLCN3`). The failed deck, run again with the new cp_int in
place of the old (build/vm/fd, ngspice alone), printed no error.

**And in the supply bench at ss (CI run of 1113a0f, 2026-12-23 03:41Z):** with cp_int's strip
clamped, two other search runs failed: find_ss125_b solved cp_prop's PMOS reference at prg
−1.1·10⁴ V, pcg 29.9 V, prs −4.12 V, prb −1.75 V (XRPB's voltage coefficient again), and
find_ss-40_b overflowed the kit's xhigh_po model ("6.02e177 out of range for ^"). The bench had
guided its operating points with three nodesets only. Fixes: (1) the supply bench now runs the
loop bench's supply ramp of pll_core itself and starts every run's operating point from its end
state (`benches/supply.py` STATE_MAP; pfd joins the bench's cells for the ramp); with that alone
find_ss-40_b, find_tt27_b and find_ff-40_b ran clean, but find_ss125_b came to the same
non-physical point with the ramp's physical values as nodesets (build/fx, 05:27Z): a solution
the solver holds. (2) cp_prop: off NMOS clamps on prg, prs and prb and an off PMOS on pcg
(`XCLRG`, `XCLRS`, `XCLRB`, `XCLCG`); find_ss125_b then ran clean (build/fx/ss_125b, 05:31Z).

**And in cp_int's PMOS reference (supply bench at tt, 2026-12-23 08:00Z):** the same reference
as cp_prop's (prg diode through Rpb to pcg) had no clamps in cp_int. With the supply deck's
oscillator side less its divider (and so a ramp state with the divider's nodes left out of the
nodesets), the first search run find_tt27_a solved prg at −1.69·10⁴ V, pcg 46.7 V, prs −15.8 V
and prb −8.07 V (`signoff sim signoff/pll.toml supply --corner tt --at temp=27 --out build/sx`);
the bench refused it. Fix: the four clamps of cp_prop in cp_int too (`XCLRG`, `XCLRS`, `XCLRB`,
`XCLCG`); the planted fault on cp_int's sinks has its hunk's context moved with them.

**And through gmin stepping in the loop bench at ss (CI run of f429990, 2026-12-23 07:30Z):**
the drift run drift_ss_b (the closed loop's start at vint 1.2066 V, 2 mV above drift_ss_a, which
had needed no stepping) failed its first Newton iteration from the nodesets, dynamic gmin
stepping failed, and true gmin stepping "completed" on vret 6.95 V with the supply taking in
1.27 A: the four Rp strips' internal nodes at −26 and +34 V, where the kit's xhigh_po body
(resistance × (1.1228 − 0.1228 √(1 + (1.304 |V| / L)²))) turns negative and drives the rest.
No junction clamp reaches those nodes (they sit behind the resistor's heads inside the kit's
subcircuit). The bench refused it, and the row's figures at ss were lost. The same deck with
`.options gminsteps=0` (gmin stepping off, so source stepping follows the failed iteration)
reached vret 1.2067 V, vdd giving 2.3 mA (`/tmp/op`, ngspice alone to the first points). Fix
(benches/loop.py `_retrying`, every bench's runs): a start that the bench refuses is run once
more with gmin stepping off; the refused run's log stays beside it (`NAME_refused.log`), the
bench prints that it happened, and a second refusal fails the run.
