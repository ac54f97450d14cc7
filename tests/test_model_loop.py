"""Known answers of the edge-by-edge loop (model/loop.py) on the synthetic linear oscillator.

tests/cases/model_params_linear.json: band 0 runs at 800 MHz at vint 0.9 V, Kvi 1334 MHz/V,
Kvp 348 MHz/V; Ip 64 µA at code 3 (up = dn), Rp 5.6 kΩ, Cp 3.75 pF (Rp·Cp = 21 ns), Ii 4 µA,
Cint 40 pF, t_reset 192 ps, t_div 0.2 ns, droop −2 V/s, no ctl_comp pole, no vring dip.
"""
import copy
import json
import math
from pathlib import Path

import numpy as np
import pytest

from model import linear as ml
from model.loop import (Loop, LoopModelError, preset_knee, preset_vint, preset_within,
                        step_response)
from model.params import Params

CASES = Path(__file__).resolve().parent / "cases"
D = json.loads((CASES / "model_params_linear.json").read_text())
P = Params.from_dict(D)
T = 20e-9
TAU = 5.6e3 * 3.75e-12
TT_LOOP = ml.LoopValues(kvp=348e6, kvi=1334e6, ip=64e-6, ii=4e-6, rp=5.6e3, cp=3.75e-12,
                        cint=40e-12, ndiv=16)


def rising(events, name):
    return [t for t, n, level in events if n == name and level == 1]


def test_a_start_in_lock_stays_in_lock():
    lp = Loop(P, 16, 0, 3, 0.9)
    ev = lp.advance(100.5 * T)
    errs = np.array([e for _, e in lp.phase_errors])
    assert errs.size == 100 and np.max(np.abs(errs)) < 0.1e-12
    assert rising(ev, "div") == pytest.approx([k * T for k in range(1, 101)], abs=0.1e-12)
    assert lp.vint == pytest.approx(0.9, abs=1e-9) and lp.dvp == pytest.approx(0.0, abs=1e-9)
    assert not rising(ev, "wide") and not lp.clipped


def test_first_pulse_moves_vp_and_vint_the_right_way():
    # divider 1 ns late: up from Tref for 1 ns + t_reset, dn for t_reset (equal currents):
    # dvp = vp − vret = Ip·Rp·(1 − e^(−1 ns/τ))·e^(−t_reset/τ) = 16.67 mV · 0.99078 = 16.51 mV;
    # vint + Ii·1 ns / Cint = +0.1 mV (swapped up and dn: both negative; 2 × Ip: 33 mV)
    lp = Loop(P, 16, 0, 3, 0.9, div_phase0=1e-9)
    lp.advance(T + 5e-9)
    (t_ref, err), = lp.phase_errors
    # the up pulse has sped the oscillator for its last 0.8 ns before the divider's edge:
    # about Kvp·(Ip/Cp)·(0.8 ns)²/2 = 1.9e-3 cycles = 2.4 ps earlier
    assert t_ref == pytest.approx(T) and err == pytest.approx(1e-9 - 2.4e-12, abs=0.5e-12)
    lp = Loop(P, 16, 0, 3, 0.9, div_phase0=1e-9)
    lp.advance(T + err + 192e-12)
    dvp = 64e-6 * 5.6e3 * (1 - math.exp(-err / TAU)) * math.exp(-192e-12 / TAU)
    assert lp.dvp == pytest.approx(dvp, rel=1e-4)
    assert lp.vint - 0.9 == pytest.approx(4e-6 * err / 40e-12, rel=1e-4)


def test_droop_while_held_known_answer():
    # standby for 1 ms: vint moves by droop·1 ms = −2 V/s · 1 ms = −2.000 mV, pumps or not
    lp = Loop(P, 16, 0, 3, 0.9)
    lp.advance(10 * T)
    v0 = lp.vint
    lp.set_controls(cp_en=0, hold=1, pfd_rst=1, div_rst_b=0, ring_on=0)
    ev = lp.advance(10 * T + 1e-3)
    assert lp.vint - v0 == pytest.approx(-2.0e-3, rel=1e-6)
    assert ev == [(10 * T, "div", 0)] and lp.frequency() == 0.0     # div was high at 10 T
    # held with the ring and the PFD running: the pumps cannot move vint either
    lp = Loop(P, 16, 0, 3, 0.9, div_phase0=3e-9)
    lp.set_controls(hold=1)
    lp.advance(1e-6)
    assert lp.vint - 0.9 == pytest.approx(-2.0e-6, rel=1e-6)


def test_phase_step_against_the_linear_loop():
    # the reference advanced by 1 ns after 5 cycles in lock; the linear answer
    # e(t) = step·L⁻¹{1/(s(1 + G))} read at (k + ½)·Tref: the detector compares at the edge
    # where its packet is delivered, which the linear model's sampling delay of half a period
    # stands for. Agreement: rms difference under 8 % of the rms response (a factor of 2 in
    # Kvi gives 12 … 22 %, in Kvp 45 %, swapped up and dn a loop that runs away).
    errs = step_response(P, 16, 0, 3, 0.9, 0.0, 1e-9, 5, 60)
    assert np.max(np.abs(errs[:5])) < 0.1e-12
    model = errs[5:]
    k = np.arange(60)

    def rms_diff(lv):
        lin = ml.step_error((k + 0.5) * T, lv, 1e-9)
        return math.sqrt(np.mean((model - lin) ** 2) / np.mean(model ** 2))

    assert rms_diff(TT_LOOP) < 0.08
    for field in ("kvi", "kvp"):
        for factor in (0.5, 2.0):
            lv = copy.copy(TT_LOOP)
            setattr(lv, field, getattr(lv, field) * factor)
            assert rms_diff(lv) > 0.10
    assert model[0] == pytest.approx(1e-9, abs=5e-12)
    assert 12 <= int(np.argmax(model < 0)) <= 14          # zero crossing, as the linear loop
    assert -110e-12 < model.min() < -85e-12                # undershoot, linear: −100 ps


@pytest.mark.parametrize("late, wide_at", [(1.25e-9, None), (1.35e-9, 1.5e-9), (2.0e-9, 1.5e-9),
                                           (-2.0e-9, 0.0)])
def test_wide_threshold_and_release(late, wide_at):
    # wide: the up-or-dn pulse (|late| + t_reset 192 ps) over 1.5 ns while ref is high, held
    # until ref falls (Tref + 10 ns); an early divider (dn from Tref − 2 ns while ref is low)
    # sets it when ref rises
    lp = Loop(P, 16, 0, 3, 0.9, div_phase0=late)
    ev = lp.advance(T + 12e-9)
    wide = [(t, level) for t, n, level in ev if n == "wide"]
    if wide_at is None:
        assert wide == []
    else:
        assert wide == [(pytest.approx(T + wide_at), 1), (pytest.approx(T + 10e-9), 0)]


@pytest.mark.parametrize("ndiv", [8, 16])
def test_first_divider_edge_after_release(ndiv):
    # released on a rising reference edge: the first div edge comes on the N-th oscillator
    # edge after the release (the first edge after it is edge 1), plus t_div
    lp = Loop(P, ndiv, 0, 3, P.vint_for(0, ndiv * 50e6))
    lp.set_controls(pfd_rst=1, cp_en=0, hold=1)
    lp.advance(3 * T)
    lp.set_controls(div_rst_b=0)
    lp.advance(5 * T)
    lp.set_controls(div_rst_b=1)
    first = rising(lp.advance(8 * T), "div")[0]
    f = ndiv * 50e6
    assert 5 * T + (ndiv - 1) / f + 0.2e-9 <= first <= 5 * T + ndiv / f + 0.2e-9 + 1e-15


def test_calibration_mode_sets_vp():
    lp = Loop(P, 16, 0, 3, 0.9)
    lp.set_controls(pfd_rst=1, hold=1, cal_up=1)
    lp.advance(20 * TAU)
    assert lp.dvp == pytest.approx(64e-6 * 5.6e3 / 4, rel=1e-6)       # vp − vret +89.6 mV
    assert lp.frequency() == pytest.approx(P.freq(0, lp.vint) + 348e6 * 0.0896, rel=1e-9)
    lp.set_controls(cal_up=0, cal_dn=1)
    lp.advance(40 * TAU)
    assert lp.dvp == pytest.approx(-64e-6 * 5.6e3 / 4, rel=1e-6)
    assert lp.notes == []
    # cp_prop's calibration switches are gated by its enable: with cp_en = 0 vp rests on vint
    lp.set_controls(cp_en=0)
    lp.advance(80 * TAU)
    assert lp.dvp == pytest.approx(0.0, abs=1e-6) and "cp_en = 0" in lp.notes[0]


def test_presets_and_the_ring_start():
    # the case's presets: 1 V/us both ways, tau 0.2 us: 0.9 -> 1.3 V reaches the knee
    # (0.2 V short) at 0.2 us, then 1.3 − 0.2·exp(−1.8 us / 0.2 us) at 2 us
    lp = Loop(P, 16, 0, 3, 0.9)
    lp.set_controls(pfd_rst=1, hold=1, preset=3)
    lp.advance(2e-6)
    assert lp.vint == pytest.approx(1.3 - 0.2 * math.exp(-9), abs=1e-9)
    lp.set_controls(preset=2)
    lp.advance(4e-6)
    v = 1.3 - 0.2 * math.exp(-9)                 # down to 0.5 V: knee (0.2 V short) at 0.6 us
    assert lp.vint == pytest.approx(0.5 + 0.2 * math.exp(-(2e-6 - (v - 0.7) / 1e6) / 0.2e-6),
                                    abs=1e-9)
    lp.set_controls(preset=0, ring_on=0)
    lp.advance(5e-6)
    v = lp.vint
    lp.set_controls(ring_on=1)
    assert lp.vint - v == pytest.approx(-2.7e-3)                 # wake.dvint_v
    assert lp.frequency() == 0.0
    lp.advance(5e-6 + 5e-9 + 1e-12)                              # t_start 5 ns
    assert lp.frequency() == pytest.approx(P.freq(0, lp.vint))


def test_divider_overrun_is_flagged():
    d = copy.deepcopy(D)
    d["div_fmax_hz"] = 700e6
    lp = Loop(Params.from_dict(d), 16, 0, 3, 0.9)
    lp.set_controls(pfd_rst=1, cp_en=0)
    ev = lp.advance(20.5 * T)
    # half the edges counted: the 15.84 cycles to the first edge take 2 × (Tref − t_div),
    # then one edge every 2 Tref
    assert lp.div_overrun
    assert rising(ev, "div") == pytest.approx([2 * k * T - 0.2e-9 for k in range(1, 11)],
                                              abs=1e-12)


def test_refused_controls_and_requests():
    lp = Loop(P, 16, 0, 3, 0.9)
    for kw in ({"bnad": 1}, {"band": 8}, {"ndiv": 17}, {"trim": -1}, {"preset": 4},
               {"hold": 2}, {"hold": 0.5}):
        with pytest.raises(LoopModelError):
            lp.set_controls(**kw)
    lp.advance(3 * T)
    with pytest.raises(LoopModelError):
        lp.advance(2 * T)
    with pytest.raises(LoopModelError):
        Loop(D, 16, 0, 3, 0.9)
    with pytest.raises(LoopModelError):
        Loop(P, 16, 0, 3, 0.9, div_phase0=-25e-9)
    with pytest.raises(LoopModelError):
        Loop(P, 16, 0, 3, float("nan"))


def test_a_divider_not_held_keeps_its_count_while_the_ring_stops():
    # in lock, loop open; the ring stops 5 ns after the div edge at 10 Tref, when the divider
    # has counted 4 oscillator edges (at 10 Tref − 0.2 ns + k·1.25 ns); it restarts at
    # 20 Tref: vint steps by −2.7 mV, the first edge (5th) comes t_start = 5 ns later, the
    # 16th 11 periods after it, and div t_div after that
    lp = Loop(P, 16, 0, 3, 0.9)
    lp.set_controls(pfd_rst=1, cp_en=0)
    lp.advance(10 * T + 5e-9)
    lp.set_controls(ring_on=0)
    assert rising(lp.advance(20 * T), "div") == []
    lp.set_controls(ring_on=1)
    f = P.freq(0, 0.9 - 2.7e-3)
    first = rising(lp.advance(22 * T), "div")[0]
    assert first == pytest.approx(20 * T + 5e-9 + 11 / f + 0.2e-9, abs=0.1e-12)


def test_integral_pump_mismatch_gives_the_static_phase_error():
    # Ii_dn = 1.2·Ii_up: in lock the integral pump's net charge per cycle is zero when
    # Ii_up·(t_reset + e) = Ii_dn·t_reset, e = t_reset·(Ii_dn/Ii_up − 1) = 192 ps · 0.2 =
    # +38.4 ps (divider late; the architecture's budget (ΔIi/Ii)·t_rst); swapped: −38.4 ps
    d = copy.deepcopy(D)
    d["ii_dn_a"] = 4.8e-6
    # started near that state (vint lower by Kvp·Ip·Rp·e/Tref / Kvi = 0.18 mV, which the
    # proportional path's mean offset needs), it settles within 400 cycles
    lp = Loop(Params.from_dict(d), 16, 0, 3, 0.9 - 0.18e-3, div_phase0=38e-12)
    lp.advance(400 * T)
    errs = [e for _, e in lp.phase_errors[-50:]]
    assert np.mean(errs) == pytest.approx(38.4e-12, abs=0.5e-12)
    assert np.ptp(errs) < 0.5e-12


# ---------------------------------------------------------------- the preset trajectory

def _preset_case(slew_up, slew_dn, tau):
    d = copy.deepcopy(D)
    d["preset"] = {k: {"slew_up_v_per_s": slew_up, "slew_dn_v_per_s": slew_dn, "tau_s": tau}
                   for k in ("vmid", "lo", "hi")}
    return Params.from_dict(d)


def test_preset_closed_form_known_answer():
    # 0.9 -> 1.3 V at 0.2 V/us with tau 100 ns: the knee where 20 mV are left, at
    # (0.4 − 0.02) V / 0.2 V/us = 1.90 us; then 20 mV·exp(−t/tau): within 1 mV tau·ln 20 later
    slew, knee = preset_knee(0.9, 1.3, 0.2e6, 0.5e6, 100e-9)
    assert slew == 0.2e6 and knee == pytest.approx(1.90e-6, rel=1e-12)
    assert preset_vint(0.9, 1.3, 0.2e6, 0.5e6, 100e-9, 1.0e-6) == pytest.approx(1.1, abs=1e-12)
    assert preset_vint(0.9, 1.3, 0.2e6, 0.5e6, 100e-9, knee) == pytest.approx(1.28, abs=1e-12)
    t1 = knee + 100e-9 * math.log(20)
    assert 1.3 - preset_vint(0.9, 1.3, 0.2e6, 0.5e6, 100e-9, t1) == pytest.approx(1e-3, rel=1e-9)
    assert preset_within(0.9, 1.3, 0.2e6, 0.5e6, 100e-9, 1e-3) == pytest.approx(t1, rel=1e-12)
    # the derivative is continuous at the knee: the slew on both sides
    h = 1e-12
    for u in (knee - h, knee + h):
        dv = (preset_vint(0.9, 1.3, 0.2e6, 0.5e6, 100e-9, u + h)
              - preset_vint(0.9, 1.3, 0.2e6, 0.5e6, 100e-9, u - h)) / (2 * h)
        assert dv == pytest.approx(0.2e6, rel=1e-3)
    # a step that starts within slew·tau is exponential all the way
    assert preset_knee(1.29, 1.3, 0.2e6, 0.5e6, 100e-9)[1] == 0.0
    assert preset_vint(1.29, 1.3, 0.2e6, 0.5e6, 100e-9, 100e-9) == pytest.approx(1.3 - 0.01 / math.e)


def test_preset_down_takes_the_down_rate_and_falls():
    # 1.3 -> 0.9 V, up 0.2 and down 0.5 V/us, tau 100 ns: 0.5 us later 1.3 − 0.25 = 1.05 V
    # (with the up rate: 1.2 V; with the wrong sign: above 1.3 V)
    assert preset_vint(1.3, 0.9, 0.2e6, 0.5e6, 100e-9, 0.5e-6) == pytest.approx(1.05, abs=1e-12)
    assert preset_knee(1.3, 0.9, 0.2e6, 0.5e6, 100e-9) == (0.5e6, pytest.approx(0.7e-6))
    u = np.linspace(0, 5e-6, 501)
    v = preset_vint(1.3, 0.9, 0.2e6, 0.5e6, 100e-9, u)
    assert np.all(np.diff(v) <= 0) and v[-1] == pytest.approx(0.9, abs=1e-9) and v.min() >= 0.9


def test_loop_follows_the_preset_across_its_knee():
    p = _preset_case(0.2e6, 0.5e6, 100e-9)
    lp = Loop(p, 16, 0, 3, 0.9)
    lp.set_controls(pfd_rst=1, cp_en=0, preset=3)
    phi0 = lp.phi                                # the phase at t = 0 (the divider's place)
    knee = 1.90e-6
    for t in (1.0e-6, knee, knee + 100e-9 * math.log(20), 4e-6):
        lp.advance(t)
        assert lp.vint == pytest.approx(preset_vint(0.9, 1.3, 0.2e6, 0.5e6, 100e-9, t), abs=1e-12)
    assert 1.3 - preset_vint(0.9, 1.3, 0.2e6, 0.5e6, 100e-9, knee + 100e-9 * math.log(20)) \
        == pytest.approx(1e-3)
    # the oscillator's phase over it (band 0: 800 MHz + 1334 MHz/V·(vint − 0.9 V)):
    # ∫(vint − 0.9) = 0.2 V/us·(1.9 us)²/2 + 0.4 V·2.1 us − 20 mV·100 ns·(1 − e^−21)
    #              = 0.361 + 0.840 − 0.002 = 1.199 V·us, so 3200 + 1334·1.199 = 4799.47 cycles
    area = 0.2e6 * knee ** 2 / 2 + 0.4 * 2.1e-6 - 0.02 * 100e-9 * (1 - math.exp(-21))
    assert lp.phi - phi0 == pytest.approx(800e6 * 4e-6 + 1334e6 * area, abs=1e-4)
    # downward: the down rate (1.3 -> 0.9 V at 0.5 V/us: 1.05 V after 0.5 us)
    lp.set_controls(preset=1)
    v0 = lp.vint
    lp.advance(4.5e-6)
    assert lp.vint == pytest.approx(preset_vint(v0, 0.9, 0.2e6, 0.5e6, 100e-9, 0.5e-6), abs=1e-12)
    assert lp.vint == pytest.approx(v0 - 0.25, abs=1e-9)


def test_a_preset_without_its_trajectory_is_refused():
    d = copy.deepcopy(D)
    d["preset"] = None
    lp = Loop(Params.from_dict(d), 16, 0, 3, 0.9)
    lp.set_controls(pfd_rst=1, preset=1)
    with pytest.raises(LoopModelError, match="no preset trajectory"):
        lp.advance(1e-6)


def test_the_preset_tail_in_closed_form_equals_the_integrated_phase(monkeypatch):
    # the tt stand-in (a curved table): a preset's tail is taken as the table's cubic over
    # vint's exponential (Loop._tail_poly); with it turned off the same span is integrated
    tt = Params.from_json(CASES / "model_params_tt.json")

    def run():
        lp = Loop(tt, 16, 0, 3, tt.vmid)
        lp.set_controls(pfd_rst=1, cp_en=0, preset=2)
        phi0, ev = lp.phi, lp.advance(12.8e-6)
        lp.set_controls(preset=3)
        ev += lp.advance(25.6e-6)
        return lp.phi - phi0, rising(ev, "div"), lp.vint
    fast = run()
    monkeypatch.setattr(Loop, "_tail_poly", lambda self, mode, v_inf: None)
    slow = run()
    assert fast[0] == pytest.approx(slow[0], abs=1e-8)
    assert len(fast[1]) == len(slow[1]) > 1000
    assert np.max(np.abs(np.array(fast[1]) - np.array(slow[1]))) < 1e-14       # 0.01 ps
    assert fast[2] == slow[2]


def test_the_ring_is_stopped_well_below_the_table():
    # the case's table starts at 0.5 V: at 0.39 V (more than RING_STOP_BELOW_V under it) the
    # running ring gives no phase and no divider edge, held or on its way up; at 0.41 V the
    # table's first point stands (clipped); a preset from 0.001 V toward vmid starts the
    # divider only once vint has passed 0.4 V
    from model.loop import RING_STOP_BELOW_V
    assert RING_STOP_BELOW_V == pytest.approx(0.1)
    for v, runs in ((0.39, False), (0.41, True)):
        lp = Loop(P, 16, 0, 3, 0.9)
        lp.set_controls(pfd_rst=1, cp_en=0, hold=1)
        lp.vint = v
        edges = rising(lp.advance(40 * T), "div")
        assert (lp.frequency() > 0) == runs
        assert bool(edges) == runs
        if runs:
            assert lp.frequency() == pytest.approx(P.freq(0, 0.5)) and lp.clipped
    lp = Loop(P, 16, 0, 3, 0.9)
    lp.set_controls(pfd_rst=1, cp_en=0, hold=1, div_rst_b=0)
    lp.vint = 0.001
    lp.advance(2 * T)
    lp.set_controls(div_rst_b=1, preset=1)           # 1 V/us up: 0.4 V at about 0.4 us
    first = rising(lp.advance(100 * T), "div")[0]
    assert first > 2 * T + (0.4 - 0.001) / 1e6
