# The divider's clock buffer loaded lo_i_p alone

**Seen:** pll_osc clocks the divider from lo_i_p through a kit buffer (sky130_fd_sc_hd__buf_2,
xdclk); the other three outputs carry only their 20 fF. In the quad bench (benches/quad.sp, no
mismatch, 800 MHz in band 0, extracted ring core, 2026-12-22) lo_i_p came late against the
rest by 0.48 deg at tt, 0.56 at ss and 0.45 at ff (half the change of its two spacings,
lo_i_p -> lo_q_p and lo_q_n -> lo_i_p). Spacings in deg, in the order lo_i_p -> lo_q_p ->
lo_i_n -> lo_q_n -> lo_i_p:

| corner | tap on lo_i_p alone | error | with the three dummies | error |
|---|---|---|---|---|
| tt | 89.64 90.38 89.39 90.58 | 0.610 | 90.13 90.39 89.39 90.10 | 0.610 |
| ss | 89.55 90.40 89.36 90.69 | 0.688 | 90.12 90.40 89.36 90.13 | 0.642 |
| ff | 89.90 90.23 89.54 90.33 | 0.460 | 90.35 90.16 89.61 89.89 | 0.394 |

Runs: without the dummies, `benches/sim_block.sh` on the deck with the earlier pll_osc (tt
with 10 ps steps, ss and ff with the bench's 20 ps); with them, `signoff sim signoff/pll.toml
quad --corner C --samples 0` (tt 0.610 with 20 ps steps, 0.609 in the 10 ps development run).
At ss the tap alone costs more than 0.5 deg. At tt the worst error did not move: it lies
between lo_q_p, lo_i_n and lo_q_n (lo_i_n 0.3 to 0.5 deg late; see below), not at lo_i_p.

**Cause:** a kit buffer's input (its first stage) on one output and none on the others.

**Fix:** a matched dummy kit buffer on each of lo_q_p, lo_i_n and lo_q_n in
analog/pll_osc.spice (xdmq, xdmn, xdmm), each output on a 1 fF wire stub; the four outputs now
carry the same load; lo_i_p's two spacings are then 90.13 and 90.10 deg at tt, 90.12 and
90.13 at ss, 90.35 and 89.89 at ff (the table).

**Cost:** the bench's whole supply current (bias, vint_buf, vreg, ring, buffers, kit buffers,
divider) averaged over 30 ... 60 ns at tt, vint 1.0156 V (about 797 MHz), development runs
with and without the dummies: 3.0713 mA without, 3.1083 mA with, so the three dummies take
37 uA, 0.067 mW at 1.8 V (about 22 uW each; the window is 1.5 divider cycles, the same in
both runs).

**Left:** lo_i_n comes 0.3 to 0.5 deg late at every corner (quad bench: tt 0.61, ss 0.64,
ff 0.39 deg worst error, no mismatch) while the ring's own pair crossings are within 0.14 deg
of 90 (quad_ring_error_deg): the buffers see the I pair's two single-ended edges unalike. The
I pair carries ring_vco's park devices, an NMOS drain on n0p and a PMOS drain on n0n; that is
the likely cause and has not been tried.
