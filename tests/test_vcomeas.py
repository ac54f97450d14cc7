"""Known answers, worst-case order and bad inputs for the vco bench's figures."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import vcomeas as vm  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def table_text(low_ends, slope=500.0, kvp=150.0):
    """Linear bands: band b runs from low_ends[b] at vint 0.5 with `slope` MHz/V."""
    lines = []
    for b, f0 in enumerate(low_ends):
        for k, v in enumerate(vm.VINT):
            lines.append(f"f_b{b}_v{k} = {f0 + slope * (v - 0.5):.6g}")
        mid = f0 + slope * 0.4
        lines.append(f"fvp_b{b}_lo = {mid - kvp * 0.1}")
        lines.append(f"fvp_b{b}_hi = {mid + kvp * 0.1}")
    return "\n".join(lines) + "\n"


EVEN = [900 - 80 * b for b in range(8)]  # spans of 400 MHz, each pair overlapping by 320


def test_known_summary():
    s = vm.summary(vm.read_table(table_text(EVEN)))
    assert s["fmin_mhz"] == pytest.approx(340.0)
    assert s["fmax_mhz"] == pytest.approx(1300.0)
    assert s["overlap_min_pct"] == pytest.approx(80.0)


@pytest.mark.parametrize("gap_at", [0, 6])
def test_overlap_picks_the_worst_pair_wherever_it_is(gap_at):
    ends = EVEN[:]
    for b in range(gap_at + 1, 8):
        ends[b] -= 300  # the pair (gap_at, gap_at + 1) overlaps by 20 MHz: 5 %
    s = vm.summary(vm.read_table(table_text(ends)))
    assert s["overlap_min_pct"] == pytest.approx(5.0)


def test_bands_that_do_not_meet_give_a_negative_overlap():
    ends = [2000 - 80 * b for b in range(8)]
    for b in range(4, 8):
        ends[b] -= 500  # band 4 tops out at 1580, band 3 starts at 1760
    assert vm.summary(vm.read_table(table_text(ends)))["overlap_min_pct"] == pytest.approx(-45.0)


def test_gains_at_800_mhz():
    text = table_text(EVEN, slope=500.0, kvp=150.0)
    table = vm.read_table(text)
    band = vm.band_for(table, 800.0)
    assert band == 4  # band 4 runs 580 … 980: 800 is nearest its middle (780)
    v, slope = vm.vint_for(table, band, 800.0)
    assert v == pytest.approx(0.94) and slope == pytest.approx(500.0)
    assert vm.kvp(text, band) == pytest.approx(150.0)


def test_falling_curve_and_missing_band_fail():
    with pytest.raises(vm.VcoError):
        vm.vint_for(vm.read_table(table_text(EVEN, slope=-500.0)), 3, 800.0)
    text = "\n".join(ln for ln in table_text(EVEN).splitlines() if not ln.startswith("f_b5"))
    with pytest.raises(vm.VcoError):
        vm.read_table(text)


def test_garbled_and_missing_inputs_fail():
    with pytest.raises(vm.VcoError):
        vm.read_table((CASES / "vco_garbled.log").read_text())
    with pytest.raises(vm.VcoError):
        vm.read_table("")
    with pytest.raises(vm.VcoError):
        vm.kvp(table_text(EVEN).replace("fvp_b3_hi", "fvp_bX_hi"), 3)


# ---- the lock point of 800 MHz in band 0 (review L7) ----

LOCKS = [700 - 60 * b for b in range(8)]  # band 0 runs 700 … 1100: 800 MHz at vint 0.7 V


def lock_text(**over):
    """Lock-run lines at vint 0.7 V: Kvp 150 MHz/V (dvp 0.1), Kvi 400 MHz/V (dvi 0.05)."""
    lines = {"vint": 0.7, "dvp": 0.1, "dvi": 0.05, "f": 801.0, "f_vplo": 786.0,
             "f_vphi": 816.0, "f_vilo": 781.0, "f_vihi": 821.0, "f_again": 801.5, "iter": 2}
    lines.update(over)
    return "".join(f"lock_b0_{k} = {v}\n" for k, v in lines.items())


def test_lock_point_known_answer():
    figs = vm.figures(table_text(LOCKS) + lock_text())
    assert figs["vint_lock_b0_v"] == pytest.approx(0.7)
    assert figs["f_lock_b0_mhz"] == pytest.approx(801.0)
    assert figs["kvp_lock_b0_mhz_per_v"] == pytest.approx(150.0)   # 30 MHz over 2 x 0.1 V
    assert figs["kvi_lock_b0_mhz_per_v"] == pytest.approx(400.0)   # 40 MHz over 2 x 0.05 V
    assert figs["drift_lock_b0_mhz"] == pytest.approx(0.5)
    assert figs["kvi_table_b0_mhz_per_v"] == pytest.approx(500.0)  # the table's own slope
    assert figs["kvp_vint0v9_b0_mhz_per_v"] == pytest.approx(150.0)
    # the rows' figures keep their meaning next to the lock figures
    assert figs["fmax_mhz"] == pytest.approx(1100.0)
    assert figs["fmin_mhz"] == pytest.approx(280.0)


def test_lock_gains_keep_their_sign():
    swapped = vm.figures(table_text(LOCKS) + lock_text(f_vplo=816.0, f_vphi=786.0,
                                                        f_vilo=821.0, f_vihi=781.0))
    assert swapped["kvp_lock_b0_mhz_per_v"] == pytest.approx(-150.0)
    assert swapped["kvi_lock_b0_mhz_per_v"] == pytest.approx(-400.0)


def test_lock_window_widths_come_from_the_log():
    figs = vm.figures(table_text(LOCKS) + lock_text(dvp=0.05, dvi=0.1))
    assert figs["kvp_lock_b0_mhz_per_v"] == pytest.approx(300.0)
    assert figs["kvi_lock_b0_mhz_per_v"] == pytest.approx(200.0)


def test_no_lock_run_needed_when_band_0_misses_800_mhz():
    figs = vm.figures(table_text(EVEN))  # band 0 runs 900 … 1300 MHz
    assert set(figs) == {"fmin_mhz", "fmax_mhz", "overlap_min_pct"}


def test_lock_run_off_800_mhz_fails():
    with pytest.raises(vm.VcoError, match="not within"):
        vm.figures(table_text(LOCKS) + lock_text(f=830.0))


@pytest.mark.parametrize("case", ["vco_lock_missing.log", "vco_lock_garbled.log"])
def test_missing_or_garbled_lock_lines_fail(case, tmp_path, monkeypatch, capsys):
    with pytest.raises(vm.VcoError):
        vm.figures((CASES / case).read_text())
    (tmp_path / "run.log").write_text((CASES / case).read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert vm.main() == 1
    assert "vcomeas:" in capsys.readouterr().err


def test_main_prints_every_figure(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(table_text(LOCKS) + lock_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert vm.main() == 0
    out = capsys.readouterr().out
    assert "kvp_lock_b0_mhz_per_v = 150\n" in out
    assert "vint_lock_b0_v = 0.7\n" in out


def test_main_without_a_log_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert vm.main() == 1
