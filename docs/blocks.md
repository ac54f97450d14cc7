# Blocks and ports

The IP's analog blocks, one hand-written SPICE subcircuit a file in `analog/`. Leaf blocks are
listed in `signoff/pll.toml`; parents (`ring_core`, `ring_vco`, `divider`, `pll_core`) are
`.include`d by the decks. Port order is the `.subckt` line below. Logic inputs swing 0 … vdd
(1.8 V CMOS), active high unless the name ends in `_b`.

## Shared levels (tt; every corner keeps the same design values)

| net | value | from | to |
|---|---|---|---|
| vdd | 1.8 V ± 5% | supply | all |
| vring | ≈ 1.45 V (1.4 … 1.5) | vreg | ring_core, ctl_comp, buf_cml2cmos input stage |
| vref_reg | sets vring | bias | vreg |
| vmid | 0.90 V, filtered below 100 kHz, buffered | bias | cp_prop (Rp's return), cint preset |
| vcal_lo, vcal_hi | 0.50 V, 1.30 V: the ends of vint's usable range | bias | cint preset |
| vint | 0.50 … 1.30 V usable (cp_int clamps just outside) | cp_int / cint | ring_vco (large TG) |
| vp | vmid at rest, vmid ± 0.3 V in use | cp_prop (Rp‖Cp) | ring_vco (small TG) |
| ibp | ≈ 10 µA sourced by bias into cp_prop's NMOS diode, = Vref/Rref (poly, Rp's type) | bias | cp_prop |
| ibi | ≈ 10 µA sourced by bias into cp_int's NMOS diode, same reference | bias | cp_int |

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
.subckt cp_prop      vdd vss up up_b dn dn_b en cal_up cal_dn t0 t1 t2 t3 ibp vmid vp
.subckt cp_int       vdd vss up up_b dn dn_b en ibi vcp
.subckt cint         vdd vss vcp vint hold preset0 preset1 vmid vcal_lo vcal_hi fo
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
  comes N `clk` cycles after `rst_b` rises. `clk` is lo_i_p through a kit buffer.
- `pfd_rst` high holds the PFD in reset (no up, no dn). `wide` rises when up or dn lasts over
  about 1.5 ns and is held until ref falls.
- `cp_prop t3 … t0`: trim code k = 0 … 15; Ip = (3 + k) × unit, unit ≈ 10.8 µA (code 3 ≈ 64 µA
  is nominal; code 1 ≈ 0.67 ×, code 14 ≈ 2.85 ×, review L7). `cal_up` / `cal_dn` drive Ip/4
  continuously into Rp, so vp = vmid ± Ip·Rp/4.
- `cint preset1 preset0`: 00 none, 01 vmid, 10 vcal_lo, 11 vcal_hi. `hold` high opens the
  T-switch between the pump's node `vcp` and the capacitor's node `vint`.
- `cp_prop en`, `cp_int en`: 0 parks the pump by a series switch to its output; the current
  sources keep running into the dump node whenever the bias runs (switching them takes
  microseconds to settle: `docs/failures/pump-enable-transient.md`).
- `ring_cell`: NMOS and PMOS input pairs (each side a CMOS inverter from the opposite input)
  with the PMOS cross-coupled latch; `docs/failures/ring-cell-too-slow.md` says why.
- Starting the ring pulls vint down by about 2.7 mV (align runs of the loop bench, every
  corner): the preset and the wake sequence must allow for it.

## Control logic (not built yet: `pll_ctrl`, SystemVerilog)

Its plan is in the architecture's control section. Rules that it must keep, from the second
review of the plan:
- `wide` from the PFD is synchronised into the ref clock domain and held sticky in pll_ctrl
  until it is read at the end of each 32-cycle lock window, and only then cleared; a window
  with `wide` seen is bad. Early and late divider edges are both tested with real edge timing.
- Band search: the 10%-of-span margin at each end is a preference. If no band holds the channel
  with that margin, the band that holds it with most room is taken; cal_fail is set only when
  no band holds the channel at all.
