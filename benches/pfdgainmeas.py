#!/usr/bin/env python3
"""The pfdgain bench's figures, from the points that benches/pfdgain.sp prints.

The deck runs the detector and both pumps at nine detector offsets (targets -400, -100, -50,
-25, 0, +25, +50, +100, +400 ps) and prints, for each run k = 0 ... 8:
  pfdgain_k<k>_target_ps   the target offset
  pfdgain_k<k>_vint0_mv    vint - vmid at the run's start (mV)
  pfdgain_k<k>_dt_ps       the offset measured at the detector's inputs, t(div) - t(ref)
  pfdgain_k<k>_qi5_fc, _qi6_fc   the integral pump's charge per cycle, cycles 5 and 6 (fC)
  pfdgain_k<k>_qp5_fc, _qp6_fc   the proportional pump's charge per cycle, cycles 5 and 6 (fC)
  pfdgain_k<k>_up_ps, _dn_ps     the up and dn widths at the detector's outputs (0.9 V)
and once pfdgain_idd_ua (the supply's current at the operating point), pfdgain_vint_v and
pfdgain_vmid_v.

A point's charge is the mean of its two cycles. Gains are charges per ps (fC/ps, printed as uA):
  far_dn    the slope between the -400 and -100 ps points (dn the longer pulse)
  far_up    the slope between the +100 and +400 ps points (up the longer pulse)
  far       their mean: the pump's gain away from zero
  near      the slope between the -50 and +50 ps points: the gain through zero
  gain_ratio  near / far
  ratio_dn, ratio_up   the slopes over -50 ... 0 and 0 ... +50 ps, over far
  ratio_max, ratio_min the largest and the smallest of the four 25 ps segments' slopes
            (-50 ... -25 ... 0 ... +25 ... +50 ps) over far
The detector: its width step, (up - dn - dt) at +400 ps less the same at -400 ps (0 for a
detector whose leading pulse is the offset plus the lagging one), and pfd_gain_ratio, the
slope of (up - dn) against dt between -50 and +50 ps (1 for such a detector).

Run as the bench's post script (signoff sets SIGNOFF_DIR), it reads run.log there and prints,
for the integral (int) and proportional (prop) pumps:
  pfdgain_<p>_gain_ratio, pfdgain_<p>_ratio_dn, pfdgain_<p>_ratio_up, pfdgain_<p>_ratio_max,
  pfdgain_<p>_ratio_min, pfdgain_<p>_far_ua, pfdgain_<p>_far_dn_ua, pfdgain_<p>_far_up_ua,
  pfdgain_<p>_near_ua
then pfdgain_pfd_gain_ratio, pfdgain_pfd_step_ps, and each point as
  pfdgain_at_<m400|m100|m50|m25|0|p25|p50|p100|p400>_<dt_ps|qi_fc|qp_fc|up_ps|dn_ps>.
It fails, with a message, when a point or one of its lines is missing or not a number, when a
measured offset lies more than 20 ps from its target, when vint did not start on vmid (2 mV),
when the supply sinks current at the operating point, when a point's two cycles differ by more
than 3 % of the largest charge of that pump (not settled), when a width is not positive, or
when a far gain is not positive (the charge does not rise with the offset).
"""
from __future__ import annotations

import math
import re
import sys

import pllmeas as pm  # benches/ (the post script runs from there)

TARGETS = (-400, -100, -50, -25, 0, 25, 50, 100, 400)
KEYS = ("target_ps", "vint0_mv", "dt_ps", "qi5_fc", "qi6_fc", "qp5_fc", "qp6_fc", "up_ps",
        "dn_ps")
POINT = re.compile(r"^\s*pfdgain_k(\d+)_([a-z0-9]+_(?:ps|mv|fc))\s*=\s*(.*?)\s*$")
ONCE = re.compile(r"^\s*pfdgain_(idd_ua|vint_v|vmid_v)\s*=\s*(.*?)\s*$")
DT_TOLERANCE_PS = 20.0
VINT_TOLERANCE_MV = 2.0
SETTLE_FRACTION = 0.03


class PfdGainError(ValueError):
    pass


def _number(text: str, what: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise PfdGainError(f"{what} is not a number: '{text}'") from None
    if not math.isfinite(value):
        raise PfdGainError(f"{what} is not finite: '{text}'")
    return value


def tag(target: int) -> str:
    return "0" if target == 0 else ("m" if target < 0 else "p") + str(abs(target))


def read_once(text: str) -> dict[str, float]:
    found: dict[str, float] = {}
    for ln in text.splitlines():
        m = ONCE.match(ln)
        if m:
            found[m.group(1)] = _number(m.group(2), f"pfdgain_{m.group(1)}")
    for key in ("idd_ua", "vint_v", "vmid_v"):
        if key not in found:
            raise PfdGainError(f"no pfdgain_{key} line: the operating point was not checked")
    if found["idd_ua"] <= 0:
        raise PfdGainError(f"the supply sinks current at the operating point "
                           f"({found['idd_ua']:g} uA): not a solution of the circuit")
    off = 1e3 * abs(found["vint_v"] - found["vmid_v"])
    if off > VINT_TOLERANCE_MV:
        raise PfdGainError(f"the operating point has vint {off:.2f} mV off vmid")
    return found


def read_points(text: str) -> dict[int, dict[str, float]]:
    """{target: {dt, qi, qp, up, dn}} for the nine targets; every check above on each run."""
    runs: dict[int, dict[str, float]] = {}
    for ln in text.splitlines():
        m = POINT.match(ln)
        if m:
            k, key = int(m.group(1)), m.group(2)
            runs.setdefault(k, {})[key] = _number(m.group(3), f"pfdgain_k{k}_{key}")
    points: dict[int, dict[str, float]] = {}
    for k in sorted(runs):
        for key in KEYS:
            if key not in runs[k]:
                raise PfdGainError(f"run {k} has no pfdgain_k{k}_{key} line")
        r = runs[k]
        target = int(round(r["target_ps"]))
        if target not in TARGETS or target != r["target_ps"]:
            raise PfdGainError(f"run {k}: target {r['target_ps']:g} ps is not one of {TARGETS}")
        if target in points:
            raise PfdGainError(f"run {k}: target {target} ps printed twice")
        if abs(r["dt_ps"] - target) > DT_TOLERANCE_PS:
            raise PfdGainError(f"run {k}: offset {r['dt_ps']:g} ps is more than "
                               f"{DT_TOLERANCE_PS:g} ps from its target {target} ps")
        if abs(r["vint0_mv"]) > VINT_TOLERANCE_MV:
            raise PfdGainError(f"run {k}: vint started {r['vint0_mv']:g} mV off vmid")
        if r["up_ps"] <= 0 or r["dn_ps"] <= 0:
            raise PfdGainError(f"run {k}: a width is not positive (up {r['up_ps']:g}, "
                               f"dn {r['dn_ps']:g} ps)")
        points[target] = r
    missing = [t for t in TARGETS if t not in points]
    if missing:
        raise PfdGainError(f"no run at target(s) {missing} ps (runs printed: {sorted(runs)})")
    for pump in ("qi", "qp"):
        full = max(max(abs(p[pump + "5_fc"]), abs(p[pump + "6_fc"])) for p in points.values())
        for t, p in points.items():
            a, b = p[pump + "5_fc"], p[pump + "6_fc"]
            if abs(a - b) > SETTLE_FRACTION * full:
                raise PfdGainError(f"{pump} at {t} ps: cycles 5 and 6 give {a:g} and {b:g} fC, "
                                   f"more than {100 * SETTLE_FRACTION:g} % of {full:g} fC apart "
                                   "(not settled)")
    return {t: {"dt": p["dt_ps"], "qi": 0.5 * (p["qi5_fc"] + p["qi6_fc"]),
                "qp": 0.5 * (p["qp5_fc"] + p["qp6_fc"]), "up": p["up_ps"], "dn": p["dn_ps"]}
            for t, p in points.items()}


def slope(points, pump: str, a: int, b: int) -> float:
    """Charge per ps between targets a and b, in uA (fC/ps x 1000)."""
    pa, pb = points[a], points[b]
    if pb["dt"] <= pa["dt"]:
        raise PfdGainError(f"offsets out of order: {a} ps measured at {pa['dt']:g}, "
                           f"{b} ps at {pb['dt']:g}")
    return 1e3 * (pb[pump] - pa[pump]) / (pb["dt"] - pa["dt"])


def pump_figures(points, pump: str) -> dict[str, float]:
    far_dn = slope(points, pump, -400, -100)
    far_up = slope(points, pump, 100, 400)
    if far_dn <= 0 or far_up <= 0:
        raise PfdGainError(f"{pump}: a far gain is not positive ({far_dn:g} uA at -400 ... "
                           f"-100 ps, {far_up:g} uA at 100 ... 400 ps)")
    far = 0.5 * (far_dn + far_up)
    near = slope(points, pump, -50, 50)
    segs = [slope(points, pump, a, b) / far for a, b in ((-50, -25), (-25, 0), (0, 25), (25, 50))]
    return {"gain_ratio": near / far,
            "ratio_dn": slope(points, pump, -50, 0) / far,
            "ratio_up": slope(points, pump, 0, 50) / far,
            "ratio_max": max(segs), "ratio_min": min(segs),
            "far_ua": far, "far_dn_ua": far_dn, "far_up_ua": far_up, "near_ua": near}


def figures(text: str) -> dict[str, float]:
    read_once(text)
    points = read_points(text)
    figs: dict[str, float] = {}
    for pump, name in (("qi", "int"), ("qp", "prop")):
        for key, value in pump_figures(points, pump).items():
            figs[f"pfdgain_{name}_{key}"] = value
    diff = {t: p["up"] - p["dn"] for t, p in points.items()}
    figs["pfdgain_pfd_gain_ratio"] = (diff[50] - diff[-50]) / (points[50]["dt"] - points[-50]["dt"])
    figs["pfdgain_pfd_step_ps"] = ((diff[400] - points[400]["dt"])
                                   - (diff[-400] - points[-400]["dt"]))
    for t in TARGETS:
        p = points[t]
        for key, unit in (("dt", "ps"), ("qi", "fc"), ("qp", "fc"), ("up", "ps"), ("dn", "ps")):
            figs[f"pfdgain_at_{tag(t)}_{key}_{unit}"] = p[key]
    return figs


def main() -> int:
    return pm.post_main("pfdgainmeas", figures, (PfdGainError,))


if __name__ == "__main__":
    sys.exit(main())
