#!/usr/bin/env python3
"""The vco bench's figures, from the tuning table that benches/vco.sp prints.

The deck prints one line a point, `f_b<band>_v<k> = <MHz>`, for band 0 … 7 (0 the fastest)
at vint = VINT[k] with vp at rest, and `fvp_b<band>_lo = ` / `fvp_b<band>_hi = ` (MHz, vp at
VMID -/+ DVP, vint at VMID). Then the lock point of 800 MHz in band 0 (review L7: gains are
taken at the lock point): `lock_b0_vint` (V, vint at 800 MHz from band 0's own table, refined
by one secant step in the deck), `lock_b0_dvp`, `lock_b0_dvi` (V) and the frequencies (MHz)
`lock_b0_f` (vp at vmid), `lock_b0_f_vplo` / `_vphi` (vp at vmid -/+ dvp, each the mean of two
windows taken in the order -, +, +, -), `lock_b0_f_vilo` / `_vihi` (vint -/+ dvi, runs of their
own with the same timing), `lock_b0_f_again` (as lock_b0_f, at the end of that run).
Run as the bench's post script (signoff sets SIGNOFF_DIR), it reads run.log there and prints:
  fmin_mhz                 lowest frequency of the slowest band over vint's usable range
  fmax_mhz                 highest frequency of the fastest band over vint's usable range
  overlap_min_pct          least overlap of adjacent bands, as a share of the narrower band's span
  vint_lock_b0_v           vint at 800 MHz in band 0 (the lock point), vp at vmid
  f_lock_b0_mhz            the frequency measured there (within LOCK_TOL_MHZ of 800)
  kvp_lock_b0_mhz_per_v    d f / d vp at the lock point: (f(vp + dvp) - f(vp - dvp)) / 2 dvp
  kvi_lock_b0_mhz_per_v    d f / d vint at the lock point: (f(vint + dvi) - f(vint - dvi)) / 2 dvi
  drift_lock_b0_mhz        lock_b0_f_again - lock_b0_f (the run's own drift)
  kvi_table_b0_mhz_per_v   band 0's table slope between the two points around 800 MHz
  kvp_vint0v9_b0_mhz_per_v band 0's d f / d vp at vint = 0.9 V (the table run's vp windows)
If band 0 does not hold 800 MHz the lock run is not made (vco_high_end fails then) and only
the first three figures are printed; if it does, a missing or garbled lock line fails.
"""
from __future__ import annotations

import os
import re
import sys
from pathlib import Path

import numpy as np

VINT = [0.5, 0.7, 0.9, 1.1, 1.3]
VMID = 0.9
DVP = 0.1
F_LOCK_MHZ = 800.0
LOCK_TOL_MHZ = 16.0   # 2 %: the lock run must sit at 800 MHz for its gains to be the lock point's
LOCK_KEYS = ("vint", "dvp", "dvi", "f", "f_vplo", "f_vphi", "f_vilo", "f_vihi", "f_again")
POINT = re.compile(r"^\s*f_b(\d)_v(\d)\s*=\s*(\S+)\s*$")


class VcoError(ValueError):
    pass


def read_table(text: str) -> dict[int, list[tuple[float, float]]]:
    """{band: [(vint, MHz), …]} for all 8 bands × 5 points; anything missing or garbled fails."""
    table: dict[int, dict[int, float]] = {}
    for ln in text.splitlines():
        m = POINT.match(ln)
        if not m:
            continue
        band, k = int(m.group(1)), int(m.group(2))
        try:
            f = float(m.group(3))
        except ValueError as exc:
            raise VcoError(f"band {band} point {k}: '{m.group(3)}' is not a number") from exc
        if not np.isfinite(f) or f <= 0 or k >= len(VINT):
            raise VcoError(f"band {band} point {k}: bad value {m.group(3)}")
        table.setdefault(band, {})[k] = f
    if sorted(table) != list(range(8)):
        raise VcoError(f"bands found: {sorted(table)}; all of 0 … 7 are needed")
    for band, pts in table.items():
        if sorted(pts) != list(range(len(VINT))):
            raise VcoError(f"band {band}: points {sorted(pts)} of 0 … {len(VINT) - 1}")
    return {b: [(VINT[k], table[b][k]) for k in range(len(VINT))] for b in sorted(table)}


def spans(table) -> dict[int, tuple[float, float]]:
    """Each band's (lowest, highest) frequency over the usable range."""
    return {b: (min(f for _, f in pts), max(f for _, f in pts)) for b, pts in table.items()}


def summary(table) -> dict[str, float]:
    s = spans(table)
    overlaps = []
    for b in range(7):  # band b is faster than band b + 1
        fast, slow = s[b], s[b + 1]
        overlap = slow[1] - fast[0]
        narrower = min(fast[1] - fast[0], slow[1] - slow[0])
        if narrower <= 0:
            raise VcoError(f"band {b} or {b + 1} has no span")
        overlaps.append(100.0 * overlap / narrower)
    return {"fmin_mhz": min(lo for lo, _ in s.values()),
            "fmax_mhz": max(hi for _, hi in s.values()),
            "overlap_min_pct": min(overlaps)}


def band_for(table, f_mhz: float) -> int:
    """The band holding f nearest its middle (as the band search keeps the nearest)."""
    s = spans(table)
    inside = [b for b, (lo, hi) in s.items() if lo <= f_mhz <= hi]
    if not inside:
        raise VcoError(f"no band holds {f_mhz} MHz")
    return min(inside, key=lambda b: abs(f_mhz - (s[b][0] + s[b][1]) / 2) / (s[b][1] - s[b][0]))


def vint_for(table, band: int, f_mhz: float) -> tuple[float, float]:
    """(vint, slope MHz/V) at f in a band, from the tuning curve, linear between points."""
    v = np.array([p[0] for p in table[band]])
    f = np.array([p[1] for p in table[band]])
    if np.any(np.diff(f) <= 0):
        raise VcoError(f"band {band}: frequency does not rise with vint")
    if not f[0] <= f_mhz <= f[-1]:
        raise VcoError(f"band {band} does not hold {f_mhz} MHz")
    k = int(np.clip(np.searchsorted(f, f_mhz) - 1, 0, len(f) - 2))
    slope = (f[k + 1] - f[k]) / (v[k + 1] - v[k])
    return float(v[k] + (f_mhz - f[k]) / slope), float(slope)


def kvp(text: str, band: int) -> float:
    """d f / d vp (MHz/V) in a band, from the points at vp = VMID -/+ DVP."""
    hi, lo = read_value(text, f"fvp_b{band}_hi"), read_value(text, f"fvp_b{band}_lo")
    if not (hi > 0 and lo > 0):
        raise VcoError(f"band {band}: Kvp points must be positive frequencies")
    return (hi - lo) / (2 * DVP)


def read_value(text: str, name: str) -> float:
    m = re.search(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, re.M)
    if not m:
        raise VcoError(f"no line '{name} = number'")
    try:
        return float(m.group(1))
    except ValueError as exc:
        raise VcoError(f"{name}: '{m.group(1)}' is not a number") from exc


def read_lock(text: str) -> dict[str, float]:
    """The lock run's lines (`lock_b0_<key> = number` for every key in LOCK_KEYS)."""
    lock = {key: read_value(text, f"lock_b0_{key}") for key in LOCK_KEYS}
    for key, value in lock.items():
        if not np.isfinite(value) or value <= 0:
            raise VcoError(f"lock_b0_{key}: bad value {value}")
    if abs(lock["f"] - F_LOCK_MHZ) > LOCK_TOL_MHZ:
        raise VcoError(f"the lock run sits at {lock['f']:.1f} MHz, not within "
                       f"{LOCK_TOL_MHZ:g} MHz of {F_LOCK_MHZ:g} MHz")
    return lock


def lock_gains(lock: dict[str, float]) -> dict[str, float]:
    """Figures of the lock point (MHz, V): centred differences over vp and vint."""
    return {"vint_lock_b0_v": lock["vint"],
            "f_lock_b0_mhz": lock["f"],
            "kvp_lock_b0_mhz_per_v": (lock["f_vphi"] - lock["f_vplo"]) / (2 * lock["dvp"]),
            "kvi_lock_b0_mhz_per_v": (lock["f_vihi"] - lock["f_vilo"]) / (2 * lock["dvi"]),
            "drift_lock_b0_mhz": lock["f_again"] - lock["f"]}


def figures(text: str) -> dict[str, float]:
    """Every figure of the bench from the deck's log (raises VcoError on a bad log)."""
    table = read_table(text)
    figs = summary(table)
    lo, hi = spans(table)[0]
    if not lo <= F_LOCK_MHZ <= hi:
        print(f"vcomeas: band 0 runs {lo:.1f} … {hi:.1f} MHz and does not hold "
              f"{F_LOCK_MHZ:g} MHz: no lock-point gains", file=sys.stderr)
        return figs
    figs.update(lock_gains(read_lock(text)))
    _, figs["kvi_table_b0_mhz_per_v"] = vint_for(table, 0, F_LOCK_MHZ)
    figs["kvp_vint0v9_b0_mhz_per_v"] = kvp(text, 0)
    return figs


def main() -> int:
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figs = figures((folder / "run.log").read_text())
    except (OSError, VcoError) as exc:
        print(f"vcomeas: {exc}", file=sys.stderr)
        return 1
    for name, value in figs.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
