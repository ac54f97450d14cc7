# The model bench's tuning runs with vp resting on vint

The model bench's tuning runs (`benches/blockfit.py`, osc_deck) now hold vp = vint + dvp and
start their grid at vlo (0.75, 0.9, 1.05, 1.2, 1.3 V). Their schedule's figures (guesses,
settles, time steps) were measured again in long-hold runs at five corners (lh_*, bh_*:
scratch runs of 2026-12-22, schematic with the extracted ring core; figures beside the tables
in the bench). Three things showed up.

**The regulator on a non-physical branch.** Seen: the model bench at tt (2026-12-22) failed
on tune_tt27_v1200: its operating point put vreg's feedback node fb at −158 V and vring at
2.74 V, the transient stopped at 32 ns ("timestep too small"), and the fit found no edge in
the first window. The same deck with source stepping instead of gmin stepping came up with
the bias on its own non-physical branch (vref_reg 4.45 V, vmid 1.56 V). Without the ramp's
guesses on the feedback divider's resistor bodies (xrfb, xrft, which the ramp leaves at an
unsettled 0.77 V against fb's 0.9 V) the same deck solved to vring 1.450 V. Cause: vreg's
`XCLF` bounds fb only above (vdd + 0.6 V, docs/failures/nonphysical-operating-points.md);
nothing bounds it below vss. Done in the bench: those two bodies are left out of the guesses,
and every tuning run checks vring at its first point (a non-physical start fails with its
value). And in the circuit: a junction clamp toward vss on vreg's fb (`XCLFN`, an off NMOS, as
cp_int's `XMLCL`), beside `XCLF`.

**Band changes at ss −40 °C kick ctl_comp's copies.** Seen (bh_ss-40_v1050, band 2 to 3 at
vint 1.05 V, vp on vint): vi_b and vp_b moved by 15 mV and relaxed over about 35 ns; the ring
ran 0.9 … 1.7 % fast for ten periods, so a window two periods after the change read band 3
1.65 % high (Kvp there 28 … 42 % low). At tt the same change left 0.8 % in the window
(bh_tt27_v1050), at ss −40 °C and 0.9, 1.2, 1.3 V tails of 0.3 … 0.7 % lasted 18 … 34 ns.
Done: at ss −40 °C a band change waits 25 … 45 ns (the bench's TUNE_SETTLE "band"), which
doubles that corner's tuning runs; the other corners keep two periods (waiting there would
double their runs at 0.9 … 1.05 V too). The loop itself does not see it: the band search
counts over many reference cycles after a preset.

**A frequency step after the start.** Seen (lh_ss125_v1200, band 0, vint 1.2 V): after ring_on
the ring ran 1.6 % fast for 110 ns, then settled within 10 ns; at 1.05 V (tt, ff −40 °C,
ss 125 °C) 1 … 1.8 % fast for 20 … 50 ns. The tuning runs wait it out (start settles in the
bench). Not looked into further; the wake row's run (wake_<corner>, at the lock point) fits
the frequency's recovery as it comes.
