"""The model bench's block measurements (benches/blockfit.py) on inputs with known answers."""
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import blockfit as bf  # noqa: E402


def square_edges(f, t0, t1):
    return np.arange(t0, t1, 1 / f)


# ---------------------------------------------------------------- frequency windows

@pytest.mark.parametrize("f1,f2", [(800e6, 400e6), (400e6, 800e6)])
def test_window_frequency_each_window_its_own(f1, f2):
    e = np.concatenate([square_edges(f1, 0.1e-9, 20e-9), square_edges(f2, 20.05e-9, 40e-9)])
    assert bf.window_frequency(e, 0, 20e-9)[0] == pytest.approx(f1, rel=1e-9)
    assert bf.window_frequency(e, 20e-9, 40e-9)[0] == pytest.approx(f2, rel=1e-9)


def test_window_frequency_drift():
    # periods 1.00, 1.01, 1.02 ns: drift 2 % of the mean period
    e = np.cumsum([0, 1.00e-9, 1.01e-9, 1.02e-9])
    f, drift = bf.window_frequency(e, 0, 5e-9)
    assert f == pytest.approx(3 / 3.03e-9)
    assert drift == pytest.approx(0.02 / 1.01, rel=1e-3)


def test_window_frequency_too_few_edges_fails():
    with pytest.raises(bf.FitError, match="no output with two"):
        bf.window_frequency([1e-9, 30e-9], 0, 10e-9)


def test_window_frequency_four_phases_short_window():
    # 500 MHz, four outputs a quarter period apart; a window of 1.3 periods holds two edges
    # of one output only, and that output's period is the answer (no quadrature error in it)
    f = 500e6
    phases = [square_edges(f, 0.1e-9 + k * 0.5e-9 + (0.03e-9 if k == 1 else 0), 40e-9)
              for k in range(4)]
    got, _ = bf.window_frequency(phases, 10.05e-9, 10.05e-9 + 1.3 / f)
    assert got == pytest.approx(f, rel=1e-9)
    with pytest.raises(bf.FitError):
        bf.window_frequency(phases, 10.05e-9, 10.05e-9 + 0.9 / f)


# ---------------------------------------------------------------- slopes and means

@pytest.mark.parametrize("rate", [2.5, -2.5])
def test_slope_known_rate_and_sign(rate):
    t = np.linspace(0, 20e-6, 401)
    v = 0.97 + rate * t + 1e-6 * np.sin(2 * math.pi * t / 1e-6)
    assert bf.slope(t, v, 5e-6, 20e-6) == pytest.approx(rate, rel=0.02)


def test_slope_too_few_samples_fails():
    t = np.linspace(0, 20e-6, 11)
    with pytest.raises(bf.FitError, match="samples"):
        bf.slope(t, t, 5e-6, 6e-6)


def test_settled_mean_and_unsettled():
    t = np.linspace(0, 1e-6, 1001)
    flat = np.full_like(t, 5e-5)
    assert bf.settled_mean(t, flat, 1e-6, 0.2e-6, "x", 1e-3, 0) == pytest.approx(5e-5)
    ramp = 5e-5 * (1 + t / 1e-6)          # still moving 20 % over the last 0.2 us
    with pytest.raises(bf.FitError, match="not settled"):
        bf.settled_mean(t, ramp, 1e-6, 0.2e-6, "x", 1e-2, 0)


# ---------------------------------------------------------------- pulses, edges, latency

def pulse_wave(t, rise, width):
    return np.where((t >= rise) & (t < rise + width), 1.8, 0.0)


@pytest.mark.parametrize("w_up,w_dn", [(190e-12, 210e-12), (210e-12, 190e-12)])
def test_pulse_width_each_output(w_up, w_dn):
    t = np.arange(0, 80e-9, 1e-12)
    up, dn = pulse_wave(t, 50e-9, w_up), pulse_wave(t, 50e-9, w_dn)
    assert bf.pulse_width(t, up, 0.9, 48e-9) == pytest.approx(w_up, abs=2e-12)
    assert bf.pulse_width(t, dn, 0.9, 48e-9) == pytest.approx(w_dn, abs=2e-12)


def test_pulse_width_missing_or_open_pulse_fails():
    t = np.arange(0, 80e-9, 1e-12)
    with pytest.raises(bf.FitError, match="no pulse"):
        bf.pulse_width(t, np.zeros_like(t), 0.9, 10e-9)
    with pytest.raises(bf.FitError, match="does not end"):
        bf.pulse_width(t, np.where(t > 60e-9, 1.8, 0.0), 0.9, 10e-9)


def divider_edges(first, latency, n=16, period=1.25e-9, t_rel=7.2e-9):
    lo = t_rel + 0.6e-9 + period * np.arange(60)
    div = lo[first - 1] + latency + n * period * np.arange(3)
    return lo, t_rel, div


def test_first_division_known_edge_and_latency():
    lo, t_rel, div = divider_edges(16, 0.38e-9)
    assert bf.first_division(lo, t_rel, div, 16) == (16, pytest.approx(0.38e-9))


def test_first_division_early_edge_is_counted():
    lo, t_rel, div = divider_edges(15, 0.2e-9)
    assert bf.first_division(lo, t_rel, div, 16)[0] == 15


def test_first_division_wrong_ratio_or_no_edge_fails():
    lo, t_rel, div = divider_edges(16, 0.38e-9, n=8)
    with pytest.raises(bf.FitError, match="expected 16"):
        bf.first_division(lo, t_rel, div, 16)
    with pytest.raises(bf.FitError, match="div edges"):
        bf.first_division(lo, t_rel, div[:1], 16)


# ---------------------------------------------------------------- supply recovery, start

def dip_wave(t, t_on, dip, tau, v0=1.45):
    after = t >= t_on
    return np.where(after, v0 - dip * np.exp(-np.clip(t - t_on, 0, None) / tau), v0)


@pytest.mark.parametrize("tau", [10e-9, 30e-9])
def test_recovery_dip_and_tau(tau):
    t = np.arange(0, 300e-9, 0.1e-9)
    v = dip_wave(t, 20e-9, 0.03, tau)
    dip, got_tau, final = bf.recovery(t, v, 20e-9, 300e-9)
    assert dip == pytest.approx(0.03, rel=0.01)
    assert got_tau == pytest.approx(tau, rel=0.02)
    assert final == pytest.approx(1.45, abs=1e-5)


def test_recovery_no_dip_or_not_recovered_fails():
    t = np.arange(0, 100e-9, 0.1e-9)
    with pytest.raises(bf.FitError, match="no dip"):
        bf.recovery(t, np.full_like(t, 1.45), 20e-9, 100e-9)
    with pytest.raises(bf.FitError, match="not recovered"):
        bf.recovery(t, dip_wave(t, 20e-9, 0.03, 200e-9), 20e-9, 100e-9)


def test_first_full_swing_skips_a_runt():
    t = np.arange(0, 20e-9, 1e-12)
    v = np.zeros_like(t)
    v[(t > 5e-9) & (t < 5.5e-9)] = 1.1           # runt: never reaches 0.9 vdd
    v[(t > 8e-9) & (t < 8.6e-9)] = 1.8
    assert bf.first_full_swing(t, v, 1.8, 2e-9) == pytest.approx(8e-9, abs=2e-12)
    with pytest.raises(bf.FitError, match="no full-swing"):
        bf.first_full_swing(t, np.where(t > 5e-9, 1.1, 0.0), 1.8, 2e-9)


# ---------------------------------------------------------------- tables and the lock point

def test_crossing_inside_and_outside():
    v = [0.5, 0.7, 0.9, 1.1, 1.3]
    f = np.array([300, 400, 600, 800, 900]) * 1e6
    assert bf.crossing_inside(v, f, 700e6) == pytest.approx(1.0)
    with pytest.raises(bf.FitError, match="outside"):
        bf.crossing_inside(v, f, 950e6)
    with pytest.raises(bf.FitError, match="monotonic"):
        bf.crossing_inside(v, f[::-1], 700e6)


def test_lock_point_nearest_band_at_vmid():
    assert bf.VINT[1] == 0.9 and bf.VINT[2] - bf.VINT[1] == pytest.approx(0.15)
    table = np.zeros((8, 5, 3))
    for b in range(8):
        table[b, :, 1] = (np.array([500, 700, 900, 1000, 1100]) - 40 * b) * 1e6
        table[b, :, 0] = table[b, :, 1] - 300e6     # the dvp columns do not pick the band
        table[b, :, 2] = table[b, :, 1] + 300e6
    # at vint 0.9 V: 700 - 40 b MHz, so band 0 (700) is nearest to 800; 800 MHz in band 0
    # halfway between 0.9 and 1.05 V
    band, vint = bf.lock_point(table, 0.9)
    assert band == 0
    assert vint == pytest.approx(0.975)
    table[3, :, 1] = np.array([600, 790, 950, 1000, 1100]) * 1e6
    band, vint = bf.lock_point(table, 0.9)
    assert band == 3 and vint == pytest.approx(0.9 + 0.15 * 10 / 160)


ENV_FF125 = {"corner": "ff", "temp": 125.0, "vdd": 1.89, "header": "h.spice", "netlist": "c.spice"}


@pytest.mark.parametrize("vint", [bf.VLO, 0.9, 1.3])
def test_tune_schedule_covers_every_point_in_order(vint):
    pts = bf.tune_schedule(vint, ENV_FF125)
    order = [(b, dvp) for dvp, bands in bf.PASSES for b in bands]
    assert [(p["band"], p["dvp"]) for p in pts] == order
    assert len(set(order)) == bf.BANDS * len(bf.DVP)
    assert order[:bf.BANDS] == [(b, 0.0) for b in range(bf.BANDS)]    # the lock point's first
    assert pts[0]["t"] == bf.T_RING_ON and pts[0]["change"] == "start"
    assert pts[0]["t_meas"] - pts[0]["t"] == pytest.approx(bf.tune_settle(ENV_FF125, "start", vint))
    for a, b in zip(pts, pts[1:]):
        assert b["t"] == pytest.approx(a["t_end"]) and a["t"] < a["t_meas"] < a["t_end"]
        settle, window = b["t_meas"] - b["t"], b["t_end"] - b["t_meas"]
        f_tt = bf.f_guess({"corner": "tt", "temp": 27.0}, b["band"], vint, b["dvp"])
        assert window == pytest.approx(bf.WINDOW_PERIODS / min(b["f_guess"], f_tt))
        assert f_tt < b["f_guess"]        # ff 125 C runs faster than tt: tt's window in time
        if b["dvp"] == a["dvp"]:
            assert b["change"] == "band" and b["band"] != a["band"]
            assert settle == pytest.approx(bf.SETTLE_BAND_PERIODS / b["f_guess"])
        else:
            assert b["band"] == a["band"]
            kind = "up" if b["dvp"] > a["dvp"] else "dn"
            assert b["change"] == kind
            assert settle == pytest.approx(bf.tune_settle(ENV_FF125, kind, vint))
    ups = [p for p in pts if p["change"] == "up"]
    dns = [p for p in pts if p["change"] == "dn"]
    assert len(ups) == 1 and len(dns) == 1     # two vp steps a run: up at band 7, down at band 0
    assert ups[0]["band"] == 7 and dns[0]["band"] == 0


def test_guess_and_settle_follow_the_corner():
    tt = {"corner": "tt", "temp": 27.0}
    ss40 = {"corner": "ss", "temp": -40.0}
    other = {"corner": "tt", "temp": -40.0}      # not listed: the slowest guess, longest settle
    lo, hi = bf.GRID[0], bf.GRID[-1]
    assert bf.f_guess(tt, 0, lo, -0.1) == pytest.approx(bf.F_TT[0][-0.1][0] * 1e6)
    assert bf.f_guess(tt, 7, hi, 0.1) == pytest.approx(bf.F_TT[7][0.1][4] * 1e6)
    # with vp on vint the ring is faster at higher vint, in every band and vp column
    for b in (0, 7):
        for d in bf.DVP:
            assert np.all(np.diff(bf.F_TT[b][d]) > 0)
            assert np.all(np.array(bf.F_TT[0][d]) > np.array(bf.F_TT[7][d]))
        assert np.all(np.array(bf.F_TT[b][0.1]) > np.array(bf.F_TT[b][0.0]))
        assert np.all(np.array(bf.F_TT[b][0.0]) > np.array(bf.F_TT[b][-0.1]))
    mid = bf.f_guess(tt, 0, 0.5 * (bf.GRID[0] + bf.GRID[1]), 0.0)
    assert mid == pytest.approx(0.5 * (bf.F_TT[0][0.0][0] + bf.F_TT[0][0.0][1]) * 1e6)
    band4 = bf.f_guess(tt, 4, bf.GRID[2], 0.0)    # bands 1 ... 6 on the line between 0 and 7
    assert band4 == pytest.approx((bf.F_TT[0][0.0][2] * 3 + bf.F_TT[7][0.0][2] * 4) / 7 * 1e6)
    ss = bf.f_guess(ss40, 7, lo, -0.1)
    assert ss == pytest.approx(bf.F_TT[7][-0.1][0] * 1e6 * bf.SPEED[("ss", -40.0)][-0.1][0])
    assert bf.f_guess(other, 7, lo, -0.1) == pytest.approx(
        min(bf.f_guess({"corner": p, "temp": t}, 7, lo, -0.1) for p, t in bf.SPEED))
    for kind in ("start", "up", "dn"):
        assert bf.tune_settle(other, kind, 0.8) == pytest.approx(
            max(bf.tune_settle({"corner": p, "temp": t}, kind, 0.8) for p, t in bf.TUNE_SETTLE))
        assert bf.tune_settle(ss40, kind, 0.8) >= bf.tune_settle(tt, kind, 0.8)
    # the cold slow corner's runs are longer than the typical corner's, the fast corner's shorter
    ends = {k: bf.tune_schedule(0.8, dict(e, vdd=1.8))[-1]["t_end"]
            for k, e in (("tt", tt), ("ss40", ss40), ("ff", {"corner": "ff", "temp": -40.0}))}
    assert ends["ff"] < ends["tt"] < ends["ss40"]
    # a slow corner's windows hold its own periods: longer than tt's in time
    slow = bf.tune_schedule(0.9, dict(ss40, vdd=1.71))
    assert all(p["t_end"] - p["t_meas"] == pytest.approx(bf.WINDOW_PERIODS / p["f_guess"])
               for p in slow)


def tune_file(path, env, vint, freq, vdd, vring=1.45):
    """A tuning run's wrdata file (the four outputs, vmid and vring) whose ring runs at
    freq(band, dvp) in each point of the schedule, from t = 0; edges 10 ps wide, quadrature
    outputs a quarter period apart."""
    pts = bf.tune_schedule(vint, env)
    # phase (cycles) at each point's start, frequency constant inside a point
    t_b = np.array([0.0] + [p["t"] for p in pts[1:]] + [pts[-1]["t_end"]])
    f_b = [freq(p["band"], p["dvp"]) for p in pts]
    ph_b = np.concatenate([[0.0], np.cumsum(np.diff(t_b) * f_b)])

    def time_at(phase):
        k = np.searchsorted(ph_b, phase, side="right") - 1
        k = np.minimum(k, len(f_b) - 1)
        return t_b[k] + (phase - ph_b[k]) / np.asarray(f_b)[k]

    waves, times = [], []
    for off in (0.0, 0.25, 0.5, 0.75):
        n = np.arange(0, int(ph_b[-1]) + 2)
        rise, fall = time_at(n + off + 0.01), time_at(n + off + 0.51)
        bt = np.sort(np.concatenate([rise - 5e-12, rise + 5e-12, fall - 5e-12, fall + 5e-12]))
        order = np.argsort(np.concatenate([rise - 5e-12, rise + 5e-12, fall - 5e-12, fall + 5e-12]))
        vals = np.concatenate([np.zeros_like(rise), np.full_like(rise, vdd),
                               np.full_like(fall, vdd), np.zeros_like(fall)])
        bv = vals[order]
        waves.append((bt, bv))
        times.append(bt)
    t = np.unique(np.concatenate(times + [np.linspace(0, t_b[-1], 200)]))
    cols = [np.interp(t, bt, bv) for bt, bv in waves]
    cols += [np.full_like(t, 0.9), np.full_like(t, vring)]
    np.savetxt(path, np.column_stack([np.column_stack([t, c]) for c in cols]), fmt="%.9e")


def ring_like(vint):
    """Each point at 0.9 ... 1.07 x its guess, a different share a band and vp."""
    guess = {(p["band"], p["dvp"]): p["f_guess"] for p in bf.tune_schedule(vint, ENV_FF125)}
    return lambda band, dvp: guess[band, dvp] * (0.9 + 0.02 * band + 0.1 * dvp)


def test_tuning_table_reads_each_point(tmp_path, monkeypatch):
    name = bf.tune_name(bf.tag(ENV_FF125), 0.9)
    freq = ring_like(0.9)
    tune_file(tmp_path / f"{name}.txt", ENV_FF125, 0.9, freq, 1.89)
    (tmp_path / "cells.spice").write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    notes = []
    table = bf.tuning_table(tmp_path, ENV_FF125, notes, [0.9])
    for b in range(bf.BANDS):
        for j, dvp in enumerate(bf.DVP):
            assert table[b, 0, j] == pytest.approx(freq(b, dvp), rel=2e-4)
    assert notes and f"b0 {freq(0, 0.0) / 1e6:.0f};" in notes[0]


def test_tuning_table_refuses_a_ring_slower_than_planned(tmp_path):
    name = bf.tune_name(bf.tag(ENV_FF125), 0.9)
    guess = {(p["band"], p["dvp"]): p["f_guess"] for p in bf.tune_schedule(0.9, ENV_FF125)}
    like = ring_like(0.9)

    def slow(band, dvp):            # band 5 at vp = vint - 0.1 V at 0.7 x its guess
        return 0.7 * guess[band, dvp] if (band, dvp) == (5, -0.1) else like(band, dvp)
    tune_file(tmp_path / f"{name}.txt", ENV_FF125, 0.9, slow, 1.89)
    with pytest.raises(bf.FitError, match="band 5, vp - vint -0.1 V: .* below"):
        bf.tuning_table(tmp_path, ENV_FF125, [], [0.9])


def test_tuning_table_missing_run_fails(tmp_path):
    with pytest.raises(bf.FitError, match="No such file"):
        bf.tuning_table(tmp_path, ENV_FF125, [], [0.9])


def grid_table(shift=0.0):
    """A rising table in vint, bands slower with the band number: f(b, 0.9 V) = 830 - 22 b MHz."""
    assert bf.VINT.index(0.9) == 1
    table = np.zeros((bf.BANDS, len(bf.VINT), 3))
    for b in range(bf.BANDS):
        col = np.array([500, 830, 1000, 1150, 1250]) - 22 * b + shift
        for j, dvp in enumerate(bf.DVP):
            table[b, :, j] = (col + 300 * dvp) * 1e6
    return table


def feed(finder, table, order):
    """Feeds the vp = vint points to the finder in the tuning runs' order of arrival (run by
    run in `order`, bands 0 ... 7), returning how many had come when it answered."""
    k = 0
    for v in order:
        i = bf.VINT.index(v)
        for b in range(bf.BANDS):
            finder.add(v, b, float(table[b, i, 1]))
            k += 1
            if finder.found.is_set():
                return k
    finder.close()
    return k


@pytest.mark.parametrize("shift", [0.0, -80.0, 60.0, -200.0])
def test_lock_finder_agrees_with_the_whole_table(shift):
    table = grid_table(shift)
    finder = bf.LockFinder(0.9)
    feed(finder, table, bf.TUNE_ORDER)
    assert finder.result is not None
    band, vint = bf.lock_point(table, 0.9)
    assert finder.result[0] == band and finder.result[1] == pytest.approx(vint, abs=1e-12)


def test_lock_finder_answers_early():
    table = grid_table()             # band 0 at 830, band 1 at 808, band 2 at 786 MHz at 0.9 V
    finder = bf.LockFinder(0.9)
    # 0.9 V's run gives bands 0 ... 2 (band 2 is the first below 800 MHz: band 1 is nearest);
    # 800 MHz in band 1 between vlo and 0.9 V then needs vlo's band 1 as well
    for b in range(3):
        finder.add(0.9, b, float(table[b, 1, 1]))
    assert not finder.found.is_set()
    finder.add(bf.VLO, 0, float(table[0, 0, 1]))
    assert not finder.found.is_set()
    finder.add(bf.VLO, 1, float(table[1, 0, 1]))
    assert finder.found.is_set()
    assert finder.result == (1, pytest.approx(bf.lock_point(table, 0.9)[1], abs=1e-12))
    assert finder.result[0] == bf.lock_point(table, 0.9)[0]


def test_lock_finder_without_a_bracket_gives_none():
    table = grid_table(-600.0)       # no band reaches 800 MHz below 1.3 V
    finder = bf.LockFinder(0.9)
    feed(finder, table, bf.TUNE_ORDER)
    assert finder.found.is_set() and finder.result is None
    with pytest.raises(bf.FitError):
        bf.lock_point(table, 0.9)


def test_tuning_deck_reports_its_dvp0_points():
    job = bf.tune_job(ENV_FF125, 0.9, bf.LockFinder(0.9))
    name, deck, parts = job
    pts = bf.tune_schedule(0.9, ENV_FF125)
    assert [p for p, _ in parts] == [f"{name}_p{k:02d}" for k in range(bf.BANDS)]
    assert deck.count("stop when time >") == bf.BANDS
    for k in range(bf.BANDS):
        assert f"stop when time > {pts[k]['t_end']:.6g}" in deck
        assert f"wrdata {name}_p{k:02d}.txt" in deck
    assert f"tran 5p {pts[-1]['t_end']:.6g} 0 {bf.tune_tmax(0.9):.3g}" in deck
    plain_name, plain = bf.tune_job(ENV_FF125, 0.9)
    assert plain_name == name and "stop when" not in plain


def test_tuning_part_reports_its_point_then_goes(tmp_path):
    finder = bf.LockFinder(0.9)
    name, deck, parts = bf.tune_job(ENV_FF125, 0.9, finder)
    freq = ring_like(0.9)
    part, ask = parts[2]                          # band 2 at vp = vint
    path = tmp_path / f"{part}.txt"
    tune_file(path, ENV_FF125, 0.9, freq, 1.89)   # the waveform so far (here: all of it)
    (tmp_path / f"{part}.done").write_text("")
    assert ask(path) is False                     # the run goes on
    assert finder.f[(0.9, 2)] == pytest.approx(freq(2, 0.0), rel=2e-4)
    assert not path.exists() and not (tmp_path / f"{part}.done").exists()
    (tmp_path / "garbled.txt").write_text((CASES / "blockfit_wrdata_garbled.txt").read_text())
    with pytest.raises(bf.FitError, match="columns"):
        parts[3][1](tmp_path / "garbled.txt")
    assert (0.9, 3) not in finder.f


def test_run_jobs_reuses_matching_runs_in_order(tmp_path):
    jobs = [("b_run", "deck b\n"), ("a_run", "deck a\n")]
    for name, text in jobs:
        (tmp_path / f"{name}.sp").write_text(text)
        (tmp_path / f"{name}.log").write_text(f"log of {name}")
    logs = bf.run_jobs(tmp_path, jobs, reuse=True, free=lambda: 8)
    assert list(logs) == ["b_run", "a_run"] and logs["a_run"] == "log of a_run"


# ---------------------------------------------------------------- logs and files

def test_read_values_good():
    got = bf.read_values((CASES / "blockfit_values_good.log").read_text(),
                         ["rp_ohm", "cvp_f", "cint_f", "clamp_lo"])
    assert got == {"rp_ohm": 5690.07, "cvp_f": 3.81069e-12, "cint_f": 4.02781e-11,
                   "clamp_lo": 0.415536}


def test_read_values_missing_fails():
    with pytest.raises(bf.FitError, match="cvp_f missing"):
        bf.read_values((CASES / "blockfit_values_missing.log").read_text(), ["rp_ohm", "cvp_f"])


def test_read_values_garbled_fails():
    text = (CASES / "blockfit_values_garbled.log").read_text()
    with pytest.raises(bf.FitError, match="not a number"):
        bf.read_values(text, ["cvp_f"])
    with pytest.raises(bf.FitError, match="not finite"):
        bf.read_values(text, ["cint_f"])


def test_read_run_garbled_wrdata_fails(tmp_path):
    (tmp_path / "x.txt").write_text((CASES / "blockfit_wrdata_garbled.txt").read_text())
    with pytest.raises(bf.FitError, match="columns"):
        bf.read_run(tmp_path, "x", ["a", "b"])
    with pytest.raises(bf.FitError, match="No such file"):
        bf.read_run(tmp_path, "missing", ["a"])


def test_cli_without_environment_fails_clearly():
    env = {"PATH": "/usr/bin:/bin"}
    res = subprocess.run([sys.executable, str(ROOT / "benches" / "blockfit.py")],
                         capture_output=True, text=True, env=env)
    assert res.returncode == 2
    assert "SIGNOFF_HEADER is not set" in res.stderr


@pytest.mark.parametrize("amp,tau", [(40e6, 60e-9), (-15e6, 8e-9)])
def test_exp_fit_amplitude_time_constant_and_sign(amp, tau):
    t = np.linspace(15e-9, 90e-9, 60)
    a, got = bf.exp_fit(t, amp * np.exp(-(t - 10e-9) / tau), 10e-9)
    assert a == pytest.approx(amp, rel=0.03)
    assert got == pytest.approx(tau, rel=0.03)


def test_exp_fit_too_few_or_flat_fails():
    with pytest.raises(bf.FitError, match="need 4"):
        bf.exp_fit([1e-9, 2e-9], [1.0, 0.5], 0)
    t = np.linspace(15e-9, 90e-9, 60)
    with pytest.raises(bf.FitError, match="outside"):
        bf.exp_fit(t, np.full_like(t, 3e6), 10e-9)   # a constant: no time constant


def test_period_frequencies():
    e = np.arange(0, 20e-9, 1.25e-9)
    tm, f = bf.period_frequencies(e, 2e-9, 12e-9)
    assert np.allclose(f, 800e6) and tm[0] == pytest.approx(2.5e-9 + 0.625e-9)
    with pytest.raises(bf.FitError, match="need 5"):
        bf.period_frequencies(e, 2e-9, 5e-9)


def test_check_vmid_refuses_a_nonphysical_start():
    t = np.linspace(0, 1e-6, 11)
    bf.check_vmid("x", t, np.full_like(t, 0.894))
    with pytest.raises(bf.FitError, match="non-physical"):
        bf.check_vmid("x", t, np.full_like(t, 1.124))


def test_extra_vint_is_the_lock_point_unless_on_the_grid():
    assert bf.VINT == [bf.VLO, 0.9, 1.05, 1.2, 1.3]
    assert bf.extra_vint(1.0041) == pytest.approx(1.004)
    assert bf.extra_vint(0.905) == pytest.approx(0.975)     # within 20 mV of 0.9: mid-interval
    assert bf.extra_vint(0.895) == pytest.approx(0.825)     # on its own side
    assert bf.extra_vint(1.29) == pytest.approx(1.25)       # the grid's top: the inner side
    assert bf.extra_vint(bf.VLO + 0.01) == pytest.approx(0.5 * (bf.VLO + 0.9))
    for v in (0.8, 0.905, 1.29, 1.125):
        vints = sorted(bf.VINT + [bf.extra_vint(v)])
        assert np.all(np.diff(vints) >= 0.02 - 1e-9)


def test_window_frequency_drift_ignores_edge_read_errors_and_keeps_a_trend():
    # four outputs a quarter period apart at 1.5 ns; each edge read off by up to +-20 ps in a
    # pattern that differs between outputs: no trend, so the drift stays well under 2 %
    rng = np.random.default_rng(7)
    base = [np.arange(8) * 1.5e-9 + k * 0.375e-9 for k in range(4)]
    noisy = [b + rng.uniform(-20e-12, 20e-12, b.size) for b in base]
    f, drift = bf.window_frequency(noisy, 0, 12e-9)
    assert f == pytest.approx(1 / 1.5e-9, rel=0.01)
    assert drift < 0.01
    # the same outputs with the period growing by 3 % over the window: seen as about 3 %
    grow = [np.cumsum(np.r_[k * 0.375e-9, 1.5e-9 * (1 + 0.03 * np.arange(7) / 6)]) for k in range(4)]
    assert bf.window_frequency(grow, 0, 14e-9)[1] == pytest.approx(0.03, rel=0.15)


# ---------------------------------------------------------------- the wake run's standby state

def _wake_file(path, vring0, vdd=1.89):
    t = np.linspace(0, 20e-9, 50)
    cols = {"lo_i_p": 0 * t, "div": 0 * t, "ring_on": 0 * t, "div_rst_b": 0 * t,
            "vring": np.full_like(t, vring0), "vint": np.full_like(t, 0.93),
            "vcopy": np.full_like(t, 0.93), "vmid": np.full_like(t, 0.90)}
    rows = np.column_stack([np.column_stack([t, cols[k]]) for k in bf.WAKE_PROBES])
    np.savetxt(path, rows)


@pytest.mark.parametrize("vring0,ok", [(1.4635, True), (2.178, False), (-0.3, False)])
def test_standby_physical_refuses_a_node_beyond_a_rail(tmp_path, vring0, ok):
    _wake_file(tmp_path / "wake_ff125.txt", vring0)
    got, first = bf.standby_physical(tmp_path, "wake_ff125", 1.89)
    assert got is ok and first["vring"] == pytest.approx(vring0)


def test_standby_physical_missing_run_fails(tmp_path):
    with pytest.raises(bf.FitError):
        bf.standby_physical(tmp_path, "wake_ff125", 1.89)


def test_wake_deck_source_stepping_option():
    env = {"vdd": 1.89, "header": "h.spice", "netlist": "c.spice", "corner": "ff"}
    plain = bf.wake_deck(env, "wake_x", 0, 0.93)
    src = bf.wake_deck(env, "wake_x", 0, 0.93, source_stepping=True)
    assert ".options method=trap klu\n" in plain and "gminsteps" not in plain
    assert ".options method=trap klu noopiter gminsteps=0\n" in src
    assert plain.replace(".options method=trap klu\n", "") == \
        src.replace(".options method=trap klu noopiter gminsteps=0\n", "")


def _made_run(folder, name, text="deck\n"):
    (folder / f"{name}.sp").write_text(text)
    (folder / f"{name}.log").write_text(f"log of {name}")
    return name, text


@pytest.mark.parametrize("early", [True, False])
def test_lock_gate_runs_at_the_lock_point_once_known(tmp_path, early):
    table = grid_table()
    finder = bf.LockFinder(0.9)
    whole = []

    def whole_table():
        whole.append(1)
        return bf.lock_point(table, 0.9)
    gate = bf.LockGate(finder, whole_table, 1)
    if early:
        feed(finder, table, bf.TUNE_ORDER)
    made = []

    def make(band, vint):
        made.append((band, vint))
        return _made_run(tmp_path, "wake_x")
    tune = (*_made_run(tmp_path, "tune_x"), None, gate.tuning_ended)
    logs = bf.run_jobs(tmp_path, [tune, gate.job(make), _made_run(tmp_path, "pfd_x")],
                       reuse=True, free=lambda: 8)
    assert list(logs) == ["tune_x", "wake_x", "pfd_x"] and logs["wake_x"] == "log of wake_x"
    band, vint = bf.lock_point(table, 0.9)
    assert made == [(band, pytest.approx(vint, abs=1e-12))]
    assert gate.used[:2] == (band, pytest.approx(vint, abs=1e-12))
    assert gate.used[2] == ("early" if early else "whole") and len(whole) == (0 if early else 1)


def test_lock_gate_without_a_lock_point_fails_its_runs(tmp_path):
    finder = bf.LockFinder(0.9)

    def no_table():
        raise bf.FitError("tune_x: No such file")
    gate = bf.LockGate(finder, no_table, 1)
    tune = (*_made_run(tmp_path, "tune_x"), None, gate.tuning_ended)
    with pytest.raises(bf.FitError, match="No such file"):
        bf.run_jobs(tmp_path, [tune, gate.job(lambda b, v: _made_run(tmp_path, "wake_x"))],
                    reuse=True, free=lambda: 8)
    assert isinstance(gate.error, bf.FitError) and gate.used is None


# ---------------------------------------------------------------- vp resting on vint

ENV_TT = {"corner": "tt", "temp": 27.0, "vdd": 1.8, "header": "h.spice", "netlist": "c.spice"}


def _lines(deck):
    return [ln.split() for ln in deck.splitlines() if ln.strip() and not ln.startswith("*")]


def _held(deck, node):
    """The level of a bench source from node to ground, or None."""
    for w in _lines(deck):
        if w[0][0] in "vV" and w[1] == node and w[2] == "0":
            return float(w[3])
    return None


@pytest.mark.parametrize("kind", ["pumps", "filter", "pfd", "hold"])
def test_every_cp_prop_returns_to_a_vint_buf_on_the_decks_vint(kind):
    deck = {"pumps": lambda: bf.pumps_deck(ENV_TT, "pumps_x"),
            "filter": lambda: bf.filter_deck(ENV_TT, "filter_x"),
            "pfd": lambda: bf.pfd_deck(ENV_TT, "pfd_x"),
            "hold": lambda: bf.hold_deck(ENV_TT, "hold_x", 1.02)}[kind]()
    words = _lines(deck)
    pumps = [w for w in words if w[-1] == "cp_prop"]
    bufs = {w[5]: w for w in words if w[-1] == "vint_buf"}      # by vret
    cints = {w[4] for w in words if w[-1] == "cint"}           # cint's vint
    assert pumps and len(bufs) == len(pumps)
    for p in pumps:
        assert len(p) == 18                                    # 16 ports
        ret, vp = p[15], p[16]
        assert ret in bufs, f"cp_prop's return {ret} is no vint_buf's vret"
        vin = bufs[ret][4]
        assert vin != ret and "vmid" not in (ret, vin)
        assert vin in cints or _held(deck, vin) is not None    # a real vint node
        if _held(deck, vp) is not None:                        # vp held: at its vint's level
            assert _held(deck, vp) == pytest.approx(_held(deck, vin))
    if kind == "pumps":       # both copies, the calibration copy's step read against its vret
        assert len(pumps) == 2 and "v(vretb)" in deck


def test_vp_steps_about_vint_in_the_oscillator_and_ctl_decks():
    pts = bf.tune_schedule(0.9, ENV_TT)
    osc = bf.osc_deck(ENV_TT, "tune_x", pts, 50e-12)
    vvp = [w for w in _lines(osc) if w[0] == "Vvp"]
    assert len(vvp) == 1 and vvp[0][1:3] == ["vp", "vint"]
    assert "pwl(0 0.0 " in osc and " 0.1 " in osc and " -0.1)" in osc   # dvp 0, +0.1, -0.1
    ctl = bf.ctl_deck(ENV_TT, "ctl_x", 0, 1.02)
    assert "Vvp vp vint dc 0 ac 1" in ctl and "Vint vint 0 1.020000" in ctl
    assert "let y = 1/(v(vp) - v(vret))" in bf.filter_deck(ENV_TT, "filter_x")
    wake = bf.wake_deck(ENV_TT, "wake_x", 0, 1.02)
    assert "v(xpll.vp)=1.02" in wake and "v(xpll.xloop.vret)=1.02" in wake


def _pump_case(path, ret_off=0.25e-3, dn_sign=1.0, vmidb=0.894):
    """A pumps run's wrdata file: cp_prop's up current 20 ... 80 uA by code, dn 2 % more, 30 nA
    into vp with both off; cp_int 2.7 / 2.6 uA; calibration steps Ip Rp / 4 about vret, which
    sits ret_off above the bench's vint."""
    wins = bf.pump_windows()
    t = np.arange(0, wins[-1]["t_end"] + 1e-9, 5e-9)
    cols = {k: np.zeros_like(t) for k in bf.PUMP_PROBES}
    vret = bf.PUMP_V + ret_off
    cols["vretb"][:] = vret
    cols["vpb"][:] = vret
    cols["ip"][:] = 30e-9
    for w in wins:
        m = (t >= w["t"]) & (t < w["t_end"])
        ip = 20e-6 * (1 + w["code"] / 5)
        if w["dir"] == "up":
            cols["ip"][m] += ip
            cols["ii"][m] = 2.7e-6
            cols["vpb"][m] = vret + ip * 5.6e3 / 4
        elif w["dir"] == "dn":
            cols["ip"][m] -= dn_sign * 1.02 * ip
            cols["ii"][m] = -2.6e-6
            cols["vpb"][m] = vret - 1.02 * ip * 5.6e3 / 4
    cols["vmid"][:] = 0.894
    cols["vmidb"][:] = vmidb
    cols["idd"][:] = -5e-3
    np.savetxt(path, np.column_stack([np.column_stack([t, cols[k]]) for k in bf.PUMP_PROBES]))


PUMP_LOG = "vcal_lo = 0.752\nvcal_hi = 1.301\nclamp_lo = 0.745\nclamp_hi = 1.312\n"


def test_measure_pumps_known_currents_and_steps_about_vret(tmp_path, monkeypatch):
    _pump_case(tmp_path / "pumps_x.txt")
    (tmp_path / "cells.spice").write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    notes = []
    got = bf.measure_pumps(tmp_path, "pumps_x", PUMP_LOG, notes)
    for k in range(bf.TRIM_CODES):
        ip = 20e-6 * (1 + k / 5)
        assert got["ip_up_a"][k] == pytest.approx(ip, rel=1e-6)           # both-off current out
        assert got["ip_dn_a"][k] == pytest.approx(1.02 * ip, rel=1e-6)
        # vp - vret, not vp - vint (vret sits 0.25 mV above vint here)
        assert got["cal_dvp_up_v"][k] == pytest.approx(ip * 5.6e3 / 4, abs=1e-6)
        assert got["cal_dvp_dn_v"][k] == pytest.approx(-1.02 * ip * 5.6e3 / 4, abs=1e-6)
    assert got["ii_up_a"] == pytest.approx(2.7e-6) and got["ii_dn_a"] == pytest.approx(2.6e-6)
    assert got["vmid"] == pytest.approx(0.894) and got["vcal_lo"] == 0.752
    assert got["vint_min"] == 0.745 and got["vint_max"] == 1.312
    assert notes and "vp - vret" in notes[0] and "within 0.25 mV of vint" in notes[0]


@pytest.mark.parametrize("case,match", [
    ({"ret_off": 30e-3}, "vret leaves its vint by 30.0 mV"),       # vint_buf not copying vint
    ({"dn_sign": -1.0}, "dn current does not rise"),                # dn pushing into vp
    ({"vmidb": 1.12}, "calibration copy.*non-physical"),            # a bias off its levels
])
def test_measure_pumps_refuses_a_broken_run(tmp_path, case, match):
    _pump_case(tmp_path / "pumps_x.txt", **case)
    with pytest.raises(bf.FitError, match=match):
        bf.measure_pumps(tmp_path, "pumps_x", PUMP_LOG, [])


def test_measure_pumps_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises(bf.FitError, match="No such file"):
        bf.measure_pumps(tmp_path, "pumps_x", PUMP_LOG, [])
    _pump_case(tmp_path / "pumps_x.txt")
    with pytest.raises(bf.FitError, match="clamp_hi missing"):
        bf.measure_pumps(tmp_path, "pumps_x", PUMP_LOG.replace("clamp_hi = 1.312\n", ""), [])
    (tmp_path / "pumps_x.txt").write_text((CASES / "blockfit_wrdata_garbled.txt").read_text())
    with pytest.raises(bf.FitError, match="columns"):
        bf.measure_pumps(tmp_path, "pumps_x", PUMP_LOG, [])


def test_band_changes_at_ss_minus_40_wait_for_ctl_comps_copies():
    ss40 = {"corner": "ss", "temp": -40.0, "vdd": 1.71}
    for v in (0.9, 1.05):
        band = [p for p in bf.tune_schedule(v, ss40) if p["change"] == "band"]
        want = bf.TUNE_SETTLE[("ss", -40.0)]["band"][bf.GRID.index(v)] * 1e-9
        assert len(band) == 21 and want > 10 / max(p["f_guess"] for p in band)
        assert all(p["t_meas"] - p["t"] == pytest.approx(want) for p in band)
    for p in bf.tune_schedule(1.05, ENV_TT):               # tt: two periods of its guess
        if p["change"] == "band":
            assert p["t_meas"] - p["t"] == pytest.approx(bf.SETTLE_BAND_PERIODS / p["f_guess"])


def test_tuning_run_from_a_nonphysical_start_fails_clearly(tmp_path):
    # vring at 2.74 V in the first point (the regulator's fb solved at -158 V): no ring, and
    # the fit says so rather than reading an empty window
    name = bf.tune_name(bf.tag(ENV_FF125), 0.9)
    tune_file(tmp_path / f"{name}.txt", ENV_FF125, 0.9, ring_like(0.9), 1.89, vring=2.74)
    with pytest.raises(bf.FitError, match="vring 2.740 V at the start: a non-physical"):
        bf.tuning_table(tmp_path, ENV_FF125, [], [0.9])
    finder = bf.LockFinder(0.9)
    _, _, parts = bf.tune_job(ENV_FF125, 0.9, finder)
    with pytest.raises(bf.FitError, match="non-physical"):
        parts[0][1](tmp_path / f"{name}.txt")
    assert not finder.f


def test_osc_guess_leaves_out_the_feedback_divider_bodies(monkeypatch):
    monkeypatch.setattr(bf, "RAMP_STATE", {
        "xpll.xosc.xvreg.fb": 0.77, "xpll.xosc.xvreg.xrfb.t1": 0.77,
        "xpll.xosc.xvreg.xrft.t2": 0.77, "xpll.xosc.xvreg.g": 1.18})
    got = bf.osc_guess()
    assert got == {"xvreg.g": 1.18, "xvreg.fb": 0.785, "vring": 1.45}


# ---------------------------------------------------------------- the preset run

from model import cal  # noqa: E402
from model.loop import preset_vint  # noqa: E402
from model.params import Params  # noqa: E402

PRE_LEVELS = {"vmid": 0.9, "lo": 0.752, "hi": 1.301}
PRE_TRUE = {"vmid": (0.6e6, 0.6e6, 250e-9), "lo": (0.19e6, 0.19e6, 700e-9),
            "hi": (0.2e6, 0.2e6, 750e-9)}
POWERUP = 3e-3                 # vint before en in the synthetic runs
VMID_TAU = 4e-6                # vmid's own start-up after en


def _preset_run(path, fits=PRE_TRUE, ring=0.0, t_end=None, powerup=POWERUP, first_tau=VMID_TAU,
                offset=None, levels=PRE_LEVELS, dt=20e-9):
    """A preset run's wrdata file as PRESET_SCHEDULE makes it. vmid: 20 mV until en (its bias
    off), then levels["vmid"] - levels["vmid"] exp(-(t - T_EN) / VMID_TAU); vcal_lo, vcal_hi
    flat. vint: `powerup` until en, then levels["vmid"] - (levels["vmid"] - powerup)
    exp(-(t - T_EN) / first_tau) until the second count's preset, then preset_vint from each
    preset (fits: target -> (up, down, tau)). ring: an overshoot of that many volts decaying
    with 0.5 us, added 1 us after each later preset; offset: (count index from 0, volts) added
    to vint from 0.1 us before that count's start to 0.1 us after its end."""
    counts = bf.PRESET_SCHEDULE.counts()
    end = t_end if t_end is not None else counts[-1]["t_end"]
    t = np.arange(0.0, end + dt / 2, dt)
    on = t >= bf.T_EN
    lv = levels["vmid"]
    vmid = np.where(on, lv - lv * np.exp(-(t - bf.T_EN) / VMID_TAU), 0.02)
    v = np.where(on, lv - (lv - powerup) * np.exp(-(t - bf.T_EN) / first_tau), powerup)
    v0 = float(np.interp(counts[1]["t_preset"], t, v))
    for c in counts[1:]:
        m = t >= c["t_preset"]
        u = t[m] - c["t_preset"]
        up, dn, tau = fits[c["key"]]
        lvl = levels[c["key"]]
        v[m] = preset_vint(v0, lvl, up, dn, tau, u)
        if ring:
            s = 1.0 if lvl > v0 else -1.0
            v[m] += s * ring * np.where(u > 1e-6, np.sin(2 * math.pi * (u - 1e-6) / 1e-6)
                                        * np.exp(-(u - 1e-6) / 0.5e-6), 0.0)
        nxt = c["t_end"] + bf.COUNT_GAP * bf.TREF
        v0 = float(preset_vint(v0, lvl, up, dn, tau, nxt - c["t_preset"]))
    if offset is not None:
        c = counts[offset[0]]
        v[(t >= c["t_start"] - 0.1e-6) & (t <= c["t_end"] + 0.1e-6)] += offset[1]
    cols = [v, vmid] + [np.full_like(t, levels[k]) for k in ("lo", "hi")]
    np.savetxt(path, np.column_stack([np.column_stack([t, c]) for c in cols]))


@pytest.fixture
def netlist(tmp_path, monkeypatch):
    (tmp_path / "cells.spice").write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))


def test_schedule_follows_the_sequencer_and_the_band_search():
    # en -> band state: BIAS + VREG + VREGWAIT + 1 cycles (seq: S_RING lasts vreg_wait + 1);
    # the first count's wait starts 2 cycles into the band state; each later preset 3 cycles
    # after a count's end; every count SETTLE after its preset (or its wait's start), WINDOW long
    startup = cal.BIAS_CYCLES + cal.VREG_CYCLES + cal.VREGWAIT_RESET + 1
    s = bf.PresetSchedule("x", 50, True)
    c = s.counts()
    assert [x["key"] for x in c] == ["vmid", "lo", "hi", "lo", "hi", "vmid"]
    assert [x["prev"] for x in c] == ["none", "vmid", "lo", "hi", "lo", "hi"]
    assert c[0]["t_preset"] == bf.T_EN
    assert c[0]["t_start"] == pytest.approx(bf.T_EN + (startup + 2 + 50) * bf.TREF, abs=1e-15)
    for a, b in zip(c, c[1:]):
        assert b["t_preset"] == pytest.approx(a["t_end"] + 3 * bf.TREF, abs=1e-15)
        assert b["t_start"] == pytest.approx(b["t_preset"] + 50 * bf.TREF, abs=1e-15)
    for x in c:
        assert x["t_end"] - x["t_start"] == pytest.approx(cal.WINDOW * bf.TREF, abs=1e-15)
    assert s.end() == c[-1]["t_end"]
    # the landed sequence: no preset before the band state, 16 cycles' wait
    c = bf.LANDED_SCHEDULE.counts()
    assert c[0]["t_preset"] == pytest.approx(bf.T_EN + startup * bf.TREF, abs=1e-15)
    assert c[0]["t_start"] == pytest.approx(c[0]["t_preset"] + (2 + 16) * bf.TREF, abs=1e-15)
    assert c[1]["t_start"] - c[1]["t_preset"] == pytest.approx(16 * bf.TREF, abs=1e-15)
    # the bench's: cal's wait; at today's constants the first count starts 2141 cycles after en
    assert bf.PRESET_SCHEDULE.settle == cal.SETTLE_CYCLES and bf.PRESET_SCHEDULE.vmid_from_en
    if (cal.BIAS_CYCLES, cal.VREG_CYCLES, cal.VREGWAIT_RESET, cal.SETTLE_CYCLES) == (2000, 32, 10, 96):
        assert bf.PRESET_SCHEDULE.counts()[0]["t_start"] == pytest.approx(44.82e-6, abs=1e-12)
    with pytest.raises(ValueError):
        bf.PresetSchedule("x", 0, True)


def test_measure_preset_recovers_a_known_trajectory(tmp_path, netlist):
    _preset_run(tmp_path / "preset_x.txt")
    notes = []
    got = bf.measure_preset(tmp_path, "preset_x", notes)
    assert got["vint_powerup_v"] == pytest.approx(POWERUP, abs=1e-9)
    for key, (up, dn, tau) in PRE_TRUE.items():
        assert got["preset"][key]["slew_up_v_per_s"] == pytest.approx(up, rel=0.01)  # not 2x, not 1/2
        assert got["preset"][key]["slew_dn_v_per_s"] == pytest.approx(dn, rel=0.01)
        assert got["preset"][key]["tau_s"] == pytest.approx(tau, rel=0.01)
    text = "\n".join(notes)
    assert "preset hi:" in text and "dn: not stepped in the run, the up rate taken" in text
    assert "preset lo:" in text and "up: not stepped in the run, the dn rate taken" in text
    # the five steps between presets are fitted, the rise from power-up is not
    assert text.count("mV in the last 20 % of the way") == 5
    assert "vcal_lo to vcal_hi at 67.34 us: 0.7520 -> 1.3010 V" in text
    assert "vint at en 3.000 mV" in text
    # vmid's start-up 42.82 us before the first count: 0.897 V x exp(-42.82 / 4) = 0.020 mV
    assert "first count starts with vint -0.020 mV from vmid (0.9000 V against 0.9000 V): " \
        "within 1 mV" in text


def test_preset_run_errors_at_each_count(tmp_path, netlist):
    # the first count: vint 10 us behind vmid's start-up; count 3 (vcal_hi) 2 mV above the same
    # run without it
    tau0 = 10e-6
    _preset_run(tmp_path / "preset_y.txt", first_tau=tau0)
    _preset_run(tmp_path / "preset_x.txt", first_tau=tau0, offset=(2, 2e-3))
    ref = bf.preset_run(tmp_path, "preset_y")["counts"]
    run = bf.preset_run(tmp_path, "preset_x")
    c = run["counts"]
    a, b = c[0]["t_start"] - bf.T_EN, c[0]["t_end"] - bf.T_EN
    amp = PRE_LEVELS["vmid"] - POWERUP
    # the level of the first count is vmid's before the last vmid preset (it was not up at en)
    assert c[0]["level"] == pytest.approx(PRE_LEVELS["vmid"], abs=1e-9)
    assert c[0]["err_start"] == pytest.approx(-amp * math.exp(-a / tau0), rel=1e-3)   # -12.4 mV
    mean = -amp * tau0 * (math.exp(-a / tau0) - math.exp(-b / tau0)) / (b - a)
    assert c[0]["err_mean"] == pytest.approx(mean, rel=2e-3)
    assert c[2]["key"] == "hi"
    assert c[2]["err_start"] - ref[2]["err_start"] == pytest.approx(2e-3, abs=1e-9)
    assert c[2]["err_mean"] - ref[2]["err_mean"] == pytest.approx(2e-3, abs=1e-9)
    assert c[3]["err_start"] == ref[3]["err_start"]
    notes = []
    bf.preset_run_notes(run, notes)
    text = "\n".join(notes)
    assert "NOT within 1 mV" in text
    assert "count 1 at vmid by -12.39" in text
    assert f"count 3 at vcal_hi by {(c[2]['err_start']) * 1e3:+.3f} mV" in text


def _run_of(errs, means, powerup=1e-3):
    return {"name": "preset_x", "vint_powerup": powerup,
            "counts": [{"err_start": e, "err_mean": m} for e, m in zip(errs, means)]}


@pytest.mark.parametrize("order", [1, -1])
def test_preset_figures_take_the_worst_in_either_order(order):
    run = _run_of([0.3e-3, -0.5e-3, 0.1e-3][::order], [-0.02e-3, 0.01e-3, 0.04e-3][::order])
    cases = [{"shift": s} for s in [1.5, -2.5, 0.25][::order]]
    got = bf.preset_figures(run, cases)
    assert got == pytest.approx({"preset_vint_powerup_mv": 1.0, "preset_err_start_mv": 0.5,
                                 "preset_err_mean_mv": 0.04, "preset_count_shift": 2.5})
    with pytest.raises(bf.FitError):
        bf.preset_figures(run, [])


LIN = Params.from_json(CASES / "model_params_linear.json")   # band b: (800 MHz + 1334 MHz/V
                                                              # (vint - 0.9 V)) / (1 + 0.06 b)


def _count_run(errs, levels=None, dt=5e-9, base=None):
    """A run dict for preset_counts: vint at each count's level, plus A exp(-(t - start) / tau)
    inside the counts given in errs (index -> (A, tau)); base: vint over count 1 instead."""
    levels = levels or {"vmid": 0.9, "lo": 0.75, "hi": 1.25}
    counts = [dict(c) for c in bf.PRESET_SCHEDULE.counts()]
    t = np.arange(0.0, counts[-1]["t_end"] + dt, dt)
    v = np.full_like(t, levels["vmid"])
    for k, c in enumerate(counts):
        c["level"] = levels[c["key"]]
        c["err_start"] = c["err_mean"] = 0.0
        m = (t >= c["t_preset"]) & (t <= c["t_end"] + dt)
        v[m] = c["level"]
        if k in errs:
            a, tau = errs[k]
            w = (t >= c["t_start"] - dt) & (t <= c["t_end"] + dt)
            v[w] += a * np.exp(-(t[w] - c["t_start"]) / tau)
    if base is not None:
        c = counts[0]
        v[(t >= c["t_start"]) & (t <= c["t_end"])] = base
    return {"name": "preset_x", "t": t, "vint": v, "counts": counts, "vint_powerup": 1e-3,
            "schedule": bf.PRESET_SCHEDULE}


def test_preset_counts_known_shift_and_sign():
    # count 3 (vcal_hi, band 0, N = 16): +5 mV decaying with 1 us: 1334 MHz/V x 5 mV x 1 us / 16
    # = +0.4169; count 2 (vcal_lo, band 7, N = 8): -5 mV: -1334 / 1.42 x 5 mV x 1 us / 8
    run = _count_run({2: (5e-3, 1e-6), 1: (-5e-3, 1e-6)})
    got = bf.preset_counts(LIN, run)
    by = {(x["index"], x["band"]): x for x in got}
    assert sorted(by) == [(1, 0), (1, 7), (2, 7), (3, 0), (4, 7), (5, 0), (6, 0), (6, 7)]
    w = cal.WINDOW * bf.TREF
    decay = 1 - math.exp(-w / 1e-6)
    assert by[(3, 0)]["shift"] == pytest.approx(1334e6 * 5e-3 * 1e-6 * decay / 16, rel=1e-3)
    assert by[(2, 7)]["shift"] == pytest.approx(-1334e6 / 1.42 * 5e-3 * 1e-6 * decay / 8, rel=1e-3)
    assert by[(3, 0)]["settled"] == pytest.approx((800e6 + 1334e6 * 0.35) * w / 16, rel=1e-9)
    assert by[(2, 7)]["settled"] == pytest.approx((800e6 - 1334e6 * 0.15) / 1.42 * w / 8, rel=1e-9)
    # the band's span from its settled counts at the run's vcal_lo and vcal_hi
    assert by[(3, 0)]["c_hi"] - by[(3, 0)]["c_lo"] == pytest.approx(1334e6 * 0.5 * w / 16, rel=1e-9)
    for k in ((1, 0), (4, 7), (5, 0), (6, 7)):
        assert abs(by[k]["shift"]) < 1e-6 and by[k]["clipped"] == ""
    assert bf.preset_figures(run, got)["preset_count_shift"] == pytest.approx(
        1334e6 / 1.42 * 5e-3 * 1e-6 * decay / 8, rel=1e-3)


def test_preset_counts_say_where_vint_left_the_table():
    run = _count_run({}, base=0.4)             # count 1 at 0.4 V, under the table's 0.5 V
    got = bf.preset_counts(LIN, run)
    assert [x["clipped"] for x in got if x["index"] == 1] == ["below", "below"]
    notes = []
    bf.preset_count_notes(got, notes)
    assert "the count is an upper bound" in notes[0]
    run = _count_run({2: (0.1, 1e-6)}, levels={"vmid": 0.9, "lo": 0.75, "hi": 1.25})
    x = next(x for x in bf.preset_counts(LIN, run) if x["index"] == 3)
    assert x["clipped"] == "above"


def test_preset_report_names_its_sources(tmp_path, netlist):
    _preset_run(tmp_path / "preset_x.txt")
    lines, fig, src = bf.preset_report(tmp_path, "preset_x", LIN, fitted_in="blockfit_tt27")
    assert set(fig) == set(bf.PRESET_FIGURES)
    assert fig["preset_vint_powerup_mv"] == pytest.approx(POWERUP * 1e3, abs=1e-6)
    assert "transistors" in src["preset_err_start_mv"] and "run preset_x" in src["preset_err_start_mv"]
    assert "model's tuning table (blockfit_tt27)" in src["preset_count_shift"]
    text = "\n".join(lines)
    assert text.count("#   count ") == 6 + 8          # each count, then each count's cases
    assert "count 3 at vcal_hi, band 0, N = 16" in text and "count 2 at vcal_lo, band 7, N = 8" in text


@pytest.mark.parametrize("kind, match", [
    ("missing", "preset_x"), ("garbled", "preset_x"), ("short", "before its last count's end"),
    ("negative", "below 0 V"), ("order", "out of order"), ("vmid", "non-physical"),
    ("ring", "leaves"), ("slow", "never comes within"),
])
def test_measure_preset_refuses_a_missing_or_broken_run(tmp_path, netlist, kind, match):
    path = tmp_path / "preset_x.txt"
    if kind == "garbled":
        path.write_text("0 0.9 0 0.9 0 0.75\n1e-9 junk 1e-9 0.9 1e-9 0.75 1e-9 1.3\n")
    elif kind == "short":
        _preset_run(path, t_end=100e-6)
    elif kind == "negative":              # vint below 0 V at en: no level power-up leaves
        _preset_run(path, powerup=-2e-3)
    elif kind == "order":                 # vcal_lo above vmid
        _preset_run(path, levels=dict(PRE_LEVELS, lo=0.95))
    elif kind == "vmid":                  # vmid at 0.7 V: a non-physical state
        _preset_run(path, levels=dict(PRE_LEVELS, vmid=0.7, lo=0.6))
    elif kind == "ring":                  # a 30 mV ring after the knee: not this shape
        _preset_run(path, ring=0.03)
    elif kind == "slow":                  # vmid from vcal_hi at 0.01 V/us: 128 mV in the hold
        _preset_run(path, fits=dict(PRE_TRUE, vmid=(0.01e6, 0.01e6, 250e-9)))
    with pytest.raises(bf.FitError, match=match):
        bf.measure_preset(tmp_path, "preset_x", [])


def _steps(key, pairs, up, dn, tau):
    u = np.linspace(0, 12e-6, bf.PRESET_GRID)
    return [{"key": key, "what": f"{v0} to {lv}", "v0": v0, "level": lv, "u": u,
             "v": preset_vint(v0, lv, up, dn, tau, u), "settle": 1e-6} for v0, lv in pairs]


def test_fit_preset_keeps_up_and_down_apart():
    # vmid reached from above at 0.5 V/us and from below at 0.2 V/us, tau 300 ns: each rate
    # in its own field (swapped, or a factor of 2, is caught at 1 %)
    steps = _steps("vmid", [(1.3, 0.9), (0.75, 0.9)], 0.2e6, 0.5e6, 300e-9)
    steps += _steps("lo", [(0.9, 0.75)], 0.3e6, 0.3e6, 400e-9)
    steps += _steps("hi", [(0.75, 1.3)], 0.25e6, 0.25e6, 500e-9)
    got = bf.fit_preset(steps, [])
    assert got["vmid"]["slew_up_v_per_s"] == pytest.approx(0.2e6, rel=0.01)
    assert got["vmid"]["slew_dn_v_per_s"] == pytest.approx(0.5e6, rel=0.01)
    assert got["vmid"]["tau_s"] == pytest.approx(300e-9, rel=0.01)
    assert got["hi"]["tau_s"] == pytest.approx(500e-9, rel=0.01)


def test_fit_preset_an_exponential_step_sets_the_slew_at_its_size():
    # 150 mV with tau 1 us and a slew of 1 V/us: exponential all the way (slew·tau = 1 V)
    steps = _steps("lo", [(0.9, 0.75)], 1e6, 1e6, 1e-6)
    steps += _steps("vmid", [(1.3, 0.9)], 0.5e6, 0.5e6, 300e-9)
    steps += _steps("hi", [(0.75, 1.3)], 0.25e6, 0.25e6, 500e-9)
    notes = []
    got = bf.fit_preset(steps, notes)
    assert got["lo"]["tau_s"] == pytest.approx(1e-6, rel=0.01)
    assert got["lo"]["slew_dn_v_per_s"] == pytest.approx(0.15 / got["lo"]["tau_s"], rel=1e-9)
    assert any("exponential all the way" in n for n in notes)


def test_fit_preset_refuses_a_target_without_a_step_or_a_step_too_small():
    steps = _steps("lo", [(0.9, 0.75)], 0.3e6, 0.3e6, 400e-9)
    steps += _steps("hi", [(0.75, 1.3)], 0.25e6, 0.25e6, 500e-9)
    with pytest.raises(bf.FitError, match="no step into vmid"):
        bf.fit_preset(steps, [])
    steps += _steps("vmid", [(0.93, 0.9)], 0.5e6, 0.5e6, 300e-9)
    with pytest.raises(bf.FitError, match="30.0 mV: no step"):
        bf.fit_preset(steps, [])


def _pwl_points(words, name):
    w = next(w for w in words if w[0] == name)
    txt = " ".join(w[3:]).replace("pwl(", "").replace(")", "").split()
    return np.array(txt, dtype=float).reshape(-1, 2)


def _code_at(words, t, vdd=1.8):
    return tuple(round(float(np.interp(t, *_pwl_points(words, f"Vp{k}").T)) / vdd)
                 for k in range(2))


def test_preset_deck_runs_from_power_up_as_the_logic_steps_vint():
    deck = bf.preset_deck(ENV_TT, "preset_x")
    words = _lines(deck)
    loop = next(w for w in words if w[-1] == "pll_loop")
    pins = dict(zip(["ref", "en", "pfd_rst", "cp_en", "hold", "preset0", "preset1", "cal_up",
                     "cal_dn", "t0", "t1", "t2", "t3", "div", "wide", "vint", "vp", "vcopy",
                     "vref_reg"], loop[3:-1]))
    # seq's outputs through the band search: PFD in reset, pumps parked, vint held off vcp
    assert (pins["en"], pins["pfd_rst"], pins["cp_en"], pins["hold"]) == \
        ("en", "code_hi", "code_lo", "code_hi")
    assert (pins["t0"], pins["t1"], pins["t2"], pins["t3"]) == ("code_hi", "code_hi", "code_lo",
                                                                "code_lo")   # code 3
    assert "Vrefs refs 0 0" in deck and "Rref refs ref 50" in deck
    assert "Cl_vint vint 0 150f" in deck and "Cl_vp vp 0 50f" in deck
    # the supply from 0 V, the logic supply and the high codes following it; no operating point
    supply = _pwl_points(words, "Vdd")
    assert supply[0].tolist() == [0, 0] and supply[-1].tolist() == [pytest.approx(200e-9), 1.8]
    assert "Vddl vddl vdd 0" in deck and "Vhi s_hi vdd 0" in deck
    assert ".nodeset" not in deck and ".ic" not in deck
    end = bf.PRESET_SCHEDULE.end()
    assert f"tran 10n {end + 20e-9:.6g} 0 2e-08 uic" in deck
    assert "save v(vint) v(xloop.vmid) v(xloop.vcal_lo) v(xloop.vcal_hi)" in deck
    # en and vmid's preset rise together at T_EN; then each count's code from its preset on
    en = _pwl_points(words, "Ven")
    assert float(np.interp(bf.T_EN - 1e-9, *en.T)) == 0 and float(np.interp(bf.T_EN + 1e-9, *en.T)) == 1.8
    assert _code_at(words, bf.T_EN - 1e-9) == (0, 0) and _code_at(words, bf.T_EN + 1e-9) == (1, 0)
    codes = [_code_at(words, 0.5 * (c["t_start"] + c["t_end"])) for c in bf.PRESET_SCHEDULE.counts()]
    assert codes == [(1, 0), (0, 1), (1, 1), (0, 1), (1, 1), (1, 0)]
    for c in bf.PRESET_SCHEDULE.counts()[1:]:          # each preset reaches the pins at t_preset
        assert _code_at(words, c["t_preset"] + 1e-9) == bf.PRESET_CODES[c["key"]]
        assert _code_at(words, c["t_preset"] - 1e-9) == bf.PRESET_CODES[c["prev"]]


def test_preset_deck_with_the_landed_schedule_presets_from_the_band_state():
    deck = bf.preset_deck(ENV_TT, "preset_x", bf.LANDED_SCHEDULE)
    words = _lines(deck)
    first = bf.LANDED_SCHEDULE.counts()[0]
    assert _code_at(words, bf.T_EN + 1e-9) == (0, 0)
    assert _code_at(words, first["t_preset"] - 1e-9) == (0, 0)
    assert _code_at(words, first["t_preset"] + 1e-9) == (1, 0)
    assert f"tran 10n {bf.LANDED_SCHEDULE.end() + 20e-9:.6g} 0 2e-08 uic" in deck
