# Blocks and ports

The IP's analog blocks, one hand-written SPICE subcircuit a file in `analog/`. Leaf blocks are
listed in `signoff/pll.toml`; parents (`ring_core`, `ring_vco`, `divider`, `pll_loop`, `pll_osc`,
`pll_core`) are `.include`d by the decks. Port order is the `.subckt` line below. Logic inputs swing 0 … vdd
(1.8 V CMOS), active high unless the name ends in `_b`.

## Shared levels (tt; every corner keeps the same design values)

| net | value | from | to |
|---|---|---|---|
| vdd | 1.8 V ± 5% | supply | all |
| vring | ≈ 1.45 V (1.4 … 1.5) | vreg | ring_core, ctl_comp, buf_cml2cmos input stage |
| vref_reg | 0.785 V (the bias's vx, filtered); vring = 1.848 × vref_reg | bias | vreg |
| vmid | 0.90 V, filtered below 100 kHz, buffered | bias | cint preset (the band search's level for vint) |
| vcal_lo, vcal_hi | 0.75 V, 1.30 V: the ends of vint's usable range (vcal_lo 0.752 … 0.764 V over tt, ss, ff, ss −40 °C, ff 125 °C, at or above vlo so that the model's tuning table holds it: bias_dc, 2026-12-22, schematic) | bias | cint preset; vcal_lo also cp_int (its low clamp's reference: one gate, 0.38 … 0.42 pF) |
| vint | vlo … 1.30 V usable, vlo = 0.75 V (cp_int clamps at the ends: dn off below vcal_lo − delta, delta 10.7 … 13.5 mV, 0.740 … 0.751 V; up off above 10/13 vdd, 1.32 … 1.46 V; a slow vcp ramp with ibi and vcal_lo from bias over the same five corners, benches/blocks/cp_int_clamp.sp, 2026-12-23, schematic) | cp_int / cint | ring_vco (large TG) |
| vp | at rest on vint (Rp‖Cp returns to vint_buf's vret), vint ± 0.3 V in use | cp_prop (Rp‖Cp) | ring_vco (small TG) |
| ibp | ≈ 10 µA sourced by bias into cp_prop's NMOS diode, = Vref/Rref (poly, Rp's type) | bias | cp_prop |
| ibi | ≈ 10 µA sourced by bias into cp_int's NMOS diode, same reference | bias | cp_int |
| vret | vint ± 20 mV, low impedance (≤ 280 Ω up to 7.5 MHz), sources and sinks ≥ 50 µA | vint_buf | cp_prop: Rp‖Cp's return (review M1), so vp rests at vint |

## Subcircuits

```
.subckt bias         vdd vss en ibp ibi vmid vcal_lo vcal_hi vref_reg
.subckt vreg         vdd vss en ring_on vref_reg vring
.subckt ring_cell    vring vss in_p in_n out_p out_n vi vi_b vp vp_b
.subckt cap_bank     node vss b0 b1 b2
.subckt ctl_comp     vring vss vctl vctl_b
.subckt ring_core    vring vss vi vi_b vp vp_b b0 b1 b2 n0p n0n n1p n1n n2p n2n n3p n3n
.subckt ring_vco     vdd vss vring en vint vp b0 b1 b2 n0p n0n n1p n1n n2p n2n n3p n3n vcopy
.subckt buf_cml2cmos vdd vss vring in_p in_n en out
.subckt div23        (cell of the divider chain; ports in its file)
.subckt divider      vdd vss clk n0 n1 n2 n3 n4 rst_b div
.subckt pfd          vdd vss ref div pfd_rst up up_b dn dn_b wide
.subckt cp_prop      vdd vss up up_b dn dn_b en cal_up cal_dn t0 t1 t2 t3 ibp vret vp
.subckt cp_int       vdd vss up up_b dn dn_b en ibi vcal_lo vcp
.subckt cint         vdd vss vcp vint hold preset0 preset1 vmid vcal_lo vcal_hi fo
.subckt vint_buf     vdd vss en vint vret
.subckt pll_loop     vdd vss ref en pfd_rst cp_en hold preset0 preset1 cal_up cal_dn t0 t1 t2 t3
                     div wide vint vp vcopy vref_reg   (loop side: ref buffer, pfd, pumps, cint, bias)
.subckt pll_osc      vdd vss en ring_on vref_reg vint vp vcopy b0 b1 b2 n0 n1 n2 n3 n4 div_rst_b
                     lo_i_p lo_q_p lo_i_n lo_q_n div   (oscillator side: vreg, ring_vco, buffers, divider)
.subckt pll_core     (the whole analog loop: pll_loop and pll_osc; ports in its file)
```

- `n0p … n3n`: the eight ring nodes, cell k's outputs at k·45° (n0p 0°, n1p 45°, n2p 90°,
  n3p 135°, n0n 180°, …). I = n0, Q = n2. Four buffers (lo_i_p, lo_q_p, lo_i_n, lo_q_n) take
  opposite nodes of cells 0 and 2; cells 1 and 3 carry matched dummy loads, so every ring node
  carries the same load.
- `b2 b1 b0`: band code, binary; band 0 is the fastest (no bank capacitor switched in).
- `ring_vco en`: 0 stops the ring (the enable that parks it in standby).
- `vreg ring_on`: 0 switches the dummy load on (the ring is stopped), break before make.
- `divider n4 … n0`: N in binary, 8 … 16; `rst_b` low holds it; the first `div` rising edge
  comes N `clk` cycles after `rst_b` rises. `clk` is lo_i_p through a kit buffer; lo_q_p,
  lo_i_n and lo_q_n each drive an equal dummy kit buffer, so the four outputs see one load.
- `pfd_rst` high holds the PFD in reset (no up, no dn). `wide` rises when up or dn lasts over
  about 1.5 ns and is held until ref falls.
- `cp_prop t3 … t0`: trim code k = 0 … 15; Ip = (3 + k) × unit, unit ≈ 10.8 µA (code 3 ≈ 64 µA
  is nominal; code 1 ≈ 0.67 ×, code 14 ≈ 2.85 ×, review L7). `cal_up` / `cal_dn` drive Ip/4
  continuously into Rp, so vp = vret ± Ip·Rp/4 = vint ± Ip·Rp/4. Up/dn match and the vdump
  follower hold over vp 0.60 … 1.35 V (vlo − 0.1 … 1.35 V for vlo down to 0.70 V): a cascode per
  DAC group (a disabled group's cascode gates at their rails), two unity-gain OTAs in parallel
  on vdump (NMOS and PMOS low-Vt pairs, 40 µA together); figures in `analog/cp_prop.spice` from
  `benches/blocks/cp_mismatch.sp`.
- `vint_buf`: unity-gain two-stage amplifier (native NMOS pair, folded cascode, NMOS common
  source into 34 pF on vret), its own resistor-referenced bias; the input is a gate on vint (no
  DC current, on or off). `en` is the bias enable: on in standby; 0 turns every current off and
  leaves vret floating. Figures: `benches/blocks/vint_buf.sp`.
- `cint preset1 preset0`: 00 none, 01 vmid, 10 vcal_lo, 11 vcal_hi. `hold` high opens the
  T-switch between the pump's node `vcp` and the capacitor's node `vint`.
- `cp_prop en`, `cp_int en`: 0 parks the pump by a series switch to its output; the current
  sources keep running into the dump node whenever the bias runs (switching them takes
  microseconds to settle: `docs/failures/pump-enable-transient.md`).
- `cp_int vcal_lo`: the bias's vcal_lo (the band search's low preset), the low clamp's
  reference: the dn sinks stop at vcal_lo − delta, delta a designed offset of the comparator
  (10.7 … 13.5 mV nominal; over 8 mismatch samples a corner σ 1.3 … 1.8 mV, mean − 3σ 6.4 …
  8.2 mV; `benches/blocks/cp_int_clamp.sp`, 2026-12-23, schematic), so the lowest lock point
  lies over the clamp by the search's margin plus delta. cp_int loads it with one gate.
- `ring_cell`: NMOS and PMOS input pairs (each side a CMOS inverter from the opposite input)
  with the PMOS cross-coupled latch; `docs/failures/ring-cell-too-slow.md` says why.
- `ring_vco en = 0` (standby): vi is grounded and the large TGs' PMOS gates sit at vring (every
  TG off, so the park holds); at wake vi is first charged from `vcopy` (cint's follower `fo`,
  a buffered copy of vint) and about 20 ns later handed to vint through a T-switch, so the
  restart takes almost no charge from Cint (+0.075 mV at tt, +0.141 mV at ff 125 °C; wake
  runs of the model bench's block benches, schematic; review L1).

## Control logic (`rtl/`, SystemVerilog, clocked by ref)

`pll_ctrl` (top) with `regs`, `seq`, `band_search`, `gain_trim`, `lock_det`, `freq_count`, one
module a file; its register map is the header of `rtl/regs.sv` (addresses 0x0 … 0xC: CTRL,
NDIV, BAND, TRIM, LOCKWIN, STATUS, CAUSE, STATE, DCT, VREGWAIT, DC, DCHI, SETTLE). Its
outputs drive pll_core's pins of the same names; `div` and `wide` come back from the loop.
- Sequence: off → bias → vreg → ring → band search (vint preset to vmid, 512-cycle counts) →
  the loop closed at the nominal code 3 until lock → the gain trim at the lock point (hold = 1,
  PFD in reset, cp_en = 1 because cp_prop's calibration switches are gated by its enable;
  cal_up then cal_dn, 512 cycles each) → the loop closed with the trimmed code → lock.
- The band search and the trim are `model/cal.py`'s `band_search` and `trim_code`, bit for bit
  (the logic bench checks them on the same counts).
- `wide` from the PFD is caught by a toggle flop, synchronised into the ref domain and kept until
  the 32-cycle window is judged; a window with `wide` seen is bad (second review, case 1). The
  band search's 10 % margin is a preference; otherwise the band with most room; cal_fail only
  when no band holds the channel (case 2).
- Start-up: seq presets vint to vmid (preset = 01) from the edge on which en rises, through the
  bias, vreg and ring states (2043 cycles), so vint leaves the 0.7 … 1.4 mV that power-up left
  on Cint and follows vmid up; the band search's first count starts with it at vmid
  (`docs/failures/cold-start-vint-at-power-up.md`).
- SETTLE (0xC, rw, 8 bits): reference cycles from a preset, band or calibration step to the
  start of its 512-cycle count, so that vint has reached its preset before it is counted
  (review P1). Reset value 96 (1.92 µs): pll_ctrl's parameter SETTLE_RESET, the one place the
  RTL sets it, equal to `model/cal.py` SETTLE_CYCLES (`tests/test_logic_settle.py`), 1.6 × the
  slowest preset step's 1 mV time (1.20 µs, vcal_hi → vmid at ss 125 °C;
  `docs/failures/preset-slew.md`). In the model bench's preset run from power-up at five
  corner-temperatures (2026-12-25, transistors) vint is within 0.066 mV of its preset when
  every count starts. freq_count takes the count's base SETTLE cycles after the step reaches
  the pins; its first sample is 1.5 cycles before that edge (the falling-edge sample and the
  synchroniser). 0 and 1 both wait one cycle; at most 255 cycles (5.1 µs).
- No divider clock: freq_count's time-out (64 cycles without a divider edge) counts only while
  the divider runs (div_rst_b high); while it is held the wait starts again, so the first count
  after a release is judged on the divider since then (`tests/test_logic_startup.py`).
- Lock (STATUS bit 0, the `lock` pin): 4 good windows in a row at cold start, 1 after a wake;
  a window is good when the divider made 32 ± LOCKWIN edges in it and `wide` was not seen.
  The flag says frequency lock and a phase error under `wide`'s threshold, not the
  specification's lock (|phase error| within 300 ps): the phase window it allows is `wide`'s
  threshold less the PFD's reset pulse, 1.5 ns − t_reset, which the loop model puts at
  1297 ps (tt), 1257 ps (ss 125 °C), 1338 ps (ff −40 °C), 1280 ps (ss −40 °C) and 1315 ps
  (ff 125 °C) from the fits' reset pulses. Measured at the flag in the logic bench (largest
  |phase error| of the 16 comparisons before it; model, 2026-12-25, the sets of
  `docs/runs/params_*.json`): 5.9 ps (tt, N = 16), 43.1 ps (ss 125 °C, N = 12), 6.3 ps
  (ff −40 °C, N = 8), 83.0 ps (ss −40 °C, N = 16), 34.5 ps (ff 125 °C, N = 8), 334.9 ps with
  the trim clamped at code 0 (Kvp × 4.66) and 87.8 ps in manual mode (trim 4 from vmid).
  Every cold start reached the specification's lock within 32 cycles of the flag. On
  transistors the PFD's `wide` is set by a 2 ns offset and not by 1 ns at all five
  corner-temperatures (benches/blocks/pfd_reset.sp, 2026-12-25).
- Standby only from locked; wake: ring on, the VREGWAIT cycles, div_rst_b on a rising ref edge,
  pfd_rst, cp_en and hold on the next falling edge; one good window relocks after a wake.
- cal_fail causes (CAUSE): 1 no band holds the channel, 2 no div clock (time-out), 4 lock lost
  after three recalibrations; the loop is left open. Cause 3 is not raised (and not reused): a
  trim whose aim lies outside the DAC is clamped to the nearer end (code 0 or 15; with no gain
  measured, dc ≤ 0, the nominal code 3), the loop closes and locks as after any trim, and
  STATUS bit 7, trim_sat, is set: sticky, write 1 to clear.
- Synthesis: `make synth` (Yosys with read_slang, sky130_fd_sc_hd typical Liberty, 2026-12-24):
  2710 cells, 24 124 µm², no latch.
