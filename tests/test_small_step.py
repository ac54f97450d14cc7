"""The loop bench's small-step measurement (benches/loop.py, benches/pll.py): the response to a
20 ps reference delay from a pair of runs, the model's answer, the error share, and that the
pair runs at tt alone; on synthetic loop responses with known answers."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop  # noqa: E402
import pllmeas as pm  # noqa: E402

STEADY, CYCLES = loop.STEADY + 1, loop.STEP_CYCLES + 1


def _pair(decay=0.7, step=20e-12, drift=0.3e-12, offset=-24e-12):
    """Two runs from the same start: the same drift (offset, a slope of `drift` a cycle), the
    second with the loop's answer to a reference `step` later from comparison STEADY on, a
    geometric decay: -step * decay**k."""
    k = np.arange(STEADY + CYCLES)
    base = offset + drift * k
    resp = np.where(k >= STEADY, -step * decay ** np.clip(k - STEADY, 0, None), 0.0)
    return base, base + resp, -step * decay ** np.arange(CYCLES)


def test_response_known_answer_drift_cancels():
    plain, delayed, want = _pair()
    m = loop.small_step_response(plain, delayed, STEADY, CYCLES)
    assert m["response_s"] == pytest.approx(want, abs=1e-16)
    assert m["pre_spread_s"] == pytest.approx(0.0, abs=1e-18)
    # 0.7 ** 5 of the delay left after five cycles: 83.19 % corrected
    assert pm.correction_pct(m["response_s"], loop.SMALL_AT) == pytest.approx(83.193, abs=0.01)
    # a slower loop, 0.85 of the error left each cycle: 0.85 ** 5 left, 55.63 % corrected
    plain, delayed, _ = _pair(decay=0.85)
    m2 = loop.small_step_response(plain, delayed, STEADY, CYCLES)
    assert pm.correction_pct(m2["response_s"], loop.SMALL_AT) == pytest.approx(55.629, abs=0.01)


def test_response_less_a_constant_pre_step_difference():
    plain, delayed, want = _pair()
    m = loop.small_step_response(plain, delayed + 1e-12, STEADY, CYCLES)
    assert m["pre_mean_s"] == pytest.approx(1e-12)
    assert m["response_s"] == pytest.approx(want, abs=1e-16)


def test_swapped_runs_or_an_advance_are_refused():
    plain, delayed, _ = _pair()
    with pytest.raises(pm.MeasureError, match="first delayed comparison"):
        loop.small_step_response(delayed, plain, STEADY, CYCLES)
    # twice the delay (or none) is not the 20 ps step either
    _, twice, _ = _pair(step=40e-12)
    with pytest.raises(pm.MeasureError, match="first delayed comparison"):
        loop.small_step_response(plain, twice, STEADY, CYCLES)
    with pytest.raises(pm.MeasureError, match="first delayed comparison"):
        loop.small_step_response(plain, plain, STEADY, CYCLES)


def test_missing_cycles_or_comparisons_are_refused():
    plain, delayed, _ = _pair()
    with pytest.raises(pm.MeasureError, match="comparisons"):
        loop.small_step_response(plain, delayed[:-1], STEADY, CYCLES)
    with pytest.raises(pm.MeasureError, match="comparisons"):
        loop.small_step_response(plain[:STEADY + 3], delayed, STEADY, CYCLES)
    gap = delayed.copy()
    gap[STEADY + 4] = np.nan
    with pytest.raises(pm.MeasureError, match="misses a comparison"):
        loop.small_step_response(plain, gap, STEADY, CYCLES)
    with pytest.raises(pm.MeasureError):
        loop.small_step_response(None, delayed, STEADY, CYCLES)
    with pytest.raises(pm.MeasureError):           # too few cycles after the delay for the share
        loop.small_step_response(plain, delayed, STEADY, loop.SMALL_AT)


def test_runs_that_part_before_the_delay_are_refused():
    plain, delayed, _ = _pair()
    apart = delayed.copy()
    apart[5:STEADY] += 3e-12
    with pytest.raises(pm.MeasureError, match="not the same start"):
        loop.small_step_response(plain, apart, STEADY, CYCLES)


def test_error_share_known_answers():
    t = -20e-12 * 0.7 ** np.arange(CYCLES)
    assert loop.error_share_pct(t, t) == pytest.approx(0.0)
    assert loop.error_share_pct(1.5 * t, t) == pytest.approx(50.0)
    assert loop.error_share_pct(0.5 * t, t) == pytest.approx(50.0)
    assert loop.error_share_pct(-t, t) == pytest.approx(200.0)        # a swapped sign
    # the documents' linear loop (46 % corrected after five cycles) against the transistors'
    # measured response (82 %)
    tr = np.array([-20.3, -18.2, -14.3, -10.1, -6.9, -3.6, -1.5, -0.4]) * 1e-12
    mod = np.array([-20.0, -18.5, -16.6, -14.5, -12.6, -10.8, -9.2, -7.8]) * 1e-12
    want = np.sqrt(np.mean((mod - tr) ** 2)) / np.sqrt(np.mean(tr ** 2)) * 100
    assert loop.error_share_pct(mod, tr) == pytest.approx(want)
    assert 35 < want < 45


def test_error_share_refuses_bad_input():
    t = -20e-12 * 0.7 ** np.arange(CYCLES)
    with pytest.raises(pm.MeasureError):
        loop.error_share_pct(t[:-1], t)
    bad = t.copy()
    bad[3] = np.nan
    with pytest.raises(pm.MeasureError):
        loop.error_share_pct(t, bad)
    with pytest.raises(pm.MeasureError):
        loop.error_share_pct(t, np.zeros_like(t))


def test_placement_delays_every_edge_from_the_step_on():
    from test_loop_bench import _placement_data
    d = _placement_data()
    pl = loop.placement(d, 1.8, offset=0.0, cycles=5, step_at=3, step=-loop.SMALL_STEP)
    plain = loop.placement(d, 1.8, offset=0.0, cycles=5, step_at=None, step=-loop.SMALL_STEP)
    moved = np.array(pl["rises"]) - np.array(plain["rises"])
    assert moved == pytest.approx([0, 0, 0, 20e-12, 20e-12, 20e-12], abs=1e-16)


def test_small_step_corner_is_tt_at_its_temperature():
    assert loop.small_step_corner({"corner": "tt", "temp": float("nan")})
    assert loop.small_step_corner({"corner": "tt", "temp": 27.0})
    assert not loop.small_step_corner({"corner": "tt", "temp": -40.0})
    assert not loop.small_step_corner({"corner": "ss", "temp": 27.0})
    assert not loop.small_step_corner({"corner": "ff", "temp": float("nan")})


# ---- the pair runs beside the step run at tt only (two_run_form, small_step_runs)

def _fake_two_run(monkeypatch, calls):
    monkeypatch.setattr(loop, "drift_runs", lambda env, folder, ch, state, pool: [
        pool.submit(lambda: {"name": "drift"})])
    lock = {"name": "settle", "err": [0.0] * 40, "settled": True, "drift_s": 0.0, "first_s": 1e-9,
            "correction_pct": 50.0, "offset_s": -20e-12, "dvp": 0.0, "vint_end": 1.0,
            "locked_cycles": 40}
    monkeypatch.setattr(loop, "settle_run", lambda env, folder, ch, state, cb: lock)
    monkeypatch.setattr(loop, "settle_notes", lambda s, c: ["# settle"])
    monkeypatch.setattr(loop, "drift_notes", lambda pre: ["# drift"])
    pre = {"band": 0, "trim": 3, "vint": 1.0, "dvp": 0.0, "offset_s": -20e-12, "kvi": 1.3e9,
           "kvi_source": "secant"}
    monkeypatch.setattr(loop, "preset_from_drift", lambda ch, runs, lk: pre)
    fig = {"count_error": 0, "ref_spur_dbc": -60.0, "power_mw": 6.0, "correction_pct": 90.0,
           "steady_offset_ps": -20.0}
    monkeypatch.setattr(loop, "step_run", lambda env, folder, p, state: calls.append("step") or {
        "run": "step_tt", "band": 0, "trim": 3, "vint_v": 1.0, "dvp_v": 0.0,
        "first_error_s": -20e-12, "steady_errors_s": [-20e-12] * 17, "step_errors_s": [0.0] * 11,
        "started_in_lock": True, "steady_spread_s": 1e-12, "figures": fig})
    monkeypatch.setattr(loop.pm, "netlist_source", lambda *a: "schematic")


def test_the_pair_runs_at_tt_only_and_gives_its_figure(monkeypatch, tmp_path):
    calls = []
    _fake_two_run(monkeypatch, calls)
    plain, delayed, _ = _pair()
    seen = {}

    def fake_closed(env, folder, name, band, vint0, dvp0, state, offset, cycles, step_at=None,
                    step=loop.STEP, **kw):
        seen[name] = (step_at, step, cycles, offset)
        err = delayed if step_at is not None else plain
        return {"err": err}, {"t_first": 0.0}
    monkeypatch.setattr(loop, "closed_run", fake_closed)
    monkeypatch.setattr(loop, "comparisons", lambda data, vdd, t: (np.arange(data["err"].size),
                                                                   data["err"]))
    env = {"corner": "tt", "temp": 27.0, "vdd": 1.8}
    fig, src, notes, st = loop.two_run_form(env, tmp_path, {}, None,
                                            small=loop.small_step_corner(env))
    # both from the step run's start; the delayed one 20 ps later from comparison STEADY on
    assert seen["small_tt_nostep"] == (None, -loop.SMALL_STEP, STEADY + CYCLES - 1, -20e-12)
    assert seen["small_tt_step"] == (STEADY, -loop.SMALL_STEP, STEADY + CYCLES - 1, -20e-12)
    assert fig["small_step_corrected5_pct"] == pytest.approx(83.193, abs=0.01)
    assert src["small_step_corrected5_pct"] == "small_tt_step less small_tt_nostep"
    assert st["small"]["response_s"][0] == pytest.approx(-20e-12)
    assert any("small step response" in n and "-20.0 -14.0" in n for n in notes)
    # at ss no small-step run, no figure
    seen.clear()
    env = {"corner": "ss", "temp": 27.0, "vdd": 1.8}
    fig, src, notes, st = loop.two_run_form(env, tmp_path, {}, None,
                                            small=loop.small_step_corner(env))
    assert seen == {} and "small_step_corrected5_pct" not in fig and st["small"] is None
    assert not any("small" in n for n in notes)


def test_a_pair_out_of_lock_or_failed_leaves_its_figure_unprinted(monkeypatch, tmp_path):
    calls = []
    _fake_two_run(monkeypatch, calls)
    plain, delayed, _ = _pair(offset=60e-12)                  # 80 ps off the settled -20 ps

    def fake_closed(env, folder, name, band, vint0, dvp0, state, offset, cycles, step_at=None,
                    step=loop.STEP, **kw):
        return {"err": delayed if step_at is not None else plain}, {"t_first": 0.0}
    monkeypatch.setattr(loop, "closed_run", fake_closed)
    monkeypatch.setattr(loop, "comparisons", lambda data, vdd, t: (np.arange(data["err"].size),
                                                                   data["err"]))
    env = {"corner": "tt", "temp": 27.0, "vdd": 1.8}
    fig, _, notes, st = loop.two_run_form(env, tmp_path, {}, None, small=True)
    assert "small_step_corrected5_pct" not in fig and st["small"] is None
    assert any("did not start in lock" in n and "small_tt_nostep" in n for n in notes)
    # the other figures stand
    assert fig["correction_pct"] == 90.0

    def broken(*a, **kw):
        raise loop.BenchError("small_tt_step: ngspice failed (exit 1)")
    monkeypatch.setattr(loop, "closed_run", broken)
    fig, _, notes, st = loop.two_run_form(env, tmp_path, {}, None, small=True)
    assert "small_step_corrected5_pct" not in fig and fig["count_error"] == 0
    assert any("small-step runs failed: small_tt_step" in n for n in notes)


# ---- the model's answer and the printed figures (benches/pll.py)

class _P:
    fref = 50e6

    def vint_for(self, band, f):
        return 1.0


def test_model_answer_is_differenced_as_the_transistors(monkeypatch):
    import pll
    calls = []

    def fake_response(p, ndiv, band, trim, vint0, dvp0, step_s, steady, cycles):
        # the model's own drift (1 ps a cycle) in both of its runs; a delay (step_s < 0)
        # answered with -d * 0.8**k
        calls.append(step_s)
        k = np.arange(steady + cycles)
        e = 1e-12 * k
        return e + np.where(k >= steady, step_s * 0.8 ** np.clip(k - steady, 0, None), 0.0)
    monkeypatch.setattr(pll, "step_response", fake_response)
    tr = -20e-12 * 0.6 ** np.arange(CYCLES)
    small = {"response_s": tr, "steady": STEADY, "band": 0, "trim": 3, "step_s": 20e-12}
    pct, mod, got_tr, mod5 = pll.small_step_error_pct(_P(), small)
    assert sorted(calls) == [-20e-12, 0.0]
    want_mod = -20e-12 * 0.8 ** np.arange(CYCLES)
    assert mod == pytest.approx(want_mod, abs=1e-16)
    want = np.sqrt(np.mean((want_mod - tr) ** 2)) / np.sqrt(np.mean(tr ** 2)) * 100
    assert pct == pytest.approx(want)
    assert mod5 == pytest.approx((1 - 0.8 ** 5) * 100)

    # a model whose answer has the wrong sign is refused, not compared
    def wrong_sign(p, ndiv, band, trim, vint0, dvp0, step_s, steady, cycles):
        return -fake_response(p, ndiv, band, trim, vint0, dvp0, step_s, steady, cycles)
    monkeypatch.setattr(pll, "step_response", wrong_sign)
    with pytest.raises(pm.MeasureError):
        pll.small_step_error_pct(_P(), small)


def _fake_bench(small):
    def run_bench(env, folder, form, on_closed=None):
        if on_closed is not None:
            on_closed({"band": 0, "vint": 1.0}, {})
        fig = {k: 1.0 for k in loop.FIGURES}
        src = {k: "step_tt" for k in loop.FIGURES}
        if small is not None:
            fig["small_step_corrected5_pct"] = 80.0
            src["small_step_corrected5_pct"] = "small_tt_step less small_tt_nostep"
        step = {"run": "step_tt", "started_in_lock": True, "char": {}, "band": 0, "trim": 3,
                "vint_v": 1.0, "kvi": 1e9, "small": small}
        return fig, src, ["# notes"], step
    return run_bench


def _fake_model(monkeypatch, pll):
    from test_loop_bench import _FakeParams
    monkeypatch.setattr(pll, "loop_blocks", lambda env, folder, ch, rs: {
        "values": {}, "notes": [], "runs": ["pumps_tt"]})
    monkeypatch.setattr(pll, "loop_params", lambda env, ch, step, blocks: {})
    monkeypatch.setattr(pll.Params, "from_dict", classmethod(lambda cls, d: _FakeParams()))
    monkeypatch.setattr(pll, "model_error_pct",
                        lambda p, step: (12.5, np.array([1e-9]), np.array([1e-9])))


def test_loop_bench_prints_the_small_step_at_tt(tmp_path, monkeypatch, capsys):
    import pll
    _fake_model(monkeypatch, pll)
    small = {"response_s": np.array([-20e-12, -10e-12]), "steady": STEADY, "band": 0, "trim": 3,
             "step_s": 20e-12, "corrected_pct": 80.0, "plain": {"run": "small_tt_nostep"},
             "delayed": {"run": "small_tt_step"}}
    monkeypatch.setattr(pll.lb, "run_bench", _fake_bench(small))
    monkeypatch.setattr(pll, "small_step_error_pct", lambda p, sm: (
        33.0, np.array([-20e-12, -15e-12]), sm["response_s"], 40.0))
    env = {"dir": tmp_path, "corner": "tt", "temp": 27.0}
    assert pll.loop_bench(env, "two-run", with_model=True) == 0
    cap = capsys.readouterr()
    assert "small_step_error_pct = 33" in cap.out and "small_step_corrected5_pct = 80" in cap.out
    assert "transistors -20.0 -10.0; model -20.0 -15.0" in cap.out
    assert "model 40.0 %" in cap.out and "model_error_pct = 12.5" in cap.out
    assert cap.err == ""


def test_loop_bench_without_the_pair_at_tt_says_so_and_at_ss_expects_nothing(
        tmp_path, monkeypatch, capsys):
    import pll
    _fake_model(monkeypatch, pll)
    monkeypatch.setattr(pll.lb, "run_bench", _fake_bench(None))
    assert pll.loop_bench({"dir": tmp_path, "corner": "tt", "temp": 27.0}, "two-run",
                          with_model=True) == 0
    cap = capsys.readouterr()
    assert "small_step_error_pct =" not in cap.out
    assert "no figure for small_step_error_pct, small_step_corrected5_pct" in cap.err
    assert pll.loop_bench({"dir": tmp_path, "corner": "ss", "temp": 27.0}, "two-run",
                          with_model=True) == 0
    cap = capsys.readouterr()
    assert "small_step" not in cap.out and cap.err == ""
