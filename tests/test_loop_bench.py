"""The loop bench's own measurement steps, on synthetic waveforms with known answers."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop  # noqa: E402
import pllmeas as pm  # noqa: E402


def square(t, f, t0=0.0):
    return np.where(((t - t0) * f) % 1.0 < 0.5, 1.8, 0.0)


def write_wrdata(path, t, columns):
    rows = np.column_stack([np.column_stack([t, c]) for c in columns])
    np.savetxt(path, rows)


@pytest.mark.parametrize("freqs", [(800e6, 400e6), (400e6, 800e6)])
def test_segment_frequencies_in_order(tmp_path, freqs):
    t_seg = 20e-9
    t = np.arange(0, 35e-9 + 2 * t_seg, 2e-12)
    f = np.where(t < 35e-9 + t_seg, freqs[0], freqs[1])
    phase = np.cumsum(f) * 2e-12
    v = np.where(phase % 1.0 < 0.5, 1.8, 0.0)
    write_wrdata(tmp_path / "char_tt_band_osc.txt", t, [v])
    got = loop.segment_frequencies(tmp_path, "char_tt_band", 2, t_seg, 1.8)
    assert got[0] == pytest.approx(freqs[0], rel=2e-3)
    assert got[1] == pytest.approx(freqs[1], rel=2e-3)


def test_segment_frequencies_stopped_segment_is_zero(tmp_path):
    t = np.arange(0, 75e-9, 2e-12)
    v = np.where(t < 55e-9, square(t, 800e6), 0.0)
    write_wrdata(tmp_path / "char_tt_band_osc.txt", t, [v])
    got = loop.segment_frequencies(tmp_path, "char_tt_band", 2, 20e-9, 1.8)
    assert got[0] == pytest.approx(800e6, rel=2e-3) and got[1] == 0.0


def test_segment_frequencies_missing_output_fails(tmp_path):
    with pytest.raises(pm.MeasureError):
        loop.segment_frequencies(tmp_path, "char_tt_band", 1, 20e-9, 1.8)


def test_comparisons_sign_and_start():
    t = np.arange(0, 200e-9, 5e-12)
    ref = square(t, 50e6, 10e-9)
    div = square(t, 50e6, 10.7e-9)  # divider 0.7 ns late
    data = {"time": t, "ref": ref, "div": div}
    edges, err = loop.comparisons(data, 1.8, 50e-9)
    assert edges[0] == pytest.approx(50e-9, abs=10e-12)
    assert np.allclose(err, 0.7e-9, atol=10e-12)


def test_reference_wave_steps_one_period_short():
    rises = [20e-9, 40e-9, 59e-9]
    text = loop.ref_wave(rises, 1.8)
    pts = [float(x) for x in text[4:-1].split()]
    times = pts[0::2]
    assert times == sorted(times)
    assert pytest.approx(59e-9 - 50e-12) in times


# ---- operating-point check (review L4): known good, supply sinking, node outside, garbled

CASES = Path(__file__).resolve().parent / "cases"


def test_operating_point_good_passes():
    point = loop.check_operating_point(CASES / "loop_op_good.txt", 1.8, "good")
    assert point["xpll.xloop.vmid"] == pytest.approx(0.9)
    assert point["vdd#branch"] == pytest.approx(-5.2e-3)


def test_operating_point_supply_sinking_refused():
    with pytest.raises(loop.BenchError, match="takes in 24 mA"):
        loop.check_operating_point(CASES / "loop_op_sinking.txt", 1.8, "sink")


def test_operating_point_node_outside_rails_refused():
    with pytest.raises(loop.BenchError, match="xbias.fb 163"):
        loop.check_operating_point(CASES / "loop_op_outside.txt", 1.8, "outside")


@pytest.mark.parametrize("case", ["loop_op_garbled.txt", "loop_op_missing.txt"])
def test_operating_point_garbled_or_missing_fails(case):
    with pytest.raises(loop.BenchError, match="first points"):
        loop.check_operating_point(CASES / case, 1.8, "bad")


# ---- settled (review L6): the mean of the last 16 cycles against the 16 before

def test_settled_known_answer():
    err = np.concatenate([np.linspace(1e-9, 0, 20), np.full(40, 55e-12)])
    ok, d = loop.settled(err)
    assert ok and d == pytest.approx(0.0, abs=1e-15)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_settled_drift_either_way_is_not_settled(sign):
    err = np.concatenate([np.full(16, 40e-12), np.full(16, 40e-12 + sign * 12e-12)])
    ok, d = loop.settled(err)
    assert not ok and d == pytest.approx(sign * 12e-12)


def test_settled_refuses_a_climb_inside_the_window():
    # the settling run's last 32 cycles at tt in a clean CI run: the two 16-cycle means 4.1 ps
    # apart (under the old 10 ps), the last errors climbing 0.7 ps a cycle
    err = np.array([28, 28, 28, 28, 27, 27, 27, 27, 27, 27, 27, 27, 27, 27, 27, 28,
                    28, 28, 28, 28, 29, 29, 29, 29, 29, 30, 31, 32, 33, 36, 38, 40]) * 1e-12
    ok, d = loop.settled(np.concatenate([np.zeros(10), err]))
    assert not ok and d == pytest.approx(np.mean(err[16:]) - np.mean(err[:16]))
    # a flat tail with the same mean difference of 2 ps but no trend is settled
    flat = np.concatenate([np.full(16, 25e-12), np.full(16, 27e-12)])
    assert loop.settled(flat)[0]
    # a slope alone (the means 1 ps apart) is refused
    ramp = np.concatenate([np.full(16, 30e-12), 30.5e-12 + (np.arange(16) - 7.5) * 0.15e-12])
    assert not loop.settled(ramp)[0]


def test_settled_short_or_missing_comparison():
    with pytest.raises(pm.MeasureError):
        loop.settled(np.zeros(31))
    err = np.zeros(40)
    err[-3] = np.nan
    assert loop.settled(err)[0] is False


# ---- the preset from the drift runs (review L3)

def drift_data(f_osc, vp, vint, cycles=6, t0=40e-9):
    ref = t0 + np.arange(cycles + 1) * loop.TREF
    div = t0 + 30e-12 + np.arange(cycles + 1) * loop.NDIV / f_osc
    t = np.arange(0, ref[-1] + 5e-9, 10e-12)
    data = {"time": t, "vp": np.full(t.size, vp), "vint": np.full(t.size, vint)}
    return data, ref, div - ref


def test_drift_measure_takes_out_the_excursion_of_vp_from_vint():
    # divider periods say 800.4 MHz; vp - vint sits at 15 mV, 10 mV above its settled 5 mV, at
    # Kvp 300 MHz/V, so the oscillator at the settled vp - vint runs 3 MHz slower: 797.4 MHz
    # (an absolute vp, 0.985 V against 5 mV, or the sign turned, lands hundreds of MHz off)
    data, ref, err = drift_data(800.4e6, 0.985, 0.97)
    d = loop.drift_measure(data, ref, err, 300e6, 0.005, 1.1e9)
    assert d["f_hz"] == pytest.approx(797.4e6, abs=2e3)
    assert d["vint_close"] == pytest.approx(0.97)
    assert d["first_s"] == pytest.approx(30e-12)
    # vp below vint by as much: 3 MHz faster than the divider says
    data, ref, err = drift_data(800.4e6, 0.965, 0.97)
    assert loop.drift_measure(data, ref, err, 300e6, 0.005, 1.1e9)["f_hz"] \
        == pytest.approx(803.4e6, abs=2e3)


def test_drift_measure_too_short_fails():
    data, ref, err = drift_data(800e6, 0.97, 0.97, cycles=2)
    with pytest.raises(pm.MeasureError):
        loop.drift_measure(data, ref, err, 300e6, 0.0, 1.1e9)


def test_secant_known_zero_and_fallback():
    g = lambda x: 1.4e9 * (x - 0.9712)  # noqa: E731
    assert loop.secant(0.970, g(0.970), 0.972, g(0.972), 1.4e9) == pytest.approx(0.9712)
    # two equal points give no slope: the guess is used
    assert loop.secant(0.970, g(0.970), 0.970, g(0.970), 1.4e9) == pytest.approx(0.9712)
    # a slope of the wrong sign is refused for the guess
    assert loop.secant(0.970, 1e6, 0.972, 1.8e6, 1e9) == pytest.approx(0.9675)
    assert loop.secant(0.970, 1e6, 0.972, 0.5e6, 1e9) == pytest.approx(0.969)


def test_nodesets_map_the_loop_side_and_skip_presets():
    state = {"xpll.xloop.xbias.ns": 0.4, "xpll.xloop.vcp": 0.9, "xpll.vint": 0.9,
             "xpll.vp": 0.9, "xpll.xosc.vring": 1.45, "vdd#branch": -5e-3}
    assert loop.nodesets(state, "loop") == {"xloop.xbias.ns": 0.4, "vp": 0.9}
    core = loop.nodesets(state, "core")
    assert "xpll.vint" not in core and core["xpll.xosc.vring"] == 1.45
    assert loop.nodesets({"xpll.xosc.r0n": 0.03}, "core") == {}
    assert loop.nodesets(None, "core") == {}


def test_window_mean_known_answer():
    t = np.linspace(0, 10e-9, 101)
    v = np.where(t < 5e-9, 0.0, 1.0)
    assert pm.window_mean(t, v, 0, 10e-9) == pytest.approx(0.5, abs=0.01)
    # a ramp over the second half only: a quarter, not a half (catches a window's wrong end)
    assert pm.window_mean(t, t / 10e-9, 0, 5e-9) == pytest.approx(0.25, abs=1e-6)
    for call in (lambda: pm.window_mean(t, v, 20e-9, 30e-9),
                 lambda: pm.window_mean(t, v[:50], 0, 10e-9),
                 lambda: pm.window_mean(None, v, 0, 10e-9)):
        with pytest.raises(pm.MeasureError):
            call()


def test_bench_env_reads_the_corner(tmp_path, monkeypatch):
    header, cells = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* ss\n")
    cells.write_text("* cells\n")
    for k, v in {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": cells, "SIGNOFF_DIR": tmp_path,
                 "SIGNOFF_CORNER": "ss", "SIGNOFF_VDD": "1.71", "SIGNOFF_TEMP": "125"}.items():
        monkeypatch.setenv(k, str(v))
    env = pm.bench_env()
    assert (env["corner"], env["vdd"], env["temp"], env["dir"]) == ("ss", 1.71, 125.0, tmp_path)
    monkeypatch.delenv("SIGNOFF_TEMP")
    assert pm.bench_env(default_temp=27.0)["temp"] == 27.0
    monkeypatch.setenv("SIGNOFF_VDD", "one")
    with pytest.raises(pm.MeasureError, match="not a number"):
        pm.bench_env()
    monkeypatch.setenv("SIGNOFF_VDD", "1.71")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "nokit.spice"))
    with pytest.raises(pm.MeasureError, match="does not exist"):
        pm.bench_env()
    monkeypatch.delenv("SIGNOFF_HEADER")
    with pytest.raises(pm.MeasureError, match="SIGNOFF_HEADER is not set"):
        pm.bench_env()


def test_settled_overlay_takes_the_characterisation_point():
    ramp = {"xpll.xloop.vmid": 0.52, "xpll.vref_reg": 0.73, "xpll.xosc.vring": 1.19,
            "xpll.xloop.xbias.lm": 0.906, "xpll.xloop.ibp": 0.58, "xpll.xloop.xcpp.n1": 0.4}
    state, moved = loop.settled_overlay(ramp, CASES / "char_op_good.txt", 1.71, "char")
    # the shared blocks take the solved point; the pump's node and the mirror's gate keep the ramp's
    assert state["xpll.xloop.vmid"] == 0.905 and state["xpll.vref_reg"] == 0.904
    assert state["xpll.xosc.vring"] == 1.468 and state["xpll.xosc.xvreg.fb"] == 0.899
    assert state["xpll.xloop.ibp"] == 0.58 and state["xpll.xloop.xcpp.n1"] == 0.4
    assert "ring_vco_node" not in state and moved == 5
    assert ramp["xpll.xloop.vmid"] == 0.52          # the ramp's own state is left as it was
    with pytest.raises(loop.BenchError, match="non-physical"):
        loop.settled_overlay(ramp, CASES / "char_op_outside.txt", 1.71, "char")
    with pytest.raises(loop.BenchError, match="no node"):
        loop.settled_overlay(ramp, CASES / "char_op_unshared.txt", 1.71, "char")
    with pytest.raises(loop.BenchError):
        loop.settled_overlay(ramp, CASES / "no_such_file.txt", 1.71, "char")


def test_operating_point_skips_a_phase_count():
    path = CASES / "loop_op_phase.txt"
    point = loop.check_operating_point(path, 1.8, "settle", ("xosc.ph",))
    assert point["xosc.ph"] == pytest.approx(-16.3)
    with pytest.raises(loop.BenchError, match="xosc.ph"):
        loop.check_operating_point(path, 1.8, "settle")


# ---- the loop bench's model comparison on its own block runs beside the closed runs (benches/pll.py)

def _fake_bench(calls):
    def run_bench(env, folder, form, on_closed=None):
        calls.append("char")                 # the characterisation runs before the hook
        if on_closed is not None:
            on_closed({"band": 0, "vint": 1.0}, {"xpll.vp": 0.9})
        calls.append("closed")
        fig = {k: 1.0 for k in loop.FIGURES}
        src = {k: "step_tt" for k in loop.FIGURES}
        step = {"run": "step_tt", "started_in_lock": True, "char": {}, "band": 0,
                "trim": 3, "vint_v": 1.0, "kvi": 1e9}
        return fig, src, ["# notes"], step
    return run_bench


class _FakeParams:
    runs = ["r"]
    ii_up_a = ii_dn_a = 4e-6
    rp_ohm, cp_f, cint_f, t_reset_s, tau_ctl_s = 5.6e3, 3.7e-12, 4e-11, 2e-10, 1e-9

    def kvp(self, band, vint):
        return 1.7e8

    def ip(self, code, direction):
        return 6.4e-5


def test_loop_bench_runs_its_own_blocks_beside_the_closed_runs(tmp_path, monkeypatch, capsys):
    import pll
    calls = []
    monkeypatch.setattr(pll.lb, "run_bench", _fake_bench(calls))
    monkeypatch.setattr(pll, "loop_blocks", lambda env, folder, ch, rs: (
        calls.append(("blocks", folder.name, ch["band"])) or {"values": {}, "notes": ["# blocks"],
                                                               "runs": ["pumps_tt"]}))
    monkeypatch.setattr(pll, "loop_params", lambda env, ch, step, blocks: {"partial": 1})
    monkeypatch.setattr(pll.Params, "from_dict", classmethod(lambda cls, d: _FakeParams()))
    monkeypatch.setattr(pll, "model_error_pct",
                        lambda p, step: (12.5, np.array([1e-9]), np.array([1e-9])))
    env = {"dir": tmp_path, "corner": "tt"}
    assert pll.loop_bench(env, "two-run", with_model=True) == 0
    out = capsys.readouterr().out
    # its own block runs, in its own folder, once the characterisation has given the band
    assert calls.index(("blocks", "blocks", 0)) > calls.index("char")
    assert "model_error_pct = 12.5" in out and "locked_cycles = 1" in out
    assert "loop bench's own block runs" in out
    # without --model no block runs and no model figure is printed
    calls.clear()
    assert pll.loop_bench(env, "two-run", with_model=False) == 0
    assert not any(isinstance(c, tuple) for c in calls)
    assert "model_error_pct" not in capsys.readouterr().out


def test_failed_block_runs_leave_the_transistor_figures(tmp_path, monkeypatch, capsys):
    import pll

    def broken(env, folder, ch, rs):
        raise pll.blockfit.FitError("pumps_tt27: no current")
    monkeypatch.setattr(pll.lb, "run_bench", _fake_bench([]))
    monkeypatch.setattr(pll, "loop_blocks", broken)
    assert pll.loop_bench({"dir": tmp_path, "corner": "tt"}, "two-run", with_model=True) == 0
    cap = capsys.readouterr()
    assert "ref_spur_dbc = 1" in cap.out and "model_error_pct =" not in cap.out
    assert "block runs beside the loop failed: pumps_tt27" in cap.out
    assert "no figure for model_error_pct" in cap.err


def _blocks(code3=64e-6):
    ip = [(3 + k) / 6 * code3 for k in range(16)]
    return {"values": {"vmid": 0.9, "vcal_lo": 0.75, "vcal_hi": 1.29, "vint_min": 0.73,
                       "vint_max": 1.32, "ip_up_a": ip, "ip_dn_a": ip, "ii_up_a": 4e-6,
                       "ii_dn_a": 4.1e-6, "cal_dvp_up_v": [0.01 * (3 + k) for k in range(16)],
                       "cal_dvp_dn_v": [-0.01 * (3 + k) for k in range(16)],
                       "rp_ohm": 5.6e3, "cp_f": 3.75e-12, "cint_f": 40e-12,
                       "t_reset_s": 2e-10, "tau_ctl_s": 1e-9, "div_first_cycles": 16,
                       "t_div_s": 3e-10},
            "notes": [], "runs": ["pumps_tt27", "filter_tt27"]}


def test_loop_params_known_gains_at_the_lock_point():
    import pll
    from model.params import Params, ParamsError
    ch = {"band": 2, "f_vp": (800e6 - 8.4e6, 800e6, 800e6 + 9.0e6), "refine_runs": 2}
    step = {"vint_v": 1.05, "kvi": 1.1e9}
    d = pll.loop_params({"corner": "tt", "vdd": 1.8, "temp": 27.0}, ch, step, _blocks())
    p = Params.from_dict(d)
    assert not p.complete and p.bands == (2,)
    assert p.vint_for(2, 800e6) == pytest.approx(1.05, abs=1e-6)
    assert p.kvi(2, 1.05) == pytest.approx(1.1e9, rel=1e-6)
    # Kvp: the central difference of the refine run's vp steps (8.4 and 9.0 MHz over 2 x 50 mV)
    assert p.kvp(2, 1.05) == pytest.approx((17.4e6) / (2 * loop.DVP), rel=1e-6)
    assert p.freq(2, 1.06) == pytest.approx(800e6 + 1.1e9 * 0.01, rel=1e-9)
    # the refine run's points at vp - vint = -/+ 50 mV are the table's dvp columns
    assert p.freq(2, 1.05, loop.DVP) == pytest.approx(809.0e6, rel=1e-9)
    assert p.freq(2, 1.05, -loop.DVP) == pytest.approx(791.6e6, rel=1e-9)
    with pytest.raises(ParamsError):
        p.freq(0, 1.05)                     # a band the loop bench did not measure


def test_loop_params_need_every_block_value():
    import pll
    from model.params import Params, ParamsError
    blocks = _blocks()
    del blocks["values"]["cint_f"]
    ch = {"band": 0, "f_vp": (790e6, 800e6, 810e6), "refine_runs": 1}
    with pytest.raises(ParamsError):
        Params.from_dict(pll.loop_params({"corner": "tt", "vdd": 1.8, "temp": 27.0}, ch,
                                         {"vint_v": 1.0, "kvi": 1e9}, blocks))


GMIN_TRIAL = """Note: Starting dynamic gmin stepping

Error: 1.39344e+218, 2 out of range for ^
    in line b.xpll.xloop.xpfd.xrd.brbody

Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Note: True gmin stepping completed
"""


def test_ngspice_errors_drops_an_abandoned_gmin_trial_only():
    assert loop.ngspice_errors(GMIN_TRIAL + "ngspice-45 done\n") == []
    # no stepping completed after the failed trial: its error stands
    failed = GMIN_TRIAL.replace("Note: True gmin stepping completed\n", "")
    assert loop.ngspice_errors(failed) == ["Error: 1.39344e+218, 2 out of range for ^"]
    # an error outside the trial always counts
    assert loop.ngspice_errors(GMIN_TRIAL + "Error: measure t2 failed\n") == ["Error: measure t2 failed"]
    # a trial that never ended: its errors stand
    assert loop.ngspice_errors("Note: Starting dynamic gmin stepping\nError: singular matrix\n") \
        == ["Error: singular matrix"]


# ---- a run that halts part-way and ends there when its caller has enough (settling run)

# a 1 MHz sine into a 300-section RC ladder: some 4 s to 40 us, the part written in a
# fraction of that, so the bench's poll sees the part long before the end
RC_DECK = "part-way test: an RC ladder\nV1 n0 0 sin(0 1 1e6)\n" + "".join(
    f"R{k} n{k} n{k + 1} 1k\nC{k} n{k + 1} 0 1p\n" for k in range(300)) + "Rb n300 b 1\nCb b 0 1p\n"


def test_control_writes_the_part_then_goes_on():
    lines = loop.control("run", "tran 1n 5e-6", "v(b)", first=True, parts=[(2e-6, "run_150")])
    i = lines.index
    assert i("stop after 3") < i("stop when time > 2e-06") < i("tran 1n 5e-6")
    assert i("shell touch run_first.done") < i("wrdata run_150.txt v(b)") \
        < i("shell touch run_150.done") < i("delete all") < i("wrdata run.txt v(b)")
    assert lines.count("resume") == 2
    # without a part nothing halts but the first points
    plain = loop.control("run", "tran 1n 5e-6", "v(b)", first=True)
    assert not any(ln.startswith("stop when") for ln in plain) and plain.count("resume") == 1


@pytest.mark.parametrize("enough", [True, False])
def test_run_ngspice_ends_at_the_part_only_when_enough(tmp_path, enough):
    seen = []
    deck = RC_DECK + "\n".join(loop.control("rc", "tran 1n 40e-6 0 1n", "v(b)", first=False,
                                            parts=[(2e-6, "rc_part")])) + "\n"

    def judge(path):
        t = np.loadtxt(path)[:, 0]
        seen.append(float(t[-1]))
        return enough
    loop.run_ngspice(tmp_path, "rc", deck, parts=[("rc_part", judge)])
    assert len(seen) == 1 and 2e-6 <= seen[0] < 2.1e-6        # asked once, at the part
    assert (tmp_path / "rc_part.txt").exists()
    assert (tmp_path / "rc.txt").exists() is (not enough)
    if not enough:
        assert np.loadtxt(tmp_path / "rc.txt")[-1, 0] == pytest.approx(40e-6)


def test_run_ngspice_with_a_part_still_fails_on_an_error(tmp_path):
    deck = RC_DECK + "R2 b 0 {nosuchparam}\n" + "\n".join(
        loop.control("rc", "tran 1n 40e-6 0 1n", "v(b)", first=False, parts=[(2e-6, "rc_part")])) + "\n"
    with pytest.raises(loop.BenchError):
        loop.run_ngspice(tmp_path, "rc", deck, parts=[("rc_part", lambda path: True)])


def test_control_writes_several_parts_in_order():
    lines = loop.control("run", "tran 1n 5e-6", "v(b)", first=True,
                         parts=[(1e-6, "run_at5"), (2e-6, "run_at10"), (3e-6, "run_at15")])
    i = lines.index
    assert i("stop when time > 1e-06") < i("tran 1n 5e-6") < i("wrdata run_at5.txt v(b)") \
        < i("stop when time > 2e-06") < i("wrdata run_at10.txt v(b)") \
        < i("stop when time > 3e-06") < i("wrdata run_at15.txt v(b)") < i("wrdata run.txt v(b)")
    assert lines.count("resume") == 4 and lines.count("delete all") == 3


def test_run_ngspice_reports_every_part_and_runs_to_the_end(tmp_path):
    seen = []
    parts = [(k * 5e-6, f"rc_at{k}") for k in (1, 2, 3)]
    deck = RC_DECK + "\n".join(loop.control("rc", "tran 1n 40e-6 0 1n", "v(b)", first=False,
                                            parts=parts)) + "\n"

    def progress(path):
        seen.append((path.name, float(np.loadtxt(path)[-1, 0])))
        return False
    loop.run_ngspice(tmp_path, "rc", deck, parts=[(name, progress) for _, name in parts])
    assert [n for n, _ in seen] == ["rc_at1.txt", "rc_at2.txt", "rc_at3.txt"]
    assert all(k * 5e-6 <= t < k * 5e-6 + 0.1e-6 for k, (_, t) in zip((1, 2, 3), seen))
    full = np.loadtxt(tmp_path / "rc.txt")
    assert full[-1, 0] == pytest.approx(40e-6)
    # the halts leave the run as it would be without them
    plain = RC_DECK + "\n".join(loop.control("rc2", "tran 1n 40e-6 0 1n", "v(b)", first=False)) + "\n"
    loop.run_ngspice(tmp_path, "rc2", plain)
    ref = np.loadtxt(tmp_path / "rc2.txt")
    assert np.interp(full[:, 0], ref[:, 0], ref[:, 1]) == pytest.approx(full[:, 1], abs=1e-6)
    wall, cpu = loop.RUN_TIMES["rc"]
    assert wall > 0 and 0 < cpu <= wall + 1


# ---- the preset from the two drift runs (run side by side)

def _drift_run(v, kvi=1.2e9, v0=1.0442, step=0.1e-3):
    # step: vint's move from the preset to the loop's closing (ring start, closing charge)
    return {"preset": v, "vint_close": v + step, "f_hz": loop.FTARGET + kvi * (v + step - v0 - step)}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_drift_preset_known_answer_in_either_order(order):
    runs = [_drift_run(1.0440 - 1e-3), _drift_run(1.0440 + 1e-3)]
    runs = [runs[i] for i in order]
    assert loop.drift_preset(runs, 1.1e9) == pytest.approx(1.0442, abs=1e-7)


def test_drift_preset_root_outside_the_pair_and_the_step_to_the_closing():
    runs = [_drift_run(1.0400, step=0.3e-3), _drift_run(1.0420, step=0.3e-3)]
    # the root in vint as the loop closes lies 2.2 mV above the upper run; the preset is that
    # less the runs' step from preset to closing
    assert loop.drift_preset(runs, 1.1e9) == pytest.approx(1.0442, abs=1e-7)


def test_drift_preset_falls_back_to_the_characterisation_slope():
    a, b = _drift_run(1.0432), _drift_run(1.0452)
    b["f_hz"] = a["f_hz"] - 1e6           # a slope of the wrong sign: the guess is taken
    root = a["vint_close"] - (a["f_hz"] - loop.FTARGET) / 1.2e9
    assert loop.drift_preset([a, b], 1.2e9) == pytest.approx(root - 0.1e-3, abs=1e-9)


def test_drift_preset_refuses_one_run_or_equal_presets():
    with pytest.raises(pm.MeasureError):
        loop.drift_preset([_drift_run(1.044)], 1.1e9)
    with pytest.raises(pm.MeasureError):
        loop.drift_preset([_drift_run(1.044), _drift_run(1.044)], 1.1e9)


def test_drift_measure_takes_out_vint_excursion():
    # the divider's periods show the oscillator 2 MHz fast while vint sits 1 mV above its value
    # at the closing for the whole window, vp riding on it 3 mV above: with Kvi 2 GHz/V (taken
    # at fixed vp - vint) that is vint's own doing, and vp - vint stays at its settled 3 mV
    tref = loop.TREF
    ref = np.arange(8) * tref + 100e-9
    f_true = 800e6
    period = loop.NDIV / (f_true + 2e6)
    div = ref[0] + np.arange(8) * period
    err = div - ref
    t = np.linspace(90e-9, 300e-9, 4001)
    vint = np.where(t < ref[0] - 0.5e-9, 1.0, 1.001)
    data = {"time": t, "vp": vint + 0.003, "vint": vint}
    d = loop.drift_measure(data, ref, err, kvp=170e6, dvp_lock=0.003, kvi=2e9)
    assert d["vint_close"] == pytest.approx(1.0, abs=1e-9)
    assert d["f_hz"] == pytest.approx(f_true, abs=2e3)
    # vp held still while vint moves (the former wiring) is an excursion of vp - vint of
    # -1 mV: 170 kHz more, which the known answer above would miss
    held = dict(data, vp=np.full_like(t, 1.003))
    d2 = loop.drift_measure(held, ref, err, kvp=170e6, dvp_lock=0.003, kvi=2e9)
    assert d2["f_hz"] - f_true == pytest.approx(170e3, abs=5e3)


def test_drift_runs_start_both_runs_at_once_around_the_estimate(tmp_path, monkeypatch):
    seen = {}

    def fake_closed(env, folder, name, band, v, dvp0, state, offset, cycles, **kw):
        seen[name] = (v, dvp0, offset, cycles)
        return {"v": v}, {"t_first": 140e-9, "t_div0": 120e-9, "buffer": 0.3e-9}
    monkeypatch.setattr(loop, "closed_run", fake_closed)
    monkeypatch.setattr(loop, "comparisons", lambda data, vdd, t: (np.array([t]), np.array([0.0])))
    ch = {"vint": 1.0442, "kvi": 1.2e9, "kvp": 170e6, "band": 0, "vmid": 0.9}
    runs = loop.drift_runs({"corner": "tt", "vdd": 1.8}, tmp_path, ch)
    (va, dvpa, oa, ca), (vb, dvpb, ob, cb) = seen["drift_tt_a"], seen["drift_tt_b"]
    assert va == pytest.approx(1.0442 - 1e-3) and vb == pytest.approx(1.0442 + 1e-3)
    # vp preset at rest on vint (vp - vint = 0), not at vmid
    assert dvpa == dvpb == 0.0 and oa == ob == 0.0 and ca == cb == loop.DRIFT_CYCLES
    assert [r["placed"]["t_first"] for r in runs] == [140e-9, 140e-9]
    # the settled vp - vint's correction and the secant come afterwards
    kvi = 1.2e9
    monkeypatch.setattr(loop, "drift_measure", lambda data, ref, err, kvp, dvp, kvi_: {
        "f_hz": loop.FTARGET + kvi * (data["v"] - 1.0442) + kvp * dvp,
        "vint_close": data["v"], "first_s": 0.0})
    pre = loop.preset_from_drift(ch, runs, {"offset_s": 60e-12, "dvp": 0.0})
    assert pre["vint"] == pytest.approx(1.0442, abs=1e-7) and pre["kvi"] == pytest.approx(kvi)
    assert pre["offset_s"] == 60e-12 and pre["dvp"] == 0.0
    # a settled vp 1 mV above vint runs the oscillator 170 kHz faster: the preset moves down,
    # and the step run's vp starts 1 mV above its vint
    pre2 = loop.preset_from_drift(ch, runs, {"offset_s": 60e-12, "dvp": 0.001})
    assert pre2["vint"] == pytest.approx(1.0442 - 170e6 * 1e-3 / kvi, abs=1e-7)
    assert pre2["dvp"] == pytest.approx(0.001)
    with pytest.raises(KeyError):                # a lock without vp - vint is refused
        loop.preset_from_drift(ch, runs, {"offset_s": 60e-12, "vp": 0.9})


# ---- a closed run places its own reference (placement, closed_run, run_interactive)

def _placement_data(t_div0=120.6e-9, period=1 / 800e6, buffer=0.31e-9, vdd=1.8):
    t = np.arange(0, 123.8e-9, 5e-12)
    ref = np.where((t > loop.T_CAL + buffer) & (t < loop.T_CAL + buffer + 10e-9), vdd, 0.0)
    div = np.where((t > t_div0) & (t < t_div0 + 1.25e-9), vdd, 0.0)
    # an oscillator square wave with rising edges at t_div0 - k periods
    ph = ((t - t_div0) / period) % 1.0
    lo = np.where(ph < 0.5, vdd, 0.0)
    return {"time": t, "ref": ref, "div": div, "lo_i_p": lo}


def test_placement_known_answer_and_the_step():
    d = _placement_data()
    pl = loop.placement(d, 1.8, offset=50e-12, cycles=5, step_at=3)
    assert pl["buffer"] == pytest.approx(0.31e-9, abs=6e-12)
    assert pl["t_div0"] == pytest.approx(120.6e-9, abs=6e-12)
    # the second divider edge 16 periods after the first; the source leads it by offset + buffer
    t_div1 = 120.6e-9 + 16 / 800e6
    assert pl["t_first"] == pytest.approx(t_div1 - 50e-12 - 0.31e-9, abs=10e-12)
    r = np.array(pl["rises"])
    assert r.size == 6 and np.diff(r)[:2] == pytest.approx([loop.TREF] * 2)
    assert r[3] - r[2] == pytest.approx(loop.TREF - loop.STEP)      # the step: 1 ns early
    assert pl["t_close"] == pytest.approx(pl["t_first"] - loop.TREF / 2)
    # a negative offset (divider early) puts the reference later
    pl2 = loop.placement(d, 1.8, offset=-50e-12, cycles=5, step_at=None)
    assert pl2["t_first"] - pl["t_first"] == pytest.approx(100e-12, abs=1e-15)


def test_placement_refuses_a_missing_edge_or_a_late_halt():
    d = _placement_data()
    no_div = dict(d, div=np.zeros_like(d["div"]))
    with pytest.raises(pm.MeasureError):
        loop.placement(no_div, 1.8, 0.0, 5, None)
    no_ref = dict(d, ref=np.zeros_like(d["ref"]))
    with pytest.raises(pm.MeasureError):
        loop.placement(no_ref, 1.8, 0.0, 5, None)
    with pytest.raises(pm.MeasureError):       # the loop would close before the halt
        loop.placement(d, 1.8, 0.0, 5, None, t_pause=135e-9)


PWL_DECK = ("pipe-mode test: an RC low-pass on a PWL source\n"
            "Vs a 0 pwl(0 0 1n 0 1.1n 1 100n 1)\nR1 a b 1k\nC1 b 0 10f\n.end\n")


def test_run_interactive_alters_a_source_for_the_times_to_come(tmp_path):
    seen = []

    def at_pause(path):
        d = np.loadtxt(path)
        seen.append(float(d[-1, 0]))
        return {"commands": [loop.alter_pwl("vs", [(0, 0), (1e-9, 0), (1.1e-9, 1), (20e-9, 1),
                                                   (20.1e-9, 0), (100e-9, 0)])],
                "stops": [(30e-9, lambda p: {"end": True})]}
    loop.run_interactive(tmp_path, "rc", PWL_DECK, "tran 10p 60n 0 50p", "v(b)", 1.8,
                         [(10e-9, at_pause)])
    assert len(seen) == 1 and 10e-9 <= seen[0] < 10.1e-9
    d = np.loadtxt(tmp_path / "rc.txt")
    assert d[-1, 0] == pytest.approx(30e-9, abs=0.1e-9)          # ended at its stop
    assert np.interp(15e-9, d[:, 0], d[:, 1]) == pytest.approx(1.0, abs=1e-3)
    assert np.interp(25e-9, d[:, 0], d[:, 1]) == pytest.approx(0.0, abs=1e-3)   # the new fall
    wall, cpu = loop.RUN_TIMES["rc"]
    assert wall > 0 and cpu >= 0


def test_run_interactive_fails_on_a_bad_command_or_a_dead_run(tmp_path):
    with pytest.raises(loop.BenchError):
        loop.run_interactive(tmp_path, "rc", PWL_DECK, "tran 10p 60n 0 50p", "v(b)", 1.8,
                             [(10e-9, lambda p: {"commands": ["alter @nosuch[pwl] = [ 0 0 ]"]})])
    bad = PWL_DECK.replace("R1 a b 1k", "R1 a b {nosuchparam}")
    with pytest.raises(loop.BenchError):
        loop.run_interactive(tmp_path, "rc2", bad, "tran 10p 60n 0 50p", "v(b)", 1.8,
                             [(10e-9, lambda p: None)])


# ---- the settling run's stages: run_closed ends at the first stage its caller calls enough

def _fake_closed_run(monkeypatch, tmp_path, end_at):
    """run_closed with ngspice stood in: each stage's part file holds its stage count in every
    probe, the whole run's file holds 999; a stale part file of a later stage lies in the
    folder. Returns what run_closed returns and the stages its caller was asked about."""
    t = np.array([0.0, 1e-9])
    write_wrdata(tmp_path / "s_300.txt", t, [np.full(2, -1.0)] * len(loop.PROBES))  # stale

    def fake_run(folder, name, text, vdd, skip=(), parts=None, nice=0):
        for part_name, ask in parts:
            k = int(part_name.rsplit("_", 1)[1])
            write_wrdata(folder / f"{part_name}.txt", t, [np.full(2, float(k))] * len(loop.PROBES))
            if ask(folder / f"{part_name}.txt"):
                return ""
        write_wrdata(folder / f"{name}.txt", t, [np.full(2, 999.0)] * len(loop.PROBES))
        return ""
    monkeypatch.setattr(loop, "run_ngspice", fake_run)
    monkeypatch.setattr(loop, "loop_deck", lambda *a, **k: "")
    asked = []

    def enough(data, k):
        asked.append(k)
        assert data[loop.PROBES[0]][0] == k        # the stage's own data
        return k == end_at
    env = {"vdd": 1.8}
    out = loop.run_closed(env, tmp_path, "s", 0, 0.9, 100e-9, 450, part_cycles=(150, 300),
                          enough=enough)
    return out, asked


@pytest.mark.parametrize("end_at, stages_asked, cycles, value",
                         [(150, [150], 150, 150.0), (300, [150, 300], 300, 300.0),
                          (None, [150, 300], 450, 999.0)])
def test_run_closed_ends_at_the_first_stage_called_enough(monkeypatch, tmp_path, end_at,
                                                          stages_asked, cycles, value):
    (data, n), asked = _fake_closed_run(monkeypatch, tmp_path, end_at)
    assert asked == stages_asked and n == cycles
    assert data[loop.PROBES[0]][0] == value


def test_run_closed_without_its_data_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(loop, "run_ngspice", lambda *a, **k: "")
    monkeypatch.setattr(loop, "loop_deck", lambda *a, **k: "")
    with pytest.raises(loop.BenchError):
        loop.run_closed({"vdd": 1.8}, tmp_path, "s", 0, 0.9, 100e-9, 450,
                        part_cycles=(150, 300), enough=lambda d, k: False)


# ---- vp rests on vint (vint_buf): every preset and fit in vp - vint

ENV = {"vdd": 1.8, "header": "/kit/header.spice", "netlist": "/kit/cells.spice"}


def _ics(text):
    line = next(ln for ln in text.splitlines() if ln.startswith(".ic "))
    return dict(item.split("=") for item in line.split()[1:])


def test_loop_deck_presets_vp_about_vint():
    text = loop.loop_deck(ENV, "step_tt", 0, 1.0312, [loop.T_CAL], None, 50e-12, dvp0=0.0042)
    ics = _ics(text)
    assert float(ics["v(xpll.vint)"]) == pytest.approx(1.0312)
    assert float(ics["v(xpll.xloop.vcp)"]) == pytest.approx(1.0312)
    assert float(ics["v(xpll.vp)"]) == pytest.approx(1.0354)         # vint0 + dvp0
    # vp at rest on vint: the drift runs' preset
    rest = _ics(loop.loop_deck(ENV, "drift_tt_a", 0, 0.98, [loop.T_CAL], None, 50e-12, dvp0=0.0))
    assert float(rest["v(xpll.vp)"]) == pytest.approx(0.98)
    # without dvp0 vp takes no initial condition (solved at rest on vint, as vint_buf gives it)
    assert "v(xpll.vp)" not in _ics(loop.loop_deck(ENV, "op_tt", 0, 0.98, [loop.T_CAL], None, 50e-12))
    with pytest.raises(loop.BenchError, match="needs vint0"):
        loop.loop_deck(ENV, "x", 0, None, [], None, 50e-12, dvp0=0.0)


def test_settling_deck_passes_the_behavioural_offset_in_vp_minus_vint():
    beh = {"fc": 800.2e6, "vc": 1.03, "k1": 1.3e9, "k2": -4e8, "kvp": 1.9e8, "dvpc": 0.0,
           "ph0": 11.2}
    text = loop.loop_deck(ENV, "settle_tt", 0, 1.03, [100e-9], 90e-9, 200e-9, beh)
    line = next(ln for ln in text.splitlines() if ln.startswith("xosc "))
    assert "dvpc=0.000000" in line and "vpc=" not in line.replace("dvpc=", "")
    assert " pll_loop" in text and "osc_div_behav.spice" in text
    assert "v(vp)" not in _ics(text)


def test_char_deck_steps_vp_about_vint():
    segs = [{"band": 0, "vint": 1.0}, {"band": 0, "vint": 1.0, "dvp": -loop.DVP},
            {"band": 0, "vint": 1.0, "dvp": loop.DVP}]
    text = loop.char_deck(ENV, "char_tt_refine0", segs, 25e-9, 20e-12)
    vvp = next(ln for ln in text.splitlines() if ln.startswith("Vvp "))
    assert vvp.startswith("Vvp vp vint pwl(")
    vals = [float(x) for x in vvp[vvp.index("(") + 1:-1].split()][1::2]
    assert vals[0] == 0.0 and min(vals) == -loop.DVP and max(vals) == loop.DVP
    assert "vmid" not in vvp


def test_band_edge_keeps_the_fit_inside_vints_usable_range():
    assert loop.VLO == 0.75 and loop.VHI == 1.30
    assert loop.band_edge(1.0) == pytest.approx(1.2)
    assert loop.band_edge(-1.0) == pytest.approx(loop.VLO)
    for side in (1.0, -1.0):
        assert loop.VLO <= loop.band_edge(side) <= loop.VHI


def test_settle_summary_takes_vp_minus_vint():
    t = np.arange(0, 40 * loop.TREF + 30e-9, 20e-12)
    # edges between the samples, so that each crossing sits as far from its edge
    ref = square(t, 50e6, 10.005e-9)
    div = square(t, 50e6, 10.005e-9 + 40e-12)   # divider 40 ps late
    vint = 1.0 + 1e-3 * t / t[-1]                # vint creeping, vp riding 4 mV above it
    data = {"time": t, "ref": ref, "div": div, "vint": vint, "vp": vint + 0.004}
    s = loop.settle_summary("settle_tt", data, 1.8, 10.005e-9, 38)
    assert s["dvp"] == pytest.approx(0.004, abs=1e-6)
    assert s["offset_s"] == pytest.approx(40e-12, abs=2e-12) and s["settled"]
    assert "vp" not in s


BEHAV_DECK = """osc_div_behav: f in vp - vint
.include {behav}
Vint vint 0 {vint}
Vvp vp vint {dvp}
xosc 0 0 0 0 0 vint vp 0 0 0 0 0 0 0 0 0 0 lo_i_p lo_q_p lo_i_n lo_q_n div osc_div_behav
+ fc=800e6 vc=1.0 k1=1.2e9 k2=-5e8 kvp=1.7e8 dvpc={dvpc} ndiv=16 vhi=1.8
.ic v(xosc.ph)=0
.control
tran 10p 20n 0 100p
wrdata {out} v(xosc.ph)
quit
.endc
.end
"""


@pytest.mark.parametrize("vint, dvp, dvpc", [(1.02, 0.01, 0.0), (1.02, -0.01, 0.0),
                                             (0.97, 0.01, 0.004)])
def test_behavioural_oscillator_known_frequency(tmp_path, vint, dvp, dvpc):
    behav = Path(loop.ROOT) / "benches/behav/osc_div_behav.spice"
    out = tmp_path / f"ph_{vint}_{dvp}.txt"
    deck = tmp_path / "b.sp"
    deck.write_text(BEHAV_DECK.format(behav=behav, vint=vint, dvp=dvp, dvpc=dvpc, out=out.name))
    import subprocess
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, check=True, capture_output=True)
    d = np.loadtxt(out)
    f = (d[-1, 1] - d[0, 1]) / (d[-1, 0] - d[0, 0])
    x = vint - 1.0
    # k1, k2 in vint at fixed vp - vint; kvp on vp - vint less the fit's own offset
    want = 800e6 + 1.2e9 * x - 5e8 * x * x + 1.7e8 * (dvp - dvpc)
    assert f == pytest.approx(want, abs=1e3)


def test_preset_from_drift_says_when_the_secant_falls_back(tmp_path, monkeypatch):
    ch = {"vint": 1.0184, "kvi": 1.331e9, "kvp": 245e6, "band": 0}
    runs = [{"name": f"drift_tt_{t}", "preset": v, "data": {"v": v}, "ref": None, "err": None,
             "placed": {}} for t, v in (("a", 1.0174), ("b", 1.0194))]
    # drift_tt of the first run with vp on vint: the higher preset ran slower (803.03 against
    # 801.46 MHz), a slope of the wrong sign
    f = {1.0174: 803.032e6, 1.0194: 801.464e6}
    monkeypatch.setattr(loop, "drift_measure", lambda data, ref, err, kvp, dvp, kvi: {
        "f_hz": f[data["v"]], "vint_close": data["v"] + 0.1e-3, "first_s": 0.0})
    pre = loop.preset_from_drift(ch, runs, {"offset_s": 21.6e-12, "dvp": -0.05e-3})
    assert pre["kvi"] == ch["kvi"] and pre["kvi_secant"] == pytest.approx(-784e6, rel=1e-3)
    assert "outside a third to three times" in pre["kvi_source"]
    assert "drift_tt_a" in pre["kvi_source"]
    # on the characterisation's slope through run a's point
    assert pre["vint"] == pytest.approx(1.0174 - 3.032e6 / 1.331e9, abs=1e-7)
    # a secant within bounds is taken and said so
    f[1.0194] = f[1.0174] + 2.4e6
    pre = loop.preset_from_drift(ch, runs, {"offset_s": 21.6e-12, "dvp": 0.0})
    assert pre["kvi"] == pytest.approx(1.2e9) and pre["kvi_source"] == "the runs' secant"


# ---- a refused start, run once more with gmin stepping off

def test_source_stepped_puts_the_option_before_control_or_end():
    deck = "t\nR1 a 0 1k\n.options method=trap\n.control\ntran 1n 10n\n.endc\n.end\n"
    out = loop.source_stepped(deck).splitlines()
    assert out.index(loop.SOURCE_STEPPED) == out.index(".control") - 1
    assert out.count(loop.SOURCE_STEPPED) == 1
    out = loop.source_stepped("t\nR1 a 0 1k\n.end\n").splitlines()
    assert out[-2:] == [loop.SOURCE_STEPPED, ".end"]
    with pytest.raises(loop.BenchError):
        loop.source_stepped("t\nR1 a 0 1k\n")


def test_check_operating_point_refuses_with_its_own_error(tmp_path):
    f = tmp_path / "r_first.txt"
    f.write_text("time v(a) vdd#branch\n0 6.9 1.2\n")
    with pytest.raises(loop.OperatingPointError):
        loop.check_operating_point(f, 1.8, "r")
    f.write_text("time v(a)\n0 x\n")      # unreadable: a BenchError, not a refusal
    with pytest.raises(loop.BenchError) as e:
        loop.check_operating_point(f, 1.8, "r")
    assert not isinstance(e.value, loop.OperatingPointError)


def test_a_refused_start_runs_once_more_source_stepped(tmp_path, monkeypatch):
    calls = []

    def fake(folder, name, text, *args):
        calls.append(text)
        loop.RUN_TIMES[name] = (10.0, 8.0)
        if len(calls) == 1:
            (folder / f"{name}.log").write_text("first")
            (folder / f"{name}_first.txt").write_text("time v(a)\n0 6.9\n")
            raise loop.OperatingPointError(f"{name}: non-physical operating point: 1 nodes")
        return "second"

    monkeypatch.setattr(loop, "RETRIED", {})
    assert loop._retrying(fake, tmp_path, "r", "t\n.end\n") == "second"
    assert loop.SOURCE_STEPPED not in calls[0] and loop.SOURCE_STEPPED in calls[1]
    assert (tmp_path / "r_refused.log").read_text() == "first"
    assert (tmp_path / "r_refused_first.txt").exists()
    assert loop.RUN_TIMES["r"] == (20.0, 16.0)
    assert "r" in loop.RETRIED and "gmin stepping off" in loop.times_note(["r"])


def test_a_second_refusal_or_another_error_is_not_retried(tmp_path, monkeypatch):
    monkeypatch.setattr(loop, "RETRIED", {})

    def always(folder, name, text, *args):
        raise loop.OperatingPointError(f"{name}: non-physical operating point")
    with pytest.raises(loop.OperatingPointError):
        loop._retrying(always, tmp_path, "r2", "t\n.end\n")
    calls = []

    def broken(folder, name, text, *args):
        calls.append(1)
        raise loop.BenchError(f"{name}: ngspice failed")
    with pytest.raises(loop.BenchError):
        loop._retrying(broken, tmp_path, "r3", "t\n.end\n")
    assert len(calls) == 1
