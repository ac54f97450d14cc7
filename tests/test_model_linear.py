"""Known answers of the linear loop (model/linear.py), worked by hand.

The architecture's tt loop ("gelhold-synth: architecture", "Loop equations and first numbers"):
Kvp 348 MHz/V, Kvi 1334 MHz/V, Ip 64 µA, Rp 5.6 kΩ, Cp 3.75 pF, Ii 4 µA, Cint 40 pF, N = 16,
fref 50 MHz, no ctl_comp pole. By hand, with G(jω) = [P/(1 + jω/ωp) + I/(jω)] / (jω) · e^(−jωT/2):
  P = Kvp·Ip·Rp/N = 348e6 · 64e-6 · 5.6e3 / 16 = 7.795e6 /s;  I = Kvi·Ii/(Cint·N) = 8.3375e12 /s²
  ωp = 1/(Rp·Cp) = 4.762e7 rad/s (fp 7.58 MHz);  ωz = I/P = 1.0696e6 rad/s (fz 170 kHz)
  at f = 1.262 MHz (ω = 7.930e6): P/(1 + j0.1665) = 7.689e6 ∠−9.45° = 7.585e6 − j1.263e6;
    I/(jω) = −j1.051e6; sum 7.585e6 − j2.314e6 = 7.930e6 ∠−16.97°; over jω: |G| = 1.000,
    ∠G = −106.97° − ωT/2 (0.0793 rad = 4.54°) = −111.5°: fc 1.262 MHz, margin 68.5°
  at f = 1.886 MHz (ω = 1.1850e7): P/(1 + j0.2488) = 7.341e6 − j1.826e6; I/(jω) = −j7.036e5;
    sum 7.765e6 ∠−19.01°; |G| = 0.6553, ∠G = −109.01° − 6.79° = −115.8°;
    1 + G = 0.7148 − j0.5900, |1 + G| = 0.9268: |H| = 0.6553/0.9268 = 0.7071: −3 dB at 1.886 MHz
These are the architecture's 1.26 MHz, 68° and 1.89 MHz. A factor of 2 in Kvi moves the
margin by about 6°, in Kvp the crossover by about 2 ×: the tolerances below catch both.

A first-order loop (no integral path, no Cp, no delay: fref huge) has G = K/s with
K = Kvp·Ip·Rp/N, so H = K/(s + K): fc = −3 dB = K/2π, margin 90°, and a reference step decays
as e(t) = step · exp(−K·t).
"""
import math
from dataclasses import replace

import numpy as np
import pytest

from model import linear as ml

TT = ml.LoopValues(kvp=348e6, kvi=1334e6, ip=64e-6, ii=4e-6, rp=5.6e3, cp=3.75e-12,
                   cint=40e-12, ndiv=16)
FIRST = ml.LoopValues(kvp=100e6, kvi=0.0, ip=10e-6, ii=0.0, rp=1e3, cp=0.0, cint=1e-12,
                      ndiv=1, fref=1e15)
K_FIRST = 100e6 * 10e-6 * 1e3      # 1e6 /s: fc = 159.155 kHz


def test_tt_loop_by_hand():
    assert ml.crossover_hz(TT) == pytest.approx(1.262e6, rel=2e-3)
    assert ml.phase_margin_deg(TT) == pytest.approx(68.5, abs=0.2)
    assert ml.bw_3db_hz(TT) == pytest.approx(1.886e6, rel=2e-3)
    assert ml.zero_hz(TT) == pytest.approx(170.2e3, rel=2e-3)
    assert ml.pole_hz(TT) == pytest.approx(7.579e6, rel=2e-3)
    g = ml.open_loop(1.886e6, TT)[0]
    assert abs(g) == pytest.approx(0.6553, rel=2e-3)
    assert math.degrees(np.angle(g)) == pytest.approx(-115.8, abs=0.2)
    assert abs(ml.closed_loop(1.886e6, TT)[0]) == pytest.approx(0.7071, rel=2e-3)


@pytest.mark.parametrize("field", ["kvi", "kvp"])
@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_a_factor_of_two_in_a_gain_is_seen(field, factor):
    lv = replace(TT, **{field: getattr(TT, field) * factor})
    moved = (abs(ml.phase_margin_deg(lv) - 68.5) > 1.0
             or abs(ml.bw_3db_hz(lv) / 1.886e6 - 1) > 0.02)
    assert moved


def test_first_order_loop():
    f = K_FIRST / (2 * math.pi)
    assert ml.crossover_hz(FIRST) == pytest.approx(f, rel=1e-6)
    assert ml.bw_3db_hz(FIRST) == pytest.approx(f, rel=1e-6)
    assert ml.phase_margin_deg(FIRST) == pytest.approx(90.0, abs=1e-3)
    t = np.linspace(0, 3e-6, 61)
    e = ml.step_error(t, FIRST, 1e-9)
    assert np.max(np.abs(e - 1e-9 * np.exp(-K_FIRST * t))) < 1e-13


def test_ctl_comp_pole_costs_margin():
    # a 100 MHz pole costs about atan(1.26/100) = 0.72 degrees at the crossover
    lv = replace(TT, tau_ctl=1 / (2 * math.pi * 100e6))
    assert ml.phase_margin_deg(TT) - ml.phase_margin_deg(lv) == pytest.approx(0.72, abs=0.1)


def test_step_error_of_the_tt_loop():
    # starts at the step, crosses zero within 0.3 us (fc 1.26 MHz) and undershoots
    e = ml.step_error(np.arange(40) * 20e-9, TT, 1e-9)
    assert e[0] == pytest.approx(1e-9, rel=2e-3)
    assert np.argmax(e < 0) in range(10, 16)
    assert -0.12e-9 < e.min() < -0.08e-9


def test_ip_for_bw_inverts_the_bandwidth():
    ip = ml.ip_for_bw(TT, 1.9e6)
    assert ml.bw_3db_hz(replace(TT, ip=ip)) == pytest.approx(1.9e6, rel=1e-4)
    assert ip == pytest.approx(64.4e-6, rel=0.02)
    # half the oscillator gain needs about twice the current
    assert ml.ip_for_bw(replace(TT, kvp=174e6), 1.9e6) / ip == pytest.approx(2.0, rel=0.1)


@pytest.mark.parametrize("bad", [dict(kvp=0.0), dict(rp=-1.0), dict(cint=float("nan")),
                                 dict(ndiv=0), dict(kvi=-1.0), dict(ip="64u")])
def test_garbled_values_fail(bad):
    with pytest.raises(ml.LoopError):
        ml.bw_3db_hz(replace(TT, **bad))


def test_bad_frequencies_fail():
    with pytest.raises(ml.LoopError):
        ml.open_loop([1e6, -1.0], TT)
    with pytest.raises(ml.LoopError):
        ml.step_error([-1e-9], TT, 1e-9)
