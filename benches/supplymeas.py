"""Measurements of the supply bench (benches/supply.py): the time-interval error of a clock's
edges and the ripple on a node.

Time-interval error (TIE): the edge times t_k of one output (like edges, k = 0, 1, ...) less
the least-squares straight line a + b*k through them, so the mean frequency (1/b) is removed
and only the edges' wander about a steady clock remains; the figure is its peak-to-peak. An
edge train with a missing or an extra edge (a period far from the others) is refused, since
its index k would no longer count the clock's cycles.

Every function raises pllmeas.MeasureError on an input from which its figure cannot be
measured (missing, too short, not finite, not in time order): a measurement that cannot be
made is never a number.
"""
from __future__ import annotations

import math

import numpy as np

from pllmeas import MeasureError, _array, _times

MIN_EDGES = 8            # fewer edges give no line worth removing
PERIOD_TOL = 0.25        # a period this far (as a share) from the median: a missing or extra edge


def _edges(edges) -> np.ndarray:
    try:
        e = _times(edges, "edges", MIN_EDGES)
    except (TypeError, ValueError) as exc:
        if isinstance(exc, MeasureError):
            raise
        raise MeasureError(f"edges: not a list of times ({exc})") from exc
    p = np.diff(e)
    med = float(np.median(p))
    bad = np.nonzero(np.abs(p - med) > PERIOD_TOL * med)[0]
    if bad.size:
        k = int(bad[0])
        raise MeasureError(f"edges: the period after edge {k} is {p[k] * 1e12:.1f} ps against a "
                           f"median of {med * 1e12:.1f} ps (a missing or extra edge)")
    return e


def tie(edges) -> np.ndarray:
    """Time-interval error (s) of each edge: t_k less the least-squares line a + b*k."""
    e = _edges(edges)
    k = np.arange(e.size, dtype=float)
    b, a = np.polyfit(k, e, 1)
    return e - (a + b * k)


def tie_pp(edges) -> float:
    """Peak-to-peak time-interval error (s) of a train of like edges, mean frequency removed."""
    r = tie(edges)
    return float(np.max(r) - np.min(r))


def line_frequency(edges) -> float:
    """The mean frequency (Hz) that tie() removes: 1 / the slope of the least-squares line."""
    e = _edges(edges)
    b, _ = np.polyfit(np.arange(e.size, dtype=float), e, 1)
    return float(1.0 / b)


def tie_parts(edges, fm: float) -> dict:
    """The time-interval error split by least squares into a sinusoid at fm (the ripple's
    frequency), a parabola (a frequency that drifts over the window: a start not settled) and
    the rest: tone_pk (s), the sinusoid's peak; drift_pp (s), the parabola's peak-to-peak over
    the window once its own straight line is removed; rest_pp (s), what neither explains."""
    e = _edges(edges)
    if not fm > 0:
        raise MeasureError("the ripple frequency must be positive")
    r = tie(e)
    x = e - e[0]
    span = x[-1]
    if span * fm < 1:
        raise MeasureError("the edges span less than one ripple period")
    u = x / span - 0.5
    basis = np.column_stack([np.ones_like(u), u, u * u,
                             np.cos(2 * math.pi * fm * x), np.sin(2 * math.pi * fm * x)])
    coef, *_ = np.linalg.lstsq(basis, r, rcond=None)
    # u*u over [-1/2, 1/2] less its own best line: peak-to-peak 1/4
    drift_pp = abs(coef[2]) / 4
    rest = r - basis @ coef
    return {"tone_pk": float(math.hypot(coef[3], coef[4])), "drift_pp": float(drift_pp),
            "rest_pp": float(np.max(rest) - np.min(rest))}


def tone(t, v, f: float, t0: float, t1: float) -> dict:
    """A node's component at f over [t0, t1] by least squares on its samples (offset, cosine,
    sine and a straight line, so a slow drift is not read as ripple): peak amplitude (V), the
    mean (V), the drift over the window (V, the line's change), and the peak-to-peak of the
    raw samples (V). The window must hold at least one period of f and 20 samples."""
    t = _times(t, "time")
    v = _array(v, "signal")
    if v.size != t.size:
        raise MeasureError("time and signal differ in length")
    if not f > 0:
        raise MeasureError("frequency must be positive")
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasureError(f"window {t0:.4g} .. {t1:.4g} s lies outside the run "
                           f"({t[0]:.4g} .. {t[-1]:.4g} s)")
    if (t1 - t0) * f < 1 - 1e-9:
        raise MeasureError("window shorter than one period")
    m = (t >= t0) & (t <= t1)
    if np.count_nonzero(m) < 20:
        raise MeasureError(f"window holds {np.count_nonzero(m)} samples (20 needed)")
    tw, vw = t[m], v[m]
    # samples are not evenly spaced (the step control): weight each by its share of time
    w = np.gradient(tw)
    x = tw - 0.5 * (t0 + t1)
    basis = np.column_stack([np.ones_like(x), x, np.cos(2 * math.pi * f * tw),
                             np.sin(2 * math.pi * f * tw)])
    sw = np.sqrt(w)
    coef, *_ = np.linalg.lstsq(basis * sw[:, None], vw * sw, rcond=None)
    return {"pk": float(math.hypot(coef[2], coef[3])), "mean": float(coef[0]),
            "drift": float(coef[1] * (t1 - t0)), "pp": float(np.max(vw) - np.min(vw))}


def window_frequencies(edges, bounds) -> np.ndarray:
    """Mean frequency (Hz) of the edges inside each window [bounds[i], bounds[i+1]] (edge
    count less one over the span of those edges); a window with fewer than three edges fails."""
    e = _times(edges, "edges", 3)
    b = _times(bounds, "window bounds", 2)
    out = []
    for lo, hi in zip(b[:-1], b[1:]):
        w = e[(e >= lo) & (e <= hi)]
        if w.size < 3:
            raise MeasureError(f"window {lo:.4g} .. {hi:.4g} s holds {w.size} edges")
        out.append((w.size - 1) / (w[-1] - w[0]))
    return np.array(out)


def start_decaying(fwin, floor: float = 20e3, ratio: float = 0.5) -> bool:
    """True where the mean frequencies of consecutive ripple periods (window_frequencies) show
    a start still dying away: the first step between periods over `floor` (Hz) and the last
    under `ratio` times it. A steady ramp (the loop open, the parked pumps' small offset current
    integrating on Cint: equal steps) or a still frequency is no start transient."""
    f = np.asarray(fwin, dtype=float)
    if f.ndim != 1 or f.size < 3 or not np.all(np.isfinite(f)):
        raise MeasureError(f"window frequencies: need 3 or more finite values, got {f!r}")
    steps = np.diff(f)
    first, last = abs(steps[0]), abs(steps[-1])
    return bool(first > floor and (last < ratio * first or np.sign(steps[-1]) != np.sign(steps[0])))


def largest_step(t, t0: float, t1: float) -> float:
    """The largest time step (s) of a run inside the window [t0, t1]: the largest spacing of
    consecutive time points among the steps that reach into the window (the step that enters
    it at t0 and the one that leaves it at t1 included). The run must span the window."""
    t = _times(t, "time")
    if not t0 < t1:
        raise MeasureError(f"window {t0:.4g} .. {t1:.4g} s is empty")
    if not (t[0] <= t0 and t1 <= t[-1]):
        raise MeasureError(f"window {t0:.4g} .. {t1:.4g} s lies outside the run "
                           f"({t[0]:.4g} .. {t[-1]:.4g} s)")
    dt = np.diff(t)
    into = (t[1:] > t0) & (t[:-1] < t1)
    return float(np.max(dt[into]))
