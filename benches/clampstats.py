#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------
# clampstats: cp_int's clamp levels over a set of block runs (nominal and mismatch samples),
# the low clamp's offset under vcal_lo, and the lowest lock point against them
# ---------------------------------------------------------------------------------------------
"""cp_int's clamp levels from the runs of benches/blocks/cp_int_clamp.sp, corner by corner.

A set is a folder holding one run folder a corner and sample, as benches/sim_block.sh names
them with --out: CORNER_TEMP (no mismatch) and CORNER_TEMP_seedN (the kit's mismatch, seed N),
each with its run.log. For every corner of the set it prints, for each of STATS:
  nominal   the run without mismatch
  mean      over the seeds 1 ... S
  sigma     their standard deviation (n - 1)
  worst     the one nearest the lock points: the lowest delta_mv (the clamp's offset under
            vcal_lo), the highest clamp_lo_v, the lowest of a high clamp's figure; none for the
            others
and the criterion: delta_mv's mean - 3 sigma > 0 (the clamp never above vcal_lo, the band
search's low preset, over the mismatch), printed as delta_3sigma_mv with met or NOT MET.
With --params (model parameter sets: the model's fitted tables, docs/runs/params_*.json, or
tb/params/*.json) it adds, for the corner whose set has the same corner and temperature, the
lowest lock point: the band that the band search (model.cal.band_search on the model's counts
at the set's own vmid, vcal_lo and vcal_hi, model.rows.count: the tuning table alone) keeps for
N = 8 (400 MHz), whether that band has the search's 10 % margin (model.cal.has_margin) or was
kept by its fallback, the vint at which it runs 400 MHz with vp at rest on vint
(model.params.Params.vint_for), and
  above_cal_mv     lock point - vcal_lo (the set's): what the band search's margin gives
  above_clamp_mv   above_cal_mv + delta's mean - 3 sigma: the lock point over the clamp's
                   3-sigma-high level, the clamp following vcal_lo
  need_mv          10 % of (vcal_hi - vcal_lo) from the same set: the band search's margin in
                   vint, about
A set without a preset trajectory (the fitted tables of runs before the preset bench) is read
with it null, as a partial set: the lock point uses only the tuning table and the levels.
A run folder without its run.log, a figure missing from a log or not a number, a run whose
deck refused its operating point (op_refused) or its transient (tran_refused), or whose vdd
sinks current, a seed of 1 ... S missing, a corner without its nominal run, or no params file
for a corner asked for is an error (exit 1, with the reason); nothing is skipped unless named with --exclude (a
mismatch run whose failure has been read and written down), and the output names it.
  python3 benches/clampstats.py [--seeds 8] [--params docs/runs/params_*.json]
                                [--exclude CORNER_TEMP_seedN ...] SETDIR
"""
from __future__ import annotations

import argparse
import json
import math
import re
import statistics
import sys
from pathlib import Path

FIGURES = ("clamp_lo_v", "delta_mv", "rd_drop_mv", "clamp_lo_off_mv", "vcal_lo_v", "clamp_hi_v",
           "clamp_hi_off_mv", "ibi_ua", "idd_ua")
STATS = ("delta_mv", "clamp_lo_v", "rd_drop_mv", "clamp_lo_off_mv", "vcal_lo_v", "clamp_hi_v",
         "clamp_hi_off_mv", "ibi_ua")
# the worst of a figure: the highest (True), the lowest (False) or none (None)
HIGH_IS_WORST = {"delta_mv": False, "clamp_lo_v": True, "rd_drop_mv": None,
                 "clamp_lo_off_mv": None, "vcal_lo_v": None, "clamp_hi_v": False,
                 "clamp_hi_off_mv": False, "ibi_ua": None}
RUN = re.compile(r"^(tt|ss|ff)_(-?\d+)(?:_seed([1-9]\d*))?$")
LINE = re.compile(r"^\s*([a-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
CHANNEL_N = 8            # the lowest channel: 400 MHz = 8 x 50 MHz
MARGIN_SHARE = 0.10      # the band search's margin: 10 % of the span (cal.has_margin)


class ClampError(ValueError):
    pass


def read_log(text: str, where: str = "run.log") -> dict:
    """The deck's figures (FIGURES) from one run.log's text."""
    found = {}
    for line in text.splitlines():
        if re.match(r"^\s*op_refused\s*=", line):
            raise ClampError(f"{where}: the deck refused its operating point (op_refused)")
        if re.match(r"^\s*tran_refused\s*=", line):
            raise ClampError(f"{where}: the deck refused its transient: cp_int's reference "
                             f"left the rails (tran_refused)")
        m = LINE.match(line)
        if m and m.group(1) in FIGURES:
            try:
                v = float(m.group(2))
            except ValueError:
                raise ClampError(f"{where}: {m.group(1)} is not a number: {m.group(2)!r}")
            if not math.isfinite(v):
                raise ClampError(f"{where}: {m.group(1)} is not finite: {m.group(2)!r}")
            found[m.group(1)] = v
    missing = [k for k in FIGURES if k not in found]
    if missing:
        raise ClampError(f"{where}: no {', '.join(missing)} (the run did not finish its measures)")
    if found["idd_ua"] <= 0:
        raise ClampError(f"{where}: vdd sinks current at the operating point (idd_ua "
                         f"{found['idd_ua']:g}): a solution outside the supplies")
    if found["ibi_ua"] <= 0:
        raise ClampError(f"{where}: ibi_ua {found['ibi_ua']:g} is not a current into cp_int")
    return found


def read_set(setdir: Path, seeds: int, exclude=()) -> dict:
    """{(corner, temp): {"nominal": figs, "samples": [figs of the seeds 1 ... seeds that are
    not excluded]}}. exclude names mismatch runs (CORNER_TEMP_seedN) left out by hand: each
    must be a run folder of the set, and a nominal run cannot be left out."""
    if not setdir.is_dir():
        raise ClampError(f"{setdir}: no such folder")
    for name in exclude:
        m = RUN.match(name)
        if not m or not m.group(3):
            raise ClampError(f"--exclude {name}: not a mismatch run's name (CORNER_TEMP_seedN)")
        if not (setdir / name).is_dir():
            raise ClampError(f"--exclude {name}: no such run in {setdir}")
    runs: dict = {}
    for d in sorted(setdir.iterdir()):
        m = RUN.match(d.name)
        if not d.is_dir() or not m:
            continue
        key = (m.group(1), int(m.group(2)))
        if d.name in exclude:
            runs.setdefault(key, {})[int(m.group(3))] = None
            continue
        log = d / "run.log"
        if not log.is_file():
            raise ClampError(f"{d}: no run.log")
        seed = int(m.group(3)) if m.group(3) else 0
        runs.setdefault(key, {})[seed] = read_log(log.read_text(errors="replace"), str(log))
    if not runs:
        raise ClampError(f"{setdir}: no run folders (CORNER_TEMP[_seedN])")
    out = {}
    for key, by_seed in runs.items():
        if 0 not in by_seed:
            raise ClampError(f"{setdir}: {key[0]} {key[1]} C has no nominal run")
        missing = [s for s in range(1, seeds + 1) if s not in by_seed]
        if missing:
            raise ClampError(f"{setdir}: {key[0]} {key[1]} C lacks seed(s) {missing}")
        out[key] = {"nominal": by_seed[0],
                    "samples": [by_seed[s] for s in range(1, seeds + 1) if by_seed[s] is not None]}
    return out


def stats(corner_runs: dict) -> dict:
    """{figure: {"nominal", "mean", "sigma", "worst"}} for one corner."""
    res = {}
    for k in STATS:
        xs = [s[k] for s in corner_runs["samples"]]
        if len(xs) < 2:
            raise ClampError("at least two mismatch samples are needed for a sigma")
        hw = HIGH_IS_WORST[k]
        res[k] = {"nominal": corner_runs["nominal"][k], "mean": statistics.fmean(xs),
                  "sigma": statistics.stdev(xs),
                  "worst": None if hw is None else max(xs) if hw else min(xs)}
    return res


def delta_3sigma_mv(s: dict) -> float:
    """delta's mean less 3 sigma (mV): the criterion wants it above 0."""
    d = s["delta_mv"]
    return d["mean"] - 3 * d["sigma"]


def _model_on_path() -> None:
    root = Path(__file__).resolve().parents[1]
    if str(root) not in sys.path:
        sys.path.insert(0, str(root))


def load_params(params_path: Path):
    """A model parameter set; one without the preset trajectory (written before that field
    existed) is read with it null, as a partial set."""
    _model_on_path()
    from model.params import Params, ParamsError
    try:
        d = json.loads(Path(params_path).read_text())
    except OSError as e:
        raise ClampError(f"{params_path}: cannot be read ({e.strerror})")
    except json.JSONDecodeError as e:
        raise ClampError(f"{params_path}: not JSON ({e})")
    if isinstance(d, dict) and "preset" not in d:
        d["preset"] = None
    try:
        return Params.from_dict(d)
    except ParamsError as e:
        raise ClampError(f"{params_path}: {e}")


def lock_point(params_path: Path) -> dict:
    """The band the band search keeps for N = 8, whether it has the search's margin, and the
    vint of 400 MHz in it (the model's tuning table)."""
    _model_on_path()
    from model import cal, rows
    p = load_params(params_path)
    preset = {"vmid": p.vmid, "lo": p.vcal_lo, "hi": p.vcal_hi}
    r = cal.band_search(lambda band, pr: rows.count(p, band, CHANNEL_N, preset[pr]))
    if r.fail:
        raise ClampError(f"{params_path}: the band search fails for N = {CHANNEL_N} (cause {r.cause})")
    v = p.vint_for(r.band, CHANNEL_N * p.fref)
    if v is None:
        raise ClampError(f"{params_path}: band {r.band} does not reach {CHANNEL_N * p.fref / 1e6:g} MHz")
    margin = cal.has_margin(rows.count(p, r.band, CHANNEL_N, p.vcal_lo),
                            rows.count(p, r.band, CHANNEL_N, p.vcal_hi))
    return {"corner": p.corner, "temp": float(p.temp), "band": r.band, "lock_v": v,
            "search_margin": margin, "vcal_lo": p.vcal_lo,
            "above_cal_mv": 1000 * (v - p.vcal_lo),
            "need_mv": 1000 * MARGIN_SHARE * (p.vcal_hi - p.vcal_lo)}


def above_clamp_mv(lp: dict, s: dict) -> float:
    """The lock point over the low clamp's 3-sigma-high level (vcal_lo - delta's mean + 3
    sigma), in mV."""
    return lp["above_cal_mv"] + delta_3sigma_mv(s)


ORDER = [("tt", 27), ("ss", 125), ("ff", -40), ("ss", -40), ("ff", 125)]


def report(setdir: Path, seeds: int, params: list, exclude=()) -> str:
    data = read_set(setdir, seeds, exclude)
    locks = {}
    for pp in params:
        lp = lock_point(Path(pp))
        locks[(lp["corner"], round(lp["temp"]))] = lp
    keys = sorted(data, key=lambda k: ORDER.index(k) if k in ORDER else len(ORDER))
    out = [f"set {setdir}: nominal and {seeds} mismatch samples a corner"]
    if exclude:
        out.append(f"left out by hand: {', '.join(sorted(exclude))}")
    for key in keys:
        s = stats(data[key])
        n = len(data[key]["samples"])
        out.append(f"{key[0]} {key[1]} C" + ("" if n == seeds else f" ({n} of {seeds} samples)"))
        for k in STATS:
            f = s[k]
            worst = "" if f["worst"] is None else f"  worst {f['worst']:.4f}"
            out.append(f"  {k:16s} nominal {f['nominal']:.4f}  mean {f['mean']:.4f}  "
                       f"sigma {f['sigma']:.4f}{worst}")
        d3 = delta_3sigma_mv(s)
        out.append(f"  delta_3sigma_mv  {d3:.2f} ({'met' if d3 > 0 else 'NOT MET'}: mean - 3 sigma > 0)")
        if params:
            if key not in locks:
                raise ClampError(f"no params file for {key[0]} {key[1]} C")
            lp = locks[key]
            out.append(f"  lock_400mhz_v    {lp['lock_v']:.4f} (band {lp['band']}, "
                       f"{'with the search margin' if lp['search_margin'] else 'kept by the fallback'})"
                       f"  above_cal_mv {lp['above_cal_mv']:.1f}  above_clamp_mv "
                       f"{above_clamp_mv(lp, s):.1f}  need_mv {lp['need_mv']:.1f}")
    return "\n".join(out)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("setdir", type=Path)
    ap.add_argument("--seeds", type=int, default=8)
    ap.add_argument("--params", nargs="*", default=[])
    ap.add_argument("--exclude", nargs="*", default=[],
                    help="mismatch runs (CORNER_TEMP_seedN) left out, each named in the output")
    a = ap.parse_args(argv)
    try:
        print(report(a.setdir, a.seeds, a.params, tuple(a.exclude)))
    except ClampError as e:
        print(f"clampstats: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
