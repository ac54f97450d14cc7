"""The logic bench's figure reading (tb/figures.py): known answers, worst of two, bad inputs."""
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
import figures as fg  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
GOOD = CASES / "logic_results_good.jsonl"
ALL_RAN = CASES / "logic_results_all_ran.xml"


def test_known_answer_counts_failed_checks_and_reads_both_figures():
    f = fg.figures(GOOD, ALL_RAN)
    # two checks failed (N = 7 refused, the ff lock); every case ran to its end
    assert (f["failures"], f["cal_fail_flagged"], f["unknown_outputs"]) == (2, 1, 0)
    assert any("N = 7 refused" in n for n in f["notes"])


def test_measured_notes_are_printed_not_judged():
    f = fg.figures(GOOD, ALL_RAN)
    assert len(f["info"]) == 2 and f["failures"] == 2
    assert any(l.startswith("drift_ff_cold_to_hot: lock_flag_err_ps: ") and '"worst_ps": 5.5' in l
               for l in f["info"])
    assert all(" = " not in l for l in f["info"])     # never read as a figure line


def test_a_case_that_stopped_and_a_case_that_did_not_run_each_count_one():
    f = fg.figures(GOOD, CASES / "logic_results_one_failed_one_missing.xml")
    assert f["failures"] == 2 + 2
    assert any("case2_bands_overlap_15pct: did not run" in n for n in f["notes"])
    assert any("dead_divider: stopped" in n for n in f["notes"])


def test_a_case_that_recorded_no_check_counts_one(tmp_path):
    lines = [l for l in GOOD.read_text().splitlines() if '"dead_divider"' not in l]
    p = tmp_path / "r.jsonl"
    p.write_text("\n".join(lines) + "\n")
    assert fg.figures(p, ALL_RAN)["failures"] == 3


@pytest.mark.parametrize("values, worst", [([3, 0], 3), ([0, 3], 3)])
def test_unknown_outputs_takes_the_worst_record_in_either_order(tmp_path, values, worst):
    p = tmp_path / "r.jsonl"
    recs = GOOD.read_text().splitlines()
    recs += [json.dumps({"case": "reset_unknown_outputs", "figure": "unknown_outputs", "value": v})
             for v in values]
    p.write_text("\n".join(recs) + "\n")
    assert fg.figures(p, ALL_RAN)["unknown_outputs"] == worst


@pytest.mark.parametrize("values", [[1, 0], [0, 1]])
def test_cal_fail_flagged_needs_every_record_set(tmp_path, values):
    p = tmp_path / "r.jsonl"
    recs = [l for l in GOOD.read_text().splitlines() if "cal_fail_flagged" not in l]
    recs += [json.dumps({"case": "no_band_holds_the_channel", "figure": "cal_fail_flagged",
                         "value": v}) for v in values]
    p.write_text("\n".join(recs) + "\n")
    assert fg.figures(p, ALL_RAN)["cal_fail_flagged"] == 0


def test_cal_fail_flagged_is_zero_when_the_case_recorded_nothing(tmp_path):
    p = tmp_path / "r.jsonl"
    p.write_text("\n".join(l for l in GOOD.read_text().splitlines()
                           if "cal_fail_flagged" not in l) + "\n")
    assert fg.figures(p, ALL_RAN)["cal_fail_flagged"] == 0


def test_missing_unknown_outputs_is_an_error_not_a_zero():
    with pytest.raises(fg.ResultsError, match="unknown_outputs"):
        fg.figures(CASES / "logic_results_no_reset_figure.jsonl", ALL_RAN)


def test_missing_or_garbled_inputs_fail_clearly(tmp_path):
    with pytest.raises(fg.ResultsError, match="no results"):
        fg.figures(tmp_path / "absent.jsonl", ALL_RAN)
    with pytest.raises(fg.ResultsError, match="not a JSON line"):
        fg.figures(CASES / "logic_results_garbled.jsonl", ALL_RAN)
    with pytest.raises(fg.ResultsError, match="no cocotb results"):
        fg.figures(GOOD, tmp_path / "absent.xml")
    with pytest.raises(fg.ResultsError, match="not XML"):
        fg.figures(GOOD, CASES / "logic_results_garbled.xml")
    p = tmp_path / "r.jsonl"
    p.write_text('{"case": "dead_divider", "ok": true}\n')
    with pytest.raises(fg.ResultsError, match="neither a check nor a figure"):
        fg.figures(p, ALL_RAN)


def test_recorder_writes_what_figures_reads(tmp_path):
    p = tmp_path / "r.jsonl"
    r = fg.Recorder("dead_divider", path=str(p))
    assert r.check("a", True) is True
    assert r.check("b", False, "detail") is False
    r.figure("unknown_outputs", 0)
    recs = fg.read_results(p)
    assert [x.get("ok") for x in recs] == [True, False, None] and r.failed == 1


def test_cases_name_every_case_of_the_bench_in_order():
    # a case that the bench runs but CASES leaves out would never count as not run
    import ast
    tree = ast.parse((ROOT / "tb" / "test_pll_ctrl.py").read_text())
    names = [f.name for f in tree.body if isinstance(f, ast.AsyncFunctionDef)
             and any("cocotb.test" in ast.unparse(d) for d in f.decorator_list)]
    assert tuple(names) == fg.CASES
    assert {"trim_out_of_range", "trim_below_the_dac", "no_band_holds_the_channel"} <= set(names)
