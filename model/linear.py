"""The loop's linear (continuous-time) model: open-loop gain, closed loop and their figures.

Equations ("gelhold-synth: architecture", section "Loop equations and first numbers"; the
second-order loop filter of "Fully-Integrated DLL/PLL-Based CMOS Frequency Synthesizers for
Wireless Systems", sections 2.2.4 and 3.1.2):

    pump gain        I / 2π  (A per radian of phase error)
    oscillator gain  2π·Kv   (rad/s per volt; Kvp, Kvi given in Hz/V)
    proportional     Zp(s) = Rp / (1 + s·Rp·Cp), then ctl_comp's pole 1 / (1 + s·tau_ctl)
    integral         Zi(s) = 1 / (s·Cint)
    detector         the sampling delay exp(−s·Tref/2) (one charge packet a reference period)
    G(s) = [Kvp·Ip·Rp / ((1 + s·Rp·Cp)(1 + s·tau_ctl)) + Kvi·Ii / (s·Cint)] / (N·s) · exp(−s·Tref/2)
    H(s) = G / (1 + G)      reference phase to output phase / N (closed loop)

Figures: the crossover fc where |G| = 1, the phase margin 180° + arg G(j2πfc) (the phase
of the delay taken whole, not wrapped), and the −3 dB bandwidth: the highest frequency at which
|H| is still at 1/√2 (with peaking, |H| rises above 1 first). The architecture's note: the −3 dB
bandwidth is about 1.55·fc at this margin, not fc.

Also: the Ip that puts the −3 dB bandwidth at a target (the gain trim's aim, review L7), and the
phase-error response to a reference phase step, e(t) = step · L⁻¹{1 / (s·(1 + G(s)))}(t), the
linear answer that the edge-by-edge model is checked against.
"""
from __future__ import annotations

import cmath
import math
from dataclasses import dataclass, replace

import numpy as np

INV_SQRT2 = 1.0 / math.sqrt(2.0)
F_LOW = 1.0e3          # search range of the figures (Hz): far below the zero ...
F_GRID = 600           # log-spaced points of the coarse search (140 a decade), then bisection


class LoopError(ValueError):
    """Loop values from which a figure cannot be made (non-physical or no crossing)."""


@dataclass
class LoopValues:
    kvp: float          # Hz/V, proportional control vp - vint -> output frequency
    kvi: float          # Hz/V, integral control vint -> output frequency (vp riding on vint)
    ip: float           # A, proportional pump current
    ii: float           # A, integral pump current
    rp: float           # ohm
    cp: float           # F, across Rp (Rp‖Cp to vint_buf's copy of vint)
    cint: float         # F
    ndiv: int           # N
    fref: float = 50e6  # Hz
    tau_ctl: float = 0.0  # s, ctl_comp's pole on the vp path

    def check(self) -> None:
        for name in ("kvp", "ip", "rp", "cint", "fref"):
            v = getattr(self, name)
            if not (isinstance(v, (int, float)) and math.isfinite(v) and v > 0):
                raise LoopError(f"LoopValues.{name} must be a positive number, got {v!r}")
        for name in ("kvi", "ii", "cp", "tau_ctl"):
            v = getattr(self, name)
            if not (isinstance(v, (int, float)) and math.isfinite(v) and v >= 0):
                raise LoopError(f"LoopValues.{name} must be a number >= 0, got {v!r}")
        if not (isinstance(self.ndiv, (int, np.integer)) and self.ndiv >= 1):
            raise LoopError(f"LoopValues.ndiv must be a positive integer, got {self.ndiv!r}")


def _bracket(w: np.ndarray, lv: LoopValues) -> np.ndarray:
    """N·s·G(s)·exp(+s·Tref/2) at s = jw: the two paths' sum (Hz, i.e. 1/s after the 2π's cancel)."""
    s = 1j * w
    prop = lv.kvp * lv.ip * lv.rp / ((1 + s * lv.rp * lv.cp) * (1 + s * lv.tau_ctl))
    integ = lv.kvi * lv.ii / (s * lv.cint)
    return prop + integ


def open_loop(f_hz, lv: LoopValues) -> np.ndarray:
    """G(j2πf) (architecture, "Loop equations"): both paths over N·s, times the sampling delay."""
    lv.check()
    f = np.atleast_1d(np.asarray(f_hz, dtype=float))
    if np.any(~np.isfinite(f)) or np.any(f <= 0):
        raise LoopError("open_loop: frequencies must be finite and > 0")
    w = 2 * np.pi * f
    s = 1j * w
    return _bracket(w, lv) / (lv.ndiv * s) * np.exp(-s / (2 * lv.fref))


def closed_loop(f_hz, lv: LoopValues) -> np.ndarray:
    """H(j2πf) = G / (1 + G): reference phase to output phase / N."""
    g = open_loop(f_hz, lv)
    return g / (1 + g)


def _phase_deg(f: float, lv: LoopValues) -> float:
    """arg G(j2πf) in degrees, unwrapped: the bracket's angle (in (−180°, 0°]), −90° for the
    1/s of the oscillator, −360°·f·Tref/2 for the sampling delay."""
    w = 2 * math.pi * f
    return (math.degrees(float(np.angle(_bracket(np.array([w]), lv))[0])) - 90.0
            - math.degrees(w / (2 * lv.fref)))


def _g_scalar(f: float, lv: LoopValues) -> complex:
    """G(j2πf) at one frequency, in plain complex arithmetic (the searches' inner step)."""
    s = 2j * math.pi * f
    prop = lv.kvp * lv.ip * lv.rp / ((1 + s * lv.rp * lv.cp) * (1 + s * lv.tau_ctl))
    return (prop + lv.kvi * lv.ii / (s * lv.cint)) / (lv.ndiv * s) * cmath.exp(-s / (2 * lv.fref))


def _last_crossing(fun, fun1, f_hi: float) -> float:
    """Highest f in [F_LOW, f_hi] where fun changes sign from >= 0 to < 0: a coarse log grid
    (fun on an array), then bisection (fun1 on one frequency). fun must be >= 0 at F_LOW."""
    f = np.logspace(math.log10(F_LOW), math.log10(f_hi), F_GRID)
    v = fun(f)
    if v[0] < 0:
        raise LoopError(f"the loop's gain is already below its mark at {F_LOW:g} Hz")
    idx = np.nonzero((v[:-1] >= 0) & (v[1:] < 0))[0]
    if idx.size == 0:
        raise LoopError(f"no crossing below {f_hi:g} Hz (half the reference)")
    lo, hi = float(f[idx[-1]]), float(f[idx[-1] + 1])
    while hi - lo > 1e-8 * hi:
        mid = math.sqrt(lo * hi)
        if fun1(mid) >= 0:
            lo = mid
        else:
            hi = mid
    return math.sqrt(lo * hi)


def crossover_hz(lv: LoopValues) -> float:
    """fc: |G(j2πfc)| = 1 (the highest such frequency below fref/2)."""
    lv.check()
    return _last_crossing(lambda x: np.abs(open_loop(x, lv)) - 1.0,
                          lambda x: abs(_g_scalar(x, lv)) - 1.0, lv.fref / 2)


def phase_margin_deg(lv: LoopValues) -> float:
    """180° + arg G(j2πfc), with the sampling delay and the ctl_comp pole."""
    return 180.0 + _phase_deg(crossover_hz(lv), lv)


def bw_3db_hz(lv: LoopValues) -> float:
    """The closed loop's −3 dB bandwidth: highest f below fref/2 with |H(j2πf)| >= 1/√2."""
    lv.check()
    def h1(x: float) -> float:
        g = _g_scalar(x, lv)
        return abs(g / (1 + g)) - INV_SQRT2

    return _last_crossing(lambda x: np.abs(closed_loop(x, lv)) - INV_SQRT2, h1, lv.fref / 2)


def peaking_db(lv: LoopValues) -> float:
    """Largest |H| in dB below the −3 dB bandwidth (0 when the loop does not peak)."""
    f = np.logspace(math.log10(F_LOW), math.log10(bw_3db_hz(lv)), F_GRID)
    return float(20 * math.log10(max(1.0, np.max(np.abs(closed_loop(f, lv))))))


def zero_hz(lv: LoopValues) -> float:
    """fz = ωz/2π, ωz = Kvi·Ii / (Kvp·Ip·Rp·Cint) (architecture, "Loop equations")."""
    lv.check()
    return lv.kvi * lv.ii / (lv.kvp * lv.ip * lv.rp * lv.cint) / (2 * math.pi)


def pole_hz(lv: LoopValues) -> float:
    """fp = 1 / (2π·Rp·Cp) (architecture, "Loop equations"); inf without Cp."""
    lv.check()
    return math.inf if lv.cp == 0 else 1.0 / (2 * math.pi * lv.rp * lv.cp)


def ip_for_bw(lv: LoopValues, bw_hz: float) -> float:
    """The proportional current Ip (A) that puts the −3 dB bandwidth at bw_hz, all else kept
    (the bandwidth rises with Ip: fc ≈ Kvp·Ip·Rp / (2π·N)): steps Ip ← Ip·target/bw(Ip) to
    1e-7, or, if they do not settle, bisection on a log scale to 1e-5 relative."""
    lv.check()
    if not (math.isfinite(bw_hz) and 0 < bw_hz < lv.fref / 2):
        raise LoopError(f"ip_for_bw: target {bw_hz!r} Hz out of range")

    def bw(ip: float) -> float:
        return bw_3db_hz(replace(lv, ip=ip))

    guess = lv.ip
    for _ in range(8):                            # the bandwidth is nearly proportional to Ip
        got = bw(guess)
        if abs(got / bw_hz - 1) < 1e-7:
            return guess
        guess *= bw_hz / got
    lo, hi = guess / 1.25, guess * 1.25
    for _ in range(12):
        if bw(lo) < bw_hz:
            break
        lo /= 2
    else:
        raise LoopError(f"ip_for_bw: {bw_hz:g} Hz is still exceeded at Ip = {lo:g} A")
    for _ in range(12):
        if bw(hi) > bw_hz:
            break
        hi *= 2
    else:
        raise LoopError(f"ip_for_bw: {bw_hz:g} Hz is not reached at Ip = {hi:g} A")
    while hi / lo > 1 + 1e-5:
        mid = math.sqrt(lo * hi)
        if bw(mid) < bw_hz:
            lo = mid
        else:
            hi = mid
    return math.sqrt(lo * hi)


def step_error(t_s, lv: LoopValues, step_s: float) -> np.ndarray:
    """Linear phase-error response (s) at times t_s (>= 0) to the reference advanced by step_s
    at t = 0 (phase error = t(div) − t(ref), so it jumps to +step_s and decays):

        e(t) = step_s · L⁻¹{1 / (s·(1 + G(s)))}(t)

    The jump is split off as exp(−a·t) (a = 2π·fc, exact), and the smooth rest
    R(s) = 1/(s(1+G)) − 1/(s+a) is inverted numerically on a Bromwich line s = σ + jω
    (inverse FFT over a 64 µs window, 1 ns steps, σ = 4 / window)."""
    lv.check()
    t = np.atleast_1d(np.asarray(t_s, dtype=float))
    if np.any(~np.isfinite(t)) or np.any(t < 0):
        raise LoopError("step_error: times must be finite and >= 0")
    window, n = 64e-6, 1 << 16
    if t.max() > window / 2:
        raise LoopError(f"step_error: times beyond {window / 2:g} s are not computed")
    a = 2 * math.pi * crossover_hz(lv)
    sigma = 4.0 / window
    k = np.arange(n // 2 + 1)
    s = sigma + 2j * math.pi * k / window
    prop = lv.kvp * lv.ip * lv.rp / ((1 + s * lv.rp * lv.cp) * (1 + s * lv.tau_ctl))
    g = (prop + lv.kvi * lv.ii / (s * lv.cint)) / (lv.ndiv * s) * np.exp(-s / (2 * lv.fref))
    rest = 1.0 / (s * (1 + g)) - 1.0 / (s + a)
    x = np.fft.irfft(rest, n=n) * n / window          # (1/T)·Σ over ±k, Hermitian
    tg = np.arange(n) * (window / n)
    r = np.exp(sigma * tg) * x
    e = np.exp(-a * t) + np.interp(t, tg, r)
    return step_s * e
