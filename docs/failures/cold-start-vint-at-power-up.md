# The band search's first count started from the level power-up left on vint

**Seen:** a cold start from power-up at tt (1.80 V, 27 °C), N = 16, with pll_ctrl at its reset
values and CTRL written to enable: pll_ctrl ended in state 14 (fail) with cal_fail set and cause
2 ("no divider clock"); the loop never closed. A CTRL.calibrate write after the failure locked,
because vint was then where the failed attempt had left it.

**Cause:** two, both in the logic.
- Nothing set vint before the band state: through the bias, vreg and ring states hold was 1 and
  preset 00, so Cint kept the 1 … 5 mV that power-up left on it (pll_loop on transistors, 20 ns
  and 100 µs vdd ramps, tt, ss, ff, ss −40 °C, ff 125 °C). The band state's first preset then
  connected vmid to an empty 40 pF: vmid fell from 0.894 V to about 0.24 V by charge sharing with
  its own decoupling and its buffer slewed vint at about 0.8 V/µs; with the ring core extracted,
  band 4, vint was 0.36 V 280 ns after the preset, the ring started near 0.49 V (about 470 ns) and
  the first div edge came 678 ns after div_rst_b rose.
- freq_count's div_dead had been set since reset, because the divider was held until the band
  state, and cleared only when a div edge reached the reference domain; a count that starts
  while div_dead is set gives up at once. So the first count failed unless a div edge came
  within the wait before it (SETTLE, 16 reference cycles then) of the divider's release.

**Fix (rtl/seq.sv, rtl/freq_count.sv, rtl/pll_ctrl.sv):**
- seq drives preset = 01 (vmid) in the bias, vreg and ring states, from the edge on which en
  rises: vint follows vmid up through the bias's start-up (BIAS_CYCLES, 40 µs), so the band
  search's first count starts with vint at vmid.
- freq_count's time-out counts only while the divider runs: its idle counter is held at 0 while
  div_rst_b is low (new input div_run), so the first count after a release is judged on the
  divider since the release, and a divider that stays dead still times out TIMEOUT = 64 cycles
  after it.

**Runs:**
- `tests/test_logic_startup.py` (pll_ctrl in Icarus under cocotb, a divider at fref whose first
  edge comes a set time after div_rst_b rises, SETTLE written to 16, 2026-12-24), on the RTL of
  commit 61b914e and on the RTL as it is now:

| | 61b914e | now |
|---|---|---|
| preset pins at vmid from en to the first count's end | no: 00 for the 2043 edges before the band state | yes |
| edges from en to div_rst_b | 2043 | 2043 (BIAS_CYCLES + VREG_CYCLES + VREGWAIT + 1) |
| first div edge 320 ns after release | counted | counted |
| 330, 400, 677, 1200 ns | cal_fail, cause 2 | counted |
| 1400 ns (over 64 cycles of a running divider) | cal_fail, cause 2 | cal_fail, cause 2 |

- Synthesis (`make synth`, 2026-12-24): 2710 cells, 24 124 µm², no latch (the RTL of 61b914e:
  2721 cells, 24 071 µm²). The stock OpenROAD flow (`flow/run_flow.py`, 2026-12-24): routed with 0
  DRC violations, worst setup slack 1.451 ns and hold slack 0.098 ns at the slow and fast corners
  with a 5 % derate.
- The logic bench (`tb/run_logic.py`: pll_ctrl in Icarus around the loop model), every case
  now starting as a chip does after power-up, with vint at the level the model bench's preset
  run found on Cint at en (0.74 … 1.36 mV over the five corner-temperatures; parameter sets
  from development fits of 2026-12-24), and the model's ring taken as stopped below vlo − 0.1 V:
  on the RTL of 61b914e the cold starts at tt (N = 16), ss 125 °C (N = 12), ff 125 °C (N = 8)
  and ss −40 °C (N = 16) each ended in cal_fail with cause 2 at the band search's first count
  (status 8, no lock in 30 000 cycles); on the RTL as it is now each locks, and every count
  equals the count with vint settled at its preset within 1.5.
