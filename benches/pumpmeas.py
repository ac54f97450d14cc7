#!/usr/bin/env python3
"""The pump bench's figure, from the points that benches/pump.sp prints.

The deck runs the detector, both pumps and cint at a few detector offsets and prints, for each
run k = 0, 1, ...:
  pump_k<k>_dt_ps   the offset measured at the detector's inputs, t(div) - t(ref) (ps; > 0 when
                    the reference comes first, which widens up)
  pump_k<k>_q_fc    the integral pump's net charge into cint per reference cycle (fC)
and, once, pump_idd_ua (the supply's current at the operating point, uA, > 0 when it sources).
The offset at which the charge is zero lies between the two neighbouring points (in dt) whose
charges have opposite signs; it is taken by a straight line between them (the deck's search
closes that bracket to a few ps). Where more than one neighbouring pair changes sign, the
narrowest such pair is used. A point whose charge is exactly zero is the zero itself.

Run as the bench's post script (signoff sets SIGNOFF_DIR), it reads run.log there and prints:
  static_phase_error_ps         magnitude of that offset (the row's figure)
  static_phase_error_signed_ps  the offset with its sign
  pump_bracket_ps               width of the bracket it was taken in
  pump_zero_slope_ua            the charge's slope across the bracket (fC/ps as uA)
  pump_runs                     the number of runs the deck made
It fails, with a message, when a run's line is missing or not a number, when fewer than two
runs were printed, when no pair of points changes sign (the zero was not bracketed), or when
the operating point's supply current is missing or not positive (a supply that sinks current is
a solution outside the supplies, not the circuit's).
"""
from __future__ import annotations

import math
import re
import sys

import pllmeas as pm  # benches/ (the post script runs from there)

POINT = re.compile(r"^\s*pump_k(\d+)_(dt_ps|q_fc)\s*=\s*(.*?)\s*$")
IDD = re.compile(r"^\s*pump_idd_ua\s*=\s*(.*?)\s*$")


class PumpError(ValueError):
    pass


def _number(text: str, what: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise PumpError(f"{what} is not a number: '{text}'") from None
    if not math.isfinite(value):
        raise PumpError(f"{what} is not finite: '{text}'")
    return value


def read_points(text: str) -> list[tuple[float, float]]:
    """[(dt_ps, q_fc), ...] in run order; every run from 0 up must carry both lines."""
    runs: dict[int, dict[str, float]] = {}
    for ln in text.splitlines():
        m = POINT.match(ln)
        if m:
            k, key = int(m.group(1)), m.group(2)
            runs.setdefault(k, {})[key] = _number(m.group(3), f"pump_k{k}_{key}")
    if len(runs) < 2:
        raise PumpError(f"{len(runs)} run(s) printed; the zero needs at least two")
    points = []
    for k in range(len(runs)):
        if k not in runs:
            raise PumpError(f"run {k} is missing (runs printed: {sorted(runs)})")
        for key in ("dt_ps", "q_fc"):
            if key not in runs[k]:
                raise PumpError(f"run {k} has no pump_k{k}_{key} line")
        points.append((runs[k]["dt_ps"], runs[k]["q_fc"]))
    return points


def read_idd(text: str) -> float:
    values = [m.group(1) for m in map(IDD.match, text.splitlines()) if m]
    if not values:
        raise PumpError("no pump_idd_ua line: the operating point was not checked")
    idd = _number(values[-1], "pump_idd_ua")
    if idd <= 0:
        raise PumpError(f"the supply sinks current at the operating point ({idd:g} uA): "
                        "not a solution of the circuit")
    return idd


def zero(points: list[tuple[float, float]]) -> dict[str, float]:
    """The offset of zero charge, by a straight line across the narrowest sign change."""
    pts = sorted(points)
    for dt, q in pts:
        if q == 0:
            return {"dt": dt, "bracket": 0.0, "slope": float("nan")}
    best = None
    for (d0, q0), (d1, q1) in zip(pts, pts[1:]):
        if q0 * q1 < 0 and d1 > d0 and (best is None or d1 - d0 < best[2] - best[0]):
            best = (d0, q0, d1, q1)
    if best is None:
        signs = "positive" if pts[0][1] > 0 else "negative"
        raise PumpError(f"no sign change: every charge is {signs} over dt "
                        f"{pts[0][0]:g} ... {pts[-1][0]:g} ps; the zero was not bracketed")
    d0, q0, d1, q1 = best
    slope = (q1 - q0) / (d1 - d0)
    return {"dt": d0 - q0 / slope, "bracket": d1 - d0, "slope": slope}


def figures(text: str) -> dict[str, float]:
    read_idd(text)
    points = read_points(text)
    z = zero(points)
    figs = {
        "static_phase_error_ps": abs(z["dt"]),
        "static_phase_error_signed_ps": z["dt"],
        "pump_bracket_ps": z["bracket"],
        "pump_runs": float(len(points)),
    }
    if math.isfinite(z["slope"]):
        figs["pump_zero_slope_ua"] = 1e3 * z["slope"]   # fC/ps = mA
    return figs


def main() -> int:
    return pm.post_main("pumpmeas", figures, (PumpError,))


if __name__ == "__main__":
    sys.exit(main())
