"""Known answers, worst-case order and bad inputs for the vco bench's figures."""
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import vcomeas as vm  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def ends_text(lows, highs, inner=None):
    """The deck's point lines: band b at vint 0.75 V (k = 0) and 1.3 V (k = 4); inner = {k: MHz}
    adds band 0's points around 800 MHz."""
    lines = []
    for b, (lo, hi) in enumerate(zip(lows, highs)):
        lines.append(f"f_b{b}_v0 = {lo:.6g}")
        lines.append(f"f_b{b}_v4 = {hi:.6g}")
        if b == 0:
            lines += [f"f_b0_v{k} = {f:.6g}" for k, f in sorted((inner or {}).items())]
    return "\n".join(lines) + "\n"


# every band unlike the others, so that swapped bands or ends or a factor of 2 show:
# spans 400, 380, 360, 340, 330, 310, 300, 290 MHz
LOWS = [600, 520, 450, 390, 330, 280, 230, 190]
HIGHS = [1000, 900, 810, 730, 660, 590, 530, 480]


def test_known_summary():
    s = vm.summary(vm.read_table(ends_text(LOWS, HIGHS)))
    assert s["fmin_mhz"] == pytest.approx(190.0)    # band 7 at 0.75 V
    assert s["fmax_mhz"] == pytest.approx(1000.0)   # band 0 at 1.3 V
    # the pair (0, 1): band 1's top 900 - band 0's bottom 600 over the narrower span, band 1's 380
    assert s["overlap_min_pct"] == pytest.approx(100.0 * 300 / 380)


def test_inner_points_do_not_move_the_ends():
    inner = {2: 780.0, 3: 880.0}
    table = vm.read_table(ends_text(LOWS, HIGHS, inner))
    assert table[0] == [(0.75, 600.0), (0.9, 780.0), (1.1, 880.0), (1.3, 1000.0)]
    assert table[7] == [(0.75, 190.0), (1.3, 480.0)]
    assert vm.summary(table) == vm.summary(vm.read_table(ends_text(LOWS, HIGHS)))


def test_a_band_falling_with_vint_keeps_its_span():
    # band 7 read 480 at 0.75 V and 190 at 1.3 V: the same span, the same figures
    text = ends_text(LOWS, HIGHS).replace("f_b7_v0 = 190", "f_b7_v0 = 480", 1)
    text = text.replace("f_b7_v4 = 480", "f_b7_v4 = 190", 1)
    assert vm.summary(vm.read_table(text)) == vm.summary(vm.read_table(ends_text(LOWS, HIGHS)))


EVEN_LOWS = [900 - 80 * b for b in range(8)]   # spans of 400 MHz, each pair overlapping by 320
EVEN_HIGHS = [f + 400 for f in EVEN_LOWS]


@pytest.mark.parametrize("gap_at", [0, 6])
def test_overlap_picks_the_worst_pair_wherever_it_is(gap_at):
    lows, highs = EVEN_LOWS[:], EVEN_HIGHS[:]
    for b in range(gap_at + 1, 8):
        lows[b] -= 300  # the pair (gap_at, gap_at + 1) overlaps by 20 MHz: 5 %
        highs[b] -= 300
    s = vm.summary(vm.read_table(ends_text(lows, highs)))
    assert s["overlap_min_pct"] == pytest.approx(5.0)


@pytest.mark.parametrize("narrow, span", [(3, (1650, 1850)), (4, (800, 1000))])
def test_overlap_is_a_share_of_the_narrower_band(narrow, span):
    # wide bands (1000 MHz, 95 % overlaps) but one of the pair (3, 4) narrowed to 200 MHz, the
    # faster or the slower one: they meet over 150 MHz, 75 % of the narrower (15 % of the wider)
    lows = [1000 - 50 * b for b in range(8)]
    highs = [f + 1000 for f in lows]
    lows[narrow], highs[narrow] = span
    assert vm.summary(vm.read_table(ends_text(lows, highs)))["overlap_min_pct"] == \
        pytest.approx(75.0)


def test_bands_that_do_not_meet_give_a_negative_overlap():
    lows = [2000 - 80 * b for b in range(8)]
    for b in range(4, 8):
        lows[b] -= 500  # band 4 tops out at 1580, band 3 starts at 1760
    highs = [f + 400 for f in lows]
    assert vm.summary(vm.read_table(ends_text(lows, highs)))["overlap_min_pct"] == \
        pytest.approx(-45.0)


def test_missing_points_fail():
    full = ends_text(LOWS, HIGHS)
    with pytest.raises(vm.VcoError, match="band 5"):
        vm.read_table("".join(ln + "\n" for ln in full.splitlines() if not ln.startswith("f_b5")))
    with pytest.raises(vm.VcoError, match="band 3: no point at vint 1.3"):
        vm.read_table(full.replace("f_b3_v4", "f_b3_v3"))
    with pytest.raises(vm.VcoError, match="band 0: no point at vint 0.75"):
        vm.read_table(full.replace("f_b0_v0 = 600\n", ""))
    with pytest.raises(vm.VcoError):
        vm.read_table("")


def test_garbled_points_fail():
    with pytest.raises(vm.VcoError, match="not a number"):   # an inner point of band 0 too
        vm.read_table(ends_text(LOWS, HIGHS, {2: 780.0}).replace("f_b0_v2 = 780", "f_b0_v2 = 7a0"))
    with pytest.raises(vm.VcoError, match="bad value"):
        vm.read_table(ends_text(LOWS, HIGHS).replace("f_b6_v4 = 530", "f_b6_v4 = -530"))
    with pytest.raises(vm.VcoError, match="bad value"):
        vm.read_table(ends_text(LOWS, HIGHS) + "f_b8_v0 = 150\n")


def test_a_band_without_span_fails():
    with pytest.raises(vm.VcoError, match="no span"):
        vm.summary(vm.read_table(ends_text(LOWS, HIGHS).replace("f_b2_v4 = 810", "f_b2_v4 = 450")))


# ---- the lock point of 800 MHz in band 0 (review L7) ----

LOCK_LOWS = [700 - 60 * b for b in range(8)]   # band 0 runs 700 … 1100 MHz: 800 MHz inside
LOCK_HIGHS = [f + 400 for f in LOCK_LOWS]
LOCK_INNER = {1: 800.0, 2: 900.0}              # 0.825 and 0.9 V: the pair around 800 MHz


def lock_text(**over):
    """Lock-run lines at vint 0.825 V: Kvp 150 MHz/V (dvp 0.1), Kvi 400 MHz/V (dvi 0.05)."""
    lines = {"vint": 0.825, "dvp": 0.1, "dvi": 0.05, "f": 801.0, "f_vplo": 786.0,
             "f_vphi": 816.0, "f_vilo": 781.0, "f_vihi": 821.0, "f_again": 801.5, "iter": 2}
    lines.update(over)
    return "".join(f"lock_b0_{k} = {v}\n" for k, v in lines.items())


def locked_log(**over):
    return ends_text(LOCK_LOWS, LOCK_HIGHS, LOCK_INNER) + lock_text(**over)


def test_lock_point_known_answer():
    figs = vm.figures(locked_log())
    assert figs["vint_lock_b0_v"] == pytest.approx(0.825)
    assert figs["f_lock_b0_mhz"] == pytest.approx(801.0)
    assert figs["kvp_lock_b0_mhz_per_v"] == pytest.approx(150.0)   # 30 MHz over 2 x 0.1 V
    assert figs["kvi_lock_b0_mhz_per_v"] == pytest.approx(400.0)   # 40 MHz over 2 x 0.05 V
    assert figs["kvp_kvi_lock_b0"] == pytest.approx(0.375)          # 150 / 400, not its inverse
    assert figs["drift_lock_b0_mhz"] == pytest.approx(0.5)
    # the rows' figures keep their meaning next to the lock figures
    assert figs["fmax_mhz"] == pytest.approx(1100.0)
    assert figs["fmin_mhz"] == pytest.approx(280.0)
    assert figs["overlap_min_pct"] == pytest.approx(85.0)         # 340 of 400 MHz
    assert set(figs) == {"fmin_mhz", "fmax_mhz", "overlap_min_pct", "vint_lock_b0_v",
                         "f_lock_b0_mhz", "kvp_lock_b0_mhz_per_v", "kvi_lock_b0_mhz_per_v",
                         "kvp_kvi_lock_b0", "drift_lock_b0_mhz"}


def test_lock_gains_keep_their_sign():
    swapped = vm.figures(locked_log(f_vplo=816.0, f_vphi=786.0, f_vilo=821.0, f_vihi=781.0))
    assert swapped["kvp_lock_b0_mhz_per_v"] == pytest.approx(-150.0)
    assert swapped["kvi_lock_b0_mhz_per_v"] == pytest.approx(-400.0)
    assert swapped["drift_lock_b0_mhz"] == pytest.approx(0.5)
    assert vm.figures(locked_log(f_again=799.0))["drift_lock_b0_mhz"] == pytest.approx(-2.0)


def test_lock_window_widths_come_from_the_log():
    figs = vm.figures(locked_log(dvp=0.05, dvi=0.1))
    assert figs["kvp_lock_b0_mhz_per_v"] == pytest.approx(300.0)
    assert figs["kvi_lock_b0_mhz_per_v"] == pytest.approx(200.0)
    assert figs["kvp_kvi_lock_b0"] == pytest.approx(1.5)


def test_no_lock_run_needed_when_band_0_misses_800_mhz():
    figs = vm.figures(ends_text(EVEN_LOWS, EVEN_HIGHS))  # band 0 runs 900 … 1300 MHz
    assert set(figs) == {"fmin_mhz", "fmax_mhz", "overlap_min_pct"}


def test_lock_run_off_800_mhz_fails():
    with pytest.raises(vm.VcoError, match="not within"):
        vm.figures(locked_log(f=830.0))


@pytest.mark.parametrize("case, why", [
    ("vco_lock_missing.log", "no line 'lock_b0_vint"),
    ("vco_lock_garbled.log", "lock_b0_f_vphi: '8l6.0' is not a number"),
    ("vco_garbled.log", "band 2 point 4: '1140x' is not a number"),
    ("vco_missing.log", "band 6: no point at vint 1.3 V"),
])
def test_missing_or_garbled_lines_fail(case, why, tmp_path, monkeypatch, capsys):
    with pytest.raises(vm.VcoError, match=re.escape(why)):
        vm.figures((CASES / case).read_text())
    (tmp_path / "run.log").write_text((CASES / case).read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert vm.main() == 1
    assert "vcomeas:" in capsys.readouterr().err


def test_a_real_log_known_answer():
    """The bench's own log at ff -40 C, ngspice's lines and all: figures worked by hand."""
    figs = vm.figures((CASES / "vco_ff.log").read_text())
    assert figs["fmin_mhz"] == pytest.approx(342.991)      # f_b7_v0
    assert figs["fmax_mhz"] == pytest.approx(1401.16)      # f_b0_v4
    # the pair (0, 1), the narrowest overlap: band 1's top less band 0's bottom, 1350.08 -
    # 460.643, over band 1's span 1350.08 - 435.459 (band 0's, 1401.16 - 460.643, is wider)
    assert figs["overlap_min_pct"] == pytest.approx(100 * 889.437 / 914.621)
    assert figs["vint_lock_b0_v"] == pytest.approx(0.891169)
    assert figs["f_lock_b0_mhz"] == pytest.approx(802.085)
    assert figs["kvp_lock_b0_mhz_per_v"] == pytest.approx((852.355 - 764.04) / 0.2)
    assert figs["kvi_lock_b0_mhz_per_v"] == pytest.approx((923.08 - 683.564) / 0.1)
    assert figs["kvp_kvi_lock_b0"] == pytest.approx(441.575 / 2395.16, rel=1e-5)
    assert figs["drift_lock_b0_mhz"] == pytest.approx(802.428 - 802.085)


def test_main_prints_every_figure(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(locked_log())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert vm.main() == 0
    out = capsys.readouterr().out
    assert "kvp_lock_b0_mhz_per_v = 150\n" in out
    assert "vint_lock_b0_v = 0.825\n" in out
    assert "fmin_mhz = 280\n" in out


def test_main_without_a_log_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert vm.main() == 1
