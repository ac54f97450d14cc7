"""Known answers, worst-case order and bad inputs for the quad bench's measurement."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import quadmeas as qm  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
T = 1.25e-9          # 800 MHz
N = 30               # periods


def edges_at(deg, n=N, t0=0.3e-9, period=T):
    """Rising-edge times of the four outputs (in OUTPUTS order) at phases deg to lo_i_p."""
    return {o: [t0 + (k + d / 360.0) * period for k in range(n)] for o, d in zip(qm.OUTPUTS, deg)}


def error_of(deg):
    return qm.quad_error(qm.spacings(qm.phases(edges_at(deg))[0]))


def wave_at(deg, vdd=1.8, n=N, trise=30e-12, step=5e-12):
    """Sampled trapezoids 0 .. vdd, 50 % duty, rising through vdd/2 at the phases deg."""
    t = [i * step for i in range(int((n + 1) * T / step))]
    wave = {}
    for o, d in zip(qm.OUTPUTS, deg):
        v = []
        for x in t:
            u = (x / T - d / 360.0) % 1.0 * T     # time since this output's crossing
            if u < trise / 2:
                y = 0.5 + u / trise
            elif u < T / 2 - trise / 2:
                y = 1.0
            elif u < T / 2 + trise / 2:
                y = 1.0 - (u - (T / 2 - trise / 2)) / trise
            elif u < T - trise / 2:
                y = 0.0
            else:
                y = (u - (T - trise / 2)) / trise
            v.append(vdd * y)
        wave[o] = v
    return t, wave


# ---- known answers ----

def test_ideal_is_zero():
    assert error_of([0, 90, 180, 270]) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("moved", range(4))
@pytest.mark.parametrize("by", [3.0, -3.0])
def test_one_moved_by_3_gives_3(moved, by):
    deg = [0.0, 90.0, 180.0, 270.0]
    deg[moved] += by
    assert error_of(deg) == pytest.approx(3.0, abs=1e-9)


def test_spacings_in_order_with_wrap():
    # lo_q_n moved +3: lo_i_n -> lo_q_n 93, lo_q_n -> lo_i_p (across the wrap) 87
    sp = qm.spacings(qm.phases(edges_at([0, 90, 180, 273]))[0])
    assert sp == pytest.approx([90, 90, 93, 87], abs=1e-9)


def test_phase_near_wrap_averages_right():
    # lo_i_p itself moved -1 deg: every other output sits 1 deg later against it, and lo_q_n
    # at 271 (no average across 0/360 may pull it toward 180)
    ph = qm.phases(edges_at([-1, 90, 180, 270]))[0]
    assert ph["lo_q_n"] == pytest.approx(271.0, abs=1e-9)
    assert error_of([-1, 90, 180, 270]) == pytest.approx(1.0, abs=1e-9)


def test_period_and_frequency():
    _, tper = qm.phases(edges_at([0, 90, 180, 270]))
    assert tper == pytest.approx(T)


def test_from_waveform_threshold_and_figures():
    t, w = wave_at([0, 90, 183, 270])
    fig = qm.measure(t, w, 1.8)
    assert fig["quad_f_mhz"] == pytest.approx(800.0, rel=1e-6)
    assert fig["quad_ph_lo_i_n_deg"] == pytest.approx(183.0, abs=1e-6)
    assert fig["quad_error_deg"] == pytest.approx(3.0, abs=1e-6)
    assert fig["quad_half_change_deg"] == pytest.approx(0.0, abs=1e-6)


def test_threshold_is_half_vdd():
    # an edge at vdd/2 of 1.71 V: with a threshold of 0.9 V the crossing would come late
    t, w = wave_at([0, 90, 180, 270], vdd=1.71)
    assert qm.measure(t, w, 1.71)["quad_error_deg"] == pytest.approx(0.0, abs=1e-6)
    ed = qm.rising_edges(t, w["lo_i_p"], 0.855, 0.171)
    assert ed[1] - ed[0] == pytest.approx(T, rel=1e-6)
    assert ed[0] == pytest.approx(T, rel=1e-6)       # the first whole rising edge at t = T


# ---- order ----

def test_swapped_q_outputs_are_a_180_deg_error():
    # lo_q_p and lo_q_n swapped (Q leading I): the spacings run 270, 270, ..., not a pass
    assert error_of([0, 270, 180, 90]) == pytest.approx(180.0, abs=1e-9)


def test_swapped_i_and_q_are_an_error():
    assert error_of([0, 180, 90, 270]) == pytest.approx(180.0, abs=1e-9)


def test_edges_given_out_of_order():
    e = edges_at([0, 91, 180, 270])
    e = {o: list(reversed(v)) for o, v in e.items()}
    assert qm.quad_error(qm.spacings(qm.phases(e)[0])) == pytest.approx(1.0, abs=1e-9)


# ---- the worst of an unequal pair, in both orders ----

def test_unequal_pair_both_orders():
    # lo_q_p +2, lo_q_n -4: spacings 92, 88, 86, 94 -> 4; swapped: 86, 94, 92, 88 -> 4
    assert error_of([0, 92, 180, 266]) == pytest.approx(4.0, abs=1e-9)
    assert error_of([0, 86, 180, 272]) == pytest.approx(4.0, abs=1e-9)


def test_worst_is_by_magnitude_both_signs():
    assert qm.quad_error([93, 85, 92, 90]) == pytest.approx(5.0)
    assert qm.quad_error([85, 93, 90, 92]) == pytest.approx(5.0)
    assert qm.quad_error([95, 87, 88, 90]) == pytest.approx(5.0)


# ---- missing or garbled input ----

def test_missing_file_fails(tmp_path):
    with pytest.raises(qm.QuadError, match="no waveform file"):
        qm.read_wave(tmp_path / "quad_wave.txt")


def test_garbled_line_fails():
    with pytest.raises(qm.QuadError, match="not a number"):
        qm.read_wave(CASES / "quad_wave_garbled.txt")


def test_missing_column_fails():
    with pytest.raises(qm.QuadError, match="columns"):
        qm.read_wave(CASES / "quad_wave_no_q_n.txt")


def test_good_case_file_reads():
    t, w = qm.read_wave(CASES / "quad_wave_good.txt")
    assert len(t) == 6 and set(w) == set(qm.OUTPUTS)


def test_output_without_edges_fails():
    t, w = wave_at([0, 90, 180, 270])
    w["lo_q_p"] = [0.0] * len(t)
    with pytest.raises(qm.QuadError, match="lo_q_p has no rising edge"):
        qm.measure(t, w, 1.8)


def test_output_at_another_frequency_fails():
    e = edges_at([0, 90, 180, 270])
    e["lo_i_n"] = e["lo_i_n"][::2]
    with pytest.raises(qm.QuadError, match="not the same frequency"):
        qm.phases(e)


def test_too_few_periods_fails():
    with pytest.raises(qm.QuadError, match="at least"):
        qm.phases(edges_at([0, 90, 180, 270], n=4))


def test_unsteady_phase_fails():
    e = edges_at([0, 90, 180, 270])
    e["lo_q_p"][10] += 0.25 * T          # one edge 90 deg late
    with pytest.raises(qm.QuadError, match="not steady"):
        qm.phases(e)


def test_unsettled_window_fails():
    # lo_q_p drifts 1 deg over the window: the halves differ by about 0.5 deg
    e = edges_at([0, 90, 180, 270])
    e["lo_q_p"] = [x + (k / N) * T / 360.0 for k, x in enumerate(e["lo_q_p"])]
    assert qm.phases(e)[0]["lo_q_p"] == pytest.approx(90.5, abs=0.05)   # the mean alone is fine
    pp, _ = qm.period_phases(e)
    h = len(pp["lo_q_p"]) // 2
    first = qm.mean_phases({o: v[:h] for o, v in pp.items()})["lo_q_p"]
    second = qm.mean_phases({o: v[h:] for o, v in pp.items()})["lo_q_p"]
    assert second - first > qm.SETTLE_DEG


def test_unsettled_waveform_gives_no_figure():
    t, w = wave_at([0, 90, 180, 270])
    # lo_q_p late by a growing amount: shift its samples by up to 1.5 deg over the window
    shift = [(x / (N * T)) * 1.5 / 360.0 * T for x in t]
    step = t[1] - t[0]
    src = w["lo_q_p"]
    w["lo_q_p"] = [src[max(0, i - int(round(s / step)))] for i, s in enumerate(shift)]
    with pytest.raises(qm.QuadError, match="not settled"):
        qm.measure(t, w, 1.8)


def test_bad_vdd_fails():
    t, w = wave_at([0, 90, 180, 270])
    with pytest.raises(qm.QuadError, match="not a supply"):
        qm.measure(t, w, 0.9e3)


def test_main_without_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert qm.main() != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_main_with_missing_file_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert qm.main() != 0
    assert "no waveform file" in capsys.readouterr().err


def test_main_prints_the_figure(monkeypatch, tmp_path, capsys):
    t, w = wave_at([0, 92, 180, 270])
    rows = ["time v(lo_i_p) v(lo_q_p) v(lo_i_n) v(lo_q_n)"]
    rows += [" ".join(f"{x:.9e}" for x in [tt] + [w[o][i] for o in qm.OUTPUTS])
             for i, tt in enumerate(t)]
    (tmp_path / "quad_wave.txt").write_text("\n".join(rows) + "\n")
    tr, r = ring_at(0, 91)
    rows = ["time " + " ".join(f"v({n})" for n in qm.RING)]
    rows += [" ".join(f"{x:.9e}" for x in [tt] + [r[n][i] for n in qm.RING])
             for i, tt in enumerate(tr)]
    (tmp_path / "quad_ring.txt").write_text("\n".join(rows) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert qm.main() == 0
    out = capsys.readouterr().out
    line = [ln for ln in out.splitlines() if ln.startswith("quad_error_deg = ")]
    assert len(line) == 1 and float(line[0].split("=")[1]) == pytest.approx(2.0, abs=1e-4)
    ring = [ln for ln in out.splitlines() if ln.startswith("quad_ring_error_deg = ")]
    assert len(ring) == 1 and float(ring[0].split("=")[1]) == pytest.approx(1.0, abs=1e-4)


def test_main_without_ring_file_fails(monkeypatch, tmp_path, capsys):
    t, w = wave_at([0, 90, 180, 270])
    rows = ["time v(lo_i_p) v(lo_q_p) v(lo_i_n) v(lo_q_n)"]
    rows += [" ".join(f"{x:.9e}" for x in [tt] + [w[o][i] for o in qm.OUTPUTS])
             for i, tt in enumerate(t)]
    (tmp_path / "quad_wave.txt").write_text("\n".join(rows) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert qm.main() != 0
    assert "quad_ring.txt" in capsys.readouterr().err


# ---- the ring's own spacings (diagnostic beside the figure) ----

def ring_at(deg_i, deg_q, vring=1.45):
    """Ring node pairs for the I pair crossing at deg_i and the Q pair at deg_q (r0p - r0n and
    r2p - r2n rising through 0 there), swing 0 .. vring."""
    t, w = wave_at([deg_i, deg_q, deg_i + 180, deg_q + 180], vdd=vring)
    return t, {"xosc.r0p": w["lo_i_p"], "xosc.r0n": w["lo_i_n"],
               "xosc.r2p": w["lo_q_p"], "xosc.r2n": w["lo_q_n"]}


def test_ring_known_answer():
    t, r = ring_at(0, 92)
    fig = qm.measure_ring(t, r)
    # Q pair 2 deg late: spacings 92, 88, 92, 88
    assert [fig[f"quad_ring_sp{n}_deg"] for n in range(1, 5)] == pytest.approx([92, 88, 92, 88],
                                                                              abs=1e-6)
    assert fig["quad_ring_error_deg"] == pytest.approx(2.0, abs=1e-6)


def test_ring_swapped_pair_is_an_error():
    t, r = ring_at(0, 90)
    r["xosc.r2p"], r["xosc.r2n"] = r["xosc.r2n"], r["xosc.r2p"]
    assert qm.measure_ring(t, r)["quad_ring_error_deg"] == pytest.approx(180.0, abs=1e-6)


def test_ring_missing_node_fails():
    t, r = ring_at(0, 90)
    del r["xosc.r2n"]
    with pytest.raises(qm.QuadError, match="no ring node xosc.r2n"):
        qm.measure_ring(t, r)


def test_ring_file_columns_are_checked():
    with pytest.raises(qm.QuadError, match="columns"):
        qm.read_wave(CASES / "quad_wave_good.txt", tuple(f"v({n})" for n in qm.RING))
