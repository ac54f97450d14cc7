"""Known answers, worst-case order and bad inputs for the loop bench's measurements."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import pllmeas as pm  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
TREF = 20e-9
T0 = 1.25e-9


def square(t, period, delay=0.0, lo=0.0, hi=1.8):
    return np.where(((t - delay) % period) < period / 2, hi, lo)


def test_crossings_rise_and_fall_are_half_a_period_apart():
    t = np.linspace(0, 10e-9, 20001)
    v = 0.9 - 0.9 * np.cos(2 * math.pi * 400e6 * t)  # period 2.5 ns, rising through 0.9 at T/4
    rise = pm.crossings(t, v, 0.9, "rise")
    fall = pm.crossings(t, v, 0.9, "fall")
    assert rise[0] == pytest.approx(0.625e-9, abs=1e-12)
    assert fall[0] == pytest.approx(1.875e-9, abs=1e-12)
    assert pm.mean_frequency(rise) == pytest.approx(400e6, rel=1e-6)


def test_mean_frequency_known_answer():
    assert pm.mean_frequency(np.arange(20) * T0) == pytest.approx(800e6, rel=1e-9)


def test_phase_error_sign_divider_late_is_positive():
    ref = np.arange(10) * TREF + 5e-9
    late = pm.phase_errors(ref, ref + 1e-9, TREF)
    early = pm.phase_errors(ref, ref - 0.4e-9, TREF)
    assert np.allclose(late, 1e-9)
    assert np.allclose(early, -0.4e-9)


def test_phase_error_missing_divider_edge_is_no_comparison():
    ref = np.arange(6) * TREF + 5e-9
    div = np.delete(ref + 0.1e-9, 3)
    e = pm.phase_errors(ref, div, TREF)
    assert np.isnan(e[3]) and np.allclose(np.delete(e, 3), 0.1e-9)


def test_locked_cycles_counts_the_run_at_the_end():
    e = [1.2e-9, 0.6e-9, 0.25e-9, -0.31e-9, 0.2e-9, -0.1e-9, 0.05e-9]
    assert pm.locked_cycles(e, 300e-12) == 3
    assert pm.locked_cycles(e[:-1] + [0.4e-9], 300e-12) == 0
    assert pm.locked_cycles([0.1e-9, float("nan"), 0.1e-9], 300e-12) == 1


def osc_edges_with_counts(counts, start=1e-9):
    edges = [start - T0 / 2]
    for k, c in enumerate(counts):
        base = start + k * TREF
        edges += list(base + (np.arange(c) + 0.5) * TREF / c)
    edges.append(start + len(counts) * TREF + 0.1e-9)
    return np.array(edges), start + np.arange(len(counts) + 1) * TREF


@pytest.mark.parametrize("counts,worst", [([16, 16, 17, 16], 1), ([16, 18, 16, 15], 2),
                                          ([15, 16, 16, 18], 2), ([16] * 5, 0)])
def test_count_error_picks_the_worst_cycle_in_either_order(counts, worst):
    osc, ref = osc_edges_with_counts(counts)
    assert list(pm.cycle_counts(ref, osc)) == counts
    assert pm.count_error(ref, osc, 16) == worst


def test_correction_known_answer_and_wrong_sign():
    e = np.linspace(1e-9, 0.5e-9, 11)
    assert pm.correction_pct(e) == pytest.approx(50.0)
    assert pm.correction_pct(-e) == pytest.approx(50.0)
    wrong = np.linspace(1e-9, 1.5e-9, 11)
    assert pm.correction_pct(wrong) == pytest.approx(-50.0)


def test_static_phase_error_is_the_signed_mean():
    assert pm.static_phase_error([100e-12, 200e-12, 100e-12, 200e-12]) == pytest.approx(150e-12)
    assert pm.static_phase_error([-100e-12, -200e-12, -100e-12, -200e-12]) == pytest.approx(-150e-12)


@pytest.mark.parametrize("beta,dbc", [(0.02, -40.0), (0.04, -33.98), (0.002, -60.0)])
def test_ref_spur_known_phase_modulation(beta, dbc):
    f0, fref = 800e6 * (1 + 1e-4), 50e6  # a small frequency offset must not matter
    k = np.arange(16 * 40)
    amp = beta / (2 * math.pi * f0)
    edges = 3e-9 + k / f0 + amp * np.sin(2 * math.pi * fref * k / f0 + 0.7)
    assert pm.ref_spur_dbc(edges, fref) == pytest.approx(dbc, abs=0.1)


def test_ref_spur_ignores_other_modulation():
    f0, fref = 800e6, 50e6
    k = np.arange(16 * 40)
    edges = k / f0 + 5e-12 * np.sin(2 * math.pi * 10e6 * k / f0)
    assert pm.ref_spur_dbc(edges, fref) < -80


def test_average_power_known_answer_and_sign():
    t = np.linspace(0, 100e-9, 1001)
    i = 5e-3 + 1e-3 * np.sin(2 * math.pi * 50e6 * t)
    assert pm.average_power(t, i, 1.8, 0, 100e-9) == pytest.approx(9e-3, rel=1e-3)
    with pytest.raises(pm.MeasureError):
        pm.average_power(t, -i, 1.8, 0, 100e-9)


@pytest.mark.parametrize("call", [
    lambda: pm.crossings([0, 1, 1], [0, 1, 0], 0.5),
    lambda: pm.crossings([0, 1, 2], [0, float("nan"), 0], 0.5),
    lambda: pm.crossings([0, 1, 2], [0, 1], 0.5),
    lambda: pm.crossings([0, 1], [0, 1], 0.5, "up"),
    lambda: pm.mean_frequency([1e-9]),
    lambda: pm.mean_frequency(None),
    lambda: pm.phase_errors([], [1e-9], TREF),
    lambda: pm.locked_cycles([], 300e-12),
    lambda: pm.count_error([0, TREF], [1e-9, 2e-9], 16),
    lambda: pm.correction_pct([1e-9] * 5),
    lambda: pm.correction_pct([0.0] * 12),
    lambda: pm.static_phase_error([1e-12, float("nan"), 0, 0]),
    lambda: pm.ref_spur_dbc(np.arange(8) * T0, 50e6),
    lambda: pm.average_power([0, 1e-9], [1e-3, 1e-3], 1.8, 0, 2e-9),
])
def test_bad_inputs_fail(call):
    with pytest.raises(pm.MeasureError):
        call()


def test_read_wrdata_good_and_garbled():
    good = pm.read_wrdata(CASES / "wrdata_good.txt", ["v(ref)", "v(div)"])
    assert list(good["time"]) == [0.0, 1e-10, 2e-10]
    assert list(good["v(div)"]) == [0.0, 0.9, 1.8]
    rep = pm.read_wrdata(CASES / "wrdata_repeat.txt", ["v(ref)", "v(div)"])
    assert list(rep["time"]) == [0.0, 1e-10, 2e-10] and rep["v(div)"][1] == 0.9
    for name in ["wrdata_short_row.txt", "wrdata_text.txt", "wrdata_empty.txt",
                 "wrdata_backwards.txt", "no_such_file.txt"]:
        with pytest.raises(pm.MeasureError):
            pm.read_wrdata(CASES / name, ["v(ref)", "v(div)"])


def test_netlist_source_names_an_extracted_cell(tmp_path):
    sch = tmp_path / "cells.spice"
    sch.write_text("* ring_core: four ring_cells\n.subckt ring_core a b\n.ends\n")
    assert pm.netlist_source(str(sch)) == "schematic"
    ext = tmp_path / "ext.spice"
    ext.write_text("* bias ...\n* ring_core, extracted by Magic\n.subckt ring_core a b\n.ends\n")
    assert pm.netlist_source(str(ext)) == "schematic, ring core extracted"
    own = tmp_path / "own.spice"   # the project's netlist (fingers merged), as sign-off heads it
    own.write_text("* The cells\n* ring_core, extracted by the project\n.subckt ring_core a\n.ends\n")
    assert pm.netlist_source(str(own)) == "schematic, ring core extracted"
    odd = tmp_path / "odd.spice"
    odd.write_text("* ring_core, extracted by hand\n.subckt ring_core a\n.ends\n")
    assert pm.netlist_source(str(odd)) == "schematic"


def test_netlist_source_refuses_a_missing_netlist(tmp_path):
    with pytest.raises(pm.MeasureError):
        pm.netlist_source(str(tmp_path / "none.spice"))


# ---- sharing the cores: one run always, more only while a core is idle

def test_run_when_free_keeps_order_and_waits_for_a_core():
    import threading
    import time as _t
    from pllmeas import run_when_free
    running, peak, lock = [0], [0], threading.Lock()

    def fn(x):
        with lock:
            running[0] += 1
            peak[0] = max(peak[0], running[0])
        _t.sleep(0.05)
        with lock:
            running[0] -= 1
        return x * 2
    # no idle core: one at a time, results in order
    assert run_when_free([3, 1, 2], fn, poll=0.01, free=lambda: 0) == [6, 2, 4]
    assert peak[0] == 1
    # idle cores: several at once
    peak[0] = 0
    assert run_when_free(list(range(6)), fn, poll=0.01, free=lambda: 8) == [0, 2, 4, 6, 8, 10]
    assert peak[0] > 1


def test_run_when_free_raises_the_first_failure_in_order():
    import pytest as _p
    from pllmeas import run_when_free

    def fn(x):
        if x in (1, 2):
            raise ValueError(f"job {x}")
        return x
    with _p.raises(ValueError, match="job 1"):
        run_when_free([0, 1, 2], fn, poll=0.01, free=lambda: 8)
    with _p.raises(ValueError, match="job 2"):
        run_when_free([0, 2, 1], fn, poll=0.01, free=lambda: 8)


def test_free_cores_counts_no_more_than_the_cores():
    from pllmeas import free_cores
    import os as _os
    assert 0 <= free_cores() <= len(_os.sched_getaffinity(0))
