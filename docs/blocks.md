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
| vcal_lo, vcal_hi | 0.75 V, 1.30 V: the ends of vint's usable range (vcal_lo 0.752 … 0.764 V over tt, ss, ff, ss −40 °C, ff 125 °C, at or above vlo so that the model's tuning table holds it: bias_dc, 2026-12-22, schematic) | bias | cint preset |
| vint | vlo … 1.30 V usable, vlo = 0.75 V (cp_int clamps at the ends: dn off below vlo, set by the reference current, 0.744 … 0.753 V; up off above 10/13 vdd, 1.32 … 1.46 V; a slow vcp ramp with ibi from bias over the same five corners, development runs, schematic) | cp_int / cint | ring_vco (large TG) |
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
.subckt cp_int       vdd vss up up_b dn dn_b en ibi vcp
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
- `ring_cell`: NMOS and PMOS input pairs (each side a CMOS inverter from the opposite input)
  with the PMOS cross-coupled latch; `docs/failures/ring-cell-too-slow.md` says why.
- `ring_vco en = 0` (standby): vi is grounded and the large TGs' PMOS gates sit at vring (every
  TG off, so the park holds); at wake vi is first charged from `vcopy` (cint's follower `fo`,
  a buffered copy of vint) and about 20 ns later handed to vint through a T-switch, so the
  restart takes almost no charge from Cint (+0.075 mV at tt, +0.141 mV at ff 125 °C; wake
  runs of the model bench's block benches, schematic; review L1).

## Control logic (`rtl/`, SystemVerilog, clocked by ref)

`pll_ctrl` (top) with `regs`, `seq`, `band_search`, `gain_trim`, `lock_det`, `freq_count`, one
module a file; its register map is the header of `rtl/regs.sv` (addresses 0x0 … 0xB: CTRL,
NDIV, BAND, TRIM, LOCKWIN, STATUS, CAUSE, STATE, DCT, VREGWAIT, DC, DCHI). Its outputs drive
pll_core's pins of the same names; `div` and `wide` come back from the loop.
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
- Standby only from locked; wake: ring on, the VREGWAIT cycles, div_rst_b on a rising ref edge,
  pfd_rst, cp_en and hold on the next falling edge; one good window relocks after a wake.
- cal_fail causes (CAUSE): 1 no band holds the channel, 2 no div clock (time-out), 4 lock lost
  after three recalibrations; the loop is left open. Cause 3 is not raised (and not reused): a
  trim whose aim lies outside the DAC is clamped to the nearer end (code 0 or 15; with no gain
  measured, dc ≤ 0, the nominal code 3), the loop closes and locks as after any trim, and
  STATUS bit 7, trim_sat, is set: sticky, write 1 to clear.
- Synthesis: `make synth` (Yosys with read_slang, sky130_fd_sc_hd typical Liberty): 2680 cells,
  23 927 µm², no latch.
