#!/usr/bin/env python3
"""The crossings' record: each block bench's figures at each crossing of the specification's
ranges, judged against the deck's own stated budget (D) or the architecture's block budget
(A), written as Markdown (docs/runs/crossings.md).

    python3 tools/crossings.py report build/crossings > docs/runs/crossings.md

Input: the run folders of tools/crossings.sh, build/crossings/<crossing>/<deck>/ with
`status` ("ran RC START END" or "notrun REASON"), `run.log` (ngspice's output) and `sim.out`
(benches/sim_block.sh's), and build/crossings/run.info (commit, crossings, file hashes).

A figure is a line NAME = NUMBER of run.log (an echo, or a .meas result, which may carry
"at=" or "from=" after it). A row whose figure is missing or not a number fails; a run whose
simulator exited non-zero, or whose log shows a simulator error, fails as a run; a deck not
run is listed as not run, never as met. Rows marked "info" are shown without a verdict: the
architecture states power budgets at tt only (its "Budgets at tt unless a corner is named").
"""
from __future__ import annotations

import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?nan|[-+]?inf"
FIGURE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUM})(?:\s+(?:at|from|to|targ|trig)\s*=.*)?\s*$",
                    re.IGNORECASE)
# lines of ngspice's output that mean an analysis did not finish: the run fails, except in a
# deck that re-runs a cut-short analysis itself and says so (HANDLES_ABORT)
SIM_FATAL = re.compile(r"timestep too small|simulation\(s\) aborted|singular matrix|fatal|"
                       r"iteration limit reached|no convergence", re.IGNORECASE)
# a warning is the simulator's recovery on the way (a singular matrix during an operating
# point's Newton steps, then gmin stepping that converged): counted, not fatal
SIM_WARNING = re.compile(r"warning:\s*(singular matrix|dynamic gmin stepping failed)", re.IGNORECASE)
HANDLES_ABORT = {"vint_low_end"}
# other error lines (a .meas search with no crossing, a vector it left undefined) are counted
# in the record; the figure they leave missing fails its row
SIM_NOTE = re.compile(r"^\s*error\b", re.IGNORECASE)

DECKS = ["bias_dc", "vreg_step", "vreg_psr", "ring_vco_start", "buf_cml2cmos_duty",
         "divider_fmax", "divider_n", "pfd_reset", "cp_mismatch", "cint_hold", "ctl_comp_dc",
         "vint_buf", "vint_low_end"]

# the divider's budget: 1.2 x the fastest band's top at the same corner (architecture). This
# deck does not run the ring; band 0 at vint 1.30 V as benches/blocks/vint_low_end.sp's header
# records it: 887 MHz at ss, 1.71 V, -40 C, res/cap high (that corner itself), and elsewhere
# the fastest of any corner, 1405 MHz (ff, 1.89 V, -40 C, res/cap low), as an upper bound.
RING_TOP_HZ = {("ss", 1.71, -40.0, "high"): 887e6}
RING_TOP_ANY_HZ = 1405e6


def _div_fmax(c: dict) -> float:
    key = (c["process"], round(c["vdd"], 2), float(c["temp"]), c["rc"])
    return 1.2 * RING_TOP_HZ.get(key, RING_TOP_ANY_HZ)


class CrossingsError(ValueError):
    pass


@dataclass
class Row:
    figure: str              # a name the deck prints, or a derived one (see DERIVED)
    kind: str                # max, min, range, absmax, eq, info
    limit: object = None     # number, (lo, hi), or a function of the crossing (process, vdd,
                             # temp, rc)
    source: str = ""         # "A": architecture's block budget, "D": the deck's own
    text: str = ""           # the budget as written in the record

    def bound(self, cross: dict):
        return self.limit(cross) if callable(self.limit) else self.limit


def _half(c: dict) -> float:
    return c["vdd"] / 2


def _cint_droop_plus_start(fig: dict[str, float]) -> float:
    """Worst over the three held levels of |droop| over 1 ms plus |fo - vint| (the follower's
    tracking, where vi starts at wake), mV."""
    worst = None
    for c in "abc":
        d, t = fig.get(f"droop_{c}_mv_per_ms"), fig.get(f"track_{c}_mv")
        if d is None or t is None:
            raise CrossingsError(f"cint_hold: droop_{c}_mv_per_ms or track_{c}_mv missing")
        v = abs(d) * 1.0 + abs(t)
        worst = v if worst is None or v > worst else worst
    return worst


DERIVED: dict[str, Callable[[dict[str, float]], float]] = {
    "droop_plus_start_1ms_mv": _cint_droop_plus_start,
}

RULES: dict[str, list[Row]] = {
    "bias_dc": [
        Row("t_start_ibp95_us", "max", 2.0, "A", "starts in <= 2 us"),
        Row("t_vref_reg_1pct_us", "info"),
        Row("t_vmid_1mV_us", "info"),
        Row("vref_reg", "info"), Row("vmid", "info"), Row("vcal_lo", "info"), Row("vcal_hi", "info"),
        Row("ibp_uA", "info"), Row("ibi_uA", "info"),
        Row("bias_power_mw", "info", None, "A", "0.3 mW at tt"),
    ],
    "vreg_step": [
        Row("vring_standby", "range", (1.40, 1.50), "A", "1.40 ... 1.50 V"),
        Row("vring_run", "range", (1.40, 1.50), "A", "1.40 ... 1.50 V"),
        Row("handover_dip_mV", "max", 20.0, "D", "<= 20 mV"),
        Row("handover_rise_mV", "info"),
        Row("handover_recovery_1mV_ns", "max", 200.0, "A", "within 1 mV in <= 200 ns"),
        Row("stop_recovery_1mV_ns", "info"),
        Row("regulation_margin_below_1v70_mV", "min", 150.0, "A",
            ">= 150 mV headroom at 1.70 V (vring within 10 mV down to vdd 1.55 V)"),
        Row("idd_standby_mA", "info"),
    ],
    "vreg_psr": [
        Row("vring_ripple_peak_mV", "max", 0.6, "A", "<= 0.6 mV for 10 mV at 10 MHz"),
        Row("vmid_ripple_peak_mV", "max", 1.0, "A", "<= 1 mV (bias)"),
        Row("vp_ripple_peak_mV", "max", 0.7, "A", "<= 0.7 mV at vp (vint_buf)"),
        Row("vring_dc", "range", (1.40, 1.50), "A", "1.40 ... 1.50 V"),
    ],
    "ring_vco_start": [
        Row("startup_ns", "max", 10.0, "A", "starts in <= 10 ns"),
        Row("f_steady_mhz", "info"), Row("f_first_period_mhz", "info"),
        Row("iring_ma", "info"), Row("iring_stopped_ua", "info"),
    ],
    "buf_cml2cmos_duty": [
        Row("duty_pct", "range", (47.0, 53.0), "A", "50 +- 3 %"),
        Row("p_buf_mw", "info", None, "A", "0.4 mW at tt (figure at 1.8 V)"),
        Row("i_off_ua", "info"), Row("v_out_off", "info"),
    ],
    "divider_fmax": [
        Row("fmax_n16", "min", _div_fmax, "A", ">= 1.2 x band 0's top: 1.064 GHz at "
            "ss 1.71 V -40 C res/cap high, else 1.686 GHz"),
        Row("fmax_n8", "min", _div_fmax, "A", ">= 1.2 x band 0's top: 1.064 GHz at "
            "ss 1.71 V -40 C res/cap high, else 1.686 GHz"),
        Row("ffail_n16", "info"), Row("ffail_n8", "info"),
    ],
    "divider_n": ([Row(f"n{n}_ratio", "eq", (n, 0.01), "D", f"= {n}") for n in range(8, 17)]
                  + [Row(f"n{n}_first", "eq", (n, 0.0), "D", f"= {n}") for n in range(8, 17)]
                  + [Row("div_power_n16", "info", None, "A", "1 mW at tt"),
                     Row("su250_first", "info"), Row("su200_first", "info"),
                     Row("su150_first", "info")]),
    "pfd_reset": [
        Row("up_width_ps", "range", (150.0, 250.0), "A", "150 ... 250 ps at every corner"),
        Row("dn_width_ps", "range", (150.0, 250.0), "A", "150 ... 250 ps at every corner"),
        Row("updn_skew_rise_ps", "absmax", 20.0, "A", "|skew| <= 20 ps"),
        Row("updn_skew_fall_ps", "absmax", 20.0, "A", "|skew| <= 20 ps"),
        Row("up_during_rst", "max", _half, "D", "< vdd/2 (no up while pfd_rst)"),
        Row("dn_during_rst", "max", _half, "D", "< vdd/2 (no dn while pfd_rst)"),
        Row("wide2_high", "min", _half, "D", "> vdd/2 (2 ns: wide set)"),
        Row("wide2_after", "max", _half, "D", "< vdd/2 (wide cleared after ref falls)"),
        Row("wide1_max", "max", _half, "D", "< vdd/2 (1 ns: wide stays low)"),
        Row("wide0_max", "max", _half, "D", "< vdd/2 (0 ns: wide stays low)"),
        Row("ref_to_up_ps", "info"),
    ],
    "cp_mismatch": [
        Row("prop_mismatch_pct", "max", 5.0, "A", "<= 5 % at every corner"),
        Row("vdump_err_mv_max", "absmax", 10.0, "A", "|vdump - vp| <= 10 mV"),
        Row("int_mismatch_pct", "max", 20.0, "A", "<= 20 %"),
        Row("trim_k3_ratio_to_64ua", "info"), Row("trim_k0_ratio_to_64ua", "info"),
        Row("trim_k15_ratio_to_64ua", "info"),
        Row("int_iup_ua", "info"), Row("int_vlo_v", "info"), Row("int_vhi_v", "info"),
        Row("park_prop_ua", "info"), Row("park_int_ua", "info"),
    ],
    "cint_hold": [
        Row("droop_plus_start_1ms_mv", "max", 8.0, "A",
            "<= 8 mV after 1 ms (named at ff 1.89 V 125 C)"),
        Row("droop_mv_per_ms", "info"), Row("leak_na", "info"),
    ],
    "ctl_comp_dc": [
        Row("bw_vp_mhz", "min", 100.0, "A", ">= 100 MHz on the vp path"),
        Row("bw_vi_mhz", "info"),
        Row("p_vi_uw_at_0p9", "info", None, "A", "150 uW each at tt"),
        Row("p_vp_uw_at_0p9", "info", None, "A", "150 uW each at tt"),
        Row("settle_dn_ns", "info"), Row("settle_up_ns", "info"),
    ],
    "vint_buf": [
        Row("offset_worst_abs_mv", "max", 20.0, "A", "|vret - vint| <= 20 mV"),
        Row("zout_worst_to_7p5mhz_ohm", "max", 280.0, "A", "<= 280 ohm to 7.5 MHz"),
        Row("noise_worst_1_25mhz_nv_rthz", "max", 40.0, "A", "<= 40 nV/rtHz, 1 ... 25 MHz"),
        Row("vret_ripple_peak_worst_mv", "max", 0.7, "D", "<= 0.7 mV on vret"),
        Row("vp_ripple_peak_worst_mv", "info", None, "A",
            "0.7 mV names vp; the deck judges vret: vp's ripple at vint 1.35 V is cp_prop's own"),
        Row("power_mw", "info", None, "A", "0.3 mW at tt"),
        Row("step_overshoot_worst_pct", "info"), Row("step_settle_1pct_worst_ns", "info"),
    ],
    "vint_low_end": [
        Row("vlo_floor_corner_mv", "max", 750.0, "D", "<= 750 mV (vlo 0.75 V)"),
        Row("vlo_stop_corner_mv", "max", 750.0, "D", "<= 750 mV (vlo 0.75 V)"),
        Row("fmin_b7_vlo_mhz", "max", 400.0, "D", "<= 400 MHz (band 7 at vlo)"),
        Row("fmax_b0_vhi_mhz", "min", 800.0, "D", ">= 800 MHz (band 0 at 1.30 V)"),
        Row("overlap_min_pct", "min", 15.0, "D", ">= 15 %"),
        Row("vstop_seen_bands", "info"),
    ],
}


def parse_figures(text: str) -> dict[str, float]:
    """NAME = NUMBER lines of an ngspice log; a name printed twice keeps its last value."""
    out: dict[str, float] = {}
    for line in text.splitlines():
        m = FIGURE.match(line)
        if m:
            out[m.group(1)] = float(m.group(2))
    return out


@dataclass
class Verdict:
    figure: str
    value: float | None
    ok: bool | None          # None: info, no verdict
    note: str = ""


def judge_row(row: Row, fig: dict[str, float], cross: dict) -> Verdict:
    if row.figure in DERIVED:
        try:
            v = DERIVED[row.figure](fig)
        except CrossingsError as exc:
            return Verdict(row.figure, None, False if row.kind != "info" else None, str(exc))
    else:
        v = fig.get(row.figure)
    if v is None:
        return Verdict(row.figure, None, False if row.kind != "info" else None, "missing")
    if math.isnan(v) or math.isinf(v):
        return Verdict(row.figure, v, False if row.kind != "info" else None, "not a number")
    if row.kind == "info":
        return Verdict(row.figure, v, None)
    b = row.bound(cross)
    if row.kind == "max":
        ok = v <= b
    elif row.kind == "min":
        ok = v >= b
    elif row.kind == "absmax":
        ok = abs(v) <= b
    elif row.kind == "range":
        ok = b[0] <= v <= b[1]
    elif row.kind == "eq":
        ok = abs(v - b[0]) <= b[1]
    else:
        raise CrossingsError(f"unknown row kind {row.kind!r} for {row.figure}")
    return Verdict(row.figure, v, ok)


@dataclass
class Run:
    deck: str
    crossing: str
    state: str               # ran, notrun, missing
    rc: int | None = None
    wall_s: int | None = None
    reason: str = ""
    errors: list[str] = field(default_factory=list)
    notes: list[str] = field(default_factory=list)
    error_lines: int = 0
    warnings: int = 0
    verdicts: list[Verdict] = field(default_factory=list)

    @property
    def verdict(self) -> str:
        if self.state == "notrun":
            return "not run"
        if self.state != "ran" or self.rc != 0 or self.errors:
            return "FAIL (run)"
        if any(v.ok is False for v in self.verdicts):
            return "FAIL"
        return "met"


def read_status(text: str) -> tuple[str, int | None, int | None, str]:
    parts = text.split()
    if parts and parts[0] == "notrun":
        return "notrun", None, None, text.strip()[len("notrun"):].strip()
    if len(parts) == 4 and parts[0] == "ran":
        try:
            rc, s, e = (int(p) for p in parts[1:])
        except ValueError:
            raise CrossingsError(f"garbled status line: {text.strip()!r}") from None
        return "ran", rc, e - s, ""
    raise CrossingsError(f"garbled status line: {text.strip()!r}")


def judge_run(deck: str, crossing: str, folder: Path, cross: dict) -> Run:
    if deck not in RULES:
        raise CrossingsError(f"no rules for deck {deck!r}")
    st = folder / "status"
    if not st.exists():
        return Run(deck, crossing, "missing", reason="no status: the run did not end (killed?)",
                   errors=["no status"])
    state, rc, wall, reason = read_status(st.read_text())
    run = Run(deck, crossing, state, rc, wall, reason)
    if state == "notrun":
        return run
    log = folder / "run.log"
    if not log.exists():
        run.errors.append("no run.log")
        text = ""
    else:
        text = log.read_text(errors="replace")
    for line in text.splitlines():
        if SIM_WARNING.search(line):
            run.warnings += 1
        elif SIM_FATAL.search(line):
            target = run.notes if deck in HANDLES_ABORT else run.errors
            if line.strip() not in target:
                target.append(line.strip())
        elif SIM_NOTE.search(line):
            run.error_lines += 1
    if rc:
        run.errors.append(f"sim_block exit {rc}")
    fig = parse_figures(text)
    run.verdicts = [judge_row(r, fig, cross) for r in RULES[deck]]
    return run


def read_info(path: Path) -> dict:
    if not path.exists():
        raise CrossingsError(f"{path}: missing (tools/crossings.sh writes it)")
    info = {"crossings": {}, "before": {}, "rbefore": {}, "after": {}, "resumed": []}
    for line in path.read_text().splitlines():
        key, _, rest = line.partition(" ")
        if key == "crossing":
            p = rest.split()
            if len(p) != 5:
                raise CrossingsError(f"{path}: garbled crossing line {line!r}")
            try:
                info["crossings"][p[0]] = {"process": p[1], "vdd": float(p[2]),
                                           "temp": float(p[3]), "rc": p[4]}
            except ValueError:
                raise CrossingsError(f"{path}: garbled crossing line {line!r}") from None
        elif key == "resumed":
            p = rest.split(maxsplit=2)
            try:
                info["resumed"].append((int(p[0]), p[1], p[2] if len(p) > 2 else ""))
            except (ValueError, IndexError):
                raise CrossingsError(f"{path}: garbled resumed line {line!r}") from None
        elif key in ("before", "rbefore", "after"):
            p = rest.split()
            if len(p) != 3:
                raise CrossingsError(f"{path}: garbled file line {line!r}")
            info[key][p[0]] = (p[1], p[2])
        elif key in ("started", "ended"):
            info[key] = int(rest)
        elif key == "paused":
            info.setdefault("paused", []).append(int(rest))
        else:
            info[key] = rest
    for k in ("started", "commit"):
        if k not in info:
            raise CrossingsError(f"{path}: no '{k}' line")
    if not info["crossings"]:
        raise CrossingsError(f"{path}: no crossing lines")
    return info


def fmt(v: float | None) -> str:
    if v is None:
        return "-"
    if v != v:
        return "nan"
    a = abs(v)
    if a >= 1e6:
        return f"{v / 1e9:.3g} G"
    if a >= 100 or a == 0:
        return f"{v:.1f}" if a < 1e4 else f"{v:.0f}"
    return f"{v:.3g}"


def report(root: Path) -> str:
    import datetime as dt
    info = read_info(root / "run.info")
    xs = info["crossings"]
    runs = {(d, x): judge_run(d, x, root / x / d, xs[x]) for x in xs for d in DECKS}
    utc = lambda t: dt.datetime.fromtimestamp(t, dt.timezone.utc).strftime("%Y-%m-%d %H:%M:%SZ")
    L = []
    L.append("# Block benches at the crossings of the specification's ranges")
    L.append("")
    L.append("Generated by tools/crossings.py from the runs of tools/crossings.sh (make crossings); "
             "not edited by hand.")
    L.append("")
    ended = info.get("ended")
    L.append(f"- Run: started {utc(info['started'])}, "
             + (f"ended {utc(ended)}, wall {(ended - info['started']) / 60:.0f} min"
                if ended else "did not end (no 'ended' line)")
             + ", two ngspice runs at once, one thread each; schematic, ring core extracted "
             "(the netlist the file table below names), through benches/sim_block.sh.")
    for i, (t, commit, skip) in enumerate(info["resumed"]):
        p = info.get("paused", [])
        before = f"the pass before it ended {utc(p[i])}; " if i < len(p) else ""
        L.append(f"- Resumed {utc(t)} at commit {commit} for the runs the first left out "
                 f"(still left out: {skip.replace('skip', '').strip() or 'none'}); {before}"
                 "the wall time above runs from the first start to the last end.")
    L.append(f"- Commit {info['commit']}; the files the runs read (state against the commit, "
             "sha256 prefix before the runs; a file that changed during the runs is marked):")
    L.append("")
    L.append("| file | state | sha256 | changed during the runs |")
    L.append("|---|---|---|---|")
    for f, (h, s) in info["before"].items():
        after = info["after"].get(f)
        mid = info["rbefore"].get(f, (h, s))
        ch = "no" if after and after[0] == h == mid[0] else ("yes" if after else "not read after")
        L.append(f"| {f} | {s} | {h} | {ch} |")
    L.append("")
    L.append("Crossings (kit models at the process corner, the kit's res/cap corner apart):")
    L.append("")
    L.append("| crossing | process | vdd (V) | temp (C) | res/cap |")
    L.append("|---|---|---|---|---|")
    for x, c in xs.items():
        L.append(f"| {x} | {c['process']} | {c['vdd']:.2f} | {c['temp']:g} | {c['rc']} |")
    L.append("")
    L.append("Budgets: A = the architecture's block budget (its table 'Blocks, ports and "
             "budgets'; stated at tt unless a corner is named, applied here at every crossing "
             "except power, shown as info), D = the deck's own stated budget (its header). "
             "A missing or non-numeric figure fails its row; a simulator error or non-zero exit "
             "fails the run; 'not run' is no pass.")
    L.append("")
    L.append("## Summary")
    L.append("")
    L.append("| deck | " + " | ".join(xs) + " |")
    L.append("|---|" + "---|" * len(xs))
    for d in DECKS:
        cells = []
        for x in xs:
            r = runs[(d, x)]
            w = f" ({r.wall_s // 60}:{r.wall_s % 60:02d})" if r.wall_s is not None else ""
            cells.append(r.verdict + w)
        L.append(f"| {d} | " + " | ".join(cells) + " |")
    L.append("")
    L.append("(run wall time m:ss in brackets)")
    L.append("")
    fails = [r for r in runs.values() if r.verdict.startswith("FAIL")]
    notrun = [r for r in runs.values() if r.verdict == "not run"]
    L.append("## Failures")
    L.append("")
    if not fails:
        L.append("None.")
    for r in fails:
        bad = [v for v in r.verdicts if v.ok is False]
        what = "; ".join(f"{v.figure} = {fmt(v.value)}" + (f" ({v.note})" if v.note else "")
                         for v in bad)
        err = "; ".join(r.errors)
        L.append(f"- {r.deck} at {r.crossing}: " + (f"run: {err}. " if err else "")
                 + (f"rows missed: {what}" if what else ""))
    L.append("")
    L.append("## Not run")
    L.append("")
    if not notrun:
        L.append("None.")
    for r in notrun:
        L.append(f"- {r.deck} at {r.crossing}: {r.reason}")
    L.append("")
    L.append("## Simulator messages")
    L.append("")
    L.append("Lines of ngspice's log that did not fail the run by themselves: error lines (a .meas "
             "search that found no crossing, which some decks expect, or an expression overflow "
             "during Newton steps) and warnings of a singular matrix or a failed dynamic gmin "
             "step during an operating point that the simulator then solved by gmin stepping. "
             "A figure they leave missing fails its row above.")
    L.append("")
    msgs = [r for r in runs.values() if r.error_lines or r.notes or r.warnings]
    if not msgs:
        L.append("None.")
    for r in msgs:
        n = "; ".join(r.notes[:3]) + (f" (+{len(r.notes) - 3} more)" if len(r.notes) > 3 else "")
        L.append(f"- {r.deck} at {r.crossing}: {r.error_lines} error line(s), {r.warnings} "
                 "warning(s)" + (f"; handled by the deck: {n}" if n else ""))
    L.append("")
    L.append("## Figures")
    for d in DECKS:
        L.append("")
        L.append(f"### {d}")
        L.append("")
        L.append("| figure | budget | " + " | ".join(xs) + " |")
        L.append("|---|---|" + "---|" * len(xs))
        for i, row in enumerate(RULES[d]):
            b = f"{row.source}: {row.text}" if row.text else "info"
            if row.kind == "info" and row.text:
                b = f"info ({row.source}: {row.text})"
            cells = []
            for x in xs:
                r = runs[(d, x)]
                if r.state != "ran":
                    cells.append("not run" if r.state == "notrun" else "no run")
                    continue
                v = r.verdicts[i]
                mark = "" if v.ok is None else (" met" if v.ok else " **MISSED**")
                if v.value is None:
                    mark = " **MISSING**" if v.ok is False else ""
                cells.append(fmt(v.value) + mark)
            b = b.replace("|", "\\|")
            L.append(f"| {row.figure} | {b} | " + " | ".join(cells) + " |")
    L.append("")
    return "\n".join(L)


def main(argv: list[str]) -> int:
    if len(argv) != 3 or argv[1] != "report":
        print(__doc__, file=sys.stderr)
        return 2
    try:
        sys.stdout.write(report(Path(argv[2])))
    except CrossingsError as exc:
        print(f"crossings: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
