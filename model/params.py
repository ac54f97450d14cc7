"""The loop model's parameters at one corner, fitted to the transistor block benches.

A JSON-serialisable dict (produced by benches/blockfit.py `fit(env)`) is read by
`Params.from_dict(d)`, which checks every field: a missing, extra or garbled field raises
ParamsError naming it. Fields and units: FIELDS and WAKE_FIELDS below (the parameters listed
in "gelhold-synth: architecture", section "Model").

The oscillator (architecture, "Model": "the VCO phase advances at f(band, vint, vp, vring)"):
  f(band, vint, dvp), dvp = vp − vint (vp rests on vint through vint_buf, so the table is
  taken with vp = vint + dvp), from the tuning table f_hz[band][i][j] at vint[i], dvp[j]
  (dvp = −0.1, 0, +0.1 V):
  - in vint, a monotone piecewise cubic (Hermite) through each column, with the slopes of
    "Monotone Piecewise Cubic Interpolation" (Fritsch and Carlson): the three-point slope,
    scaled back onto the circle α² + β² ≤ 9 where it would break monotonicity. The table must
    rise with vint (checked); vint outside the table is clipped there, and flagged.
  - in dvp, the parabola through the three columns (its slope at dvp = 0 is the central
    difference (f₊ − f₋)/(2·0.1 V), the vco bench's Kvp), continued by its tangent beyond
    ±0.1 V, and clipped (flagged) beyond ±DVP_USE, the range vp is used over (docs/blocks.md).
  Kvi = ∂f/∂vint (at fixed dvp: both gates' share, the integral path's gain) and
  Kvp = ∂f/∂dvp at a point are the local slopes of the same surface.
Pumps: Ip(code, direction) from the per-code table, cp_int's Ii by direction.

Presets (preset bench, benches/blockfit.py `preset_<c>`): "preset" maps each target (PRESETS:
vmid, lo, hi) to slew_up_v_per_s, slew_dn_v_per_s and tau_s (PRESET_FIELDS, each > 0). Toward
its level V from v0, vint moves at the slew rate of its direction while |V − v| > slew·tau,
then as V − v ∝ exp(−t/tau): the derivative is continuous at the knee (model/loop.py
preset_vint). The same run starts from power-up (the supply from 0 V, en = 0, no preset):
vint_powerup_v (≥ 0) is vint when en rises, the level cint holds before the start-up
sequence presets it to vmid (where a plant started from power-up starts vint).

A partial parameter set (the loop bench's own characterisation, benches/pll.py, which measures
only what the model's answer to its step needs): tuning.f_hz holds null for every band not
measured (`bands` lists those that are), and droop_v_per_s, wake, preset, vint_powerup_v and
div_fmax_hz may be null (not measured). Asking for an unmeasured band raises ParamsError; the loop model refuses a held
vint or a ring restart without their values and counts every edge without div_fmax; the rows
(model/rows.py) need a complete set (`complete`).
"""
from __future__ import annotations

import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from model import cal

BANDS = 8
DVP_USE = 0.3           # vp is used over vint ± 0.3 V (the largest pump excursion across Rp)
DIRECTIONS = ("up", "dn")

# contract fields: name -> kind ("num" finite float, "pos" > 0, "nonneg" >= 0, "int",
# "str", "runs", "list16" sixteen positive numbers, "dvp16" sixteen signed numbers)
FIELDS = {
    "corner": "str", "vdd": "pos", "temp": "num", "runs": "runs",
    "fref": "pos", "vmid": "pos", "vcal_lo": "pos", "vcal_hi": "pos",
    "vint_min": "pos", "vint_max": "pos", "tuning": "tuning",
    "ip_up_a": "list16", "ip_dn_a": "list16", "ii_up_a": "pos", "ii_dn_a": "pos",
    "rp_ohm": "pos", "cp_f": "nonneg", "cint_f": "pos",
    "cal_dvp_up_v": "dvp16", "cal_dvp_dn_v": "dvp16",
    "t_reset_s": "pos", "t_div_s": "nonneg", "div_first_cycles": "int",
    "div_fmax_hz": "pos", "droop_v_per_s": "num", "wake": "wake", "tau_ctl_s": "nonneg",
    "preset": "preset", "vint_powerup_v": "nonneg",
}
WAKE_FIELDS = {"dvint_v": "num", "t_start_s": "nonneg", "vring_dip_v": "nonneg",
               "vring_tau_s": "pos", "kvring_hz_per_v": "num"}
# "preset": target (cal.PRESETS) -> these, each > 0
PRESET_FIELDS = {"slew_up_v_per_s": "pos", "slew_dn_v_per_s": "pos", "tau_s": "pos"}
OPTIONAL = {"note": "str"}
# null in a partial set
UNMEASURED_OK = ("droop_v_per_s", "wake", "div_fmax_hz", "preset", "vint_powerup_v")


class ParamsError(ValueError):
    """A parameter dict that the model cannot use (missing, extra or garbled field)."""


def _num(name: str, v, kind: str) -> float:
    if isinstance(v, bool) or not isinstance(v, (int, float)):
        raise ParamsError(f"{name}: expected a number, got {v!r}")
    v = float(v)
    if not math.isfinite(v):
        raise ParamsError(f"{name}: not finite ({v!r})")
    if kind == "pos" and v <= 0:
        raise ParamsError(f"{name}: must be > 0, got {v!r}")
    if kind == "nonneg" and v < 0:
        raise ParamsError(f"{name}: must be >= 0, got {v!r}")
    return v


def _list(name: str, v, n: int, kind: str) -> np.ndarray:
    if not isinstance(v, (list, tuple)) or len(v) != n:
        raise ParamsError(f"{name}: expected a list of {n} numbers, got {v!r:.80}")
    return np.array([_num(f"{name}[{k}]", x, kind) for k, x in enumerate(v)])


def _pchip_slopes(x: np.ndarray, y: np.ndarray) -> np.ndarray:
    """End and inner slopes of a monotone cubic through rising data ("Monotone Piecewise Cubic
    Interpolation", Fritsch and Carlson): three-point slopes, then each interval's pair
    (α, β) = (m_k, m_k+1)/δ_k scaled onto α² + β² ≤ 9."""
    h = np.diff(x)
    d = np.diff(y) / h
    m = np.empty_like(y)
    m[1:-1] = (d[:-1] * h[1:] + d[1:] * h[:-1]) / (h[:-1] + h[1:])
    m[0], m[-1] = d[0], d[-1]
    for k in range(d.size):
        a, b = m[k] / d[k], m[k + 1] / d[k]
        r = a * a + b * b
        if r > 9:
            tau = 3 / math.sqrt(r)
            m[k], m[k + 1] = tau * a * d[k], tau * b * d[k]
    return m


@dataclass
class Wake:
    dvint_v: float          # vint's step when the ring restarts (start error)
    t_start_s: float        # ring_on rise to the first full-swing oscillator edge
    vring_dip_v: float      # vring's dip at the restart
    vring_tau_s: float      # its recovery time constant
    kvring_hz_per_v: float  # oscillator frequency per volt of vring


@dataclass
class Preset:
    slew_up_v_per_s: float  # vint rising toward its level, far from it
    slew_dn_v_per_s: float  # vint falling toward its level, far from it
    tau_s: float            # the time constant near it (within slew·tau)


@dataclass
class Params:
    corner: str
    vdd: float
    temp: float
    runs: list
    fref: float
    vmid: float
    vcal_lo: float
    vcal_hi: float
    vint_min: float
    vint_max: float
    vint: np.ndarray        # tuning table's vint points (ascending)
    dvp: np.ndarray         # its vp − vint points (−h, 0, +h)
    f_hz: np.ndarray        # [band, vint_i, dvp_j]
    ip_up_a: np.ndarray
    ip_dn_a: np.ndarray
    ii_up_a: float
    ii_dn_a: float
    rp_ohm: float
    cp_f: float
    cint_f: float
    cal_dvp_up_v: np.ndarray
    cal_dvp_dn_v: np.ndarray
    t_reset_s: float
    t_div_s: float
    div_first_cycles: int
    div_fmax_hz: float | None
    droop_v_per_s: float | None
    wake: Wake | None
    tau_ctl_s: float
    preset: dict | None     # cal.PRESETS -> Preset
    vint_powerup_v: float | None    # vint when en rises after power-up (preset run)
    note: str = ""
    _slopes: np.ndarray = field(default=None, repr=False)   # [band, dvp_j, vint_i]
    _poly: np.ndarray = field(default=None, repr=False)     # [band, segment, term, power]
    _inv_h: np.ndarray = field(default=None, repr=False)
    bands: tuple = tuple(range(BANDS))                      # the bands the table holds

    @property
    def complete(self) -> bool:
        """Every band measured and no field left null (what the rows need)."""
        return (len(self.bands) == BANDS and self.wake is not None and self.preset is not None
                and self.droop_v_per_s is not None and self.div_fmax_hz is not None
                and self.vint_powerup_v is not None)

    # ------------------------------------------------------------------ reading
    @classmethod
    def from_dict(cls, d: dict) -> "Params":
        if not isinstance(d, dict):
            raise ParamsError(f"parameters: expected a dict, got {type(d).__name__}")
        missing = [k for k in FIELDS if k not in d]
        if missing:
            raise ParamsError(f"parameters: missing field(s) {', '.join(missing)}")
        extra = [k for k in d if k not in FIELDS and k not in OPTIONAL]
        if extra:
            raise ParamsError(f"parameters: unknown field(s) {', '.join(extra)}")
        kw = {}
        for name, kind in FIELDS.items():
            v = d[name]
            if v is None and name in UNMEASURED_OK:
                kw[name] = None
            elif kind in ("num", "pos", "nonneg"):
                kw[name] = _num(name, v, kind)
            elif kind == "str":
                if not isinstance(v, str) or not v:
                    raise ParamsError(f"{name}: expected a non-empty string, got {v!r}")
                kw[name] = v
            elif kind == "runs":
                if (not isinstance(v, list) or not v
                        or not all(isinstance(x, str) and x for x in v)):
                    raise ParamsError(f"runs: expected a non-empty list of run names, got {v!r}")
                kw[name] = list(v)
            elif kind == "int":
                if isinstance(v, bool) or not isinstance(v, int) or v < 1:
                    raise ParamsError(f"{name}: expected a positive integer, got {v!r}")
                kw[name] = v
            elif kind == "list16":
                kw[name] = _list(name, v, cal.TRIM_CODES, "pos")
            elif kind == "dvp16":
                kw[name] = _list(name, v, cal.TRIM_CODES, "num")
            elif kind == "wake":
                kw[name] = cls._wake(v)
            elif kind == "preset":
                kw[name] = cls._preset(v)
            elif kind == "tuning":
                kw["vint"], kw["dvp"], kw["f_hz"], kw["bands"] = cls._tuning(v)
        for name, kind in OPTIONAL.items():
            if name in d:
                if kind == "str":
                    if not isinstance(d[name], str):
                        raise ParamsError(f"{name}: expected a string, got {d[name]!r}")
                    kw[name] = d[name]
                else:
                    kw[name] = _num(name, d[name], kind)
        p = cls(**kw)
        p._check_levels()
        p._slopes = np.stack([np.stack([_pchip_slopes(p.vint, p.f_hz[b, :, j])
                                        if b in p.bands else np.full(p.vint.size, np.nan)
                                        for j in range(p.dvp.size)]) for b in range(BANDS)])
        p._build_poly()
        return p

    @classmethod
    def from_json(cls, path) -> "Params":
        path = Path(path)
        try:
            d = json.loads(path.read_text())
        except OSError as exc:
            raise ParamsError(f"{path}: cannot be read ({exc.strerror})") from exc
        except json.JSONDecodeError as exc:
            raise ParamsError(f"{path}: not JSON ({exc})") from exc
        return cls.from_dict(d)

    @staticmethod
    def _wake(v) -> Wake:
        if not isinstance(v, dict):
            raise ParamsError(f"wake: expected a dict, got {v!r}")
        missing = [k for k in WAKE_FIELDS if k not in v]
        extra = [k for k in v if k not in WAKE_FIELDS]
        if missing or extra:
            raise ParamsError(f"wake: missing {missing or 'none'}, unknown {extra or 'none'}")
        return Wake(**{k: _num(f"wake.{k}", v[k], kind) for k, kind in WAKE_FIELDS.items()})

    @staticmethod
    def _preset(v) -> dict:
        if not isinstance(v, dict) or sorted(v) != sorted(cal.PRESETS):
            raise ParamsError(f"preset: expected a dict of {', '.join(cal.PRESETS)}, got {v!r:.80}")
        out = {}
        for key in cal.PRESETS:
            e = v[key]
            if not isinstance(e, dict) or sorted(e) != sorted(PRESET_FIELDS):
                raise ParamsError(f"preset.{key}: expected {', '.join(PRESET_FIELDS)}, got {e!r:.80}")
            out[key] = Preset(**{k: _num(f"preset.{key}.{k}", e[k], kind)
                                 for k, kind in PRESET_FIELDS.items()})
        return out

    @staticmethod
    def _tuning(v):
        if not isinstance(v, dict) or sorted(v) != ["dvp", "f_hz", "vint"]:
            raise ParamsError(f"tuning: expected a dict of vint, dvp, f_hz, got {v!r:.80}")
        vint = v["vint"]
        f = v["f_hz"]
        partial = isinstance(f, list) and any(x is None for x in f)
        least = 3 if partial else 5     # a partial table (one band near its lock point): 3
        if not isinstance(vint, list) or len(vint) < least:
            raise ParamsError(f"tuning.vint: expected at least {least} points, got {vint!r}")
        vint = _list("tuning.vint", vint, len(vint), "pos")
        if np.any(np.diff(vint) <= 0):
            raise ParamsError(f"tuning.vint: not ascending: {vint.tolist()}")
        dvp = _list("tuning.dvp", v["dvp"], 3, "num")
        if not (dvp[1] == 0 and dvp[0] < 0 < dvp[2] and math.isclose(-dvp[0], dvp[2])):
            raise ParamsError(f"tuning.dvp: expected (-h, 0, +h), got {dvp.tolist()}")
        if not isinstance(f, list) or len(f) != BANDS:
            raise ParamsError(f"tuning.f_hz: expected {BANDS} bands")
        table = np.full((BANDS, vint.size, 3), np.nan)
        bands = tuple(b for b in range(BANDS) if f[b] is not None)
        if not bands:
            raise ParamsError("tuning.f_hz: no band measured")
        for b in bands:
            if not isinstance(f[b], list) or len(f[b]) != vint.size:
                raise ParamsError(f"tuning.f_hz[{b}]: expected {vint.size} vint points")
            for i in range(vint.size):
                table[b, i] = _list(f"tuning.f_hz[{b}][{i}]", f[b][i], 3, "pos")
            for j in range(3):
                if np.any(np.diff(table[b, :, j]) <= 0):
                    raise ParamsError(f"tuning.f_hz[{b}]: frequency does not rise with vint "
                                      f"at dvp {dvp[j]:+g} V: {table[b, :, j].tolist()}")
            if np.any(table[b, :, 2] <= table[b, :, 0]):
                raise ParamsError(f"tuning.f_hz[{b}]: frequency does not rise with vp")
        return vint, dvp, table, bands

    def _check_levels(self) -> None:
        if not self.vcal_lo < self.vmid < self.vcal_hi:
            raise ParamsError(f"levels: need vcal_lo < vmid < vcal_hi, got {self.vcal_lo}, "
                              f"{self.vmid}, {self.vcal_hi}")
        if not self.vint_min < self.vint_max:
            raise ParamsError("levels: need vint_min < vint_max")
        if np.any(self.cal_dvp_up_v <= 0) or np.any(self.cal_dvp_dn_v >= 0):
            raise ParamsError("cal_dvp_up_v must be > 0 and cal_dvp_dn_v < 0 (vp − vret, signed)")
        if self.div_first_cycles > 4 * cal.N_MAX:
            raise ParamsError(f"div_first_cycles: {self.div_first_cycles} is not a first edge")

    def to_dict(self) -> dict:
        d = {k: getattr(self, k) for k in FIELDS if k not in ("tuning", "wake", "preset")}
        for k, v in d.items():
            if isinstance(v, np.ndarray):
                d[k] = v.tolist()
        d["tuning"] = {"vint": self.vint.tolist(), "dvp": self.dvp.tolist(),
                       "f_hz": [self.f_hz[b].tolist() if b in self.bands else None
                                for b in range(BANDS)]}
        d["wake"] = dict(vars(self.wake)) if self.wake is not None else None
        d["preset"] = ({k: dict(vars(e)) for k, e in self.preset.items()}
                       if self.preset is not None else None)
        if self.note:
            d["note"] = self.note
        return d

    def preset_level(self, key: str) -> float:
        """The level (V) of preset target key ("vmid", "lo", "hi")."""
        levels = {"vmid": self.vmid, "lo": self.vcal_lo, "hi": self.vcal_hi}
        if key not in levels:
            raise ParamsError(f"preset target must be one of {', '.join(levels)}, got {key!r}")
        return levels[key]

    # ------------------------------------------------------------------ oscillator
    def _check_band(self, band) -> int:
        if isinstance(band, bool) or not isinstance(band, (int, np.integer)) or not 0 <= band < BANDS:
            raise ParamsError(f"band must be 0 … {BANDS - 1}, got {band!r}")
        if int(band) not in self.bands:
            raise ParamsError(f"band {band} is not in these parameters (bands {list(self.bands)})")
        return int(band)

    def _build_poly(self) -> None:
        """Per band and vint segment, the cubic coefficients (in u = (vint − x_k)/h_k) of the
        three terms of f = F0 + A·x + B·x² (x = dvp within ±h): F0 the dvp = 0 column,
        A = (f₊ − f₋)/(2h), B = (f₊ − 2f₀ + f₋)/(2h²); each is a cubic Hermite segment
        c0 + c1·u + c2·u² + c3·u³ with c0 = y0, c1 = h·m0, c2 = 3(y1 − y0) − h(2m0 + m1),
        c3 = 2(y0 − y1) + h(m0 + m1)."""
        x, hh = self.vint, self.dvp[2]
        h = np.diff(x)[:, None]                                  # (nseg, 1)
        poly = np.empty((BANDS, x.size - 1, 3, 4))
        poly[:] = np.nan
        for band in self.bands:
            y, m = self.f_hz[band], self._slopes[band].T          # (nv, 3) each
            mix = np.array([[0, 1, 0], [-1 / (2 * hh), 0, 1 / (2 * hh)],
                            [1 / (2 * hh * hh), -1 / (hh * hh), 1 / (2 * hh * hh)]])
            y, m = y @ mix.T, m @ mix.T                           # columns -> F0, A, B
            y0, y1, m0, m1 = y[:-1], y[1:], m[:-1], m[1:]
            poly[band, :, :, 0] = y0
            poly[band, :, :, 1] = h * m0
            poly[band, :, :, 2] = 3 * (y1 - y0) - h * (2 * m0 + m1)
            poly[band, :, :, 3] = 2 * (y0 - y1) + h * (m0 + m1)
        self._poly = poly
        self._inv_h = 1.0 / np.diff(x)

    def surface(self, band: int, vint, dvp):
        """(f, ∂f/∂vint, ∂f/∂dvp, clipped) at arrays vint, dvp (V): the oscillator's frequency
        (Hz), Kvi and Kvp (Hz/V) there, and a bool array, True where a point lay outside the
        table's vint or vp's usable ±DVP_USE and was clipped. In dvp: the parabola through
        the three columns, continued by its tangent beyond ±h."""
        band = self._check_band(band)
        vint = np.atleast_1d(np.asarray(vint, dtype=float))
        dvp = np.atleast_1d(np.asarray(dvp, dtype=float))
        x = self.vint
        v = np.minimum(np.maximum(vint, x[0]), x[-1])
        d = np.minimum(np.maximum(dvp, -DVP_USE), DVP_USE)
        clipped = (v != vint) | (d != dvp)          # also True for NaN
        if clipped.any() and not (np.all(np.isfinite(vint)) and np.all(np.isfinite(dvp))):
            raise ParamsError("oscillator: vint and dvp must be finite")
        k = np.minimum(np.searchsorted(x, v, side="right") - 1, x.size - 2)
        h = x[k + 1] - x[k]
        u = ((v - x[k]) / h)[:, None]
        c = self._poly[band][k]                                    # (n, 3, 4)
        val = c[..., 0] + u * (c[..., 1] + u * (c[..., 2] + u * c[..., 3]))
        der = (c[..., 1] + u * (2 * c[..., 2] + 3 * u * c[..., 3])) / h[:, None]
        hh = self.dvp[2]
        xx = np.minimum(np.maximum(d, -hh), hh)
        dx = d - xx
        f = val[:, 0] + val[:, 1] * xx + val[:, 2] * xx * xx + (val[:, 1] + 2 * val[:, 2] * xx) * dx
        kvi = der[:, 0] + der[:, 1] * xx + der[:, 2] * xx * xx + (der[:, 1] + 2 * der[:, 2] * xx) * dx
        kvp = val[:, 1] + 2 * val[:, 2] * xx
        return f, kvi, kvp, clipped

    def freq_fast(self, band: int, vint: np.ndarray, dvp: np.ndarray) -> tuple[np.ndarray, bool]:
        """f at arrays vint, dvp (the same surface as `surface`, for the edge-by-edge loop's
        inner step): f = Σ C[k, j, q]·w_j·u^q with w = (1, d, x(2d − x)), x = d within ±h,
        which is F0 + A·d + B·x(2d − x): the parabola, continued by its tangent beyond ±h.
        Returns (f, True if any point was clipped)."""
        x = self.vint
        lo, hi = vint.min(), vint.max()
        dlo, dhi = dvp.min(), dvp.max()
        clipped = False
        if lo < x[0] or hi > x[-1]:
            vint = np.minimum(np.maximum(vint, x[0]), x[-1])
            clipped = True
        if dlo < -DVP_USE or dhi > DVP_USE:
            dvp = np.minimum(np.maximum(dvp, -DVP_USE), DVP_USE)
            clipped = True
        if not (math.isfinite(lo) and math.isfinite(hi) and math.isfinite(dlo) and math.isfinite(dhi)):
            raise ParamsError("oscillator: vint and dvp must be finite")
        k = np.minimum(np.searchsorted(x, vint, side="right") - 1, x.size - 2)
        u = (vint - x[k]) * self._inv_h[k]
        hh = self.dvp[2]
        xx = np.minimum(np.maximum(dvp, -hh), hh) if (dlo < -hh or dhi > hh) else dvp
        w = np.stack((np.ones_like(u), dvp, xx * (2 * dvp - xx)), axis=1)
        up = np.stack((np.ones_like(u), u, u * u, u * u * u), axis=1)
        return np.einsum("njq,nj,nq->n", self._poly[band][k], w, up), clipped

    def freq(self, band: int, vint: float, dvp: float = 0.0) -> float:
        """f(band, vint, vp − vint) in Hz (clipped at the table's edges)."""
        return float(self.surface(band, vint, dvp)[0][0])

    def freq_flagged(self, band: int, vint: float, dvp: float = 0.0) -> tuple[float, bool]:
        f, _, _, c = self.surface(band, vint, dvp)
        return float(f[0]), bool(c[0])

    def kvi(self, band: int, vint: float, dvp: float = 0.0) -> float:
        """∂f/∂vint (Hz/V): the integral path's gain at a point (local slope)."""
        return float(self.surface(band, vint, dvp)[1][0])

    def kvp(self, band: int, vint: float, dvp: float = 0.0) -> float:
        """∂f/∂vp (Hz/V): the proportional path's gain at a point (local slope)."""
        return float(self.surface(band, vint, dvp)[2][0])

    def vint_range(self) -> tuple[float, float]:
        """vint's usable range (V): vint_min … vint_max (cp_int's clamp) where the tuning table
        covers it (beyond the table the frequency is clipped, not known)."""
        return max(self.vint_min, self.vint[0]), min(self.vint_max, self.vint[-1])

    def band_span(self, band: int) -> tuple[float, float]:
        """The band's frequencies (Hz) at both ends of vint_range(), vp at rest on vint."""
        lo, hi = self.vint_range()
        return self.freq(band, lo), self.freq(band, hi)

    def vint_for(self, band: int, f_hz: float, dvp: float = 0.0) -> float | None:
        """The vint (V) at which the band runs at f_hz with vp at vint + dvp; None when f_hz
        lies outside the band's span over vint_range() (bisection to 1 nV)."""
        lo, hi = self.vint_range()
        if not self.freq(band, lo, dvp) <= f_hz <= self.freq(band, hi, dvp):
            return None
        while hi - lo > 1e-9:
            mid = 0.5 * (lo + hi)
            if self.freq(band, mid, dvp) < f_hz:
                lo = mid
            else:
                hi = mid
        return 0.5 * (lo + hi)

    # ------------------------------------------------------------------ pumps
    def ip(self, code: int, direction: str) -> float:
        """cp_prop's current (A) into vp at trim code 0 … 15, "up" (sourced) or "dn" (sunk)."""
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)) \
                or not 0 <= code < cal.TRIM_CODES:
            raise ParamsError(f"trim code must be 0 … {cal.TRIM_CODES - 1}, got {code!r}")
        if direction == "up":
            return float(self.ip_up_a[code])
        if direction == "dn":
            return float(self.ip_dn_a[code])
        raise ParamsError(f"direction must be 'up' or 'dn', got {direction!r}")

    def ii(self, direction: str) -> float:
        """cp_int's current (A) into vint, "up" or "dn"."""
        if direction == "up":
            return self.ii_up_a
        if direction == "dn":
            return self.ii_dn_a
        raise ParamsError(f"direction must be 'up' or 'dn', got {direction!r}")

    def cal_dvp(self, code: int, direction: str) -> float:
        """vp − vmid (V, signed) in calibration mode at trim code, cal_up ("up") or cal_dn."""
        self.ip(code, "up")
        if direction == "up":
            return float(self.cal_dvp_up_v[code])
        if direction == "dn":
            return float(self.cal_dvp_dn_v[code])
        raise ParamsError(f"direction must be 'up' or 'dn', got {direction!r}")
