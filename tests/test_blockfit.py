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
    table = np.zeros((8, 5, 3))
    for b in range(8):
        table[b, :, 1] = (np.array([300, 500, 700, 900, 1100]) - 40 * b) * 1e6
    # at vint 0.9 V: 700 - 40 b MHz, so band 0 (700) is nearest to 800 (band 0 has f(0.9) = 700)
    band, vint = bf.lock_point(table, 0.9)
    assert band == 0
    assert vint == pytest.approx(1.0)
    table[3, :, 1] = np.array([400, 600, 790, 950, 1100]) * 1e6
    band, vint = bf.lock_point(table, 0.9)
    assert band == 3 and vint == pytest.approx(0.9 + 0.2 * 10 / 160)


def test_tune_schedule_covers_every_point_in_order():
    pts = bf.tune_schedule(0.9)
    assert len(pts) == bf.BANDS * len(bf.DVP)
    assert len({(p["band"], p["dvp"]) for p in pts}) == len(pts)
    assert all(p["vint"] == 0.9 for p in pts)
    for a, b in zip(pts, pts[1:]):
        assert b["t"] == pytest.approx(a["t_end"]) and a["t"] <= a["t_meas"] < a["t_end"]
        settle = b["t_meas"] - b["t"]
        if b["band"] != a["band"]:
            assert b["dvp"] == 0.0 and settle == pytest.approx(bf.SETTLE_BAND)
        elif b["dvp"] == 0.1:
            assert settle == pytest.approx(bf.SETTLE_VP_UP)
        else:
            assert settle == pytest.approx(bf.SETTLE_VP_DN)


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
    assert bf.extra_vint(1.0041) == pytest.approx(1.004)
    assert bf.extra_vint(0.905) == pytest.approx(1.0)       # within 20 mV of 0.9: mid-interval
    assert bf.extra_vint(1.29) == pytest.approx(1.2)
    vints = sorted(bf.VINT + [bf.extra_vint(0.8)])
    assert np.all(np.diff(vints) > 0)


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
