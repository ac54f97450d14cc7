# gelhold-synth: datasheet

Quadrature local oscillator, 400 … 800 MHz in 50 MHz steps, from a 50 MHz reference.
SKY130, one 1.8 V ± 5 % supply, −40 … 125 °C.

This sheet states what the IP is, how it is connected and driven, and what each figure rests
on. Every figure names its run and its source:

- **model**: the edge-by-edge loop model in `model/`, fitted at that corner to transistor
  block benches that the same run makes (ring core extracted, every other block from its
  schematic);
- **schematic**: transistors, every block from its hand-written schematic with junction areas
  and estimated wire loads;
- **extracted core**: transistors, the ring core (four ring cells, eight band banks) simulated
  from the extraction of its drawn layout and every other block from its schematic. Every
  transistor bench of the sign-off simulates the extracted core.

Unless a line says otherwise, figures come from the clean-clone CI run of commit f302d5f
(2026-12-25 01:16Z, `make test`, 8 cores, empty HOME, 64 min 59 s): every row of
`signoff/pll.toml` met, one project row (preset_settled_hot, met at 0.0021 mV) refused by the
sign-off as a figure that seemed to lack its unit's prefix (mended by the model bench's
`as_printed`, with no change to the design), all three faults caught; SIGNOFF PASS for
`signoff/ring_core.toml`. Lines that name development runs of 2026-12-24 or 2026-12-25 give
figures that run printed no table of (the logic bench's lock times, the detector's widths).

Corners are those of the locked limits file `signoff/pll.limits.toml`:

| corner | process | vdd | temperature | resistors, capacitors |
|---|---|---|---|---|
| tt | tt | 1.80 V | 27 °C | typical |
| ss | ss | 1.71 V | 125 °C | high |
| ff | ff | 1.89 V | −40 °C | low |
| ss −40 °C (`_cold` rows) | ss | 1.71 V | −40 °C | high |
| ff 125 °C (`_hot` rows, wake) | ff | 1.89 V | 125 °C | low |

## 1. What the IP is

An integer-N, dual-path charge-pump PLL on transistors. Its oscillator is a four-stage
differential ring of saturated delay cells with a cross-coupled latch. The ring is tuned by the
effective resistance of transmission gates ("Fully-Integrated DLL/PLL-Based CMOS Frequency
Synthesizers for Wireless Systems", section 4.1), and every ring node carries a 3-bit
cap_mim_m3_1 band bank. The proportional path drives a small transmission gate and the integral
path a large one. The proportional filter (Rp‖Cp) returns to a low-impedance copy of the
integral voltage, so vp rests on vint.

The IP has two parts:

- **`pll_core`** (`analog/pll_core.spice`, hand-written SPICE) is the analog loop. Its loop side
  (`pll_loop`) holds the reference buffer, the tri-state PFD, the proportional and integral
  pumps, the 40 pF integral capacitor with its hold and presets, `vint_buf` and the
  bandgap-free bias. Its oscillator side (`pll_osc`) holds the ring regulator `vreg`,
  `ring_vco`, four CML-to-CMOS buffers and the TSPC divider (÷8 … 16). Blocks and ports:
  `docs/blocks.md`.
- **`pll_ctrl`** (`rtl/`, SystemVerilog, synthesised to sky130_fd_sc_hd) is the control logic,
  clocked by the reference. It holds the register bus, the sequencer (start-up, calibration,
  lock, standby, wake), the counter-based band search, the proportional-gain trim, lock and
  loss-of-lock detection, and the divider-edge counter.

| quantity | value | from |
|---|---|---|
| reference | 50 MHz | specification |
| division N | 8 … 16 (register NDIV); other values refused | `rtl/regs.sv` |
| output | N × 50 MHz = 400 … 800 MHz; four phases I+, Q+, I−, Q− (lo_i_p, lo_q_p, lo_i_n, lo_q_n), 1.8 V CMOS, 20 fF each | specification, `analog/pll_osc.spice` |
| bands | 8 (b2:0; band 0 fastest) | `analog/cap_bank.spice` |
| loop bandwidth (−3 dB, closed loop) | 1.5 … 2.5 MHz after the gain trim, every band and channel | rows bandwidth_* |
| proportional pump | Ip = (3 + code) × 10.8 µA, code 0 … 15 (64 µA at the nominal code 3), Rp 5.6 kΩ, Cp 3.75 pF | `docs/loop.md` |
| integral pump and capacitor | Ii 2.4 µA, Cint 40 pF (MIM) | `docs/loop.md` |
| ring supply | vring ≈ 1.45 V from the on-chip regulator | `analog/vreg.spice` |
| drawn | the ring core only: 65.6 × 72.0 µm (4727 µm²), DRC- and LVS-clean | `docs/layout.md` |
| control logic | 2710 cells, 24 124 µm² cell area (Yosys, sky130_fd_sc_hd typical Liberty, no latch) | `make synth`, 2026-12-24 |

Not laid out: every block except the ring core. The whole macro's area and floorplan have not
been drawn. The routed control logic is the flow's part (rows flow_*).

## 2. Pins

### 2.1 pll_core

All logic pins swing 0 … vdd (1.8 V CMOS) and are active high unless the name ends in `_b`.
In every transistor bench each logic input is driven through a kit `sky130_fd_sc_hd__buf_2`
(`benches/loop.py`).

| pin | dir | level | function | drive / load |
|---|---|---|---|---|
| vdd | supply | 1.8 V ± 5 % | every block. The ring runs from vring, which vreg makes from vdd | see section 6 |
| vss | supply | 0 V | ground and substrate | |
| ref | in | CMOS, vdd domain | 50 MHz reference; rising edges are compared | one kit buf_2 input (1.7 fF, typical Liberty) plus wire; benches: 50 Ω source, 100 ps edges, 50 % duty |
| en | in | CMOS | bias, vint_buf and regulator on. It stays 1 in standby | from pll_ctrl.en |
| ring_on | in | CMOS | ring running, the regulator's dummy load off, output buffers on (0 in standby) | from pll_ctrl.ring_on |
| pfd_rst | in | CMOS | 1 holds the PFD in reset (no up, no dn) | from pll_ctrl.pfd_rst |
| cp_en | in | CMOS | 1: both pumps drive their outputs. 0 parks them; their current sources keep running into the dump node | from pll_ctrl.cp_en |
| hold | in | CMOS | 1 opens the T-switch between the integral pump and Cint, so vint is held | from pll_ctrl.hold |
| preset1, preset0 | in | CMOS | vint preset: 00 none, 01 vmid (0.90 V), 10 vcal_lo (0.75 V), 11 vcal_hi (1.30 V) | from pll_ctrl.preset[1:0] |
| cal_up, cal_dn | in | CMOS | cp_prop calibration: Ip/4 into Rp continuously, so vp = vint ± Ip·Rp/4. These act only while cp_en = 1 | from pll_ctrl.cal_up, cal_dn |
| t3 … t0 | in | CMOS | cp_prop trim code 0 … 15 | from pll_ctrl.trim[3:0] |
| b2 … b0 | in | CMOS | band code, binary; band 0 has no bank capacitor switched in | from pll_ctrl.band[2:0] |
| n4 … n0 | in | CMOS | N in binary, 8 (01000) … 16 (10000) | from pll_ctrl.ndiv[4:0] |
| div_rst_b | in | CMOS | 0 holds the divider. The first div rising edge comes N lo_i_p cycles after it rises | from pll_ctrl.div_rst_b |
| lo_i_p, lo_q_p, lo_i_n, lo_q_n | out | CMOS, 0 … vdd | the four phases at N × 50 MHz. Each is low while ring_on = 0 | 20 fF each (the load of every row). Inside the IP, lo_i_p also drives the divider's kit buf_2 |
| div | out | CMOS | divider output: one pulse every N output cycles, high for one output cycle | pll_ctrl.div; 8 fF wire estimate inside the IP |
| wide | out | CMOS | set when up or dn lasts over about 1.5 ns; held until ref falls | pll_ctrl.wide |

Internal nets (vring, vint, vp, vret, vmid, vcal_lo, vcal_hi, vref_reg, ibp, ibi) are not pins.
Their levels are in `docs/blocks.md`.

### 2.2 pll_ctrl

| pin | dir | function |
|---|---|---|
| clk_ref | in | the same 50 MHz reference as pll_core's `ref`. The logic works on both of its edges (section 4.1) |
| rst_n | in | asynchronous reset, active low. Its release is synchronised to clk_ref by two flops |
| addr[3:0], wdata[7:0], wr | in | register bus, synchronous to clk_ref (section 3) |
| rdata[7:0] | out | registered read data (section 3) |
| div, wide | in | from pll_core (the divider's output, the PFD's wide flag). div is counted in its own clock domain by a Gray counter |
| en, ring_on, pfd_rst, cp_en, hold, preset[1:0], cal_up, cal_dn, trim[3:0], band[2:0], ndiv[4:0], div_rst_b | out | to pll_core's pins of the same function, bit for bit (preset[k] → preset<k>, trim[k] → t<k>, band[k] → b<k>, ndiv[k] → n<k>) |
| lock | out | 1 while locked (the same bit as STATUS bit 0) |
| cal_fail | out | 1 when calibration has failed and the loop is left open (STATUS bit 3, cause in CAUSE) |

### 2.3 How the two connect

```
 ref (50 MHz) ──┬──────────────────────────► pll_core.ref
                └──────────────────────────► pll_ctrl.clk_ref
 pll_ctrl: en ring_on pfd_rst cp_en hold preset[1:0] cal_up cal_dn trim[3:0] band[2:0]
           ndiv[4:0] div_rst_b ───────────► pll_core: same names (t, b, n, preset bits)
 pll_core.div, pll_core.wide ──────────────► pll_ctrl.div, pll_ctrl.wide
 SoC bus: rst_n, addr, wdata, wr ──────────► pll_ctrl;  rdata, lock, cal_fail ◄── pll_ctrl
 pll_core: lo_i_p lo_q_p lo_i_n lo_q_n ────► the receiver's mixers (20 fF each)
```

pll_core's logic inputs are referred to its own vdd. pll_ctrl must therefore drive them from the
same 1.8 V. The two parts are connected only in the logic bench (pll_ctrl in Icarus, closed
around the loop model) and, as fixed codes and steps, in the transistor benches. No run
simulates pll_ctrl's gates driving pll_core's transistors.

## 3. Register map

The register map comes from `rtl/regs.sv`. The bus is synchronous to clk_ref's rising edge.
A write takes addr and wdata at the rising edge where wr = 1, so hold wr high for one cycle per
write; a CTRL write with bit 2 set starts a recalibration on every cycle that wr stays high.
Reads are registered: rdata shows the register that addr selected at the previous rising edge,
from just after that edge. The logic bench drives the bus on falling edges, half a cycle (10 ns)
before the edge that takes it. Addresses 0xD … 0xF read 0, and writes to them do nothing.

| addr | name | access | bits | reset |
|---|---|---|---|---|
| 0x0 | CTRL | rw | 0 enable; 1 standby (taken only from locked: a request in any other state waits); 2 calibrate (write 1: recalibrate now; reads 0); 3 manual (band and trim from BAND, TRIM, no band search or trim); 7:4 read 0. A write sets all four bits at once, so keep enable = 1 when writing standby | 0x00 |
| 0x1 | NDIV | rw | 4:0 N, 8 … 16. Any other value, or wdata[7:5] ≠ 0, is refused: STATUS.NERR is set, the old N stays and the loop is not disturbed. A new N goes to n4 … n0 at the writing edge and recalibrates (in standby: at the wake). Writing the N already held does nothing | 0x10 (N = 16) |
| 0x2 | BAND | rw | 2:0 write: the manual band; read: the band driven now (during the band search, the band under test) | write 0; read 0 |
| 0x3 | TRIM | rw | 3:0 write: the manual trim; read: the trim driven now | write 3; read 3 |
| 0x4 | LOCKWIN | rw | 1:0 accepted error of the divider-edge count in a 32-cycle lock window (32 ± LOCKWIN) | 1 |
| 0x5 | STATUS | r, write 1 to clear bits 1, 4, 7 | 0 lock; 1 loss of lock (sticky); 2 cal_done; 3 cal_fail; 4 NERR, refused N (sticky); 6:5 recalibrations after loss of lock; 7 trim_sat: a trim saturated (sticky; its aim lay outside the DAC and the loop closed at code 0 or 15, or no gain was measured and the loop closed at code 3) | 0x00 |
| 0x6 | CAUSE | r | 2:0 cal_fail cause: 1 no band holds the channel; 2 no divider clock; 4 lock lost after three recalibrations. 3 is never raised | 0 |
| 0x7 | STATE | r | 3:0 sequencer state (section 4.2) | 0 |
| 0x8 | DCT | rw | 7:0 target calibration count difference (40 puts the crossover near 1.24 MHz) | 40 |
| 0x9 | VREGWAIT | rw | 7:0 reference cycles for vring to settle after the ring starts (section 4) | 10 |
| 0xA | DC | r | 7:0 last calibration count difference, low byte (13-bit two's complement) | 0 |
| 0xB | DCHI | r | 4:0 its high bits | 0 |
| 0xC | SETTLE | rw | 7:0 reference cycles from a preset, band or calibration step to the start of its 512-cycle count, so that vint has reached its preset (section 4.2); 0 and 1 both wait one cycle | 96 |

cal_done (STATUS bit 2) is set when a gain trim completes and cleared when a band search starts.
It is never set in manual mode.

## 4. Modes and their timing

All times are in reference cycles (Tref = 20 ns at 50 MHz). Each one names where it comes from:

- a **parameter** of the RTL (`rtl/seq.sv`, `rtl/freq_count.sv`, `rtl/band_search.sv`,
  `rtl/lock_det.sv`);
- a **register** default;
- the **logic bench**: `tb/run_logic.py` (2026-12-25), with pll_ctrl in Icarus around the loop
  model on the parameter sets that the model bench fitted at tt, ss 125 °C, ff −40 °C, ss
  −40 °C and ff 125 °C (`docs/runs/params_*.json`, made into `tb/params/` by
  `tools/gen_params.py`), every case starting with vint where power-up leaves it (0.7 … 1.4 mV,
  the model bench's preset run), so these are model figures;
- the **wake row**: the model bench, fitted at that corner.

Cycle counts of the sequence are read from the RTL. They count from the rising ref edge that
takes the register write.

### 4.1 Edges

en, ring_on, div_rst_b, preset, cal_up, cal_dn, band, trim and lock change just after a rising
ref edge. pfd_rst, cp_en and hold change just after a falling edge, so the loop opens and closes
half a cycle after the rising edge that decides it. The loop then closes with
div_rst_b already released on a rising edge, and the first comparison is the next rising ref
edge against the first div edge. The divider-edge counter is sampled on ref's falling edge,
10 ns from the rising edges that the PFD compares. This assumes a reference near 50 % duty.

After reset: en 0, ring_on 0, div_rst_b 0, preset 00, cal_up 0, cal_dn 0, band 0, trim 3,
ndiv 16, pfd_rst 1, cp_en 0, hold 1, lock 0, cal_fail 0. The logic bench's reset test checks in
Icarus that no output is unknown after reset, including with the divider stopped.

### 4.2 Start-up and calibration (CTRL.enable = 1)

| state (STATE) | what the core sees | duration | from |
|---|---|---|---|
| off (0) | everything off, loop open | until enable; en rises 2 cycles after the write | RTL |
| bias (1) | en = 1: bias, vint_buf, vreg on; ring stopped (dummy load on); preset = 01 from the same edge: vint leaves the 0.7 … 1.4 mV that power-up left on Cint and follows vmid up | 2000 cycles, 40 µs: vmid (the band search's preset) reaches 1 mV of its end 21.6 … 29.3 µs after en, with vint on it (the model bench's preset run from power-up at tt, ss 125 °C, ff −40 °C, ss −40 °C, ff 125 °C, 2026-12-25, schematic); vref_reg 1 % by 3.3 µs (`benches/blocks/bias_dc.sp`) | parameter BIAS_CYCLES |
| vreg (2) | as bias, preset 01 | 32 cycles, 0.64 µs (an estimate: no regulator start-up bench) | parameter VREG_CYCLES |
| ring (3) | ring_on = 1, preset 01 | VREGWAIT + 1 = 11 cycles, 0.22 µs | register VREGWAIT |
| band (4) | band search: divider running (released 2043 cycles, 40.9 µs, after en), loop open, trim 3. vint is preset to vmid for a binary search over the bands with both neighbours compared, then to vcal_lo and vcal_hi for the margin test (the channel inside the band with 10 % of its span to spare; if no band has that margin, the band with most room) | 611 cycles (12.2 µs) a count: SETTLE = 96 cycles (1.92 µs) for vint to reach its preset, 512 counted, 3 of hand-over. vint is within 0.066 mV of its preset when every count starts (at most 1.20 µs to 1 mV, the slowest step: vcal_hi → vmid at ss 125 °C; model bench's preset run, the same runs). At least 6 counts, 7 in the common case (86 µs), 2 more for each band the margin test steps to | parameters WINDOW; register SETTLE |
| close_nom (5) | divider and PFD held, vint preset to vmid | 16 cycles, 0.32 µs | parameter ALIGN_CYCLES |
| lock_nom (6) | loop closed at the nominal code 3 | until 4 good windows in a row (at least 128 cycles, 2.56 µs). With no lock in 64 windows (2048 cycles, 41 µs): recalibrate | lock_det parameters |
| trim (7) | hold = 1, PFD in reset, cp_en = 1. cal_up, then cal_dn, each counted over 512 cycles; the code is set from the difference | about 1222 cycles, 24.4 µs (two counts of SETTLE + 512 + 3) | parameter WINDOW, register SETTLE, 16-step search |
| close (8) | divider and PFD held, vint held at the lock point, trimmed code | 16 cycles, 0.32 µs | ALIGN_CYCLES |
| wait_lock (9) | loop closed | until 4 good windows in a row (at least 128 cycles) | lock_det |
| locked (10) | loop closed, lock = 1 | | |

A good window is 32 reference cycles in which the divider made 32 ± LOCKWIN edges and `wide`
was not seen. At cold start lock takes 4 good windows in a row, and after a wake 1. Loss of lock
is 2 bad windows in a row (64 cycles, 1.28 µs). It sets STATUS bit 1 and recalibrates from the
band search, at most three times. The fourth failure sets cal_fail with cause 4. The count of
recalibrations clears after 2047 cycles (41 µs) in lock. A divider that does not move for 64
cycles (1.28 µs) while it runs is "no divider clock" (cause 2): the wait starts again while the
divider is held, so the first count after its release is judged on the divider since then.

**From enable to lock, logic bench (model), cycles from the reference edge that takes the
CTRL write:** 8144 cycles (162.9 µs) at N = 16 on the tt set, 7920 (158.4 µs) at N = 12 on the
ss 125 °C set, 8400 (168.0 µs) at N = 16 on the ss −40 °C set, 7435 (148.7 µs) at N = 8 on the
ff 125 °C set and 7469 (149.4 µs) at N = 8 on the ff −40 °C set; of these, 2043 cycles are the
start-up states and about 4300 the band search's seven counts. A channel change from N = 16 to 8
in lock relocked in 5362 cycles (107.2 µs). In manual mode (band 0, trim 4), the band search and
the trim are skipped (ring → close_nom → wait_lock), and lock came 2511 cycles (50.2 µs) after
the write, 468 after the start-up states.

A cold start on transistors (the sequence from enable to lock with pll_ctrl driving pll_core)
has not been simulated (section 7); the preset run of the model bench holds the loop side's
part of it on transistors from power-up to the band search's last count.

### 4.3 Standby

Standby is taken only from locked. A request in any other state waits until lock.

| event (cycles after the write of CTRL = enable \| standby) | |
|---|---|
| +1 | state stby_enter (11) |
| +2 | lock falls; state standby (12) |
| +2.5 (falling edge) | loop open: pfd_rst = 1, cp_en = 0, hold = 1 |
| +3 | ring_on = 0: ring stopped, the regulator's dummy load on, output buffers off (outputs low); div_rst_b = 0 |

While in standby, en stays 1: the bias, vreg, vint_buf and the pumps' current sources keep
running. Band, trim and the held vint are kept. The large transmission gates' control vi is
grounded, with their PMOS gates at vring, so every gate is off and the park holds. The lock
detector is frozen. A new N written in standby is taken at the wake and
recalibrates.

Hold droop at ff 125 °C: +0.13 mV/ms, and droop over 1 ms plus start error 0.27 mV against the
8 mV budget (model bench's hold_ff125 and wake_ff125 runs, 2026-12-25, schematic with the ring
core extracted; +4.41 mV/ms before cint's preset gates became lvt devices, whose off current
from vmid, vcal_lo and vcal_hi is far smaller: `docs/failures/preset-slew.md`).

Standby power has not been given a figure. The regulator's dummy load replaces the ring's
current while the ring is stopped (about 2 mA from vring at tt, `analog/vreg.spice`), so standby
is meant for a fast wake, not for a low supply current. Off (enable = 0) turns the bias, vreg and
vint_buf off; the off-state current has not been simulated as a whole either.

### 4.4 Wake (CTRL.standby = 0)

| event (cycles after the write of CTRL = enable) | |
|---|---|
| +1 | state wake (13) |
| +2 | ring_on = 1: the ring starts and the dummy load goes off about 1.7 ns later. vi is first charged from cint's buffered copy of vint, then handed to vint about 20 ns later, so the restart takes almost no charge from Cint (+0.075 mV at tt, +0.141 mV at ff 125 °C; wake runs of the model bench's block benches, schematic) |
| +2 … +13 | VREGWAIT + 1 = 11 cycles (0.22 µs at the reset value 10) for vring |
| +13 | div_rst_b = 1 on a rising edge |
| +13.5 (falling edge) | pfd_rst = 0, cp_en = 1, hold = 0: loop closed; the first comparison is at +14 |
| then | lock after 1 good 32-cycle window |

| figure | value | run, source |
|---|---|---|
| wake row: from the wake request to the end of 32 cycles in a row within 300 ps, after 1 ms of standby, ff 125 °C | **0.80 µs** (limit 3) | model bench at ff 125 °C, CI run of f302d5f; model with droop from the hold bench |
| the same at tt (every channel, 0.66 … 0.82 µs) | 0.82 µs | model bench at tt, the same run (no row judges it) |
| lock flag after 1 ms standby, logic bench | 81 cycles (1.62 µs) on the ff 125 °C set | logic bench, 2026-12-25 (model) |

## 5. Electrical characteristics

The output is at 800 MHz (N = 16) unless a row says otherwise. "Bench" is the sign-off bench of
`signoff/pll.toml`, and the run is the clean-clone CI run of f302d5f (2026-12-25) unless named. In the
loop rows, "settling run" is the specification's two-run form: the loop side on transistors
from schematic and the oscillator side behavioural, fitted to that run's own characterisation on
the extracted core, run until settled. "Step run" is the whole loop on transistors (extracted
core), started in lock, with 16 steady cycles, then a 1 ns step and 10 cycles.

### 5.1 Rows of the specification

| row | limit | tt | ss | ff | ss −40 °C | ff 125 °C | source | bench, run |
|---|---|---|---|---|---|---|---|---|
| vco_low_end (MHz): slowest band at vint = vlo 0.75 V | ≤ 400 | 232.9 | 172.5 | 342.8 | | 373.2 (vco_low_end_hot) | extracted core | vco |
| vco_high_end (MHz): fastest band at vint 1.30 V | ≥ 800 | 1095.8 | 876.9 | 1401.2 | | | extracted core | vco |
| vco_high_end_cold (MHz) | ≥ 800 | | | | 887.3 | | extracted core | vco |
| band_overlap (%, of the narrower band's span) | ≥ 15 | 97.3 | 97.1 | 97.3 | | | extracted core | vco |
| bandwidth_low, bandwidth_low_cold, bandwidth_low_hot (MHz, least −3 dB over every channel at its kept band after trim) | ≥ 1.5 | 1.78 | 1.85 | 1.87 | 1.91 | 1.80 | model | model |
| bandwidth_high, _cold, _hot (MHz, greatest) | ≤ 2.5 | 2.18 | 2.10 | 2.25 | 2.34 | 2.29 | model | model |
| phase_margin, _cold, _hot (°, least, with the sampling delay) | ≥ 55 | 65.5 | 64.4 | 60.9 | 63.4 | 63.6 | model | model |
| wake (µs) | ≤ 3 | | | | | 0.80 | model, droop from the hold bench | model |
| jitter (ps rms, 10 kHz … 25 MHz) | ≤ 12 | 10.10 | | | | | model estimate from .noise and the impulse sensitivity function | model (jitter estimate) |
| jitter_stretch (ps rms, stretch) | ≤ 9 | **10.10, not met** | | | | | as jitter | model |
| lock_typical, lock_corners (cycles within ±300 ps at the end of the run) | ≥ 32 | 288 | 282 | 293 | | | settling run | loop (settle_<c>) |
| lock_count (cycles off N in one reference cycle, in lock) | ≤ 0 | 0 | 0 | 0 | | | extracted core | loop (step_<c>) |
| lock_correction (% of the step removed in 10 cycles) | ≥ 10 | 65.3 | 53.5 | 94.0 | | | extracted core | loop (step_<c>) |
| ref_spur (dBc) | ≤ −33 | −66.9 | −61.4 | −70.7 | | | extracted core | loop (step_<c>) |
| static_phase_error (ps, no trim) | ≤ 150 | 23.7 | 58.1 | 1.8 | | | settling run | loop (settle_<c>) |
| power (mW, in lock, 20 fF on each output) | ≤ 14 | 6.25 | (6.05, not judged) | (6.83, not judged) | | | extracted core | loop (step_tt) |
| model_agreement (% rms, 1 ns phase-step response) | ≤ 20 | 9.1 | 4.8 | 9.2 | | | model against the step run | loop |
| supply_jitter (ps pk-pk, 10 mV peak at 10 MHz on vdd) | ≤ 50 | 13.08 | 13.17 | 30.31 | | | extracted core | supply |
| supply_jitter_cold (ps pk-pk) | ≤ 50 | | | | 36.28 | | extracted core | supply |
| static_phase_error_mismatch (ps, 8 mismatch samples) | ≤ 150 | 87.5 (worst; 3.6 … 87.5) | | | | | schematic | pump (8 samples at tt) |
| quadrature (°, stretch, 10 mismatch samples) | ≤ 2 | **6.68, not met** (2.33 … 6.68) | | | | | extracted core | quad |
| logic_bench (failed checks) | ≤ 0 | 0 | | | | | logic, around the model | logic |
| logic_calibration_fail (flag) | ≥ 1 | 1 | | | | | logic | logic |
| logic_reset (unknown outputs) | ≤ 0 | 0 | | | | | Icarus | logic |
| flow_routed (violations after detailed routing) | ≤ 0 | 0 | | | | | routed logic | flow |
| flow_setup (ns, worst at slow and fast corners, 5 % derate) | ≥ 0 | 1.451 (slow: ss −40 °C 1.60 V) | | | | | routed logic | flow |
| flow_hold (ns, worst at slow and fast corners, 5 % derate) | ≥ 0 | 0.098 | | | | | routed logic | flow |
| project row model_agreement_small_step (% rms, 20 ps reference delay in lock) | ≤ 20 | 8.3 | | | | | model against the whole loop on transistors (extracted core) | loop (small_tt_step less small_tt_nostep) |
| project rows pfd_gain_linearity_int, _prop (charge per ps through ±50 ps over that away from zero) | 0.8 … 1.2 | 1.134, 1.102 | 1.134, 1.098 | 1.146, 1.086 | | | schematic | pfdgain |
| project rows preset_settled, _cold, _hot (mV, largest vint − preset when a count starts) | ≤ 1 | 0.012 | 0.065 | 0.002 | 0.054 | 0.002 | schematic | model (preset run) |
| project rows preset_count_shift, _cold, _hot (counts, band 0 at 800 MHz and band 7 at 400 MHz) | ≤ 1 | 0.007 | 0.022 | 0.002 | 0.031 | 0.003 | model over the preset run's vint | model |

Notes on the rows:

- **vco**: vp rests on vint through vint_buf in the deck, as in the loop. The band ends are at
  vlo = 0.75 V and 1.30 V. At the 800 MHz lock point (band 0) the vco bench printed Kvp / Kvi
  of 146 / 857 MHz/V (ss), 442 / 2399 (ff) and 310 / 1724 (ff 125 °C).
- **model rows**: every channel N = 8 … 16, at the band that the logic's band search keeps (its
  counts over vint's fitted preset trajectory), after the logic's trim. No trim saturated at
  any corner. Over every band that reaches a channel (the kept ones or not), the model gives
  1.66 … 2.36 MHz and at least 60.4° (unjudged). The fitted loop per corner is in
  `docs/loop_fitted.md`, and its parameters are in `docs/runs/params_*.json` (development runs
  of 2026-12-25, whose rows equal this run's). The model takes the pumps' DC currents; through
  ±50 ps of offset the detector and pumps give 0.92 … 1.03 (proportional) and 1.02 … 1.07
  (integral) of them (pfdgain bench, section 7).
- **jitter**: an estimate, because ngspice's devices are silent in a transient. The impulse
  sensitivity function comes from 20 small charge kicks in one transient, the device noise
  from .noise at the cycle's bias points, and the shaping from the loop fitted at tt. By
  source (ps rms): vreg 6.50, ring 5.83, bias 4.37 (through vref_reg into vring), ctl_comp's
  vi copy 1.76, vint_buf 1.56, pumps 0.99, ctl_comp's vp copy 0.40, reference 0.08, divider
  0.02, PFD 0.02. The divider and PFD terms are kT/C edge estimates, not simulated. The
  reference term is the stated profile of section 6.1. Runs gain_tt, isf_tt, ring_tt, ctl_tt
  and pump_tt, extracted core.
- **loop rows**: every settling run settled within its first 300 cycles (last-16-cycle means
  moved −0.1, −0.3 and −0.6 ps). Every step run started in lock, and its first error matched
  the settled offset (tt 25 against 24 ps, ss 58 against 58 ps, ff −20 against −2 ps, band 1).
  Each preset took its drift runs' own secant.
- **power** covers pll_core alone. The control logic's power has not been simulated; the plan's
  estimate is about 0.5 mW at 50 MHz.
- **logic rows**: 14 cases in `tb/test_pll_ctrl.py`, every one starting from the vint that
  power-up leaves (the preset run's vint_powerup_v). They cover cold start at N = 16 (tt),
  12 (ss 125 °C), 8 (ff 125 °C), 16 (ss −40 °C, also with SETTLE 16 written) and 8 (ff −40 °C,
  then a drift to 125 °C in lock); a channel change; 1 ms of standby and a wake; N = 7 and 17
  refused; a dead divider and one at 3 × rate; no band for the channel; divider edges within
  ±100 ps of ref; `wide` just above and below its threshold; a late and an early divider; bands
  overlapping by 15 %; manual mode with every register's reset value and readback; a trim above
  the DAC and one below it (locked at the clamped code, trim_sat set, cal_fail clear); three
  failed recalibrations (cal_fail, cause 4); and the reset test. The band search and trim are
  checked bit for bit against `model/cal.py` on the same counts.

### 5.2 Other figures (not rows)

| figure | value | source | run |
|---|---|---|---|
| core_fmax: band 0 at vint 1.3 V, ring core alone with four buffers (`signoff/ring_core.toml`) | 1091.7 MHz tt, 861.8 ss, 1391.1 ff | extracted core | CI run of f302d5f |
| extracted / schematic core frequency | 0.917 tt, 0.928 ss, 0.893 ff | extracted core against schematic | `docs/layout.md` |
| full transistor lock at tt, N = 16, from 1209 ps out of lock, run until settled | settled in 150 cycles (last-16-cycle mean moved 0.4 ps); 140 of 150 cycles within ±300 ps; count error 0; correction 73.7 %; spur −68.8 dBc; static phase error 31.1 ps; power 5.98 mW (with the matched dummy buffers) | extracted core, whole loop on transistors | `make lock MOST=150` (`tools/record_lock.sh tt 150`), 2026-12-22 22:54Z, 60 min 51 s wall (55.3 CPU-minutes for the full run), beside other runs; `docs/runs/lock_tt.txt` |
| PFD reset pulse (up / dn) | 203 / 200 ps tt, 241 / 242 ps ss, 162 / 159 ps ff, 218 / 213 ps ss −40 °C, 186 / 188 ps ff 125 °C; `wide` set by a 2 ns offset and not by 1 ns at all five | schematic | `benches/blocks/pfd_reset.sp`, development runs of 2026-12-25 |
| detector and pumps: charge per ps through ±50 ps over that away from zero (integral / proportional pump) | 1.13 / 1.10 tt, 1.13 / 1.10 ss, 1.15 / 1.09 ff, 1.08 / 1.16 ff 125 °C | schematic | pfdgain bench (project rows pfd_gain_linearity_*), `signoff sim` 2026-12-25 |
| model against transistors, 20 ps reference delay in lock, tt | 8.3 % rms (limit 20 %, project row model_agreement_small_step); share corrected after 5 cycles 52.1 % (transistors), 43.2 % (model) | extracted core, whole loop on transistors, and the model on the loop bench's own block runs | loop bench at tt (`signoff sim`, 2026-12-25 00:42 … 01:05Z); 30.7 % before the detector's mend |
| divider: clk to div, highest clock | 0.20 / 0.26 / 0.16 ns; 2.1 / 1.7 / 2.7 GHz (tt / ss / ff) | schematic | `analog/divider.spice` header, development runs |
| vint's usable range | vlo 0.75 … 1.30 V. Stepped down from 0.85 V at five corners, no band stops. The highest vint at which any band falls under 12.5 MHz (the ring frequency under which freq_count's no-clock time-out can fire at N = 16) is 0.625 V, at ss −40 °C, so vlo keeps over 100 mV | extracted core | `benches/blocks/vint_low_end.sp`, development runs of 2026-12-22 |

## 6. What the integrator provides

### 6.1 Reference

- 50 MHz, 1.8 V CMOS, into pll_core's `ref` (one kit buf_2 input) and pll_ctrl's `clk_ref`, the
  same net.
- The PFD compares rising edges. The logic also uses the falling edge: the loop opens and closes
  there, and divider counts are sampled there, 10 ns from the compared edges. Keep the duty near
  50 %. The benches use 100 ps edges through 50 Ω at 50 % duty; no other edge or duty has been
  simulated.
- The jitter estimate states the reference as a 50 MHz crystal oscillator with L(f) of
  −135 dBc/Hz at 1 kHz, −148 at 10 kHz, −155 at 100 kHz and −160 dBc/Hz from 1 MHz to 100 MHz
  (log-interpolated, `benches/jitter.py` REF_PROFILE). It gives 0.08 ps rms of the 9.76 ps. A
  noisier reference adds its own noise, multiplied by N and shaped by the loop (about 2 MHz
  wide).

### 6.2 Supply

- vdd 1.8 V ± 5 % (1.71 … 1.89 V at the corners) on one pin; the ring runs from the internal
  vring (≈ 1.45 V), which vreg makes from vdd.
- The specification's check on ripple is 10 mV peak at 10 MHz on vdd, with at most 50 ps
  peak-to-peak jitter at 800 MHz (rows supply_jitter and supply_jitter_cold: 11.29, 13.87 and
  27.89 ps at tt, ss and ff, 36.09 ps at ss −40 °C; supply bench, extracted core; each figure
  keeps the open loop's steady drift of 9 … 11 ps, so it bounds the ripple's own part from
  above). The block benches give vring ripple of 0.37 … 0.50 mV at tt, ss, ff and ss −40 °C for
  that ripple, within the plan's 0.6 mV (`benches/blocks/vreg_psr.sp`, schematic, after vreg's
  error amplifier moved to 0.785 V inputs; 0.81 mV at ss −40 °C before). vp ripple is 1.88 mV
  at vint 1.35 V, above vint's usable range, against 0.7 mV (`benches/blocks/vint_buf.sp`,
  schematic), an open budget on `signoff/pending`.
- Supply current in lock at tt: 5.89 mW / 1.8 V ≈ 3.3 mA (step_tt, extracted core).

### 6.3 Decoupling

The decoupling on chip, inside the IP:

| node | capacitance | where |
|---|---|---|
| vring | about 80 pF MOS decap, plus 200 fF wire estimate | `analog/vreg.spice` |
| vret (Rp‖Cp's return) | 34 pF MIM (4 × 8.5 pF) | `analog/vint_buf.spice` |
| vint | 40 pF MIM (Cint) | `analog/cint.spice` |
| vmid | about 10 pF MOS | `analog/bias.spice` |
| vcal_lo, vcal_hi, vref_reg | 1.8 pF, 1.8 pF, about 1 pF MIM | `analog/bias.spice` |

The IP holds no vdd-to-vss decoupling of its own, and every bench drives vdd from a source with
no series impedance. Provide vdd decoupling at the macro. No figure exists for a supply with
series impedance or a package.

### 6.4 Output loads

Each of lo_i_p, lo_q_p, lo_i_n and lo_q_n is designed for, and simulated with, 20 fF. The
output buffer's last inverter is sized for that load (`analog/buf_cml2cmos.spice`). Inside the
IP, lo_i_p also drives the divider's kit buffer. The outputs are low in standby. Quadrature
spacing under mismatch: 0.87 … 9.14° over 10 samples at tt against the stretch aim of 2°
(0.61° without mismatch; quad bench). The three outputs other than lo_i_p each drive a dummy kit
buffer equal to the divider's clock buffer on lo_i_p, so that all four see the same load
(0.45 … 0.56° of skew on lo_i_p without them; about 0.07 mW).

### 6.5 Register bus and control logic

- The bus is synchronous to clk_ref (section 3), with a one-cycle wr strobe. Reset is rst_n,
  asserted asynchronously and released on clk_ref.
- The setup and hold of the bus and of every path in pll_ctrl come from the routed flow at the
  slow and fast corners with a 5 % derate: setup slack 1.655 ns, hold slack 0.157 ns, no
  routing violation (flow bench, `signoff sim` 2026-12-22). The kit has no cell library at
  1.71 V or 125 °C: the flow's slow corner is ss −40 °C 1.60 V (slower than ss 100 °C there)
  and its fast corner ff at 1.95 V. After the flow: 3193 cells (fill and taps left out),
  32 166 µm² of cells, 46 % of the core.
- pll_ctrl is placed and routed by the kit's stock OpenROAD flow (`flow/run_flow.py`). Its
  outputs drive pll_core's logic pins at vdd levels.

## 7. Not met, not built, and limits of what was run

| item | state |
|---|---|
| jitter_stretch | 10.10 ps rms at tt against 9 ps (stretch: printed, gates nothing; model bench at tt, 2026-12-25, extracted core). The largest shares are vreg (6.50 ps), the ring (5.83 ps) and the bias through vref_reg (4.37 ps). No attempt on this row has been recorded yet |
| quadrature (stretch) | 9.14° worst of 10 mismatch samples at tt against 2° (stretch: printed, gates nothing): the four output buffers' delay mismatch (about 285 ps of delay, 4.9 ps sigma a buffer); the ring's own spacing stays within 0.57° (`docs/failures/quadrature-buffer-mismatch.md`) |
| budget: vreg noise | 6.50 ps of the jitter at tt against the plan's 3 ps |
| budget: bias noise | 4.37 ps at tt. With vreg and the ring the total is 10.10 ps against the plan's 8 ps |
| budget: vp ripple near the top of cp_prop's range | 1.88 mV at vint 1.35 V against 0.7 mV; not measured at 1.30 V |
| band search's 10 % margin at 400 MHz, ff | the 400 MHz channel (N = 8) keeps band 7 by the band search's fallback, without its 10 % margin, at ff −40 °C (6.1 % of the span) and ff 125 °C (2.2 %): band 7's bottom is too high there (model bench, 2026-12-25). A larger bank that held it cost the 800 MHz channel its margin at ss and was not taken (`docs/failures/band7-low-end-hot.md`). At tt, ss 125 °C and ss −40 °C every channel has it (least 28.6, 12.6, 12.0 %) |
| cp_int's low clamp against the lowest lock point | with the kit's mismatch the low clamp's σ is 41 … 67 mV (8 samples a corner), so some parts clamp vint above the 400 MHz lock point at ff (`docs/failures/clamp-offset.md`, `docs/runs/cp-int-clamp.md`) |
| cint's T-switch at ss −40 °C | at vint 0.9 V, 1.71 V, −40 °C the T-switch between cp_int and Cint is nearly off: the integral pump's charge a cycle settles over more than 13 cycles (the detector and pumps bench refuses its figure there; `docs/failures/pfd-gain-near-zero.md`) |
| the detector and pumps near lock | through ±50 ps of offset the pumps give 1.08 … 1.16 × their charge per ps away from zero (pfdgain bench; 2.1 … 2.8 × before the detector's mend), which is 0.92 … 1.03 × (proportional) and 1.02 … 1.07 × (integral) the pumps' DC currents that the model takes; with those gains the model's rows stay within 1.74 … 2.38 MHz and at least 58.8° (a model estimate, not a row). The dn side's charge per ps away from zero is 10 … 25 % above the up side's |
| band bank's off plates | the switched-off bottom plates have no DC path, so the ring's frequency remembers their history (about 0.35 %, 2.8 MHz at 800 MHz, band 0, tt) |
| vreg start-up | VREG_CYCLES (32 cycles, 0.64 µs) is an estimate; no regulator start-up bench has been run |
| full transistor lock | run at tt only (`make lock`, section 5.2), before the detector's mend; it takes over 30 minutes a corner, so CI uses the specification's two-run form at every corner |
| layout | only the ring core is drawn. The rest of pll_core is simulated from its schematics with estimated wire loads. Density and antenna rules are not run on the core |
| control logic on transistors | pll_ctrl has never driven pll_core's transistors in one run (section 2.3); the start-up's loop side (bias, cint's presets, vint_buf, the parked pumps) has, from power-up through the band search's presets (the model bench's preset run) |

## 8. Plots

![tuning curves](plots/tuning_tt.png)

*Tuning curves at tt: the eight bands' frequency against vint, vp at rest on vint, from the
model bench's tuning runs at vint 0.75 … 1.30 V (development run of 2026-12-25, `signoff sim signoff/pll.toml model --corner tt`; extracted core).
The shaded strip is 400 … 800 MHz.*

![lock transient](plots/lock_tt.png)

*Lock transient at tt, N = 16 (`make lock MOST=150`, 2026-12-22 22:54Z; extracted core,
whole loop on transistors; the detector as it was before its mend of 2026-12-25, not run
since). The phase error starts at 1209 ps, falls through zero at cycle 18
to about −130 ps and returns over the integral path's slow zero to a settled −31 ps by cycle
120 (the small dips at cycles 52 and 102 are the run's halts to set the reference's next
piece, `docs/failures/full-run-halt-kicks.md`). vint stays near 1.0185 V; vp rides on it with
the pumps' kicks. 140 of 150 cycles lie within ±300 ps.*

![phase noise by source](plots/phase_noise_tt.png)

*Phase noise by source at 800 MHz, tt, closed loop: the model bench's jitter estimate (runs
op_tt, isf_tt, gain_tt, ring_tt, ctl_tt and pump_tt of the development run of 2026-12-25,
`signoff sim signoff/pll.toml model --corner tt`; extracted core; 10.10 ps rms in all). An estimate from .noise and the impulse sensitivity function, not a
measured spectrum.*

![ring core layout](plots/ring_core_layout.png)

*The drawn ring core, 65.6 × 72.0 µm, from `tools/layout_png.py` (KLayout, the kit's layer
colours); floorplan and extraction in `docs/layout.md`.*

![control logic layout](plots/pll_ctrl_layout.png)

*pll_ctrl after the kit's stock OpenROAD flow: the picture is made with the flow's run
(flow bench, 2026-12-22; metal layers only).*

## 9. Where to read more

Blocks and ports: `docs/blocks.md`. Loop values and the fitted loop: `docs/loop.md`,
`docs/loop_fitted.md`. The drawn core: `docs/layout.md`. Recorded runs: `docs/runs/`. Design
findings and what answers each: `doc/design_review.rst`. Design failures met:
`docs/failures/`. Open items: `signoff/pending`.
