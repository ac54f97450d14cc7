#!/usr/bin/env python3
"""The vco bench's figures, from the tuning table that benches/vco.sp prints.

The deck prints one line a point, `f_b<band>_v<k> = <MHz>`, for band 0 … 7 (0 the fastest)
at vint = VINT[k] with vp at rest, and for the proportional gain `fvp_b<band>_lo = ` and
`fvp_b<band>_hi = ` (MHz, vp at VMID -/+ DVP, vint at VMID).
Run as the bench's post script (signoff sets SIGNOFF_DIR), it reads run.log there and prints:
  fmin_mhz         lowest frequency of the slowest band over vint's usable range
  fmax_mhz         highest frequency of the fastest band over vint's usable range
  overlap_min_pct  least overlap of adjacent bands, as a share of the narrower band's span
  kvi_mhz_per_v    d f / d vint at 800 MHz in the band that holds it nearest its middle
  kvp_mhz_per_v    d f / d vp in that band, at vint = vmid (where the band search presets it)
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


def main() -> int:
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        text = (folder / "run.log").read_text()
        table = read_table(text)
        figs = summary(table)
        band = band_for(table, 800.0)
        _, kvi = vint_for(table, band, 800.0)
        figs["kvi_mhz_per_v"] = kvi
        figs["kvp_mhz_per_v"] = kvp(text, band)
        figs["band_800"] = band
    except (OSError, VcoError) as exc:
        print(f"vcomeas: {exc}", file=sys.stderr)
        return 1
    for name, value in figs.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
