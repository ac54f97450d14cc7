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
    write_wrdata(tmp_path / "osc.txt", t, [v])
    got = loop.segment_frequencies(tmp_path, 2, t_seg, 1.8)
    assert got[0] == pytest.approx(freqs[0], rel=2e-3)
    assert got[1] == pytest.approx(freqs[1], rel=2e-3)


def test_segment_frequencies_stopped_segment_is_zero(tmp_path):
    t = np.arange(0, 75e-9, 2e-12)
    v = np.where(t < 55e-9, square(t, 800e6), 0.0)
    write_wrdata(tmp_path / "osc.txt", t, [v])
    got = loop.segment_frequencies(tmp_path, 2, 20e-9, 1.8)
    assert got[0] == pytest.approx(800e6, rel=2e-3) and got[1] == 0.0


def test_segment_frequencies_missing_output_fails(tmp_path):
    with pytest.raises(pm.MeasureError):
        loop.segment_frequencies(tmp_path, 1, 20e-9, 1.8)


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
