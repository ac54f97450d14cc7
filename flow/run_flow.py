"""The flow bench: pll_ctrl (rtl/) through the kit's stock OpenROAD flow ($FLOW_HOME, platform
sky130hd; settings in flow/config.mk, constraints in flow/pll_ctrl.sdc), into build/flow/, afresh
each run. It prints three figures, each read from the flow's own reports:

    drc_violations  the detailed router's violation report, 5_route_drc.rpt (its count must
                    agree with the router's last "Number of violations" in 5_2_route.log),
                    plus the nets that the route stage's last antenna check (check_antennas,
                    "Found N net violations" in 5_2_route.log) finds
    setup_slack_ns  the worst max-path slack of the slow and fast corners,
    hold_slack_ns   the worst min-path slack of both, from 6_corner_checks.rpt, which
                    flow/corner_report.tcl writes in the flow's final stage with the routed
                    layout's extracted parasitics

A missing report, a line it can't read or a flow that stops ends the bench with a message and
a non-zero exit; no figure is printed then. Run from the project's root:
    python3 flow/run_flow.py
"""
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
CONFIG = ROOT / "flow" / "config.mk"
CORNERS = ("slow", "fast")
THREADS = 2                     # the other benches share the machine's 8 cores
PLACE = ("sky130hd", "pll_ctrl", "base")


class ReportError(Exception):
    """A report that is missing or can't be read."""


# ---- the detailed router's violations ----
# 5_route_drc.rpt: one block a violation, a "violation type:" line and indented detail lines
_DRC_DETAIL = re.compile(r"^\s+(srcs:|congestion information:|bbox\s*=|comment:)")


def drc_violations(rpt: Path, route_log: Path) -> int:
    """Violations in the router's report, checked against the count its log ends with."""
    if not rpt.is_file():
        raise ReportError(f"no DRC report {rpt}")
    count = 0
    for n, line in enumerate(rpt.read_text().splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif not _DRC_DETAIL.match(line):
            raise ReportError(f"{rpt}:{n}: unread line: {line.strip()[:80]}")
    if not route_log.is_file():
        raise ReportError(f"no detailed routing log {route_log}")
    logged = re.findall(r"Number of violations = (\d+)\.?\s*$", route_log.read_text(), re.M)
    if not logged:
        raise ReportError(f"{route_log}: no 'Number of violations' line")
    if int(logged[-1]) != count:
        raise ReportError(f"{rpt} lists {count} violations, {route_log} ends with {logged[-1]}")
    return count


def antenna_violations(route_log: Path) -> int:
    """Nets that the route stage's last antenna check finds."""
    if not route_log.is_file():
        raise ReportError(f"no detailed routing log {route_log}")
    found = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", route_log.read_text())
    if not found:
        raise ReportError(f"{route_log}: no antenna check ('Found N net violations')")
    return int(found[-1])


# ---- slack at each corner ----
_SECTION = re.compile(r"^=== corner (\S+) path_delay (max|min) ===$")
_SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")


def corner_slacks(rpt: Path, corners=CORNERS) -> dict:
    """{(corner, 'max'|'min'): worst slack in ns} from corner_report.tcl's report."""
    if not rpt.is_file():
        raise ReportError(f"no corner report {rpt}")
    found, key, ended = {}, None, False
    for n, line in enumerate(rpt.read_text().splitlines(), 1):
        if line.startswith("==="):
            if line == "=== end ===":
                ended = True
                key = None
                continue
            m = _SECTION.match(line)
            if not m:
                raise ReportError(f"{rpt}:{n}: unread section line: {line[:80]}")
            key = (m.group(1), m.group(2))
            if key in found:
                raise ReportError(f"{rpt}:{n}: section {key} twice")
            found[key] = []
        elif "slack" in line and not line.lstrip().startswith(("Startpoint", "Endpoint")):
            m = _SLACK.match(line)
            if not m:
                raise ReportError(f"{rpt}:{n}: unread slack line: {line.strip()[:80]}")
            if key is None:
                raise ReportError(f"{rpt}:{n}: a slack outside any corner's section")
            value = float(m.group(1))
            if (value < 0) != (m.group(2) == "VIOLATED"):
                raise ReportError(f"{rpt}:{n}: slack {value} marked {m.group(2)}")
            found[key].append(value)
    if not ended:
        raise ReportError(f"{rpt}: no '=== end ===' line (report cut short)")
    worst = {}
    for corner in corners:
        for delay in ("max", "min"):
            values = found.get((corner, delay))
            if values is None:
                raise ReportError(f"{rpt}: no section for corner {corner}, path_delay {delay}")
            if not values:
                raise ReportError(f"{rpt}: corner {corner}, path_delay {delay} has no path")
            worst[(corner, delay)] = min(values)
    return worst


def worst_of_corners(slacks: dict, delay: str, corners=CORNERS) -> tuple:
    """(worst slack, its corner) over the corners for 'max' (setup) or 'min' (hold)."""
    return min((slacks[(c, delay)], c) for c in corners)


def figures(reports: Path, logs: Path) -> dict:
    slacks = corner_slacks(reports / "6_corner_checks.rpt")
    setup, setup_at = worst_of_corners(slacks, "max")
    hold, hold_at = worst_of_corners(slacks, "min")
    return {
        "drc_violations": drc_violations(reports / "5_route_drc.rpt", logs / "5_2_route.log")
                          + antenna_violations(logs / "5_2_route.log"),
        "setup_slack_ns": setup, "setup_corner": setup_at,
        "hold_slack_ns": hold, "hold_corner": hold_at, "slacks": slacks,
    }


# ---- cells and area after the flow (notes, not figures) ----
def final_area(report_log: Path) -> str:
    text = report_log.read_text() if report_log.is_file() else ""
    m = re.findall(r"^Design area (\S+) um\^2 (\S+)% utilization", text, re.M)
    return f"{m[-1][0]} um2 of cells, {m[-1][1]} % of the core" if m else "not found"


def final_cells(report_log: Path) -> str:
    """Instances of report_cell_usage's table, fill and tap cells left out."""
    text = report_log.read_text() if report_log.is_file() else ""
    rows = dict(re.findall(r"^  (\S.*?)\s{2,}(\d+)\s+\S+\s*$", text, re.M))
    if "Total" not in rows:
        return "no cell table"
    logic = int(rows["Total"]) - int(rows.get("Fill cell", 0)) - int(rows.get("Tap cell", 0))
    return f"{logic} cells without fill and taps"


def run_flow() -> tuple:
    """Runs the stock flow afresh; returns (wall seconds, CPU seconds)."""
    for var in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(var):
            raise ReportError(f"${var} is not set")
    for tool in ("make", "openroad", "yosys", "klayout"):
        if not shutil.which(tool):
            raise ReportError(f"{tool} not on PATH")
    shutil.rmtree(WORK, ignore_errors=True)     # no result of an earlier run is read
    WORK.mkdir(parents=True)
    cmd = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}",
           f"WORK_HOME={WORK}", f"NUM_CORES={THREADS}", "finish"]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    t0 = time.monotonic()
    with open(WORK / "flow.log", "w") as log:
        rc = subprocess.run(cmd, stdout=log, stderr=subprocess.STDOUT, cwd=ROOT).returncode
    wall = time.monotonic() - t0
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if rc != 0:
        raise ReportError(f"the flow stopped (make exit {rc}); see {WORK / 'flow.log'}")
    return wall, cpu


def main() -> int:
    try:
        wall, cpu = run_flow()
        reports = WORK.joinpath("reports", *PLACE)
        logs = WORK.joinpath("logs", *PLACE)
        fig = figures(reports, logs)
    except ReportError as exc:
        print(f"run_flow: {exc}", file=sys.stderr)
        return 1
    for (corner, delay), value in sorted(fig["slacks"].items()):
        print(f"note: {corner} corner, {'setup' if delay == 'max' else 'hold'}: "
              f"worst slack {value:.4f} ns")
    print(f"note: flow run {wall:.0f} s wall, {cpu:.0f} s CPU on {THREADS} threads")
    print(f"note: after the flow: {final_area(logs / '6_report.log')}; "
          f"{final_cells(logs / '6_report.log')}")
    print(f"drc_violations = {fig['drc_violations']}")
    print(f"setup_slack_ns = {fig['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {fig['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
