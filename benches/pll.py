#!/usr/bin/env python3
"""The one script of the model and loop benches (signoff/pll.toml, command benches with every
leaf block in `cell`), at one corner:

    python3 benches/pll.py --bench model
        blockfit_<c>: the transistor block benches through $SIGNOFF_HEADER and
        $SIGNOFF_NETLIST (tuning table of every band with vp stepped about vint, pump currents
        per trim code and direction, calibration-mode steps vp - vret (vret: Rp || Cp's return,
        vint_buf's copy of vint), PFD reset delay, divider latency and first edge, ctl_comp's
        pole, the hold bench, the wake bench and the preset run: benches/blockfit.py), the
        fit, then the loop model (model/): bw_min_mhz, bw_max_mhz, pm_min_deg over every
        channel N = 8 … 16 at the band the logic's band search keeps for it (its counts over
        vint's preset trajectory), after the logic's trim; the band search's margins
        (unjudged); wake_relock_us (1 ms of standby, then the wake sequence); at the typical
        corner also jitter_rms_ps, the estimate from the impulse sensitivity function and .noise
        (benches/jitter.py) with its table of contributions by source.
    python3 benches/pll.py --bench loop [--model]
        the corner's transistor runs (benches/loop.py: supply ramp, characterisation, the
        settling run until settled beside the drift runs that preset the step run, the step run
        in lock with its 1 ns reference step); with --model (as signoff/pll.toml runs it), the
        loop bench's own block runs beside its closed runs (pumps, filter, PFD, divider,
        ctl_comp: blockfit's decks and measurements, in its own folder blocks/), and the model
        on the same phase step from a partial parameter set of the loop bench's own (the lock
        band's tuning near the lock point: Kvi from the drift runs' secant (or the
        characterisation's where the secant's lies out of bounds, as noted), the parabola in
        dvp = vp - vint from the characterisation's refine run (vp stepped about vint); the
        model's Loop started with dvp0 = 0; no tuning table, hold, wake, preset or divider limit:
        the step needs none): model_error_pct, the rms difference of the two responses to the step
        (each less its pre-step mean) as a share of the transistors' rms response. At tt also
        the small-step pair beside the step run (the same start, one run with every reference
        edge 20 ps later, one without; the response their difference cycle by cycle):
        small_step_corrected5_pct, and with --model small_step_error_pct, the same share
        against the model's answer to the same delay (its own runs with and without it,
        differenced alike). The loop
        bench reads nothing that the model bench measures: each bench measures what its own
        rows need, in its own run folder.

Every figure says its source (model or schematic) and its run. The script exits non-zero when
a simulation fails or a figure cannot be measured.
"""
from __future__ import annotations

import argparse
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


def run_fit(env: dict, folder: Path, nice: int = lb.BACKGROUND_NICE) -> tuple[dict, list[str]]:
    """The block benches and the fit in their own folder; returns the parameters and what
    the fit printed (kept, so that a fit beside the loop's runs does not interleave)."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    lines: list[str] = []
    params = blockfit.fit(dict(env, dir=folder), folder, report=lines.append, nice=nice)
    (folder / "params.json").write_text(json.dumps(params, indent=1))
    return params, lines


def jitter_800(env: dict, folder: Path, p: Params, rows: dict,
               nice: int = lb.BACKGROUND_NICE) -> tuple[float, list[str]]:
    import jitter  # noqa: E402  (ngspice decks of its own; imported only where it runs)
    jitter.NICE[0] = nice
    kept = rows["kept"][N_JITTER]
    case = next(c for c in rows["table"] if c["ndiv"] == N_JITTER and c["kept"])
    lv = loop_values(p, kept["band"], N_JITTER, case["vint"], case["code"])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    res = jitter.jitter(dict(env, dir=folder, vint=case["vint"], f_osc=N_JITTER * p.fref),
                        folder, lv)
    # the phase noise by source as a plot in the run folder (tools/plots.py copies the sign-off
    # run's into docs/plots/)
    jitter.plot_phase_noise(res, folder / "phase_noise_tt.png",
                            f"Phase noise by source, {env['corner']}, 800 MHz: estimate from .noise "
                            f"and the ISF, {pm.netlist_source()}\n(model bench, runs "
                            + ", ".join(res["runs"]) + ")")
    lines = [n if n.startswith("#") else f"# {n}" for n in res["notes"]]
    lines += [f"# jitter by source (ps rms): {name} {v:.2f}" for name, v in res["table"].items()]
    return float(res["jitter_rms_ps"]), lines


def jitter_corner(env: dict) -> bool:
    temp = env["temp"]
    return env["corner"] == "tt" and (math.isnan(temp) or abs(temp - TYPICAL_TEMP) < 0.5)


def model_bench(env: dict) -> int:
    folder = env["dir"]
    c = env["corner"]
    # at the jitter's corner the fit and the jitter's runs go at the normal priority: the
    # jitter's chain of runs (about 25 CPU-minutes, one after another) starts only once the fit
    # has ended (docs/failures/ci-time.md)
    at_jitter_corner = jitter_corner(env)
    nice = 0 if at_jitter_corner else lb.BACKGROUND_NICE
    params, lines = run_fit(env, folder / "blockfit", nice=nice)
    print("\n".join(lines))
    p = Params.from_dict(params)
    rows = model_rows(p, wake=True)
    print("# " + format_rows(rows).replace("\n", "\n# "))
    print(f"# bw_min_mhz, bw_max_mhz, pm_min_deg, wake_relock_us: source model, fitted in "
          f"blockfit_{c} (runs {', '.join(p.runs)})")
    for k in ("bw_min_mhz", "bw_max_mhz", "pm_min_deg", "wake_relock_us"):
        print(f"{k} = {rows[k]:.6g}")
    # the preset run from power-up (blockfit.preset_report): vint's figures from the run, the
    # counts from the tuning table just fitted, over the run's vint
    pre = [r for r in p.runs if r.startswith("preset_")]
    if len(pre) != 1:
        raise PllBenchError(f"model: the fit names {len(pre)} preset runs, not one")
    plines, pfig, psrc = blockfit.preset_report(folder / "blockfit", pre[0], p,
                                                fitted_in=f"blockfit_{c}")
    print("\n".join(plines))
    for k, v in pfig.items():
        print(f"# {k}: source {psrc[k]}")
        print(f"{k} = {v:.6g}")
    if at_jitter_corner:
        jit, jlines = jitter_800(env, folder / "jitter", p, rows, nice=0)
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
    # dvp0 = 0: vp at rest on vint, where the partial table puts 800 MHz (loop_params); the
    # model's own steady dvp comes within Rp Cp (21 ns), long before the step
    err = np.asarray(step_response(p, lb.NDIV, band, trim, vint0, 0.0, lb.STEP, steady,
                                   trans_step.size), float)
    mod_step = err[steady:] - np.mean(err[:steady])
    tr_step = trans_step - np.mean(trans_steady)
    if mod_step.size != tr_step.size or np.any(~np.isfinite(mod_step)) or np.any(~np.isfinite(tr_step)):
        raise PllBenchError("model comparison: the responses do not line up or hold no number")
    rms_t = float(np.sqrt(np.mean(tr_step ** 2)))
    if rms_t <= 0:
        raise PllBenchError("model comparison: the transistors' response is zero")
    return float(np.sqrt(np.mean((mod_step - tr_step) ** 2)) / rms_t * 100), mod_step, tr_step


def small_step_error_pct(p: Params, small: dict) -> tuple[float, np.ndarray, np.ndarray, float]:
    """The model's and the transistors' responses to the same small reference delay
    (lb.SMALL_STEP from comparison small["steady"] on; small: the loop bench's small-step pair,
    lb.small_step_runs): the model's, as the transistors', the difference of a run with the
    delay and one without from the same start, cycle by cycle, less its pre-step mean
    (lb.small_step_response); the model started as model_error_pct's. Returns the rms
    difference as a share of the transistors' rms response (lb.error_share_pct), the model's
    and the transistors' responses and the model's share corrected after lb.SMALL_AT cycles."""
    tr = np.asarray(small["response_s"], float)
    steady = int(small["steady"])
    band, trim = int(small["band"]), int(small["trim"])
    vint0 = p.vint_for(band, lb.NDIV * p.fref)
    if vint0 is None:
        raise PllBenchError(f"model: band {band} does not reach {lb.NDIV * p.fref / 1e6:.0f} MHz")
    runs = [np.asarray(step_response(p, lb.NDIV, band, trim, vint0, 0.0, -d, steady, tr.size), float)
            for d in (0.0, float(small["step_s"]))]
    mod = lb.small_step_response(runs[0], runs[1], steady, tr.size, step=float(small["step_s"]))
    mod_r = mod["response_s"]
    return (lb.error_share_pct(mod_r, tr), mod_r, tr, pm.correction_pct(mod_r, lb.SMALL_AT))


MODEL_DVINT = 0.05       # the loop bench's partial tuning table: vint points this far either
                         # side of the lock point (the step moves vint by under 1 mV)


def loop_blocks(env: dict, folder: Path, ch: dict, ramp_state: dict) -> dict:
    """The loop bench's own block runs for the model's answer to its step, in its own folder
    (one after another, at the background priority: no closed run waits for them): pumps
    (cp_prop per trim code and direction, cp_int, the calibration steps, the bias's levels,
    cp_int's clamps), filter (Rp, Cp, Cint), PFD (reset delay), divider (first edge and
    latency) and ctl_comp's pole at the lock point (blockfit's decks and measurements)."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    blockfit.RAMP_STATE = ramp_state          # the starting guesses: this bench's own ramp
    c = blockfit.tag(env)
    n = {k: f"{k}_{c}" for k in ("pumps", "filter", "pfd", "div", "ctl")}
    decks = [(n["pumps"], blockfit.pumps_deck(env, n["pumps"])),
             (n["filter"], blockfit.filter_deck(env, n["filter"])),
             (n["pfd"], blockfit.pfd_deck(env, n["pfd"])),
             (n["div"], blockfit.div_deck(env, n["div"])),
             (n["ctl"], blockfit.ctl_deck(env, n["ctl"], ch["band"], ch["vint"]))]
    logs = {}
    for name, deck in decks:
        try:
            logs[name] = lb.run_ngspice(folder, name, deck, nice=lb.BACKGROUND_NICE)
        except lb.BenchError as exc:
            raise blockfit.FitError(str(exc)) from exc
    notes: list[str] = []
    vdd = env["vdd"]
    values = {**blockfit.measure_pumps(folder, n["pumps"], logs[n["pumps"]], notes),
              **blockfit.measure_filter(n["filter"], logs[n["filter"]], notes),
              "t_reset_s": blockfit.measure_pfd(folder, n["pfd"], vdd, notes),
              "tau_ctl_s": blockfit.measure_ctl(n["ctl"], logs[n["ctl"]], notes)}
    values["div_first_cycles"], values["t_div_s"] = blockfit.measure_div(folder, n["div"], vdd, notes)
    return {"values": values, "notes": notes, "runs": [name for name, _ in decks]}


def loop_params(env: dict, ch: dict, step: dict, blocks: dict) -> dict:
    """The loop bench's partial parameter set (model/params.py): the lock band's tuning near
    the lock point, linear in vint with the step's Kvi (the drift runs' secant on the closed
    loop's own runs, or the characterisation's: step["kvi_source"]; taken at fixed dvp, so
    vp's ride on vint is in it), and in dvp = vp - vint the
    parabola through the characterisation's refine run at dvp = -DVP, 0, +DVP (vp stepped
    about vint; 800 MHz at the step run's vint and dvp = 0); the block values of loop_blocks.
    No other band, no hold, wake, preset or divider limit (null): the step response needs
    none of them."""
    f_lo, f_0, f_hi = ch["f_vp"]
    h = lb.DVP
    a, b = (f_hi - f_lo) / (2 * h), (f_hi - 2 * f_0 + f_lo) / (2 * h * h)
    v0 = float(step["vint_v"])
    vints = [v0 - MODEL_DVINT, v0, v0 + MODEL_DVINT]
    f800 = lb.NDIV * lb.FREF
    row = [[f800 + step["kvi"] * (v - v0) + a * d + b * d * d for d in (-h, 0.0, h)] for v in vints]
    table = [None] * blockfit.BANDS
    table[ch["band"]] = row
    return {"corner": env["corner"], "vdd": env["vdd"], "temp": float(env["temp"]),
            "runs": [f"char_{env['corner']}_refine{ch['refine_runs'] - 1}", "drift runs"] + blocks["runs"],
            "fref": lb.FREF, **blocks["values"],
            "tuning": {"vint": vints, "dvp": [-h, 0.0, h], "f_hz": table},
            "div_fmax_hz": None, "droop_v_per_s": None, "wake": None, "preset": None,
            "vint_powerup_v": None,
            "note": "partial: the loop bench's own characterisation for its step"}


def loop_bench(env: dict, form: str, with_model: bool = False) -> int:
    """The loop bench's transistor runs; with_model also runs the loop bench's own block runs
    beside the closed runs and prints model_error_pct (CI runs it so). At tt in the two-run
    form also the small-step pair (lb.small_step_runs): small_step_corrected5_pct and, with
    the model, small_step_error_pct (small_step_error_pct). Block runs that fail leave the
    model's figures unprinted and the transistors' figures standing."""
    folder = env["dir"]
    c = env["corner"]
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    small_corner = form == "two-run" and lb.small_step_corner(env)
    model_figures = ["model_error_pct"] + (["small_step_error_pct"] if small_corner else [])
    figures = (list(lb.FIGURES) + (model_figures if with_model else [])
               + (list(lb.SMALL_FIGURES) if small_corner else []))
    jobs = []
    with ThreadPoolExecutor(max_workers=1) as pool:
        # the block runs start with the closed runs, once the characterisation has given the
        # lock point (ctl_comp's pole is taken there)
        start = (lambda ch, ramp_state: jobs.append(
            pool.submit(loop_blocks, env, folder / "blocks", ch, ramp_state))) if with_model else None
        fig, src, notes, step = lb.run_bench(env, folder, form, start)
        blocks, lines = None, []
        if jobs:
            try:
                blocks = jobs[0].result()
                lines = blocks["notes"]
            except (blockfit.FitError, lb.BenchError, pm.MeasureError) as exc:
                # the transistors' rows stand on their own; only model_error_pct goes unprinted
                lines = [f"# {', '.join(model_figures)}: not printed, the block runs beside the loop "
                         f"failed: {exc}"]
    print("\n".join(notes))
    if lines:
        print("\n".join(lines))
    small = step.get("small") if step is not None else None
    p = None
    if blocks is not None and step is not None and (step.get("started_in_lock") or small):
        p = Params.from_dict(loop_params(env, step["char"], step, blocks))
        kvi_source = step.get("kvi_source", "the drift runs' secant")
        print(f"# model for {step['run']}: band {step['band']}, Kvi {step['kvi'] / 1e6:.0f} MHz/V "
              f"({kvi_source}), "
              f"Kvp {p.kvp(step['band'], float(step['vint_v'])) / 1e6:.0f} MHz/V "
              f"(char refine run), Ip at code {step['trim']} {p.ip(step['trim'], 'up') * 1e6:.1f} / "
              f"{p.ip(step['trim'], 'dn') * 1e6:.1f} uA, Ii {p.ii_up_a * 1e6:.2f} / {p.ii_dn_a * 1e6:.2f} uA, "
              f"Rp {p.rp_ohm / 1e3:.3f} kohm, Cp {p.cp_f * 1e12:.3f} pF, Cint {p.cint_f * 1e12:.2f} pF, "
              f"reset {p.t_reset_s * 1e12:.0f} ps, ctl_comp {p.tau_ctl_s * 1e12:.0f} ps (runs "
              f"{', '.join(p.runs)})")
    if p is not None and step.get("started_in_lock"):
        err_pct, mod, tr = model_error_pct(p, step)
        print(f"# model against {step['run']}: response to the 1 ns step by reference cycle (ps), "
              f"transistors {lb.errors_line(list(tr))}; model {lb.errors_line(list(mod))}")
        fig["model_error_pct"] = err_pct
        src["model_error_pct"] = f"{step['run']} and the model on the loop bench's own block runs"
    elif blocks is not None and step is not None:
        print(f"# model_error_pct: not printed, {step['run']} did not start in lock")
    if p is not None and small:
        runs = f"{small['delayed']['run']} less {small['plain']['run']}"
        try:
            sm_pct, sm_mod, sm_tr, sm_mod5 = small_step_error_pct(p, small)
        except (PllBenchError, LoopModelError, pm.MeasureError) as exc:
            # the other rows stand on their own; only small_step_error_pct goes unprinted
            print(f"# small_step_error_pct: not printed, the model's answer failed: {exc}")
        else:
            ps = lambda r: " ".join(f"{e * 1e12:.1f}" for e in r)  # noqa: E731
            print(f"# model against {runs}: response to the reference delayed by "
                  f"{small['step_s'] * 1e12:.0f} ps, each less its pre-step mean, by reference "
                  f"cycle from the first delayed comparison (ps): transistors {ps(sm_tr)}; "
                  f"model {ps(sm_mod)} (the model's own runs with and without the delay, "
                  f"differenced as the transistors')")
            print(f"# share of the delay corrected after {lb.SMALL_AT} cycles: transistors "
                  f"{small['corrected_pct']:.1f} % (small_step_corrected5_pct), model "
                  f"{sm_mod5:.1f} % (small_step_model_corrected5_pct, unjudged)")
            fig["small_step_error_pct"] = sm_pct
            src["small_step_error_pct"] = f"{runs} and the model on the loop bench's own block runs"
    elif small_corner and with_model and blocks is not None and step is not None:
        print("# small_step_error_pct: not printed, the small-step pair gave no response "
              "(see its notes)")
    for k in figures:
        if k in fig:
            print(f"# {k} from run {src[k]}")
            print(f"{k} = {fig[k]:.6g}")
    print(lb.times_note())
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
