"""Known answers and bad inputs for the supply bench's measurements (benches/supplymeas.py)."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import pllmeas as pm  # noqa: E402
import supplymeas as sm  # noqa: E402

F0 = 800e6
FM = 10e6
T0 = 1 / F0


def pm_edges(dev_pk, f0=F0, fm=FM, periods=4, phase=math.pi / 2):
    """Rising edges of a clock at f0 whose edges are moved by dev_pk*sin(2 pi fm t + phase)."""
    k = np.arange(int(periods * f0 / fm) + 1)
    t = k / f0
    return t + dev_pk * np.sin(2 * math.pi * fm * t + phase)


def test_tie_pp_known_answer_sine_modulation():
    # 10 ps peak of cosine phase modulation over four ripple periods (no part of it along the
    # line): 20 ps peak-to-peak
    pp = sm.tie_pp(pm_edges(10e-12))
    assert pp == pytest.approx(20e-12, rel=0.02)
    # a factor of 2 in the deviation is a factor of 2 in the figure
    assert sm.tie_pp(pm_edges(20e-12)) == pytest.approx(40e-12, rel=0.02)


def test_tie_pp_sine_modulation_less_its_line():
    # sine phase over L = 4 ripple periods: the least-squares line takes a slope
    # b = -12 A / (omega L^2) with it, so the figure is the pp of A sin(wt) - b (t - L/2)
    a, w, L = 10e-12, 2 * math.pi * FM, 4 / FM
    t = np.linspace(0, L, 100001)
    b = -12 * a / (w * L * L)
    y = a * np.sin(w * t) - b * (t - L / 2)
    assert sm.tie_pp(pm_edges(a, phase=0.0)) == pytest.approx(np.ptp(y), rel=0.01)
    assert np.ptp(y) > 1.1 * 2 * a          # larger than 2A: the line is not the clock's


def test_tie_removes_a_frequency_offset():
    plain = sm.tie_pp(pm_edges(10e-12))
    off = sm.tie_pp(pm_edges(10e-12, f0=F0 * 1.003))   # 2.4 MHz off: 1.3 ns drift over 400 ns
    assert off == pytest.approx(plain, rel=0.02)
    assert sm.line_frequency(pm_edges(0.0, f0=F0 * 1.003)) == pytest.approx(F0 * 1.003, rel=1e-9)
    # a clean clock at any frequency has no time-interval error
    assert sm.tie_pp(np.arange(300) / 777e6 + 5e-9) < 1e-18


def test_tie_sign_and_edge_order():
    e = pm_edges(5e-12)
    r = sm.tie(e)
    # the deviation itself, less its own line: late edges (positive deviation) read positive
    k = np.argmax(np.sin(2 * math.pi * FM * np.arange(e.size) / F0 + math.pi / 2))
    assert r[k] > 4.5e-12
    with pytest.raises(pm.MeasureError, match="increasing"):
        sm.tie_pp(e[::-1])


def test_tie_parts_split_tone_and_drift():
    e = pm_edges(8e-12)
    parts = sm.tie_parts(e, FM)
    assert parts["tone_pk"] == pytest.approx(8e-12, rel=0.02)
    assert parts["drift_pp"] < 0.2e-12
    assert parts["rest_pp"] < 0.5e-12
    # a frequency drifting by 100 kHz over the window: a parabola of df*T/(8 f0) peak-to-peak
    k = np.arange(e.size)
    t = k / F0
    span = t[-1]
    df = 100e3
    drifted = e - (df / F0) * t ** 2 / (2 * span)   # frequency rising from F0 to F0 + df
    p2 = sm.tie_parts(drifted, FM)
    assert p2["drift_pp"] == pytest.approx(df * span / (8 * F0), rel=0.05)
    assert p2["tone_pk"] == pytest.approx(8e-12, rel=0.05)


def test_missing_or_extra_edge_fails():
    e = pm_edges(5e-12)
    with pytest.raises(pm.MeasureError, match="missing or extra"):
        sm.tie_pp(np.delete(e, 40))
    with pytest.raises(pm.MeasureError, match="missing or extra"):
        sm.tie_pp(np.sort(np.append(e, e[40] + T0 / 2)))


@pytest.mark.parametrize("bad, msg", [
    (None, "missing"),
    ([], "at least"),
    ([1e-9, 2e-9, 3e-9], "at least"),
    (np.r_[np.arange(20) * T0, np.nan], "not finite"),
    (np.r_[np.arange(20) * T0, 19 * T0], "increasing"),
    ("0 1 2", "not a list of times"),
])
def test_garbled_edges_fail(bad, msg):
    with pytest.raises(pm.MeasureError, match=msg):
        sm.tie_pp(bad)


def test_garbled_text_edges_fail():
    with pytest.raises(pm.MeasureError, match="not a list of times"):
        sm.tie_pp(["1e-9", "x"] * 10)


def test_tone_known_answer_with_drift_and_switching():
    t = np.sort(np.r_[np.linspace(0, 600e-9, 60001), np.random.default_rng(1).uniform(0, 600e-9, 5000)])
    v = (1.8 + 0.010 * np.sin(2 * math.pi * FM * t + 1.0) + 2e3 * (t - 300e-9)
         + 0.004 * np.sign(np.sin(2 * math.pi * F0 * t)))
    r = sm.tone(t, v, FM, 200e-9, 600e-9)
    assert r["pk"] == pytest.approx(0.010, rel=0.01)
    assert r["drift"] == pytest.approx(2e3 * 400e-9, rel=0.05)   # 0.8 mV over 400 ns
    assert r["mean"] == pytest.approx(1.8 + 2e3 * 100e-9, abs=1e-4)
    assert r["pp"] > 0.02
    # half the amplitude reads half
    r2 = sm.tone(t, 1.8 + 0.005 * np.sin(2 * math.pi * FM * t), FM, 200e-9, 600e-9)
    assert r2["pk"] == pytest.approx(0.005, rel=0.01)


def test_tone_bad_window_or_input_fails():
    t = np.linspace(0, 600e-9, 6001)
    v = np.ones_like(t)
    with pytest.raises(pm.MeasureError, match="outside the run"):
        sm.tone(t, v, FM, 500e-9, 700e-9)
    with pytest.raises(pm.MeasureError, match="shorter than one period"):
        sm.tone(t, v, FM, 500e-9, 550e-9)
    with pytest.raises(pm.MeasureError, match="differ in length"):
        sm.tone(t, v[:-1], FM, 200e-9, 600e-9)
    with pytest.raises(pm.MeasureError, match="not finite"):
        sm.tone(t, np.r_[v[:-1], np.inf], FM, 200e-9, 600e-9)


def test_window_frequencies_in_order_and_empty_window_fails():
    e1 = np.arange(0, 100e-9, 1 / 790e6)
    e2 = 100e-9 + np.arange(0, 100e-9, 1 / 810e6)
    f = sm.window_frequencies(np.r_[e1, e2[1:]], [0.0, 99.9e-9, 200e-9])
    assert f[0] == pytest.approx(790e6, rel=1e-3) and f[1] == pytest.approx(810e6, rel=1e-3)
    with pytest.raises(pm.MeasureError, match="holds 0 edges"):
        sm.window_frequencies(e1, [0.0, 99e-9, 300e-9, 400e-9])


def test_start_decaying_tells_a_dying_start_from_a_steady_ramp():
    # the ramps of the runs of 2026-12-22 (tt, ff, ss -40 C): steady, no start transient
    assert not sm.start_decaying([799.363e6, 799.420e6, 799.464e6, 799.505e6])
    assert not sm.start_decaying([800.395e6, 800.444e6, 800.488e6, 800.526e6])
    # a start dying away (steps halving and less) or turning back, and the reverse order of
    # a steady ramp (falling: still steady)
    assert sm.start_decaying([800.0e6, 800.2e6, 800.28e6, 800.30e6])
    assert sm.start_decaying([800.0e6, 800.2e6, 800.3e6, 800.25e6])
    assert not sm.start_decaying([800.526e6, 800.488e6, 800.444e6, 800.395e6])
    # a still frequency
    assert not sm.start_decaying([800.0e6, 800.001e6, 800.0e6, 800.001e6])


def test_start_decaying_refuses_short_or_garbled_input():
    with pytest.raises(pm.MeasureError):
        sm.start_decaying([800e6, 801e6])
    with pytest.raises(pm.MeasureError):
        sm.start_decaying([800e6, float("nan"), 801e6])


def test_largest_step_inside_the_window_known_answer():
    # 25 ps steps up to 200 ns, 6.25 ps from there on: a window from 250 ns reads 6.25 ps
    t = np.r_[np.arange(0, 200e-9, 25e-12), np.arange(200e-9, 660e-9, 6.25e-12)]
    assert sm.largest_step(t, 250e-9, 650e-9) == pytest.approx(6.25e-12, rel=1e-6)
    # a window that reaches back past the switch reads the coarse step (the step entering it)
    assert sm.largest_step(t, 199.99e-9, 650e-9) == pytest.approx(25e-12, rel=1e-6)
    # one long step inside the window is found, whether early or late in it
    for k in (8000 + 8000 + 10, t.size - 2000):    # at 250 ns and at 647 ns
        t2 = np.delete(t, [k, k + 1, k + 2])
        assert sm.largest_step(t2, 250e-9, 650e-9) == pytest.approx(4 * 6.25e-12, rel=1e-6)
    # the step that leaves the window at its end counts too
    t3 = np.arange(0, 400e-9, 6.25e-12)
    t3 = np.r_[t3, t3[-1] + 50e-12, 401e-9]
    assert sm.largest_step(t3, 100e-9, 400e-9) == pytest.approx(50e-12, rel=1e-6)


def test_largest_step_bad_window_or_time_fails():
    t = np.arange(0, 100e-9, 6.25e-12)
    with pytest.raises(pm.MeasureError, match="outside the run"):
        sm.largest_step(t, 50e-9, 200e-9)
    with pytest.raises(pm.MeasureError, match="empty"):
        sm.largest_step(t, 60e-9, 50e-9)
    with pytest.raises(pm.MeasureError, match="increasing"):
        sm.largest_step(t[::-1], 10e-9, 50e-9)
    with pytest.raises(pm.MeasureError, match="missing"):
        sm.largest_step(None, 10e-9, 50e-9)
