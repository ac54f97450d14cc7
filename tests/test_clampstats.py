"""Known answers, both orders and bad inputs for cp_int's clamp statistics (benches/clampstats.py)."""
import json
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import clampstats as cs  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
GOOD = (CASES / "clamp_run_good.log").read_text()
FF_HOT = CASES / "params_fit_ff_125.json"   # the model bench's fit at ff 125 C (docs/runs, 2026-12-25)
SS_HOT = CASES / "params_fit_ss_125.json"   # ... and at ss 125 C


def log(**values):
    """The good log with some figures replaced."""
    text = GOOD
    for k, v in values.items():
        text, n = re.subn(rf"^{k} = .*$", f"{k} = {v}", text, flags=re.M)
        assert n == 1, k
    return text


def make_set(tmp_path, corner, deltas, highs=None, nominal=12.0):
    """A set folder: the nominal run and one run a seed, delta_mv from deltas (seed 1, 2, ...)
    and clamp_lo_v = vcal_lo_v - delta, clamp_hi_v from highs."""
    highs = highs or [1.38] * len(deltas)
    d = tmp_path / "set"
    (d / corner).mkdir(parents=True)
    (d / corner / "run.log").write_text(log(delta_mv=nominal, clamp_lo_v=0.75 - nominal / 1000,
                                            vcal_lo_v=0.75))
    for s, (dl, hi) in enumerate(zip(deltas, highs), start=1):
        (d / f"{corner}_seed{s}").mkdir()
        (d / f"{corner}_seed{s}" / "run.log").write_text(
            log(delta_mv=dl, clamp_lo_v=0.75 - dl / 1000, vcal_lo_v=0.75, clamp_hi_v=hi))
    return d


def test_reads_the_good_log():
    f = cs.read_log(GOOD)
    assert f["clamp_lo_v"] == pytest.approx(0.740431)
    assert f["clamp_hi_v"] == pytest.approx(1.38513)
    # delta is vcal_lo at the trip instants less the clamp: about vcal_lo_v - clamp_lo_v
    assert f["delta_mv"] == pytest.approx(11.2286)
    assert f["delta_mv"] == pytest.approx(1000 * (f["vcal_lo_v"] - f["clamp_lo_v"]), abs=0.05)
    assert f["clamp_lo_off_mv"] == pytest.approx(f["rd_drop_mv"] - f["delta_mv"], abs=1e-3)


def test_known_answer_and_worst_in_both_orders(tmp_path):
    # deltas 10, 12, 14 mV: mean 12, sample sigma 2 (a population sigma would be 1.63); the
    # worst delta is the lowest, the worst low clamp the highest (vcal_lo - 10 mV), the worst
    # high clamp the lowest, whatever the order
    for deltas, highs in (([10.0, 12.0, 14.0], [1.40, 1.39, 1.37]),
                          ([14.0, 12.0, 10.0], [1.37, 1.39, 1.40])):
        d = make_set(tmp_path / str(deltas[0]), "ff_125", deltas, highs)
        s = cs.stats(cs.read_set(d, 3)[("ff", 125)])
        dl, lo, hi = s["delta_mv"], s["clamp_lo_v"], s["clamp_hi_v"]
        assert dl["nominal"] == pytest.approx(12.0)
        assert dl["mean"] == pytest.approx(12.0)
        assert dl["sigma"] == pytest.approx(2.0)
        assert dl["worst"] == pytest.approx(10.0)
        assert lo["worst"] == pytest.approx(0.740)
        assert hi["worst"] == pytest.approx(1.37)
        # 12 - 3 x 2 = 6 mV: met
        assert cs.delta_3sigma_mv(s) == pytest.approx(6.0)


def test_criterion_not_met_is_printed(tmp_path):
    # deltas 2, 6, 10: mean 6, sigma 4, mean - 3 sigma = -6 mV
    d = make_set(tmp_path, "ss_-40", [2.0, 6.0, 10.0])
    text = cs.report(d, 3, [])
    assert re.search(r"delta_3sigma_mv\s+-6\.00 \(NOT MET", text)
    d = make_set(tmp_path / "b", "ss_-40", [10.0, 12.0, 14.0])
    assert re.search(r"delta_3sigma_mv\s+6\.00 \(met", cs.report(d, 3, []))


def test_lock_point_from_the_fitted_tables():
    # ff 125 C: band 7, kept by the search's fallback, 400 MHz at 0.768 V, 11 mV over vcal_lo
    # (0.757271 V); ss 125 C: band 3 with the margin
    lp = cs.lock_point(FF_HOT)
    assert lp["band"] == 7 and not lp["search_margin"]
    assert lp["lock_v"] == pytest.approx(0.7684, abs=5e-4)
    assert lp["above_cal_mv"] == pytest.approx(1000 * (0.7684 - 0.757271), abs=0.5)
    assert lp["need_mv"] == pytest.approx(100 * (1.30969 - 0.757271), abs=0.01)
    lp = cs.lock_point(SS_HOT)
    assert lp["band"] == 3 and lp["search_margin"]
    assert lp["lock_v"] == pytest.approx(0.9110, abs=5e-4)


def test_a_set_with_its_preset_reads_as_it_is(tmp_path):
    # a set holding the preset field is not altered; a garbled preset fails
    d = json.loads(FF_HOT.read_text())
    d["preset"] = {k: {"slew_up_v_per_s": 1e5, "slew_dn_v_per_s": 1e5, "tau_s": 1e-6}
                   for k in ("vmid", "lo", "hi")}
    (tmp_path / "p.json").write_text(json.dumps(d))
    assert cs.lock_point(tmp_path / "p.json")["band"] == 7
    d["preset"] = {"vmid": 1}
    (tmp_path / "p.json").write_text(json.dumps(d))
    with pytest.raises(cs.ClampError, match="preset"):
        cs.lock_point(tmp_path / "p.json")
    (tmp_path / "q.json").write_text("{not json")
    with pytest.raises(cs.ClampError, match="not JSON"):
        cs.lock_point(tmp_path / "q.json")


def test_report_names_the_heights(tmp_path):
    d = make_set(tmp_path, "ff_125", [10.0, 12.0, 14.0])
    text = cs.report(d, 3, [str(FF_HOT)])
    m = re.search(r"above_cal_mv (-?[0-9.]+)  above_clamp_mv (-?[0-9.]+)", text)
    assert m
    # 0.7684 - 0.757271 V = 11.1 mV over vcal_lo; over the clamp's 3-sigma level 11.1 + 6 mV
    assert float(m.group(1)) == pytest.approx(11.1, abs=0.5)
    assert float(m.group(2)) == pytest.approx(float(m.group(1)) + 6.0, abs=0.06)
    assert "kept by the fallback" in text


@pytest.mark.parametrize("name, why", [("clamp_run_garbled.log", "not a number"),
                                       ("clamp_run_refused.log", "op_refused"),
                                       ("clamp_run_tran_refused.log", "tran_refused")])
def test_bad_logs_fail(name, why):
    with pytest.raises(cs.ClampError, match=why):
        cs.read_log((CASES / name).read_text())


def test_missing_figure_and_sinking_supply_fail():
    with pytest.raises(cs.ClampError, match="delta_mv"):
        cs.read_log(re.sub(r"^delta_mv = .*$", "delta_mv = ", GOOD, flags=re.M))
    with pytest.raises(cs.ClampError, match="sinks"):
        cs.read_log(log(idd_ua=-11459.5))
    with pytest.raises(cs.ClampError, match="not finite"):
        cs.read_log(log(clamp_lo_v="nan"))


def test_set_with_a_seed_or_log_missing_fails(tmp_path):
    d = make_set(tmp_path, "tt_27", [10.0, 12.0])
    with pytest.raises(cs.ClampError, match="seed"):
        cs.read_set(d, 3)
    (d / "tt_27_seed2" / "run.log").unlink()
    with pytest.raises(cs.ClampError, match="no run.log"):
        cs.read_set(d, 2)
    with pytest.raises(cs.ClampError):
        cs.read_set(tmp_path / "none", 2)


def test_corner_without_params_fails(tmp_path):
    d = make_set(tmp_path, "tt_27", [10.0, 12.0])
    with pytest.raises(cs.ClampError, match="params"):
        cs.report(d, 2, [str(FF_HOT)])
    assert cs.main([str(d), "--seeds", "2", "--params", str(FF_HOT)]) == 1


def test_exclude_is_named_and_checked(tmp_path):
    d = make_set(tmp_path, "ff_125", [10.0, 14.0, 30.0])
    (d / "ff_125_seed3" / "run.log").write_text((CASES / "clamp_run_refused.log").read_text())
    with pytest.raises(cs.ClampError, match="op_refused"):
        cs.read_set(d, 3)
    text = cs.report(d, 3, [], ("ff_125_seed3",))
    assert "left out by hand: ff_125_seed3" in text
    assert "(2 of 3 samples)" in text
    s = cs.stats(cs.read_set(d, 3, ("ff_125_seed3",))[("ff", 125)])
    assert s["delta_mv"]["mean"] == pytest.approx(12.0)
    for bad in ("ff_125", "ff_125_seed9", "nonsense"):
        with pytest.raises(cs.ClampError):
            cs.read_set(d, 3, (bad,))
