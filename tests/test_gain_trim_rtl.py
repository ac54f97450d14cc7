"""rtl/gain_trim.sv against model/cal.py trim_code, trial by trial (Icarus under cocotb).

Every count difference from -40 to 300 at the default target 40 (both ends of the DAC and
the limits at half a unit outside them), other targets, and the counts' extremes: code, the
saturated flag and dc must equal cal.trim_code's bit for bit. A missing simulator fails.
"""
import json
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import cal  # noqa: E402

BASE = 2000                # count_dn of a trial; count_up = BASE + dc (12-bit counts)


def trials():
    t = [[BASE + dc, BASE, 40] for dc in range(-40, 301)]
    t += [[BASE + dc, BASE, dct] for dct in (0, 1, 37, 255) for dc in (-1, 0, 1, 2, 11, 12, 13,
                                                                   96, 97, 120, 500, 1000)]
    t += [[4095, 0, 40], [0, 4095, 40], [4095, 0, 255], [1, 0, 255], [0, 0, 0]]
    return t


def test_gain_trim_rtl_equals_cal(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog/vvp (Icarus) not on PATH"
    from cocotb_tools.runner import get_runner
    tr = trials()
    (tmp_path / "trials.json").write_text(json.dumps(tr))
    res = tmp_path / "results.json"
    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "rtl" / "gain_trim.sv"], hdl_toplevel="gain_trim",
                 build_args=["-g2012"], build_dir=tmp_path / "sim_build", always=True,
                 timescale=("1ns", "1ps"), log_file=tmp_path / "build.log")
    for d in (str(ROOT / "tests"), str(ROOT)):
        if d not in sys.path:
            sys.path.insert(0, d)
    runner.test(test_module="gain_trim_sweep", hdl_toplevel="gain_trim",
                build_dir=tmp_path / "sim_build", test_dir=tmp_path,
                results_xml=str(tmp_path / "results.xml"), log_file=tmp_path / "sim.log",
                extra_env={"GAIN_TRIM_TRIALS": str(tmp_path / "trials.json"),
                           "GAIN_TRIM_RESULTS": str(res)})
    got = json.loads(res.read_text())
    assert len(got) == len(tr)
    bad = []
    for (c_up, c_dn, dct), r in zip(tr, got):
        dc = c_up - c_dn
        code, sat = cal.trim_code(dc, cal.NOMINAL_CODE, dct)
        want = [dc, code, int(sat)]
        if r != want:
            bad.append(f"counts {c_up} - {c_dn}, dct {dct}: logic {r}, cal.py {want}")
    assert not bad, f"{len(bad)} of {len(tr)} trials differ; first: {bad[:3]}"
    # the sweep did reach both ends of the DAC and the no-gain code
    codes = {(c, s) for _, c, s in got}
    assert {(0, 1), (15, 1), (cal.NOMINAL_CODE, 1), (0, 0), (15, 0)} <= codes
