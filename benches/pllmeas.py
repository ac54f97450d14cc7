"""Measurements on the waveforms of the PLL's transistor runs.

Every function takes sampled waveforms (time in seconds, values in volts or amperes) or edge
times, and returns one figure. An input that is missing, empty, too short, not finite or not in
time order raises MeasureError: a measurement that cannot be made is never a number.

Sign conventions (used by every bench that imports this module):
- phase error = t(div edge) - t(ref edge) at the detector: positive when the divider is late;
- supply current = current drawn from the supply (positive), so power is vdd * mean(current).
"""
from __future__ import annotations

import math
import os
import re
import sys
import threading
import time
from functools import lru_cache
from pathlib import Path

import numpy as np


# vint's usable range, which the benches' decks and points keep to (analog/bias.spice vcal_lo,
# analog/cp_int.spice's clamps, docs/blocks.md). VLO: with vp resting on vint (vint_buf) the
# ring slows as vint falls, by about a decade per 100 mV below 0.65 V at ss -40 C, and no band
# stopped down to 0.45 ... 0.5 V at any corner (benches/blocks/vint_low_end.sp at tt, ss, ff,
# ss -40 C and ff 125 C). Taking a band as running where it runs at 12.5 MHz or more, the
# highest such floor is 0.625 V (every band at ss -40 C), so 0.725 V keeps 100 mV to spare;
# VLO is 0.75 V (docs/failures/vp-on-vint-low-end.md).
# VHI: the top of the range, under cp_int's high clamp (10/13 vdd, 1.32 V at 1.71 V).
VLO = 0.75
VHI = 1.30


class MeasureError(ValueError):
    """A waveform or edge list from which a figure cannot be measured."""


def _array(x, name: str, minimum: int = 2) -> np.ndarray:
    if x is None:
        raise MeasureError(f"{name}: missing")
    a = np.asarray(x, dtype=float)
    if a.ndim != 1 or a.size < minimum:
        raise MeasureError(f"{name}: needs at least {minimum} samples, got {a.size}")
    if not np.all(np.isfinite(a)):
        raise MeasureError(f"{name}: holds a value that is not finite")
    return a


def _times(x, name: str, minimum: int = 2) -> np.ndarray:
    a = _array(x, name, minimum)
    if np.any(np.diff(a) <= 0):
        raise MeasureError(f"{name}: times are not strictly increasing")
    return a


def crossings(t, v, level: float, edge: str = "rise") -> np.ndarray:
    """Times where v crosses level, rising or falling, by linear interpolation."""
    t = _times(t, "time")
    v = _array(v, "signal")
    if v.size != t.size:
        raise MeasureError("time and signal differ in length")
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    above = v > level
    if edge == "rise":
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def mean_frequency(edges) -> float:
    """Mean frequency (Hz) of a train of like edges."""
    e = _times(edges, "edges")
    return (e.size - 1) / (e[-1] - e[0])


def phase_errors(ref_edges, div_edges, ref_period: float) -> np.ndarray:
    """For each reference edge, t(div) - t(ref) of the nearest divider edge.

    A reference edge with no divider edge within half a reference period gives NaN (no
    comparison: out of lock)."""
    r = _times(ref_edges, "reference edges", 1)
    d = _times(div_edges, "divider edges", 1)
    if not ref_period > 0:
        raise MeasureError("reference period must be positive")
    j = np.clip(np.searchsorted(d, r), 1, d.size - 1) if d.size > 1 else np.zeros(r.size, int)
    cand = np.stack([d[j - 1], d[j]]) if d.size > 1 else np.stack([d[j], d[j]])
    best = cand[np.argmin(np.abs(cand - r), axis=0), np.arange(r.size)]
    err = best - r
    err[np.abs(err) > ref_period / 2] = np.nan
    return err


def locked_cycles(errors, limit: float) -> int:
    """Reference cycles at the end of the run, in a row, with |phase error| <= limit."""
    e = np.asarray(errors if errors is not None else [], dtype=float)
    if e.ndim != 1 or e.size == 0:
        raise MeasureError("phase errors: none")
    if not limit > 0:
        raise MeasureError("limit must be positive")
    ok = np.abs(e) <= limit  # NaN compares False: no comparison is no lock
    n = 0
    for good in ok[::-1]:
        if not good:
            break
        n += 1
    return n


def cycle_counts(ref_edges, osc_edges) -> np.ndarray:
    """Oscillator edges counted in each reference cycle [ref_k, ref_k+1)."""
    r = _times(ref_edges, "reference edges")
    o = _times(osc_edges, "oscillator edges")
    if o[0] > r[0] or o[-1] < r[-1]:
        raise MeasureError("oscillator edges do not span the reference cycles")
    return np.diff(np.searchsorted(o, r))


def count_error(ref_edges, osc_edges, n: int) -> int:
    """Largest |count - n| over the reference cycles given (the worst cycle)."""
    if n < 1:
        raise MeasureError("division ratio must be positive")
    c = cycle_counts(ref_edges, osc_edges)
    return int(np.max(np.abs(c - n)))


def correction_pct(errors, cycles: int = 10) -> float:
    """Share (%) of the first phase error removed after `cycles` reference cycles.

    100 % is full correction; a correction of the wrong sign gives a negative share."""
    e = np.asarray(errors if errors is not None else [], dtype=float)
    if e.ndim != 1 or e.size <= cycles:
        raise MeasureError(f"phase errors: need more than {cycles}")
    e0, ek = e[0], e[cycles]
    if not (np.isfinite(e0) and np.isfinite(ek)) or e0 == 0:
        raise MeasureError("first or last phase error is missing or zero")
    return float((e0 - ek) / e0 * 100.0)


def static_phase_error(errors) -> float:
    """Mean of the phase errors (s), signed; the row takes its magnitude."""
    e = _array(errors, "phase errors", 4)
    return float(np.mean(e))


def ref_spur_dbc(osc_edges, fref: float) -> float:
    """Reference spur (dBc) from the phase modulation of the output's edges.

    The time-interval error of the edges (edge times less a straight line, so the mean
    frequency is removed) is fitted with a sinusoid at fref; its amplitude A (s) is a phase
    modulation of index beta = 2*pi*f0*A, whose first sidebands stand at 20*log10(beta/2)."""
    o = _times(osc_edges, "oscillator edges", 8)
    if not fref > 0:
        raise MeasureError("reference frequency must be positive")
    span = o[-1] - o[0]
    if span * fref < 2:
        raise MeasureError("edges span fewer than two reference cycles")
    f0 = mean_frequency(o)
    k = np.arange(o.size, dtype=float)
    tk = k / f0  # ideal edge times: the mean frequency is removed with the straight line
    basis = np.column_stack([np.ones_like(k), k,
                             np.cos(2 * math.pi * fref * tk), np.sin(2 * math.pi * fref * tk)])
    coef, *_ = np.linalg.lstsq(basis, o, rcond=None)
    amp = math.hypot(coef[2], coef[3])
    beta = 2 * math.pi * f0 * amp
    if beta <= 0:
        return -300.0
    return 20 * math.log10(beta / 2)


def average_power(t, i_drawn, vdd: float, t0: float, t1: float) -> float:
    """Mean power (W) from the supply over [t0, t1]; i_drawn is the current drawn (positive)."""
    t = _times(t, "time")
    i = _array(i_drawn, "supply current")
    if i.size != t.size:
        raise MeasureError("time and current differ in length")
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasureError("power window lies outside the run")
    m = (t >= t0) & (t <= t1)
    if np.count_nonzero(m) < 2:
        raise MeasureError("power window holds fewer than two samples")
    tw, iw = t[m], i[m]
    mean_i = float(np.sum(0.5 * (iw[1:] + iw[:-1]) * np.diff(tw)) / (tw[-1] - tw[0]))
    if mean_i <= 0:
        raise MeasureError("the supply delivers no power: current sign or probe is wrong")
    return vdd * mean_i


def read_wrdata(path, names) -> dict:
    """Reads an ngspice `wrdata` file of the vectors `names`, in that order.

    wrdata writes a (time, value) pair of columns for each vector, with no header row (the
    decks leave wr_vecnames unset); every row must hold exactly those columns, all numbers,
    and the times of each pair must agree. Of a time point that ngspice writes twice (at a
    breakpoint) the last row is kept; time running backwards fails."""
    names = list(names)
    if not names:
        raise MeasureError("no vector names given")
    try:
        with open(path) as f:
            lines = [ln for ln in f if ln.strip()]
    except OSError as exc:
        raise MeasureError(f"{path}: {exc.strerror}") from exc
    if not lines:
        raise MeasureError(f"{path}: empty")
    width = 2 * len(names)
    rows = []
    for n, ln in enumerate(lines, 1):
        parts = ln.split()
        if len(parts) != width:
            raise MeasureError(f"{path}: row {n} has {len(parts)} columns, expected {width}")
        try:
            rows.append([float(p) for p in parts])
        except ValueError as exc:
            raise MeasureError(f"{path}: row {n} is not numeric") from exc
    data = np.array(rows)
    t = data[:, 0]
    if not np.allclose(data[:, 0::2], t[:, None], rtol=0, atol=1e-18):
        raise MeasureError(f"{path}: the vectors' times disagree")
    if np.any(np.diff(t) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    keep = np.append(np.diff(t) > 0, True)  # ngspice repeats a time point at breakpoints
    out = {"time": _times(t[keep], f"{path}: time")}
    for k, name in enumerate(names):
        out[name] = _array(data[keep, 2 * k + 1], f"{path}: {name}")
    return out


def window_mean(t, v, t0: float, t1: float) -> float:
    """Time average of v over [t0, t1] (trapezoids over the samples inside); at least two."""
    t = _array(t, "window time")
    v = _array(v, "window values")
    if t.size != v.size:
        raise MeasureError("window: times and values differ in length")
    m = (t >= t0) & (t <= t1)
    if np.count_nonzero(m) < 2:
        raise MeasureError(f"window {t0:.4g} .. {t1:.4g} s holds {np.count_nonzero(m)} samples")
    tw, vw = t[m], v[m]
    return float(np.sum(0.5 * (vw[1:] + vw[:-1]) * np.diff(tw)) / (tw[-1] - tw[0]))


def netlist_source(netlist=None) -> str:
    """What the transistor runs simulate, for the runs' notes: "schematic", or "schematic, ring
    core extracted" where the cells' netlist (SIGNOFF_NETLIST unless given) holds a subcircuit
    extracted from its layout. A netlist that is not set or not there raises MeasureError."""
    path = netlist or os.environ.get("SIGNOFF_NETLIST")
    if not path or not Path(path).is_file():
        raise MeasureError(f"the cells' netlist {path!r} is not there")
    return _source_of(str(Path(path).resolve()), Path(path).stat().st_mtime_ns)


@lru_cache(maxsize=8)
def _source_of(path: str, mtime_ns: int) -> str:
    """netlist_source's reading of one netlist file (read once per file and version: every
    run's note asks, and an extracted netlist is large)."""
    # sign-off heads a cell from Magic "CELL, extracted by Magic" and one from a netlist of the
    # project's (`extracted`, here Magic's with its fingers merged) "CELL, extracted by the project"
    m = re.search(r"^\*\s*(\w+), extracted by (?:Magic|the project)", Path(path).read_text(),
                  flags=re.M)
    return f"schematic, {m.group(1).replace('_', ' ')} extracted" if m else "schematic"


def bench_env(default_temp: float = 27.0) -> dict:
    """The corner a command bench runs at, from the settings signoff gives it: SIGNOFF_HEADER
    (kit models and corner), SIGNOFF_NETLIST (the leaf cells), SIGNOFF_DIR (the run folder),
    SIGNOFF_VDD, SIGNOFF_CORNER (default tt) and SIGNOFF_TEMP. A missing setting, a value
    that is not a number, or a header or netlist that does not exist raises MeasureError."""
    try:
        env = {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
               "dir": Path(os.environ["SIGNOFF_DIR"]),
               "corner": os.environ.get("SIGNOFF_CORNER", "tt"),
               "vdd": float(os.environ["SIGNOFF_VDD"]),
               "temp": float(os.environ.get("SIGNOFF_TEMP", default_temp))}
    except KeyError as exc:
        raise MeasureError(f"{exc.args[0]} is not set (run through signoff, or outside it with "
                           "env $(benches/sim_block.sh --prepare DIR CORNER) ...)") from exc
    except ValueError as exc:
        raise MeasureError(f"a SIGNOFF_* setting is not a number: {exc}") from exc
    for key in ("header", "netlist"):
        if not Path(env[key]).is_file():
            raise MeasureError(f"{env[key]} ({key}) does not exist")
    return env


# ---------------------------------------------------------------- sharing the cores

def ngspice_running() -> int:
    """ngspice processes now running on this machine (every bench's, read from /proc)."""
    n = 0
    for d in os.listdir("/proc"):
        if d.isdigit():
            try:
                with open(f"/proc/{d}/comm") as f:
                    n += f.read().strip() == "ngspice"
            except OSError:
                pass
    return n


def free_cores() -> int:
    """Cores that no ngspice run holds now (this process's cores less the runs)."""
    return max(0, len(os.sched_getaffinity(0)) - ngspice_running())


def run_when_free(jobs: list, fn, poll: float = 2.0, free=None) -> list:
    """fn(job) for every job, in threads: one always runs, and each further one starts only
    while a core is idle (free_cores, or `free` for tests), so a bench fills idle cores and
    never crowds the others'. Returns the results in the jobs' order; the first job (in that
    order) that raised raises its error once every started job has ended."""
    free = free or free_cores
    results, errors = [None] * len(jobs), [None] * len(jobs)
    threads: list = []

    def one(i):
        try:
            results[i] = fn(jobs[i])
        except BaseException as exc:      # kept and raised in the jobs' order
            errors[i] = exc

    for i in range(len(jobs)):
        while True:
            alive = [t for t in threads if t.is_alive()]
            if not alive or free() > 0:
                break
            time.sleep(poll)
        t = threading.Thread(target=one, args=(i,))
        t.start()
        threads.append(t)
        time.sleep(min(poll, 0.5))           # let the run appear before the next look
    for t in threads:
        t.join()
    for e in errors:
        if e is not None:
            raise e
    return results


def post_main(tag: str, figures, errors: tuple) -> int:
    """A deck bench's post script: figures(text) on the run's log ($SIGNOFF_DIR/run.log),
    printed as "name = value"; a missing log or one of `errors` prints why and returns 1."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figs = figures((folder / "run.log").read_text())
    except (OSError, *errors) as exc:
        print(f"{tag}: {exc}", file=sys.stderr)
        return 1
    for name, value in figs.items():
        print(f"{name} = {value:.6g}")
    return 0
