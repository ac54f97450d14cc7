#!/usr/bin/env python3
"""The one script of the model and loop benches (signoff/pll.toml, command benches with every
leaf block in `cell`), at one corner:

    python3 benches/pll.py --bench model
        blockfit_<c>: the transistor block benches through $SIGNOFF_HEADER and
        $SIGNOFF_NETLIST (tuning table of every band with vp steps, pump currents per trim code
        and direction, calibration-mode vp steps, PFD reset delay, divider latency and first
        edge, ctl_comp's pole, the hold bench and the wake bench: benches/blockfit.py), the
        fit, then the loop model (model/): bw_min_mhz, bw_max_mhz, pm_min_deg over every
        channel N = 8 … 16 at the band the logic's band search keeps for it, after the logic's
        trim; wake_relock_us (1 ms of standby, then the wake sequence); at the typical corner
        also jitter_rms_ps, the estimate from the impulse sensitivity function and .noise
        (benches/jitter.py) with its table of contributions by source.
    python3 benches/pll.py --bench loop [--model]
        the corner's transistor runs (benches/loop.py: supply ramp, characterisation, the
        settling run until settled, the drift runs that preset the step run, the step run in
        lock with its 1 ns reference step); with --model (as signoff/pll.toml runs it), beside
        the closed runs, the same block benches and fit, then the model on the same phase step
        from its own lock point: model_error_pct, the rms difference of the two responses to
        the step (each less its pre-step mean) as a share of the transistors' rms response.
        In one sign-off run the model and loop benches at a corner share one fit (shared_fit:
        the same header, cells and code give the same fit; the first bench runs it, the other
        takes it from <out>/spec/fits).

Every figure says its source (model or schematic) and its run. The script exits non-zero when
a simulation fails or a figure cannot be measured.
"""
from __future__ import annotations

import argparse
import fcntl
import hashlib
import json
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import blockfit  # noqa: E402
import loop as lb  # noqa: E402
import pllmeas as pm  # noqa: E402
from model import linear as ml  # noqa: E402
from model.loop import LoopModelError, step_response  # noqa: E402
from model.params import Params, ParamsError  # noqa: E402
from model.rows import RowsError, format_rows, loop_values, model_rows  # noqa: E402

TYPICAL_TEMP = 27.0          # the jitter row's corner: tt at its own temperature
N_JITTER = 16                # the jitter row: 800 MHz


class PllBenchError(RuntimeError):
    pass


def run_fit(env: dict, folder: Path) -> tuple[dict, list[str]]:
    """The block benches and the fit in their own folder; returns the parameters and what
    the fit printed (kept, so that a fit beside the loop's runs does not interleave)."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    lines: list[str] = []
    params = blockfit.fit(dict(env, dir=folder), folder, report=lines.append)
    (folder / "params.json").write_text(json.dumps(params, indent=1))
    return params, lines


def fit_key(env: dict) -> str:
    """What a fit depends on: the corner's header (kit models, temperature, supply), the leaf
    cells' netlist less its comment lines (the first names the bench that asked for it), the
    corner's settings, and the parents, benches and model that the fit's decks and code read."""
    h = hashlib.sha256()
    h.update(f"{env['corner']} {float(env['vdd'])!r} {float(env['temp'])!r}\n".encode())
    h.update(Path(env["header"]).read_bytes())
    cells = Path(env["netlist"]).read_text()
    h.update("\n".join(ln for ln in cells.splitlines() if not ln.startswith("*")).encode())
    for sub, pattern in (("analog", "*.spice"), ("benches", "*.py"), ("model", "*.py")):
        for f in sorted((ROOT / sub).glob(pattern)):
            h.update(f"{sub}/{f.name}\n".encode())
            h.update(f.read_bytes())
    return h.hexdigest()[:16]


def shared_fit(env: dict, folder: Path) -> tuple[dict, list[str]]:
    """run_fit, once a corner for the benches of one sign-off run: the model and loop benches
    fit the same blocks at the same corner (the same header, cells and code), so the first to
    come runs the fit in its own folder and keeps the result in <out>/spec/fits; the other
    waits for it there and takes it. A fit that failed is kept by no one: the next bench runs
    its own. A bench folder outside signoff's <out>/spec/<bench>/<corner> runs its own fit."""
    bench_dir = Path(env["dir"])
    spec = bench_dir.parent.parent
    if spec.name != "spec":
        return run_fit(env, folder)
    key = fit_key(env)
    store = spec / "fits"
    store.mkdir(parents=True, exist_ok=True)
    kept = store / f"{env['corner']}_{key}.json"
    with open(store / f"{env['corner']}_{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)          # released when the file closes, or the bench ends
        if kept.is_file():
            d = json.loads(kept.read_text())
            return d["params"], d["lines"] + [
                f"# fit at {env['corner']}: the one run by bench {d['bench']} in {d['folder']} "
                f"(same header, cells, parents and code: key {key})"]
        params, lines = run_fit(env, folder)
        kept.write_text(json.dumps({"params": params, "lines": lines,
                                    "bench": bench_dir.parent.name, "folder": str(folder)}))
        return params, lines


def jitter_800(env: dict, folder: Path, p: Params, rows: dict) -> tuple[float, list[str]]:
    import jitter  # noqa: E402  (ngspice decks of its own; imported only where it runs)
    kept = rows["kept"][N_JITTER]
    case = next(c for c in rows["table"] if c["ndiv"] == N_JITTER and c["kept"])
    lv = loop_values(p, kept["band"], N_JITTER, case["vint"], case["code"])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    res = jitter.jitter(dict(env, dir=folder, vint=case["vint"], f_osc=N_JITTER * p.fref),
                        folder, lv)
    lines = [n if n.startswith("#") else f"# {n}" for n in res["notes"]]
    lines += [f"# jitter by source (ps rms): {name} {v:.2f}" for name, v in res["table"].items()]
    return float(res["jitter_rms_ps"]), lines


def model_bench(env: dict) -> int:
    folder = env["dir"]
    c = env["corner"]
    params, lines = shared_fit(env, folder / "blockfit")
    print("\n".join(lines))
    p = Params.from_dict(params)
    rows = model_rows(p, wake=True)
    print("# " + format_rows(rows).replace("\n", "\n# "))
    print(f"# bw_min_mhz, bw_max_mhz, pm_min_deg, wake_relock_us: source model, fitted in "
          f"blockfit_{c} (runs {', '.join(p.runs)})")
    for k in ("bw_min_mhz", "bw_max_mhz", "pm_min_deg", "wake_relock_us"):
        print(f"{k} = {rows[k]:.6g}")
    if c == "tt" and (math.isnan(env["temp"]) or abs(env["temp"] - TYPICAL_TEMP) < 0.5):
        jit, jlines = jitter_800(env, folder / "jitter", p, rows)
        print("\n".join(jlines))
        print("# jitter_rms_ps: source model estimate from .noise and the impulse sensitivity "
              "function (transient devices are silent in ngspice), closed-loop shaping from the "
              f"loop fitted in blockfit_{c}")
        print(f"jitter_rms_ps = {jit:.6g}")
    return 0


def model_error_pct(p: Params, step: dict) -> tuple[float, np.ndarray, np.ndarray]:
    """The model's and the transistors' responses to the same 1 ns reference step, each less
    its mean over the steady cycles before the step, compared over the cycles after it."""
    trans_steady = np.asarray(step["steady_errors_s"], float)
    trans_step = np.asarray(step["step_errors_s"], float)
    steady = trans_steady.size
    band, trim = int(step["band"]), int(step["trim"])
    vint0 = p.vint_for(band, lb.NDIV * p.fref)
    if vint0 is None:
        raise PllBenchError(f"model: band {band} does not reach {lb.NDIV * p.fref / 1e6:.0f} MHz")
    err = np.asarray(step_response(p, lb.NDIV, band, trim, vint0, None, lb.STEP, steady,
                                   trans_step.size), float)
    mod_step = err[steady:] - np.mean(err[:steady])
    tr_step = trans_step - np.mean(trans_steady)
    if mod_step.size != tr_step.size or np.any(~np.isfinite(mod_step)) or np.any(~np.isfinite(tr_step)):
        raise PllBenchError("model comparison: the responses do not line up or hold no number")
    rms_t = float(np.sqrt(np.mean(tr_step ** 2)))
    if rms_t <= 0:
        raise PllBenchError("model comparison: the transistors' response is zero")
    return float(np.sqrt(np.mean((mod_step - tr_step) ** 2)) / rms_t * 100), mod_step, tr_step


def loop_bench(env: dict, form: str, with_model: bool = False) -> int:
    """The loop bench's transistor runs; with_model also runs the block benches and the fit
    beside the closed runs and prints model_error_pct (CI runs it so). A fit that fails leaves
    model_error_pct unprinted and the transistors' figures standing."""
    folder = env["dir"]
    c = env["corner"]
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    figures = list(lb.FIGURES) + (["model_error_pct"] if with_model else [])
    jobs = []
    with ThreadPoolExecutor(max_workers=1) as pool:
        # the fit starts with the closed runs, once the characterisation (and, in CI, most
        # of the other benches) have left the cores; in a sign-off run that also runs the
        # model bench at this corner, shared_fit mostly waits for that bench's fit and takes it
        start_fit = (lambda: jobs.append(pool.submit(shared_fit, env, folder / "blockfit"))) \
            if with_model else None
        fig, src, notes, step = lb.run_bench(env, folder, form, start_fit)
        params, lines = None, []
        if jobs:
            try:
                params, lines = jobs[0].result()
            except (blockfit.FitError, lb.BenchError, pm.MeasureError) as exc:
                # the transistors' rows stand on their own; only model_error_pct goes unprinted
                lines = [f"# model_error_pct: not printed, the fit beside the runs failed: {exc}"]
    print("\n".join(notes))
    if lines:
        print("\n".join(lines))
    if params is not None and step is not None and step.get("started_in_lock"):
        p = Params.from_dict(params)
        err_pct, mod, tr = model_error_pct(p, step)
        print(f"# model against {step['run']}: response to the 1 ns step by reference cycle (ps), "
              f"transistors {lb.errors_line(list(tr))}; model {lb.errors_line(list(mod))}")
        fig["model_error_pct"], src["model_error_pct"] = err_pct, f"{step['run']} and the model fitted in blockfit_{c}"
    elif params is not None and step is not None:
        print(f"# model_error_pct: not printed, {step['run']} did not start in lock")
    for k in figures:
        if k in fig:
            print(f"# {k} from run {src[k]}")
            print(f"{k} = {fig[k]:.6g}")
    missing = [k for k in figures if k not in fig]
    if missing:
        # every simulation ran: a figure whose run did not settle or did not start in lock is
        # left unprinted, so its row fails on its own; the bench fails only where a run fails
        print(f"pll: no figure for {', '.join(missing)} (see the notes above)", file=sys.stderr)
    return 0


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--bench", choices=["model", "loop"], required=True)
    ap.add_argument("--form", choices=["two-run", "full"], default="two-run",
                    help="loop bench: the specification's two-run form (CI) or the full run")
    ap.add_argument("--model", action="store_true",
                    help="loop bench: also fit the model beside the runs and compare it on the step")
    args = ap.parse_args()
    t0 = time.time()
    try:
        env = pm.bench_env(default_temp=math.nan)
        rc = model_bench(env) if args.bench == "model" else loop_bench(env, args.form, args.model)
    except (PllBenchError, ParamsError, RowsError, LoopModelError, ml.LoopError,
            blockfit.FitError if hasattr(blockfit, "FitError") else PllBenchError,
            lb.BenchError, pm.MeasureError) as exc:
        print(f"pll: {exc}", file=sys.stderr)
        return 1
    print(f"# {args.bench} bench: {time.time() - t0:.0f} s wall")
    return rc


if __name__ == "__main__":
    sys.exit(main())
