"""tools/ci_times.py: the stat line, the table's known answers, and refusals."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import ci_times as ct  # noqa: E402

TICK = ct.TICK


def test_parse_stat_known_answer_with_spaces_in_the_name():
    # fields after ") ": state(3) ... utime is field 14, stime 15, starttime 22 of the line
    rest = ["S"] + ["0"] * 10 + [str(3 * TICK), str(2 * TICK)] + ["0"] * 6 + [str(500 * TICK)]
    line = "1234 (ng spice) " + " ".join(rest)
    cpu, start = ct.parse_stat(line)
    assert cpu == pytest.approx(5.0) and start == 500 * TICK


def test_parse_stat_refuses_a_garbled_line():
    with pytest.raises(ct.TimesError):
        ct.parse_stat("not a stat line")


def _csv(tmp_path, rows):
    p = tmp_path / "runs.csv"
    lines = ["pid,start,seen,cpu_s,folder,deck"] + [",".join(str(x) for x in r) for r in rows]
    p.write_text("\n".join(lines) + "\n")
    return p


def test_table_groups_by_bench_and_corner_in_start_order(tmp_path):
    b = "/x/build/signoff/pll/spec"
    p = _csv(tmp_path, [
        (1, 1000, 1600, 590, f"{b}/loop/ff", "drift_ff_a.sp"),       # 10.0 / 9.8 min
        (2, 1000, 1300, 240, f"{b}/loop/ff", "drift_ff_b.sp"),       # 5.0 / 4.0
        (3, 1060, 1120, 60, f"{b}/model/tt/blockfit", "tune_tt27_v0500.sp"),
        (4, 1700, 1760, 30, "/tmp/copy7/build/signoff/pll/spec/model/ff_temp_125/blockfit",
         "wake_ff125.sp"),
        (5, 1100, 1130, 20, f"{b}/model/tt/blockfit", "pumps_tt27.sp"),
    ])
    runs = ct.read_runs(p)
    out = ct.table(runs).splitlines()
    assert out[2].startswith("| loop | ff | 0.0 | 10.0 | 13.8 |")
    assert "drift_ff_a 10.0 / 9.8" in out[2] and "drift_ff_b 5.0 / 4.0" in out[2]
    assert out[3].startswith("| model | tt | 1.0 | 1.2 | 1.3 |")       # 1060 .. 1130 s
    assert out[4].startswith("| model (copy) | ff_temp_125 | 11.7 | 1.0 | 0.5 |")
    assert out[-1].startswith("| all | | 0.0 | 12.7 | 15.7 |")


def test_read_runs_refuses_missing_garbled_or_backwards(tmp_path):
    with pytest.raises(ct.TimesError):
        ct.read_runs(tmp_path / "none.csv")
    with pytest.raises(ct.TimesError):
        ct.read_runs(_csv(tmp_path, [(1, "x", 2, 3, "/a/spec/b/c", "d.sp")]))
    with pytest.raises(ct.TimesError):
        ct.read_runs(_csv(tmp_path, [(1, 100, 50, 3, "/a/spec/b/c", "d.sp")]))
    (tmp_path / "empty.csv").write_text("pid,start,seen,cpu_s,folder,deck\n")
    with pytest.raises(ct.TimesError):
        ct.read_runs(tmp_path / "empty.csv")
