Design review table
===================

The project's one review table: each finding of the reviews of the plan (R1 … R8, the two
cases of the second review of the plan), of the first loop on transistors (L1 … L7) and of the
loop on the drawn core (M1 … M3) and of the CI work and vint's buffer (N1 … N3), what it
changed, and the test, bench or run that answers it.
Runs are named as the benches print them; figures say whether they come from the model, the
transistor schematic, or the extracted layout. The ring core (four ring cells, eight band
banks) is drawn (``docs/layout.md``) and every transistor bench simulates its extraction; every
other block is simulated from its schematic. Where a state below gives a schematic figure, it
is the figure of its time, before the core was drawn. What is not met or not built stands in
``signoff/pending`` with its reason.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 18 32 30 20

   * - finding
     - built in
     - answered by
     - state
   * - R1 the limit is the closed-loop −3 dB bandwidth, not the crossover
     - loop values from the measured gains (``docs/loop.md``); ``model/linear.py`` computes the
       −3 dB bandwidth of G/(1+G), the crossover and the margin with the sampling delay and
       ctl_comp's pole
     - rows bandwidth_low, bandwidth_high, phase_margin (model bench, every corner);
       ``tests/test_model_linear.py``: a loop whose −3 dB bandwidth and margin are worked by hand
     - bandwidth and margin rows printed at every corner and at ss −40 °C and ff 125 °C by the model bench on the extracted core; bandwidth_low at ss (1.04 MHz), bandwidth_high at ff (3.03 MHz) and the ss −40 °C high-bandwidth and margin rows missed (clean-clone CI run of dadd327): pending, cause M1
   * - R2 the gain trim measures Kvp·Ip·Rp/N
     - cp_prop's calibration mode (Ip/4 into Rp); ``rtl/gain_trim.sv`` and ``model/cal.py``
       ``trim_code`` (512-cycle counts, the code computed for the channel's N, cal_fail outside
       the DAC)
     - logic bench cases cold start N = 8, 12, 16 (band and trim equal to ``model/cal.py`` on
       the same counts); model rows after the logic's trim at every corner
     - built and checked bit for bit (logic bench, 0 failures); a trim outside the DAC clamps the code, closes the loop and sets ``trim_sat`` (M2); the DAC's range falls short at the ends (ff N = 8, ss N = 16): bandwidth rows pending, their cause is M1
   * - R3 VCO range margin at ss 125 °C, ff −40 °C and after extraction
     - band plan from measured tuning curves, 12 fF estimated wire on each ring node
     - rows vco_low_end, vco_high_end, vco_high_end_cold, band_overlap (vco bench)
     - met at every corner on the extracted core (vco bench, clean-clone CI run of dadd327): bottom 220.6 MHz at ff, top 835.4 MHz at ss 125 °C, 848.6 MHz at ss −40 °C, overlap ≥ 97.8 % (on the schematic before: 266, 894, 935 MHz)
   * - R4 regulator headroom, supply ripple through vmid
     - vreg: a native NMOS follower with a vdd-referenced driver; vmid filtered and buffered, and
       no longer on vp (vp rests on vint_buf's vret, M1); ``benches/blocks/vreg_psr.sp``; the
       supply bench ``benches/supply.py``: bias, vint_buf, cp_prop with its own Rp ∥ Cp, cp_int
       and cint locked between pulses (no source on vint or vp), pll_osc less its divider on
       the extracted core,
       10 mV at 10 MHz on vdd through 0.5 Ω, vint for 800 MHz in band 0 found by its own runs;
       the TIE (least-squares line removed) in ``benches/supplymeas.py``,
       ``tests/test_supplymeas.py``
     - rows supply_jitter, supply_jitter_cold (supply bench)
     - supply bench built; ``signoff sim signoff/pll.toml supply`` at each row's corner,
       2026-12-22 22:16Z, extracted core, each run at 799.4 … 800.6 MHz from its own search
       (its second pair of runs at the ripple run's step): tt 13.24 ps, ss 125 °C 15.45 ps,
       ff −40 °C 27.28 ps (met); ss −40 °C 50.55 ps against 50 (the 10 MHz tone 21.37 ps peak,
       107.5 MHz/V of vdd against the budget's 60; vring 0.87 mV against 0.6; a steady
       frequency ramp of the open loop 9.42 ps of it): supply_jitter_cold not met, through
       vreg's rejection at ss −40 °C; pending, no mend tried yet
       (docs/failures/supply-ripple-cold.md). The tt and ff runs printed no figure under the
       bench's first settling rule (a parabola over 10 ps refused: 11.3 and 10.9 ps of steady
       ramp); their figures are the same runs' waveforms measured with the present rule
   * - R5 wake: load step, unparked PFD, unpinned first divider edge
     - vreg dummy load (ring_on); pfd_rst through standby; the divider's first edge N clock
       cycles after div_rst_b; ``rtl/seq.sv`` wake order (ring on, vreg wait register,
       div_rst_b on a rising ref edge, pfd_rst, cp_en, hold on the next falling edge)
     - wake row (model bench at ff 125 °C, wake and hold benches in ``benches/blockfit.py``);
       logic bench case "1 ms standby and wake, no loss-of-lock flag"
     - wake met: 1.44 µs at ff 125 °C (model bench on the extracted core, clean-clone CI run of dadd327); logic bench wake case passes
   * - R6 lock detector sampling, standby
     - ``rtl/freq_count.sv``: free-running Gray counter on div with asynchronous reset, sampled
       on ref's falling edge; ``rtl/lock_det.sv``: 32 ± 1 accepted, frozen and masked in
       standby and calibration, one good window after a wake; ``wide`` caught by a toggle flop
       and kept until the window is judged
     - logic bench cases: div edges within ±100 ps of ref, standby and wake with no loss-of-lock
       flag, ``wide`` just above and below its threshold
     - met: logic_bench 0 failures (logic bench)
   * - R7 dead or overrun divider, X at reset
     - time-out in the ref domain sets cal_fail "no div clock"; asynchronous reset in the div
       domain; divider maximum ≥ 1.2 × the fastest band's top; recalibration on loss of lock at
       most three times
     - logic bench cases dead divider, divider at 3 × the rate, three failed recalibrations;
       reset test in Icarus (logic_reset); div_fmax_margin printed by the model bench
     - met: logic_reset 0 unknown outputs, logic_calibration_fail 1
   * - R8 the whole transistor loop within CI time
     - ``make lock`` records the full form; CI's loop bench uses the specification's two-run
       form where the full form takes over 30 minutes a corner
     - ``docs/runs/lock_tt.txt`` (run time), the README's CI time
     - the full form takes 60 min 25 s at tt (``make lock``, run full_tt of the loop bench of
       commit 133d3ba, 36 of 50 cycles locked; ``docs/runs/lock_tt.txt``), over the 30 minutes a
       corner, so CI's loop bench uses the two-run form; CI's time and where it goes are in the
       README (clean-clone CI run of dadd327: 63 min 16 s in all, the loop bench's chain at ff 47.2 minutes)

Second review of the plan (cases)
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 25 15 35 25

   * - case
     - held?
     - rule taken
     - answered by
   * - 1 A late divider edge is not seen by the lock detector
     - yes
     - ``wide`` is caught by a toggle flop on its rising edge, synchronised into the ref domain
       and kept until the 32-cycle window is judged; a window with ``wide`` seen is bad
     - logic bench cases "late divider" and "early divider" with real edge timing; the planted
       fault ``tests/faults/logic_wide_level_sampled.patch`` (the level sampled on ref's rising
       edge) is caught by them
   * - 2 Band search refuses channels that the oscillator covers
     - yes
     - the 10 % margin is a preference; otherwise the band that holds the channel with most
       room; cal_fail only when no band holds it (``model/cal.py`` ``band_search``,
       ``rtl/band_search.sv``)
     - logic bench case "two bands overlapping by 15 %, channel in the overlap";
       ``tests/test_cal.py``

Review of the first loop on transistors
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 18 32 30 20

   * - finding
     - built in
     - answered by
     - state
   * - L1 the hold bench misses the largest leak; 20 mV of droop fails the wake row
     - ring_vco holds vi at cint's buffered copy of vint (``vcopy``, the follower's output
       ``fo``) while the ring is stopped, so the restart shares no charge; the hold bench holds
       cint, ring_vco stopped and both parked pumps on vint
     - hold and wake benches in ``benches/blockfit.py``; wake row at ff 125 °C
     - restart moves vint by +0.075 mV at tt and +0.141 mV at ff 125 °C (was −5.2 and −5.35 mV); droop over 1 ms plus start error 4.56 mV at ff 125 °C against 8 mV (clean-clone CI run of dadd327: hold_ff125, wake_ff125, extracted core); wake 1.44 µs
   * - L2 ctl_comp alone spends the jitter budget
     - ctl_comp's devices at many times the area at the same W/L, a capacitor from vi_b to vring
     - jitter row with its table of contributions by source (model bench, tt)
     - both ctl_comp copies 1.66 ps rms at tt on the extracted core (vi copy 1.61, vp copy 0.40 ps, in quadrature) against 2 ps; jitter 9.10 ps rms against 12 (stretch 9 missed by 0.10 ps: ring 5.38, vreg 5.24, bias and vmid 4.81 ps); jitter bench at tt, clean-clone CI run of dadd327
   * - L3 the step run is not started in lock; the full lock does not hold
     - the step and full runs are preset from the closed loop's own drift (short closed runs,
       a secant on vint, vp from the settled mean); the first error is printed; 16 steady
       cycles before the step; every closed run halts after its divider's first edge and
       places its own reference from its own divider and oscillator (``closed_run``), so no
       run is placed from another's edges
     - step_<c>'s first error at every corner; ``make lock`` (``docs/runs/lock_tt.txt``)
     - step runs start in lock at every corner (first error against the settled offset: tt 26 against 27 ps, ss 32 against 36 ps, ff 13 against 20 ps; clean-clone CI run of dadd327, extracted core); ``make lock`` at tt holds 36 of 50
       cycles, first error 1199 ps, no swing (run full_tt, 18:03Z, 60 min 25 s, loop bench of
       commit 133d3ba, extracted core; ``docs/runs/lock_tt.txt``)
   * - L4 the ss loop stops on a solver artefact
     - every run starts from the node voltages of a supply ramp (ramp_<c>), with the bias,
       regulator and vring taken from the characterisation's solved point (the ramp's 3 µs
       leave the bias's filters part-way up); the closed runs take their guesses from op_<c>,
       pll_core's own operating point in their starting state, so Newton starts on a solution; every run refuses an operating point in
       which a supply takes in current or a node lies outside the rails
       (``docs/failures/loop-ss-operating-point.md``)
     - every loop row printed at ss
     - every loop row prints at ss (427 locked cycles, count 0, correction 44.8 %, −78.1 dBc, static phase error 38.4 ps (settled at 450 cycles), 5.44 mW, model agreement 8.4 %; clean-clone CI run of dadd327, extracted core)
   * - L5 the extracted ring may miss 800 MHz at ss
     - one ring cell drawn and extracted first (ratio 0.922 at ss 125 °C with the schematic bank
       and 12 fF nodes, 0.895 with the drawn bank: band 0's top near 830 MHz); the core then
       drawn with each node's wiring at about 3.4 fF (the schematic estimated 12 fF), which gave
       the speed back, so bank and cell were not rebalanced (``docs/layout.md``)
     - the core bench on the extracted core (core_fmax) and the vco rows on it; the recorded
       extracted-to-schematic ratio per corner
     - core_fmax met on the extracted core: 1091.7 / 861.8 / 1391.1 MHz at tt / ss / ff, ratio
       to the schematic 0.917 / 0.928 / 0.893 (``signoff run signoff/ring_core.toml``, 00:53Z);
       vco bench on the drawn core (CI run of commit ac78258): band 0's top 835.4 MHz at ss
       125 °C, 848.6 MHz at ss −40 °C, 1052.0 MHz at tt, 1351.1 MHz at ff; band_overlap
       ≥ 97.8 %
   * - L6 the bank sets little of the range; settled figures
     - the plan's Kvi budget is withdrawn; the settling run runs until settled and prints its
       last-window drift; noise and offsets budgeted at the measured gains
     - settle_<c> (drift printed); the model's rows with the gains fitted at each corner
     - settle_<c> prints its last-window drift and slope and runs in up to three stages (150, 300, 450 cycles) until settled (clean-clone CI run of dadd327: tt and ff settled at 150 cycles, ss at 450); a run that has not settled prints no static phase error; budget_kvi withdrawn
   * - L7 at ss the proportional gain collapses and the trim runs out
     - cp_prop's DAC re-centred: Ip = (3 + code) units, code 0 … 15, code 3 the nominal 64 µA;
       gains taken at the lock point (the trim runs with vint held where the loop locked); the
       vco bench prints Kvp at the 800 MHz lock point
     - bandwidth_low, bandwidth_high, phase_margin at every corner with the trim code of each
       case printed (model bench)
     - DAC 0.5 … 3 × built; the model's tables give the Ip each kept band and channel needs, out of reach at ff N = 8 (0.36 ×) and ss N = 15, 16 (3.4 ×, 4.6 ×) on the extracted core; L7's cause was wrong (M1); pending with three attempts (docs/failures/trim-range.md)
   * - smaller items
     - vreg_psr.sp loads vmid with cp_prop's Rp ∥ Cp; the regulator is named a native NMOS
       follower; ``pll_core`` split into ``pll_loop`` and ``pll_osc``; the PFD's shortest pulse
       at ff and the regulator's wake dip
     - ``benches/blocks/vreg_psr.sp``, ``benches/blocks/pfd_reset.sp``,
       ``benches/blocks/vreg_step.sp``
     - vreg ripple 0.22 mV tt, 0.29 mV ss, 0.82 mV ss −40 °C against 0.6 mV (pending); PFD pulse 151 … 249 ps at every corner; wake dip 1.9 … 6.0 mV (vreg_step) against 20 mV

Review of the loop on the drawn core
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 18 32 30 20

   * - finding
     - built in
     - answered by
     - state
   * - M1 vp rests at the bias's fixed vmid while vint roams 0.6 … 1.3 V, so Kvp/Kvi is near
       the TGs' width ratio only where vint = vmid, and no DAC width covers the trim's need
     - built: ``analog/vint_buf.spice`` (benches/blocks/vint_buf.sp, every budget line met at
       tt, ss, ff, ss −40 °C) is wired in ``analog/pll_loop.spice`` as Rp‖Cp's return, so vp
       rests at vint, and in every deck that holds cp_prop; the model's proportional state is
       vp − vret and its tuning table f(band, vint, vp − vint); vint's range raised to 0.75 …
       1.30 V (N1); cp_prop over vp 0.60 … 1.35 V (N2); cp_int's Ii 2.4 µA (0.6 ×, the
       integral path's gain being Kvi + Kvp); ctl_comp kept with its reason
       (docs/failures/ctl-comp-slope.md). The cause that ``docs/failures/trim-range.md`` gives
       first (the large gate's share of the conductance, L7) was wrong; the note says so
     - bandwidth_low, bandwidth_high, phase_margin at every corner and in the ``_cold`` and
       ``_hot`` rows (model bench); Kvp/Kvi at the lock point in the vco bench's output
     - met in the model bench at every corner with no trim saturated (run ``signoff sim
       signoff/pll.toml model`` of 2026-12-22 16:42Z with Ii 2.8 µA: −3 dB 1.81 … 2.37 MHz,
       least margin 58.1° at ff, 60.4 … 64.8° elsewhere; with 2.4 µA the model puts every
       corner's least margin at 60.5° or more); Kvp/Kvi at 800 MHz 0.18 (ff −40 °C) and 0.19
       (ss −40 °C), vco bench; the clean-clone CI figures are in the README
   * - M2 a trim outside the DAC left the loop open while the rows judged it closed at the
       clamped code
     - ``rtl/gain_trim.sv`` and ``rtl/seq.sv``: a trim outside the DAC clamps the code, closes
       the loop and sets ``trim_sat`` (STATUS bit 7, sticky, cleared by writing 1), cause code
       kept, no cal_fail; cal_fail stays for no band, no divider clock and three failed
       recalibrations. ``model/cal.py`` ``trim_code`` states the clamp once; ``model/rows.py``
       judges the clamped loop and prints ``trim_saturated``
     - logic bench cases "trim out of range" (the loop locked at the clamped code, trim_sat
       set, cal_fail clear) and "trim below the DAC"; ``tests/test_gain_trim_rtl.py``;
       ``tests/test_cal.py``
     - built: the logic bench passes its 12 cases, the reset test among them (clean-clone CI run of dadd327); the model's tables count the clamped cases: 0 at tt, 2 at ss, 1 at ff, 2 at ss −40 °C, 0 at ff 125 °C
   * - M3 the sign-off took 101 minutes of CI's 120 and reached that only by the model and
       loop benches sharing one fit
     - shared_fit removed; each bench runs only what its own rows need: the vco bench each
       band's two ends and band 0's points around 800 MHz (18 runs a corner instead of 40), the
       model bench the tuning tables in passes at fixed vp and the block values of the fit,
       the loop bench its own characterisation, operating point and block runs for the
       model's answer to its own step. Closed runs place their own reference (no align run);
       shorter scan, band and drift runs; the divider released at 60 ns instead of 100 ns;
       CI starts pll.toml's sign-off as soon as the core is drawn, with the tests beside it
       at a lower priority, and prints every ngspice run's wall and CPU time
       (``tools/ci_times.py``); ``docs/failures/ci-time.md``
     - ``tests/test_bench_isolation.py`` (no bench's code reaches outside its own run folder,
       with ``tests/cases/bench_reads_another_folder.py.txt`` as the case it must catch); the
       README's CI table
     - the isolation test passes; the circuit fault aimed at the model bench (``tests/faults/cint_follower_gate_on_vint.patch``, wake row) is in ``signoff/pll.toml`` and caught, beside the logic fault; CI took 63 min 16 s on a clean clone (run of dadd327), over the 60 minutes aimed at: bound by its CPU (about 490 CPU-minutes on 8 cores), ``docs/failures/ci-time.md``; ``ci_time`` in ``signoff/pending``
   * - smaller items
     - the phase-noise plot and its table come from the model bench's jitter run on the
       extracted core (``make plots`` takes ``phase_noise_tt.png`` from the run folder);
       ``docs/runs/lock_tt.txt`` says which loop bench made it; the settling run's late climb
       at tt was a tolerance artefact (``docs/failures/settle-tt-late-climb.md``: at
       reltol 1e-3 the last cycles climbed from 31 to 40 ps, at 1e-4 the error stays flat
       at about 27 ps), so the settling run runs at reltol 1e-4 and calls itself settled only
       with a flat last window; vp_b in standby and the ss lock point's distance from cp_int's
       clamp are not taken further here; the netlists' comment histories are not yet moved
       into ``docs/failures/``
     - the jitter row's plot, ``docs/runs/lock_tt.txt``, settle_<c>
     - phase-noise plot from the extracted core's run (jitter 9.10 ps, the plot's title names its runs); ``docs/runs/lock_tt.txt`` is of the loop bench of commit 133d3ba, after cp_int's follower was mended; settle_tt settles at 27.0 ps (clean-clone CI run of dadd327)

Review of the CI work and vint's buffer
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 18 32 30 20

   * - finding
     - built in
     - answered by
     - state
   * - N1 with vp resting on vint the ring stops at vint's low end, where the band search
       presets vcal_lo
     - vint's usable range vlo … 1.30 V, vlo = 0.75 V: no band stops down to 0.45 … 0.5 V, it
       slows (a decade per 100 mV below 0.65 V at ss −40 °C); the highest vint at which a band
       falls under 12.5 MHz is 0.625 V (ss −40 °C), so 0.725 V keeps 100 mV to spare and 0.75 V
       was taken; ``benches/pllmeas.py`` holds the range once; the bias's vcal_lo
       (0.752 … 0.764 V over five corners), cp_int's low clamp (from the reference current into
       a resistor of Rref's kind, 0.744 … 0.753 V, no longer a ratio of vdd), the model
       bench's tuning grid (0.75, 0.9, 1.05, 1.2, 1.3 V, its schedule measured again) and the
       vco bench's band ends start at vlo
     - ``benches/blocks/vint_low_end.sp`` (every band stepped down from 0.85 V at five
       corners); the vco rows:
       vco_low_end is band 7 at vlo, the case to watch at ff
     - met: band 7 at vlo runs 343 MHz at ff −40 °C (row: at most 400), band 0 at 1.30 V
       888 MHz at ss −40 °C and 1401 MHz at ff −40 °C, adjacent bands overlap by 97 % or more
       (vco bench, ``signoff sim`` at ss −40 °C and ff, 2026-12-22, extracted core);
       ``docs/failures/vp-on-vint-low-end.md``
   * - N2 cp_prop's range: the earlier mend's pumps run at ff 125 °C did not settle
     - the pumps run at ff 125 °C as the test: the CI run's reading was the bias ladder on the
       kit resistor's non-physical point (now clamped, ``XCLF``, ``XCLN``), and the mend's own
       drift came from the disabled DAC groups' cascodes turning on from their drains (their
       gates now go to the rails); calibration copy with a cascode per group; park switches
       smaller; range 0.60 … 1.35 V
     - benches/blocks/cp_mismatch.sp at five corners; the model bench's pumps run at ff 125 °C
       at vp 0.7, 0.9 and 1.3 V; benches/blocks/pfd_reset.sp with the new load
     - met: mismatch ≤ 1.11 %, vdump − vp within −8.9 … +7.1 mV at every corner; the pumps run
       settles (code 3: 77.026 then 77.025 µA); the PFD's reset pulse 189 / 179 ps at tt and
       239 / 234 ps at ss, skew ≤ 10.6 ps (``docs/failures/cp-prop-vdump-follower.md``)
   * - N3 docs pointed at branches that are not in the project
     - the README, ``docs/failures/vp-on-vint-low-end.md``, ``docs/failures/cp-prop-vdump-follower.md``
       and ``signoff/pending`` name no branch: each trial's figures and the netlist lines that
       differ stand in its note (the trial wiring's two lines are the ones ``analog/pll_loop.spice``
       now holds; the cp_prop mend is in the history as commit fd2c6bc and on the main line again)
     - ``git grep -i branch`` finds no branch named in a project file
     - done


Review of the finished brief and after
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 18 32 30 20

   * - finding
     - built in
     - answered by
     - state
   * - P1 counts before vint reaches its preset
     - vmid preset from en; SETTLE 96; faster followers; time-out from divider release
     - preset rows (model bench), logic bench from power-up
     - met: ≤ 0.066 mV at every count's start
   * - Detector gain doubled near lock
     - PFD drivers and flip-flops sized for full swing on the shortest pulse
     - pfd_gain_linearity_* rows; 20 ps step row
     - met: 1.08 … 1.16; 8.3 %
