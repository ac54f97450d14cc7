"""Known answers and bad inputs of the model's parameters (model/params.py).

tests/cases/model_params_linear.json is synthetic (its note says how): band b runs at
(800 MHz + 1334 MHz/V·(vint − 0.9 V) + 348 MHz/V·dvp) / (1 + 0.06·b), so every slope is known.
tests/cases/model_params_tt.json is the stand-in for the tt fit (its note names the runs).
"""
import copy
import json
from pathlib import Path

import numpy as np
import pytest

from model.params import Params, ParamsError

CASES = Path(__file__).resolve().parent / "cases"
LINEAR = json.loads((CASES / "model_params_linear.json").read_text())
TT = json.loads((CASES / "model_params_tt.json").read_text())


def test_linear_oscillator_known_answers():
    p = Params.from_dict(LINEAR)
    assert p.freq(0, 0.9) == pytest.approx(800e6, rel=1e-12)
    assert p.freq(2, 1.0, -0.05) == pytest.approx((800e6 + 133.4e6 - 17.4e6) / 1.12, rel=1e-12)
    assert p.kvi(0, 0.97) == pytest.approx(1334e6, rel=1e-9)
    assert p.kvp(0, 0.97) == pytest.approx(348e6, rel=1e-9)
    assert p.kvi(3, 1.2) == pytest.approx(1334e6 / 1.18, rel=1e-9)
    # beyond the table's ±0.1 V the tangent continues (linear data: the same line)
    assert p.freq(0, 0.9, 0.25) == pytest.approx(800e6 + 348e6 * 0.25, rel=1e-12)
    assert p.vint_for(0, 800e6) == pytest.approx(0.9, abs=1e-8)
    assert p.vint_for(0, 1340e6) is None           # above the band's top (1333.6 MHz at 1.3 V)
    assert p.vint_for(0, 1300e6) == pytest.approx(0.9 + 500 / 1334, abs=1e-8)
    assert p.band_span(0) == pytest.approx((266.4e6, 1333.6e6), rel=1e-12)
    # cp_int's clamp just outside the table: the range stops at the table's ends
    d = copy.deepcopy(LINEAR)
    d["vint_min"], d["vint_max"] = 0.45, 1.35
    assert Params.from_dict(d).vint_range() == (0.5, 1.3)


def test_vint_and_vp_outside_are_clipped_and_flagged():
    p = Params.from_dict(LINEAR)
    f, clipped = p.freq_flagged(0, 1.5)
    assert clipped and f == pytest.approx(p.freq(0, 1.3))
    f, clipped = p.freq_flagged(0, 0.9, -0.5)
    assert clipped and f == pytest.approx(800e6 - 348e6 * 0.3)
    assert p.freq_flagged(0, 0.9, 0.2) == (pytest.approx(800e6 + 348e6 * 0.2), False)


def test_fast_path_equals_the_surface():
    p = Params.from_dict(TT)
    v = np.linspace(0.45, 1.35, 37)
    d = np.linspace(-0.35, 0.35, 37)
    for band in (0, 4, 7):
        f, clipped = p.freq_fast(band, v, d)
        assert clipped
        assert np.allclose(f, p.surface(band, v, d)[0], rtol=1e-12)


def test_tt_stand_in_interpolates_monotonically_through_its_points():
    p = Params.from_dict(TT)
    for band in range(8):
        v = np.linspace(0.5, 1.3, 801)
        f = p.surface(band, v, np.zeros_like(v))[0]
        assert np.all(np.diff(f) > 0)
        assert p.freq(band, 0.9) == pytest.approx(TT["tuning"]["f_hz"][band][2][1], rel=1e-12)
    # band 0 at vint 0.9 V: the vco bench's Kvp (646.298 and 716.512 MHz at vp -/+ 0.1 V)
    assert p.kvp(0, 0.9) == pytest.approx(351.07e6, rel=1e-4)
    # band 0 at 800 MHz: between the table's points at 0.9 V (676.9 MHz) and 1.1 V (943.8 MHz)
    v800 = p.vint_for(0, 800e6)
    assert 0.95 < v800 < 1.0
    assert 1.2e9 < p.kvi(0, v800) < 1.5e9


def test_pumps_by_code_and_direction():
    d = copy.deepcopy(LINEAR)
    d["ip_dn_a"] = [x * 1.1 for x in d["ip_dn_a"]]
    p = Params.from_dict(d)
    assert p.ip(3, "up") == pytest.approx(64e-6)
    assert p.ip(3, "dn") == pytest.approx(70.4e-6)
    assert p.ip(15, "up") / p.ip(0, "up") == pytest.approx(6.0)
    assert p.cal_dvp(3, "up") == pytest.approx(64e-6 * 5.6e3 / 4)
    assert p.cal_dvp(3, "dn") == pytest.approx(-64e-6 * 5.6e3 / 4)
    for bad in ((16, "up"), (-1, "up"), (3, "down"), (True, "up")):
        with pytest.raises(ParamsError):
            p.ip(*bad)


def _broken(path, value):
    d = copy.deepcopy(LINEAR)
    target = d
    for k in path[:-1]:
        target = target[k]
    if value is KeyError:
        del target[path[-1]]
    else:
        target[path[-1]] = value
    return d


@pytest.mark.parametrize("path, value, words", [
    (("rp_ohm",), KeyError, "missing field(s) rp_ohm"),
    (("wake", "t_start_s"), KeyError, "wake: missing"),
    (("cint_f",), "40p", "cint_f: expected a number"),
    (("cint_f",), -40e-12, "cint_f: must be > 0"),
    (("t_reset_s",), float("nan"), "t_reset_s: not finite"),
    (("ip_up_a",), [64e-6] * 15, "ip_up_a: expected a list of 16"),
    (("div_first_cycles",), 16.0, "div_first_cycles: expected a positive integer"),
    (("runs",), [], "runs: expected a non-empty list"),
    (("tuning", "vint"), [0.5, 0.7, 1.1, 0.9, 1.3], "not ascending"),
    (("tuning", "vint"), [0.5, 0.7, 0.9, 1.1], "at least 5 points"),
    (("tuning", "dvp"), [0.1, 0.0, -0.1], "tuning.dvp"),
    (("cal_dvp_up_v",), [-x for x in LINEAR["cal_dvp_up_v"]], "cal_dvp_up_v must be > 0"),
    (("vint_min",), 1.4, "need vint_min < vint_max"),
    (("kvp_hz_per_v",), 348e6, "unknown field(s) kvp_hz_per_v"),
    (("preset",), KeyError, "missing field(s) preset"),
    (("preset", "hi", "tau_s"), -0.2e-6, "preset.hi.tau_s: must be > 0"),
    (("preset", "lo", "slew_dn_v_per_s"), 0.0, "preset.lo.slew_dn_v_per_s: must be > 0"),
    (("preset", "vmid", "slew_up_v_per_s"), "fast", "preset.vmid.slew_up_v_per_s: expected a number"),
    (("preset", "hi", "slew_up_v_per_s"), KeyError, "preset.hi: expected"),
    (("preset", "mid"), {"slew_up_v_per_s": 1e6, "slew_dn_v_per_s": 1e6, "tau_s": 1e-7},
     "preset: expected a dict of vmid, lo, hi"),
    (("preset",), [1e6, 1e6, 1e-7], "preset: expected a dict"),
    (("t_preset_s",), 80e-9, "unknown field(s) t_preset_s"),
    (("vint_powerup_v",), KeyError, "missing field(s) vint_powerup_v"),
    (("vint_powerup_v",), -1e-3, "vint_powerup_v: must be >= 0"),
    (("vint_powerup_v",), "2 mV", "vint_powerup_v: expected a number"),
    (("vint_powerup_v",), float("inf"), "vint_powerup_v: not finite"),
])
def test_missing_or_garbled_fields_fail_clearly(path, value, words):
    with pytest.raises(ParamsError) as exc:
        Params.from_dict(_broken(path, value))
    assert words in str(exc.value)


def test_a_table_that_falls_with_vint_or_vp_fails():
    d = copy.deepcopy(LINEAR)
    d["tuning"]["f_hz"][5][3] = [x * 0.5 for x in d["tuning"]["f_hz"][5][3]]
    with pytest.raises(ParamsError, match=r"f_hz\[5\]: frequency does not rise with vint"):
        Params.from_dict(d)
    d = copy.deepcopy(LINEAR)
    for row in d["tuning"]["f_hz"][2]:
        row.reverse()
    with pytest.raises(ParamsError, match="rise with vp"):
        Params.from_dict(d)


def test_unreadable_files_fail(tmp_path):
    with pytest.raises(ParamsError, match="cannot be read"):
        Params.from_json(tmp_path / "none.json")
    bad = tmp_path / "bad.json"
    bad.write_text('{"corner": "tt", ')
    with pytest.raises(ParamsError, match="not JSON"):
        Params.from_json(bad)
    with pytest.raises(ParamsError, match="expected a dict"):
        Params.from_dict([1, 2])


def test_round_trip():
    p = Params.from_dict(TT)
    q = Params.from_dict(json.loads(json.dumps(p.to_dict())))
    assert q.freq(3, 1.01, 0.05) == p.freq(3, 1.01, 0.05)
    assert q.note == p.note


def test_preset_entry_read_and_kept():
    p = Params.from_dict(LINEAR)
    assert set(p.preset) == {"vmid", "lo", "hi"}
    assert p.preset["hi"].tau_s == 0.2e-6 and p.preset["lo"].slew_dn_v_per_s == 1e6
    assert (p.preset_level("vmid"), p.preset_level("lo"), p.preset_level("hi")) == (0.9, 0.5, 1.3)
    with pytest.raises(ParamsError):
        p.preset_level("mid")
    q = Params.from_dict(json.loads(json.dumps(p.to_dict())))
    assert q.preset == p.preset


def test_a_partial_set_may_leave_the_preset_unmeasured():
    d = copy.deepcopy(LINEAR)
    d["preset"] = None
    p = Params.from_dict(d)
    assert p.preset is None and not p.complete
    assert Params.from_dict(LINEAR).complete


def test_vint_at_power_up_read_and_kept():
    p = Params.from_dict(LINEAR)
    assert p.vint_powerup_v == 0.002
    q = Params.from_dict(json.loads(json.dumps(p.to_dict())))
    assert q.vint_powerup_v == p.vint_powerup_v and q.complete
    d = copy.deepcopy(LINEAR)
    d["vint_powerup_v"] = 0                  # cint left at 0 V: a level, not a missing figure
    assert Params.from_dict(d).vint_powerup_v == 0.0


def test_a_partial_set_may_leave_vint_at_power_up_unmeasured():
    d = copy.deepcopy(LINEAR)
    d["vint_powerup_v"] = None
    p = Params.from_dict(d)
    assert p.vint_powerup_v is None and not p.complete
    assert Params.from_dict(json.loads(json.dumps(p.to_dict()))).vint_powerup_v is None
