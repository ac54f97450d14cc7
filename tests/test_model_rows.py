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


# ---------------------------------------------------------------- counts over the preset

def _with_presets(slew, tau):
    d = json.loads((CASES / "model_params_linear.json").read_text())
    d["preset"] = {k: {"slew_up_v_per_s": slew, "slew_dn_v_per_s": slew, "tau_s": tau}
                   for k in ("vmid", "lo", "hi")}
    return Params.from_dict(d)


def test_count_over_a_trajectory_by_hand(monkeypatch):
    # band 0, N = 16, vcal_hi 1.3 V from 0.9 V at 0.1 V/us, tau 100 ns: the knee (10 mV
    # short) at 3.9 us. With a wait of 128 cycles the count runs 2.56 … 12.80 us; below its
    # level vint spends ∫(vint − 1.3) = −(10 mV·1.34 us + 0.1 V/us·(1.34 us)²/2) −
    # 10 mV·100 ns = −0.1042 V·us, i.e. 1334 MHz/V·that / 16 = −8.686 counts off
    # ⌊512·1333.6/800⌋ = ⌊853.504⌋: ⌊844.818⌋ = 844
    monkeypatch.setattr(cal, "SETTLE_CYCLES", 128)
    p = _with_presets(0.1e6, 100e-9)
    c, v_start, v_end = mr.count_over(p, 0, 16, "hi", 0.9)
    assert (c, mr.count(p, 0, 16, 1.3)) == (844, 853)
    assert v_start == pytest.approx(0.9 + 0.256) and v_end == pytest.approx(1.3, abs=1e-12)
    # twice the rate: the knee at 1.95 us, before the count: 1.3 V less 20 mV·e^(−6.1)
    # at its start, ∫ = −20 mV·100 ns: −0.17 counts, ⌊853.33⌋
    assert mr.count_over(_with_presets(0.2e6, 100e-9), 0, 16, "hi", 0.9)[0] == 853
    # a longer wait settles it too
    monkeypatch.setattr(cal, "SETTLE_CYCLES", 256)
    assert mr.count_over(p, 0, 16, "hi", 0.9)[0] == 853


def test_count_over_a_settled_vint_is_count():
    for band, n, key in ((0, 16, "vmid"), (3, 12, "lo"), (7, 8, "hi")):
        level = LIN.preset_level(key)
        assert mr.count_over(LIN, band, n, key, level)[0] == mr.count(LIN, band, n, level)


def test_kept_band_keeps_vint_between_counts():
    p = _with_presets(0.05e6, 100e-9)        # 0.4 V takes 8 us: the wait of 2.56 us is short
    log = []
    res = mr.kept_band(p, 16, log)
    assert log[0]["v0"] == p.vmid                                 # settled at vmid first
    for a, b in zip(log, log[1:]):                                # each count starts where
        assert b["v0"] == pytest.approx(mr.count_over(p, a["band"], 16, a["preset"],  # the last
                                                       a["v0"])[2])                    # ended
    hi = next(c for c in log if c["preset"] == "hi")
    assert hi["count"] < hi["settled"] and hi["v_start"] < p.vcal_hi - 0.1
    assert [(b, pre, c) for b, pre, c in res.trace] == [(c["band"], c["preset"], c["count"])
                                                         for c in log]


def test_search_margins_of_the_linear_case_by_hand():
    # N = 16 keeps band 0: c_lo = ⌊512·266.4/800⌋ = 170, c_hi = ⌊512·1333.6/800⌋ = 853, span
    # 683: room (512 − 170)/683 = 50.07 % below, (853 − 512)/683 = 49.93 % above; lock point
    # 0.9 V, 400 mV above vint_min 0.5 V
    r = mr.model_rows(LIN, wake=False)
    m = next(m for m in r["margins"] if m["ndiv"] == 16)
    assert (m["band"], m["c_lo"], m["c_hi"], m["c_lo_settled"], m["c_hi_settled"]) == \
        (0, 170, 853, 170, 853)
    assert m["room_lo_pct"] == pytest.approx(100 * 342 / 683)
    assert m["room_hi_pct"] == pytest.approx(100 * 341 / 683) and m["margin"]
    assert m["vlock"] == pytest.approx(0.9, abs=1e-8)
    assert m["above_clamp_mv"] == pytest.approx(400.0, abs=1e-5)
    assert r["search_room_min_pct"] == min(min(x["room_lo_pct"], x["room_hi_pct"])
                                           for x in r["margins"])
    assert r["lock_above_clamp_min_mv"] == min(x["above_clamp_mv"] for x in r["margins"])
    assert len(r["margins"]) == 9
    text = mr.format_rows(r)
    assert "search_room_min_pct = " in text and "lock_above_clamp_min_mv = " in text
    assert "16     0   170   853  ( 170  853)" in text


def _old_kept_band(p, ndiv, log):
    """The counts at the settled levels (the rows before the preset trajectory)."""
    def one(band, pre):
        level = p.preset_level(pre)
        c = mr.count(p, band, ndiv, level)
        log.append(dict(ndiv=ndiv, band=band, preset=pre, count=c, settled=c, level=level,
                        v0=level, v_start=level))
        return c
    return cal.band_search(one)


@pytest.mark.parametrize("case", ["linear", "tt"])
def test_a_design_that_settles_within_the_wait_moves_no_row(monkeypatch, case):
    p = LIN if case == "linear" else Params.from_dict(
        dict(json.loads((CASES / "model_params_tt.json").read_text()),
             preset={k: {"slew_up_v_per_s": 1e6, "slew_dn_v_per_s": 1e6, "tau_s": 0.1e-6}
                     for k in ("vmid", "lo", "hi")}))
    new = mr.model_rows(p, wake=False)
    monkeypatch.setattr(mr, "kept_band", _old_kept_band)
    old = mr.model_rows(p, wake=False)
    new_only = {"search_room_min_pct", "lock_above_clamp_min_mv", "margins", "worst_count",
                "seconds", "table"}
    assert {k: v for k, v in new.items() if k not in new_only} == \
        {k: v for k, v in old.items() if k not in new_only}
    assert [dict(c) for c in new["table"]] == [dict(c) for c in old["table"]]


def test_the_worst_count_shows_a_wait_too_short():
    # 0.1 V/us: vcal_lo to vcal_hi (0.8 V) takes 8 us against the wait's 2.56 us
    r = mr.model_rows(_with_presets(0.1e6, 100e-9), wake=False)
    w = r["worst_count"]
    assert w["preset"] == "hi" and w["v0"] == pytest.approx(0.5, abs=1e-6)
    assert w["settled"] - w["count"] > 100
    with pytest.raises(mr.RowsError, match="band search fails"):     # slower: no band
        mr.model_rows(_with_presets(0.05e6, 100e-9), wake=False)
    text = mr.format_rows(r)
    line = next(l for l in text.splitlines() if l.startswith("worst count"))
    assert f"count {w['count']}, settled {w['settled']}" in line
