"""benches/coldstart.py: the register map and state names it reads from rtl/, its oscillator
table against the model (through ngspice), and its reader (event log, rawfile, the designer's
table) on known answers, a swapped sign and garbled inputs."""
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import coldstart as cs  # noqa: E402

CASES = ROOT / "tests" / "cases"
TREF = cs.TREF


@pytest.fixture(scope="module")
def p():
    return cs.load_params(ROOT / "docs" / "runs" / "params_tt.json")[0]


# ------------------------------------------------------------------ rtl/ read by name

def test_register_map_of_the_rtl():
    regs = cs.register_map((ROOT / "rtl" / "regs.sv").read_text())
    assert regs["CTRL"] == 0 and regs["NDIV"] == 1 and regs["STATUS"] == 5


def test_register_map_refuses_a_missing_or_shared_address():
    with pytest.raises(cs.ColdStartError, match="NDIV"):
        cs.register_map("//  0x0   CTRL      rw      0 enable\n")
    with pytest.raises(cs.ColdStartError, match="share"):
        cs.register_map("//  0x0   CTRL      rw      0 enable\n//  0x0   NDIV      rw      N\n")


def test_register_map_reads_an_added_register():
    text = "//  0x0   CTRL   rw  x\n//  0x1   NDIV   rw  x\n//  0xC   SETTLE    rw      7:0\n"
    assert cs.register_map(text)["SETTLE"] == 12


def test_seq_states():
    st = cs.seq_states((ROOT / "rtl" / "seq.sv").read_text())
    assert st[0] == "OFF" and st[4] == "BAND" and st[10] == "LOCKED"
    with pytest.raises(cs.ColdStartError):
        cs.seq_states("localparam S_OFF = 4'd0;")


# ------------------------------------------------------------------ the oscillator table

def _check(tmp_path, p):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH: the table check cannot run")
    (tmp_path / "check.sp").write_text(cs.check_deck(p, p.vdd, dvps=(-0.1, 0.0, 0.2),
                                                     sweep=(0.7, 1.35, 0.05)))
    r = subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout[-500:]
    return cs.table_error(tmp_path, p, dvps=(-0.1, 0.0, 0.2))


def test_table_in_ngspice_is_the_models_surface(tmp_path, p):
    err = _check(tmp_path, p)
    assert err["points"] == 8 * 3 * 14
    assert err["max_err_hz"] < 1e3            # 800 MHz to 1 ppm


def test_table_check_catches_a_wrong_band(tmp_path, p):
    q = cs.load_params(ROOT / "docs" / "runs" / "params_tt.json")[0]
    q._poly = q._poly.copy()
    q._poly[5, :, 0, 0] *= 1.01                # band 5 one per cent fast
    (tmp_path / "check.sp").write_text(cs.check_deck(q, q.vdd, dvps=(-0.1, 0.0, 0.2),
                                                     sweep=(0.7, 1.35, 0.05)))
    subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, capture_output=True, check=True)
    assert cs.table_error(tmp_path, p, dvps=(-0.1, 0.0, 0.2))["max_err_hz"] > 2e6


def test_table_check_fails_on_a_missing_sweep(tmp_path, p):
    with pytest.raises(cs.ColdStartError, match="missing"):
        cs.table_error(tmp_path, p)


def test_params_missing_field_is_named(tmp_path):
    d = (ROOT / "docs" / "runs" / "params_tt.json").read_text()
    q, absent = cs.load_params(ROOT / "docs" / "runs" / "params_tt.json")
    assert set(absent) <= set(cs.mp.UNMEASURED_OK)
    (tmp_path / "bad.json").write_text(d.replace('"rp_ohm"', '"rp_ohms"'))
    with pytest.raises(cs.ColdStartError):
        cs.load_params(tmp_path / "bad.json")
    (tmp_path / "cut.json").write_text(d[: len(d) // 2])
    with pytest.raises(cs.ColdStartError, match="not JSON"):
        cs.load_params(tmp_path / "cut.json")


# ------------------------------------------------------------------ the event log and rawfile

def test_event_log_case():
    ev = cs.read_events((CASES / "coldstart_events.txt").read_text())
    assert ev.states[0][0] == pytest.approx(1e-12) and ev.states[0][1] == 0
    assert ev.writes == [(pytest.approx(1380.021e-9), 1, 16), (pytest.approx(1400.010e-9), 0, 1)]
    assert ev.reads[0][1:] == (12, 128)
    c = ev.counts[0]                          # the first count of a tt run: band 4 at vmid
    assert (c["count"], c["band"], c["preset"], c["timeout"]) == (308, 4, 1, 0)
    assert c["t_log"] == pytest.approx(55160.010e-9)
    assert ev.outs[0][1] is None               # unknown before the reset took
    o = cs.out_bits(ev.outs[-1][1])
    assert (o["en"], o["ring_on"], o["preset0"], o["preset1"], o["b2"]) == (1, 1, 1, 0, 0)
    assert [s for _, s in ev.states] == [0, 1, 2, 3, 4]


def test_event_log_garbled():
    with pytest.raises(cs.ColdStartError, match="line 2"):
        cs.read_events("S 0.001 0\nC 12.0 573 4 1\n")
    with pytest.raises(cs.ColdStartError, match="line 1"):
        cs.read_events("S zero 0\n")
    with pytest.raises(cs.ColdStartError, match="no state"):
        cs.read_events("E 400.0 0\n")


def write_raw(path: Path, vecs: dict):
    names = list(vecs)
    n = len(vecs[names[0]])
    head = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {n}", "Variables:"]
    head += [f"\t{k}\t{nm}\tvoltage" for k, nm in enumerate(names)]
    data = np.stack([np.asarray(vecs[nm], float) for nm in names], axis=1)
    path.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + data.astype("<f8").tobytes())


def test_raw_known_and_garbled(tmp_path):
    t = np.array([0.0, 1e-9, 1e-9, 2e-9])
    write_raw(tmp_path / "a.raw", {"time": t, "v(vint)": [0.1, 0.2, 0.25, 0.3]})
    r = cs.read_raw(tmp_path / "a.raw")
    assert r["time"].tolist() == [0.0, 1e-9, 2e-9]          # a repeated point: the last kept
    assert r["v(vint)"].tolist() == [0.1, 0.25, 0.3]
    whole = (tmp_path / "a.raw").read_bytes()
    (tmp_path / "b.raw").write_bytes(whole[:-8])
    with pytest.raises(cs.ColdStartError, match="header says"):
        cs.read_raw(tmp_path / "b.raw")
    write_raw(tmp_path / "c.raw", {"time": [0.0, 2e-9, 1e-9], "v(vint)": [0, 0, 0]})
    with pytest.raises(cs.ColdStartError, match="backwards"):
        cs.read_raw(tmp_path / "c.raw")
    (tmp_path / "d.raw").write_text("Title: x\n")
    with pytest.raises(cs.ColdStartError, match="not a binary"):
        cs.read_raw(tmp_path / "d.raw")


# ------------------------------------------------------------------ the reader on a made-up run

T_BAND = 2e-6          # band search entered
T_CLOSE = 20e-6        # CLOSE_NOM entered, LOCK_NOM 16 cycles later


def made_up_run(p, div_offset: float, preset_err: float, band: int = 3):
    """One count of `band` at vmid (vint preset_err from the vmid node at its start), a close,
    then LOCK_NOM with every divider edge div_offset after the detector's reference edge."""
    t0 = T_BAND + 2e-6                           # the count's first edge
    t_log = t0 + (cs.cal.WINDOW + 1) * TREF
    t_lock = T_CLOSE + 16 * TREF
    t_end = t_lock + 60 * TREF
    bits = {"en": 1, "ring_on": 1, "pfd_rst": 1, "hold": 1, "t0": 1, "t1": 1, "n4": 1,
            "div_rst_b": 1, "preset0": 1}
    bits.update({f"b{k}": (band >> k) & 1 for k in range(3)})
    kept = dict(bits, preset0=1, div_rst_b=0)
    events = [f"S 0.001 0", "S 1420.0 1", f"S {T_BAND * 1e9:.3f} 4",
              f"O {T_BAND * 1e9 + 20:.3f} {cs.out_word(bits):x}",
              f"M {(t0 - 128 * TREF) * 1e9:.3f}",
              f"C {t_log * 1e9:.3f} 573 {band} 1 0 0 0",
              f"S {T_CLOSE * 1e9:.3f} 5", f"O {T_CLOSE * 1e9 + 20:.3f} {cs.out_word(kept):x}",
              f"S {t_lock * 1e9:.3f} 6"]
    ev = cs.read_events("\n".join(events) + "\n")
    # vectors: reference edges every TREF from 0.1 ns with 80 ps ramps, divider from the lock
    rises = 0.1e-9 + TREF * np.arange(int(t_end / TREF) + 1)
    divr = rises[rises > t_lock - TREF] + div_offset

    def wave(edges):
        pts = np.stack([edges - 40e-12, edges + 40e-12, edges + TREF / 2 - 40e-12,
                        edges + TREF / 2 + 40e-12], axis=1).ravel()
        return pts, np.tile([0.0, p.vdd, p.vdd, 0.0], edges.size)
    rt, rv = wave(rises)
    dt_, dv = wave(divr)
    tt = np.unique(np.concatenate([np.arange(0, t_end, 0.5e-9), rt, dt_]))
    tt = tt[(tt >= 0) & (tt < t_end)]
    refb = np.interp(tt, rt, rv, left=0, right=0)
    div = np.interp(tt, dt_, dv, left=0, right=0)
    vmid = np.full(tt.size, 0.9)
    vint = np.full(tt.size, 0.9 + preset_err)
    raw = {"time": tt, "v(xloop.refb)": refb, "v(div)": div, "v(vint)": vint, "v(vp)": vint,
           "v(xloop.vmid)": vmid, "v(xloop.vcal_lo)": vmid * 0 + 0.75,
           "v(xloop.vcal_hi)": vmid * 0 + 1.3}
    states = cs.seq_states((ROOT / "rtl" / "seq.sv").read_text())
    return cs.read_run(ev, raw, p, 16, states)


def test_reader_known_answer(p):
    res = made_up_run(p, div_offset=100e-12, preset_err=0.5e-3)
    c = res["counts"][0]
    assert c["kind"] == "band 3 at vmid"
    assert c["settle_cycles"] == 128
    assert c["preset_err"] == pytest.approx(0.5e-3, abs=1e-9)
    assert c["model"] == cs.model_count(p, 3, 16, p.vmid)
    assert res["band_kept"] == 3
    s = res["stretches"][0]
    assert s["states"] == ["LOCK_NOM"]
    fin = s["err"][np.isfinite(s["err"])]
    assert fin.size >= 55 and np.allclose(fin, 100e-12, atol=2e-12)
    assert s["first_lock"] is not None
    txt = cs.table(res, p, 16)
    assert "| 1 | band 3 at vmid |" in txt and "+0.50" in txt
    assert "counts started more than 1 mV from their preset: 0 of 1" in txt


def test_reader_swapped_sign(p):
    res = made_up_run(p, div_offset=-400e-12, preset_err=-2e-3)
    assert res["counts"][0]["preset_err"] == pytest.approx(-2e-3, abs=1e-9)
    fin = res["stretches"][0]["err"][np.isfinite(res["stretches"][0]["err"])]
    assert np.allclose(fin, -400e-12, atol=2e-12)
    assert res["stretches"][0]["first_lock"] is None              # 400 ps: never locked
    assert "counts started more than 1 mV from their preset: 1 of 1" in cs.table(res, p, 16)


def test_first_run():
    e = np.array([0.0] * 5 + [np.nan] + [1e-12] * 32)
    assert cs.first_run(e, 300e-12, 32) == 37
    assert cs.first_run(e[:-1], 300e-12, 32) is None
    assert cs.first_run(np.array([301e-12] * 40), 300e-12, 32) is None


def test_reader_refuses_a_count_outside_the_vectors(p):
    ev = cs.read_events("S 0.001 0\nM 1.0\nC 50000.0 573 3 1 0 0 0\n")
    raw = {"time": np.linspace(0, 1e-6, 11)}
    raw.update({k: np.zeros(11) for k in cs.SAVED})
    with pytest.raises(cs.ColdStartError, match="no saved point"):
        cs.read_run(ev, raw, p, 16, cs.seq_states((ROOT / "rtl" / "seq.sv").read_text()))
