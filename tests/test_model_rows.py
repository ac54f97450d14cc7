"""Known answers of the model's rows (model/rows.py) and the loop table (model/looptable.py).

On the synthetic linear oscillator (tests/cases/model_params_linear.json), band 0 at N = 16
locks at vint 0.9 V with Kvp 348 MHz/V, Kvi 1334 MHz/V. The gain trim's counts, by hand:
  cal_up: vp = vmid + 64 µA·5.6 kΩ/4 = +89.6 mV: f = 800 + 348·0.0896 = 831.181 MHz,
          ⌊512·831.181/800⌋ = ⌊531.96⌋ = 531;  cal_dn: 768.819 MHz, ⌊492.04⌋ = 492;
  dc = 39; the code k minimising |(3 + k)·39 − (3 + 3)·40| is 3 (234 against 240);
so Ip stays 64 µA and the loop is the architecture's tt loop: −3 dB 1.886 MHz, margin 68.5°
(tests/test_model_linear.py works it by hand); 1.9 MHz needs Ip 64.4 µA (ratio 1.006).
"""
import json
import math
from pathlib import Path

import pytest

from model import cal
from model import rows as mr
from model.looptable import loop_table
from model.params import Params, ParamsError

CASES = Path(__file__).resolve().parent / "cases"
LIN = Params.from_json(CASES / "model_params_linear.json")
TT = Params.from_json(CASES / "model_params_tt.json")


def test_trim_counts_and_loop_by_hand():
    c = mr.case(LIN, 0, 16)
    assert c["vint"] == pytest.approx(0.9, abs=1e-8)
    assert (c["dc"], c["code"], c["trim_sat"]) == (39, 3, False)
    assert c["kvp_mhz_per_v"] == pytest.approx(348.0) and c["kvi_mhz_per_v"] == pytest.approx(1334.0)
    assert c["bw_mhz"] == pytest.approx(1.886, rel=2e-3)
    assert c["pm_deg"] == pytest.approx(68.5, abs=0.2)
    assert c["ip_need_ratio"] == pytest.approx(1.006, abs=0.01)
    assert mr.count(LIN, 0, 16, 0.9, 0.0896) == 531
    assert mr.count(LIN, 0, 16, 0.9, -0.0896) == 492


def test_band_that_holds_no_channel_is_left_out():
    # band 0 of the linear case spans 266 … 1334 MHz: every channel; a channel above the top
    # of band 7 (1333.6 / 1.42 = 939 MHz) is not there
    assert mr.case(LIN, 7, 16) is not None
    assert LIN.vint_for(7, 950e6) is None


@pytest.mark.parametrize("order", [1, -1])
def test_extremes_pick_the_worst_in_either_order(order):
    a = dict(bw_mhz=1.4, pm_deg=70.0, ip_need_ratio=2.0, trim_sat=True)
    b = dict(bw_mhz=2.6, pm_deg=54.0, ip_need_ratio=0.5, trim_sat=False)
    e = mr._extremes([a, b][::order])
    assert (e["bw_min_mhz"], e["bw_max_mhz"], e["pm_min_deg"]) == (1.4, 2.6, 54.0)
    assert (e["ip_need_min_ratio"], e["ip_need_max_ratio"]) == (0.5, 2.0)
    assert e["trim_saturated"] == 1 and e["cases"] == 2


def test_a_case_with_no_figure_makes_the_row_nan():
    a = dict(bw_mhz=math.nan, pm_deg=math.nan, ip_need_ratio=math.nan, trim_sat=True)
    b = dict(bw_mhz=2.0, pm_deg=60.0, ip_need_ratio=1.0, trim_sat=False)
    e = mr._extremes([b, a])
    assert math.isnan(e["bw_min_mhz"]) and math.isnan(e["pm_min_deg"])


def test_rows_of_the_linear_case():
    # every band holds N = 8 … 16 (band 7: 187.6 … 939 MHz); at N = 16 the search keeps
    # band 0, whose count at vmid is exactly 512 (band 1 counts ⌊512/1.06⌋ = 483);
    # the divider's 2.1 GHz over band 0's top 1333.6 MHz is 1.575
    r = mr.model_rows(LIN, wake=False)
    assert r["source"] == "model" and r["cases_all_bands"] == 72 and r["cases"] == 9
    assert r["kept"][16] == dict(band=0, fail=False, cause=0)
    assert r["div_fmax_margin"] == pytest.approx(2.1e9 / 1333.6e6, rel=1e-9)
    assert (r["bw_min_all_bands_mhz"] <= r["bw_min_mhz"] <= 1.886 <= r["bw_max_mhz"]
            <= r["bw_max_all_bands_mhz"])


def test_rows_of_the_tt_stand_in_judge_the_clamped_loop():
    r = mr.model_rows(TT, wake=False)
    sats = [c for c in r["table"] if c["trim_sat"]]
    assert r["trim_saturated_all_bands"] == len(sats) > 0
    # a saturated case is judged at the code the logic clamps to: the DAC's nearer end
    for c in sats:
        assert c["code"] in (0, cal.TRIM_CODES - 1) and c["dc"] > 0
        assert (c["code"], True) == cal.trim_code(c["dc"], cal.NOMINAL_CODE, mr.DCT)
        assert c["ip_ua"] == pytest.approx(
            1e6 * mr.loop_values(TT, c["band"], c["ndiv"], c["vint"], c["code"]).ip)
    assert r["bw_min_all_bands_mhz"] == min(c["bw_mhz"] for c in r["table"])
    assert r["bw_min_all_bands_mhz"] <= min(c["bw_mhz"] for c in sats)
    # the rows judge the kept cases alone: every channel at the band the search keeps
    kept = [c for c in r["table"] if c["kept"]]
    assert r["bw_min_mhz"] == min(c["bw_mhz"] for c in kept) and r["pm_min_deg"] == min(c["pm_deg"] for c in kept)
    assert all(r["kept"][n]["band"] in range(8) for n in range(8, 17))
    assert r["cases"] == 9 and r["trim_saturated"] == 0
    text = mr.format_rows(r)
    assert text.startswith("source: model") and "bw_min_mhz = " in text
    assert "trim_saturated = 0" in text.splitlines()
    assert f"trim_saturated_all_bands = {len(sats)}" in text.splitlines()
    table = [l for l in text.splitlines() if l[:4].strip().isdigit()]
    assert sum(" sat " in l for l in table) == len(sats)
    assert "FAIL" not in text


def test_wake_droop_and_relock():
    # droop −2 V/s over 1 ms: −2.000 mV; relock within the row's 3 µs on the linear case,
    # and longer with four times the droop
    w = mr.wake_relock(LIN, 0, 16, 3)
    assert w["droop_mv"] == pytest.approx(-2.0, rel=1e-4)
    assert 0.5 < w["relock_us"] < 3.0
    d = json.loads((CASES / "model_params_linear.json").read_text())
    d["droop_v_per_s"] = -8.0
    w4 = mr.wake_relock(Params.from_dict(d), 0, 16, 3)
    assert w4["droop_mv"] == pytest.approx(-8.0, rel=1e-4)
    assert w4["relock_us"] > w["relock_us"]


def test_missing_logic_algorithm_fails_clearly(monkeypatch):
    monkeypatch.delattr(cal, "trim_code")
    with pytest.raises(mr.RowsError, match=r"model.cal.trim_code is not there"):
        mr.model_rows(LIN, wake=False)
    with pytest.raises(mr.RowsError):
        mr.model_rows({"corner": "tt"})


def test_loop_table_says_where_it_comes_from(tmp_path):
    text = loop_table([str(CASES / "model_params_tt.json")])
    assert text.startswith("<!-- generated by `python3 -m model.looptable ")
    assert "| tt (1.8 V, 27 °C) | 0 |" in text and "vco tt" in text
    with pytest.raises(ParamsError, match="cannot be read"):
        loop_table([str(tmp_path / "none.json")])
    with pytest.raises(ParamsError, match="no parameter file"):
        loop_table([])


def test_search_margin_both_sides():
    # band 0 at N = 16 of the linear case, by hand: 170 and 853 at vcal_lo and vcal_hi, span
    # 683; 10 x (512 - 170) = 3420 and 10 x (853 - 512) = 3410 both at least 683
    assert mr.count(LIN, 0, 16, LIN.vcal_lo) == 170 and mr.count(LIN, 0, 16, LIN.vcal_hi) == 853
    assert mr.search_margin(170, 853)
    assert mr.case(LIN, 0, 16)["search_margin"]
    # too near the top: 10 x (520 - 512) = 80 < 350; too near the bottom: 10 x 12 = 120 < 353
    assert not mr.search_margin(170, 520)
    assert not mr.search_margin(500, 853)


@pytest.mark.parametrize("order", [1, -1])
def test_aim_misses_pick_every_case_outside_in_either_order(order):
    base = dict(search_margin=True, bw_mhz=2.0, pm_deg=60.0)
    cases = [dict(base, band=0), dict(base, band=1, bw_mhz=1.45), dict(base, band=2, bw_mhz=2.6),
             dict(base, band=3, pm_deg=54.0), dict(base, band=4, bw_mhz=1.45, search_margin=False),
             dict(base, band=5, bw_mhz=math.nan)][::order]
    assert sorted(c["band"] for c in mr.aim_misses(cases)) == [1, 2, 3, 5]
    # the ends of the aim are inside
    assert mr.aim_misses([dict(base, bw_mhz=1.5), dict(base, bw_mhz=2.5, pm_deg=55.0)]) == []


def test_table_lists_the_aims_misses():
    rows = mr.model_rows(LIN, wake=False)
    text = mr.format_rows(rows)
    assert rows["aim_cases"] == sum(c["search_margin"] for c in rows["table"])
    line = next(ln for ln in text.splitlines() if ln.startswith("aim "))
    assert f"over the {rows['aim_cases']} cases" in line
    assert ("all inside" in line) == (rows["aim_misses"] == 0)
