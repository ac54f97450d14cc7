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
