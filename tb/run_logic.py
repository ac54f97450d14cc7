#!/usr/bin/env python3
"""The logic bench: pll_ctrl (rtl/) in Icarus under cocotb, closed around the loop model.

    python3 tb/run_logic.py [--case NAME ...]

Builds rtl/*.sv with iverilog -g2012, runs every case of tb/test_pll_ctrl.py (tb/figures.py
CASES) on the parameter sets in tb/params/ (tools/gen_params.py), prints the measured notes
(comment lines: the phase error at each lock flag, the preset counts, the drift), each failed
check (FAILED lines, the listed misses among them), and exactly three figure lines at the end:

    failures = N            failed checks, plus cases that stopped or did not run
    cal_fail_flagged = 0|1  the no-band case ended with cal_fail set and the loop open
    unknown_outputs = N     pll_ctrl's output bits at X or Z after reset (Icarus)

Work files go to $SIGNOFF_DIR when set, else build/logic/. A failing case counts in
failures; the exit status is non-zero only when the bench itself cannot run (a missing tool,
a compile error, a simulation that does not finish, results that cannot be read).
"""
from __future__ import annotations

import argparse
import os
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TB = ROOT / "tb"
sys.path.insert(0, str(TB))
from figures import CASES, ResultsError, figures  # noqa: E402

SOURCES = ["pll_ctrl.sv", "regs.sv", "seq.sv", "band_search.sv", "gain_trim.sv", "lock_det.sv",
           "freq_count.sv"]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="pll_ctrl logic bench (cocotb + Icarus)")
    ap.add_argument("--case", action="append", help="run only this case (repeatable)")
    a = ap.parse_args(argv)
    cases = tuple(a.case) if a.case else CASES
    unknown = [c for c in cases if c not in CASES]
    if unknown:
        print(f"run_logic: unknown case(s) {unknown}; known: {', '.join(CASES)}", file=sys.stderr)
        return 2
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        print("run_logic: iverilog/vvp (Icarus Verilog) not on PATH", file=sys.stderr)
        return 2
    try:
        from cocotb_tools.runner import get_runner
    except ImportError:
        print("run_logic: cocotb is not installed (requirements.txt)", file=sys.stderr)
        return 2
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    work.mkdir(parents=True, exist_ok=True)
    results = work / "results.jsonl"
    xml = work / "results.xml"
    for f in (results, xml):
        if f.exists():
            f.unlink()
    runner = get_runner("icarus")
    try:
        runner.build(sources=[ROOT / "rtl" / s for s in SOURCES], hdl_toplevel="pll_ctrl",
                     build_args=["-g2012"], build_dir=work / "sim_build", always=True,
                     timescale=("1ns", "1ps"), log_file=work / "build.log")
    except Exception as exc:                       # compile error: the bench cannot run
        print(f"run_logic: the RTL does not build ({exc}); see {work / 'build.log'}",
              file=sys.stderr)
        return 1
    # the runner hands this process's sys.path to the simulator's Python as PYTHONPATH
    if str(ROOT) not in sys.path:
        sys.path.insert(1, str(ROOT))
    env = {"LOGIC_RESULTS": str(results), "COCOTB_RANDOM_SEED": "1"}
    try:
        runner.test(test_module="test_pll_ctrl", hdl_toplevel="pll_ctrl", build_dir=work / "sim_build",
                    test_dir=work, results_xml=str(xml), extra_env=env,
                    testcase=list(cases) if a.case else None, log_file=work / "sim.log")
    except Exception as exc:                       # failed cases are read from the results
        print(f"run_logic: cocotb reported: {exc}", file=sys.stderr)
    try:
        fig = figures(results, xml, cases)
    except ResultsError as exc:
        print(f"run_logic: {exc}; see {work / 'sim.log'}", file=sys.stderr)
        return 1
    for line in fig["info"]:
        print(f"# {line}")
    for note in fig["notes"]:
        print(f"FAILED {note}")
    print(f"failures = {fig['failures']}")
    print(f"cal_fail_flagged = {fig['cal_fail_flagged']}")
    print(f"unknown_outputs = {fig['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
