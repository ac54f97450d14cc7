#!/usr/bin/env python3
"""The model bench's block benches: the loop model's parameters from transistor runs at one corner.

`fit(env, folder)` runs the benches below on the schematic (every deck includes the kit header
and the leaf cells that signoff supplies, $SIGNOFF_HEADER and $SIGNOFF_NETLIST, and the parents
from analog/; nothing ideal sits in or between the IP's blocks: logic codes come through kit
buffers, clocks through 50 ohm and kit buffers with real edges, every block drives its next
stage) and returns the loop parameters as a JSON-serialisable dict (model/ `Params.from_dict`).
Runs, each named in the dict's "runs":

  ramp_<corner>   the loop bench's supply ramp (lp.ramp: pll_core in standby, every node from
              0 V): its end state is every other deck's starting guess (RAMP_STATE).
  tune_<c>_v0750 ... tune_<c>_v1300   the oscillator as in the loop (bias, vreg, ring_vco,
              four buffers with 20 fF, the divider's kit buffer on lo_i_p), one run a vint,
              every band x vp - vint = 0, +0.1, -0.1 V (vp = vint + dvp: in the loop vp rests on
              vint through vint_buf; TUNING below); then a sixth at the lock point, beside the
              wake run.
  pumps_<c>   two copies, each with a bias and a vint_buf whose input is a bench source for
              vint at PUMP_V and whose vret is cp_prop's Rp || Cp return. A: cp_prop with up
              or dn held on and vp held at PUMP_V by a source: current into vp per trim code,
              less the current with both off (near zero: only vint_buf's offset over Rp);
              cp_int likewise (vcp held at PUMP_V). B: cp_prop in calibration mode (cal_up or
              cal_dn, vp on its own Rp || Cp): vp - vret per code. One transient (a DC
              operating point a code took minutes with gmin stepping).
  filter_<c>  Rp and Cp from the admittance between vp and vret at 5 MHz (cp_prop parked, a
              test current into vp; vint_buf's input on cint's vint); Cint from a 10 uA,
              200 ns charge into vint, hold = 1.
  pfd_<c>     ref and div aligned through 50 ohm and kit buffers, both pumps as load (Rp || Cp
              on vint_buf): the up and dn pulse width (the reset delay).
  div_<c>     the divider at N = 16, clocked from a kit buffer (lo_i_p's stand-in) through the
              divider's own kit buffer: oscillator cycles from div_rst_b's rise to the first
              div edge, and the edge-to-edge latency.
  fmax_<c>    the divider's highest clock at N = 16 (benches/blocks/divider_fmax.sp's pass
              test, by bisection).
  ctl_<c>     ring_vco at the lock point (operating point with en = 1), small signal from vp
              (at rest on vint) to the small TGs' PMOS gate vp_b: ctl_comp's pole on the vp
              path.
  hold_<c>    standby on vint (review L1): cint (hold = 1), ring_vco stopped (vi grounded,
              its T-switch's middle node on cint's follower copy), both pumps parked, vint_buf
              (on in standby, its input gate on vint, Rp || Cp on its vret), bias and
              regulator; vint at the lock point; droop as a slope over 5 ... 20 us, and the
              follower's tracking fo - vint.
  wake_<c>    pll_core from standby at the lock point (band and vint from the tuning table):
              ring_on rises, the divider is released on a rising reference edge 55 ns later;
              vring's dip and recovery, the ring's start time, vint's step at restart (the
              start error), the first div edge, and the frequency's recovery: the model's
              wake term kvring * dip * exp(-t / tau) is fitted to the frequency's shortfall
              against the tuning table (vring's own dip and vi's first 20 ns on the follower
              both move the first periods), so kvring and tau are effective values.
  preset_<c>  pll_loop (ref held, PFD in reset, both pumps parked, hold = 1, as the sequencer
              holds them up to the band search's end) with the oscillator side's load on vint
              and vp, from power-up: the supply from 0 V with en = 0 and no preset, then en
              and vint's vmid preset together, held through the start-up states and the band
              search's first count, then vcal_lo, vcal_hi, vcal_lo, vcal_hi, vmid as the band
              search steps it (PRESET_SCHEDULE: the cycles of rtl/seq.sv, band_search.sv and
              freq_count.sv, the lengths from model/cal.py). vint when en rises
              (vint_powerup_v); each count's vint against its level at its start and over its
              window (preset_run; the model bench prints those and the counts that the fitted
              tuning table gives over the run's vint: preset_report); the trajectory into each
              level after each step between presets fitted as a slew, then an exponential
              (fit_preset; model/loop.py preset_vint). The rise from power-up is vmid's own
              start-up, no follower's slew, and is not fitted.

TUNING. What the table must hold: model/params.py interpolates each band and dvp column (dvp
= vp - vint: a column's slope in vint at fixed dvp holds both gates' share, the integral
path's gain) by a monotone cubic in vint (at least five points) and each vint's three dvp
points by a parabola; model/rows.py reads it at every band and channel's lock point (Kvi, and
Kvp = (f(+0.1) - f(-0.1)) / 0.2 V), at the band search's presets vmid, vcal_lo and vcal_hi
with dvp = 0, and at dvp = the calibration step (vp - vret, the trim). So every band at VINT's
five points, VLO (vint's usable low end and the bias's vcal_lo: with vp on vint the ring stops
below about 0.55 ... 0.65 V, docs/failures/vp-on-vint-low-end.md), 0.9, 1.05, 1.2 and 1.3 V,
three dvp points each, and a sixth vint at the lock point: with vp at vmid (the former wiring)
the five-point cubic read the ring 1.2 ... 2.1 % slow at ff -40 C's lock point and moved
bw_min at ss -40 C from 1.536 to 1.508 MHz (runs tune_ff-40_v1000, tune_ss-40_v1232 of that
schedule, each table less its sixth point). It runs beside the wake run, off the fit's longest
chain.
Kvp is the fragile figure: a point's error reaches it times f / (0.2 V x Kvp), 3 ... 5 at
0.75 V, 10 at 0.9 V, 20 ... 40 at 1.05 ... 1.3 V (tt and ss -40 C, runs lh_* below).
vint never steps inside a run: its path to the TGs' PMOS gates has ctl_comp's 2.7 MHz noise
filter (review L2); the ring starts at its vint (ctl_comp's vi copy sits on vint through
standby). The order of the points (PASSES): dvp = 0 for bands 0 ... 7, then +0.1 V for bands
7 ... 0, then -0.1 V for bands 0 ... 7: 21 band changes at a fixed dvp, which move the
frequency 3 ... 9 % and settle in two periods (at ss -40 C in tens of ns: TUNE_SETTLE's
"band"), and two vp steps a run (an order that stepped vp 16 times a run read bands 0, 6 and 7
at ss -40 C 6 ... 20 % off in the former wiring's sign-off run of cc8402c: vp's step slews
there). Each point: a settle, then a window read over the four outputs' rising edges
(window_frequency); both follow the corner (SPEED, TUNE_SETTLE: ss -40 C pays for its own slow
settling, the other corners do not). The figures rest on runs of osc_deck with long holds at
each corner, this schedule's order with vp = vint + dvp (lh_<corner>_v<mV>: every point held
10 periods or more, the start and vp's steps 200 ns, at ss -40 C 350 ns and more; bh_ss-40_v*:
band changes held 40 periods, ctl_comp's copies probed; scratch runs of 2026-12-22, schematic
with the extracted ring core), read as the frequency of the four outputs' periods against time
from each change, in bins of four periods.

A failed simulation or a figure that cannot be measured raises FitError (the CLI exits 1).
The runs go through pm.run_when_free (one always, more only while a core is idle) at the
background priority (lp.BACKGROUND_NICE; the jitter corner's fit at the normal one, fit's
`nice`), in one list, the longest first: the five tuning runs, wake and the sixth tuning point, pumps and fmax, hold and ctl, pfd, div, preset and filter. The runs at
the lock point (wake, sixth tuning point, hold, ctl: LockGate) start as soon as the tuning runs'
first points give the lock point (LockFinder), and the other runs then wait for them to take an
idle core first; they stand after every tuning run in the list, so none waits on a run queued
behind it.
Run alone:  env $(benches/sim_block.sh --prepare build/blockfit/tt tt) python3 benches/blockfit.py
(the wake and hold corner: --prepare build/blockfit/ff125 ff 125); it writes the parameters to
$SIGNOFF_DIR/params.json and prints one summary line a bench. The prepared cells are a copy:
prepare again after a leaf cell changes.
"""
from __future__ import annotations

import json
import math
import re
import sys
import threading
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import loop as lp  # noqa: E402
import pllmeas as pm  # noqa: E402
from model import cal  # noqa: E402
from model.loop import preset_vint, preset_within  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
FREF = 50e6
TREF = 1 / FREF
NDIV = 16                      # the wake and divider benches run at 800 MHz, N = 16
F_LOCK = NDIV * FREF
BANDS = 8
VLO = pm.VLO                   # vint's usable low end (pllmeas: review N1) and the bias's vcal_lo
# the tuning grid: model/params.py needs five points; the band search reads vcal_lo = VLO, vmid
# 0.9 V and vcal_hi 1.3 V, and the lock points lie in between (0.91 ... 1.22 V over the
# corners, see TUNE_ORDER); the sixth point (extra_vint) sits at the lock point
VINT = [VLO, 0.9, 1.05, 1.2, 1.3]
DVP = [-0.1, 0.0, 0.1]
TRIM_CODES = 16
TRIM_NOMINAL = 3               # model/cal.py NOMINAL_CODE
T_RING_ON = 5e-9               # tuning runs: ring_on rises (the ring starts at the first point)
# the vints of the long-hold runs (lh_<corner>_v<mV>, osc_deck with every point held 10
# periods or more and vp = vint + dvp; schematic with the extracted ring core, 2026-12-22) that
# the tables below rest on: the grid's points with VLO at 0.75 V
GRID = [0.75, 0.9, 1.05, 1.2, 1.3]
# largest time step of each vint's run: at least 20 a period at its fastest point at ff -40 C
# or ff 125 C (ff 125 C the faster at 0.75 V: 535 MHz; ff -40 C above: 875, 1122, 1312,
# 1418 MHz at 0.9, 1.05, 1.2, 1.3 V, band 0 at vp = vint + 0.1 V; lh_ff125_*, lh_ff-40_*)
TUNE_TMAX = {0.75: 90e-12, 0.9: 55e-12, 1.05: 44e-12, 1.2: 38e-12, 1.3: 35e-12}
MAX_DRIFT = 0.02               # a tuning point whose periods still move by this is unsettled

# ---- the tuning runs' schedule (see the module's text for the runs each figure rests on)
# The order of the points: vp = vint for bands 0 ... 7 (the lock point's band comes first),
# vint + 0.1 V for bands 7 ... 0, vint - 0.1 V for bands 0 ... 7: 21 band changes at a fixed
# vp - vint (a step of 3 ... 9 % in frequency) and two vp steps, up at band 7 and down at band 0.
PASSES = ((0.0, tuple(range(BANDS))), (0.1, tuple(range(BANDS - 1, -1, -1))),
          (-0.1, tuple(range(BANDS))))
# The tuning runs' order in the fit: vmid's picks the band; the lock points lie at 0.91 V (ff
# -40 C, band 1), 0.92 V (ff 125 C), 1.03 V (tt), 1.18 V (ss -40 C) and 1.22 V (ss 125 C, band 0
# for the others; lh_* runs), so 1.05 ... 1.3 V bracket them after 0.9 V, and VLO comes last
TUNE_ORDER = [0.9, 1.05, 1.2, 1.3, VLO]
# tt frequencies (MHz) of bands 0 and 7 at GRID by vp - vint (runs lh_tt27_v*); other bands on
# the line between them (bands 1 ... 6 run up to 4.3 % below it there)
F_TT = {0: {-0.1: [311, 589, 814, 980, 1078], 0.0: [334, 617, 831, 996, 1092],
            0.1: [375, 653, 852, 1013, 1107]},
        7: {-0.1: [219, 410, 582, 719, 803], 0.0: [236, 430, 599, 732, 815],
            0.1: [263, 456, 616, 749, 830]}}
# A corner's speed as a share of tt's by vp - vint at GRID: the least over the bands of the
# ratio of its frequency to tt's (runs lh_ss125_v*, lh_ff-40_v*, lh_ff125_v*, lh_ss-40_v*). With
# vp on vint the low end slows most at ss -40 C (0.44 of tt at 0.75 V: 167 MHz in band 0). A
# corner not listed takes the least of them all: longer windows and settles, never too short
# ones.
SPEED = {("tt", 27.0): {-0.1: [1.0] * 5, 0.0: [1.0] * 5, 0.1: [1.0] * 5},
         ("ss", 125.0): {-0.1: [0.74, 0.72, 0.73, 0.75, 0.76], 0.0: [0.74, 0.72, 0.73, 0.75, 0.76],
                         0.1: [0.74, 0.72, 0.74, 0.75, 0.76]},
         ("ff", -40.0): {-0.1: [1.39, 1.33, 1.31, 1.30, 1.28], 0.0: [1.39, 1.34, 1.31, 1.30, 1.28],
                         0.1: [1.37, 1.34, 1.31, 1.29, 1.28]},
         ("ff", 125.0): {-0.1: [1.52, 1.24, 1.20, 1.22, 1.23], 0.0: [1.49, 1.23, 1.21, 1.22, 1.23],
                         0.1: [1.42, 1.22, 1.20, 1.22, 1.24]},
         ("ss", -40.0): {-0.1: [0.44, 0.69, 0.75, 0.75, 0.74], 0.0: [0.44, 0.70, 0.75, 0.75, 0.74],
                         0.1: [0.51, 0.70, 0.75, 0.75, 0.74]}}
GUESS_MARGIN = 0.8             # a point that runs below 0.8 x its guess fails: its window and
                               # band settle held under 0.8 of their planned periods (2 of the
                               # window's 2.5; every point of the lh_* runs at 0.96 ... 1.14 x
                               # its guess)
# Each point's window: WINDOW_PERIODS periods of its guess or of tt's, whichever is slower.
# 2.5 periods of the four outputs read a settled ring within 0.13 % rms (2 periods 0.17 %, 4
# periods 0.10 %; run x_ff125_v09 of the former wiring, vp at vmid, band 0 at vint 0.9 V); with
# vp on vint, bins of four periods read 0.04 ... 0.17 % rms once settled (lh_* runs). Kvp =
# (f(+0.1) - f(-0.1)) / 0.2 V carries that error times f / (0.2 Kvp): 3 ... 5 at 0.75 V, 10 at
# 0.9 V, 20 ... 40 at 1.05 ... 1.3 V (tt and ss -40 C, lh_* runs). A fast corner keeps tt's
# window in time: the time step (TUNE_TMAX, set for the fast corners) leaves it fewer steps a
# period, and its periods read noisier. The window also carries the drift check (MAX_DRIFT), a
# line through its periods: in the former wiring's fits, at ff -40 C 2.5 of its own periods
# read a settled band 4 at 0.9 V as a 2.1 % drift, and 1.6 of tt's at 0.5 V a settled band 3
# as 2.4 % (runs tune_ff-40_v0900 and tune_ff-40_v0500 of that schedule's first cuts); 2.5 of
# the slower of its own and tt's read at most 1.25 % at ff -40 C, 1.31 % at ff 125 C, 1.12 % at
# ss -40 C there, and 1.30 % at tt with vp on vint (tune_tt27_v* of a model bench run of
# 2026-12-22).
WINDOW_PERIODS = 2.5
SETTLE_BAND_PERIODS = 2        # after a band change at a fixed vp - vint, in periods of the new
                               # point's guess: averaged over the 21 band changes of each lh_tt27
                               # run, the period sat 0.3 ... 1.4 % from its new value in the first
                               # period, 0.24 % or less in the second, 0.15 % or less in the third;
                               # ss -40 C also takes TUNE_SETTLE's "band" time
# After the ring's start (ring_on at T_RING_ON), vp's step up (band 7, vp - vint 0 to +0.1 V),
# its step down (band 0, +0.1 to -0.1 V) and at ss -40 C a band change, ns at GRID, per
# corner: the time the period took to come within 0.2 % of its settled value (read as bins of
# four periods of the four outputs; a vp step: within 3 % of the step, if that is more: Kvp's
# error; a band change at ss -40 C: within 0.3 %), with a quarter or more added; at least 20 ns
# for a start and 8 ns for a step. The start: ctl_comp's vi copy relaxes after the large TGs'
# gates join it, and at 1.05 ... 1.2 V the ring first runs 1 ... 1.8 % fast (tt 1.05 V to 43 ns,
# ss 125 C 1.2 V to 120 ns, then a step to its settled value); vp's step: the vp copy slews at
# ss -40 C; a band change at ss -40 C moves both copies' outputs (vi_b, vp_b) by up to 15 mV,
# which relax in tens of ns (bh_ss-40_v1050: band 3 at 1.05 V 0.9 ... 1.7 % fast for ten
# periods). Measured (lh_* runs, GRID's five vints; start / up / down; a band change at ss -40 C):
#   tt       24 26 43 36 11 / 8 18 7 5 5 / 6 7 8 4 4
#   ss 125 C 45 34 56 125 18 / 10 15 12 10 6 / 8 18 10 10 6
#   ff -40 C 26 24 24 15 9 / 8 12 5 4 4 / 7 5 4 3 6
#   ff 125 C 24 16 12 20 18 / 7 7 5 4 4 / 6 11 8 4 6
#   ss -40 C 140 187 60 12 16 / 28 95 12 10 8 / 19 70 114 12 8; band 56 34 29 18 18
# (ss -40 C's band change at 0.75 V: a 0.42 % tail, which Kvp there takes only 3 times, so none).
# The other corners' band changes settle in two periods but for some at 0.9 ... 1.05 V, which
# take four to eight (tt 1.05 V, band 3: 0.8 % in its window after two periods, bh_tt27_v1050);
# waiting for those would double those runs: not taken.
TUNE_SETTLE = {
    ("tt", 27.0): {"start": [30, 35, 55, 45, 20], "up": [10, 25, 10, 8, 8],
                   "dn": [8, 10, 10, 8, 8], "band": [0] * 5},
    ("ss", 125.0): {"start": [60, 45, 70, 160, 25], "up": [15, 20, 15, 15, 8],
                    "dn": [10, 25, 15, 15, 8], "band": [0] * 5},
    ("ff", -40.0): {"start": [35, 30, 30, 20, 20], "up": [10, 15, 8, 8, 8],
                    "dn": [10, 8, 8, 8, 8], "band": [0] * 5},
    ("ff", 125.0): {"start": [30, 20, 20, 25, 25], "up": [10, 10, 8, 8, 8],
                    "dn": [8, 15, 10, 8, 8], "band": [0] * 5},
    ("ss", -40.0): {"start": [175, 235, 75, 20, 20], "up": [35, 120, 15, 15, 10],
                    "dn": [25, 90, 145, 15, 10], "band": [0, 45, 40, 25, 25]},
}


def tune_tmax(vint: float) -> float:
    return float(np.interp(vint, list(TUNE_TMAX), list(TUNE_TMAX.values())))


def extra_vint(vlock: float) -> float:
    """The sixth vint point: the lock point (the tuning curve bends between the grid's points;
    with vp at vmid, the former wiring, at tt band 0 ran at 815 MHz at vint 1.004 V where a
    line between 0.9 and 1.1 V read 800 MHz: run pt1, build/blockfit/tt); moved to the middle
    of the interval on its side of a grid point when it falls within 20 mV of one (the inner
    interval at the grid's ends)."""
    v = round(vlock, 3)
    i = min(range(len(VINT)), key=lambda k: abs(VINT[k] - v))
    if abs(VINT[i] - v) < 0.02:
        j = i + 1 if i == 0 or (v >= VINT[i] and i + 1 < len(VINT)) else i - 1
        v = round((VINT[i] + VINT[j]) / 2, 3)
    return v


def corner_key(env: dict) -> tuple[str, float]:
    temp = env.get("temp")
    return env["corner"], 27.0 if temp is None else float(temp)


def _corner_entry(table: dict, env: dict):
    """table's entry for env's corner (process and temperature within 0.5 C), or None."""
    proc, temp = corner_key(env)
    for (p, t), v in table.items():
        if p == proc and abs(t - temp) < 0.5:
            return v
    return None


def speed(env: dict, dvp: float, vint: float) -> float:
    """The corner's speed as a share of tt's at vint (SPEED; the least of all for a corner not
    listed)."""
    entry = _corner_entry(SPEED, env)
    rows = [entry[dvp]] if entry is not None else [e[dvp] for e in SPEED.values()]
    return min(float(np.interp(vint, GRID, r)) for r in rows)


def f_guess(env: dict, band: int, vint: float, dvp: float) -> float:
    """The expected frequency (Hz) of a tuning point at env's corner."""
    hi = np.interp(vint, GRID, F_TT[0][dvp])
    lo = np.interp(vint, GRID, F_TT[7][dvp])
    return float(hi + (lo - hi) * band / (BANDS - 1)) * 1e6 * speed(env, dvp, vint)


def tune_settle(env: dict, kind: str, vint: float) -> float:
    """The settle (s) after the ring's start ("start"), vp's step ("up", "dn") or a band change
    ("band", the least a band change takes besides SETTLE_BAND_PERIODS) at vint (TUNE_SETTLE;
    the longest of all for a corner not listed)."""
    entry = _corner_entry(TUNE_SETTLE, env)
    rows = [entry[kind]] if entry is not None else [e[kind] for e in TUNE_SETTLE.values()]
    return max(float(np.interp(vint, GRID, r)) for r in rows) * 1e-9


def tune_schedule(vint: float, env: dict) -> list[dict]:
    """Points in the order run at one vint (PASSES). Each point: band, vint, dvp, t (its change:
    ring_on's rise for the first), t_meas (its window's start: the change plus its settle),
    t_end, f_guess (Hz) and change ("start", "band", "up" or "dn")."""
    pts, t, prev = [], T_RING_ON, None
    for dvp, bands in PASSES:
        for b in bands:
            f = f_guess(env, b, vint, dvp)
            if prev is None:
                change = "start"
            elif prev["dvp"] != dvp:
                change = "up" if dvp > prev["dvp"] else "dn"
            else:
                change = "band"
            settle = (max(SETTLE_BAND_PERIODS / f, tune_settle(env, change, vint))
                      if change == "band" else tune_settle(env, change, vint))
            f_tt = f_guess({"corner": "tt", "temp": 27.0}, b, vint, dvp)
            end = t + settle + WINDOW_PERIODS / min(f, f_tt)
            prev = {"band": b, "vint": vint, "dvp": dvp, "t": t, "t_meas": t + settle,
                    "t_end": end, "f_guess": f, "change": change}
            pts.append(prev)
            t = end
    return pts


T_ON = 10e-9                   # wake: ring_on rises (standby before it, from the op)
T_REF0 = 5e-9                  # wake: first reference rising edge
REL_AFTER = 55e-9              # wake: div_rst_b rises on the first ref edge this long after T_ON
TMAX_WAKE = 40e-12
HOLD_T = (5e-6, 20e-6)         # hold: slope window
CINT_I, CINT_T = 10e-6, 200e-9  # filter: charge into vint


# The physical state of pll_core in standby from the loop bench's supply ramp (lp.ramp, run
# ramp_<corner>), set by fit(): the starting guesses of every deck's bias and regulator. With
# a guess on vmid alone, the pumps run's operating point put vmid at 1.12 V, vcal_lo at
# 0.17 V and the bench drawing 52 mA (tt, run pumps_tt27 of a first cut of this bench):
# docs/failures/nonphysical-operating-points.md.
RAMP_STATE: dict[str, float] = {}


def guesses(pairs: dict[str, float]) -> str:
    """Starting guesses for the operating point (released in the transient)."""
    items = [f"v({k})={v:.6g}" for k, v in pairs.items()]
    return "\n".join(".nodeset " + " ".join(items[i:i + 8]) for i in range(0, len(items), 8))


def from_ramp(src: str, dst: str) -> dict[str, float]:
    """The ramp state's nodes under src (a prefix ending in '.'), renamed under dst."""
    return {dst + k[len(src):]: v for k, v in RAMP_STATE.items() if k.startswith(src)}


def bias_guess(inst: str = "xbias", sfx: str = "") -> dict[str, float]:
    out = from_ramp("xpll.xloop.xbias.", inst + ".")
    for k in ("vcal_lo", "vcal_hi", "ibp", "ibi"):
        if f"xpll.xloop.{k}" in RAMP_STATE:
            out[k + sfx] = RAMP_STATE[f"xpll.xloop.{k}"]
    # the ramp ends before vmid's and vref_reg's filters have charged: their design values
    out.update({f"vmid{sfx}": 0.9, f"vref_reg{sfx}": 0.785})
    return out


def vbuf_guess(inst: str = "xvbuf", vret: str = "vret",
               vint: float | None = None) -> dict[str, float]:
    """vint_buf's nodes from the ramp (pll_loop's xvbuf) under inst, its output as vret; with
    vint, vret's guess is that level (the ramp ends with vint near its preset, vmid)."""
    out = from_ramp("xpll.xloop.xvbuf.", inst + ".")
    if "xpll.xloop.vret" in RAMP_STATE:
        out[vret] = RAMP_STATE["xpll.xloop.vret"]
    if vint is not None:
        out[vret] = vint
    return out


def osc_guess(prefix: str = "") -> dict[str, float]:
    """The regulator's nodes from the ramp, fb and vring at their running levels. The feedback
    divider's resistor bodies (xrfb, xrft) are left out: the ramp ends with them at its
    unsettled 0.77 V against fb's then 0.9 V, and with them the tuning run at tt, 1.2 V solved to fb
    at -158 V and vring at 2.74 V (tune_tt27_v1200 of a model bench run of 2026-12-22: no edge
    in its first window; without them vring 1.450 V)."""
    out = {k: v for k, v in from_ramp("xpll.xosc.xvreg.", prefix + "xvreg.").items()
           if not k.startswith((f"{prefix}xvreg.xrfb.", f"{prefix}xvreg.xrft."))}
    out.update({f"{prefix}vring": 1.45, f"{prefix}xvreg.fb": 0.785})
    return out


def core_guess() -> dict[str, float]:
    """pll_core's standby state from the ramp, as the loop bench starts its own runs."""
    out = {}
    for src in ("xpll.xloop.", "xpll.xosc.xvreg.", "xpll.vp", "xpll.vcopy", "xpll.vref_reg"):
        out.update({k: v for k, v in RAMP_STATE.items() if k.startswith(src)})
    out.pop("xpll.xloop.vcp", None)       # set by .ic
    out.update({"xpll.xloop.vmid": 0.9, "xpll.vref_reg": 0.785, "xpll.xosc.vring": 1.45})
    return pfd_guess("xpll.xloop.") | out     # the ramp's PFD nodes where it has them


def pfd_guess(prefix: str = "") -> dict[str, float]:
    return {f"{prefix}xpfd.{k}": 0.0 for k in ("o2", "o3", "a", "a2")}


class FitError(RuntimeError):
    """A simulation failed or a figure could not be measured."""


# ================================================================ measurements (pure)

def window_frequency(edges, t0: float, t1: float) -> tuple[float, float]:
    """Mean frequency in [t0, t1] from the rising edges of one output, or of several (a list
    of edge arrays: the four phases, whose edges are a quarter period apart, so a window of
    1.25 periods holds two edges of at least one of them): each output with at least two
    edges in the window gives its periods; the frequency is the mean over all of them. The
    drift is the relative change of the period across the window, from a straight line fitted
    through every output's periods against their mid-times: an edge read between two time
    steps of a coarse run is off by up to some 20 ps (an 800 MHz buffer edge can pass in one
    60 ps step), and one output's first and last periods alone then read a steady ring as
    drifting by 2 % or more (band 5 at ff, run tune_ff-40_v0900 of the drawn core: periods
    1532, 1539, 1529, 1512, 1547, 1515 ps), while the four outputs' errors differ and average
    out in the line. No output with two edges is no figure."""
    lists = [edges] if np.ndim(edges[0] if len(edges) else 0) == 0 else list(edges)
    periods, mids = [], []
    for e in lists:
        e = np.asarray(e, dtype=float)
        e = e[(e >= t0) & (e <= t1)]
        if e.size >= 2:
            periods.append(np.diff(e))
            mids.append((e[1:] + e[:-1]) / 2)
    if not periods:
        raise FitError(f"window {t0 * 1e9:.2f} .. {t1 * 1e9:.2f} ns holds no output with two "
                       f"rising edges")
    per, mid = np.concatenate(periods), np.concatenate(mids)
    drift = 0.0
    if per.size >= 2 and np.ptp(mid) > 0:
        b = np.polyfit(mid, per, 1)[0]
        drift = float(abs(b * np.ptp(mid)) / per.mean())
    return float(1.0 / per.mean()), drift


def slope(t, v, t0: float, t1: float) -> float:
    """Least-squares slope (V/s) of v over [t0, t1]; at least 10 samples."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    m = (t >= t0) & (t <= t1)
    if np.count_nonzero(m) < 10:
        raise FitError(f"slope window {t0:.3g} .. {t1:.3g} s holds {np.count_nonzero(m)} samples")
    return float(np.polyfit(t[m], v[m], 1)[0])


def pulse_width(t, v, level: float, after: float) -> float:
    """Width (s) of the first pulse of v above level that rises after `after`."""
    rise = pm.crossings(t, v, level, "rise")
    fall = pm.crossings(t, v, level, "fall")
    rise = rise[rise > after]
    if rise.size == 0:
        raise FitError(f"no pulse after {after * 1e9:.2f} ns")
    fall = fall[fall > rise[0]]
    if fall.size == 0:
        raise FitError(f"the pulse at {rise[0] * 1e9:.2f} ns does not end")
    return float(fall[0] - rise[0])


def first_division(lo_edges, t_rel: float, div_edges, n: int) -> tuple[int, float]:
    """Oscillator rising edges from t_rel (div_rst_b's rise) to the first div rising edge, and
    the latency from the last of them to that div edge. The second div edge must follow n
    oscillator cycles later (within a quarter cycle) and the latency must be shorter than a
    cycle, or the edge that caused the div edge is not known."""
    lo = np.asarray(lo_edges, dtype=float)
    d = np.asarray(div_edges, dtype=float)
    d = d[d > t_rel]
    if d.size < 2:
        raise FitError(f"{d.size} div edges after release, need 2")
    before = lo[(lo > t_rel) & (lo < d[0])]
    if before.size < 2:
        raise FitError("no oscillator edges between release and the first div edge")
    period = float(np.median(np.diff(lo[lo > t_rel])))
    latency = float(d[0] - before[-1])
    if not 0 < latency < period:
        raise FitError(f"latency {latency * 1e12:.0f} ps is not inside one cycle ({period * 1e12:.0f} ps)")
    ratio = (d[1] - d[0]) / period
    if abs(ratio - n) > 0.25:
        raise FitError(f"div period is {ratio:.2f} oscillator cycles, expected {n}")
    return int(before.size), latency


def recovery(t, v, t_on: float, t_end: float, settle: float = 15e-9) -> tuple[float, float, float]:
    """Dip and recovery of a supply after a load step at t_on: (dip, tau, final), dip = level
    before t_on - minimum after it (positive for a sag), final = mean over the last `settle`
    seconds (whose two halves must agree within a tenth of the dip), tau = time from the
    minimum to the last time |v - final| exceeds (final - minimum) / e; the run must go on
    for three tau after the minimum."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    pre = (t >= t_on - 5e-9) & (t < t_on)
    post = (t >= t_on) & (t <= t_end)
    tail = (t >= t_end - settle) & (t <= t_end)
    if min(np.count_nonzero(pre), np.count_nonzero(post), np.count_nonzero(tail)) < 3:
        raise FitError("recovery: too few samples before, after or at the end of the step")
    v0 = float(np.mean(v[pre]))
    k = np.argmin(np.where(post, v, np.inf))
    dip = v0 - float(v[k])
    if dip <= 0:
        raise FitError("recovery: no dip after the load step")
    tw, vw = t[tail], v[tail]
    final = float(np.sum(0.5 * (vw[1:] + vw[:-1]) * np.diff(tw)) / (tw[-1] - tw[0]))
    half = tw <= tw[0] + settle / 2
    if abs(np.mean(vw[~half]) - np.mean(vw[half])) > 0.1 * dip:
        raise FitError("recovery: the supply has not recovered before the end of the run")
    dev = np.abs(v - final)
    late = (t > t[k]) & (t <= t_end) & (dev > (final - v[k]) / math.e)
    t_last = float(t[late][-1]) if np.any(late) else float(t[k])
    tau = max(t_last - float(t[k]), 0.0)
    if t_last > t_end - settle or t_end - float(t[k]) < 3 * tau:
        raise FitError("recovery: the supply has not recovered before the end of the run "
                       f"(time constant {tau * 1e9:.1f} ns)")
    return dip, tau, final


def first_full_swing(t, v, vdd: float, after: float) -> float:
    """Time (vdd/2 crossing) of the first rising edge after `after` that starts below 0.1 vdd
    and reaches 0.9 vdd before falling back through vdd/2."""
    rise = pm.crossings(t, v, vdd / 2, "rise")
    fall = pm.crossings(t, v, vdd / 2, "fall")
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    last_fall = after
    for r in rise[rise > after]:
        nxt = fall[fall > r]
        end = nxt[0] if nxt.size else t[-1]
        lo_ok = np.any(v[(t >= last_fall) & (t <= r)] < 0.1 * vdd)
        hi_ok = np.any(v[(t >= r) & (t <= end)] > 0.9 * vdd)
        if lo_ok and hi_ok:
            return float(r)
        last_fall = r
    raise FitError("no full-swing edge")


def exp_fit(t, d, t0: float) -> tuple[float, float]:
    """(A, tau) of d(t) = A exp(-(t - t0) / tau) by least squares: A in closed form for each
    tau of a logarithmic grid (0.5 ns ... 2 us, 2 % steps), the best tau kept. At least 4
    points; a best tau at either end of the grid is no figure."""
    t = np.asarray(t, dtype=float)
    d = np.asarray(d, dtype=float)
    if t.size < 4 or t.size != d.size:
        raise FitError(f"exponential fit: {t.size} points, need 4")
    taus = 0.5e-9 * 1.02 ** np.arange(int(math.log(4000) / math.log(1.02)) + 1)
    best = (math.inf, 0.0, 0)
    for k, tau in enumerate(taus):
        g = np.exp(-(t - t0) / tau)
        a = float(g @ d / (g @ g))
        sse = float(np.sum((d - a * g) ** 2))
        if sse < best[0]:
            best = (sse, a, k)
    if best[2] in (0, taus.size - 1):
        raise FitError("exponential fit: the time constant lies outside 0.5 ns ... 2 us")
    return best[1], float(taus[best[2]])


def period_frequencies(edges, t0: float, t1: float) -> tuple[np.ndarray, np.ndarray]:
    """Frequency of each period between rising edges inside [t0, t1], at its middle."""
    e = np.asarray(edges, dtype=float)
    e = e[(e >= t0) & (e <= t1)]
    if e.size < 5:
        raise FitError(f"{e.size} edges in {t0 * 1e9:.1f} .. {t1 * 1e9:.1f} ns, need 5")
    return 0.5 * (e[1:] + e[:-1]), 1.0 / np.diff(e)


def crossing_inside(x, y, target: float) -> float:
    """x where the monotonic rising table y(x) passes target (linear between points)."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size < 2 or np.any(np.diff(y) <= 0):
        raise FitError(f"table does not rise monotonically: {np.round(y / 1e6, 1)} MHz")
    if not y[0] <= target <= y[-1]:
        raise FitError(f"{target / 1e6:.1f} MHz lies outside {y[0] / 1e6:.1f} .. {y[-1] / 1e6:.1f} MHz")
    return float(np.interp(target, y, x))


VALUE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_values(log: str, names) -> dict[str, float]:
    """The `name = number` lines of an ngspice log for each of `names` (the last one given
    wins); a name that is missing or not a finite number fails."""
    found = {}
    for ln in log.splitlines():
        m = VALUE_LINE.match(ln)
        if m:
            found[m.group(1).lower()] = m.group(2)
    out = {}
    for n in names:
        s = found.get(n.lower())
        if s is None:
            raise FitError(f"value {n} missing from the log")
        try:
            val = float(s)
        except ValueError as exc:
            raise FitError(f"value {n} = {s!r} is not a number") from exc
        if not math.isfinite(val):
            raise FitError(f"value {n} is not finite")
        out[n] = val
    return out


# ================================================================ decks

def tag(env: dict) -> str:
    return env["corner"] + (f"{env['temp']:g}" if env.get("temp") is not None else "")


def footer(tran: str, probes: str, name: str) -> list[str]:
    return [".options method=trap klu", ".control", tran, f"wrdata {name}.txt {probes}",
            "quit", ".endc", ".end"]


def osc_deck(env: dict, name: str, pts: list[dict], tmax: float,
             parts: list | None = None) -> str:
    """The oscillator in its loop surroundings, as lp.char_deck, with a schedule of points;
    parts: [(t, part_name), ...] as lp.control's (the waveform so far written at each t)."""
    v = env["vdd"]
    bits = [[(0, lp.band_bits(pts[0]["band"])[k] * v)] for k in range(3)]
    vint = [(0, pts[0]["vint"])]
    dvp = [(0, pts[0]["dvp"])]
    for prev, p in zip(pts, pts[1:]):
        t = p["t"]
        for k in range(3):
            a, b = lp.band_bits(prev["band"])[k] * v, lp.band_bits(p["band"])[k] * v
            if a != b:
                bits[k] += [(t - 50e-12, a), (t + 50e-12, b)]
        if p["vint"] != prev["vint"]:
            vint += [(t, prev["vint"]), (t + 2e-9, p["vint"])]   # 2 ns ramp, as benches/vco.sp
        if p["dvp"] != prev["dvp"]:
            dvp += [(t - 50e-12, prev["dvp"]), (t + 50e-12, p["dvp"])]
    body = [f"{name}: the oscillator as in the loop, {len(pts)} points", lp.head(env),
            "Vdd vdd 0 {vdd}", "Vddl vddl 0 {vdd}",
            "xbias vdd 0 en ibp ibi vmid vcal_lo vcal_hi vref_reg bias",
            "xvreg vdd 0 en ring_on vref_reg vring vreg",
            "Rbp ibp 0 100k", "Rbi ibi 0 100k",
            "Ven en_s 0 {vdd}", lp.kit_buffer("ben", "en_s", "en"),
            "Vron ron_s 0 " + lp.step_wave(T_RING_ON, 0, v), lp.kit_buffer("bron", "ron_s", "ring_on"),
            "Vint vint 0 " + lp.pwl(vint),
            "Vvp vp vint " + lp.pwl(dvp),      # vp rests on vint (vint_buf in the loop)
            "xvco vdd 0 vring ring_on vint vp b0 b1 b2 n0p n0n n1p n1n n2p n2n n3p n3n vint ring_vco",
            "xbip vdd 0 vring n0p n0n ring_on lo_i_p buf_cml2cmos",
            "xbqp vdd 0 vring n2p n2n ring_on lo_q_p buf_cml2cmos",
            "xbin vdd 0 vring n0n n0p ring_on lo_i_n buf_cml2cmos",
            "xbqn vdd 0 vring n2n n2p ring_on lo_q_n buf_cml2cmos",
            "xdclk lo_i_p 0 0 vdd vdd dclk sky130_fd_sc_hd__buf_2",
            "Cw_dclk dclk 0 8f   $ wire load estimate: divider clock line, as in pll_core"]
    body += [f"C{o} {o} 0 20f" for o in lp.OUTPUTS]
    for k in range(3):
        body += [f"Vb{k} bs{k} 0 " + lp.pwl(bits[k]), lp.kit_buffer(f"bb{k}", f"bs{k}", f"b{k}")]
    body.append(guesses(bias_guess() | osc_guess()))
    body += [".options method=trap klu"] + lp.control(
        name, f"tran 5p {pts[-1]['t_end']:.6g} 0 {tmax:.3g}",
        " ".join(f"v({o})" for o in TUNE_PROBES), first=False, parts=parts)
    return "\n".join(body) + "\n"


def code_sources(nodes: dict[str, int], vdd: float) -> list[str]:
    """One bench source and one kit buffer per logic node (static level 0 or 1)."""
    out = []
    for node, bit in nodes.items():
        out += [f"V{node} s_{node} 0 {bit * vdd:g}", lp.kit_buffer(f"k{node}", f"s_{node}", node)]
    return out


PUMP_SETTLE = 0.8e-6   # after a trim code change (the shared gate lines settle in microseconds)
PUMP_ON = 1.2e-6       # each direction held on (up with cal_up, then dn with cal_dn): with one
                       # side held on, the other side's current fills the dump node, and the
                       # on current still moved 1 % from 0.3 to 0.7 us (code 8, tt, run pumps_tt)
PUMP_READ = 0.3e-6     # the last part of each window is averaged (up to 10 ns before its end)


def pump_windows() -> list[dict]:
    """Per trim code: both off (settle), then up and cal_up, then dn and cal_dn."""
    out, t = [], 0.0
    for k in range(TRIM_CODES):
        for d, length in (("off", PUMP_SETTLE), ("up", PUMP_ON), ("dn", PUMP_ON)):
            out.append({"code": k, "dir": d, "t": t, "t_end": t + length})
            t += length
    return out


PUMP_V = 0.9           # pumps run: vint's bench source, and vp and vcp held there (vmid's level,
                       # inside vint's range vlo ... 1.30 V, where the lock points lie near)


def pumps_deck(env: dict, name: str) -> str:
    """Two biases, each with a vint_buf whose input is a bench source for vint at PUMP_V and
    whose vret is cp_prop's return. A: cp_prop and cp_int with up or dn held on, vp and vcp
    held at PUMP_V by bench sources, so Rp || Cp carries no DC current at rest (only vret -
    vint's offset, under 2 mV at every corner in the CI run of 7bc2c25, over Rp); the current with both off is still subtracted. B:
    cp_prop in calibration mode, vp on its own Rp || Cp: vp - vret per code. One transient:
    the trim code and directions step through pump_windows() (logic levels through kit
    buffers); the operating point is solved once."""
    vdd = env["vdd"]
    win = pump_windows()
    lev = {n: [] for n in ("t0", "t1", "t2", "t3", "up", "upb", "dn", "dnb", "cu", "cd")}
    for w in win:
        on_up, on_dn = w["dir"] == "up", w["dir"] == "dn"
        val = {f"t{j}": (w["code"] >> j) & 1 for j in range(4)}
        val.update({"up": on_up, "upb": not on_up, "dn": on_dn, "dnb": not on_dn,
                    "cu": on_up, "cd": on_dn})
        for node, bit in val.items():
            lev[node].append((w["t"], int(bit) * vdd))
    body = [f"{name}: pump currents and calibration steps per trim code", lp.head(env),
            "Vdd vdd 0 {vdd}", "Vddl vddl 0 {vdd}"]
    body += code_sources({"hi": 1, "lo": 0}, vdd)
    for node, pts in lev.items():
        wave = [(0, pts[0][1])]
        for (t0, a), (t1, b) in zip(pts, pts[1:]):
            if a != b:
                wave += [(t1 - 50e-12, a), (t1 + 50e-12, b)]
        body += [f"V{node} s_{node} 0 " + lp.pwl(wave), lp.kit_buffer(f"k{node}", f"s_{node}", node)]
    body += ["xbiasa vdd 0 hi ibpa ibia vmida vcal_loa vcal_hia vref_rega bias",
             f"Vvinta vinta 0 {PUMP_V:g}",
             "xvbufa vdd 0 hi vinta vreta vint_buf",
             "xcppa vdd 0 up upb dn dnb hi lo lo t0 t1 t2 t3 ibpa vreta vpa cp_prop",
             f"Vvp vpa 0 {PUMP_V:g}",
             "xcpia vdd 0 up upb dn dnb hi ibia vcal_loa vcpa cp_int",
             f"Vvcp vcpa 0 {PUMP_V:g}",
             "xbiasb vdd 0 hi ibpb ibib vmidb vcal_lob vcal_hib vref_regb bias",
             f"Vvintb vintb 0 {PUMP_V:g}",
             "xvbufb vdd 0 hi vintb vretb vint_buf",
             "xcppb vdd 0 lo hi lo hi hi cu cd t0 t1 t2 t3 ibpb vretb vpb cp_prop",
             "xcpib vdd 0 lo hi lo hi lo ibib vcal_lob vcpb cp_int",
             "Cw_vpb vpb 0 10f   $ wire load estimate, as in pll_core",
             guesses(bias_guess("xbiasa", "a") | bias_guess("xbiasb", "b")
                     | vbuf_guess("xvbufa", "vreta", PUMP_V) | vbuf_guess("xvbufb", "vretb", PUMP_V)
                     | {"vpb": PUMP_V}),
             ".options method=trap klu", ".control", "op",
             # cp_int's low clamp: vcal_lo less the drop on its comparator's offset resistor
             # (with vcp above the clamp that drop is the designed offset, analog/cp_int.spice)
             "let x = v(vcal_loa) - (v(xcpia.lt) - v(xcpia.ltb))", 'echo "clamp_lo = $&x"',
             "let x = v(xcpia.vhi)", 'echo "clamp_hi = $&x"',
             "let x = v(vcal_loa)", 'echo "vcal_lo = $&x"',
             "let x = v(vcal_hia)", 'echo "vcal_hi = $&x"',
             f"tran 1n {win[-1]['t_end']:.6g} 0 30n",
             f"wrdata {name}.txt i(vvp) i(vvcp) v(vpb) v(vretb) v(vmida) v(vmidb) i(vdd)",
             "quit", ".endc", ".end"]
    return "\n".join(body) + "\n"


PUMP_PROBES = ["ip", "ii", "vpb", "vretb", "vmid", "vmidb", "idd"]
VRET_BUDGET = 20e-3    # vint_buf: vret - vint within 20 mV (architecture); beyond it in the
                       # pumps run the calibration copy's vret is no copy of vint


def settled_mean(t, v, t_end: float, read: float, what: str, tol: float, floor: float) -> float:
    """Mean over the last `read` before t_end; fails when it differs from the mean over the
    `read` before that by more than tol (relative) + floor (absolute): not settled."""
    last = pm.window_mean(t, v, t_end - read, t_end)
    prev = pm.window_mean(t, v, t_end - 2 * read, t_end - read)
    if abs(last - prev) > tol * abs(last) + floor:
        raise FitError(f"{what} has not settled: {prev:.6g} then {last:.6g}")
    return last


def filter_deck(env: dict, name: str) -> str:
    """Rp, Cp: admittance between vp and vret (Rp || Cp's return, vint_buf's copy of cint's vint)
    at 5 MHz, near the pole (cp_prop parked, a 1 A AC test current into vp);
    Cint: CINT_I for CINT_T into vint with hold = 1 (presets off), from the operating point: the
    capacitance on vint, vint_buf's input gate with it."""
    vdd = env["vdd"]
    nodes = {"hi": 1, "lo": 0, "t0": 1, "t1": 1, "t2": 0, "t3": 0}
    t1 = 100e-9
    body = [f"{name}: loop filter values", lp.head(env), "Vdd vdd 0 {vdd}", "Vddl vddl 0 {vdd}"]
    body += code_sources(nodes, vdd)
    body += ["xbias vdd 0 hi ibp ibi vmid vcal_lo vcal_hi vref_reg bias",
             "xvbuf vdd 0 hi vint vret vint_buf",
             "xcpp vdd 0 lo hi lo hi lo lo lo t0 t1 t2 t3 ibp vret vp cp_prop",
             "xcpi vdd 0 lo hi lo hi lo ibi vcal_lo vcp cp_int",
             "xcint vdd 0 vcp vint hi lo lo vmid vcal_lo vcal_hi fo cint",
             "Itp 0 vp dc 0 ac 1",
             f"Iint 0 vint pwl(0 0 {t1:.4g} 0 {t1 + 1e-9:.4g} {CINT_I:g} {t1 + CINT_T:.4g} {CINT_I:g} "
             f"{t1 + CINT_T + 1e-9:.4g} 0)",
             ".ic v(vint)=0.85",
             guesses(bias_guess() | vbuf_guess(vint=0.85) | {"vp": 0.85}),
             ".options method=trap klu", ".control",
             "ac lin 1 5e6 5e6",
             "let y = 1/(v(vp) - v(vret))",
             "let x = 1/real(y)", 'echo "rp_ohm = $&x"',
             "let x = imag(y)/(2*pi*5e6)", 'echo "cvp_f = $&x"',
             f"tran 1n {t1 + CINT_T + 50e-9:.4g} 0 1n",
             f"meas tran va find v(vint) at={t1 - 5e-9:.4g}",
             f"meas tran vb find v(vint) at={t1 + CINT_T + 40e-9:.4g}",
             f"let x = {CINT_I * (CINT_T + 1e-9):.6g}/(vb - va)", 'echo "cint_f = $&x"',
             "quit", ".endc", ".end"]
    return "\n".join(body) + "\n"


def pfd_deck(env: dict, name: str) -> str:
    """ref and div aligned (50 MHz, 100 ps edges, 50 ohm, kit buffers); pfd_rst falls at 15 ns;
    both pumps (trim code 3, cp_en = 1) as the load, vp on Rp || Cp to vint_buf's copy of vint,
    vcp on cint."""
    vdd = env["vdd"]
    nodes = {"hi": 1, "lo": 0, "t0": 1, "t1": 1, "t2": 0, "t3": 0}
    clk = f"pulse(0 {vdd:g} 10n 100p 100p 9.9n 20n)"
    body = [f"{name}: PFD reset delay", lp.head(env), "Vdd vdd 0 {vdd}", "Vddl vddl 0 {vdd}"]
    body += code_sources(nodes, vdd)
    body += [f"Vrs rs 0 {clk}", "Rrs rs ra 50", "xbr ra 0 0 vdd vdd refb sky130_fd_sc_hd__buf_2",
             f"Vds ds 0 {clk}", "Rds ds da 50", "xbd da 0 0 vdd vdd div sky130_fd_sc_hd__buf_2",
             "Vrst srst 0 " + lp.step_wave(15e-9, vdd, 0), lp.kit_buffer("krst", "srst", "pfd_rst"),
             "xpfd vdd 0 refb div pfd_rst up up_b dn dn_b wide pfd",
             "xbias vdd 0 hi ibp ibi vmid vcal_lo vcal_hi vref_reg bias",
             "xvbuf vdd 0 hi vint vret vint_buf",
             "xcpp vdd 0 up up_b dn dn_b hi lo lo t0 t1 t2 t3 ibp vret vp cp_prop",
             "xcpi vdd 0 up up_b dn dn_b hi ibi vcal_lo vcp cp_int",
             "xcint vdd 0 vcp vint lo lo lo vmid vcal_lo vcal_hi fo cint",
             "Cw_div div 0 8f   $ wire load estimates, as in pll_core",
             "Cw_refb refb 0 8f", "Cw_up up 0 4f", "Cw_upb up_b 0 4f", "Cw_dn dn 0 4f",
             "Cw_dnb dn_b 0 4f", ".ic v(vint)=0.9 v(vcp)=0.9",
             guesses(bias_guess() | vbuf_guess(vint=0.9) | {"vp": 0.9} | pfd_guess())]
    body += footer("tran 5p 55n 0 20p", "v(up) v(dn) v(refb)", name)
    return "\n".join(body) + "\n"


def div_deck(env: dict, name: str) -> str:
    """Divider at N = 16: 800 MHz (40 ps edges) through 50 ohm into a kit buffer (osc, with
    lo_i_p's 20 fF), the divider's own kit buffer, div into the PFD (held in reset); div_rst_b
    through a kit buffer, released half a cycle before a clock edge."""
    vdd = env["vdd"]
    nodes = {"n0": 0, "n1": 0, "n2": 0, "n3": 0, "n4": 1, "hi": 1, "lo": 0}
    tclk = 1 / F_LOCK
    t_rel = 4e-9 + 2.5 * tclk
    body = [f"{name}: divider latency and first edge at N = {NDIV}", lp.head(env),
            "Vdd vdd 0 {vdd}", "Vddl vddl 0 {vdd}"] + code_sources(nodes, vdd)
    body += [f"Vclk cs 0 pulse(0 {vdd:g} 2n 40p 40p {tclk / 2 - 40e-12:.6g} {tclk:.6g})",
             "Rclk cs ca 50", "xosc ca 0 0 vdd vdd osc sky130_fd_sc_hd__buf_2", "Cosc osc 0 20f",
             "xdclk osc 0 0 vdd vdd dclk sky130_fd_sc_hd__buf_2",
             "xdiv vdd 0 dclk n0 n1 n2 n3 n4 div_rst_b div divider",
             "Vrel srel 0 " + lp.step_wave(t_rel, 0, vdd), lp.kit_buffer("krel", "srel", "div_rst_b"),
             "xpfd vdd 0 lo div hi up up_b dn dn_b wide pfd",   # the PFD's div input as load
             "Cw_dclk dclk 0 8f   $ wire load estimates, as in pll_core", "Cw_div div 0 8f",
             guesses(pfd_guess())]
    t_stop = t_rel + (2 * NDIV + 4) * tclk
    body += footer(f"tran 2p {t_stop:.6g} 0 {tclk / 50:.4g}", "v(osc) v(div) v(div_rst_b)", name)
    return "\n".join(body) + "\n"


FMAX_LO, FMAX_HI, FMAX_STEPS = 1.0e9, 4.2e9, 4   # bisection: 0.2 GHz at the end (the
                                                  # block deck: 1.7 GHz ss ... 2.7 GHz ff)


def fmax_deck(env: dict, name: str) -> str:
    """The divider's highest clock at N = 16 by benches/blocks/divider_fmax.sp's method (clock
    through 50 ohm and a kit buffer, div into a kit gate and 5 fF; a frequency passes when
    div's first period and the mean of the next three are N clock periods within a quarter),
    searched by bisection between FMAX_LO and FMAX_HI (an answer at either end fails)."""
    body = [f"{name}: divider maximum clock, N = {NDIV}", lp.head(env),
            f".param fclk={FMAX_LO:g} tclk={{1/fclk}}", "Vdd vdd 0 {vdd}",
            "Vclk clks 0 pulse(0 {vdd} 0.3n 40p 40p {tclk/2-40p} {tclk})",
            "Rs clks clka 50", "Xbuf clka 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2",
            "Vrst rst_b 0 pwl(0 0 2n 0 2.05n {vdd})",
            "Vn0 n0 0 0", "Vn1 n1 0 0", "Vn2 n2 0 0", "Vn3 n3 0 0", "Vn4 n4 0 {vdd}",
            "Xdiv vdd 0 clk n0 n1 n2 n3 n4 rst_b div divider",
            "Xload div 0 0 vdd vdd nc_load sky130_fd_sc_hd__buf_2",
            "Cwire div 0 5f   $ wire load estimate to the PFD",
            ".options method=trap", ".control", "let vh = 0.5 * " + f"{env['vdd']:g}",
            f"let flo = {FMAX_LO:g}", f"let fhi = {FMAX_HI:g}", "let k = 0", "let first = 1"]
    body += ["while k < " + str(FMAX_STEPS),
             "  let f = (flo + fhi) / 2",
             "  let tc = 1/f", "  let pw = tc/2 - 40e-12",
             f"  alter @vclk[pulse] = [ 0 {env['vdd']:g} 0.3e-9 40e-12 40e-12 $&pw $&tc ]",
             "  let tstep = tc/30", f"  let tstop = 2.5e-9 + {6 * NDIV + 2}*tc",
             "  tran $&tstep $&tstop 0 $&tstep",
             "  let t1 = 0", "  let t2 = 0", "  let t5 = 0",
             "  meas tran t1 when v(div)=$&vh rise=1",
             "  meas tran t2 when v(div)=$&vh rise=2",
             "  meas tran t5 when v(div)=$&vh rise=5",
             "  let ok = 1", "  if t1 = 0", "    let ok = 0", "  end", "  if t5 = 0", "    let ok = 0", "  end",
             f"  if abs((t2-t1)/tc - {NDIV}) > 0.25", "    let ok = 0", "  end",
             f"  if abs((t5-t2)/tc/3 - {NDIV}) > 0.25", "    let ok = 0", "  end",
             '  echo "try_$&k = $&f ok $&ok"',
             "  if ok = 1", "    let flo = f", "  else", "    let fhi = f", "  end",
             "  let k = k + 1", "end",
             'echo "fmax_hz = $&flo"', 'echo "fmin_fail_hz = $&fhi"', "quit", ".endc", ".end"]
    return "\n".join(body) + "\n"


def ctl_deck(env: dict, name: str, band: int, vint: float) -> str:
    """ring_vco with en = 1 at the lock point's vint, vp = vint + AC (vp at rest on vint): vp_b /
    vp from the operating point (the ring's nodes rest where the operating point puts them)."""
    vdd = env["vdd"]
    nodes = {"hi": 1} | {f"b{k}": bit for k, bit in enumerate(lp.band_bits(band))}
    body = [f"{name}: ctl_comp on the vp path, small signal", lp.head(env),
            "Vdd vdd 0 {vdd}", "Vddl vddl 0 {vdd}"] + code_sources(nodes, vdd)
    body += ["xbias vdd 0 hi ibp ibi vmid vcal_lo vcal_hi vref_reg bias",
             "xvreg vdd 0 hi hi vref_reg vring vreg", "Rbp ibp 0 100k", "Rbi ibi 0 100k",
             f"Vint vint 0 {vint:.6f}", "Vvp vp vint dc 0 ac 1",
             "xvco vdd 0 vring hi vint vp b0 b1 b2 n0p n0n n1p n1n n2p n2n n3p n3n vint ring_vco",
             "xbip vdd 0 vring n0p n0n hi lo_i_p buf_cml2cmos",
             "xbqp vdd 0 vring n2p n2n hi lo_q_p buf_cml2cmos",
             "xbin vdd 0 vring n0n n0p hi lo_i_n buf_cml2cmos",
             "xbqn vdd 0 vring n2n n2p hi lo_q_n buf_cml2cmos"]
    body += [f"C{o} {o} 0 20f" for o in lp.OUTPUTS]
    body += [guesses(bias_guess() | osc_guess()), ".options klu", ".control",
             "ac dec 40 1e6 1e11",
             "let h = mag(v(xvco.vp_b))",
             "let h0 = h[0]", 'echo "h0 = $&h0"',
             "meas ac f3db when h=h0/sqrt(2) fall=1",
             'echo "f3db = $&f3db"', "quit", ".endc", ".end"]
    return "\n".join(body) + "\n"


def standby_codes(band: int, trim: int) -> dict[str, int]:
    codes = {"en": 1, "ring_on": 0, "pfd_rst": 1, "cp_en": 0, "hold": 1, "preset0": 0,
             "preset1": 0, "cal_up": 0, "cal_dn": 0, "div_rst_b": 0}
    codes.update({f"t{k}": (trim >> k) & 1 for k in range(4)})
    codes.update({f"b{k}": bit for k, bit in enumerate(lp.band_bits(band))})
    codes.update({f"n{k}": (NDIV >> k) & 1 for k in range(5)})
    return codes


def hold_deck(env: dict, name: str, vint: float) -> str:
    """Standby on vint, as benches/blocks/cint_hold.sp, one copy at the lock point's vint;
    vint_buf (on in standby) with its input gate on vint and Rp || Cp returned to its vret."""
    vdd = env["vdd"]
    nodes = {"hi": 1, "lo": 0}
    body = [f"{name}: vint held in standby", lp.head(env), "Vdd vdd 0 {vdd}", "Vddl vddl 0 {vdd}"]
    body += code_sources(nodes, vdd)
    body += ["xbias vdd 0 hi ibp ibi vmid vcal_lo vcal_hi vref_reg bias",
             "xvreg vdd 0 hi lo vref_reg vring vreg",
             "xvco vdd 0 vring lo vint vp lo lo lo n0p n0n n1p n1n n2p n2n n3p n3n fo ring_vco",
             "xvbuf vdd 0 hi vint vret vint_buf",
             "xcpp vdd 0 lo hi lo hi lo lo lo hi hi lo lo ibp vret vp cp_prop",
             "xcpi vdd 0 lo hi lo hi lo ibi vcal_lo vcp cp_int",
             "xcint vdd 0 vcp vint hi lo lo vmid vcal_lo vcal_hi fo cint",
             "Cw_vint vint 0 15f   $ wire load estimates, as in pll_core", "Cw_vp vp 0 10f",
             f".ic v(vint)={vint:.6f}",
             guesses(bias_guess() | osc_guess() | vbuf_guess(vint=vint) | {"vp": vint})]
    body += footer(f"tran 20n {HOLD_T[1]:.4g} 0 50n", "v(vint) v(fo)", name)
    return "\n".join(body) + "\n"


def wake_times() -> tuple[float, float]:
    rel = T_REF0 + math.ceil((T_ON + REL_AFTER - T_REF0) / TREF) * TREF + 0.3e-9
    return rel, rel + (NDIV + 3) / F_LOCK + 1e-9


def wake_deck(env: dict, name: str, band: int, vint: float, trim: int = TRIM_NOMINAL,
              ring_vco_file: Path | None = None, source_stepping: bool = False) -> str:
    """pll_core in standby at the lock point (op), then ring_on rises at T_ON; div_rst_b rises
    0.3 ns after a rising reference edge (the logic's flip-flop), REL_AFTER later; pfd_rst,
    cp_en and hold stay in standby (the loop would close on the next falling edge). With
    source_stepping the operating point skips Newton from the guesses and gmin stepping and
    raises the supplies from zero (ngspice's source stepping), as a supply ramp would."""
    vdd = env["vdd"]
    t_rel, t_stop = wake_times()
    rises = [T_REF0 + k * TREF for k in range(int(t_stop / TREF) + 2)]
    codes = standby_codes(band, trim)
    dynamic = {"ring_on": (T_ON, 0, vdd), "div_rst_b": (t_rel, 0, vdd)}
    static = {k: v for k, v in codes.items() if k not in dynamic}
    head = lp.head(env)
    if ring_vco_file is not None:   # a variant's ring_vco (comparison runs only)
        head = head.replace(str(ROOT / "analog/ring_vco.spice"), str(ring_vco_file))
    body = [f"{name}: pll_core wakes from standby", head, "Vdd vdd 0 {vdd}", "Vddl vddl 0 {vdd}",
            "Vrefs refs 0 " + lp.ref_wave(rises, vdd), "Rref refs ref 50",
            "Vhi s_hi 0 {vdd}", lp.kit_buffer("khi", "s_hi", "code_hi"),
            "Vlo s_lo 0 0", lp.kit_buffer("klo", "s_lo", "code_lo")]
    port = {node: ("code_hi" if bit else "code_lo") for node, bit in static.items()}
    for node, (t, a, b) in dynamic.items():
        body += [f"V{node} s_{node} 0 " + lp.step_wave(t, a, b),
                 lp.kit_buffer(f"k{node}", f"s_{node}", node)]
    pins = ["ref", "en", "ring_on", "pfd_rst", "cp_en", "hold", "preset0", "preset1", "cal_up",
            "cal_dn", "t0", "t1", "t2", "t3", "b0", "b1", "b2", "n0", "n1", "n2", "n3", "n4",
            "div_rst_b"] + lp.OUTPUTS + ["div", "wide"]
    body += ["xpll vdd 0 " + " ".join(port.get(p, p) for p in pins) + " pll_core"]
    body += [f"C{o} {o} 0 20f" for o in lp.OUTPUTS]
    body += [f".ic v(xpll.vint)={vint:.6f} v(xpll.xloop.vcp)={vint:.6f}",
             guesses(core_guess() | {"xpll.vp": vint, "xpll.xloop.vret": vint})]
    probes = ("v(lo_i_p) v(div) v(ring_on) v(div_rst_b) v(xpll.xosc.vring) v(xpll.vint) "
              "v(xpll.vcopy) v(xpll.xloop.vmid)")
    foot = footer(f"tran 5p {t_stop:.6g} 0 {TMAX_WAKE:.3g}", probes, name)
    if source_stepping:
        foot[0] = ".options method=trap klu noopiter gminsteps=0"
    body += foot
    return "\n".join(body) + "\n"


def standby_physical(folder: Path, name: str, vdd: float) -> tuple[bool, dict]:
    """The wake run's starting state (its first point: pll_core in standby) within the rails,
    as the loop bench asks of its own runs (review L4): vring, vint, vcopy and vmid each
    between -lp.OP_MARGIN and vdd + lp.OP_MARGIN. Returns (physical, those values)."""
    d = read_run(folder, name, WAKE_PROBES)
    first = {k: float(d[k][0]) for k in ("vring", "vint", "vcopy", "vmid")}
    ok = all(-lp.OP_MARGIN <= v <= vdd + lp.OP_MARGIN for v in first.values())
    return ok, first


WAKE_PROBES = ["lo_i_p", "div", "ring_on", "div_rst_b", "vring", "vint", "vcopy", "vmid"]


# ---- the preset run
# The run steps vint as the control logic does from power-up (rtl/seq.sv, rtl/band_search.sv,
# rtl/freq_count.sv), times on the core's side (seq's registered outputs):
#   - the supply rises from 0 V (every node from 0 V, uic: no operating point to solve, so none
#     on the kit resistors' non-physical branches, docs/failures/nonphysical-operating-points.md)
#     with en = 0 and preset = 00 (pll_ctrl in reset) until T_EN;
#   - en rises; seq's states bias, vreg and ring last cal.BIAS_CYCLES, cal.VREG_CYCLES and
#     VREGWAIT + 1 (RING_EXTRA) cycles, through which vint is preset to vmid from en's cycle on;
#   - the band state's first count: band_search takes its start, issues the request (preset vmid,
#     meas_start) and freq_count begins its wait BAND_REQUEST cycles after the band state's first
#     cycle; the count starts SETTLE cycles later and lasts cal.WINDOW;
#   - each later count: COUNT_GAP cycles from a count's end (meas_done; band_search issues the
#     next preset and request, seq registers the preset) its preset reaches the core and
#     freq_count's wait begins: SETTLE cycles, then WINDOW. COUNT_GAP is the least gap: a
#     neighbour band outside 0 ... 7 that band_search skips adds a cycle. (freq_count's counter
#     is sampled half a cycle before each of its edges: not modelled.)
#   The run makes one count at each preset of PRESET_SEQ: the search's further counts at vmid
#   (successive approximation and neighbours) change only the band, not vint's preset; the last
#   vmid is vint's step from vcal_hi to vmid as a recalibration's search starts (and the close's
#   preset). In Icarus (pll_ctrl of 2026-12-24 with a divider at fref, scratch run) the first
#   count's base is taken 2141 cycles after en rises on the pins, as counts() gives.
# The landed design's schedule (LANDED_SCHEDULE, for a scratch run that shows its faults): no
# preset before the band state, and a fixed 16-cycle wait (freq_count's parameter SETTLE in
# 61b914e). The bench runs PRESET_SCHEDULE.
PRESET_SEQ = ("vmid", "lo", "hi", "lo", "hi", "vmid")    # as the band search steps vint
RING_EXTRA = 1                 # seq: S_RING lasts vreg_wait + 1 cycles
BAND_REQUEST = 2               # band state's first cycle -> freq_count's wait begins (first count)
COUNT_GAP = 3                  # a count's end -> the next preset and freq_count's wait begin
T_EN = 2e-6                    # en rises: the supply ramped (lp.T_RAMP) and settled, en = 0
PRESET_CODES = {"none": (0, 0), "vmid": (1, 0), "lo": (0, 1), "hi": (1, 1)}  # (preset0, preset1)
PRESET_NODES = {"vmid": "vmid", "lo": "vcal_lo", "hi": "vcal_hi"}
PRESET_PROBES = ["vint", "vmid", "vcal_lo", "vcal_hi"]
PRESET_TMAX = 20e-9            # largest time step: the run's steps once vint has settled
PRESET_GRID = 2000             # fit: samples of each step, evenly over its hold
PRESET_MIN_STEP = 50e-3        # a step that moves vint less than this is no step
PRESET_START_TOL = 1e-3        # a count starts with vint within this of its level (P1)
PRESET_LEVEL_READ = (0.5e-6, 10e-9)   # a level: its node's mean over 0.5 us ... 10 ns before
                               # its preset connects (the follower's output, unloaded)
PRESET_TAIL = 0.2              # the judged part: the last 20 % of the way to the level ...
PRESET_TAIL_MAX = 10e-3        # ... where the fitted curve stays within 10 mV of the run: an
                               # error held over a whole count moves it by error / (vcal_hi -
                               # vcal_lo) of the band's span, so 10 mV is under 2 % of it, a fifth
                               # of the band search's 10 % margin (the error decays with tau, so
                               # a count moves by less)
PRESET_TAU = (2e-9, 100e-6)    # fit: the time constant's search range
PRESET_SLEW_MIN = 1e3          # fit: the least slew rate searched (V/s)
# the counts printed over the run's vint (preset_counts): (band, N) at each preset: band 0 at
# 800 MHz at vcal_hi (the channel that binds at ss -40 C: review P1), band 7 at 400 MHz at
# vcal_lo (the lowest channel, near cp_int's clamp: review P2), both at vmid (the search's
# first counts)
PRESET_COUNT_CASES = {"hi": ((0, 16),), "lo": ((7, 8),), "vmid": ((0, 16), (7, 8))}
PRESET_COUNT_GRID = 4096       # samples of vint over a count window (the run's, interpolated)


class PresetSchedule:
    """How the logic steps vint from en: settle, the wait from a preset to its count (cycles);
    vmid_from_en, whether vint is preset to vmid from en's cycle (else from the band state)."""

    def __init__(self, name: str, settle: int, vmid_from_en: bool):
        if not 1 <= settle <= 255:
            raise ValueError(f"preset schedule {name}: settle {settle} is outside 1 ... 255")
        self.name, self.settle, self.vmid_from_en = name, int(settle), bool(vmid_from_en)

    def startup_cycles(self) -> int:
        """en's rise to the band state's first cycle (seq: bias, vreg, ring)."""
        return cal.BIAS_CYCLES + cal.VREG_CYCLES + cal.VREGWAIT_RESET + RING_EXTRA

    def counts(self) -> list[dict]:
        """Each count of the run, in order: key (its preset), prev (the preset before it, "none"
        before the first), t_preset (its preset reaches the core), t_start and t_end (the count's
        window), all in s from the run's start."""
        t_band = T_EN + self.startup_cycles() * TREF
        start = t_band + (BAND_REQUEST + self.settle) * TREF
        out = [{"key": PRESET_SEQ[0], "prev": "none",
                "t_preset": T_EN if self.vmid_from_en else t_band,
                "t_start": start, "t_end": start + cal.WINDOW * TREF}]
        for a, b in zip(PRESET_SEQ, PRESET_SEQ[1:]):
            t_pre = out[-1]["t_end"] + COUNT_GAP * TREF
            start = t_pre + self.settle * TREF
            out.append({"key": b, "prev": a, "t_preset": t_pre, "t_start": start,
                        "t_end": start + cal.WINDOW * TREF})
        return out

    def end(self) -> float:
        """The run's length: the last count's end."""
        return self.counts()[-1]["t_end"]

    def describe(self) -> str:
        c = self.counts()
        return (f"{self.name}: supply from 0 V, en at {T_EN * 1e6:g} us, vint preset to vmid from "
                f"{'en' if self.vmid_from_en else 'the band state'}, the first count "
                f"{(c[0]['t_start'] - T_EN) / TREF:.0f} cycles after en, then "
                f"{' -> '.join(PRESET_SEQ[1:])}, each {COUNT_GAP} + {self.settle} + {cal.WINDOW} "
                "cycles")


PRESET_SCHEDULE = PresetSchedule("the sequence from en", cal.SETTLE_CYCLES, True)
LANDED_SETTLE = 16             # freq_count's fixed wait before SETTLE became a register
LANDED_SCHEDULE = PresetSchedule("the landed sequence", LANDED_SETTLE, False)


def preset_waves(schedule: PresetSchedule, vdd: float) -> list[list[tuple[float, float]]]:
    """The preset0 and preset1 codes' points (s, V): 00 until vmid's preset connects, then each
    count's code from its t_preset, 0.1 ns edges."""
    waves = [[(0.0, 0.0)] for _ in range(2)]
    code = PRESET_CODES["none"]
    for c in schedule.counts():
        new = PRESET_CODES[c["key"]]
        for k in range(2):
            if new[k] != code[k]:
                t = c["t_preset"]
                waves[k] += [(t - 50e-12, code[k] * vdd), (t + 50e-12, new[k] * vdd)]
        code = new
    return waves


def preset_deck(env: dict, name: str, schedule: PresetSchedule = PRESET_SCHEDULE) -> str:
    """pll_loop as the logic holds it from power-up through the band search: the supply (and the
    bench's logic supply and high codes with it) rising from 0 V over lp.T_RAMP, every node
    from 0 V (uic); en rising at T_EN through a kit buffer; the preset codes through kit
    buffers at the schedule's times (00 until vmid's preset); hold = 1, pfd_rst = 1, cp_en = 0
    (both pumps parked, the PFD in reset: seq's outputs in every state up to the band search's
    end), trim code TRIM_NOMINAL, the reference held low through 50 ohm; the oscillator side's
    load on vint and vp (benches/behav/osc_div_behav.spice's estimate)."""
    vdd = env["vdd"]
    end = schedule.end()
    static = {"pfd_rst": 1, "cp_en": 0, "hold": 1, "cal_up": 0, "cal_dn": 0, "div": 0}
    static.update({f"t{k}": (TRIM_NOMINAL >> k) & 1 for k in range(4)})
    port = {n: ("code_hi" if bit else "code_lo") for n, bit in static.items()}
    pins = ["ref", "en", "pfd_rst", "cp_en", "hold", "preset0", "preset1", "cal_up", "cal_dn",
            "t0", "t1", "t2", "t3", "div", "wide", "vint", "vp", "vcopy", "vref_reg"]
    body = [f"{name}: vint from power-up through the band search's presets ({schedule.name})",
            lp.head(env),
            f"Vdd vdd 0 {lp.pwl([(0, 0), (lp.T_RAMP, vdd)])}",
            "Vddl vddl vdd 0      $ the bench's logic supply follows the supply",
            "Vrefs refs 0 0", "Rref refs ref 50",
            "Vhi s_hi vdd 0", lp.kit_buffer("khi", "s_hi", "code_hi"),
            "Vlo s_lo 0 0", lp.kit_buffer("klo", "s_lo", "code_lo"),
            f"Ven s_en 0 {lp.pwl([(0, 0), (T_EN - 50e-12, 0), (T_EN + 50e-12, vdd)])}",
            lp.kit_buffer("ken", "s_en", "en")]
    for k, wave in enumerate(preset_waves(schedule, vdd)):
        body += [f"Vp{k} sp{k} 0 pwl(" + " ".join(f"{t:.10g} {v:g}" for t, v in wave) + ")",
                 lp.kit_buffer(f"kp{k}", f"sp{k}", f"preset{k}")]
    body += ["xloop vdd 0 " + " ".join(port.get(p, p) for p in pins) + " pll_loop",
             "Cl_vint vint 0 150f   $ load estimate: the oscillator side on vint, as osc_div_behav",
             "Cl_vp vp 0 50f       $ load estimate: the small TGs' gates and ctl_comp on vp"]
    probes = "v(vint) v(xloop.vmid) v(xloop.vcal_lo) v(xloop.vcal_hi)"
    body += [".options method=trap klu", ".control", f"save {probes}",
             f"tran 10n {end + 20e-9:.6g} 0 {PRESET_TMAX:.3g} uic", f"wrdata {name}.txt {probes}",
             "quit", ".endc", ".end"]
    return "\n".join(body) + "\n"


# ================================================================ running

MAY_FAIL = re.compile(r"^error: measure +(t1|t2|t5) +when", re.IGNORECASE)
POLL = 2.0             # s between looks for an idle core (as pm.run_when_free)


_RUNNING = [0]                 # this process's ngspice runs now going (run_deck)
# the runs' priority (fit's `nice`): the background (lp.BACKGROUND_NICE) where no chain of runs
# waits for the fit; the jitter corner's fit runs at the normal priority, since the jitter's own
# chain of runs (about 25 CPU-minutes, one after another) starts only once that fit has ended
_NICE = [lp.BACKGROUND_NICE]
_RUNNING_LOCK = threading.Lock()


def running() -> int:
    with _RUNNING_LOCK:
        return _RUNNING[0]


def run_deck(folder: Path, name: str, text: str, parts: list | None = None) -> str:
    """One ngspice run (lp.run_ngspice) at the fit's priority (_NICE: the background,
    lp.BACKGROUND_NICE, unless the fit was asked for the normal one); parts as
    lp.run_ngspice's. In the fmax run, the measures that a failing clock frequency leaves
    without a crossing (t1, t2, t5) may fail, and nothing else."""
    with _RUNNING_LOCK:
        _RUNNING[0] += 1
    try:
        return lp.run_ngspice(folder, name, text, parts=parts, nice=_NICE[0])
    except lp.BenchError as exc:
        log_path = folder / f"{name}.log"
        if not name.startswith("fmax_") or not log_path.exists():
            raise FitError(str(exc)) from exc
        log = log_path.read_text()
        bad = [ln for ln in log.splitlines() if ln.lower().startswith("error")
               and not MAY_FAIL.match(ln)]
        if bad or "fmax_hz =" not in log:
            raise FitError(str(exc)) from exc
        return log
    finally:
        with _RUNNING_LOCK:
            _RUNNING[0] -= 1


def run_jobs(folder: Path, jobs: list, reuse: bool = False, free=None) -> dict[str, str]:
    """Runs jobs through pm.run_when_free (one run always, more only while `free` reports an
    idle core; the first failure in the jobs' order is raised once the started runs have
    ended), in the order given; returns each run's log by name. A job is (name, deck),
    (name, deck, parts) or (name, deck, parts, after: called once the run has ended, run or
    not), or a callable that returns one when its run may start (a run at the lock point:
    LockGate.job). With reuse, a run whose log and deck (the same text) are already in folder
    is measured again, not rerun (its parts are then not reported)."""
    def one(job):
        if callable(job):
            job = job()
        name, text, *rest = job
        parts, after = (rest + [None, None])[:2]
        try:
            deck, log_path = folder / f"{name}.sp", folder / f"{name}.log"
            if reuse and log_path.exists() and deck.exists() and deck.read_text() == text:
                return name, log_path.read_text()
            return name, run_deck(folder, name, text, parts=parts)
        finally:
            if after is not None:
                after()
    return dict(pm.run_when_free(list(jobs), one, free=free))


def read_run(folder: Path, name: str, probes: list[str]) -> dict:
    try:
        return pm.read_wrdata(folder / f"{name}.txt", probes)
    except pm.MeasureError as exc:
        raise FitError(f"{name}: {exc}") from exc


def check_vmid(name: str, t, vmid) -> None:
    """vmid (0.90 V by design) within 0.8 ... 1.0 V over the run: else the operating point
    was non-physical."""
    lo, hi = float(np.min(vmid)), float(np.max(vmid))
    if lo < 0.8 or hi > 1.0:
        raise FitError(f"{name}: vmid spans {lo:.3f} .. {hi:.3f} V: a non-physical operating point")

TUNE_PROBES = lp.OUTPUTS + ["vmid", "vring"]


def check_start(name: str, vring, vdd: float) -> None:
    """vring at the run's first point within the rails (lp.OP_MARGIN beyond): else the
    operating point was non-physical (the kit resistors' branches far outside the supplies,
    docs/failures/nonphysical-operating-points.md), and the ring never starts."""
    v = float(vring[0])
    if not -lp.OP_MARGIN <= v <= vdd + lp.OP_MARGIN:
        raise FitError(f"{name}: vring {v:.3f} V at the start: a non-physical operating point")


def tune_name(c: str, vint: float) -> str:
    return f"tune_{c}_v{round(vint * 1000):04d}"


def tuning_table(folder: Path, env: dict, notes: list[str], vints) -> np.ndarray:
    """The frequency table [band][vint][dvp] from the tuning runs at vints. A point whose ring
    ran below GUESS_MARGIN x its guess fails: its window and settles were shorter than planned."""
    c, vdd = tag(env), env["vdd"]
    table = np.zeros((BANDS, len(vints), len(DVP)))
    worst = (0.0, None)
    for i, v in enumerate(vints):
        name = tune_name(c, v)
        data = read_run(folder, name, TUNE_PROBES)
        check_vmid(name, data["time"], data["vmid"])
        check_start(name, data["vring"], vdd)
        edges = [pm.crossings(data["time"], data[o], vdd / 2, "rise") for o in lp.OUTPUTS]
        for p in tune_schedule(v, env):
            where = f"{name}: band {p['band']}, vp - vint {p['dvp']:+.1f} V"
            try:
                f, drift = window_frequency(edges, p["t_meas"], p["t_end"])
            except FitError as exc:
                raise FitError(f"{where}: {exc}") from exc
            if f < GUESS_MARGIN * p["f_guess"]:
                raise FitError(f"{where}: {f / 1e6:.1f} MHz, below {GUESS_MARGIN:g} x the schedule's "
                               f"guess of {p['f_guess'] / 1e6:.1f} MHz (SPEED): its window and "
                               "settles were too short")
            if drift > worst[0]:
                worst = (drift, p)
            table[p["band"], i, DVP.index(p["dvp"])] = f
    d, p = worst
    if d > MAX_DRIFT:
        raise FitError(f"tuning point band {p['band']}, vint {p['vint']} V, vp - vint "
                       f"{p['dvp']:+.1f} V has not settled: its periods moved {d * 100:.1f} %")
    notes.append(f"# runs {', '.join(tune_name(c, v) for v in vints)} (transistors, {pm.netlist_source()}): f at "
                 f"vint " + "/".join(f"{v:g}" for v in vints) + " V, vp = vint, by band (MHz): "
                 + "; ".join(f"b{b} " + " ".join(f"{table[b, i, 1] / 1e6:.0f}" for i in range(len(vints)))
                             for b in range(BANDS))
                 + f"; largest period drift inside a window {d * 100:.2f} %")
    return table


def lock_point(table: np.ndarray, vmid: float) -> tuple[int, float]:
    """The band search's choice at vint = vmid (nearest 800 MHz) with vp on vint (dvp = 0), and
    vint for 800 MHz in it."""
    at_mid = [float(np.interp(vmid, VINT, table[b, :, 1])) for b in range(BANDS)]
    band = min(range(BANDS), key=lambda b: abs(at_mid[b] - F_LOCK))
    return band, crossing_inside(VINT, table[band, :, 1], F_LOCK)


class LockFinder:
    """lock_point's answer from the tuning runs' vp = vint points as they come in (each run
    reports one after each band's vp = vint window, the first eight points of its schedule),
    so that the runs at the lock point start before the tuning runs end. The band: nearest
    800 MHz at vint = vmid; the bands run slower with the band number (band 0 fastest), so once
    a band at vmid runs at or below 800 MHz no later band is nearer, and the choice among the
    bands so far is lock_point's. The vint: the line between the band's two neighbouring grid
    points that bracket 800 MHz, which is what crossing_inside reads from the whole rising
    column. `found` is set once both are known (`result` = (band, vint)), or by `close` when
    no more points will come (`result` may then be None). fit() checks the answer against
    lock_point on the whole table (the band order and the column's rise are checked there)."""

    def __init__(self, vmid: float):
        self.vmid = vmid
        self.f: dict[tuple[float, int], float] = {}    # (vint, band) -> f at vp = vint
        self.result: tuple[int, float] | None = None
        self.t_found: float | None = None               # time.time() of the answer
        self.found = threading.Event()
        self._lock = threading.Lock()

    def add(self, vint: float, band: int, f: float) -> None:
        with self._lock:
            self.f[(vint, band)] = f
            if self.result is None:
                self.result = self._answer()
                if self.result is not None:
                    self.t_found = time.time()
                    self.found.set()

    def close(self) -> None:
        self.found.set()

    def _column(self, band: int) -> dict[float, float]:
        return {v: self.f[(v, band)] for v in VINT if (v, band) in self.f}

    def _answer(self) -> tuple[int, float] | None:
        lo = max(v for v in VINT if v <= self.vmid)
        hi = min(v for v in VINT if v >= self.vmid)
        at_mid = []
        for b in range(BANDS):
            col = self._column(b)
            if lo not in col or hi not in col:
                break
            at_mid.append(float(np.interp(self.vmid, sorted({lo, hi}),
                                          [col[v] for v in sorted({lo, hi})])))
            if at_mid[-1] <= F_LOCK:
                break
        if not at_mid or (at_mid[-1] > F_LOCK and len(at_mid) < BANDS):
            return None
        band = min(range(len(at_mid)), key=lambda b: abs(at_mid[b] - F_LOCK))
        col = self._column(band)
        for a, b in zip(VINT, VINT[1:]):
            if a in col and b in col and col[a] <= F_LOCK <= col[b] and col[a] < col[b]:
                return band, float(np.interp(F_LOCK, [col[a], col[b]], [a, b]))
        return None


class LockGate:
    """The runs at the lock point (wake, sixth tuning point, hold, ctl) in the fit's one list of
    runs, after the five tuning runs. Each (`job`) waits for the lock point: the LockFinder's
    answer, or lock_point on the whole five-point table once every tuning run has ended
    (`tuning_ended`) without one; then for an idle core, or for the fit to have no run going
    (one always). While one waits for a core, `free` reports none, so that run_jobs starts
    nothing else before it: these runs are the fit's longest chain."""

    def __init__(self, finder: LockFinder, whole_table, tuning_runs: int):
        self.finder = finder
        self.whole_table = whole_table          # () -> (band, vint), from the whole table
        self.left = tuning_runs
        self.used: tuple | None = None          # (band, vint, "early" or "whole")
        self.error: BaseException | None = None
        self._waiting = 0
        self._lock = threading.Lock()
        self._start = threading.Lock()

    def tuning_ended(self) -> None:
        with self._lock:
            self.left -= 1
            if self.left == 0:
                self.finder.close()

    def free(self) -> int:
        with self._lock:
            waiting = self._waiting
        return 0 if waiting else pm.free_cores()

    def lock_point(self) -> tuple:
        self.finder.found.wait()
        with self._lock:
            if self.used is None and self.error is None:
                try:
                    if self.finder.result is not None:
                        self.used = (*self.finder.result, "early")
                    else:
                        self.used = (*self.whole_table(), "whole")
                except BaseException as exc:
                    self.error = exc
            if self.error is not None:
                raise self.error
            return self.used

    def job(self, make):
        """A job for run_jobs: make(band, vint) -> (name, deck), given once the lock point is
        known and a core is idle for it."""
        def ready():
            band, vint, _ = self.lock_point()
            with self._lock:
                self._waiting += 1
            try:
                with self._start:             # one at a time; the one before had a moment
                    time.sleep(0.5)           # to show as a running ngspice
                    while pm.free_cores() == 0 and running() > 0:
                        time.sleep(POLL)
            finally:
                with self._lock:
                    self._waiting -= 1
            return make(band, vint)
        return ready


# ================================================================ block measurements
# Each reads one block run (its log and wrdata file in folder), appends its summary line to
# notes and returns its values; fit() and the loop bench's own characterisation
# (benches/pll.py) call them on their own runs.

def measure_pumps(folder: Path, name: str, log: str, notes: list) -> dict:
    """The pumps run: cp_prop's current per trim code and direction, cp_int's currents, the
    calibration-mode steps vp - vret, the bias's levels and cp_int's clamps."""
    pv = read_values(log, ["vcal_lo", "vcal_hi", "clamp_lo", "clamp_hi"])
    d = read_run(folder, name, PUMP_PROBES)
    t = d["time"]
    res = {}
    ret_off = 0.0    # the calibration copy's largest |vret - vint| in the read parts
    for w in pump_windows():
        k, dr = w["code"], w["dir"]
        m = (t >= w["t_end"] - 10e-9 - 2 * PUMP_READ) & (t <= w["t_end"])   # the read part
        ret_off = max(ret_off, float(np.max(np.abs(d["vretb"][m] - PUMP_V))))
        # settled within 1 %, or within 0.2 % of the nominal current / step (the off windows)
        for q, wave, tol, floor in (("ip", d["ip"], 1e-2, 0.13e-6), ("ii", d["ii"], 1e-2, 10e-9),
                                    ("cal", d["vpb"] - d["vretb"], 1e-2, 0.2e-3)):
            if q == "cal" and dr == "off":
                continue
            res[q, dr, k] = settled_mean(t, wave, w["t_end"] - 10e-9, PUMP_READ,
                                         f"{name}: {q} at code {k}, {dr}", tol, floor)
    if ret_off > VRET_BUDGET:
        raise FitError(f"{name}: vint_buf's vret leaves its vint by {ret_off * 1e3:.1f} mV in "
                       f"calibration (its budget {VRET_BUDGET * 1e3:.0f} mV)")
    # the bias's vmid (the band search's preset level), as an operating-point check of each bias
    vmid = pm.window_mean(t, d["vmid"], 0.0, pump_windows()[-1]["t_end"])
    check_vmid(name, t, d["vmid"])
    check_vmid(name + " (calibration copy)", t, d["vmidb"])
    if pm.window_mean(t, d["idd"], 0.0, t[-1]) >= 0:
        raise FitError(f"{name}: the supply takes in current")
    # current into vp (the held source's current) with the pump on, less the current with both
    # off (Rp's, from vp to vret: vint_buf's offset alone); ip_dn_a is the current drawn from vp
    ip_up = [res["ip", "up", k] - res["ip", "off", k] for k in range(TRIM_CODES)]
    ip_dn = [res["ip", "off", k] - res["ip", "dn", k] for k in range(TRIM_CODES)]
    ii_up = float(np.mean([res["ii", "up", k] - res["ii", "off", k] for k in range(TRIM_CODES)]))
    ii_dn = float(np.mean([res["ii", "off", k] - res["ii", "dn", k] for k in range(TRIM_CODES)]))
    cal_up = [res["cal", "up", k] for k in range(TRIM_CODES)]
    cal_dn = [res["cal", "dn", k] for k in range(TRIM_CODES)]
    for what, seq in (("cp_prop up current", ip_up), ("cp_prop dn current", ip_dn),
                      ("calibration up step", cal_up), ("calibration dn step", [-x for x in cal_dn])):
        if min(seq) <= 0 or np.any(np.diff(seq) <= 0):
            raise FitError(f"{name}: {what} does not rise with the trim code: "
                           + " ".join(f"{x:.3g}" for x in seq))
    if ii_up <= 0 or ii_dn <= 0:
        raise FitError(f"{name}: cp_int gives {ii_up:.3g} A up and {ii_dn:.3g} A down")
    i_off = max(abs(res["ip", "off", k]) for k in range(TRIM_CODES))
    notes.append(f"# run {name} (transistors, {pm.netlist_source()}): vmid {vmid:.4f} V, vcal "
                 f"{pv['vcal_lo']:.4f} / {pv['vcal_hi']:.4f} V; cp_prop code 0/{TRIM_NOMINAL}/15 up "
                 f"{ip_up[0] * 1e6:.1f}/{ip_up[TRIM_NOMINAL] * 1e6:.1f}/{ip_up[15] * 1e6:.1f} uA, dn "
                 f"{ip_dn[0] * 1e6:.1f}/{ip_dn[TRIM_NOMINAL] * 1e6:.1f}/{ip_dn[15] * 1e6:.1f} uA "
                 f"(both off: at most {i_off * 1e9:.0f} nA into vp); "
                 f"cp_int {ii_up * 1e6:.2f} / {ii_dn * 1e6:.2f} uA; calibration vp - vret at code "
                 f"{TRIM_NOMINAL} {cal_up[TRIM_NOMINAL] * 1e3:+.1f} / {cal_dn[TRIM_NOMINAL] * 1e3:+.1f} mV "
                 f"(vret within {ret_off * 1e3:.2f} mV of vint); "
                 f"cp_int clamps {pv['clamp_lo']:.3f} / {pv['clamp_hi']:.3f} V")
    return {"vmid": vmid, "vcal_lo": pv["vcal_lo"], "vcal_hi": pv["vcal_hi"],
            "vint_min": pv["clamp_lo"], "vint_max": pv["clamp_hi"],
            "ip_up_a": ip_up, "ip_dn_a": ip_dn, "ii_up_a": ii_up, "ii_dn_a": ii_dn,
            "cal_dvp_up_v": cal_up, "cal_dvp_dn_v": cal_dn}


def measure_filter(name: str, log: str, notes: list) -> dict:
    """The filter run: Rp, Cp (between vp and vret at 5 MHz) and Cint."""
    fv = read_values(log, ["rp_ohm", "cvp_f", "cint_f"])
    if not (fv["rp_ohm"] > 0 and fv["cvp_f"] > 0 and fv["cint_f"] > 0):
        raise FitError(f"{name}: Rp {fv['rp_ohm']:.4g}, Cp {fv['cvp_f']:.4g}, "
                       f"Cint {fv['cint_f']:.4g}: not all positive")
    notes.append(f"# run {name} (transistors, {pm.netlist_source()}): Rp {fv['rp_ohm'] / 1e3:.3f} kohm, "
                 f"Cp {fv['cvp_f'] * 1e12:.3f} pF, Cint {fv['cint_f'] * 1e12:.2f} pF")
    return {"rp_ohm": fv["rp_ohm"], "cp_f": fv["cvp_f"], "cint_f": fv["cint_f"]}


def measure_pfd(folder: Path, name: str, vdd: float, notes: list) -> float:
    """The PFD run: the up and dn pulse width with ref and div aligned (the reset delay)."""
    d = read_run(folder, name, ["up", "dn", "refb"])
    widths = []
    for t_edge in (30e-9, 50e-9):
        widths += [pulse_width(d["time"], d[s], vdd / 2, t_edge - 2e-9) for s in ("up", "dn")]
    t_reset = float(np.mean(widths))
    notes.append(f"# run {name} (transistors, {pm.netlist_source()}): up / dn width with ref and div "
                 f"aligned {widths[0] * 1e12:.0f} / {widths[1] * 1e12:.0f} ps (30 ns), "
                 f"{widths[2] * 1e12:.0f} / {widths[3] * 1e12:.0f} ps (50 ns)")
    return t_reset


def measure_div(folder: Path, name: str, vdd: float, notes: list) -> tuple[int, float]:
    """The divider run: the oscillator edge of the first div edge after div_rst_b, and the
    edge-to-edge latency."""
    d = read_run(folder, name, ["lo", "div", "rst"])
    lo_e = pm.crossings(d["time"], d["lo"], vdd / 2, "rise")
    t_rel = pm.crossings(d["time"], d["rst"], vdd / 2, "rise")
    if t_rel.size != 1:
        raise FitError(f"{name}: div_rst_b rises {t_rel.size} times")
    first, t_div = first_division(lo_e, float(t_rel[0]),
                                  pm.crossings(d["time"], d["div"], vdd / 2, "rise"), NDIV)
    notes.append(f"# run {name} (transistors, {pm.netlist_source()}): first div edge on oscillator edge "
                 f"{first} after div_rst_b, latency {t_div * 1e12:.0f} ps")
    return first, t_div


def measure_fmax(name: str, log: str, notes: list) -> float:
    """The fmax run: the divider's highest clock at N = 16 (bisection)."""
    fmax = read_values(log, ["fmax_hz", "fmin_fail_hz"])
    if fmax["fmax_hz"] <= FMAX_LO or fmax["fmin_fail_hz"] >= FMAX_HI:
        raise FitError(f"{name}: the divider's limit lies outside the search, "
                       f"{FMAX_LO / 1e9:g} .. {FMAX_HI / 1e9:g} GHz")
    div_fmax = fmax["fmax_hz"]
    notes.append(f"# run {name} (transistors, {pm.netlist_source()}): the divider divides by {NDIV} up to "
                 f"{div_fmax / 1e9:.2f} GHz (bisection, {(FMAX_HI - FMAX_LO) / 2 ** FMAX_STEPS / 1e9:.1f} GHz steps)")
    return div_fmax


def measure_ctl(name: str, log: str, notes: list) -> float:
    """The ctl run: ctl_comp's pole on the vp path (vp_b / vp), as a time constant."""
    cv = read_values(log, ["h0", "f3db"])
    tau_ctl = 1 / (2 * math.pi * cv["f3db"])
    notes.append(f"# run {name} (transistors, {pm.netlist_source()}, small signal at the lock point): "
                 f"vp_b / vp {cv['h0']:.3f} at 1 MHz, -3 dB at {cv['f3db'] / 1e6:.0f} MHz")
    return tau_ctl


def _min_log(fun, lo: float, hi: float, n: int = 48) -> tuple[float, float, int]:
    """(x, fun(x), edge) at fun's least over [lo, hi]: a logarithmic grid of n points, then a
    golden-section search between the best point's neighbours to 1e-4 relative; edge is -1 or
    +1 where the best grid point is lo or hi, else 0."""
    xs = np.geomspace(lo, hi, n)
    fs = [fun(x) for x in xs]
    k = int(np.argmin(fs))
    a, b = math.log(xs[max(k - 1, 0)]), math.log(xs[min(k + 1, n - 1)])
    g = (math.sqrt(5) - 1) / 2
    c, d = b - g * (b - a), a + g * (b - a)
    fc, fd = fun(math.exp(c)), fun(math.exp(d))
    while b - a > 1e-4:
        if fc < fd:
            b, d, fd = d, c, fc
            c = b - g * (b - a)
            fc = fun(math.exp(c))
        else:
            a, c, fc = c, d, fd
            d = a + g * (b - a)
            fd = fun(math.exp(d))
    x, fx = (math.exp(c), fc) if fc < fd else (math.exp(d), fd)
    if fs[k] < fx:
        x, fx = float(xs[k]), fs[k]
    return x, fx, (-1 if k == 0 else 1 if k == n - 1 else 0)


def _tail(step: dict) -> np.ndarray:
    """The run's samples of a step within PRESET_TAIL of the way from its level."""
    return np.abs(step["level"] - step["v"]) <= PRESET_TAIL * abs(step["level"] - step["v0"])


def preset_errors(step: dict, slew_up: float, slew_dn: float, tau: float) -> tuple[float, float]:
    """The fitted curve against a step of the run: the largest |error| (V) over its hold, and
    over the last PRESET_TAIL of the way (_tail). A step that never comes that near its level
    fails."""
    tail = _tail(step)
    if not np.any(tail):
        raise FitError(f"the step {step['what']} never comes within {PRESET_TAIL * 100:.0f} % of "
                       f"the way to its level ({step['level']:.4f} V) in its hold")
    err = np.abs(preset_vint(step["v0"], step["level"], slew_up, slew_dn, tau, step["u"])
                 - step["v"])
    return float(err.max()), float(err[tail].max())


def count_error(step: dict, slew_up: float, slew_dn: float, tau: float) -> float:
    """The fitted curve's mean error (V) against the run over the step's count (from
    step["count_at"] after the step, cal.SETTLE_CYCLES cycles where the step does not say, for
    WINDOW cycles or the rest of the hold): what moves the model's count."""
    a = step.get("count_at", cal.SETTLE_CYCLES * TREF)
    m = (step["u"] >= a) & (step["u"] <= a + cal.WINDOW * TREF)
    e = preset_vint(step["v0"], step["level"], slew_up, slew_dn, tau, step["u"][m]) - step["v"][m]
    return float(np.mean(e))


def fit_preset(steps: list[dict], notes: list) -> dict:
    """The "preset" entry of the parameters from the run's steps (each: key (the target), what
    (its name), v0, level, u (s from the step, evenly spaced), v (vint there) and settle (the
    run's time to within 1 mV)): per target, tau and the slew rate of each direction that
    make preset_vint's largest error in the last PRESET_TAIL of the way (the judged part, where
    a settled count is taken) the least over every step into it (minimax; for each tau each
    direction's rate alone, tau by a search over PRESET_TAU). A direction that the run does
    not step takes the other's rate (said in the note). A slew that no step reaches (the whole
    way exponential) is set at the largest step over tau. Fails (FitError) where a target has
    no step, a step moves vint under PRESET_MIN_STEP or never comes within PRESET_TAIL of its
    level, tau lies at an end of its range, or the curve leaves the run by more than
    PRESET_TAIL_MAX in the last PRESET_TAIL of the way."""
    out = {}
    for key in cal.PRESETS:
        mine = [s for s in steps if s["key"] == key]
        if not mine:
            raise FitError(f"preset: no step into {key} in the run")
        for s in mine:
            if abs(s["level"] - s["v0"]) < PRESET_MIN_STEP:
                raise FitError(f"preset: the step {s['what']} moves vint by "
                               f"{abs(s['level'] - s['v0']) * 1e3:.1f} mV: no step")
            if not np.any(_tail(s)):
                raise FitError(f"preset: the step {s['what']} never comes within "
                               f"{PRESET_TAIL * 100:.0f} % of the way to its level "
                               f"({s['level']:.4f} V) in its hold: vint at "
                               f"{s['v'][-1]:.4f} V at its end")
        groups = {"up": [s for s in mine if s["level"] > s["v0"]],
                  "dn": [s for s in mine if s["level"] < s["v0"]]}

        def worst(group, slew, tau):
            return max(float(np.max(np.abs(preset_vint(s["v0"], s["level"], slew, slew, tau,
                                                       s["u"][_tail(s)]) - s["v"][_tail(s)])))
                       for s in group)

        def best_slew(group, tau):
            top = max(abs(s["level"] - s["v0"]) for s in group) / tau     # beyond: exponential
            if top <= PRESET_SLEW_MIN:
                return top, worst(group, top, tau), 1
            r, e, edge = _min_log(lambda r: worst(group, r, tau), PRESET_SLEW_MIN, top)
            if edge > 0:                   # exponential all the way, unless a slew beats it
                e_top = worst(group, top, tau)
                return (top, e_top, 1) if e_top <= e + 1e-6 else (r, e, 0)
            return r, e, edge

        def total(tau):
            return max(best_slew(g, tau)[1] for g in groups.values() if g)

        tau, _, edge = _min_log(total, *PRESET_TAU)
        if edge:
            raise FitError(f"preset {key}: the time constant lies at the end of its range "
                           f"{PRESET_TAU[0] * 1e9:g} ns ... {PRESET_TAU[1] * 1e6:g} us")
        rate, said = {}, []
        for d, g in groups.items():
            if g:
                r, _, edge = best_slew(g, tau)
                if edge < 0:
                    raise FitError(f"preset {key}: the {d} slew lies at the end of its range "
                                   f"({PRESET_SLEW_MIN:g} V/s)")
                rate[d] = r
                if edge > 0:
                    said.append(f"{d}: exponential all the way (no slew reached; set at the "
                                "step over tau)")
        for d, other in (("up", "dn"), ("dn", "up")):
            if d not in rate:
                rate[d] = rate[other]
                said.append(f"{d}: not stepped in the run, the {other} rate taken")
        bad = []
        for s in mine:
            most, tail = preset_errors(s, rate["up"], rate["dn"], tau)
            model_in = preset_within(s["v0"], s["level"], rate["up"], rate["dn"], tau, 1e-3)
            within = (f"{s['settle'] * 1e6:.2f} us" if math.isfinite(s["settle"])
                      else "not by the hold's end")
            notes.append(f"#   {s['what']}: {s['v0']:.4f} -> {s['level']:.4f} V; within 1 mV: "
                         f"run {within}, fit {model_in * 1e6:.2f} us (the wait "
                         f"{s.get('count_at', cal.SETTLE_CYCLES * TREF) * 1e6:.2f} us); fitted "
                         "curve off the run by "
                         f"{most * 1e3:.2f} mV at most, {tail * 1e3:.2f} mV in the last "
                         f"{PRESET_TAIL * 100:.0f} % of the way; mean over a count after the "
                         f"wait {count_error(s, rate['up'], rate['dn'], tau) * 1e3:+.2f} mV")
            if tail > PRESET_TAIL_MAX:
                bad.append(f"{s['what']} by {tail * 1e3:.2f} mV")
        notes.append(f"#   preset {key}: slew up {rate['up'] / 1e6:.4g} V/us, down "
                     f"{rate['dn'] / 1e6:.4g} V/us, tau {tau * 1e9:.1f} ns"
                     + (f" ({'; '.join(said)})" if said else ""))
        if bad:
            raise FitError(f"preset {key}: the fitted curve leaves {', '.join(bad)} in the last "
                           f"{PRESET_TAIL * 100:.0f} % of the way (bound "
                           f"{PRESET_TAIL_MAX * 1e3:g} mV)")
        out[key] = {"slew_up_v_per_s": rate["up"], "slew_dn_v_per_s": rate["dn"], "tau_s": tau}
    return out


def preset_run(folder: Path, name: str, schedule: PresetSchedule = PRESET_SCHEDULE) -> dict:
    """The preset run as the schedule made it: the run's time and vint (t, vint), vint where
    power-up leaves it (vint_powerup: its mean over PRESET_LEVEL_READ before en; a negative
    one fails: cint starts from 0 V and the supply's ramp lifts it), and each count of
    schedule.counts() with its level (the preset's node over PRESET_LEVEL_READ before the
    preset connects; a preset that connects with en, before its node is up, takes the level
    of the run's last preset of that node), v_start (vint at the count's start), err_start
    (v_start - level), err_mean (vint - level over the count's window), err_max (its largest
    magnitude there), all in V. The run must reach the last count's end, every level be read,
    vmid lie within 0.8 ... 1.0 V (check_vmid: else a non-physical state) and vcal_lo < vmid <
    vcal_hi."""
    d = read_run(folder, name, PRESET_PROBES)
    t, vint = d["time"], d["vint"]
    counts = [dict(c) for c in schedule.counts()]
    end = counts[-1]["t_end"]
    if t[-1] < end * (1 - 1e-6):
        raise FitError(f"{name}: the run ends at {t[-1] * 1e6:.2f} us, before its last count's "
                       f"end at {end * 1e6:.2f} us")

    def mean(v, t0, t1, what):
        try:
            return pm.window_mean(t, v, t0, t1)
        except pm.MeasureError as exc:
            raise FitError(f"{name}: {what}: {exc}") from exc

    early, late = PRESET_LEVEL_READ
    for c in counts:
        if c["t_preset"] > T_EN + 1e-9:
            node = PRESET_NODES[c["key"]]
            c["level"] = mean(d[node], c["t_preset"] - early, c["t_preset"] - late,
                              f"{node} before its preset at {c['t_preset'] * 1e6:.2f} us")
    for c in counts:
        if "level" not in c:
            later = [x for x in counts if x["key"] == c["key"] and "level" in x]
            if not later:
                raise FitError(f"{name}: no level of {PRESET_NODES[c['key']]} read in the run "
                               "(every preset to it connects with en)")
            c["level"] = later[-1]["level"]
    lv = {c["key"]: c["level"] for c in counts}
    check_vmid(name, t, np.array([c["level"] for c in counts if c["key"] == "vmid"]))
    if not lv.get("lo", -math.inf) < lv["vmid"] < lv.get("hi", math.inf):
        raise FitError(f"{name}: the levels are out of order: "
                       + ", ".join(f"{PRESET_NODES[k]} {v:.4f} V" for k, v in lv.items()))
    for c in counts:
        c["v_start"] = float(np.interp(c["t_start"], t, vint))
        c["err_start"] = c["v_start"] - c["level"]
        c["err_mean"] = mean(vint - c["level"], c["t_start"], c["t_end"],
                             f"vint over the count at {c['t_start'] * 1e6:.2f} us")
        inside = (t > c["t_start"]) & (t < c["t_end"])
        edges = np.interp([c["t_start"], c["t_end"]], t, vint)
        c["err_max"] = float(np.max(np.abs(np.concatenate([vint[inside], edges]) - c["level"])))
    vint_powerup = mean(vint, T_EN - early, T_EN - late, "vint before en")
    if vint_powerup < 0:
        raise FitError(f"{name}: vint is {vint_powerup * 1e3:.3f} mV before en: below 0 V, "
                       "not a level power-up leaves on cint")
    return {"name": name, "schedule": schedule, "t": t, "vint": vint, "counts": counts,
            "vint_powerup": vint_powerup}


def preset_run_notes(run: dict, notes: list, per_count: bool = True) -> None:
    """One line for the run, one a count (with per_count), and the check of the band state's
    first count."""
    s, counts = run["schedule"], run["counts"]
    lv = {c["key"]: c["level"] for c in counts}
    notes.append(f"# run {run['name']} (transistors, {pm.netlist_source()}, pll_loop from power-up, "
                 f"ref held, PFD in reset, pumps parked, hold = 1; {s.describe()}): vint at en "
                 f"{run['vint_powerup'] * 1e3:.3f} mV (where power-up leaves it); levels "
                 + ", ".join(f"{PRESET_NODES[k]} {lv[k]:.4f} V" for k in ("vmid", "lo", "hi")
                             if k in lv))
    for k, c in enumerate(counts if per_count else [], 1):
        notes.append(f"#   count {k} at {PRESET_NODES[c['key']]} (from "
                     f"{'power-up' if c['prev'] == 'none' else PRESET_NODES[c['prev']]}; preset "
                     f"{(c['t_start'] - c['t_preset']) / TREF:.0f} cycles before, count "
                     f"{c['t_start'] * 1e6:.2f} ... {c['t_end'] * 1e6:.2f} us): vint - level "
                     f"{c['err_start'] * 1e3:+.3f} mV at its start, {c['err_mean'] * 1e3:+.3f} mV "
                     f"mean over the count, {c['err_max'] * 1e3:.3f} mV at most")
    first = counts[0]
    ok = abs(first["err_start"]) <= PRESET_START_TOL
    notes.append(f"#   the band state's first count starts with vint {first['err_start'] * 1e3:+.3f} "
                 f"mV from vmid ({first['v_start']:.4f} V against {first['level']:.4f} V): "
                 + ("within" if ok else "NOT within") + f" {PRESET_START_TOL * 1e3:g} mV")
    late = [(k, c) for k, c in enumerate(counts, 1) if abs(c["err_start"]) > PRESET_START_TOL]
    if late and per_count:
        notes.append("#   counts that start more than "
                     f"{PRESET_START_TOL * 1e3:g} mV from their level: "
                     + ", ".join(f"count {k} at {PRESET_NODES[c['key']]} by "
                                 f"{c['err_start'] * 1e3:+.3f} mV" for k, c in late))


def preset_steps(run: dict) -> list[dict]:
    """The run's steps between presets (every count but the first, which starts from power-up
    and is no follower's slew), for fit_preset: key, what, v0 (vint when the preset
    connects), level, u (s from the preset, PRESET_GRID points to the next preset or the run's
    last count's end), v (vint there), settle (the run's time to within 1 mV of the level for
    good; inf where it never stays there) and count_at (the schedule's wait)."""
    t, vint, counts = run["t"], run["vint"], run["counts"]
    steps = []
    for k, c in enumerate(counts[1:], 1):
        ts = c["t_preset"]
        hold = (counts[k + 1]["t_preset"] if k + 1 < len(counts) else c["t_end"]) - ts
        u = np.linspace(0.0, hold, PRESET_GRID)
        tt = (t >= ts) & (t <= ts + hold)
        far = np.abs(vint[tt] - c["level"]) > 1e-3
        settle = (0.0 if not far.any() else math.inf if far[-1]
                  else float(t[tt][np.nonzero(far)[0][-1] + 1] - ts))
        steps.append({"key": c["key"], "what": f"{PRESET_NODES[c['prev']]} to "
                      f"{PRESET_NODES[c['key']]} at {ts * 1e6:.2f} us",
                      "v0": float(np.interp(ts, t, vint)), "level": c["level"], "u": u,
                      "v": np.interp(ts + u, t, vint), "settle": settle,
                      "count_at": run["schedule"].settle * TREF})
    return steps


def measure_preset(folder: Path, name: str, notes: list,
                   schedule: PresetSchedule = PRESET_SCHEDULE) -> dict:
    """The preset run (preset_run, its notes), then fit_preset on its steps between presets.
    Returns {"preset": fit_preset's entry, "vint_powerup_v": vint at en}."""
    run = preset_run(folder, name, schedule)
    preset_run_notes(run, notes, per_count=False)     # each count: the model bench's report
    return {"preset": fit_preset(preset_steps(run), notes), "vint_powerup_v": run["vint_powerup"]}


def preset_counts(p, run: dict) -> list[dict]:
    """The counts that the model's tuning table (p: model.params.Params, the frequency at
    dvp = 0, vp resting on vint) gives over the run's vint in each count's window, for the
    (band, N) of PRESET_COUNT_CASES at its preset: count = the integral of f(band, vint(t))
    over the window (the run's vint interpolated at PRESET_COUNT_GRID points, trapezoids) / N;
    settled = f(band, level) x the window / N; shift = count - settled; clipped: "below",
    "above" (or both) where vint left the table's vint range in the window (the table is held
    at its edge there: below, the count is an upper bound, the ring running slower or not at
    all; above, a lower bound), else ""; and the band's settled counts at the run's vcal_lo
    and vcal_hi levels (c_lo, c_hi: its span for the band search's 10 % margin)."""
    t, vint = run["t"], run["vint"]
    lv = {c["key"]: c["level"] for c in run["counts"]}
    out = []
    for k, c in enumerate(run["counts"], 1):
        tw = np.linspace(c["t_start"], c["t_end"], PRESET_COUNT_GRID)
        vw = np.interp(tw, t, vint)
        span = tw[-1] - tw[0]
        for band, ndiv in PRESET_COUNT_CASES[c["key"]]:
            f = p.surface(band, vw, np.zeros_like(vw))[0]
            count = float(np.sum(0.5 * (f[1:] + f[:-1]) * np.diff(tw))) / ndiv
            below, above = bool(np.any(vw < p.vint[0])), bool(np.any(vw > p.vint[-1]))
            settled = p.freq(band, c["level"]) * span / ndiv
            ends = {key: p.freq(band, lv[key]) * span / ndiv for key in ("lo", "hi") if key in lv}
            out.append({"index": k, "key": c["key"], "band": band, "ndiv": ndiv,
                        "count": count, "settled": settled, "shift": count - settled,
                        "clipped": ("below" if below else "") + (" and " if below and above
                                                                  else "") + ("above" if above else ""),
                        "c_lo": ends.get("lo", math.nan),
                        "c_hi": ends.get("hi", math.nan)})
    return out


def preset_count_notes(cases: list[dict], notes: list) -> None:
    """Each count: the count, the settled count, the shift, and where it stands against the
    band search's test at its preset (cal.has_margin's 10 % of the band's span at vcal_lo and
    vcal_hi, the successive approximation's count >= WINDOW at vmid)."""
    for x in cases:
        head = (f"#   count {x['index']} at {PRESET_NODES[x['key']]}, band {x['band']}, N = "
                f"{x['ndiv']}: {x['count']:.2f} (settled {x['settled']:.2f}, shift "
                f"{x['shift']:+.2f})")
        span = x["c_hi"] - x["c_lo"]
        if x["key"] == "vmid":
            tail = (f"; {x['count'] - cal.WINDOW:+.2f} from {cal.WINDOW} (settled "
                    f"{x['settled'] - cal.WINDOW:+.2f}): the successive approximation "
                    f"{'keeps' if x['count'] >= cal.WINDOW else 'drops'} the band "
                    f"({'keeps' if x['settled'] >= cal.WINDOW else 'drops'} it settled)")
        else:
            room = (x["count"] - cal.WINDOW) if x["key"] == "hi" else (cal.WINDOW - x["count"])
            room_s = (x["settled"] - cal.WINDOW) if x["key"] == "hi" else (cal.WINDOW - x["settled"])
            side = "above" if x["key"] == "hi" else "below"
            tail = (f"; room {side} {cal.WINDOW} {room:+.2f} = {100 * room / span:+.1f} % of the "
                    f"band's settled span {span:.2f} (settled {100 * room_s / span:+.1f} %; the "
                    "band search needs 10 %)")
        if x["clipped"]:
            tail += (f"; vint {x['clipped']} the tuning table's range in the window, where the table "
                     "is held at its edge: the count is "
                     + ("a bound" if "and" in x["clipped"] else "an upper bound"
                        if x["clipped"] == "below" else "a lower bound"))
        notes.append(head + tail)


PRESET_FIGURES = ("preset_vint_powerup_mv", "preset_err_start_mv", "preset_err_mean_mv",
                  "preset_count_shift")


def preset_figures(run: dict, cases: list[dict]) -> dict:
    """The run's figures: vint at en (mV), the largest |vint - level| at a count's start and of
    the mean over a count (mV), the largest |count - settled count| (counts)."""
    counts = run["counts"]
    if not counts or not cases:
        raise FitError(f"{run['name']}: no counts to judge")
    return {"preset_vint_powerup_mv": run["vint_powerup"] * 1e3,
            "preset_err_start_mv": max(abs(c["err_start"]) for c in counts) * 1e3,
            "preset_err_mean_mv": max(abs(c["err_mean"]) for c in counts) * 1e3,
            "preset_count_shift": max(abs(x["shift"]) for x in cases)}


def preset_report(folder: Path, name: str, p, schedule: PresetSchedule = PRESET_SCHEDULE,
                  fitted_in: str = "") -> tuple[list[str], dict, dict]:
    """The preset run's figures for the model bench: (note lines, figures, each figure's
    source). vint's figures come from the run (transistors); the counts from the model's tuning
    table (p, fitted in `fitted_in`) over the run's vint."""
    run = preset_run(folder, name, schedule)
    lines: list[str] = []
    preset_run_notes(run, lines)
    cases = preset_counts(p, run)
    lines.append(f"# counts over run {name}'s vint in each count's window, from the model's "
                 f"tuning table{' fitted in ' + fitted_in if fitted_in else ''} (f at dvp = 0, "
                 "vp resting on vint), against the same count with vint at the level:")
    preset_count_notes(cases, lines)
    fig = preset_figures(run, cases)
    src_run = f"run {name} (transistors, {pm.netlist_source()}, from power-up, {schedule.name})"
    src = {k: src_run for k in PRESET_FIGURES}
    src["preset_count_shift"] = (f"the model's tuning table{' (' + fitted_in + ')' if fitted_in else ''}"
                                 f" over vint of {src_run}")
    return lines, fig, src


class _Notes(list):
    """Summary lines, passed on to `report` as they come."""
    def __init__(self, report):
        super().__init__()
        self.report = report

    def append(self, line: str) -> None:
        super().append(line)
        if self.report is not None:
            self.report(line)


def tune_job(env: dict, vint: float, finder: LockFinder | None = None) -> tuple:
    """A tuning run's job for run_jobs: with a finder, the run reports each band's vp = vint
    point as its window ends (its part: that point read from the waveform so far, then the
    part's file deleted) to the finder."""
    name = tune_name(tag(env), vint)
    pts = tune_schedule(vint, env)
    if finder is None:
        return name, osc_deck(env, name, pts, tune_tmax(vint))
    marks = [(k, p) for k, p in enumerate(pts) if p["dvp"] == 0.0]
    parts = [(p["t_end"], f"{name}_p{k:02d}") for k, p in marks]
    vdd = env["vdd"]

    def ask_for(p):
        def ask(path: Path) -> bool:
            try:
                d = pm.read_wrdata(path, TUNE_PROBES)
                edges = [pm.crossings(d["time"], d[o], vdd / 2, "rise") for o in lp.OUTPUTS]
            except pm.MeasureError as exc:
                raise FitError(f"{name}: {exc}") from exc
            check_start(name, d["vring"], vdd)
            f, _ = window_frequency(edges, p["t_meas"], p["t_end"])
            for q in (path, path.with_suffix(".done")):
                q.unlink(missing_ok=True)
            finder.add(vint, p["band"], f)
            return False
        return ask
    deck = osc_deck(env, name, pts, tune_tmax(vint), parts=parts)
    return name, deck, [(part, ask_for(p)) for (_, p), (_, part) in zip(marks, parts)]


def lock_makers(env: dict, n: dict) -> list:
    """The runs at the lock point, the longest first (wake, the sixth tuning point, hold, ctl),
    each as make(band, vint) -> (name, deck)."""
    return [lambda band, v: (n["wake"], wake_deck(env, n["wake"], band, v)),
            lambda band, v: tune_job(env, extra_vint(v)),
            lambda band, v: (n["hold"], hold_deck(env, n["hold"], v)),
            lambda band, v: (n["ctl"], ctl_deck(env, n["ctl"], band, v))]


def fit(env: dict, folder: Path, report=print, reuse: bool = False,
        nice: int = lp.BACKGROUND_NICE) -> dict:
    """Runs every block bench at env's corner in folder and returns the loop parameters;
    `report` gets one summary line per bench (`# run <name> ...`) as each is measured. With
    reuse, runs already in folder from the same decks are measured again, not rerun. `nice`:
    the runs' priority (the background unless a chain of runs waits for this fit)."""
    _NICE[0] = nice
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    c = tag(env)
    vdd = env["vdd"]
    notes = _Notes(report)
    t_start = time.time()
    global RAMP_STATE
    ramp_name = f"ramp_{env['corner']}"
    reused = (folder / f"{ramp_name}_all.txt").exists() and reuse
    try:
        ramp = lp.ramp(env, folder, nice=nice) if not reused else None
    except lp.BenchError as exc:
        raise FitError(str(exc)) from exc
    if ramp is not None:
        RAMP_STATE = ramp["state"]
        (folder / "ramp_state.json").write_text(json.dumps(RAMP_STATE))
    else:
        RAMP_STATE = json.loads((folder / "ramp_state.json").read_text())
    notes.append(f"# run {ramp_name} (loop bench's supply ramp, pll_core in standby): the starting "
                 f"state of every deck's bias and regulator ({len(RAMP_STATE)} nodes)")
    n = {k: f"{k}_{c}" for k in ("wake", "pumps", "filter", "pfd", "div", "fmax", "ctl", "hold",
                                 "preset")}

    # One list of runs: the five tuning runs, those the lock point needs first (TUNE_ORDER), then
    # the runs at the lock point (LockGate: they start once the tuning runs' vp = vint points give
    # the lock point, LockFinder, ahead of the runs after them) and the block runs, the longest
    # first.
    finder = LockFinder(lp.VMID)
    gate = LockGate(finder, lambda: lock_point(tuning_table(folder, env, [], VINT), lp.VMID),
                    len(VINT))

    makers = lock_makers(env, n)
    jobs = [(*tune_job(env, v, finder), gate.tuning_ended) for v in TUNE_ORDER]
    jobs += [gate.job(makers[0]), gate.job(makers[1]),
             (n["pumps"], pumps_deck(env, n["pumps"])), (n["fmax"], fmax_deck(env, n["fmax"])),
             gate.job(makers[2]), gate.job(makers[3]),
             (n["pfd"], pfd_deck(env, n["pfd"])), (n["div"], div_deck(env, n["div"])),
             (n["preset"], preset_deck(env, n["preset"])),
             (n["filter"], filter_deck(env, n["filter"]))]
    try:
        logs = run_jobs(folder, jobs, reuse, free=gate.free)
    finally:
        finder.close()
    band, vlock = lock_point(tuning_table(folder, env, [], VINT), lp.VMID)
    b_used, v_used, source = gate.used
    if b_used == band and abs(v_used - vlock) < 1e-9:
        when = (f"from the tuning runs' first points, {finder.t_found - t_start:.0f} s into the "
                "fit" if source == "early" else "from the whole table")
    else:
        notes.append(f"# the lock point from the tuning runs' first points (band {b_used}, vint "
                     f"{v_used:.4f} V) is not the whole table's: the runs at the lock point run "
                     "again there")
        logs.update(run_jobs(folder, [m(band, vlock) for m in makers], reuse))
        when = "from the whole table"
    v6 = extra_vint(vlock)
    vints = sorted(VINT + [v6])
    notes.append(f"# lock point at {F_LOCK / 1e6:.0f} MHz (five-point table, {when}): band {band}, "
                 f"vint {vlock:.4f} V; sixth tuning point at {v6:g} V")
    ok, first_pt = standby_physical(folder, n["wake"], vdd)
    if not ok:
        # gmin stepping can end on the kit resistors' non-physical branch (wake_ff125 of the
        # CI run of 854653a: vring 2.178 V in standby at vdd 1.89 V, then a 0.46 V "dip"):
        # the same deck again with source stepping, which follows the supplies up from zero
        bad = ", ".join(f"{k} {v:.3f} V" for k, v in first_pt.items())
        before = lp.RUN_TIMES.get(n["wake"], (0.0, 0.0))
        logs[n["wake"]] = run_deck(folder, n["wake"], wake_deck(env, n["wake"], band, vlock,
                                                                source_stepping=True))
        lp.RUN_TIMES[n["wake"]] = tuple(a + b for a, b in zip(before, lp.RUN_TIMES[n["wake"]]))
        ok, first_pt = standby_physical(folder, n["wake"], vdd)
        if not ok:
            raise FitError(f"{n['wake']}: a non-physical standby state with gmin and with source "
                           "stepping: " + ", ".join(f"{k} {v:.3f} V" for k, v in first_pt.items()))
        notes.append(f"# run {n['wake']}: its first operating point (gmin stepping) lay outside "
                     f"the rails ({bad}); run again from source stepping: vring {first_pt['vring']:.4f} V")
    table = tuning_table(folder, env, notes, vints)

    # ---- pumps and calibration
    pv = measure_pumps(folder, n["pumps"], logs[n["pumps"]], notes)
    fv = measure_filter(n["filter"], logs[n["filter"]], notes)
    t_reset = measure_pfd(folder, n["pfd"], vdd, notes)
    first, t_div = measure_div(folder, n["div"], vdd, notes)
    div_fmax = measure_fmax(n["fmax"], logs[n["fmax"]], notes)
    tau_ctl = measure_ctl(n["ctl"], logs[n["ctl"]], notes)
    preset = measure_preset(folder, n["preset"], notes)     # the "preset" fit and vint at en

    # ---- hold
    d = read_run(folder, n["hold"], ["vint", "fo"])
    droop = slope(d["time"], d["vint"], *HOLD_T)
    mid = 0.5 * (HOLD_T[0] + HOLD_T[1])
    s1, s2 = slope(d["time"], d["vint"], HOLD_T[0], mid), slope(d["time"], d["vint"], mid, HOLD_T[1])
    if abs(s1 - s2) > 0.3 * max(abs(s1), abs(s2)) + 0.05:
        raise FitError(f"{n['hold']}: vint's slope has not settled ({s1:.3g} then {s2:.3g} V/s)")
    track = float(np.interp(HOLD_T[1], d["time"], d["fo"] - d["vint"]))
    notes.append(f"# run {n['hold']} (transistors, {pm.netlist_source()}): droop {droop:+.4f} mV/ms at vint "
                 f"{vlock:.4f} V (slope {HOLD_T[0] * 1e6:.0f} .. {HOLD_T[1] * 1e6:.0f} us), fo - vint "
                 f"{track * 1e3:+.3f} mV")

    # ---- wake
    d = read_run(folder, n["wake"], WAKE_PROBES)
    check_vmid(n["wake"], d["time"], d["vmid"])
    t_rel, t_stop = wake_times()
    t = d["time"]
    t_on = pm.crossings(t, d["ring_on"], vdd / 2, "rise")
    t_rst = pm.crossings(t, d["div_rst_b"], vdd / 2, "rise")
    if t_on.size != 1 or t_rst.size != 1:
        raise FitError(f"{n['wake']}: ring_on or div_rst_b does not rise once")
    t_on, t_rst = float(t_on[0]), float(t_rst[0])
    dip, tau, vring_end = recovery(t, d["vring"], t_on, t_stop - 0.5e-9)
    t_first = first_full_swing(t, d["lo_i_p"], vdd, t_on)
    lo_e = pm.crossings(t, d["lo_i_p"], vdd / 2, "rise")
    # the frequency's recovery: per-period frequency against the tuning table's at the lock
    # point (dvp = 0: the pumps are parked, vp rests on vint), fitted as f_table - A exp(-(t - t_on) / tau);
    # the model's wake term is kvring * dip * exp(-(t - t_on) / tau), so kvring = A / dip
    f_table = float(np.interp(vlock, vints, table[band, :, 1]))   # v6 is vlock to 1 mV
    tm, fp = period_frequencies(lo_e, t_first + 2e-9, t_stop)
    amp, tau_f = exp_fit(tm, f_table - fp, t_on)
    kvring = amp / dip
    f_end = float(np.mean(fp[-8:]))
    pre = (t >= t_on - 5e-9) & (t <= t_on)
    post = (t >= t_rel - 15e-9) & (t <= t_rel)
    dvint = float(np.mean(d["vint"][post]) - np.mean(d["vint"][pre]))
    track_w = float(np.mean(d["vcopy"][pre] - d["vint"][pre]))
    div_e = pm.crossings(t, d["div"], vdd / 2, "rise")
    div_e = div_e[div_e > t_rst]
    if div_e.size == 0:
        raise FitError(f"{n['wake']}: no div edge after div_rst_b")
    first_w = int(np.count_nonzero((lo_e > t_rst) & (lo_e < div_e[0])))
    notes.append(f"# run {n['wake']} (transistors, {pm.netlist_source()}, pll_core from standby at band {band}, "
                 f"vint {vlock:.4f} V): vring dips {dip * 1e3:.1f} mV, recovers in {tau * 1e9:.1f} ns "
                 f"(to {vring_end:.4f} V); first full-swing lo_i_p edge {(t_first - t_on) * 1e9:.2f} ns "
                 f"after ring_on; the frequency starts {amp / 1e6:.1f} MHz below the table's "
                 f"{f_table / 1e6:.1f} MHz and recovers with {tau_f * 1e9:.1f} ns ({f_end / 1e6:.1f} MHz "
                 f"at the end); vint steps {dvint * 1e3:+.3f} mV at restart (vcopy - vint in standby "
                 f"{track_w * 1e3:+.3f} mV); first div edge {(div_e[0] - t_rst) * 1e9:.2f} ns after "
                 f"div_rst_b, on lo_i_p edge {first_w}")
    budget = abs(droop) * 1e-3 + abs(dvint)
    notes.append(f"# droop over 1 ms plus start error: {budget * 1e3:.3f} mV (runs {n['hold']}, "
                 f"{n['wake']}; the budget is 8 mV at ff 125 C)")

    params = {
        "corner": env["corner"], "vdd": vdd, "temp": float(env.get("temp", 27.0)),
        "runs": [ramp_name] + [tune_name(c, v) for v in vints]
        + [n[k] for k in ("pumps", "filter", "pfd", "div", "fmax", "ctl", "hold", "wake",
                          "preset")],
        "fref": FREF, **pv, **fv,
        "tuning": {"vint": list(vints), "dvp": list(DVP), "f_hz": table.tolist()},
        "t_reset_s": t_reset, "t_div_s": t_div, "div_first_cycles": first,
        "div_fmax_hz": div_fmax, "droop_v_per_s": droop,
        "wake": {"dvint_v": dvint, "t_start_s": t_first - t_on, "vring_dip_v": dip,
                 "vring_tau_s": tau_f, "kvring_hz_per_v": kvring},
        "tau_ctl_s": tau_ctl, "preset": preset["preset"],
        "vint_powerup_v": preset["vint_powerup_v"],
    }
    names = params["runs"]
    cpu = sum(lp.RUN_TIMES[k][1] for k in names if k in lp.RUN_TIMES)
    notes.append(f"# fit at {c}: {time.time() - t_start:.0f} s wall, {cpu:.0f} s CPU in its runs; "
                 + lp.times_note(names)[2:])
    return params




def main() -> int:
    try:
        env = pm.bench_env()
    except pm.MeasureError as exc:
        print(f"blockfit: {exc}", file=sys.stderr)
        return 2
    folder = env["dir"]
    try:
        params = fit(env, folder)
    except (FitError, pm.MeasureError) as exc:
        print(f"blockfit: {exc}", file=sys.stderr)
        return 1
    out = folder / "params.json"
    out.write_text(json.dumps(params, indent=1) + "\n")
    print(f"# params: {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
