"""The logic bench's measurements in tb/plant.py: known answers and bad inputs.

settled_count, calibration_dc and kvp_for_units (the trim cases' stimulus), Blend (the drift
case's plant between two fits), loop_state (the figures at a lock flag), count_waits and
preset_count_errors (freq_count's wait and the counts against settled presets). The fit is
tests/cases/model_params_tt.json (the contract's format).
"""
import copy
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT))
import plant as pl  # noqa: E402
from model import cal  # noqa: E402
from model.loop import Loop  # noqa: E402
from model.params import Params  # noqa: E402

TT = json.loads((ROOT / "tests" / "cases" / "model_params_tt.json").read_text())


def hot_of(d: dict) -> dict:
    """The same fit 10 % slower in every band and 50 C hotter, with another Rp."""
    h = copy.deepcopy(d)
    h["tuning"]["f_hz"] = [[[0.9 * f for f in row] for row in band] for band in d["tuning"]["f_hz"]]
    h["temp"] = d["temp"] + 50.0
    h["rp_ohm"] = 2 * d["rp_ohm"]
    return h


def test_settled_count_known_answer():
    p = Params.from_dict(TT)
    f = p.freq(0, 0.9)
    assert pl.settled_count(p, 0, 16, 0.9) == pytest.approx(512 * f / (16 * 50e6), rel=1e-12)
    assert pl.settled_count(p, 0, 8, 0.9) == pytest.approx(2 * pl.settled_count(p, 0, 16, 0.9))


def test_calibration_dc_and_kvp_for_units():
    p = Params.from_dict(TT)
    at = pl.lock_point(p, 16)
    assert p.freq(at["band"], at["vint"]) == pytest.approx(800e6, rel=1e-6)
    f_up = p.freq(at["band"], at["vint"], p.cal_dvp(3, "up"))
    f_dn = p.freq(at["band"], at["vint"], p.cal_dvp(3, "dn"))
    dc = pl.calibration_dc(p, 16)
    assert dc == pytest.approx(512 * (f_up - f_dn) / 800e6, rel=1e-9) and dc > 0   # up is faster
    for units in (2.0, 24.0):
        d, k = pl.kvp_for_units(TT, units)
        dc_k = pl.calibration_dc(Params.from_dict(d), 16)
        assert (cal.DAC_FIXED_UNITS + cal.NOMINAL_CODE) * 40 / dc_k == pytest.approx(units, rel=1e-6)
        assert k == pytest.approx(dc_k / dc, rel=1e-6)
    assert pl.kvp_for_units(TT, 2.0)[1] > 1 > pl.kvp_for_units(TT, 24.0)[1]


def test_blend_ends_middle_and_order():
    hot = hot_of(TT)
    b = pl.Blend(TT, hot)
    pc, ph = Params.from_dict(TT), Params.from_dict(hot)
    for x, want in ((0.0, lambda v: pc.freq(2, v)), (1.0, lambda v: ph.freq(2, v)),
                    (0.25, lambda v: 0.75 * pc.freq(2, v) + 0.25 * ph.freq(2, v))):
        p = Params.from_dict(b.at(x))
        for v in b.grid:
            assert p.freq(2, v) == pytest.approx(want(v), rel=1e-12)
    mid = b.at(0.25)
    assert mid["temp"] == pytest.approx(TT["temp"] + 12.5)
    assert mid["rp_ohm"] == pytest.approx(1.25 * TT["rp_ohm"])
    # the other order: three quarters of the way back
    back = pl.Blend(hot, TT).at(0.75)
    assert back["temp"] == pytest.approx(mid["temp"]) and back["rp_ohm"] == pytest.approx(mid["rp_ohm"])
    assert np.allclose(back["tuning"]["f_hz"], mid["tuning"]["f_hz"], rtol=1e-12)


def test_blend_refuses_two_processes():
    other = copy.deepcopy(TT)
    other["corner"] = "ss"
    with pytest.raises(ValueError, match="corner"):
        pl.Blend(TT, other)


class FakePlant(pl.Plant):
    """A Plant without a simulator: its loop and controls set by the test."""

    def __init__(self, d: dict, band: int, vint: float, trim: int = 3, ndiv: int = 16):
        super().__init__(None, d)
        self.lp = Loop(self.p, ndiv, band, trim, vint)
        self.ctl = dict(band=band, trim=trim, ndiv=ndiv)


def test_loop_state_known_answers():
    fp = FakePlant(TT, 0, 0.9)
    p = fp.p
    fp.lp.phase_errors = [(i * 20e-9, (100 - 10 * i) * 1e-12) for i in range(5)]
    st = fp.loop_state(last=5)
    assert st["kvi_mhz_per_v"] == pytest.approx(p.kvi(0, 0.9) / 1e6)
    assert st["kvp_mhz_per_v"] == pytest.approx(p.kvp(0, 0.9) / 1e6)
    assert st["err_rate_ps_per_cycle"] == pytest.approx(-10.0)          # closing: negative
    assert st["err_mean_ps"] == pytest.approx(80.0)
    zero = (p.kvi(0, 0.9) * 0.5 * (p.ii_up_a + p.ii_dn_a)
            / (2 * math.pi * p.kvp(0, 0.9) * 0.5 * (p.ip_up_a[3] + p.ip_dn_a[3]) * p.rp_ohm * p.cint_f))
    assert st["zero_khz"] == pytest.approx(zero / 1e3, rel=1e-9)
    assert st["tail_cycles"] == pytest.approx(p.fref / (2 * math.pi * zero), rel=1e-9)
    assert not st["vint_at_clamp"] and not st["prop_saturated"]
    assert "band 0, trim 3, N 16" in fp.loop_state_text(last=5)


def test_loop_state_flags_the_clamp_and_a_saturated_proportional_path():
    p = Params.from_dict(TT)
    fp = FakePlant(TT, 0, p.vint_min)
    fp.lp.dvp = -0.35
    st = fp.loop_state()
    assert st["vint_at_clamp"] and st["prop_saturated"]
    fp = FakePlant(TT, 0, p.vint_max)
    assert fp.loop_state()["vint_at_clamp"]


def test_count_waits_and_preset_errors():
    fp = FakePlant(TT, 0, 0.9)
    fp.trace = [(k, 0.9 + (0.001 if k < 300 else 0.0), 0.0, 0) for k in range(1, 1200)]
    w = cal.WINDOW
    fp.ctl_changes = [(10, {"band": 0}), (20, {"preset": 3}), (30, {"trim": 5}), (700, {"preset": 2})]
    good = fp.p.freq(0, fp.p.vcal_hi)
    fp.meas = [pl.Meas(20 + 128 + w, "band", 0, "hi", round(512 * good / 800e6), 0, 128, 0.9),
               pl.Meas(700 + 16 + w, "band", 0, "lo", 10, 0, 16, fp.p.vcal_lo + 0.004),
               pl.Meas(900, "band", 0, "lo", None, 0, 16)]           # a time-out: left out
    waits = fp.count_waits()
    assert [x for _, x in waits] == [128, 16]             # the trim change is no count step
    errs = fp.preset_count_errors()
    assert [e[:2] for e in errs] == [(0, "hi"), (0, "lo")]
    assert abs(errs[0][2] - errs[0][3]) < 1 and errs[1][2] == 10
    assert errs[1][4] == pytest.approx(4.0)               # vint 4 mV above vcal_lo
    assert fp.count_waits(since_k=20 + 128 + w) == waits[1:]
