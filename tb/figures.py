"""The logic bench's results: written check by check by the cases, read into its three figures.

Each case appends JSON lines to the results file: {"case", "check", "ok", "detail"} for a
check, {"case", "figure", "value"} for a figure. The runner reads them with cocotb's
results.xml (which says whether each case ran to its end):

  failures          failed checks, plus one for each case that stopped on an exception or
                    did not run at all (a case that cannot run never counts as passed);
  cal_fail_flagged  the no-band case's figure (1: cal_fail set and the loop left open);
                    0 when that case did not record it;
  unknown_outputs   the reset case's figure (output bits at X or Z); reading fails when the
                    reset case did not record it, since 0 would be a pass.

Other figures (the phase error at each lock flag, the preset counts, the drift) are measured
notes: printed by the runner as comment lines, judged by no limit.
"""
from __future__ import annotations

import json
import os
import xml.etree.ElementTree as ET
from pathlib import Path

# every case of tb/test_pll_ctrl.py, in the order it runs
CASES = (
    "reset_unknown_outputs",
    "cold_start_n16_then_locked_cases",
    "cold_start_n12_ss",
    "cold_start_n8_ff_hot",
    "dead_divider",
    "divider_at_3x_rate",
    "no_band_holds_the_channel",
    "case2_bands_overlap_15pct",
    "manual_mode_and_readback",
    "trim_out_of_range",
    "trim_below_the_dac",
    "three_failed_recalibrations",
    "preset_settle_ss_cold",
    "drift_ff_cold_to_hot",
)


MAIN_FIGURES = ("cal_fail_flagged", "unknown_outputs")   # the bench's judged figures;
                                                         # every other figure is printed as a note


class ResultsError(ValueError):
    """Results that cannot be read into figures."""


class Recorder:
    """Appends one case's checks and figures to the results file ($LOGIC_RESULTS)."""

    def __init__(self, case: str, log=None, path: str | None = None):
        self.case = case
        self.path = Path(path or os.environ.get("LOGIC_RESULTS", "build/logic/results.jsonl"))
        self.log = log
        self.failed = 0

    def _put(self, rec: dict):
        with self.path.open("a") as f:
            f.write(json.dumps(rec) + "\n")

    def check(self, name: str, ok: bool, detail: str = "") -> bool:
        ok = bool(ok)
        self._put({"case": self.case, "check": name, "ok": ok, "detail": str(detail)})
        if not ok:
            self.failed += 1
        if self.log is not None:
            (self.log.info if ok else self.log.error)(
                f"{'PASS' if ok else 'FAIL'} {self.case}: {name}{': ' + str(detail) if detail else ''}")
        return ok

    def figure(self, name: str, value):
        self._put({"case": self.case, "figure": name, "value": value})


def read_results(jsonl: Path) -> list[dict]:
    jsonl = Path(jsonl)
    if not jsonl.is_file():
        raise ResultsError(f"{jsonl}: no results (the cases did not run)")
    recs = []
    for n, line in enumerate(jsonl.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            r = json.loads(line)
        except json.JSONDecodeError as exc:
            raise ResultsError(f"{jsonl}:{n}: not a JSON line ({exc.msg})") from exc
        if not isinstance(r, dict) or "case" not in r or not (
                ("check" in r and isinstance(r.get("ok"), bool)) or ("figure" in r and "value" in r)):
            raise ResultsError(f"{jsonl}:{n}: neither a check nor a figure: {line[:80]}")
        recs.append(r)
    return recs


def read_xml(xml: Path) -> dict[str, bool]:
    """Case name -> True when cocotb ran it to its end without an exception."""
    xml = Path(xml)
    if not xml.is_file():
        raise ResultsError(f"{xml}: no cocotb results (the simulation did not finish)")
    try:
        root = ET.parse(xml).getroot()
    except ET.ParseError as exc:
        raise ResultsError(f"{xml}: not XML ({exc})") from exc
    out = {}
    for tc in root.iter("testcase"):
        name = tc.get("name")
        if not name:
            raise ResultsError(f"{xml}: a testcase without a name")
        bad = any(child.tag in ("failure", "error") for child in tc)
        skipped = any(child.tag == "skipped" for child in tc)
        out[name] = not bad and not skipped
    return out


def figures(jsonl: Path, xml: Path, cases=CASES) -> dict:
    recs = read_results(jsonl)
    ran = read_xml(xml)
    failures = sum(1 for r in recs if "check" in r and not r["ok"])
    notes = [f"{r['case']}: {r['check']}: {r.get('detail', '')}"
             for r in recs if "check" in r and not r["ok"]]
    for case in cases:
        if case not in ran:
            failures += 1
            notes.append(f"{case}: did not run")
        elif not ran[case]:
            failures += 1
            notes.append(f"{case}: stopped on an exception or failed in cocotb")
        elif not any(r["case"] == case and "check" in r for r in recs):
            failures += 1
            notes.append(f"{case}: ran but recorded no check")
    figs = {}
    for r in recs:
        if "figure" in r:
            figs.setdefault(r["figure"], []).append(r["value"])
    flagged = figs.get("cal_fail_flagged", [])
    cal_fail_flagged = 1 if flagged and all(v == 1 for v in flagged) else 0
    unknown = figs.get("unknown_outputs")
    if not unknown and "reset_unknown_outputs" not in cases:
        unknown = [-1]                  # not run: printed as -1, never as a pass
    elif not unknown:
        raise ResultsError(f"{jsonl}: the reset case recorded no unknown_outputs figure")
    if not all(isinstance(v, int) and not isinstance(v, bool) and v >= -1 for v in unknown):
        raise ResultsError(f"{jsonl}: unknown_outputs is not a count: {unknown}")
    info = [f"{r['case']}: {r['figure']}: {json.dumps(r['value'])}" for r in recs
            if "figure" in r and r["figure"] not in MAIN_FIGURES]
    return {"failures": failures, "cal_fail_flagged": cal_fail_flagged,
            "unknown_outputs": max(unknown), "notes": notes, "info": info}
