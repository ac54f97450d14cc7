#!/usr/bin/env python3
"""The vco bench's figures, from the points that benches/vco.sp prints.

The deck prints one line a point, `f_b<band>_v<k> = <MHz>`, at vint = VINT[k] with vp at rest
on vint (vint_buf's copy, as in the loop): every band 0 … 7 (0 the fastest) at the two ends of
vint's usable range vlo … 1.30 V (k = 0 and 4), and band 0 also at the two points around 800 MHz
(0.9 V and 0.825 or 1.1 V) that the lock point is interpolated between.
Then the lock point of 800 MHz in band 0 (review L7: gains are taken at the lock point):
`lock_b0_vint` (V, vint at 800 MHz from band 0's points, refined by one secant step in the
deck), `lock_b0_dvp`, `lock_b0_dvi` (V) and the frequencies (MHz) `lock_b0_f` (vp at vint),
`lock_b0_f_vplo` / `_vphi` (vp at vint -/+ dvp, each the mean of two windows taken in the order
-, +, +, -), `lock_b0_f_vilo` / `_vihi` (vint -/+ dvi with vp riding on it, runs of their own
with the same timing),
`lock_b0_f_again` (as lock_b0_f, at the end of that run); `lock_b0_iter` is not read.
Run as the bench's post script (signoff sets SIGNOFF_DIR), it reads run.log there and prints:
  fmin_mhz                 lowest frequency of the slowest band (7) over vint's usable range
  fmax_mhz                 highest frequency of the fastest band (0) over vint's usable range
  overlap_min_pct          least overlap of adjacent bands, as a share of the narrower band's span
  vint_lock_b0_v           vint at 800 MHz in band 0 (the lock point), vp at rest on vint
  f_lock_b0_mhz            the frequency measured there (within LOCK_TOL_MHZ of 800)
  kvp_lock_b0_mhz_per_v    d f / d vp at the lock point: (f(vp + dvp) - f(vp - dvp)) / 2 dvp
  kvi_lock_b0_mhz_per_v    d f / d vint at the lock point, vp riding on vint (the integral
                           path's gain): (f(vint + dvi) - f(vint - dvi)) / 2 dvi
  kvp_kvi_lock_b0          their ratio (near the small-to-large TG width ratio, about 0.22,
                           when the small TG works at the large one's point)
  drift_lock_b0_mhz        lock_b0_f_again - lock_b0_f (the run's own drift)
A band's span is its frequencies at vint's two ends. If band 0 does not hold 800 MHz the lock
run is not made (vco_high_end fails then) and only the first three figures are printed; if it
does, a missing or garbled lock line fails. A missing end of any band, or any point line that is
not a positive number, fails.
"""
from __future__ import annotations

import re
import sys

import pllmeas as pm  # benches/ (the post script runs from there)

import numpy as np

VINT = [0.75, 0.825, 0.9, 1.1, 1.3]   # benches/vco.sp's vit: vlo .. 1.30 V
ENDS = (0, len(VINT) - 1)   # the points every band needs: vint's two ends
BANDS = 8
F_LOCK_MHZ = 800.0
LOCK_TOL_MHZ = 16.0   # 2 %: the lock run must sit at 800 MHz for its gains to be the lock point's
LOCK_KEYS = ("vint", "dvp", "dvi", "f", "f_vplo", "f_vphi", "f_vilo", "f_vihi", "f_again")
POINT = re.compile(r"^\s*f_b(\d+)_v(\d+)\s*=\s*(\S+)\s*$")


class VcoError(ValueError):
    pass


def read_table(text: str) -> dict[int, list[tuple[float, float]]]:
    """{band: [(vint, MHz), …] in rising vint} of every point printed (tools/plots.py draws
    them); both ends of every band are needed, and any point that is not a number fails."""
    points: dict[int, dict[float, float]] = {}
    for ln in text.splitlines():
        m = POINT.match(ln)
        if not m:
            continue
        band, k = int(m.group(1)), int(m.group(2))
        try:
            f = float(m.group(3))
        except ValueError as exc:
            raise VcoError(f"band {band} point {k}: '{m.group(3)}' is not a number") from exc
        if not np.isfinite(f) or f <= 0 or band >= BANDS or k >= len(VINT):
            raise VcoError(f"band {band} point {k}: bad value {m.group(3)}")
        points.setdefault(band, {})[VINT[k]] = f
    for band in range(BANDS):
        missing = [f"{VINT[k]:g}" for k in ENDS if VINT[k] not in points.get(band, {})]
        if missing:
            raise VcoError(f"band {band}: no point at vint {', '.join(missing)} V")
    return {b: sorted(points[b].items()) for b in range(BANDS)}


def spans(table) -> dict[int, tuple[float, float]]:
    """Each band's (lowest, highest) frequency over the usable range: at vint's two ends (the
    first and last point of a band, since both ends are read)."""
    return {b: (min(pts[0][1], pts[-1][1]), max(pts[0][1], pts[-1][1]))
            for b, pts in table.items()}


def summary(table) -> dict[str, float]:
    s = spans(table)
    overlaps = []
    for b in range(BANDS - 1):  # band b is faster than band b + 1
        fast, slow = s[b], s[b + 1]
        overlap = slow[1] - fast[0]
        narrower = min(fast[1] - fast[0], slow[1] - slow[0])
        if narrower <= 0:
            raise VcoError(f"band {b} or {b + 1} has no span")
        overlaps.append(100.0 * overlap / narrower)
    return {"fmin_mhz": s[BANDS - 1][0],
            "fmax_mhz": s[0][1],
            "overlap_min_pct": min(overlaps)}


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
            "kvp_kvi_lock_b0": ((lock["f_vphi"] - lock["f_vplo"]) / (2 * lock["dvp"]))
                               / ((lock["f_vihi"] - lock["f_vilo"]) / (2 * lock["dvi"])),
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
    return figs


def main() -> int:
    return pm.post_main("vcomeas", figures, (VcoError,))


if __name__ == "__main__":
    sys.exit(main())
