"""The flow bench's report reading (flow/run_flow.py): known answers, the worst of both corners
in either order, and missing or garbled reports, which must fail."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
import run_flow as rf  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
CHECKS = CASES / "flow_corner_checks_good.rpt"
DRC = CASES / "flow_route_drc_two.rpt"
ROUTE_LOG = CASES / "flow_route_two.log"


def sections(text):
    """The report's corner sections in order, and its end line."""
    parts, cur = [], None
    for line in text.splitlines(keepends=True):
        if line.startswith("=== corner"):
            cur = [line]
            parts.append(cur)
        elif line.startswith("=== end"):
            end = line
            cur = None
        else:
            cur.append(line)
    return ["".join(p) for p in parts], end


def test_known_answer_reads_each_corners_worst_path():
    s = rf.corner_slacks(CHECKS)
    # slow: setup 1.2345 (clk_ref) and 3.7100 (path delay), hold 0.1523; fast: setup 9.8765,
    # hold 0.0712 (clk_ref) and 0.2800 (asynchronous)
    assert s[("slow", "max")] == pytest.approx(1.2345)
    assert s[("slow", "min")] == pytest.approx(0.1523)
    assert s[("fast", "max")] == pytest.approx(9.8765)
    assert s[("fast", "min")] == pytest.approx(0.0712)
    assert rf.worst_of_corners(s, "max") == (pytest.approx(1.2345), "slow")
    assert rf.worst_of_corners(s, "min") == (pytest.approx(0.0712), "fast")


@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_worst_of_both_corners_in_either_order(tmp_path, order):
    parts, end = sections(CHECKS.read_text())
    if order == "reversed":
        parts = parts[::-1]
    p = tmp_path / "6_corner_checks.rpt"
    p.write_text("".join(parts) + end)
    s = rf.corner_slacks(p)
    # setup's worst is the slow corner's, hold's the fast corner's, whichever comes first
    assert rf.worst_of_corners(s, "max")[1] == "slow"
    assert rf.worst_of_corners(s, "min")[1] == "fast"
    assert rf.worst_of_corners(s, "max")[0] == pytest.approx(1.2345)
    assert rf.worst_of_corners(s, "min")[0] == pytest.approx(0.0712)


def test_a_violated_slack_stays_negative(tmp_path):
    text = CHECKS.read_text().replace("1.2345   slack (MET)", "-1.2345   slack (VIOLATED)")
    p = tmp_path / "6_corner_checks.rpt"
    p.write_text(text)
    assert rf.worst_of_corners(rf.corner_slacks(p), "max")[0] == pytest.approx(-1.2345)


def test_a_missing_corner_report_fails(tmp_path):
    with pytest.raises(rf.ReportError, match="no corner report"):
        rf.corner_slacks(tmp_path / "6_corner_checks.rpt")


def test_a_garbled_slack_line_fails():
    with pytest.raises(rf.ReportError, match="unread slack line"):
        rf.corner_slacks(CASES / "flow_corner_checks_garbled.rpt")


def test_a_report_cut_short_fails(tmp_path):
    p = tmp_path / "6_corner_checks.rpt"
    p.write_text(CHECKS.read_text().replace("=== end ===\n", ""))
    with pytest.raises(rf.ReportError, match="cut short"):
        rf.corner_slacks(p)


def test_a_corner_without_its_section_fails(tmp_path):
    parts, end = sections(CHECKS.read_text())
    p = tmp_path / "6_corner_checks.rpt"
    p.write_text("".join(x for x in parts if "corner fast path_delay min" not in x) + end)
    with pytest.raises(rf.ReportError, match="no section for corner fast, path_delay min"):
        rf.corner_slacks(p)


def test_a_section_without_a_path_fails(tmp_path):
    parts, end = sections(CHECKS.read_text())
    parts = [x.splitlines(keepends=True)[0] + "No paths found.\n"
             if "corner slow path_delay max" in x else x for x in parts]
    p = tmp_path / "6_corner_checks.rpt"
    p.write_text("".join(parts) + end)
    with pytest.raises(rf.ReportError, match="corner slow, path_delay max has no path"):
        rf.corner_slacks(p)


def test_drc_known_answer_counts_each_violation():
    assert rf.drc_violations(DRC, ROUTE_LOG) == 2


def test_drc_an_empty_report_is_zero_only_when_the_router_says_so(tmp_path):
    rpt, log = tmp_path / "5_route_drc.rpt", tmp_path / "5_2_route.log"
    rpt.write_text("")
    log.write_text(ROUTE_LOG.read_text().replace("Number of violations = 2.",
                                                 "Number of violations = 0."))
    assert rf.drc_violations(rpt, log) == 0
    with pytest.raises(rf.ReportError, match="ends with 2"):
        rf.drc_violations(rpt, ROUTE_LOG)


def test_drc_a_missing_report_fails(tmp_path):
    with pytest.raises(rf.ReportError, match="no DRC report"):
        rf.drc_violations(tmp_path / "5_route_drc.rpt", ROUTE_LOG)


def test_drc_a_missing_route_log_fails(tmp_path):
    with pytest.raises(rf.ReportError, match="no detailed routing log"):
        rf.drc_violations(DRC, tmp_path / "5_2_route.log")


def test_drc_a_garbled_report_fails():
    with pytest.raises(rf.ReportError, match="unread line"):
        rf.drc_violations(CASES / "flow_route_drc_garbled.rpt", ROUTE_LOG)


def test_drc_a_log_without_the_count_fails(tmp_path):
    log = tmp_path / "5_2_route.log"
    log.write_text("\n".join(l for l in ROUTE_LOG.read_text().splitlines()
                             if "Number of violations" not in l))
    with pytest.raises(rf.ReportError, match="no 'Number of violations' line"):
        rf.drc_violations(DRC, log)


def test_antenna_known_answer_takes_the_last_check():
    assert rf.antenna_violations(ROUTE_LOG) == 1


def test_antenna_a_log_without_the_check_fails(tmp_path):
    log = tmp_path / "5_2_route.log"
    log.write_text("\n".join(l for l in ROUTE_LOG.read_text().splitlines() if "ANT-" not in l))
    with pytest.raises(rf.ReportError, match="no antenna check"):
        rf.antenna_violations(log)


def test_figures_add_router_and_antenna_violations(tmp_path):
    reports, logs = tmp_path / "reports", tmp_path / "logs"
    reports.mkdir()
    logs.mkdir()
    (reports / "5_route_drc.rpt").write_text(DRC.read_text())
    (reports / "6_corner_checks.rpt").write_text(CHECKS.read_text())
    (logs / "5_2_route.log").write_text(ROUTE_LOG.read_text())
    f = rf.figures(reports, logs)
    assert f["drc_violations"] == 2 + 1
    assert (f["setup_slack_ns"], f["setup_corner"]) == (pytest.approx(1.2345), "slow")
    assert (f["hold_slack_ns"], f["hold_corner"]) == (pytest.approx(0.0712), "fast")
