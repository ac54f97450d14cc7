"""The model's rows at one corner: bandwidth, margin, the Ip the trim must reach, and the wake.

`model_rows(p)` takes fitted parameters (model.params.Params) and returns a dict whose figures
feed the locked rows bandwidth_low (bw_min_mhz), bandwidth_high (bw_max_mhz), phase_margin
(pm_min_deg) and wake (wake_relock_us); every figure here comes from the model.

Cases ("gelhold-synth: architecture", sections "Control" and "Model"; review L7: gains at the
lock point of each band and channel):
  - every band b = 0 … 7 and channel N = 8 … 16 whose lock point, the vint at which
    f(b, vint, 0) = N·fref, lies in vint_min … vint_max;
  - the counts that the logic would get over WINDOW reference cycles,
        count = ⌊WINDOW · f / (N · fref)⌋,
    at the lock point with vp at vint + cal_dvp(NOMINAL_CODE, up / dn) (calibration mode,
    vint held at the lock point), dc = count_up − count_dn, and the logic's own gain trim
    cal.trim_code(dc, NOMINAL_CODE, DCT);
  - the linear loop (model.linear) with Kvp, Kvi the local slopes at the lock point,
    Ip = (Ip_up + Ip_dn)/2 at that code, Ii = (Ii_up + Ii_dn)/2: −3 dB bandwidth, crossover,
    phase margin; and the Ip for a −3 dB bandwidth of BW_TARGET (review L7), as a ratio to
    IP_NOMINAL;
  - the band that the logic's band search keeps for each N (cal.band_search on counts over
    vint's preset trajectory, vp resting on vint: count_over); the rows (bw_min_mhz, bw_max_mhz,
    pm_min_deg, trim_saturated) are taken over these kept cases, every channel at the band
    the logic puts it in; the same figures over every band that reaches a channel are printed
    with the suffix "_all_bands" and judge nothing. A trim beyond the DAC is clamped to its
    nearer end, as the logic does: the rows judge the clamped loop and count the saturated
    cases in trim_saturated.
  - the aim (the architecture's frequency plan, review M1): every band that reaches a channel
    with the band search's margin (its counts at the settled vcal_lo and vcal_hi hold the channel
    with 10 % of their span to spare, cal.band_search step 3), after the trim, inside AIM_BW_MHZ with at
    least AIM_PM_DEG; the table marks those cases and lists the ones that are not
    (aim_misses counts them; no row judges the aim).
  - the band search's margins per channel (search_margins; unjudged): search_room_min_pct,
    lock_above_clamp_min_mv, and the count furthest from its settled value (worst_count).
Wake (architecture, "Control": seq; spec row wake): locked at the kept band and trim, then
standby (cp_en 0, hold 1, pfd_rst 1, div_rst_b 0, ring_on 0) for STANDBY_S, in which vint
droops by droop_v_per_s·STANDBY_S; the wake request turns the ring on (vint steps by
wake.dvint_v, vring dips), waits the regulator's settling (vring back within 1 mV:
vring_tau·ln(dip / 1 mV), at least t_start, in whole reference cycles), releases div_rst_b on
a rising reference edge and pfd_rst, cp_en, hold on the next falling edge; relock is the time
from the wake request to the end of the first LOCK_RUN comparisons in a row with |error| ≤
LOCK_LIMIT, taken at the reference edge of the last of them.
"""
from __future__ import annotations

import math
import sys
import time

import numpy as np

from model import cal
from model import linear as ml
from model.loop import GW, GX, Loop, _Scalar, preset_knee, preset_vint
from model.params import BANDS, Params, ParamsError

DCT = 40                 # the trim's target count difference (register default): fc ≈ 1.24 MHz
BW_TARGET = 1.9e6        # the −3 dB bandwidth the trim aims at (architecture, frequency plan)
IP_NOMINAL = 64e-6       # cp_prop's nominal current (code NOMINAL_CODE)
LOCK_LIMIT = 300e-12     # |phase error| counted as locked (spec rows lock_*, wake)
LOCK_RUN = 32            # reference cycles in a row
STANDBY_S = 1e-3         # the wake row's standby
LOCKED_CYCLES = 100      # wake: cycles in lock before the standby
WAKE_CYCLES = 1000       # comparisons after the wake before the row is a miss (20 µs)
VREG_WITHIN = 1e-3       # vreg settled: vring back within 1 mV (architecture, budgets)
AIM_BW_MHZ = (1.5, 2.5)  # the aim for every band with the band search's margin (review M1) ...
AIM_PM_DEG = 55.0        # ... and its least phase margin


class RowsError(RuntimeError):
    """The rows cannot be made (the logic's algorithms missing, or a model that fails)."""


def _cal(name: str):
    fun = getattr(cal, name, None)
    if fun is None:
        raise RowsError(f"model.cal.{name} is not there: the logic's calibration algorithm "
                        f"that the rows run is not written yet")
    return fun


def count(p: Params, band: int, ndiv: int, vint: float, dvp: float = 0.0) -> int:
    """Divider rising edges in WINDOW reference cycles: ⌊WINDOW·f/(N·fref)⌋, the divider
    counting half the edges above div_fmax (as the edge-by-edge model's overrun stand-in)."""
    f = p.freq(band, vint, dvp)
    if f > p.div_fmax_hz:
        f /= 2
    return math.floor(cal.WINDOW * f / (ndiv * p.fref))


def search_margin(c_lo: int, c_hi: int) -> bool:
    """The band search's margin (cal.band_search, step 3) at the counts at vcal_lo and vcal_hi."""
    return cal.has_margin(c_lo, c_hi)


def aim_misses(cases: list[dict]) -> list[dict]:
    """The cases with the band search's margin whose loop after the trim lies outside
    AIM_BW_MHZ or under AIM_PM_DEG (a case with no figure misses), in the table's order."""
    lo, hi = AIM_BW_MHZ
    out = []
    for c in cases:
        if not c["search_margin"]:
            continue
        bw, pm = c["bw_mhz"], c["pm_deg"]
        if math.isnan(bw) or math.isnan(pm) or not lo <= bw <= hi or pm < AIM_PM_DEG:
            out.append(c)
    return out


COUNT_SUBSTEPS = 512     # Gauss–Legendre sub-intervals of a count window (each side of a knee)


def _rate(p: Params, band: int, vint):
    """The divider's counting rate (Hz) at vint (array), vp on vint: f, halved above div_fmax."""
    f, _ = p.freq_fast(band, vint, np.zeros_like(vint))
    return np.where(f > p.div_fmax_hz, 0.5 * f, f)


def count_over(p: Params, band: int, ndiv: int, key: str, v0: float) -> tuple[int, float, float]:
    """A count as the logic makes it: preset `key` set with vint at v0, cal.SETTLE_CYCLES
    reference cycles of waiting, then WINDOW cycles counted: ⌊phase gained / N⌋, the phase the
    integral of the counting rate over vint's preset trajectory (model.loop.preset_vint). It is
    count()'s figure at the level plus the integral of (rate(vint) − rate(level)), so a vint at
    its level counts exactly as count(). Returns (count, vint at the count's start, at its end)."""
    if p.preset is None:
        raise RowsError("the preset trajectory is not in these parameters")
    level, e = p.preset_level(key), p.preset[key]
    traj = (level, e.slew_up_v_per_s, e.slew_dn_v_per_s, e.tau_s)
    a = cal.SETTLE_CYCLES / p.fref
    b = a + cal.WINDOW / p.fref
    knee = preset_knee(v0, *traj)[1]
    cuts = [a] + ([knee] if a < knee < b else []) + [b]
    g0 = _rate(p, band, np.array([level]))[0]
    excess = 0.0
    for lo, hi in zip(cuts, cuts[1:]):
        h = (hi - lo) / COUNT_SUBSTEPS
        u = lo + (np.arange(COUNT_SUBSTEPS)[:, None] + GX[None, :]) * h
        g = _rate(p, band, preset_vint(v0, *traj, u.ravel())) - g0
        excess += float(np.sum(g.reshape(COUNT_SUBSTEPS, 4) @ GW) * h)
    f = p.freq(band, level)
    if f > p.div_fmax_hz:
        f /= 2
    c = math.floor(cal.WINDOW * f / (ndiv * p.fref) + excess / ndiv)
    return c, float(preset_vint(v0, *traj, a, _Scalar)), float(preset_vint(v0, *traj, b, _Scalar))


def kept_band(p: Params, ndiv: int, log: list | None = None):
    """The logic's band search (cal.band_search) on counts over vint's preset trajectory
    (count_over), vint kept from one count to the next, settled at vmid before the first. With
    log, each count is appended: band, preset, count, the settled count (count() at the
    level), the level, vint before the preset and at the count's start."""
    state = {"v": p.vmid}

    def one(band, preset):
        v0 = state["v"]
        c, v_start, state["v"] = count_over(p, band, ndiv, preset, v0)
        if log is not None:
            level = p.preset_level(preset)
            log.append(dict(ndiv=ndiv, band=band, preset=preset, count=c,
                            settled=count(p, band, ndiv, level), level=level, v0=v0,
                            v_start=v_start))
        return c
    return _cal("band_search")(one)


def search_margins(p: Params, ndiv: int, res, log: list) -> dict:
    """The kept band's margins at channel ndiv: its last counts at vcal_lo and vcal_hi (over
    the trajectory, and settled), the room on each side as a share of the span (cal.has_margin's
    10 % test), the lock point and its height above vint_min (cp_int's low clamp)."""
    mine = [c for c in log if c["ndiv"] == ndiv and c["band"] == res.band]
    lo = [c for c in mine if c["preset"] == "lo"]
    hi = [c for c in mine if c["preset"] == "hi"]
    if res.fail or not lo or not hi:
        raise RowsError(f"N = {ndiv}: the band search kept no band with counts at both presets")
    c_lo, c_hi = lo[-1]["count"], hi[-1]["count"]
    span = c_hi - c_lo
    vlock = p.vint_for(res.band, ndiv * p.fref)
    return dict(ndiv=ndiv, band=res.band, c_lo=c_lo, c_hi=c_hi,
                c_lo_settled=lo[-1]["settled"], c_hi_settled=hi[-1]["settled"],
                room_lo_pct=100.0 * (cal.WINDOW - c_lo) / span if span > 0 else math.nan,
                room_hi_pct=100.0 * (c_hi - cal.WINDOW) / span if span > 0 else math.nan,
                margin=cal.has_margin(c_lo, c_hi),
                vlock=math.nan if vlock is None else vlock,
                above_clamp_mv=math.nan if vlock is None else (vlock - p.vint_min) * 1e3)


def loop_values(p: Params, band: int, ndiv: int, vint: float, code: int) -> ml.LoopValues:
    """The linear loop at a lock point: local gains, the pumps at the trim code."""
    return ml.LoopValues(
        kvp=p.kvp(band, vint), kvi=p.kvi(band, vint),
        ip=0.5 * (p.ip(code, "up") + p.ip(code, "dn")), ii=0.5 * (p.ii_up_a + p.ii_dn_a),
        rp=p.rp_ohm, cp=p.cp_f, cint=p.cint_f, ndiv=ndiv, fref=p.fref, tau_ctl=p.tau_ctl_s)


def case(p: Params, band: int, ndiv: int) -> dict | None:
    """One band and channel after the logic's trim; None when the band does not hold N·fref."""
    vint = p.vint_for(band, ndiv * p.fref)
    if vint is None:
        return None
    code_m = cal.NOMINAL_CODE
    c_up = count(p, band, ndiv, vint, p.cal_dvp(code_m, "up"))
    c_dn = count(p, band, ndiv, vint, p.cal_dvp(code_m, "dn"))
    dc = c_up - c_dn
    code, saturated = _cal("trim_code")(dc, code_m, DCT)
    lv = loop_values(p, band, ndiv, vint, code)
    c_lo, c_hi = count(p, band, ndiv, p.vcal_lo), count(p, band, ndiv, p.vcal_hi)
    row = dict(band=band, ndiv=ndiv, vint=vint, kvp_mhz_per_v=lv.kvp / 1e6,
               kvi_mhz_per_v=lv.kvi / 1e6, dc=dc, code=code, trim_sat=bool(saturated),
               ip_ua=lv.ip * 1e6, search_margin=search_margin(c_lo, c_hi))
    try:
        row.update(fc_mhz=ml.crossover_hz(lv) / 1e6, bw_mhz=ml.bw_3db_hz(lv) / 1e6,
                   pm_deg=ml.phase_margin_deg(lv), fz_khz=ml.zero_hz(lv) / 1e3,
                   fp_mhz=ml.pole_hz(lv) / 1e6)
    except ml.LoopError as exc:            # no crossing: an unstable or dead loop is a miss
        row.update(fc_mhz=math.nan, bw_mhz=math.nan, pm_deg=math.nan, error=str(exc))
    try:
        row["ip_need_ratio"] = ml.ip_for_bw(lv, BW_TARGET) / IP_NOMINAL
    except ml.LoopError as exc:
        row["ip_need_ratio"] = math.nan
        row["error"] = str(exc)
    return row


def vreg_settle_s(p: Params) -> float:
    """The wait after ring_on before div_rst_b: vring back within VREG_WITHIN, at least the
    ring's start, in whole reference cycles (the register's default from the wake bench)."""
    w = p.wake
    t = w.t_start_s
    if w.vring_dip_v > VREG_WITHIN:
        t = max(t, w.vring_tau_s * math.log(w.vring_dip_v / VREG_WITHIN))
    return math.ceil(t * p.fref - 1e-9) / p.fref


def wake_relock(p: Params, band: int, ndiv: int, trim: int, standby_s: float = STANDBY_S) -> dict:
    """The wake sequence, edge by edge (see the module's text): relock time (µs, inf when it
    does not relock within WAKE_CYCLES comparisons), the first errors, and vint's change."""
    vint0 = p.vint_for(band, ndiv * p.fref)
    if vint0 is None:
        raise RowsError(f"wake: band {band} does not hold N = {ndiv}")
    tref = 1.0 / p.fref
    lp = Loop(p, ndiv, band, trim, vint0)
    lp.advance(LOCKED_CYCLES * tref)                       # locked (a ref rising edge)
    lp.set_controls(cp_en=0, hold=1, pfd_rst=1, div_rst_b=0, ring_on=0)
    v_locked = lp.vint
    k = LOCKED_CYCLES + round(standby_s / tref)
    lp.advance(k * tref)                                   # the wake request, on a ref rise
    t_wake = lp.t
    n_before = len(lp.phase_errors)
    v_held = lp.vint
    lp.set_controls(ring_on=1)
    k += round(vreg_settle_s(p) / tref)
    lp.advance(k * tref)
    lp.set_controls(div_rst_b=1)                           # on a rising edge
    lp.advance((k + 0.5) * tref)
    lp.set_controls(pfd_rst=0, cp_en=1, hold=0)            # on the next falling edge
    run, t_end = 0, math.inf
    for j in range(WAKE_CYCLES):
        lp.advance((k + 1.5 + j) * tref)
        for t_ref, e in lp.phase_errors[n_before:]:
            run = run + 1 if abs(e) <= LOCK_LIMIT else 0
            if run == LOCK_RUN:
                t_end = t_ref
                break
        n_before = len(lp.phase_errors)
        if math.isfinite(t_end):
            break
    errs = [e for t, e in lp.phase_errors if t > t_wake]
    return dict(band=band, ndiv=ndiv, trim=trim, relock_us=(t_end - t_wake) * 1e6,
                droop_mv=(v_held - v_locked) * 1e3, first_errors_ps=[e * 1e12 for e in errs[:8]],
                clipped=lp.clipped, notes=list(lp.notes))


def _extremes(cases: list[dict]) -> dict:
    bws = [c["bw_mhz"] for c in cases]
    pms = [c["pm_deg"] for c in cases]
    ips = [c["ip_need_ratio"] for c in cases]
    nan = any(math.isnan(x) for x in bws + pms)
    return dict(bw_min_mhz=math.nan if nan else min(bws), bw_max_mhz=math.nan if nan else max(bws),
                pm_min_deg=math.nan if nan else min(pms),
                ip_need_min_ratio=min(ips) if not any(map(math.isnan, ips)) else math.nan,
                ip_need_max_ratio=max(ips) if not any(map(math.isnan, ips)) else math.nan,
                trim_saturated=sum(c["trim_sat"] for c in cases), cases=len(cases))


def model_rows(p: Params, wake: bool = True) -> dict:
    """The model's rows at p's corner (see the module's text); "source": "model"."""
    if not isinstance(p, Params):
        raise RowsError("model_rows needs a model.params.Params (Params.from_dict)")
    if not p.complete:
        raise RowsError("model_rows needs a complete parameter set (every band, the droop, the "
                        "wake and the divider's limit); these are partial")
    t0 = time.monotonic()
    cases = []
    kept = {}
    counts: list[dict] = []
    margins = []
    for n in range(cal.N_MIN, cal.N_MAX + 1):
        res = kept_band(p, n, counts)
        kept[n] = dict(band=res.band, fail=bool(res.fail), cause=int(res.cause))
        if not res.fail:
            margins.append(search_margins(p, n, res, counts))
        for b in range(BANDS):
            c = case(p, b, n)
            if c is not None:
                c["kept"] = (b == res.band and not res.fail)
                cases.append(c)
    if not cases:
        raise RowsError("no band holds any channel N = 8 … 16 at this corner")
    rows = dict(source="model", corner=p.corner, runs=list(p.runs))
    # The rows judge each channel at the band that the logic's band search keeps for it: the
    # bands that hold a channel in use ("gelhold-synth: architecture", Model). A channel whose
    # search fails has no loop to judge, so the rows cannot be made (the bench fails).
    failed = [n for n, v in kept.items() if v["fail"]]
    if failed:
        raise RowsError(f"the band search fails (cal_fail) for N = {failed}: no band to judge")
    kept_cases = [c for c in cases if c["kept"]]
    rows.update(_extremes(kept_cases))
    # every band that reaches each channel inside the usable vint range, kept or not: printed
    # for the docs (the trim's reach beyond the bands in use), judged by no row
    rows.update({(k[:-4] + "_all_bands" + k[-4:]) if k.endswith(("_mhz", "_deg")) else
                 f"{k}_all_bands": v for k, v in _extremes(cases).items()})
    rows["band_search_failures"] = len(failed)
    rows["aim_cases"] = sum(c["search_margin"] for c in cases)
    rows["aim_misses"] = len(aim_misses(cases))
    rows["div_fmax_margin"] = p.div_fmax_hz / max(p.band_span(b)[1] for b in range(BANDS))
    rows["search_room_min_pct"] = min(min(m["room_lo_pct"], m["room_hi_pct"]) for m in margins)
    rows["lock_above_clamp_min_mv"] = min(m["above_clamp_mv"] for m in margins)
    rows["kept"] = kept
    rows["margins"] = margins
    rows["worst_count"] = max(counts, key=lambda c: abs(c["count"] - c["settled"]))
    rows["table"] = cases
    if wake:
        runs = []
        for n, k in kept.items():
            if k["fail"]:
                continue
            code = next(c["code"] for c in kept_cases if c["ndiv"] == n)
            runs.append(wake_relock(p, k["band"], n, code))
        rows["wake"] = runs
        rows["wake_relock_us"] = float(max(r["relock_us"] for r in runs)) if runs else math.nan
    rows["seconds"] = time.monotonic() - t0
    return rows


def format_rows(rows: dict) -> str:
    """The rows as `name = value` lines, the per-case table and the wake runs; source: model."""
    out = [f"source: model (corner {rows['corner']}, parameters from runs: "
           f"{', '.join(rows['runs'])})"]
    out.append("band  N  vint(V)  Kvp(MHz/V)  Kvi(MHz/V)  dc  code  fc(MHz)  -3dB(MHz)  "
               "margin(deg)  Ip/64uA for 1.9 MHz  kept  trim  search margin")
    for c in rows["table"]:
        out.append(f"{c['band']:4d} {c['ndiv']:2d}  {c['vint']:.4f}  {c['kvp_mhz_per_v']:10.1f}  "
                   f"{c['kvi_mhz_per_v']:10.1f}  {c['dc']:2d}  {c['code']:4d}  {c['fc_mhz']:7.3f}  "
                   f"{c['bw_mhz']:9.3f}  {c['pm_deg']:11.1f}  {c['ip_need_ratio']:19.2f}  "
                   f"{'yes' if c['kept'] else '   '}   {'sat' if c['trim_sat'] else 'ok '}  "
                   f"{'yes' if c['search_margin'] else 'no'}")
    misses = aim_misses(rows["table"])
    lo, hi = AIM_BW_MHZ
    out.append(f"aim {lo:g} ... {hi:g} MHz and at least {AIM_PM_DEG:g} deg after the trim, over "
               f"the {rows.get('aim_cases', 0)} cases with the band search's margin: "
               + ("all inside" if not misses else f"{len(misses)} outside: " + ", ".join(
                   f"band {c['band']} N {c['ndiv']} ({c['bw_mhz']:.2f} MHz, {c['pm_deg']:.1f} deg)"
                   for c in misses)))
    if "margins" in rows:
        out.append("band search (counts over vint's preset trajectory, SETTLE "
                   f"{cal.SETTLE_CYCLES} cycles; settled: at the level):")
        out.append(" N  band  c_lo  c_hi  (settled c_lo c_hi)  room lo/hi (% of span)  10 % test  "
                   "lock vint(V)  above vint_min (mV)")
        for m in rows["margins"]:
            out.append(f"{m['ndiv']:2d}  {m['band']:4d}  {m['c_lo']:4d}  {m['c_hi']:4d}  "
                       f"({m['c_lo_settled']:4d} {m['c_hi_settled']:4d})"
                       f"  {m['room_lo_pct']:9.1f} / {m['room_hi_pct']:5.1f}"
                       f"  {'pass' if m['margin'] else 'miss':>10}  {m['vlock']:12.4f}"
                       f"  {m['above_clamp_mv']:19.1f}")
        w = rows["worst_count"]
        out.append(f"worst count against its settled value: N {w['ndiv']} band {w['band']} at "
                   f"{w['preset']} (vint {w['v0']:.4f} V before the preset, "
                   f"{w['v_start']:.4f} V at the count's start, level {w['level']:.4f} V): "
                   f"count {w['count']}, settled "
                   f"{w['settled']} ({w['count'] - w['settled']:+d})")
    for r in rows.get("wake", []):
        out.append(f"wake band {r['band']} N {r['ndiv']} code {r['trim']}: relock "
                   f"{r['relock_us']:.3f} us, vint moved {r['droop_mv']:.2f} mV in standby, "
                   f"first errors (ps) {' '.join(f'{e:.0f}' for e in r['first_errors_ps'])}")
    for k, v in rows.items():
        if isinstance(v, (int, float)) and not isinstance(v, bool):
            out.append(f"{k} = {v:.6g}")
    return "\n".join(out)


def main(argv: list[str]) -> int:
    if len(argv) != 1:
        print("usage: python3 -m model.rows PARAMS.json", file=sys.stderr)
        return 2
    try:
        rows = model_rows(Params.from_json(argv[0]))
    except (ParamsError, RowsError, ml.LoopError) as exc:
        print(f"model.rows: {exc}", file=sys.stderr)
        return 1
    print(format_rows(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
