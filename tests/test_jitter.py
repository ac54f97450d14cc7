"""Known answers, signs and bad inputs for the jitter estimate's arithmetic (benches/jitter.py)."""
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import jitter as jt  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
T = 1.25e-9
SPACING = (jt.KICK_GAP + 0.3) * T      # kicks spread as the bench spreads them


def test_flat_phase_noise_has_its_closed_form_jitter():
    # L = -100 dBc/Hz flat: S_phi = 2e-10 rad^2/Hz; sigma_phi^2 = S (f2 - f1);
    # jitter = sqrt(2e-10 * (25e6 - 1e4)) / (2 pi 800e6) = 14.065 ps
    f = jt.offset_grid()
    s = np.full(f.size, 2 * 10 ** (-100 / 10))
    want = math.sqrt(2e-10 * (25e6 - 1e4)) / (2 * math.pi * 800e6)
    got = jt.integrated_jitter_s(f, s)
    assert got == pytest.approx(want, rel=1e-9)
    assert want * 1e12 == pytest.approx(14.065, abs=1e-3)
    # 3 dB less noise is 1/sqrt(2) of the jitter (a factor of 2 in power shows)
    assert jt.integrated_jitter_s(f, s / 2) == pytest.approx(want / math.sqrt(2), rel=1e-9)


def test_one_over_f_squared_profile_integrates_to_its_closed_form():
    # S = A / f^2: integral = A (1/f1 - 1/f2); on the log grid the trapezoid is within 0.1 %
    a = 1e-2
    f = jt.offset_grid(2000)
    want = math.sqrt(a * (1 / 1e4 - 1 / 25e6)) / (2 * math.pi * 800e6)
    assert jt.integrated_jitter_s(f, a / f ** 2) == pytest.approx(want, rel=1e-3)


def test_integration_takes_only_the_band():
    f = np.logspace(3, 8, 3000)
    s = np.where((f >= 1e4) & (f <= 25e6), 1e-10, 1.0)   # huge outside the band
    want = math.sqrt(1e-10 * (25e6 - 1e4)) / (2 * math.pi * 800e6)
    assert jt.integrated_jitter_s(f, s) == pytest.approx(want, rel=2e-3)


@pytest.mark.parametrize("f, s, msg", [
    (np.logspace(4.5, 7.4, 50), np.ones(50), "does not span"),
    (np.logspace(4, 7.5, 50), -np.ones(50), "negative"),
    (np.logspace(4, 7.5, 50), np.r_[np.ones(49), np.nan], "not finite"),
    (np.logspace(4, 7.5, 50)[::-1], np.ones(50), "not increasing"),
    (np.logspace(4, 7.5, 50), np.ones(49), "differ in length"),
    ([], [], "empty"),
])
def test_bad_phase_noise_fails(f, s, msg):
    with pytest.raises(jt.JitterError, match=msg):
        jt.integrated_jitter_s(f, s)


def edges_with_kicks(kicks, shifts, n=120, t0=0.3e-9, period=T):
    """Free-running edges; after each kick every later edge moves by -shift (s): a positive
    shift is an advance (edges earlier)."""
    e = t0 + np.arange(n) * period
    for tk, dt in zip(kicks, shifts):
        e = np.where(e > tk, e - dt, e)
    return e


def test_kick_response_recovers_phase_and_sign():
    kicks = 5e-9 + np.arange(8) * SPACING + 0.1e-9
    shifts = np.array([1, -2, 3, 0.5, -1.5, 2.5, 0, 4]) * 1e-12     # advance > 0
    e = edges_with_kicks(kicks, shifts)
    x, dphi, res = jt.kick_response(e, kicks)
    want = 2 * math.pi * shifts / T
    assert np.allclose(dphi, want, atol=2 * math.pi * 1e-16 / T)
    # place in the cycle: (kick - last edge) / T, the edges moved by the earlier kicks
    before = np.concatenate([[0.0], np.cumsum(shifts)[:-1]])
    x_want = ((kicks - 0.3e-9 + before) / T) % 1.0
    assert np.allclose(x, x_want, atol=1e-9)
    assert res < 1e-16


def test_kick_response_delay_is_negative():
    kicks = np.array([10e-9, 30e-9])
    e = edges_with_kicks(kicks, [-3e-12, -3e-12])   # edges later: a phase lag
    _, dphi, _ = jt.kick_response(e, kicks)
    assert np.all(dphi < 0)
    assert dphi[0] == pytest.approx(-2 * math.pi * 3e-12 / T, rel=1e-6)


def edges_from_periods(periods, t0=0.3e-9):
    return t0 + np.concatenate([[0.0], np.cumsum(periods)])


def test_kick_response_sees_through_a_slow_settling():
    # the ring settles: its period starts 4 ps short and relaxes with 40 ns; the kicks'
    # shifts ride on that and are still recovered
    n = 400
    kicks = 45e-9 + np.arange(20) * SPACING
    shifts = np.linspace(-3e-12, 5e-12, 20)
    t = 0.3e-9 + np.arange(n) * T
    periods = T - 4e-12 * np.exp(-t / 40e-9)
    e = edges_from_periods(periods[:-1])
    for tk, dt in zip(kicks, shifts):
        e = np.where(e > tk, e - dt, e)
    x, dphi, res = jt.kick_response(e, kicks)
    # within 20 fs, the first kick (on the steepest part of the settling, 4 clean edges
    # before the next kick) within 50 fs
    err = (dphi - 2 * math.pi * shifts / T) * T / (2 * math.pi)
    assert abs(err[0]) < 50e-15 and np.all(np.abs(err[1:]) < 20e-15)
    assert res < 20e-15


def test_kick_response_refuses_a_ring_that_does_not_run_free():
    # after each kick the period stays 1.5 ps long and relaxes with KICK_SKIP cycles (a slow
    # control node, slower than the ring's own recovery): the edges between kicks follow no
    # smooth background, refused
    n = 400
    kicks = 45e-9 + np.arange(20) * SPACING
    periods = np.full(n, T)
    t = 0.3e-9 + np.arange(n) * T
    for tk in kicks:
        after = t > tk
        periods[after] += (1.5e-12 * np.exp(-(t[after] - tk) / (jt.KICK_SKIP * T))
                           * (1 + (tk % 3e-9) / 3e-9))
    with pytest.raises(jt.JitterError, match="do(es)? not run free"):
        jt.kick_response(edges_from_periods(periods[:-1]), kicks)


def test_kick_response_refuses_too_few_edges_and_disorder():
    e = 0.3e-9 + np.arange(40) * T
    with pytest.raises(jt.JitterError, match="clean edges"):
        jt.kick_response(e, np.array([10e-9, 11e-9]))        # 0.8 periods apart
    with pytest.raises(jt.JitterError, match="time order"):
        jt.kick_response(e[::-1], np.array([10e-9]))
    with pytest.raises(jt.JitterError, match="too few"):
        jt.kick_response(e[:5], np.array([1e-9]))


def test_isf_table_normalises_by_qmax_and_wraps():
    x = np.linspace(0, 1, 32, endpoint=False) + 0.01
    q, qmax = 5e-15, 100e-15
    gamma_true = 0.4 * np.sin(2 * math.pi * x) + 0.05
    dphi = gamma_true * q / qmax
    grid, gam = jt.isf_table(x[::-1], dphi[::-1], q, qmax, 16)      # order does not matter
    assert grid[1] == pytest.approx(1 / 16)
    assert np.allclose(gam, 0.4 * np.sin(2 * math.pi * grid) + 0.05, atol=0.01)
    with pytest.raises(jt.JitterError, match="at least 8"):
        jt.isf_table(x[:5], dphi[:5], q, qmax)


def test_ring_phase_noise_white_and_flicker_known_answers():
    f = np.array([1e4, 1e6])
    p = 16
    g = np.full(p, 2e12)                     # rad/C
    sw = np.full(p, 1e-23)                   # A^2/Hz
    sf = np.zeros((p, len(jt.NOISE_F)))
    got = jt.ring_phase_noise(f, g, sw, sf, nodes=8)
    assert np.allclose(got, 8 * 4e24 * 1e-23 / (2 * math.pi * f) ** 2)
    # flicker: a Gamma with zero mean up-converts none of it; a constant one all of it
    sf = np.tile(1e-18 / jt.NOISE_F, (p, 1))      # 1/f current noise
    x = np.arange(p) / p
    g_odd = 2e12 * np.sin(2 * math.pi * x)
    only_fl = jt.ring_phase_noise(f, g_odd, np.zeros(p), sf, nodes=1)
    assert np.all(only_fl < 1e-12 * jt.ring_phase_noise(f, g, np.zeros(p), sf, nodes=1))
    full = jt.ring_phase_noise(f, g, np.zeros(p), sf, nodes=1)
    assert np.allclose(full, 4e24 * (1e-18 / f) / (2 * math.pi * f) ** 2, rtol=1e-6)
    with pytest.raises(jt.JitterError, match="do not match"):
        jt.ring_phase_noise(f, g[:-1], sw, sf)


def test_control_node_noise_known_answer():
    # 10 nV/rtHz on a node with K = -680 MHz/V: S_phi = K^2 S_v / f^2, the sign drops out
    f = np.array([1e5, 1e6])
    s = jt.control_phase_noise(f, -680e6, np.full(2, 1e-16))
    assert np.allclose(s, (680e6) ** 2 * 1e-16 / f ** 2)


def test_edge_and_sampled_noise_known_answers():
    sig = jt.edge_jitter_s(4, c=10e-15, slope=1.8 / 80e-12, temp_c=27.0)
    want = math.sqrt(4 * 1.380649e-23 * 300.15 / 10e-15) / (1.8 / 80e-12)
    assert sig == pytest.approx(want, rel=1e-12)
    s = jt.sampled_phase_noise(np.array([1e4, 1e6]), 1e-12)
    assert np.allclose(s, (2 * math.pi * 800e6) ** 2 * 2e-24 / 50e6)
    with pytest.raises(jt.JitterError):
        jt.edge_jitter_s(0)


def test_reference_profile_interpolates_in_log_f():
    prof = [(1e3, -120.0), (1e5, -160.0)]
    s = jt.reference_phase_noise(np.array([1e3, 1e4, 1e5]), prof)
    assert np.allclose(10 * np.log10(s / 2), [-120, -140, -160])


def loop_tt():
    from model.linear import LoopValues
    return LoopValues(kvp=298e6, kvi=1399e6, ip=64e-6, ii=4e-6, rp=5.6e3, cp=3.75e-12,
                      cint=40e-12, ndiv=16)


def test_loop_shaping_limits_and_hand_value():
    lv = loop_tt()
    f = np.array([1e3, 1.25e6, 1e9])
    vco, inband = jt.loop_shaping(f, lv)
    assert vco[0] < 1e-6 and inband[0] == pytest.approx(1.0, rel=1e-4)
    assert vco[-1] == pytest.approx(1.0, rel=1e-2) and inband[-1] < 1e-4
    # the contract's formula by hand at 1.25 MHz
    s = 2j * math.pi * 1.25e6
    g = ((298e6 * 64e-6 * 5.6e3 / (1 + s * 5.6e3 * 3.75e-12) + 1399e6 * 4e-6 / (s * 40e-12))
         / (16 * s) * np.exp(-s / 100e6))
    assert vco[1] == pytest.approx(abs(1 / (1 + g)) ** 2, rel=1e-9)
    assert inband[1] == pytest.approx(abs(g / (1 + g)) ** 2, rel=1e-9)


def test_segment_gains_known_slopes_and_signs():
    # synthetic: 2 segments of each node; frequency f0 + K (v - v0) per segment
    k_true = {"vi_b": -680e6, "vp_b": -150e6, "vring": 900e6, "vint": 1400e6, "vp": 300e6}
    probe = {"vib": "vib", "vpb": "vpb", "vrefi": "vring", "vint": "vi", "vp": "vpi"}
    segs = jt.step_schedule(45e-9)
    t = np.linspace(0, segs[-1][6], 200001)
    data = {"time": t}
    for n in probe.values():
        data[n] = np.full(t.size, 0.5)
    edges, tt, f_cur = [], 0.0, 800e6
    for name, node, kind, size, sign, ta, tb in segs:
        dv = 0.01 * sign
        if node:
            m = (t >= ta) & (t < tb)
            data[probe[node]][m] = 0.5 + dv
        f_seg = 800e6 + (k_true[name] * dv if node else 0.0)
        while tt < tb:
            if tt >= ta:
                edges.append(tt)
            tt += 1 / f_seg
    k = jt.segment_gains(data, np.array(edges), segs)
    for name, kv in k_true.items():
        assert k[name] == pytest.approx(kv, rel=2e-3), name


def synthetic_gain_run(k_true, drift_in=None):
    """Edges and node waveforms of gain_<c>'s schedule: f = 800 MHz + K dv in each segment;
    drift_in = (name, order) makes that segment's frequency still move (unsettled)."""
    probe = {"vib": "vib", "vpb": "vpb", "vrefi": "vring", "vint": "vi", "vp": "vpi"}
    segs = jt.step_schedule(45e-9)
    t = np.linspace(0, segs[-1][6], 200001)
    data = {"time": t}
    for n in probe.values():
        data[n] = np.full(t.size, 0.5)
    edges, tt = [], 0.0
    for name, node, kind, size, sign, ta, tb in segs:
        dv = 0.01 * sign
        if node:
            data[probe[node]][(t >= ta) & (t < tb)] = 0.5 + dv
        f_seg = 800e6 + (k_true[name] * dv if node else 0.0)
        while tt < tb:
            f_now = f_seg
            if drift_in == (name, sign):
                f_now += 0.5 * abs(k_true[name] * 0.02) * (tt - ta) / (tb - ta)
            if tt >= ta:
                edges.append(tt)
            tt += 1 / f_now
    return data, np.array(edges), segs


@pytest.mark.parametrize("order", [1, -1])
def test_segment_gains_refuse_an_unsettled_step_in_either_segment(order):
    k_true = {"vi_b": -680e6, "vp_b": -150e6, "vring": 400e6, "vint": 1400e6, "vp": 300e6}
    data, edges, segs = synthetic_gain_run(k_true, drift_in=("vint", order))
    with pytest.raises(jt.JitterError, match="vint has not settled"):
        jt.segment_gains(data, edges, segs)


def test_noise_log_parses_devices_and_flicker():
    log = (CASES / "jitter_noise_good.log").read_text()
    p = jt.parse_noise_log(log)
    assert p["cap 0"] == pytest.approx(-1.25e-13)
    blk = p["ring 0 3"]
    assert blk["total"] == pytest.approx(3.0e-9)
    nmos = "m.xcore.xr1.xmn1.msky130_fd_pr__nfet_01v8_lvt"
    assert blk["dev"][nmos] == (pytest.approx(2.0e-9), pytest.approx(1.5e-9))
    res = "r.xcore.xr1.xrs.rend1"
    assert blk["dev"][res] == (pytest.approx(1.0e-10), pytest.approx(0.0))
    assert jt.device_path(nmos) == "xcore.xr1.xmn1"
    assert jt.device_path(res) == "xcore.xr1.xrs"
    # density of a narrow band: rms^2 / (f eps)
    f = float(jt.NOISE_F[3])
    assert jt.group_density(blk, f, ("xcore.xr1.xmn",)) == pytest.approx(
        4e-18 / (f * jt.NOISE_EPS))
    assert jt.group_density(blk, f, ("xcore.xr1.xmn",), only_flicker=True) == pytest.approx(
        2.25e-18 / (f * jt.NOISE_EPS))


@pytest.mark.parametrize("case, msg", [("jitter_noise_no_total.log", "no onoise_total"),
                                       ("jitter_noise_no_cap.log", "no capacitance")])
def test_garbled_noise_log_fails(case, msg):
    with pytest.raises(jt.JitterError, match=msg):
        jt.parse_noise_log((CASES / case).read_text())


def test_missing_noise_block_fails():
    p = jt.parse_noise_log((CASES / "jitter_noise_good.log").read_text())
    with pytest.raises(jt.JitterError, match="no .noise at phase 0"):
        jt.ring_tables(p, 1)


def test_ring_edges_refuse_a_stopped_ring():
    t = np.linspace(0, 10e-9, 1001)
    with pytest.raises(jt.JitterError, match="did not run"):
        jt.ring_edges({"time": t, "n2p": np.full(t.size, 0.01), "n2n": np.full(t.size, 0.01)})
    with pytest.raises(jt.JitterError, match="no n2n"):
        jt.ring_edges({"time": t, "n2p": t})


def test_probe_copy_brings_the_control_nodes_out():
    text = jt.probe_ring_vco({})
    subckts = [ln for ln in text.splitlines() if ln.startswith(".subckt")]
    assert len(subckts) == 1
    line = subckts[0]
    assert line.split()[1] == "ring_vco_probe"
    assert line.split()[-4:] == ["vi", "vi_b", "vpi", "vp_b"]
    assert ".ends ring_vco_probe" in text


def test_cli_without_environment_fails_clearly():
    env = {k: v for k, v in __import__("os").environ.items() if not k.startswith("SIGNOFF_")}
    res = subprocess.run([sys.executable, str(ROOT / "benches/jitter.py")], env=env,
                         capture_output=True, text=True)
    assert res.returncode == 2
    assert "SIGNOFF_HEADER is not set" in res.stderr


def test_plot_writes_a_small_png(tmp_path):
    f = jt.offset_grid(200)
    spectra = {"ring": 1e-4 / f ** 2, "reference": np.full(f.size, 1e-15)}
    res = {"f": f, "spectra": spectra,
           "table": {n: jt.integrated_jitter_s(f, s) * 1e12 for n, s in spectra.items()},
           "jitter_rms_ps": jt.integrated_jitter_s(f, sum(spectra.values())) * 1e12}
    out = tmp_path / "pn.png"
    jt.plot_phase_noise(res, out, "known spectra")
    data = out.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n" and len(data) < 100_000


def test_op_log_known_answer_and_sign():
    # vring - vi_b: 1.018758 V at vint, 1.025112 V at +10 mV, 1.012114 V at -10 mV: vi_b
    # falls as vint rises (the complement), d(vi_b)/d(vint) = -(1.025112 - 1.012114) / 0.02
    op = jt.parse_op_log((CASES / "jitter_op_good.log").read_text())
    assert op["vib"] == pytest.approx(1.018758)
    assert op["vpb"] == pytest.approx(0.9327364)
    assert op["a_ci"] == pytest.approx(-0.6499, rel=1e-6)
    # the two vint points swapped: the slope's sign turns
    swapped = ((CASES / "jitter_op_good.log").read_text().replace("@@ op 1", "@@ op X")
               .replace("@@ op 2", "@@ op 1").replace("@@ op X", "@@ op 2"))
    assert jt.parse_op_log(swapped)["a_ci"] == pytest.approx(+0.6499, rel=1e-6)


def test_garbled_or_missing_op_log_fails():
    with pytest.raises(jt.JitterError, match="no vib at point 2"):
        jt.parse_op_log((CASES / "jitter_op_garbled.log").read_text())
    with pytest.raises(jt.JitterError, match="op log: no"):
        jt.parse_op_log("")


def test_ring_groups_found_only_where_the_devices_carry_cell_names():
    dev = {"m.xcore.xr0.xmn1.msky130_fd_pr__nfet_01v8_lvt": (1e-9, 1e-10)}
    flat = {"m.xcore.x17": (1e-9, 1e-10)}
    assert jt.has_devices({"ring 0 0": {"dev": dev}}, jt.ring_group_prefixes("NMOS input pair"))
    assert not jt.has_devices({"ring 0 0": {"dev": flat}},
                              jt.ring_group_prefixes("NMOS input pair"))
    assert jt.has_devices({"ring 0 0": {"dev": flat}}, ("xcore.",))
    assert not jt.has_devices({"cap 0": 1e-15}, ("xcore.",))


# ---------------------------------------------------------------- vp on vint (vint_buf)

ENV = {"header": "/h.spice", "netlist": "/n.spice", "vdd": 1.8}


def ports(deck: str, instance: str) -> list[str]:
    """The nodes of one instance line (its name and subcircuit left off)."""
    lines = [ln.split() for ln in deck.splitlines() if ln.split()[:1] == [instance]]
    assert len(lines) == 1, f"{instance}: {len(lines)} lines"
    return lines[0][1:-1]


def wiring_ok(deck: str, vint_node: str = "vint"):
    """cp_prop's 15th port (Rp||Cp's return) on vint_buf's vret, vint_buf's input on the
    deck's vint (a bench source's node), vint_buf on with the bias; no bench source sets vret
    (its noise must reach vp), only vp's own 0 V or dvp source rides on it."""
    buf = ports(deck, "xvbuf")
    on_vret = [ln.split()[0] for ln in deck.splitlines()
               if ln[:1] in "VIE" and "vret" in ln.split()[1:3]]
    assert set(on_vret) <= {"Vvp"}, on_vret
    assert buf[3:5] == [vint_node, "vret"]
    assert buf[2] == ports(deck, "xbias")[2]                       # its en is the bias's
    assert any(ln.split()[:3] == ["Vint", vint_node, "0"] for ln in deck.splitlines())
    if any(ln.startswith("xcpp ") for ln in deck.splitlines()):
        assert ports(deck, "xcpp")[14] == "vret"


def test_oscillator_decks_rest_vp_on_vint_buf():
    for deck in (jt.op_deck(ENV, "op_x", 1.0),
                 jt.isf_deck(ENV, "isf_x", 1.0, jt.kick_times(45e-9, 1.25e-9),
                             {"vring": 1.45, "vib": 0.4, "vpb": 0.4}),
                 jt.gain_deck(ENV, "gain_x", 1.0, 1.04)):
        wiring_ok(deck)
        vvp = [ln.split() for ln in deck.splitlines() if ln.startswith("Vvp ")]
        assert len(vvp) == 1 and vvp[0][1:3] == ["vp", "vret"]      # vp = vret + the waves
        assert "vmid" not in ports(deck, "xvco")
        assert "v(vret)=1.000000" in deck                          # nodeset at vint
    # gain_<c>'s dvp step rides on vret: its first level is +10 mV about vint
    gain = jt.gain_deck(ENV, "gain_x", 1.0, 1.04)
    wave = next(ln for ln in gain.splitlines() if ln.startswith("Vvp "))
    assert wave.startswith("Vvp vp vret pwl(0 0 ") and " 0.01 " in wave
    assert "v(vret)" in gain.split("wrdata")[1] and "v(vmid)" not in gain.split("wrdata")[1]


def test_noise_decks_return_rp_to_vret():
    ctl = jt.ctl_noise_deck(ENV, "ctl_x", 1.0, dict(zip(jt.RING, jt.START_LEVELS)))
    wiring_ok(ctl)
    assert ports(ctl, "xvco")[4:6] == ["vint", "vp"]
    assert "v(vp)=1.000000" in ctl and "v(vp)=0.9" not in ctl
    pump = jt.pump_noise_deck(ENV, "pump_x", 1.0)
    wiring_ok(pump)
    vvp = next(ln.split() for ln in pump.splitlines() if ln.startswith("Vvp "))
    assert vvp[1:5] == ["vp", "vret", "dc", "0.000000"]            # dvp = 0, vp's rest
    assert next(ln.split() for ln in pump.splitlines() if ln.startswith("Vint "))[3:5] == ["dc", "1.000000"]


def test_vint_outside_its_usable_range_is_refused():
    assert jt.VLO == 0.75 and jt.VINT_HI == 1.30
    assert jt.lock_vint({"vint": 1.04}) == pytest.approx(1.04)
    assert jt.lock_vint({}) == jt.VINT_TT
    for v in (0.74, 0.55, 1.31):
        with pytest.raises(jt.JitterError, match="usable range"):
            jt.lock_vint({"vint": v})
    with pytest.raises(jt.JitterError, match="not a number"):
        jt.lock_vint({"vint": "one volt"})


def synthetic_sources(only, k=None, dens=1e-16):
    """control_sources with a single density: only = (kind, node, prefix) gets dens (V^2/Hz or
    A^2/Hz, flat), every other device group 0."""
    f = np.array([1e4, 1e5, 1e6, 1e7])
    k = k or {"vi_b": -700e6, "vp_b": -150e6, "vring": 500e6, "vint": 1400e6, "vp": 250e6}

    def pick(kind):
        def spec(node, pre):
            hit = (kind, node, pre[0]) == only
            return np.full(f.size, dens if hit else 0.0)
        return spec
    zp2 = np.full(f.size, 4e6)
    zi2 = np.full(f.size, 9e8)
    return f, jt.control_sources(f, k, pick("ctl"), pick("pump"), 0.01, zp2, zi2)


def test_vint_buf_is_a_source_of_its_own_through_kvp():
    f, raw = synthetic_sources(("ctl", "vp", "xvbuf."))
    assert list(raw) == jt.CONTROL_SOURCES
    assert jt.SOURCES == ["ring"] + jt.CONTROL_SOURCES + ["divider", "PFD", "reference"]
    assert "vint_buf" in jt.SOURCES and "bias" in jt.SOURCES and "bias and vmid" not in jt.SOURCES
    # its output noise on vp, through Kvp (250 MHz/V), nowhere else
    assert np.allclose(raw["vint_buf"], 250e6 ** 2 * 1e-16 / f ** 2, rtol=1e-12)
    assert all(not np.any(s) for n, s in raw.items() if n != "vint_buf")
    # twice Kvp is four times its share; K of vint does not touch it
    _, twice = synthetic_sources(("ctl", "vp", "xvbuf."),
                                 {"vi_b": -700e6, "vp_b": -150e6, "vring": 500e6,
                                  "vint": 1.0, "vp": 500e6})
    assert np.allclose(twice["vint_buf"], 4 * raw["vint_buf"], rtol=1e-12)


def test_bias_reaches_the_ring_through_vring_and_the_pumps_not_as_vint_buf():
    f, raw = synthetic_sources(("ctl", "vring", "xbias."))
    assert np.allclose(raw["bias"], 500e6 ** 2 * 1e-16 / f ** 2, rtol=1e-12)
    assert not np.any(raw["vint_buf"]) and not np.any(raw["vreg"])
    # the bias's current noise into cp_int: duty x S_i x |1/(s Cint)|^2 through K of vint
    f, raw = synthetic_sources(("pump", "int", "xbias."), dens=1e-24)
    assert np.allclose(raw["bias"], 1400e6 ** 2 * 0.01 * 1e-24 * 9e8 / f ** 2, rtol=1e-12)
    assert not np.any(raw["pumps (Rp, cp_prop, cp_int)"])


def test_a_noise_block_without_the_sources_devices_fails():
    dev = {"m.xcpp.xm1.msky130_fd_pr__nfet_01v8": (1e-9, 1e-10)}
    parsed = {f"vp {k}": {"total": 1e-9, "dev": dev} for k in range(len(jt.NOISE_F))}
    assert jt.node_spectrum(parsed, "vp", ("xcpp.",)).shape == (len(jt.NOISE_F),)
    with pytest.raises(jt.JitterError, match="holds no device of xvbuf."):
        jt.node_spectrum(parsed, "vp", ("xvbuf.",))
    with pytest.raises(jt.JitterError, match="no block vring"):
        jt.node_spectrum(parsed, "vring", ("xvreg.",))
