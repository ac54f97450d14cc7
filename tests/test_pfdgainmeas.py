"""Known answers, both orders and bad inputs for the pfdgain bench's gain figures."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import pfdgainmeas as pg  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
TARGETS = (-400, -100, -50, -25, 0, 25, 50, 100, 400)


def text(q_int, q_prop=None, widths=None, order=None, skew=0.0, settle=(1.0, 1.0), idd=500.0,
         vint=0.894, vmid=0.894, drop=(), extra=""):
    """A deck's lines: q_int(dt) and q_prop(dt) in fC, widths(dt) -> (up, dn) in ps."""
    q_prop = q_prop or (lambda dt: 25.0 * q_int(dt))
    widths = widths or (lambda dt: (180.0 + max(dt, 0.0), 180.0 + max(-dt, 0.0)))
    lines = [] if idd is None else [f"pfdgain_idd_ua = {idd}"]
    lines += [f"pfdgain_vint_v = {vint}", f"pfdgain_vmid_v = {vmid}"]
    for k, t in enumerate(order or TARGETS):
        dt = t + skew
        up, dn = widths(dt)
        vals = {"target_ps": t, "vint0_mv": 0.1, "dt_ps": dt,
                "qi5_fc": settle[0] * q_int(dt), "qi6_fc": settle[1] * q_int(dt),
                "qp5_fc": settle[0] * q_prop(dt), "qp6_fc": settle[1] * q_prop(dt),
                "up_ps": up, "dn_ps": dn}
        for key, v in vals.items():
            if (k, key) not in drop:
                lines.append(f"pfdgain_k{k}_{key} = {v}")
    return "\n".join(lines) + "\n" + extra


def two_sided(dn_ua, up_ua):
    """Charge (fC) of a pump whose gain is dn_ua below zero and up_ua above (uA = fC/ns)."""
    return lambda dt: 1e-3 * (dn_ua * dt if dt < 0 else up_ua * dt)


def test_known_answer_two_gains():
    # 2.6 uA below zero, 2.2 above: far 2.4, near (0.13 + 0.11 fC over 100 ps) 2.4, ratio 1;
    # the 25 ps segments 2.6 / 2.4 and 2.2 / 2.4
    f = pg.figures(text(two_sided(2.6, 2.2)))
    assert f["pfdgain_int_far_dn_ua"] == pytest.approx(2.6)
    assert f["pfdgain_int_far_up_ua"] == pytest.approx(2.2)
    assert f["pfdgain_int_far_ua"] == pytest.approx(2.4)
    assert f["pfdgain_int_near_ua"] == pytest.approx(2.4)
    assert f["pfdgain_int_gain_ratio"] == pytest.approx(1.0)
    assert f["pfdgain_int_ratio_dn"] == pytest.approx(2.6 / 2.4)
    assert f["pfdgain_int_ratio_up"] == pytest.approx(2.2 / 2.4)
    assert f["pfdgain_int_ratio_max"] == pytest.approx(2.6 / 2.4)
    assert f["pfdgain_int_ratio_min"] == pytest.approx(2.2 / 2.4)
    assert f["pfdgain_prop_far_ua"] == pytest.approx(60.0)    # 25 x the integral's
    assert f["pfdgain_prop_gain_ratio"] == pytest.approx(1.0)
    assert f["pfdgain_at_m400_qi_fc"] == pytest.approx(-1.04)
    assert f["pfdgain_at_p25_dt_ps"] == pytest.approx(25.0)


def test_gains_swapped_and_runs_reversed():
    # the other pump side stronger, runs printed in the reverse order: the same worst values
    # from the other segments
    f = pg.figures(text(two_sided(2.2, 2.6), order=TARGETS[::-1]))
    assert f["pfdgain_int_far_dn_ua"] == pytest.approx(2.2)
    assert f["pfdgain_int_far_up_ua"] == pytest.approx(2.6)
    assert f["pfdgain_int_ratio_dn"] == pytest.approx(2.2 / 2.4)
    assert f["pfdgain_int_ratio_up"] == pytest.approx(2.6 / 2.4)
    assert f["pfdgain_int_ratio_max"] == pytest.approx(2.6 / 2.4)
    assert f["pfdgain_int_ratio_min"] == pytest.approx(2.2 / 2.4)


def test_twice_the_gain_near_zero():
    # 2.4 uA away from zero, 4.8 uA within +-50 ps: the ratio 2, each segment 2; a negative
    # offset keeps the sign (the charge rises with dt)
    def q(dt):
        if abs(dt) <= 50:
            return 4.8e-3 * dt
        return (4.8e-3 * 50 + 2.4e-3 * (abs(dt) - 50)) * (1 if dt > 0 else -1)
    f = pg.figures(text(q))
    assert f["pfdgain_int_far_ua"] == pytest.approx(2.4)
    assert f["pfdgain_int_gain_ratio"] == pytest.approx(2.0)
    assert f["pfdgain_int_ratio_min"] == pytest.approx(2.0)
    assert f["pfdgain_prop_gain_ratio"] == pytest.approx(2.0)


def test_detector_step():
    # the leading pulse 30 ps longer than the offset plus the lagging one: step 60 ps, and
    # the (up - dn) slope through zero 1 + 60 / 100 where the step sits inside +-50 ps
    def widths(dt):
        lead = 30.0 if abs(dt) >= 50 else 30.0 * abs(dt) / 50
        return ((180 + dt + lead, 180.0) if dt > 0 else (180.0, 180 - dt + lead))
    f = pg.figures(text(two_sided(2.4, 2.4), widths=widths))
    assert f["pfdgain_pfd_step_ps"] == pytest.approx(60.0)
    assert f["pfdgain_pfd_gain_ratio"] == pytest.approx(1.6)
    f = pg.figures(text(two_sided(2.4, 2.4)))
    assert f["pfdgain_pfd_step_ps"] == pytest.approx(0.0)
    assert f["pfdgain_pfd_gain_ratio"] == pytest.approx(1.0)


def test_recorded_run():
    # the deck's lines from signoff sim signoff/pll.toml pfdgain --corner tt on the detector
    # before its mend (schematic, 2026-12-24): the integral pump's gain through zero 2.7 x
    f = pg.figures((CASES / "pfdgain_tt_before.log").read_text())
    assert 2.5 < f["pfdgain_int_gain_ratio"] < 3.0
    assert 1.9 < f["pfdgain_prop_gain_ratio"] < 2.3
    assert 2.0 < f["pfdgain_int_far_ua"] < 2.8
    assert 50 < f["pfdgain_prop_far_ua"] < 75


def test_garbled_and_missing_fail():
    with pytest.raises(pg.PfdGainError, match="not a number"):
        pg.figures((CASES / "pfdgain_garbled.log").read_text())
    with pytest.raises(pg.PfdGainError, match="no pfdgain_k3_qp6_fc"):
        pg.figures(text(two_sided(2.4, 2.4), drop={(3, "qp6_fc")}))
    with pytest.raises(pg.PfdGainError, match=r"no run at target\(s\) \[400\]"):
        pg.figures(text(two_sided(2.4, 2.4), order=TARGETS[:-1]))
    with pytest.raises(pg.PfdGainError, match="no pfdgain_idd_ua"):
        pg.figures("nothing from the deck\n")
    with pytest.raises(pg.PfdGainError, match="not finite"):
        pg.figures(text(lambda dt: float("nan")))


def test_runs_refused():
    q = two_sided(2.4, 2.4)
    with pytest.raises(pg.PfdGainError, match="more than 20 ps from its target"):
        pg.figures(text(q, skew=-25.0))
    assert pg.figures(text(q, skew=-11.6))["pfdgain_int_gain_ratio"] == pytest.approx(1.0)
    with pytest.raises(pg.PfdGainError, match="not settled"):
        pg.figures(text(q, settle=(1.0, 1.05)))
    assert pg.figures(text(q, settle=(1.0, 1.02)))["pfdgain_int_far_ua"] == pytest.approx(2.424)
    with pytest.raises(pg.PfdGainError, match="sinks current"):
        pg.figures(text(q, idd=-3000.0))
    with pytest.raises(pg.PfdGainError, match="off vmid"):
        pg.figures(text(q, vint=0.798, vmid=0.892))
    with pytest.raises(pg.PfdGainError, match="far gain is not positive"):
        pg.figures(text(lambda dt: -q(dt)))


def test_main_reads_the_folder(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text((CASES / "pfdgain_tt_before.log").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pg.main() == 0
    assert "pfdgain_int_gain_ratio = 2." in capsys.readouterr().out
    (tmp_path / "run.log").unlink()
    assert pg.main() == 1
    assert "pfdgainmeas:" in capsys.readouterr().err
