"""tools/crossings.py: figures from a log, each row's verdict, the worst pick, refusals."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import crossings as cx  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def X(**kw):
    c = {"process": "ff", "vdd": 1.71, "temp": 125.0, "rc": "low"}
    c.update(kw)
    return c


def _rows(deck):
    return {r.figure: r for r in cx.RULES[deck]}


def test_parse_figures_known_answers_with_meas_suffixes():
    fig = cx.parse_figures((CASES / "crossings_pfd_good.log").read_text())
    assert fig["up_during_rst"] == pytest.approx(1.234e-3)      # ".meas ... at=" suffix
    assert fig["updn_skew_rise_ps"] == pytest.approx(-25.0)     # sign kept
    assert fig["ref_to_up_ps"] == pytest.approx(95.5)
    assert fig["wide0_max"] != fig["wide0_max"]                 # nan read as nan
    assert "f" not in fig                                        # a line with several '=' is not a figure


def test_parse_figures_refuses_garbled_lines():
    fig = cx.parse_figures((CASES / "crossings_garbled.log").read_text())
    assert fig == {}


def test_pfd_rows_widths_skew_sign_and_vdd_half():
    fig = cx.parse_figures((CASES / "crossings_pfd_good.log").read_text())
    r = _rows("pfd_reset")
    assert cx.judge_row(r["up_width_ps"], fig, X()).ok is True        # 180 in 150 ... 250
    assert cx.judge_row(r["dn_width_ps"], fig, X()).ok is False       # 260 over 250
    assert cx.judge_row(r["updn_skew_rise_ps"], fig, X()).ok is False  # |-25| > 20: sign caught
    assert cx.judge_row(r["updn_skew_fall_ps"], fig, X()).ok is True
    assert cx.judge_row(r["wide2_high"], fig, X()).ok is True         # 1.70 > 0.855
    assert cx.judge_row(r["wide2_high"], {"wide2_high": 0.9}, X(vdd=3.6)).ok is False  # 1.8
    v = cx.judge_row(r["wide0_max"], fig, X())
    assert v.ok is False and v.note == "not a number"


def test_missing_figure_fails_and_info_has_no_verdict():
    r = _rows("pfd_reset")
    v = cx.judge_row(r["up_width_ps"], {}, X())
    assert v.ok is False and v.note == "missing"
    assert cx.judge_row(r["ref_to_up_ps"], {"ref_to_up_ps": 1e6}, X()).ok is None


def test_factor_of_two_is_caught():
    r = _rows("vint_buf")["zout_worst_to_7p5mhz_ohm"]
    assert cx.judge_row(r, {r.figure: 200.0}, X()).ok is True
    assert cx.judge_row(r, {r.figure: 400.0}, X()).ok is False
    m = _rows("divider_fmax")["fmax_n16"]                               # a minimum
    assert cx.judge_row(m, {"fmax_n16": 1.8e9}, X()).ok is True
    assert cx.judge_row(m, {"fmax_n16": 0.9e9}, X()).ok is False


def test_divider_bound_follows_the_corner():
    m = _rows("divider_fmax")["fmax_n16"]
    cold_ss = X(process="ss", vdd=1.71, temp=-40.0, rc="high")           # 1.2 x 887 MHz
    assert m.bound(cold_ss) == pytest.approx(1.0644e9)
    assert cx.judge_row(m, {"fmax_n16": 1.6e9}, cold_ss).ok is True
    assert cx.judge_row(m, {"fmax_n16": 1.6e9}, X()).ok is False         # 1.2 x 1405 MHz
    assert cx.judge_row(m, {"fmax_n16": 1.6e9}, X(process="ss", rc="low", temp=-40.0)).ok is False


def test_divider_ratio_exact():
    r = _rows("divider_n")
    assert cx.judge_row(r["n12_ratio"], {"n12_ratio": 12.003}, X()).ok is True
    assert cx.judge_row(r["n12_ratio"], {"n12_ratio": 6.0}, X()).ok is False
    assert cx.judge_row(r["n12_first"], {"n12_first": 13.0}, X()).ok is False


def _cint(a, b):
    # copy A droops a mV/ms with 0.1 mV tracking, copy C b mV/ms, copy B small
    return {"droop_a_mv_per_ms": a, "track_a_mv": 0.1, "droop_b_mv_per_ms": -1.0,
            "track_b_mv": -0.2, "droop_c_mv_per_ms": b, "track_c_mv": -0.5}


def test_cint_worst_in_both_orders():
    f = cx.DERIVED["droop_plus_start_1ms_mv"]
    assert f(_cint(-7.0, 3.0)) == pytest.approx(7.1)
    assert f(_cint(3.0, -7.0)) == pytest.approx(7.5)
    row = _rows("cint_hold")["droop_plus_start_1ms_mv"]
    assert cx.judge_row(row, _cint(-7.0, 3.0), X()).ok is True
    assert cx.judge_row(row, _cint(3.0, -7.9), X()).ok is False      # 7.9 + 0.5 > 8


def test_cint_missing_copy_fails():
    fig = _cint(1.0, 1.0)
    del fig["track_b_mv"]
    v = cx.judge_row(_rows("cint_hold")["droop_plus_start_1ms_mv"], fig, X())
    assert v.ok is False and "track_b_mv" in v.note


def test_status_lines():
    assert cx.read_status("ran 0 100 160\n")[:3] == ("ran", 0, 60)
    assert cx.read_status("notrun too long\n") == ("notrun", None, None, "too long")
    with pytest.raises(cx.CrossingsError):
        cx.read_status("ran zero 1 2")
    with pytest.raises(cx.CrossingsError):
        cx.read_status("")


def _tree(tmp_path):
    root = tmp_path / "crossings"
    root.mkdir()
    (root / "run.info").write_text(
        "started 1000\ncommit abc\ncrossing b ff 1.71 125 low\n"
        "before analog/pfd.spice 111 clean\nafter analog/pfd.spice 222 clean\nended 1600\n")
    for d in cx.DECKS:
        (root / "b" / d).mkdir(parents=True)
        (root / "b" / d / "status").write_text("notrun left out\n")
    p = root / "b" / "pfd_reset"
    (p / "status").write_text("ran 0 1000 1200\n")
    (p / "run.log").write_text((CASES / "crossings_pfd_good.log").read_text())
    return root


def test_report_marks_misses_not_run_and_changed_files(tmp_path):
    root = _tree(tmp_path)
    text = cx.report(root)
    assert "| pfd_reset | FAIL (3:20) |" in text
    assert "| bias_dc | not run |" in text
    assert "| analog/pfd.spice | clean | 111 | yes |" in text
    assert "dn_width_ps = 260.0" in text


def test_report_names_a_resumption_and_a_file_changed_before_it(tmp_path):
    root = _tree(tmp_path)
    info = root / "run.info"
    info.write_text(info.read_text().replace("after analog/pfd.spice 222", "after analog/pfd.spice 111")
                    + "resumed 1300 abc skip vint_low_end@a\nrbefore analog/pfd.spice 333 clean\n")
    text = cx.report(root)
    assert "Resumed 1970-01-01 00:21:40Z at commit abc" in text and "vint_low_end@a" in text
    assert "| analog/pfd.spice | clean | 111 | yes |" in text


def test_report_aborted_run_and_nonzero_exit_fail_the_run(tmp_path):
    root = _tree(tmp_path)
    p = root / "b" / "pfd_reset"
    good = (CASES / "crossings_pfd_good.log").read_text().replace("2.600000e+02", "2.000000e+02")
    good = good.replace("-2.5", "-0.5").replace("nan", "0.01")
    (p / "run.log").write_text(good + "Warning: singular matrix:  check node x.t2\n")
    assert "| pfd_reset | met (3:20) |" in cx.report(root)                  # a recovered op
    (p / "run.log").write_text(good + "tran simulation(s) aborted\n")
    assert "| pfd_reset | FAIL (run) (3:20) |" in cx.report(root)
    (p / "run.log").write_text((CASES / "crossings_pfd_good.log").read_text())
    (p / "status").write_text("ran 1 1000 1200\n")
    assert "| pfd_reset | FAIL (run) (3:20) |" in cx.report(root)
    (p / "status").unlink()
    assert "pfd_reset at b: run: no status" in cx.report(root)


def test_report_refuses_missing_or_garbled_info(tmp_path):
    with pytest.raises(cx.CrossingsError, match="missing"):
        cx.report(tmp_path)
    (tmp_path / "run.info").write_text("started 1\ncommit x\ncrossing b ff 1.71\n")
    with pytest.raises(cx.CrossingsError, match="garbled crossing"):
        cx.report(tmp_path)
    (tmp_path / "run.info").write_text("commit x\ncrossing b ff 1.71 125 low\n")
    with pytest.raises(cx.CrossingsError, match="started"):
        cx.report(tmp_path)
