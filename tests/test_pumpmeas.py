"""Known answers, both orders and bad inputs for the pump bench's zero-charge offset."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import pumpmeas as pm  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def text(points, idd=400.0):
    lines = [] if idd is None else [f"pump_idd_ua = {idd}"]
    for k, (dt, q) in enumerate(points):
        lines += [f"pump_k{k}_dt_ps = {dt}", f"pump_k{k}_q_fc = {q}", f"pump_k{k}_dv_uv = 0"]
    return "\n".join(lines) + "\n"


def test_known_answer_line():
    # q = 2.4 uA x (dt - 30 ps): 0.0024 fC a ps; the zero at +30 ps, the slope 2.4 uA
    pts = [(dt, 0.0024 * (dt - 30.0)) for dt in (0.0, 100.0, 20.0, 40.0)]
    f = pm.figures(text(pts))
    assert f["static_phase_error_ps"] == pytest.approx(30.0)
    assert f["static_phase_error_signed_ps"] == pytest.approx(30.0)
    assert f["pump_zero_slope_ua"] == pytest.approx(2.4)
    assert f["pump_bracket_ps"] == pytest.approx(20.0)   # 20 ... 40, not 0 ... 100
    assert f["pump_runs"] == 4


def test_signs_swapped():
    # the same charges with the opposite slope (up and dn swapped): the same zero; a zero at
    # -30 ps gives the same magnitude and the opposite sign
    pts = [(dt, -0.0024 * (dt - 30.0)) for dt in (0.0, 100.0, 20.0, 40.0)]
    f = pm.figures(text(pts))
    assert f["static_phase_error_signed_ps"] == pytest.approx(30.0)
    assert f["pump_zero_slope_ua"] == pytest.approx(-2.4)
    pts = [(dt, 0.0024 * (dt + 30.0)) for dt in (0.0, -100.0, -20.0, -40.0)]
    f = pm.figures(text(pts))
    assert f["static_phase_error_ps"] == pytest.approx(30.0)
    assert f["static_phase_error_signed_ps"] == pytest.approx(-30.0)


def test_bent_charge_uses_the_bracket_not_a_line_through_all():
    # a steeper charge near coincidence (as the bench sees): slope 8 uA over -10 ... +10 ps,
    # 2.4 uA outside; the zero at +2 ps; a line through the outer points would put it elsewhere
    def q(dt):
        if abs(dt) <= 10:
            return 0.008 * (dt - 2.0)
        edge = 0.008 * ((10 if dt > 0 else -10) - 2.0)
        return edge + 0.0024 * (dt - (10 if dt > 0 else -10))
    pts = [(dt, q(dt)) for dt in (-100.0, 100.0, 0.0, 5.0)]
    assert pm.figures(text(pts))["static_phase_error_signed_ps"] == pytest.approx(2.0)


def test_narrowest_bracket_in_either_order():
    # two sign changes (a charge that is not monotonic): the narrower bracket wins, whichever
    # order the runs came in
    pts = [(-50.0, -1.0), (0.0, 1.0), (40.0, -0.5), (44.0, 0.5)]
    for order in (pts, pts[::-1]):
        f = pm.figures(text(order))
        assert f["static_phase_error_signed_ps"] == pytest.approx(42.0)
        assert f["pump_bracket_ps"] == pytest.approx(4.0)
    pts = [(-4.0, -1.0), (0.0, 1.0), (40.0, -0.5), (60.0, 0.5)]
    for order in (pts, pts[::-1]):
        assert pm.figures(text(order))["static_phase_error_signed_ps"] == pytest.approx(-2.0)


def test_exact_zero_point():
    f = pm.figures(text([(-20.0, -0.1), (12.5, 0.0), (80.0, 0.2)]))
    assert f["static_phase_error_ps"] == pytest.approx(12.5)


def test_recorded_run():
    # the deck's lines from a run at tt without mismatch (signoff sim ... --samples 0): the zero
    # between runs 3 (5.59 ps, -0.0477 fC) and 4 (11.21 ps, +0.0035 fC), not between 0 and 1
    f = pm.figures((CASES / "pump_tt_nominal.log").read_text())
    expect = 5.59 + 0.0477182 * (11.21 - 5.59) / (0.00353613 + 0.0477182)
    assert f["static_phase_error_ps"] == pytest.approx(expect)
    assert 10.7 < f["static_phase_error_ps"] < 10.9
    assert f["pump_bracket_ps"] == pytest.approx(5.62)
    assert f["pump_runs"] == 5


def test_not_bracketed_fails():
    with pytest.raises(pm.PumpError, match="not bracketed"):
        pm.figures(text([(0.0, 0.1), (100.0, 0.3), (-60.0, 0.02)]))


def test_garbled_and_missing_fail():
    with pytest.raises(pm.PumpError, match="not a number"):
        pm.figures((CASES / "pump_garbled.log").read_text())
    with pytest.raises(pm.PumpError, match="at least two"):
        pm.figures(text([(0.0, 0.1)]))
    with pytest.raises(pm.PumpError, match="no pump_idd_ua"):
        pm.figures("nothing from the deck\n")
    with pytest.raises(pm.PumpError, match="no pump_k1_q_fc"):
        pm.figures("pump_idd_ua = 400\npump_k0_dt_ps = 0\npump_k0_q_fc = -0.1\n"
                   "pump_k1_dt_ps = 100\n")
    with pytest.raises(pm.PumpError, match="run 1 is missing"):
        pm.figures("pump_idd_ua = 400\npump_k0_dt_ps = 0\npump_k0_q_fc = -0.1\n"
                   "pump_k2_dt_ps = 100\npump_k2_q_fc = 0.1\n")
    with pytest.raises(pm.PumpError, match="not finite"):
        pm.figures(text([(0.0, float("nan")), (100.0, 0.1)]))


def test_operating_point_checked():
    pts = [(0.0, -0.1), (100.0, 0.1)]
    with pytest.raises(pm.PumpError, match="no pump_idd_ua"):
        pm.figures(text(pts, idd=None))
    with pytest.raises(pm.PumpError, match="sinks current"):
        pm.figures(text(pts, idd=-3000.0))


def test_main_reads_the_folder(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text((CASES / "pump_tt_nominal.log").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pm.main() == 0
    assert "static_phase_error_ps = 10.8" in capsys.readouterr().out
    (tmp_path / "run.log").unlink()
    assert pm.main() == 1
    assert "pumpmeas:" in capsys.readouterr().err
