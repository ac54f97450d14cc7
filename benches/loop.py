#!/usr/bin/env python3
"""The loop bench: the whole PLL closed at one corner, N = 16 (800 MHz).

signoff runs this as the command bench `loop` (signoff/pll.toml) once a corner, with
SIGNOFF_HEADER (kit models and corner), SIGNOFF_NETLIST (the leaf cells), SIGNOFF_DIR (the run
folder) and SIGNOFF_VDD set; every deck it writes includes those two files and the parents from
analog/. `make lock` runs the full form with the same models and cells, prepared by
benches/sim_block.sh --prepare. Runs, each named in the output:

  ramp_<c>    pll_core on transistors in the state every closed run starts from (ring stopped,
              divider and PFD held, loop open), its supply ramped from 0 V (every node from
              0 V, no operating point solved) for 3 us: the bias's and the regulator's
              start-up, and the node voltages of the loop side and the regulator (every
              resistor node among them) from which every later run starts its operating-point
              solution (review L4).
  char_<c>    the oscillator as it sits in the loop (bias, vreg, ring_vco, four buffers with
              20 fF), vp stepped about vint (`Vvp vp vint`: vp rests on vint through vint_buf
              in the loop, so dvp = vp - vint): every band at vint = vmid and dvp = 0
              (char_<c>_scan0 and _scan1 side by side, four bands each), the band nearest
              800 MHz there (the band search's choice), three vint points in it on 800 MHz's
              side of vmid (within vint's usable range VLO ... VHI) at dvp = 0, then long
              points at the interpolated vint with vp -/+ 50 mV about vint there for Kvp: the
              behavioural oscillator's fit and the first guess of the preset. A slope in vint
              taken at fixed dvp holds the vp-riding part (Kvi is the integral path's gain).
  op_<c>      pll_core's DC point in the state every closed run starts from (ring stopped,
              divider held, loop open, vint preset): the closed runs' starting guesses.
  settle_<c>  pll_loop on transistors (bias, reference buffer, PFD, both pumps, vint_buf, cint)
              with its oscillator side behavioural (benches/behav/osc_div_behav.spice, fitted
              in char_<c>), closed with a first phase error of over 1 ns and run until settled
              (review L6): locked_cycles and static_phase_error_ps, and the closed loop's DC
              state on the loop side (the settled offset and the settled mean of dvp = vp - vint).
  drift_<c>_a, drift_<c>_b
              pll_core on transistors, closed with no phase error, a few cycles each, beside the
              settling run: the oscillator's frequency at the settled dvp and at vint as the
              loop closed, from the divider's periods with dvp's and vint's own excursions
              taken out, at two vint presets; a secant gives the closed loop's own DC state
              (review L3).
Every closed transistor run's preset is vint0 and dvp0 (initial conditions vint = vint0, vp =
vint0 + dvp0): dvp0 = 0 in the drift and full runs (vp at rest on vint), the settling run's
settled dvp in the step run; the settling run's vp is solved at rest on vint. pll_core and
pll_loop hold vint_buf (Rp || Cp returns to its copy vret of vint); no deck here holds cp_prop
outside them.
Every closed transistor run (drift, step, full) starts with the loop open, its divider released
at T_REL, halts after the divider's first edge and places its own reference from its own
divider and oscillator for a first comparison on the divider's second edge with the error it
aims at (closed_run: the run is driven through ngspice's pipe mode, the reference's and the
loop-closing sources' waveforms set for the times still to come, and resumed); so no run is
placed from another's edges, and no edge can cross the release between runs.
Form `two-run` (CI, signoff bench `loop`):
  step_<c>    pll_core on transistors, started in lock at the settled offset from the drift
              runs' preset, STEADY cycles in lock, then the reference advanced by 1 ns and
              STEP_CYCLES more: count_error, ref_spur_dbc and power_mw over the steady cycles,
              correction_pct over the ten cycles after the step.
  small_<c>_nostep, small_<c>_step
              at tt only, beside the step run: pll_core on transistors from the step run's
              preset and placement, STEADY cycles in lock, then in small_<c>_step every
              reference edge SMALL_STEP (20 ps) later, STEP_CYCLES more; the response is the
              difference of the two runs comparison by comparison (the drift both share
              cancels): small_step_corrected5_pct, the share of the delay corrected after five
              cycles (benches/pll.py compares the model's answer: small_step_error_pct).
Form `full` (`make lock`):
  full_<c>    pll_core on transistors, preset as the step run, closed with a first phase error
              of over 1 ns and run until settled, as the settling run (SETTLE_CYCLES: it
              ends at the first of 150, 300 and 450 cycles whose last cycles have settled),
              its phase errors printed as it runs. Every figure comes from this run
              (static_phase_error_ps only if it settled).
Figures (names fixed by the locked rows): locked_cycles, count_error, correction_pct,
ref_spur_dbc, static_phase_error_ps, power_mw; at tt in the two-run form also
small_step_corrected5_pct. Every run refuses an operating point in which a
supply takes in current or a node lies outside the rails. The bench exits non-zero when a
simulation fails or a figure cannot be measured; a figure whose run did not settle or did not
start in lock is not printed.
"""
from __future__ import annotations

import argparse
import os
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(ROOT))
import pllmeas as pm  # noqa: E402
from model.cal import NOMINAL_CODE  # noqa: E402

FREF = 50e6
TREF = 1 / FREF
NDIV = 16
FTARGET = NDIV * FREF
VMID = 0.9               # the bias's vmid (docs/blocks.md): the band search presets vint there
VLO, VHI = pm.VLO, pm.VHI  # vint's usable range (pllmeas): the characterisation's points and the
                           # lock point lie in it
LOCK_LIMIT = 300e-12     # |phase error| counted as locked (the lock rows' definition)
HOLD_WINDOW = 32         # full run: cycles at the end over which spur, count and power are taken
SETTLE_CYCLES = (150, 300, 450)
                         # settling run: one run of 450 cycles that halts after 150 and 300 and
                         # ends at the first of them that has settled (the integral zero's
                         # tail, about 40 cycles a time constant, sets them; two runs of 150
                         # and then 300 cost 10 minutes more at ss, CI run of 854653a). At ss
                         # the loop rings down slowly: settle_ss of the CI run of f42348d had
                         # not settled at 300 (the means of its last five windows of 16 cycles
                         # 32.5, 31.4, 33.2, 34.9, 36.4 ps, the last window's slope 0.10 ps a
                         # cycle), so a third stage follows there
PRESET_AT = 300          # where the settling run has not settled by this many cycles, the step
                         # run takes its preset (the offset and vp - vint over the last
                         # window) from here and starts beside the settling run's last stage:
                         # the offset moves by a few ps after it (above), well inside the step
                         # run's start tolerance, and the settling run's last stage then costs
                         # no time on the bench's longest chain
SETTLE_WINDOW = 16       # settled: the mean error over the last 16 cycles ...
SETTLE_TOL = 3e-12       # ... moves by less than this from the 16 before, and ...
SETTLE_SLOPE = 0.1e-12   # ... the last 16 errors' least-squares slope is under this a cycle
                         # (a climb of 4 ps over 2 x 16 cycles passed a 10 ps window where the
                         # run was heading 30 ps away: docs/failures/settle-tt-late-climb.md)
FIRST_ERROR = 1.2e-9     # full and settling runs: first phase error at the detector (div late)
REF_BUFFER = 0.3e-9      # the reference's kit buffer and 50 ohm: the settling run's first guess
                         # (full_tt: 1.5 ns set at the source gave 1.18 ns at the detector);
                         # later runs take the delay that the settling run measures
DRIFT_CYCLES = 4         # drift runs: comparisons; the frequency is taken over cycle 3 .. 4
DRIFT_FROM = 3           # (the closing kick on vp has decayed by then: Rp Cp = 21 ns; dvp's and
                         # vint's own excursions are taken out, and one period of 20 ns gives
                         # the frequency to about 0.02 MHz: drift_ff_a/b of a development run
                         # with vp then resting at vmid read 796.082 / 796.371 and 800.128 /
                         # 799.997 MHz in cycles 3 and 4)
DRIFT_SPAN = 2e-3        # drift runs: their vint presets this far apart, around the
                         # characterisation's estimate (the closed loop's own point lay 0.3 ...
                         # 1.2 mV from that estimate at tt, ss and ff, CI run of 854653a, vp
                         # then resting at vmid); the two run side by side (one after the
                         # other, the second placed by the first, cost 14 minutes more at ff)
REF_CHUNK = 50           # a closed run's reference is set REF_CHUNK cycles at a time (ngspice's
                         # alter took a PWL of 209 points, and refused one of 1805 with "alter:
                         # too many args", the run going on with no reference), at a halt that
                         # also gives make lock's progress report and the settling check
START_TOL = 50e-12       # step run: the first error within this of the settled offset
STEADY = 16              # step run: reference cycles in lock before the step
STEP_CYCLES = 10         # step run: comparisons after the 1 ns step (the correction row reads the
                         # tenth; the model comparison takes all of them)
STEP = 1.0e-9
SMALL_STEP = 20e-12      # small-step runs (tt only): every reference edge from comparison
                         # STEADY + 1 on delayed by this: the loop's answer inside the +-100 ps
                         # about zero where it locks, where the detector and pumps depart from
                         # their gain at 1 ns (the step run's step lies far outside it)
SMALL_CORNER = ("tt", 27.0)  # the small-step runs' corner and temperature (the row's)
SMALL_PRE_TOL = 2e-12    # the two small-step runs' errors before the delay agree within this
                         # (the same deck and start: they differ only in later reference edges)
SMALL_FIRST_TOL = 0.25   # the first delayed comparison's response is -SMALL_STEP within this
                         # share (the loop has not yet acted on it): a swapped sign or a missed
                         # delay is refused
SMALL_AT = 5             # the share of the delay corrected after this many reference cycles
TRIM = NOMINAL_CODE      # cp_prop's nominal code: the loop before any trim
SCAN_SEG = 10e-9         # char's scan: a band a segment, read from 3 ns after the change (7 ns:
                         # five periods or more of every band near 800 MHz, which alone decide)
BAND_SEG = 12e-9         # char's three vint points in the band (a first estimate: the refine runs
                         # and the drift runs take it from there)
REFINE_TOL = 3e6         # char: the long point lies within this of 800 MHz (the drift runs refine)
REFINE_RUNS = 4
DVP = 0.05               # vp steps about vint for the proportional gain (Kvp)
T_RING = 2e-9            # ring_on rises
T_REL = 60.3e-9          # the divider is released; a closed run's first comparison is its
                         # second edge (about 100 ns). The ring's wake (ring_vco's two-phase
                         # start and the 20 pF filter on vi_b) has then settled to about 0.1 MHz:
                         # with the loop open, drift_ff_a's deck (vint 0.9067 V, ff, vp then
                         # resting at vmid) ran 795.45, 796.08, 796.41, 796.60, 796.73 MHz over
                         # 10 ns windows from 50 to 100 ns; the drift runs read their frequency
                         # over 160 ... 180 ns, where it moves by under 0.05 MHz, and the step
                         # run's steady cycles come later (why it moved from 100.3 ns:
                         # docs/failures/ci-time.md)
T_CAL = 20e-9            # the reference's one early pulse (rise; the PFD held in reset): a
                         # closed run measures its reference buffer's delay on it
T_PAUSE = T_REL + (NDIV + 2) / FTARGET + 0.5e-9
                         # a closed run halts here, after its divider's first edge (about 80
                         # ns) and before the loop closes (about 90 ns), and places its
                         # reference for a first comparison on the divider's second edge
T_D1 = T_REL + (NDIV + 0.5) / FTARGET + 0.4e-9
                         # the settling run's behavioural divider: its first edge, about where
                         # the transistor divider's comes
TMAX = 25e-12            # largest time step of a transistor run: 50 a cycle at 800 MHz
T_RAMP = 200e-9          # ramp run: the supply rises from 0 V over this time
T_RAMP_RUN = 3e-6        # ramp run: length (bias and regulator up; vmid's 50 kHz filter still
                         # closing in, which the operating point's Newton steps finish)
OP_MARGIN = 0.15         # operating point: a node beyond a rail by more than this is refused
OP_SINK = 1e-6           # operating point: a supply taking in more than this is refused
PARENTS = ["ring_vco", "divider", "pll_loop", "pll_osc", "pll_core"]
OUTPUTS = ["lo_i_p", "lo_q_p", "lo_i_n", "lo_q_n"]
PROBES = ["ref", "div", "lo_i_p", "i(vdd)", "vint", "vp"]
SUPPLIES = ["vdd#branch", "vddl#branch"]


class BenchError(RuntimeError):
    pass


class OperatingPointError(BenchError):
    """A run's start that check_operating_point refuses (a supply taking in current, a node
    beyond a rail)."""


# ---------------------------------------------------------------- running ngspice

def check_operating_point(path: Path, vdd: float, name: str, skip: tuple = ()) -> dict:
    """Reads the first points of a run (wrdata of every vector, names in the first row) and
    refuses a non-physical operating point: a supply taking in current, or a node beyond a
    rail (review L4); `skip`: nodes that hold no voltage (a behavioural stand-in's phase
    count). Returns the first point's values."""
    try:
        lines = [ln.split() for ln in path.read_text().splitlines() if ln.strip()]
    except OSError as exc:
        raise BenchError(f"{name}: no first points ({exc.strerror})") from exc
    if len(lines) < 2 or len(lines[0]) != len(lines[1]):
        raise BenchError(f"{name}: first points unreadable ({path.name})")
    try:
        values = [float(x) for x in lines[1]]
    except ValueError as exc:
        raise BenchError(f"{name}: first points unreadable ({path.name})") from exc
    point = {k: v for k, v in zip(lines[0], values) if k != "time"}
    for s in SUPPLIES:
        if s in point and point[s] > OP_SINK:
            raise OperatingPointError(f"{name}: non-physical operating point: the supply "
                                      f"{s.split('#')[0]} takes in {point[s] * 1e3:.3g} mA")
    bad = sorted((k, v) for k, v in point.items() if "#branch" not in k and k not in skip
                 and not -OP_MARGIN <= v <= vdd + OP_MARGIN)
    if bad:
        raise OperatingPointError(f"{name}: non-physical operating point: {len(bad)} nodes "
                                  "outside the rails: "
                                  + ", ".join(f"{k} {v:.3g} V" for k, v in bad[:4]))
    return point


def ngspice_errors(log: str) -> list[str]:
    """The error lines of an ngspice log, less those of an abandoned operating-point trial: an
    error printed while dynamic gmin stepping runs, when ngspice then reports that stepping
    failed and a later stepping (true gmin or source stepping) completed, belongs to a trial
    it threw away (model bench at ff 125 C, CI run of commit ac78258, wake_ff125: "Error:
    1.39344e+218, 2 out of range for ^" in a kit resistor's body during dynamic gmin stepping,
    then true gmin stepping completed on a physical point: vmid 0.903 V, vring 1.464 V). Every
    other error line counts, and so does this one where no stepping completed after it."""
    lines = log.splitlines()
    completed_after = [False] * (len(lines) + 1)
    for i in range(len(lines) - 1, -1, -1):
        low = lines[i].lower()
        completed_after[i] = completed_after[i + 1] or (
            "stepping completed" in low and ("gmin" in low or "source" in low))
    bad, trial = [], None
    for i, ln in enumerate(lines):
        low = ln.lower()
        if "starting dynamic gmin stepping" in low:
            trial = []
        elif trial is not None and "dynamic gmin stepping failed" in low:
            if not completed_after[i]:
                bad += trial
            trial = None
        elif low.startswith("error"):
            (trial if trial is not None else bad).append(ln)
    if trial:
        bad += trial   # a trial that never ended: its errors stand
    return bad


# Priority of the runs that no other run waits for (the model and vco benches' runs, the loop
# bench's own block runs for the model): in a sign-off run the three loop benches' chains of
# transistor runs are the longest path, and the other runs fill the cores around them. A
# lower priority moves no figure, only who waits.
BACKGROUND_NICE = 10
# Each run's wall and CPU time (s), by run name, for the benches' time tables.
RUN_TIMES: dict[str, tuple[float, float]] = {}


# A refused start is solved once more with gmin stepping off. ngspice's operating point first
# iterates from the nodesets; where that fails it steps gmin, then the sources. Gmin stepping can
# end on a point that the kit's resistor model allows and no circuit has: the xhigh_po body's
# voltage coefficient makes its resistance negative beyond some tens of volts, and a resistor
# whose internal nodes sit at -26 and +34 V then drives its neighbours. The loop bench's drift
# run at ss (CI run of f429990, 2026-12-23, drift_ss_b) ended there, vret at 6.95 V and the
# supply taking in 1.27 A, where the same deck 2 mV lower had needed no stepping; with gmin
# stepping off, source stepping (the supplies raised from 0, as a power-up) reached vret 1.2067
# V against vp 1.2066 V, vdd giving 2.3 mA (docs/failures/nonphysical-operating-points.md).
# Only a refused start is run again, so every other run is as before.
SOURCE_STEPPED = ".options gminsteps=0"
# run name -> why its first start was refused (each bench prints these with its run times)
RETRIED: dict[str, str] = {}


def source_stepped(text: str) -> str:
    """The deck with SOURCE_STEPPED before its .control block, or before its .end where it has
    none. A deck with neither raises BenchError."""
    lines = text.splitlines()
    at = next((i for i, ln in enumerate(lines) if ln.strip().lower() == ".control"), None)
    if at is None:
        at = next((i for i in range(len(lines) - 1, -1, -1)
                   if lines[i].strip().lower() == ".end"), None)
    if at is None:
        raise BenchError("the deck has neither .control nor .end to put its options before")
    return "\n".join(lines[:at] + [SOURCE_STEPPED] + lines[at:]) + "\n"


def _retrying(run, folder: Path, name: str, text: str, *args, **kwargs) -> str:
    """run(folder, name, text, ...) once; on a refused start, once more on source_stepped(text).
    The refused run's log and first points stay as <name>_refused.log, _refused_first.txt; the
    run's time is the sum of both; RETRIED[name] says why. A second refusal raises."""
    try:
        return run(folder, name, text, *args, **kwargs)
    except OperatingPointError as exc:
        for src, dst in ((f"{name}.log", f"{name}_refused.log"),
                         (f"{name}_first.txt", f"{name}_refused_first.txt")):
            if (folder / src).exists():
                (folder / src).replace(folder / dst)
        before = RUN_TIMES.pop(name, (0.0, 0.0))
        RETRIED[name] = str(exc)
        try:
            return run(folder, name, source_stepped(text), *args, **kwargs)
        finally:
            after = RUN_TIMES.get(name, (0.0, 0.0))
            RUN_TIMES[name] = (before[0] + after[0], before[1] + after[1])


def run_ngspice(folder: Path, name: str, text: str, vdd: float | None = None,
                skip: tuple = (), parts: list | None = None, nice: int = 0) -> str:
    """Runs one deck (a start that check_operating_point refuses is run once more with gmin
    stepping off: _retrying)."""
    return _retrying(_run_batch, folder, name, text, vdd, skip, parts, nice)


def _run_batch(folder: Path, name: str, text: str, vdd: float | None = None,
               skip: tuple = (), parts: list | None = None, nice: int = 0) -> str:
    """Runs one deck. With vdd, the deck's first points (written by `control(..., first=True)`)
    are checked while it runs, and a non-physical start stops the run (BenchError). With
    parts = [(part_name, ask), ...] (in the order the deck writes them, control's `parts`),
    ask(path) is called once <part_name>.txt is written: where it returns True the run ends
    there (the log then ends at that part, and the caller reads <part_name>.txt), else it goes
    on. nice: the run's priority (0, or BACKGROUND_NICE for a run that no chain waits for).
    The run's wall and CPU time are kept in RUN_TIMES[name]."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    done = folder / f"{name}_first.done"
    done.unlink(missing_ok=True)
    todo = list(parts or [])
    for part_name, _ in todo:
        (folder / f"{part_name}.done").unlink(missing_ok=True)
    if todo:
        (folder / f"{name}.txt").unlink(missing_ok=True)   # absent after an early end
    checked = vdd is None
    ended_early = False
    t0 = time.time()
    status, usage = None, None

    def stop(proc):
        proc.kill()
        return os.wait4(proc.pid, 0)

    with open(folder / f"{name}.log", "w") as logf:
        proc = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=logf,
                                stderr=subprocess.STDOUT,
                                preexec_fn=(lambda: os.nice(nice)) if nice else None)
        try:
            while True:
                pid, st, ru = os.wait4(proc.pid, os.WNOHANG)
                if pid:
                    status, usage = st, ru
                    break
                if not checked and done.exists():
                    checked = True
                    try:
                        check_operating_point(folder / f"{name}_first.txt", vdd, name, skip)
                    except BenchError:
                        _, status, usage = stop(proc)
                        raise
                while checked and todo and (folder / f"{todo[0][0]}.done").exists():
                    part_name, ask = todo.pop(0)
                    try:
                        enough = ask(folder / f"{part_name}.txt")
                    except Exception:
                        _, status, usage = stop(proc)
                        raise
                    if enough:
                        _, status, usage = stop(proc)
                        ended_early = True
                        break
                if ended_early:
                    break
                time.sleep(0.5)
        finally:
            if usage is not None:
                RUN_TIMES[name] = (time.time() - t0, usage.ru_utime + usage.ru_stime)
    returncode = os.waitstatus_to_exitcode(status)
    log = (folder / f"{name}.log").read_text()
    bad = ngspice_errors(log)
    if (returncode != 0 and not ended_early) or bad:
        raise BenchError(f"{name}: ngspice failed (exit {returncode}): {' | '.join(bad[:3])}")
    if not checked:
        check_operating_point(folder / f"{name}_first.txt", vdd, name, skip)
    return log


def run_interactive(folder: Path, name: str, text: str, tran: str, probes: str, vdd: float,
                    stops: list, skip: tuple = (), nice: int = 0) -> str:
    """_run_piped, a refused start run once more with gmin stepping off (_retrying)."""
    return _retrying(_run_piped, folder, name, text, tran, probes, vdd, stops, skip, nice)


def _run_piped(folder: Path, name: str, text: str, tran: str, probes: str, vdd: float,
               stops: list, skip: tuple = (), nice: int = 0) -> str:
    """Runs a deck (a circuit with no .control) in ngspice's pipe mode, the run driven from here:
    the transient `tran`, its first points checked as in run_ngspice, then at each stop
    (t, ask) of `stops` (ascending t) the probes so far are written to <name>_p<k>.txt and
    ask(path) is called; it returns None or a dict: "commands" (ngspice lines to send before
    the run resumes, e.g. `alter` of a bench source's PWL for times still to come), "stops"
    (more stops) and "end" (True: the run ends there and that part becomes <name>.txt). Without
    an ending stop the run goes to `tran`'s end and writes <name>.txt. A halt and resume
    continue the same transient. The run's wall and CPU time are kept in RUN_TIMES[name]."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    for f in folder.glob(f"{name}_p*.done"):
        f.unlink()
    for f in (folder / f"{name}_first.done", folder / f"{name}.txt"):
        f.unlink(missing_ok=True)
    pending = sorted(stops, key=lambda st: st[0])
    t0 = time.time()
    logf = open(folder / f"{name}.log", "w")
    proc = subprocess.Popen(["ngspice", "-p"], cwd=folder, stdin=subprocess.PIPE, stdout=logf,
                            stderr=subprocess.STDOUT, text=True,
                            preexec_fn=(lambda: os.nice(nice)) if nice else None)
    ended_proc = {}

    def reap(block: bool) -> bool:
        """Reaps ngspice once it has ended (its status and CPU time kept); True if it has."""
        if not ended_proc:
            pid, st, ru = os.wait4(proc.pid, 0 if block else os.WNOHANG)
            if pid:
                ended_proc.update(status=st, usage=ru)
        return bool(ended_proc)

    def send(*lines):
        proc.stdin.write("\n".join(lines) + "\n")
        proc.stdin.flush()

    def wait(flag: str):
        while not (folder / flag).exists():
            if reap(False):
                raise BenchError(f"{name}: ngspice ended before {flag} "
                                 f"({' | '.join(ngspice_errors((folder / f'{name}.log').read_text())[:3])})")
            # a netlist that does not read makes ngspice ask on its input (y/n): it has failed
            log = (folder / f"{name}.log").read_text(errors="replace")
            if "y/n" in log:
                raise BenchError(f"{name}: the deck does not read: "
                                 + " | ".join(ln for ln in log.splitlines()
                                              if "parameter" in ln.lower() or "error" in ln.lower())[:300])
            time.sleep(0.3)
    try:
        send("set noaskquit", f"source {deck.name}", "stop after 3")
        if pending:
            send(f"stop when time > {pending[0][0]:.9g}")
        send(tran, "set wr_vecnames", "set wr_singlescale", f"wrdata {name}_first.txt all",
             "unset wr_vecnames", "unset wr_singlescale", f"shell touch {name}_first.done")
        wait(f"{name}_first.done")
        check_operating_point(folder / f"{name}_first.txt", vdd, name, skip)
        send("resume")
        k, ended = 0, False
        while pending:
            _, ask = pending.pop(0)
            k += 1
            part = f"{name}_p{k}"
            send(f"wrdata {part}.txt {probes}", f"shell touch {part}.done")
            wait(f"{part}.done")
            res = ask(folder / f"{part}.txt") or {}
            if res.get("end"):
                (folder / f"{part}.txt").replace(folder / f"{name}.txt")
                send("quit")
                ended = True
                break
            pending = sorted(pending + list(res.get("stops", [])), key=lambda st: st[0])
            send("delete all", *res.get("commands", []))
            if pending:
                send(f"stop when time > {pending[0][0]:.9g}")
            send("resume")
        if not ended:
            send(f"wrdata {name}.txt {probes}", "quit")
        proc.stdin.close()
        reap(True)
    except BaseException:
        if not ended_proc:
            proc.kill()
            reap(True)
        raise
    finally:
        logf.close()
        if ended_proc:
            u = ended_proc["usage"]
            RUN_TIMES[name] = (time.time() - t0, u.ru_utime + u.ru_stime)
    status = ended_proc["status"]
    log = (folder / f"{name}.log").read_text()
    bad = ngspice_errors(log)
    code = os.waitstatus_to_exitcode(status)
    if code != 0 or bad or not (folder / f"{name}.txt").exists():
        raise BenchError(f"{name}: ngspice failed (exit {code}): {' | '.join(bad[:3])}")
    return log


def times_note(names=None) -> str:
    """One note line of the runs' wall and CPU minutes (RUN_TIMES), in the order run, and a
    line for each of those runs whose first start was refused (RETRIED)."""
    items = [(k, v) for k, v in RUN_TIMES.items() if names is None or k in names]
    note = ("# run times (wall / CPU min): "
            + ", ".join(f"{k} {w / 60:.1f} / {c / 60:.1f}" for k, (w, c) in items))
    for k, why in RETRIED.items():
        if names is None or k in names:
            note += (f"\n# {k}: its first start refused ({why.split(': ', 1)[-1]}); run again "
                     "with gmin stepping off (source stepping), its time the sum of both")
    return note


def control(name: str, tran: str, probes: str, first: bool = True,
            extra: list[str] | None = None, parts: list | None = None) -> list[str]:
    """The deck's .control block: the transient, its first three points of every vector in
    <name>_first.txt (for check_operating_point), and the probes in <name>.txt. With parts =
    [(t, part_name), ...] (ascending t), the transient also halts once past each t, writes the
    probes so far to <part_name>.txt, touches <part_name>.done and goes on (run_ngspice's
    `parts` may end it there, or only report it). A halt and resume continue the same
    transient: the run computes the same points as one without them."""
    parts = list(parts or [])
    lines = [".control"]
    if first:
        lines.append("stop after 3")
    if parts:
        lines.append(f"stop when time > {parts[0][0]:.6g}")
    lines.append(tran)
    if first:
        lines += ["set wr_vecnames", "set wr_singlescale",
                  f"wrdata {name}_first.txt all", "unset wr_vecnames", "unset wr_singlescale",
                  f"shell touch {name}_first.done", "resume"]
    for k, (_, part_name) in enumerate(parts):
        lines += [f"wrdata {part_name}.txt {probes}", f"shell touch {part_name}.done",
                  "delete all"]
        if k + 1 < len(parts):
            lines.append(f"stop when time > {parts[k + 1][0]:.6g}")
        lines.append("resume")
    lines += [f"wrdata {name}.txt {probes}"] + (extra or []) + ["quit", ".endc", ".end"]
    return lines


def head(env: dict, behavioural: bool = False) -> str:
    lines = [f".include {env['header']}", f".include {env['netlist']}"]
    analog = env.get("analog", ROOT / "analog")
    lines += [f".include {analog}/{p}.spice" for p in PARENTS]
    if behavioural:
        lines.append(f".include {ROOT}/benches/behav/osc_div_behav.spice")
    return "\n".join(lines)


def kit_buffer(name: str, src: str, node: str) -> str:
    """A logic code from the bench reaches the IP through a kit buffer on the bench's supply."""
    return f"x{name} {src} 0 0 vddl vddl {node} sky130_fd_sc_hd__buf_2"


def band_bits(band: int) -> list[int]:
    return [(band >> k) & 1 for k in range(3)]


def pwl(points) -> str:
    return "pwl(" + " ".join(f"{t:.6g} {v}" for t, v in points) + ")"


def step_wave(t: float, before, after) -> str:
    return pwl([(0, before), (t - 50e-12, before), (t + 50e-12, after)])


# ---------------------------------------------------------------- starting state (L4)

# Where each deck kind puts the blocks that the ramp run (pll_core as xpll) holds: a prefix of
# the ramp run's node names and what it becomes in that deck. The blocks with resistors (the
# loop side and the regulator) and the nets between the sides are taken; nodes set by an
# initial condition (vint, vcp) are left out, and so are the ring's and the divider's, whose
# held states hold no resistor: a ramp that ends part-way through the ring's parking would
# otherwise hand the solver a half-parked ring.
STATE_MAP = {
    "core": [("xpll.xloop.", "xpll.xloop."), ("xpll.xosc.xvreg.", "xpll.xosc.xvreg."),
             ("xpll.xosc.vring", "xpll.xosc.vring"), ("xpll.vp", "xpll.vp"),
             ("xpll.vcopy", "xpll.vcopy"), ("xpll.vref_reg", "xpll.vref_reg")],
    "loop": [("xpll.xloop.", "xloop."), ("xpll.vp", "vp"), ("xpll.vcopy", "vcopy"),
             ("xpll.vref_reg", "vref_reg")],
    "char": [("xpll.xloop.xbias.", "xbias."), ("xpll.xosc.xvreg.", "xvreg."),
             ("xpll.xloop.vmid", "vmid"), ("xpll.xloop.vcal_lo", "vcal_lo"),
             ("xpll.xloop.vcal_hi", "vcal_hi"), ("xpll.xloop.ibp", "ibp"),
             ("xpll.xloop.ibi", "ibi"), ("xpll.vref_reg", "vref_reg"),
             ("xpll.xosc.vring", "vring")],
}
STATE_SKIP = ("xpll.vint", "xpll.xloop.vcp")


def nodesets(state: dict | None, kind: str) -> dict:
    """.nodeset lines that start the operating-point solution from the ramp run's physical
    state: every node of the blocks that the deck shares with pll_core (every resistor node
    among them), so the solver cannot settle on the kit resistors' non-physical branches
    (docs/failures/nonphysical-operating-points.md)."""
    if not state:
        return {}
    out = {}
    for k, v in state.items():
        if "#" in k or k in STATE_SKIP:
            continue
        for a, b in STATE_MAP[kind]:
            if a.endswith(".") and k.startswith(a):
                out[b + k[len(a):]] = v
            elif k == a:
                out[b] = v
    return out


def nodeset_lines(sets: dict) -> list[str]:
    items = [f"v({k})={v:.6g}" for k, v in sorted(sets.items())]
    return [".nodeset " + " ".join(items[i:i + 8]) for i in range(0, len(items), 8)]


def settled_overlay(state: dict, first: Path, vdd: float, name: str) -> tuple[dict, int]:
    """The ramp run's state with the blocks that a characterisation run shares with pll_core
    (bias, regulator, vmid, vring) taken from that run's operating point instead: a solved,
    settled DC point that check_operating_point has passed. The ramp's 3 us leave the bias's
    filtered taps part-way up (vmid 0.52 V of 0.90 V at ss), and from those guesses the
    solver can land on the kit resistors' non-physical branch
    (docs/failures/loop-ss-operating-point.md). Returns the state and how many nodes moved."""
    point = check_operating_point(first, vdd, name)
    out = dict(state)
    moved = 0
    for k, v in point.items():
        if "#" in k:
            continue
        for core, char in STATE_MAP["char"]:
            if char in ("ibp", "ibi"):    # loaded by 100 kohm there, by the pumps' mirrors here
                continue
            if char.endswith(".") and k.startswith(char):
                key = core + k[len(char):]
            elif k == char:
                key = core
            else:
                continue
            out[key] = v
            moved += 1
            break
    if moved == 0:
        raise BenchError(f"{name}: no node of the shared blocks in its operating point")
    return out, moved


def read_state(path: Path) -> tuple[np.ndarray, dict]:
    """A wrdata file of every vector with the names in its first row: the scale (the first
    column: time, or the swept source) and the other columns by name."""
    rows = [ln.split() for ln in path.read_text().splitlines() if ln.strip()]
    if len(rows) < 3:
        raise BenchError(f"{path.name}: too few points")
    names = rows[0]
    try:
        data = np.array([[float(x) for x in r] for r in rows[1:]])
    except ValueError as exc:
        raise BenchError(f"{path.name}: unreadable") from exc
    if data.ndim != 2 or data.shape[1] != len(names):
        raise BenchError(f"{path.name}: rows do not match its {len(names)} names")
    cols = {n: data[:, i] for i, n in enumerate(names) if n != names[0]}
    return data[:, 0], cols


def settle_time(t: np.ndarray, v: np.ndarray, tol: float) -> float:
    """First time after which v stays within tol of its last value."""
    off = np.abs(v - v[-1]) > tol
    if not off.any():
        return float(t[0])
    last = int(np.nonzero(off)[0][-1])
    return float(t[min(last + 1, t.size - 1)])


RAMP_NODES = {"vmid": "xpll.xloop.vmid", "vref_reg": "xpll.vref_reg", "vring": "xpll.xosc.vring",
              "vcal_lo": "xpll.xloop.vcal_lo", "vcal_hi": "xpll.xloop.vcal_hi"}


def ramp(env: dict, folder: Path, band: int = 0, nice: int = 0) -> dict:
    """pll_core in its starting state (ring stopped, loop open) with the supply ramped from
    0 V (every node starting at 0 V: no operating point is solved): the time each level comes within 1 % of its value at the end, and every node's
    voltage at the end (a physical state: the solution followed the supply up from 0 V)."""
    vdd = env["vdd"]
    name = f"ramp_{env['corner']}"
    run_ngspice(folder, name, loop_deck(env, name, band, None, [], None, T_RAMP_RUN, ramp_up=True),
                nice=nice)
    t, cols = read_state(folder / f"{name}_all.txt")
    missing = [n for n in list(RAMP_NODES.values()) + ["vdd#branch"] if n not in cols]
    if missing or t[-1] < 0.99 * T_RAMP_RUN:
        raise BenchError(f"{name}: incomplete output ({missing[0] if missing else 'short'})")
    state = {k: float(v[-1]) for k, v in cols.items()}
    if state["vdd#branch"] > OP_SINK:
        raise BenchError(f"{name}: the supply takes in current at the end of the ramp")
    # a node that the transient leaves beyond a rail (a stack node between two off devices,
    # whose voltage the solver does not pin down) gives no starting guess
    wild = [k for k, v in state.items() if "#branch" not in k
            and not -OP_MARGIN <= v <= vdd + OP_MARGIN]
    for k in wild:
        del state[k]
    return {"state": state, "dropped": wild, "final": {k: state[n] for k, n in RAMP_NODES.items()},
            "t_start": {k: settle_time(t, cols[n], 0.01 * abs(state[n]))
                        for k, n in RAMP_NODES.items()},
            "i_vdd": -state["vdd#branch"]}


def crossings_of(data: dict, name: str, vdd: float) -> np.ndarray:
    return pm.crossings(data["time"], data[name], vdd / 2, "rise")


# ---------------------------------------------------------------- characterisation

def char_deck(env: dict, name: str, segments: list[dict], t_seg: float, tmax: float,
              state: dict | None = None) -> str:
    """Oscillator in its loop surroundings, one transient: after 35 ns of start-up (the
    regulator's hand-over from its dummy load), one segment of t_seg a point; each segment
    sets band, vint and dvp = vp - vint (vp stepped about vint, where vint_buf rests it in the
    loop; the bias's vmid only levels the scan's vint)."""
    t0 = 35e-9
    v = env["vdd"]
    band_pts = [[(0, band_bits(segments[0]["band"])[k] * v)] for k in range(3)]
    vint_pts, dvp_pts = [(0, segments[0]["vint"])], [(0, segments[0].get("dvp", 0.0))]
    for i, seg in enumerate(segments[1:], 1):
        t = t0 + i * t_seg
        prev = segments[i - 1]
        for k in range(3):
            band_pts[k] += [(t - 50e-12, band_bits(prev["band"])[k] * v),
                            (t + 50e-12, band_bits(seg["band"])[k] * v)]
        vint_pts += [(t - 50e-12, prev["vint"]), (t + 50e-12, seg["vint"])]
        dvp_pts += [(t - 50e-12, prev.get("dvp", 0.0)), (t + 50e-12, seg.get("dvp", 0.0))]
    body = [f"{name}: oscillator as in the loop", head(env),
            "Vdd vdd 0 {vdd}", "Vddl vddl 0 {vdd}",
            "xbias vdd 0 en ibp ibi vmid vcal_lo vcal_hi vref_reg bias",
            "xvreg vdd 0 en ring_on vref_reg vring vreg",
            "Rbp ibp 0 100k", "Rbi ibi 0 100k",
            "Ven en_s 0 {vdd}", kit_buffer("ben", "en_s", "en"),
            "Vron ron_s 0 " + step_wave(T_RING, 0, v), kit_buffer("bron", "ron_s", "ring_on"),
            "Vint vint 0 " + pwl(vint_pts),
            "Vvp vp vint " + pwl(dvp_pts),
            "xvco vdd 0 vring ring_on vint vp b0 b1 b2 n0p n0n n1p n1n n2p n2n n3p n3n vint ring_vco",
            "xbip vdd 0 vring n0p n0n ring_on lo_i_p buf_cml2cmos",
            "xbqp vdd 0 vring n2p n2n ring_on lo_q_p buf_cml2cmos",
            "xbin vdd 0 vring n0n n0p ring_on lo_i_n buf_cml2cmos",
            "xbqn vdd 0 vring n2n n2p ring_on lo_q_n buf_cml2cmos",
            "xdclk lo_i_p 0 0 vdd vdd dclk sky130_fd_sc_hd__buf_2"]
    body += [f"C{o} {o} 0 20f" for o in OUTPUTS]
    for k in range(3):
        body += [f"Vb{k} bs{k} 0 " + pwl(band_pts[k]), kit_buffer(f"bb{k}", f"bs{k}", f"b{k}")]
    t_stop = t0 + len(segments) * t_seg
    sets = nodesets(state, "char") or {"vmid": 0.9, "vring": 1.45, "xvreg.fb": 0.785}
    body += nodeset_lines(sets)
    body += [".options method=trap klu"]
    # the oscillator's output lands in <name>_osc.txt (segment_frequencies), vmid in
    # <name>_vmid.txt: runs side by side in one folder write files of their own
    body += control(name, f"tran 5p {t_stop:.6g} 0 {tmax:.3g}", "v(lo_i_p)",
                    first=state is not None, extra=[f"wrdata {name}_vmid.txt v(vmid)"])
    return "\n".join(body).replace(f"wrdata {name}.txt v(lo_i_p)",
                                   f"wrdata {name}_osc.txt v(lo_i_p)") + "\n"


def segment_frequencies(folder: Path, name: str, n: int, t_seg: float, vdd: float) -> list[float]:
    """Mean frequency of lo_i_p in each segment of run `name` (<name>_osc.txt), from 3 ns after
    its change to its end; 0 where a segment holds fewer than three edges (too slow, or
    stopped)."""
    data = pm.read_wrdata(folder / f"{name}_osc.txt", ["lo_i_p"])
    edges = crossings_of(data, "lo_i_p", vdd)
    out = []
    for i in range(n):
        lo, hi = 35e-9 + i * t_seg + 3e-9, 35e-9 + (i + 1) * t_seg
        e = edges[(edges >= lo) & (edges <= hi)]
        out.append(pm.mean_frequency(e) if e.size >= 3 else 0.0)
    return out


def band_edge(side: float) -> float:
    """The far end of the characterisation's three vint points on `side` of vmid (+1 above,
    -1 below): 0.3 V above vmid (inside VHI), or down to VLO (the ring's low end with vp
    resting on vint lies under it)."""
    return min(VMID + 0.3, VHI) if side > 0 else max(VMID - 0.3, VLO)


def char_band(env: dict, folder: Path, state: dict | None = None) -> dict:
    """char_<c>_scan0, _scan1 and char_<c>_band, all at dvp = 0 (vp on vint): every band at
    vint = vmid (the band search's preset), the band nearest 800 MHz there (the band search's
    choice), three vint points in it on 800 MHz's side of vmid, from vmid to band_edge(side);
    the quadratic through them gives vint0 (its 800 MHz point, within VLO ... VHI) and Kvi
    there (at fixed dvp: the vp-riding part included)."""
    vdd = env["vdd"]
    c = env["corner"]
    # the scan as two runs side by side, four bands each (one run of eight took 3.6 minutes at
    # ff; each segment's frequency is read after its own change, so the split moves no figure)
    halves = [[{"band": b, "vint": VMID} for b in range(k, k + 4)] for k in (0, 4)]

    def scan_half(k):
        name = f"char_{c}_scan{k}"
        run_ngspice(folder, name, char_deck(env, name, halves[k], SCAN_SEG, TMAX, state),
                    vdd if state else None)
        return segment_frequencies(folder, name, 4, SCAN_SEG, vdd)
    with ThreadPoolExecutor(max_workers=2) as pool:
        f_scan = [f for part in pool.map(scan_half, (0, 1)) for f in part]
    if max(f_scan) <= 0:
        raise BenchError("characterisation: the oscillator did not run in any band")
    band = min(range(8), key=lambda b: abs(f_scan[b] - FTARGET) if f_scan[b] > 0 else 1e30)
    # three points on the side of vmid where 800 MHz lies, so the fit interpolates
    side = 1.0 if f_scan[band] < FTARGET else -1.0
    v3 = np.array(sorted(VMID + (band_edge(side) - VMID) * np.array([0.0, 0.5, 1.0])))
    pts = [{"band": band, "vint": float(v)} for v in v3]
    run_ngspice(folder, f"char_{c}_band", char_deck(env, f"char_{c}_band", pts, BAND_SEG, TMAX, state),
                vdd if state else None)
    f3 = np.array(segment_frequencies(folder, f"char_{c}_band", 3, BAND_SEG, vdd))
    if np.any(f3 <= 0) or np.any(np.diff(f3) <= 0):
        raise BenchError(f"band {band}: frequency does not rise with vint: {f3 / 1e6} MHz")
    coef = np.polyfit(v3, f3, 2)
    roots = [r.real for r in np.roots(coef - np.array([0, 0, FTARGET]))
             if abs(r.imag) < 1e-9 and VLO <= r.real <= VHI]
    if not roots:
        raise BenchError(f"band {band}: 800 MHz lies outside vint's usable range {VLO} .. {VHI} V "
                         f"(at vint {v3.round(3).tolist()} V: {(f3 / 1e6).round(1).tolist()} MHz)")
    vint0 = min(roots, key=lambda r: abs(r - VMID))
    kvi = float(np.polyval(np.polyder(coef), vint0))
    return {"band": band, "kvi": kvi, "f_scan": f_scan, "vint0": float(vint0), "coef": coef}


def char_refine(env: dict, folder: Path, ch: dict, state: dict | None = None) -> dict:
    """char_<c>_refine<i>: long points from vint0 on (dvp = 0), secant steps on the local slope
    until the frequency is within REFINE_TOL of 800 MHz (at most REFINE_RUNS runs); each run
    also takes vp -/+ DVP about vint there (Kvp, and the parabola in dvp for the loop bench's
    model). Adds to ch: vint, f_ref, f_vp (the three frequencies at dvp = -DVP, 0, +DVP),
    kvp, vmid (the bias's level as the run measured it, the band search's preset: for the
    notes), f0 (the first run's frequency, at vint0) and refine_runs."""
    vdd = env["vdd"]
    c = env["corner"]
    band, kvi, vint0 = ch["band"], ch["kvi"], ch["vint0"]
    vint, f_ref, kvp, vmid = float(vint0), 0.0, 0.0, VMID
    tried = []
    for i in range(REFINE_RUNS):
        segs = [{"band": band, "vint": vint}, {"band": band, "vint": vint, "dvp": -DVP},
                {"band": band, "vint": vint, "dvp": DVP}]
        run_ngspice(folder, f"char_{c}_refine{i}",
                    char_deck(env, f"char_{c}_refine{i}", segs, 25e-9, 20e-12, state),
                    vdd if state else None)
        f_ref, f_lo, f_hi = segment_frequencies(folder, f"char_{c}_refine{i}", 3, 25e-9, vdd)
        if min(f_ref, f_lo, f_hi) <= 0:
            raise BenchError(f"characterisation: no frequency at vint {vint:.4f} V")
        data = pm.read_wrdata(folder / f"char_{c}_refine{i}_vmid.txt", ["vmid"])
        seg0 = (data["time"] > 38e-9) & (data["time"] < 60e-9)
        vmid = float(np.mean(data["vmid"][seg0]))
        kvp = (f_hi - f_lo) / (2 * DVP)
        tried.append((vint, f_ref))
        if abs(f_ref - FTARGET) <= REFINE_TOL:
            break
        (v1, f1), (v2, f2) = tried[-2:] if len(tried) > 1 else ((vint0, 0.0), (vint, f_ref))
        slope = (f2 - f1) / (v2 - v1) if len(tried) > 1 and v2 != v1 else kvi
        if not 0.2 * kvi < slope < 5 * kvi:
            slope = kvi  # two points too close to give a slope: keep the fitted one
        vint += (FTARGET - f_ref) / slope
    else:
        raise BenchError("characterisation: no vint within tolerance of 800 MHz: " +
                         ", ".join(f"{v:.5f} V -> {f / 1e6:.3f} MHz" for v, f in tried))
    return dict(ch, vint=vint, f_ref=f_ref, f_vp=(f_lo, f_ref, f_hi), kvp=float(kvp),
                vmid=vmid, f0=tried[0][1], refine_runs=i + 1)


# ---------------------------------------------------------------- the closed loop

def ref_points(rises: list[float], vdd: float) -> list:
    """Reference: 100 ps edges, high for half a period after each rise (mid-edge times)."""
    pts = [(0, 0)]
    for r in rises:
        pts += [(r - 50e-12, 0), (r + 50e-12, vdd), (r + TREF / 2 - 50e-12, vdd),
                (r + TREF / 2 + 50e-12, 0)]
    return pts


def ref_wave(rises: list[float], vdd: float) -> str:
    return pwl(ref_points(rises, vdd)) if rises else "0"


def loop_deck(env: dict, name: str, band: int, vint0: float | None, rises: list[float],
              t_close: float | None, t_stop: float, behavioural: dict | None = None,
              dvp0: float | None = None, state: dict | None = None,
              ramp_up: bool = False, parts: list | None = None,
              interactive: bool = False) -> str:
    """pll_core (or, with `behavioural`, pll_loop with the behavioural oscillator side) with
    its logic codes through kit buffers, the reference through 50 ohm, 20 fF on each output;
    vint_buf, inside pll_loop, returns Rp || Cp to its copy of vint. vint0 and dvp0 are the
    preset (initial conditions vint = vint0 and vp = vint0 + dvp0; without dvp0 vp is solved,
    at rest on vint); `state` the ramp run's node voltages
    for the operating point; ramp_up: the supply rises from 0 V, ring stopped, vint preset to
    vmid, nothing else moves (the ramp run); interactive: the circuit alone (no .control), for
    closed_run, which places the reference and the loop's closing as it runs."""
    vdd = env["vdd"]
    never = 2 * t_stop
    t_close = t_close if t_close is not None else never      # never: the loop stays open
    supply = pwl([(0, 0), (T_RAMP, vdd)]) if ramp_up else "{vdd}"
    body = [f"{name}: the loop at N = {NDIV}", head(env, behavioural is not None),
            f"Vdd vdd 0 {supply}",
            # the ramp run ramps Vdd: the bench's logic supply and high codes follow it
            "Vddl vddl vdd 0" if ramp_up else "Vddl vddl 0 {vdd}",
            "Vrefs refs 0 " + ref_wave(rises, vdd), "Rref refs ref 50"]
    static = {"en": 1, "preset0": 1 if ramp_up else 0, "preset1": 0, "cal_up": 0, "cal_dn": 0}
    static.update({f"t{k}": (TRIM >> k) & 1 for k in range(4)})
    static.update({f"b{k}": bit for k, bit in enumerate(band_bits(band))})
    static.update({f"n{k}": (NDIV >> k) & 1 for k in range(5)})
    # static codes: one kit buffer holds every code bit at 1, one every bit at 0
    body += ["Vhi s_hi vdd 0" if ramp_up else "Vhi s_hi 0 {vdd}", kit_buffer("khi", "s_hi", "code_hi"),
             "Vlo s_lo 0 0", kit_buffer("klo", "s_lo", "code_lo")]
    port = {node: ("code_hi" if bit else "code_lo") for node, bit in static.items()}
    t_ring = never if ramp_up else T_RING
    t_rel = never if ramp_up else T_REL
    dynamic = {"ring_on": (t_ring, 0, vdd), "div_rst_b": (t_rel, 0, vdd),
               "pfd_rst": (t_close, vdd, 0), "cp_en": (t_close, 0, vdd), "hold": (t_close, vdd, 0)}
    for node, (t, a, b) in dynamic.items():
        src = f"V{node} s_{node} vdd 0" if ramp_up and a else f"V{node} s_{node} 0 " + step_wave(t, a, b)
        body += [src, kit_buffer(f"k{node}", f"s_{node}", node)]
    osc_pins = ["en", "ring_on", "vref_reg", "vint", "vp", "vcopy", "b0", "b1", "b2",
                "n0", "n1", "n2", "n3", "n4", "div_rst_b"] + OUTPUTS + ["div"]
    osc_pins = " ".join(port.get(p, p) for p in osc_pins)
    ics = []
    if behavioural is None:
        pins = ["ref", "en", "ring_on", "pfd_rst", "cp_en", "hold", "preset0", "preset1", "cal_up",
                "cal_dn", "t0", "t1", "t2", "t3", "b0", "b1", "b2", "n0", "n1", "n2", "n3", "n4",
                "div_rst_b"] + OUTPUTS + ["div", "wide"]
        body += ["xpll vdd 0 " + " ".join(port.get(p, p) for p in pins) + " pll_core"]
        body += [f"C{o} {o} 0 20f" for o in OUTPUTS]
        pre = "xpll."
        sets = nodesets(state, "core")
        probes = "v(xpll.xloop.refb) v(div) v(lo_i_p) i(vdd) v(xpll.vint) v(xpll.vp)"
        vcp = "xpll.xloop.vcp"
    else:
        b = behavioural
        loop_pins = ["ref", "en", "pfd_rst", "cp_en", "hold", "preset0", "preset1", "cal_up",
                     "cal_dn", "t0", "t1", "t2", "t3", "div", "wide", "vint", "vp", "vcopy",
                     "vref_reg"]
        body += ["xloop vdd 0 " + " ".join(port.get(p, p) for p in loop_pins) + " pll_loop",
                 f"xosc vdd 0 {osc_pins} osc_div_behav fc={b['fc']:.9g} vc={b['vc']:.6f} "
                 f"k1={b['k1']:.6g} k2={b['k2']:.6g} kvp={b['kvp']:.6g} dvpc={b['dvpc']:.6f} "
                 f"ndiv={NDIV} vhi={vdd}"]
        body += [f"C{o} {o} 0 20f" for o in OUTPUTS]
        pre = ""
        ics.append(f"v(xosc.ph)={b['ph0']:.9g}")
        sets = nodesets(state, "loop")
        probes = "v(xloop.refb) v(div) v(lo_i_p) i(vdd) v(vint) v(vp)"
        vcp = "xloop.vcp"
    if vint0 is not None:
        ics += [f"v({pre}vint)={vint0:.6f}", f"v({vcp})={vint0:.6f}"]
    if dvp0 is not None:
        if vint0 is None:
            raise BenchError(f"{name}: dvp0 is vp - vint and needs vint0")
        ics.append(f"v({pre}vp)={vint0 + dvp0:.6f}")
    if ics:
        body.append(".ic " + " ".join(ics))
    if not state and not ramp_up:
        sets = {f"{pre}vmid" if behavioural is None else "xloop.vmid": 0.9}
    # a node with an initial condition takes no starting guess
    preset_nodes = {ic.split(")")[0][2:] for ic in ics}
    body += nodeset_lines({k: v for k, v in sets.items() if k not in preset_nodes})
    if interactive:
        body += [".options method=trap klu", ".end"]
    elif ramp_up:
        body += [".options method=trap klu interp", ".control", f"tran 10n {t_stop:.6g} uic",
                 "set wr_vecnames", "set wr_singlescale", f"wrdata {name}_all.txt all", "quit",
                 ".endc", ".end"]
    else:
        # behavioural oscillator: the step control resolves the edges; 200 ps between them.
        # Its integral path moves vcp and vint by tens of uV a cycle: at the default reltol
        # (1e-3, about 1 mV there) the settling run climbed into a false state after 130
        # cycles, at 1e-4 not (docs/failures/settle-tt-late-climb.md)
        tmax = TMAX if behavioural is None else 200e-12
        body += [".options method=trap klu" + ("" if behavioural is None else " reltol=1e-4")]
        body += control(name, f"tran 5p {t_stop:.6g} 0 {tmax:.3g}", probes, parts=parts)
    return "\n".join(body) + "\n"


def core_op(env: dict, folder: Path, band: int, vint0: float, state: dict | None) -> dict:
    """op_<c>: pll_core's DC solution in the state every closed run starts from (ring stopped,
    divider held, loop open, vint preset), the first points of a two-step transient, checked
    physical. The closed runs take their guesses from it, so Newton starts on a solution and
    needs no gmin stepping, which from the ramp's guesses found the bias ladder's non-physical
    branch at ss (drift_ss_a, docs/failures/loop-ss-operating-point.md). Where the point is
    refused it is solved again from source stepping (the supplies raised from zero). Returns
    the point's node voltages."""
    name = f"op_{env['corner']}"
    text = loop_deck(env, name, band, vint0, [T_CAL], None, 50e-12, state=state)
    try:
        run_ngspice(folder, name, text, env["vdd"])
    except BenchError as exc:
        if "non-physical" not in str(exc):
            raise
        run_ngspice(folder, name, text.replace(".options method=trap klu",
                                               ".options method=trap klu noopiter gminsteps=0"),
                    env["vdd"])
    return check_operating_point(folder / f"{name}_first.txt", env["vdd"], name)


def placement(data: dict, vdd: float, offset: float, cycles: int, step_at: int | None,
              t_pause: float = T_PAUSE, step: float = STEP) -> dict:
    """Where a closed run places its reference (closed_run, at its halt): the reference
    buffer's delay from the early pulse (T_CAL to its crossing at the detector), the divider's
    first edge after release and the oscillator's period over its last edges, so the divider's
    second edge t_div1 = t_div0 + NDIV periods; the reference source's first counted rise
    t_first = t_div1 - offset - buffer (the first comparison's error is offset), then every
    TREF (`step` earlier from comparison step_at on: STEP, or a negative step for a delay);
    the loop closes TREF/2 before t_first."""
    ref = crossings_of(data, "ref", vdd)
    cal = ref[(ref > T_CAL) & (ref < T_CAL + 5e-9)]
    if cal.size != 1:
        raise pm.MeasureError(f"the reference's early pulse reaches the detector {cal.size} times")
    buffer = float(cal[0] - T_CAL)
    div = crossings_of(data, "div", vdd)
    div = div[div > T_REL]
    if div.size != 1:
        raise pm.MeasureError(f"{div.size} divider edges between the release and the halt "
                              f"at {t_pause * 1e9:.1f} ns (one expected)")
    osc = crossings_of(data, "lo_i_p", vdd)
    osc = osc[osc > div[0] - 10e-9]
    if osc.size < 6:
        raise pm.MeasureError("too few oscillator edges before the halt")
    period = float(np.mean(np.diff(osc[-6:])))
    t_div1 = float(div[0]) + NDIV * period
    t_first = t_div1 - offset - buffer
    t_close = t_first - TREF / 2
    if t_close - 100e-12 <= t_pause + 1e-9:
        raise pm.MeasureError(f"the loop would close at {t_close * 1e9:.2f} ns, before the halt")
    rises = [t_first + k * TREF - (step if step_at is not None and k >= step_at else 0.0)
             for k in range(cycles + 1)]
    return {"t_first": t_first, "t_close": t_close, "buffer": buffer, "t_div0": float(div[0]),
            "period": period, "rises": rises, "t_end": rises[-1] + 3e-9}


def alter_pwl(source: str, points) -> str:
    return f"alter @{source}[pwl] = [ " + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + " ]"


def closed_run(env, folder, name, band, vint0, dvp0, state, offset, cycles, step_at=None,
               progress=None, nice=0, step=STEP):
    """pll_core on transistors, preset (band, vint0, dvp0: vp = vint0 + dvp0), released at
    T_REL with the loop open; at T_PAUSE, after its divider's first edge, the run places its
    own reference from its own divider and oscillator (placement: the first comparison, on the
    divider's second edge, has the error `offset`), closes the loop TREF/2 before it, and runs
    `cycles` comparisons more (the reference `step` earlier from comparison step_at on: the
    step run's STEP, or the small-step run's delay as a negative step).
    progress(data, t_first), if given, is called at every halt of the run (every REF_CHUNK
    comparisons) and at its end; at a halt it may return {"end": True}. Returns the data and the placement."""
    vdd = env["vdd"]
    t_est = T_PAUSE + NDIV / FTARGET + (cycles + 2) * TREF
    text = loop_deck(env, name, band, vint0, [T_CAL], None, t_est, dvp0=dvp0, state=state,
                     interactive=True)
    placed = {}

    def place(path: Path) -> dict:
        pl = placement(pm.read_wrdata(path, PROBES), vdd, offset, cycles, step_at, step=step)
        placed.update(pl)
        if pl["t_end"] >= t_est:
            raise BenchError(f"{name}: the run would end at {pl['t_end'] * 1e9:.1f} ns, past its "
                             f"transient ({t_est * 1e9:.1f} ns)")
        c = pl["t_close"]
        rises = pl["rises"]
        cmds = [alter_pwl("vrefs", ref_points([T_CAL] + rises[:REF_CHUNK + 1], vdd)),
                alter_pwl("vpfd_rst", [(0, vdd), (c - 50e-12, vdd), (c + 50e-12, 0)]),
                alter_pwl("vcp_en", [(0, 0), (c - 50e-12, 0), (c + 50e-12, vdd)]),
                alter_pwl("vhold", [(0, vdd), (c - 50e-12, vdd), (c + 50e-12, 0)])]
        stops = [(pl["t_end"], lambda p: {"end": True})]

        def halt(p: Path, k: int) -> dict:
            """A halt every REF_CHUNK cycles of a long run: the reference's next piece (set
            while the reference is high in cycle k, 3 ns after its rise, so the wave is
            unbroken) and, with progress, its report (which may end the run)."""
            res = {"commands": [alter_pwl("vrefs", ref_points(rises[k:k + REF_CHUNK + 1], vdd))]}
            if progress is not None:
                res.update(progress(pm.read_wrdata(p, PROBES), pl["t_first"]) or {})
            return res
        # each halt and resume kicks the loop (about 15 ps, gone in 8 cycles: 
        # docs/failures/full-run-halt-kicks.md), so a run halts only where it must
        stops += [(rises[k] + 3e-9, lambda p, k=k: halt(p, k))
                  for k in range(REF_CHUNK, cycles, REF_CHUNK)]
        return {"commands": cmds, "stops": stops}
    probes = "v(xpll.xloop.refb) v(div) v(lo_i_p) i(vdd) v(xpll.vint) v(xpll.vp)"
    try:
        run_interactive(folder, name, text, f"tran 5p {t_est:.6g} 0 {TMAX:.3g}", probes, vdd,
                        [(T_PAUSE, place)], nice=nice)
    except pm.MeasureError as exc:
        raise BenchError(f"{name}: {exc}") from exc
    refused = [ln.strip() for ln in (folder / f"{name}.log").read_text(errors="replace").splitlines()
               if ln.strip().startswith("alter:")]
    if refused:
        raise BenchError(f"{name}: ngspice refused a source's new waveform ({refused[0]})")
    data = pm.read_wrdata(folder / f"{name}.txt", PROBES)
    if progress is not None:
        progress(data, placed["t_first"])
    return data, placed


def comparisons(data: dict, vdd: float, t_first: float):
    """Reference edges from the first comparison on, and the phase error at each."""
    ref = crossings_of(data, "ref", vdd)
    ref = ref[ref > t_first - TREF / 4]
    err = pm.phase_errors(ref, crossings_of(data, "div", vdd), TREF)
    return ref, err


def run_closed(env, folder, name, band, vint0, t_first, cycles, behavioural=None, step_at=None,
               dvp0=None, state=None, part_cycles=None, enough=None, nice=0):
    """A closed-loop run whose first comparison is the reference edge at t_first (the source's
    edge; the detector sees it a kit buffer later). The loop closes half a period before.
    With part_cycles (counts in ascending order) and enough(data, count): the run also writes
    its first count comparisons (<name>_<count>.txt) and ends there where enough says so.
    Returns the data, or with part_cycles (data, the number of comparisons run for)."""
    rises = [t_first + k * TREF - (STEP if step_at is not None and k >= step_at else 0.0)
             for k in range(-1, cycles + 1)]
    t_stop = rises[-1] + 3e-9
    parts, asks = [], []
    stages = list(part_cycles or ())
    ended_at = []                        # the part where enough ended the run

    def ask_enough(path, k):
        if enough(pm.read_wrdata(path, PROBES), k):
            ended_at.append(k)
            return True
        return False
    for k_part in stages:
        part_name = f"{name}_{k_part}"
        parts.append((rises[k_part + 1] + 3e-9, part_name))
        asks.append((part_name, lambda path, k=k_part: ask_enough(path, k)))
    run_ngspice(folder, name, loop_deck(env, name, band, vint0, rises, t_first - TREF / 2,
                                        t_stop, behavioural, dvp0=dvp0, state=state, parts=parts),
                env["vdd"], ("xosc.ph",) if behavioural else (), parts=asks, nice=nice)
    if ended_at:
        return pm.read_wrdata(folder / f"{name}_{ended_at[0]}.txt", PROBES), ended_at[0]
    if not (folder / f"{name}.txt").exists():
        raise BenchError(f"{name}: ended without its data")
    data = pm.read_wrdata(folder / f"{name}.txt", PROBES)
    return (data, cycles) if part_cycles is not None else data


def settled(err, window: int = SETTLE_WINDOW, tol: float = SETTLE_TOL,
            slope_tol: float = SETTLE_SLOPE) -> tuple[bool, float]:
    """Settled (review L6): the mean phase error over the last `window` cycles differs from the
    mean over the `window` before by less than tol, and the least-squares slope of the last
    `window` errors is under slope_tol a cycle. Returns (settled, that difference); a run with
    a missing comparison in those cycles, or too short, has not settled."""
    e = np.asarray(err, dtype=float)
    if e.ndim != 1 or e.size < 2 * window:
        raise pm.MeasureError(f"phase errors: need {2 * window} to tell whether settled")
    last, before = e[-window:], e[-2 * window:-window]
    if not (np.all(np.isfinite(last)) and np.all(np.isfinite(before))):
        return False, float("nan")
    d = float(np.mean(last) - np.mean(before))
    slope = float(np.polyfit(np.arange(window), last, 1)[0])
    return abs(d) < tol and abs(slope) < slope_tol, d


def hold_window(data, ref, err, vdd, first: int, last: int):
    """Count, spur, mean offset and power over comparisons first .. last (reference cycles
    between them)."""
    win_ref = ref[first:last + 1]
    osc = crossings_of(data, "lo_i_p", vdd)
    win_osc = osc[(osc >= win_ref[0]) & (osc <= win_ref[-1])]
    return {"count_error": pm.count_error(win_ref, osc, NDIV),
            "ref_spur_dbc": pm.ref_spur_dbc(win_osc, FREF),
            "static_phase_error_ps": abs(pm.static_phase_error(err[first:last])) * 1e12,
            "power_mw": pm.average_power(data["time"], -data["i(vdd)"], vdd,
                                         win_ref[0], win_ref[-1]) * 1e3}


def errors_line(err) -> str:
    return " ".join("nan" if np.isnan(e) else f"{e * 1e12:.0f}" for e in err)


def settle_run(env, folder, ch, state=None, on_preset=None) -> dict:
    """The settling run (pll_loop on transistors, oscillator side behavioural), started like
    the full run with a first error of over 1 ns, run until settled: SETTLE_CYCLES[-1] cycles,
    ended after the first of the earlier counts where those have settled. on_preset(summary),
    if given, is called at PRESET_AT cycles where the run has not settled by then (the run goes
    on): the summary of its cycles so far (as the returned one), for the step run's preset."""
    c = env["corner"]
    vdd = env["vdd"]
    # fc taken at dvp = 0 (char_<c>_refine); k1, k2 at fixed dvp hold the vp-riding part
    beh = {"fc": ch["f_ref"], "vc": ch["vint"], "k1": ch["kvi"], "k2": float(ch["coef"][0]),
           "kvp": ch["kvp"], "dvpc": 0.0}
    # the behavioural oscillator's own 800 MHz point at dvp = 0 (vp solved at rest on vint)
    vint = ch["vint"] + (FTARGET - ch["f_ref"]) / ch["kvi"]
    # its divider's first edge at T_D1 (about the transistor divider's); the reference
    # FIRST_ERROR earlier (at the source: the reference buffer adds its delay at the detector)
    beh["ph0"] = NDIV - ch["f_ref"] * T_D1
    t_first = T_D1 - FIRST_ERROR - REF_BUFFER
    name = f"settle_{c}"
    stages, full = SETTLE_CYCLES[:-1], SETTLE_CYCLES[-1]

    def enough(data: dict, k: int) -> bool:
        ref, err = comparisons(data, vdd, t_first)
        try:
            ok = ref.size >= k and settled(err)[0]
        except pm.MeasureError:
            ok = False        # too few comparisons to tell: the run goes on
        if not ok and k == PRESET_AT and on_preset is not None:
            on_preset(settle_summary(f"{name} (its first {k} cycles)", data, vdd, t_first, k))
        return ok
    data, cycles = run_closed(env, folder, name, ch["band"], vint, t_first, full, beh,
                              state=state, part_cycles=stages, enough=enough)
    label = name if cycles == full else f"{name} (its first {cycles} cycles)"
    return settle_summary(label, data, vdd, t_first, cycles)


def settle_summary(name: str, data: dict, vdd: float, t_first: float, cycles: int) -> dict:
    """A settling run's figures from its data up to `cycles` comparisons: whether settled, the
    offset and the mean of dvp = vp - vint over the last window (the preset's dvp0 for the
    step run), the locked cycles and the correction."""
    ref, err = comparisons(data, vdd, t_first)
    if ref.size < cycles:
        raise BenchError(f"{name}: only {ref.size} comparisons")
    ok, drift = settled(err)
    win = ref[-SETTLE_WINDOW - 1:]
    dvp_mean = pm.window_mean(data["time"], data["vp"] - data["vint"], win[0], win[-1])
    return {"name": name, "err": err, "settled": ok, "drift_s": drift,
            "buffer": float(ref[0] - t_first),
            "offset_s": float(np.mean(err[-SETTLE_WINDOW:])), "dvp": dvp_mean,
            "vint_end": float(np.interp(ref[-1], data["time"], data["vint"])),
            "first_s": float(err[0]), "locked_cycles": pm.locked_cycles(err, LOCK_LIMIT),
            "correction_pct": pm.correction_pct(err, 10)}


# ---------------------------------------------------------------- preset from the drift (L3)

def drift_measure(data: dict, ref: np.ndarray, err: np.ndarray, kvp: float, dvp_lock: float,
                  kvi: float, k_from: int = DRIFT_FROM) -> dict:
    """The oscillator's frequency at the settled dvp = vp - vint and at vint as the loop closed,
    from a short closed run: for each reference cycle k >= k_from, N over the divider's period,
    less Kvp times dvp's mean excursion from dvp_lock over that period (the proportional
    path's own correction, not the preset's error) and less Kvi times vint's mean excursion
    from its value as the loop closed (the integral path's, over the first comparisons; Kvi
    taken at fixed dvp, so vp's ride on vint is in it). Returns the
    mean of those (f_hz), vint as the loop closed (vint_close: between the closing and the
    first comparison, after the closing's own step) and the first error."""
    if err.size < k_from + 2 or not np.all(np.isfinite(err[:k_from + 2])):
        raise pm.MeasureError("drift run: too few comparisons")
    t, vi_w = data["time"], data["vint"]
    dvp_w = data["vp"] - vi_w
    vint_close = pm.window_mean(t, vi_w, ref[0] - 4e-9, ref[0] - 1e-9)
    div = ref + err
    f = []
    for k in range(k_from, err.size - 1):
        if not (np.isfinite(div[k]) and np.isfinite(div[k + 1])):
            break
        dvp_m = pm.window_mean(t, dvp_w, div[k], div[k + 1])
        vi_m = pm.window_mean(t, vi_w, div[k], div[k + 1])
        f.append(NDIV / (div[k + 1] - div[k]) - kvp * (dvp_m - dvp_lock)
                 - kvi * (vi_m - vint_close))
    if not f:
        raise pm.MeasureError("drift run: no full cycle after the kick")
    return {"f_hz": float(np.mean(f)), "f_cycles": f, "vint_close": float(vint_close),
            "first_s": float(err[0])}


def secant(x_a: float, g_a: float, x_b: float, g_b: float, slope_guess: float) -> float:
    """The zero of g by the secant through (x_a, g_a) and (x_b, g_b); the guessed slope where
    the two points give none or one far from it (more than 3 x off, or of the wrong sign)."""
    slope = (g_b - g_a) / (x_b - x_a) if x_b != x_a else 0.0
    if not slope_guess / 3 < slope < 3 * slope_guess:
        slope = slope_guess
    return x_a - g_a / slope


def drift_runs(env, folder, ch, state=None, pool=None) -> list:
    """The two drift runs (review L3), started at once: short closed runs at vint presets
    DRIFT_SPAN apart around the characterisation's estimate, each placing its own reference for
    a first comparison with no error, vp preset at rest on vint (dvp0 = 0) (closed_run; the
    settled offset and dvp are not known yet: the drift runs run beside the settling run).
    Returns their futures (pool given) or results: each run's data, comparisons, preset and
    placement; preset_from_drift measures them once the settled dvp is known."""
    c = env["corner"]
    vdd = env["vdd"]

    def one(tag: str, dv: float) -> dict:
        v = ch["vint"] + dv
        name = f"drift_{c}_{tag}"
        data, pl = closed_run(env, folder, name, ch["band"], v, 0.0, state, 0.0, DRIFT_CYCLES)
        ref, err = comparisons(data, vdd, pl["t_first"])
        return {"name": name, "preset": v, "data": data, "ref": ref, "err": err, "placed": pl}
    if pool is not None:
        return [pool.submit(one, "a", -DRIFT_SPAN / 2), pool.submit(one, "b", DRIFT_SPAN / 2)]
    # the two runs need nothing from each other: they run side by side (one ngspice each)
    with ThreadPoolExecutor(max_workers=2) as own:
        jobs = [own.submit(one, "a", -DRIFT_SPAN / 2), own.submit(one, "b", DRIFT_SPAN / 2)]
        return [j.result() for j in jobs]


def preset_from_drift(ch, runs: list, lock: dict) -> dict:
    """The closed loop's own DC state for the transistor runs (review L3), from the two drift
    runs: the oscillator's frequency at the settled dvp = vp - vint lock["dvp"] and at vint as
    the loop closed in each (drift_measure), a secant on that vint for 800 MHz (drift_preset).
    Returns band, trim, vint (the preset, initial condition), dvp (the settled mean of vp -
    vint: vp's initial condition is vint + dvp), the settled offset lock["offset_s"] the step
    run aims its first comparison at, Kvi from the secant's two runs (the characterisation's
    where theirs lies outside a third to three times it, as the secant itself takes it; then
    kvi_secant holds theirs and kvi_source says so), and the runs."""
    done = []
    for r in runs:
        d = drift_measure(r["data"], r["ref"], r["err"], ch["kvp"], lock["dvp"], ch["kvi"])
        d.update({"name": r["name"], "preset": r["preset"], "err": r["err"],
                  "placed": r["placed"]})
        done.append(d)
    vint = drift_preset(done, ch["kvi"])
    a, b = done
    kvi_secant = (b["f_hz"] - a["f_hz"]) / (b["vint_close"] - a["vint_close"])
    kvi, source = kvi_secant, "the runs' secant"
    if not ch["kvi"] / 3 < kvi_secant < 3 * ch["kvi"]:
        kvi = ch["kvi"]
        source = (f"the characterisation's: the runs' secant, {kvi_secant / 1e6:.0f} MHz/V, "
                  f"lies outside a third to three times it, and the preset is drift run "
                  f"{a['name']}'s point on that slope")
    return {"band": ch["band"], "trim": TRIM, "vint": float(vint), "dvp": float(lock["dvp"]),
            "offset_s": lock["offset_s"], "kvi": float(kvi), "kvi_secant": float(kvi_secant),
            "kvi_source": source, "runs": done}


def drift_preset(runs: list[dict], kvi: float) -> float:
    """From two drift runs (each with its preset, vint_close and f_hz at the settled dvp): the
    secant on vint as the loop closed for 800 MHz, less the runs' mean step from the preset to
    that vint (the ring's start and the closing move vint alike in every run): the preset."""
    if len(runs) != 2 or runs[0]["vint_close"] == runs[1]["vint_close"]:
        raise pm.MeasureError("drift runs: need two at different presets")
    a, b = runs
    root = secant(a["vint_close"], a["f_hz"] - FTARGET, b["vint_close"], b["f_hz"] - FTARGET, kvi)
    step = 0.5 * ((a["vint_close"] - a["preset"]) + (b["vint_close"] - b["preset"]))
    return float(root - step)


def drift_notes(pre: dict) -> list[str]:
    out = []
    for r in pre["runs"]:
        pl = r["placed"]
        out.append(f"# run {r['name']} (transistors, {pm.netlist_source()}): preset vint {r['preset']:.5f} V "
                   f"({r['vint_close']:.5f} V as the loop closes); its divider's first edge at "
                   f"{pl['t_div0'] * 1e9:.3f} ns, its reference placed on the second (buffer "
                   f"{pl['buffer'] * 1e12:.0f} ps), first error {r['first_s'] * 1e12:.0f} ps; "
                   f"oscillator at the settled vp - vint: {r['f_hz'] / 1e6:.3f} MHz (cycles: " +
                   " ".join(f"{f / 1e6:.3f}" for f in r["f_cycles"]) + ")")
    out.append(f"# preset from the drift runs: band {pre['band']}, trim {pre['trim']}, vint "
               f"{pre['vint']:.5f} V, vp - vint {pre['dvp'] * 1e3:.2f} mV, Kvi "
               f"{pre['kvi'] / 1e6:.0f} MHz/V ({pre['kvi_source']}); first error aimed at the "
               f"settled offset "
               f"{pre['offset_s'] * 1e12:.1f} ps")
    return out


def step_run(env: dict, folder: Path, pre: dict, state: dict | None = None) -> dict:
    """The step run: pll_core on transistors from the preset (band, trim, vint, dvp) of
    preset_from_drift, its reference placed by the run itself for a first error at the settled
    offset (closed_run), STEADY reference cycles, then the reference 1 ns early and
    STEP_CYCLES comparisons more. Returns the run's name, the state it started from (band,
    trim, vint_v, dvp_v = vp - vint), first_error_s, steady_errors_s (the STEADY + 1
    comparisons before the step), step_errors_s (the phase error at each reference cycle from
    the step on: the first is the stepped comparison), started_in_lock (first error within
    START_TOL of the settled offset), its placement and figures (count_error, ref_spur_dbc,
    power_mw and the steady offset over the steady cycles, correction_pct over the ten after
    the step)."""
    vdd = env["vdd"]
    name = f"step_{env['corner']}"
    # comparisons 0 .. STEADY bound the steady cycles; the reference edge after them is the
    # first one advanced, so the cycle that it ends is the short one and is not counted
    cycles = STEADY + 1 + STEP_CYCLES
    data, pl = closed_run(env, folder, name, pre["band"], pre["vint"], pre["dvp"], state,
                          pre["offset_s"], cycles, step_at=STEADY + 1)
    ref, err = comparisons(data, vdd, pl["t_first"])
    if ref.size < cycles + 1:
        raise BenchError(f"{name}: only {ref.size} comparisons")
    steady = hold_window(data, ref, err, vdd, 0, STEADY)
    fig = {k: steady[k] for k in ("count_error", "ref_spur_dbc", "power_mw")}
    fig["steady_offset_ps"] = pm.static_phase_error(err[:STEADY + 1]) * 1e12
    fig["correction_pct"] = pm.correction_pct(err[STEADY + 1:], 10)
    return {"run": name, "band": pre["band"], "trim": pre["trim"], "vint_v": pre["vint"],
            "dvp_v": pre["dvp"], "first_error_s": float(err[0]), "placed": pl,
            "steady_errors_s": [float(e) for e in err[:STEADY + 1]],
            "step_errors_s": [float(e) for e in err[STEADY + 1:]],
            "started_in_lock": bool(abs(err[0] - pre["offset_s"]) <= START_TOL),
            "steady_spread_s": float(np.nanmax(np.abs(err[:STEADY + 1] - pre["offset_s"]))),
            "figures": fig}


# ---------------------------------------------------------------- the small step (tt)

def small_step_corner(env: dict) -> bool:
    """The small-step runs' corner: tt at its own temperature (not set, or 27 C)."""
    temp = float(env.get("temp", float("nan")))
    return env["corner"] == SMALL_CORNER[0] and (np.isnan(temp) or abs(temp - SMALL_CORNER[1]) < 0.5)


def small_step_response(err_plain, err_delayed, steady: int, cycles: int,
                        step: float = SMALL_STEP, pre_tol: float = SMALL_PRE_TOL) -> dict:
    """The loop's response to its reference delayed by `step` from comparison `steady` on,
    from two runs from the same start, err_plain without the delay and err_delayed with it:
    their difference comparison by comparison (the drift that both share cancels), less its
    mean over the `steady` comparisons before the delay. Returns response_s (the `cycles`
    comparisons from the first delayed one on), pre_mean_s and pre_spread_s (the largest
    |difference| before the delay). Refused (MeasureError): fewer than steady + cycles
    comparisons in either run or a missing one among them, runs that differ by more than
    pre_tol before the delay (not the same start), or a first delayed comparison whose
    response is not -step within SMALL_FIRST_TOL (a swapped sign or a missed delay)."""
    if steady < 1 or cycles < SMALL_AT + 1 or not step > 0:
        raise pm.MeasureError("small step: need steady and more than "
                              f"{SMALL_AT} cycles, and a positive delay")
    n = steady + cycles
    runs = []
    for label, e in (("without the delay", err_plain), ("with the delay", err_delayed)):
        a = np.asarray(e if e is not None else [], dtype=float)
        if a.ndim != 1 or a.size < n:
            raise pm.MeasureError(f"small step: the run {label} has {a.size if a.ndim == 1 else 0} "
                                  f"comparisons, {n} needed")
        if not np.all(np.isfinite(a[:n])):
            raise pm.MeasureError(f"small step: the run {label} misses a comparison in its first {n}")
        runs.append(a[:n])
    diff = runs[1] - runs[0]
    pre = diff[:steady]
    spread = float(np.max(np.abs(pre)))
    if spread > pre_tol:
        raise pm.MeasureError(f"small step: the two runs differ by {spread * 1e12:.1f} ps before "
                              f"the delay (limit {pre_tol * 1e12:.1f} ps): not the same start")
    resp = diff[steady:] - float(np.mean(pre))
    if abs(resp[0] + step) > SMALL_FIRST_TOL * step:
        raise pm.MeasureError(f"small step: the first delayed comparison moved by "
                              f"{resp[0] * 1e12:.1f} ps, not the delay's {-step * 1e12:.0f} ps")
    return {"response_s": resp, "pre_mean_s": float(np.mean(pre)), "pre_spread_s": spread}


def error_share_pct(model, trans) -> float:
    """The rms difference of two responses (each already less its pre-step mean) as a share
    (%) of the second's (the transistors') rms. Refused: unequal lengths, a missing value, a
    zero response."""
    m, t = np.asarray(model, dtype=float), np.asarray(trans, dtype=float)
    if m.ndim != 1 or m.shape != t.shape or m.size == 0:
        raise pm.MeasureError("responses: they do not line up")
    if not (np.all(np.isfinite(m)) and np.all(np.isfinite(t))):
        raise pm.MeasureError("responses: a value is missing")
    rms_t = float(np.sqrt(np.mean(t ** 2)))
    if rms_t <= 0:
        raise pm.MeasureError("responses: the transistors' response is zero")
    return float(np.sqrt(np.mean((m - t) ** 2)) / rms_t * 100)


def small_step_runs(env: dict, folder: Path, pre: dict, state: dict | None = None) -> dict:
    """The small-step pair, side by side (tt only, beside the step run): pll_core on
    transistors from the step run's preset and placement (first error at the settled offset,
    STEADY steady cycles), one run with every reference edge from comparison STEADY + 1 on
    delayed by SMALL_STEP through the reference source's own timing, one without; STEP_CYCLES
    comparisons after. Returns both runs (name, errors, first error, whether started in lock,
    within START_TOL of the settled offset) and, where both started in lock, the response
    (small_step_response) and the share corrected after SMALL_AT cycles, or why there is none
    (refused)."""
    c = env["corner"]
    vdd = env["vdd"]
    cycles = STEADY + 1 + STEP_CYCLES

    def one(tag: str, step_at: int | None) -> dict:
        name = f"small_{c}_{tag}"
        data, pl = closed_run(env, folder, name, pre["band"], pre["vint"], pre["dvp"], state,
                              pre["offset_s"], cycles, step_at=step_at, step=-SMALL_STEP)
        ref, err = comparisons(data, vdd, pl["t_first"])
        if ref.size < cycles + 1:
            raise BenchError(f"{name}: only {ref.size} comparisons")
        return {"run": name, "err": [float(e) for e in err[:cycles + 1]],
                "first_error_s": float(err[0]),
                "started_in_lock": bool(abs(err[0] - pre["offset_s"]) <= START_TOL)}
    with ThreadPoolExecutor(max_workers=2) as own:
        jobs = [own.submit(one, "nostep", None), own.submit(one, "step", STEADY + 1)]
        plain, delayed = [j.result() for j in jobs]
    out = {"plain": plain, "delayed": delayed, "steady": STEADY + 1, "step_s": SMALL_STEP,
           "band": pre["band"], "trim": pre["trim"], "vint_v": pre["vint"], "dvp_v": pre["dvp"],
           "offset_s": pre["offset_s"]}
    late = [r["run"] for r in (plain, delayed) if not r["started_in_lock"]]
    if late:
        out["refused"] = (f"{' and '.join(late)} did not start in lock (first error beyond +-"
                          f"{START_TOL * 1e12:.0f} ps of the settled offset)")
        return out
    try:
        m = small_step_response(plain["err"], delayed["err"], STEADY + 1, STEP_CYCLES + 1)
        out.update(m, corrected_pct=pm.correction_pct(m["response_s"], SMALL_AT))
    except pm.MeasureError as exc:
        out["refused"] = str(exc)
    return out


def small_notes(sm: dict) -> list[str]:
    """The small-step pair's notes: each run's start and phase errors, the response."""
    a, b = sm["plain"], sm["delayed"]
    lines = [f"# runs {a['run']} and {b['run']} (transistors, {pm.netlist_source()}): started from "
             f"the step run's preset (band {sm['band']}, trim {sm['trim']}, vint {sm['vint_v']:.5f} V, "
             f"vp - vint {sm['dvp_v'] * 1e3:.2f} mV), first errors {a['first_error_s'] * 1e12:.1f} and "
             f"{b['first_error_s'] * 1e12:.1f} ps against the settled offset "
             f"{sm['offset_s'] * 1e12:.1f} ps; {sm['steady']} comparisons, then in {b['run']} every "
             f"reference edge {sm['step_s'] * 1e12:.0f} ps later (the reference source's timing)",
             f"# {a['run']} phase error by reference cycle (ps): {errors_line(a['err'])}",
             f"# {b['run']} phase error by reference cycle (ps): {errors_line(b['err'])}"]
    if "refused" in sm:
        lines.append(f"# small_step_corrected5_pct, small_step_error_pct: not printed, {sm['refused']}")
        return lines
    r = sm["response_s"]
    lines.append(f"# small step response ({b['run']} less {a['run']}, less its mean "
                 f"{sm['pre_mean_s'] * 1e12:.2f} ps over the {sm['steady']} comparisons before "
                 f"the delay, where the two runs differ by at most {sm['pre_spread_s'] * 1e12:.2f} "
                 f"ps) by reference cycle from the first delayed comparison (ps): "
                 + " ".join(f"{e * 1e12:.1f}" for e in r)
                 + f"; corrected after {SMALL_AT} cycles {sm['corrected_pct']:.1f} %")
    return lines


# ---------------------------------------------------------------- the two forms

def settle_notes(s: dict, c: str) -> list[str]:
    slope = float(np.polyfit(np.arange(SETTLE_WINDOW), np.asarray(s["err"][-SETTLE_WINDOW:]), 1)[0])
    state = ("settled" if s["settled"] else "NOT settled") + \
        f": the mean error over its last {SETTLE_WINDOW} cycles moved {s['drift_s'] * 1e12:.1f} ps " \
        f"from the {SETTLE_WINDOW} before (limit {SETTLE_TOL * 1e12:.0f} ps), their slope " \
        f"{slope * 1e12:.2f} ps a cycle (limit {SETTLE_SLOPE * 1e12:.1f})"
    return [f"# run {s['name']} (pll_loop on transistors; oscillator side behavioural, fitted in "
            f"char_{c}): first error {s['first_s'] * 1e12:.0f} ps, correction after ten cycles "
            f"{s['correction_pct']:.1f} %, {len(s['err'])} cycles, {state}; offset over the last "
            f"{SETTLE_WINDOW} {s['offset_s'] * 1e12:.1f} ps, the mean of vp - vint there "
            f"{s['dvp'] * 1e3:.2f} mV, "
            f"vint at end {s['vint_end']:.5f} V",
            f"# {s['name']} phase error by reference cycle (ps): {errors_line(s['err'])}"]


def two_run_form(env, folder, ch, state=None, small=False):
    """The two-run form's runs (module docstring); with `small` (tt: small_step_corner), the
    small-step pair beside the step run (small_step_runs): small_step_corrected5_pct, and the
    pair in the returned step dict (its "small") for the model's answer."""
    c = env["corner"]
    # the settling run and the two drift runs need nothing from each other: they run side by
    # side (the drift runs' frequencies take the settled dvp's correction afterwards, and their
    # reference is placed for a first error near zero instead of the settled offset, tens of
    # ps, which moves their frequency by far less than the secant's resolution)
    # where the settling run has not settled by PRESET_AT cycles, the step run takes its preset
    # from there and runs beside the settling run's last stage
    early, early_ready = [], threading.Event()

    def on_preset(summary):
        early.append(summary)
        early_ready.set()
    with ThreadPoolExecutor(max_workers=3) as pool:
        jobs = drift_runs(env, folder, ch, state, pool)
        settle_job = pool.submit(settle_run, env, folder, ch, state, on_preset)
        settle_job.add_done_callback(lambda _: early_ready.set())
        runs = [j.result() for j in jobs]
        early_ready.wait()
        lock = early[0] if early else settle_job.result()
        pre = preset_from_drift(ch, runs, lock)
        # the small-step pair (tt) from the same preset, beside the step run: two ngspice runs
        # of the step run's length, so the chain does not grow
        small_job = pool.submit(small_step_runs, env, folder, pre, state) if small else None
        st = step_run(env, folder, pre, state)
        s = settle_job.result()
        sm = None
        if small_job is not None:
            try:
                sm = small_job.result()
            except (BenchError, pm.MeasureError) as exc:
                # the other rows stand on their own; only the small step's figures go unprinted
                sm = {"failed": str(exc)}
    notes = settle_notes(s, c)
    fig, src = {"locked_cycles": s["locked_cycles"]}, {"locked_cycles": s["name"]}
    if s["settled"]:
        fig["static_phase_error_ps"] = abs(s["offset_s"]) * 1e12
        src["static_phase_error_ps"] = s["name"]
    else:
        notes.append(f"# static_phase_error_ps: not printed, {s['name']} did not settle")
    # two drift runs, as the full form: with one, the first divider edge's move with vint is
    # only estimated from the characterisation's slope, and step_ff started 54 ps off the
    # settled offset (CI run of d60772e, 19:13Z); with two it is measured
    if early:
        notes.append(f"# {lock['name']} had not settled: the step run's preset took its offset "
                     f"({lock['offset_s'] * 1e12:.1f} ps) and vp - vint ({lock['dvp'] * 1e3:.2f} mV) "
                     f"from its last "
                     f"{SETTLE_WINDOW} cycles there, and ran beside the settling run's last stage")
    notes += drift_notes(pre)
    notes += [f"# run {st['run']} (transistors, {pm.netlist_source()}): started from band {st['band']}, trim "
              f"{st['trim']}, vint {st['vint_v']:.5f} V, vp - vint {st['dvp_v'] * 1e3:.2f} mV "
              f"(the settling run's); first error "
              f"{st['first_error_s'] * 1e12:.0f} ps against the settled offset "
              f"{pre['offset_s'] * 1e12:.0f} ps ({'in lock' if st['started_in_lock'] else 'NOT in lock'}"
              f", within +-{START_TOL * 1e12:.0f} ps); over its {STEADY} steady cycles the error "
              f"stays within {st['steady_spread_s'] * 1e12:.0f} ps of that offset, mean "
              f"{st['figures']['steady_offset_ps']:.1f} ps; then the reference 1 ns early",
              f"# {st['run']} phase error by reference cycle (ps): "
              f"{errors_line(st['steady_errors_s'] + st['step_errors_s'])}"]
    # for the model's answer to the same step
    st["kvi"], st["kvi_source"], st["char"] = pre["kvi"], pre["kvi_source"], ch
    st["small"] = None
    if sm is not None and "failed" in sm:
        notes.append(f"# small_step_corrected5_pct, small_step_error_pct: not printed, the "
                     f"small-step runs failed: {sm['failed']}")
    elif sm is not None:
        notes += small_notes(sm)
        if "refused" not in sm:
            fig["small_step_corrected5_pct"] = sm["corrected_pct"]
            src["small_step_corrected5_pct"] = f"{sm['delayed']['run']} less {sm['plain']['run']}"
            st["small"] = sm
    if st["started_in_lock"]:
        for k in ("count_error", "ref_spur_dbc", "power_mw", "correction_pct"):
            fig[k], src[k] = st["figures"][k], st["run"]
    else:
        notes.append(f"# count_error, ref_spur_dbc, correction_pct: not printed, "
                     f"{st['run']} did not start in lock (first error beyond +-"
                     f"{START_TOL * 1e12:.0f} ps of the settled offset)")
        # the supply power needs the loop locked at 800 MHz (every steady cycle within the
        # lock rows' 300 ps), not the step's tighter start
        if float(np.nanmax(np.abs(st["steady_errors_s"]))) <= LOCK_LIMIT:
            fig["power_mw"], src["power_mw"] = st["figures"]["power_mw"], st["run"]
            notes.append(f"# power_mw from {st['run']}: every steady cycle's error within "
                         f"{LOCK_LIMIT * 1e12:.0f} ps (locked)")
        else:
            notes.append(f"# power_mw: not printed, {st['run']}'s steady cycles left the lock")
    return fig, src, notes, st


def full_form(env, folder, ch, state=None, most=None):
    c = env["corner"]
    vdd = env["vdd"]
    # the drift runs aim at zero offset and take dvp's reference at 0 (vp at rest on vint, as
    # char_<c> took its frequencies): the full run starts over 1 ns off, so the settled offset
    # (tens of ps) and dvp are not needed here
    lock = {"offset_s": 0.0, "dvp": 0.0}
    notes = []
    pre = preset_from_drift(ch, drift_runs(env, folder, ch, state), lock)
    notes += drift_notes(pre)
    print("\n".join(notes), flush=True)
    name = f"full_{c}"
    t_start, shown = time.time(), [0]
    # the settling run's counts; `most` (make lock's MOST) may end the run sooner, unsettled
    most = SETTLE_CYCLES[-1] if most is None else most
    stages = [k for k in SETTLE_CYCLES if k < most]
    checked = set()

    def progress(data: dict, t_first: float):
        """Prints the phase errors of the cycles reached since the last call, with the run's
        elapsed time, so that a run of an hour or more shows it is moving; at each of the
        settling run's stage counts, ends the run if its last cycles have settled."""
        ref, err = comparisons(data, vdd, t_first)
        new = err[shown[0]:ref.size - 1] if ref.size > shown[0] + 1 else err[:0]
        if new.size:
            mins = (time.time() - t_start) / 60
            print(f"# {name} {mins:5.1f} min: cycles {shown[0]} .. {shown[0] + new.size - 1} of "
                  f"at most {most}, phase error (ps) {errors_line(new)}", flush=True)
            shown[0] += new.size
        done = ref.size - 1
        for k in [k for k in stages if k <= done and k not in checked]:
            checked.add(k)
            ok = settled(err[:k])[0]
            print(f"# {name}: at {k} cycles "
                  f"{'settled: the run ends' if ok else 'not settled: the run goes on'}", flush=True)
            if ok:
                return {"end": True}
        return None
    # the first comparison FIRST_ERROR late: the divider's edge after the reference's
    data, pl = closed_run(env, folder, name, pre["band"], pre["vint"], pre["dvp"], state,
                          FIRST_ERROR, most, progress=progress)
    ref, err = comparisons(data, vdd, pl["t_first"])
    if ref.size < min([most] + stages):
        raise BenchError(f"{name}: only {ref.size} comparisons")
    fig = hold_window(data, ref, err, vdd, ref.size - HOLD_WINDOW - 1, ref.size - 1)
    ok, drift = settled(err)
    fig["static_phase_error_ps"] = abs(float(np.mean(err[-SETTLE_WINDOW:]))) * 1e12
    if not ok:
        del fig["static_phase_error_ps"]
    fig["locked_cycles"] = pm.locked_cycles(err, LOCK_LIMIT)
    fig["correction_pct"] = pm.correction_pct(err, 10)
    notes = [f"# run {name} (transistors, {pm.netlist_source()}): preset band {pre['band']}, trim "
             f"{pre['trim']}, vint {pre['vint']:.5f} V, vp - vint {pre['dvp'] * 1e3:.2f} mV; "
             f"first error "
             f"{err[0] * 1e12:.0f} ps; {'settled' if ok else 'NOT settled'}: the mean error over "
             f"its last {SETTLE_WINDOW} cycles moved {drift * 1e12:.1f} ps from the {SETTLE_WINDOW} "
             f"before; vint at end {np.interp(ref[-1], data['time'], data['vint']):.5f} V",
             f"# {name} phase error by reference cycle (ps): {errors_line(err)}"]
    if not ok:
        notes.append(f"# static_phase_error_ps: not printed, {name} did not settle")
    return fig, {k: name for k in fig}, notes, None


FIGURES = ["locked_cycles", "count_error", "correction_pct", "ref_spur_dbc",
           "static_phase_error_ps", "power_mw"]
SMALL_FIGURES = ["small_step_corrected5_pct"]   # the two-run form at tt only


def run_bench(env: dict, folder: Path, form: str, on_closed=None, most=None):
    """The corner's runs in folder: ramp, char, pll_core's operating point, then the form's
    runs. Returns the figures, the run each comes from, the notes to print (every run named;
    for the full form, those printed as it ran are left out) and, for the two-run form, the
    step run (step_run's dict with the secant's Kvi and, at tt, the small-step pair in its
    "small": None where that gave no response; None for the full form). on_closed, if
    given, is called once with the characterisation (band, lock point, gains) as the closed
    runs begin: a caller's work beside them (the loop bench's block runs for the model,
    benches/pll.py)."""
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    c = env["corner"]
    r = ramp(env, folder)
    notes = [f"# run ramp_{c} (transistors, {pm.netlist_source()}; ring stopped, loop open, supply 0 -> "
             f"{env['vdd']} V in {T_RAMP * 1e9:.0f} ns): at {T_RAMP_RUN * 1e6:.1f} us " +
             ", ".join(f"{k} {r['final'][k]:.4f} V" for k in RAMP_NODES) +
             " (each within 1 % of that from " +
             ", ".join(f"{k} {r['t_start'][k] * 1e6:.2f} us" for k in RAMP_NODES) +
             f"); supply current {r['i_vdd'] * 1e3:.3f} mA; {len(r['dropped'])} nodes beyond a "
             f"rail give no guess ({', '.join(r['dropped'][:3])}). Every later run starts its operating "
             f"point from this state's node voltages and refuses one with a supply taking in "
             f"current or a node outside the rails"]
    ramp_state = state = r["state"]
    ch = char_band(env, folder, state)
    closed_state, moved = settled_overlay(state, folder / f"char_{c}_scan0_first.txt", env["vdd"],
                                          f"char_{c}_scan0")
    notes.append(f"# run char_{c}_scan0: its operating point gives the later runs' guesses for "
                 f"the bias, regulator, vmid and vring ({moved} nodes; the ramp's 3 us leave the "
                 f"bias's filtered taps part-way up)")
    # pll_core's own DC point in the closed runs' starting state (their guesses), beside the
    # refine runs: it needs only the band and a vint near the lock point
    with ThreadPoolExecutor(max_workers=1) as pool:
        op_job = pool.submit(core_op, env, folder, ch["band"], ch["vint0"], closed_state)
        ch = char_refine(env, folder, ch, state)
        state = op_job.result()
    notes.append(f"# run char_{c} (transistors, {pm.netlist_source()}; vp stepped about vint): f at "
                 f"vint {VMID} V, vp - vint 0, by band (MHz): " +
                 " ".join(f"{f / 1e6:.0f}" for f in ch["f_scan"]) +
                 f"; band {ch['band']}, vint for 800 MHz {ch['vint']:.4f} V "
                 f"(interpolated {ch['vint0']:.4f} V; {ch['refine_runs']} long runs, last "
                 f"{ch['f_ref'] / 1e6:.3f} MHz), Kvi {ch['kvi'] / 1e6:.0f} MHz/V (at fixed vp - "
                 f"vint: vp's ride on vint in it), Kvp {ch['kvp'] / 1e6:.0f} MHz/V (vp -/+ "
                 f"{DVP * 1e3:.0f} mV about vint), vmid {ch['vmid']:.4f} V (the band search's "
                 f"preset)")
    notes.append(f"# run op_{c} (transistors, {pm.netlist_source()}; at vint {ch['vint0']:.4f} V): "
                 f"pll_core's operating point in the closed runs' starting state gives their "
                 f"guesses (vmid {state['xpll.xloop.vmid']:.4f} V, vref_reg "
                 f"{state['xpll.vref_reg']:.4f} V, vring {state['xpll.xosc.vring']:.4f} V)")
    if on_closed is not None:
        on_closed(ch, ramp_state)
    if form == "full":
        print("\n".join(notes), flush=True)     # make lock: the notes so far, as it runs
    fig, src, more, step = (full_form(env, folder, ch, state, most) if form == "full"
                            else two_run_form(env, folder, ch, state, small=small_step_corner(env)))
    if form == "full":
        return fig, src, more, step
    return fig, src, notes + more, step


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--form", choices=["full", "two-run"], required=True)
    ap.add_argument("--most", type=int, default=None,
                    help="full form: end the run after this many cycles even if not settled "
                         f"(default {SETTLE_CYCLES[-1]})")
    args = ap.parse_args()
    if args.most is not None and (args.form != "full" or args.most < 2 * SETTLE_WINDOW):
        ap.error(f"--most: the full form only, at least {2 * SETTLE_WINDOW} cycles")
    try:
        env = pm.bench_env()
    except pm.MeasureError as exc:
        print(f"loop: {exc}", file=sys.stderr)
        return 2
    t_start = time.time()
    try:
        fig, src, notes, _ = run_bench(env, env["dir"], args.form, most=args.most)
    except (BenchError, pm.MeasureError) as exc:
        print(f"loop: {exc}", file=sys.stderr)
        return 1
    print("\n".join(notes))
    # the full run goes on until settled or SETTLE_CYCLES[-1] cycles: there a static phase
    # error is printed only if it settled, as its notes say
    needed = [k for k in FIGURES if args.form == "two-run" or k != "static_phase_error_ps"]
    if args.form == "two-run" and small_step_corner(env):
        needed += SMALL_FIGURES
    missing = [k for k in needed if k not in fig]
    for k in FIGURES + SMALL_FIGURES:
        if k in fig:
            print(f"# {k} from run {src[k]}")
            print(f"{k} = {fig[k]:.6g}")
    print(times_note())
    print(f"# bench time {(time.time() - t_start) / 60:.1f} min wall")
    if missing:
        print(f"loop: not printed (run not settled or not in lock): {', '.join(missing)}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
