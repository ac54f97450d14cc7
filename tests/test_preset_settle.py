"""benches/blocks/preset_settle.sp's measurement, run by ngspice on made-up waveforms of known
answer: the deck's circuit section (between its "* ---- circuit ----" and "* ---- measurement
----" lines) is replaced by behavioural sources, so that vint approaches each step's preset along
an exponential of a known time constant, the preset outputs carry a known sag, and the pump
references and vref_reg known moves. Its figures must match the exponentials' own (a factor of 2
or a swapped sign fails), the worst must be picked whichever step holds it, an unsettled step
must be flagged, and a deck without its sections must refuse."""
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches/blocks/preset_settle.sp"
CIRCUIT, MEASUREMENT = "* ---- circuit ----\n", "* ---- measurement ----\n"

LEVEL = {"vmid": 0.90, "vcal_lo": 0.75, "vcal_hi": 1.30}
STEPS = [("lo1", "vcal_lo"), ("hi1", "vcal_hi"), ("lo2", "vcal_lo"), ("hi2", "vcal_hi"),
         ("mid1", "vmid"), ("lo3", "vcal_lo"), ("mid2", "vmid")]
T1, TC, WIN = 1e-6, 20e-9, 512
SAG = [60e-3, -400e-3, 450e-3, -380e-3, 150e-3, 70e-3, -80e-3]   # each preset output's sag
IB = 10e-6                                                       # both pump references


def deck_settle() -> int:
    m = re.search(r"^\.param .*\bsettle=(\d+)", DECK.read_text(), re.M)
    assert m, "preset_settle.sp: no settle parameter"
    return int(m.group(1))


def split(text: str) -> tuple[str, str]:
    """The deck's parameters (before its circuit) and its measurement (from .save on)."""
    if text.count(CIRCUIT) != 1 or text.count(MEASUREMENT) != 1:
        raise ValueError("preset_settle.sp: no single circuit and measurement section")
    head, rest = text.split(CIRCUIT)
    _, meas = rest.split(MEASUREMENT)
    return head, meas


def trajectory(taus):
    """(start, end value, tau) of every step: vint leaves vmid and follows
    target + (start - target) exp(-(t - ta) / tau) until the next change."""
    tstep = (deck_settle() + WIN) * TC
    out, v = [], LEVEL["vmid"]
    for (_, src), tau in zip(STEPS, taus):
        target = LEVEL[src]
        end = target + (v - target) * math.exp(-(tstep - 2e-9) / tau)
        out.append((v, end, target, tau))
        v = target + (v - target) * math.exp(-tstep / tau)
    return out


def sources(taus) -> str:
    tstep = (deck_settle() + WIN) * TC
    traj = trajectory(taus)
    vint = f"{LEVEL['vmid']}"
    for k, (v0, _, target, tau) in enumerate(traj):
        ta = T1 + k * tstep
        vint = f"(time < {ta:.6e} ? {vint} : {target} + ({v0 - target:.9f})*exp(-(time - {ta:.6e})/{tau:.6e}))"
    lines = [f"Bvint vint 0 V = {vint}"]
    for name, level in LEVEL.items():
        expr = f"{level}"
        for k, (_, src) in enumerate(STEPS):
            if src == name:      # a plateau of SAG for 100 ns, then gone within the step
                ta = T1 + k * tstep
                expr += (f" + (time >= {ta:.6e} && time < {ta + tstep:.6e} ? {SAG[k]}"
                         f"*min(1, exp(-(time - {ta + 100e-9:.6e})/50e-9)) : 0)")
        lines.append(f"B{name} {name} 0 V = {expr}")
    # ibp: +1 % from 100 to 300 ns after the third change; ibi: a 5 % spike in the first 17 ns
    # of the second change (left out of the move, counted in the peak) and +0.5 % from 50 to
    # 250 ns after the sixth; vref_reg: +0.3 mV 1 us after the fourth; the bias's copy gate vgr
    # (a node inside the bias in the real deck): -2 mV 40 ns after the fifth
    ta = [T1 + k * tstep for k in range(len(STEPS))]
    lines += [
        f"Bibp 0 ibpn I = {IB} * (1 + (time > {ta[2] + 100e-9:.6e} && time < {ta[2] + 300e-9:.6e} ? 0.01 : 0))",
        "Vmp ibpn 0 0",
        f"Bibi 0 ibin I = {IB} * (1 + (time > {ta[1] + 2e-9:.6e} && time < {ta[1] + 17e-9:.6e} ? 0.05 : 0)"
        f" + (time > {ta[5] + 50e-9:.6e} && time < {ta[5] + 250e-9:.6e} ? 0.005 : 0))",
        "Vmi ibin 0 0",
        f"Bvref vref_reg 0 V = 0.785 + (time > {ta[3] + 1e-6:.6e} && time < {ta[3] + 1.5e-6:.6e} ? 0.3e-3 : 0)",
        f"Bvgr xb.vgr 0 V = 1.0 + (time > {ta[4] + 40e-9:.6e} && time < {ta[4] + 90e-9:.6e} ? -2e-3 : 0)",
        "Vddb vddb 0 {vdd}",
        "Rddb vddb 0 18k",
        "Rvp vp 0 1k", "Rvr vret 0 1k", "Rp0 p0 0 1k", "Rp1 p1 0 1k",
    ]
    # time points at every change and edge above, as the real deck's preset sources give them
    corners = sorted({round(t + d, 12) for t in ta for d in
                      (-2e-9, 0, 2e-9, 17e-9, 40e-9, 50e-9, 90e-9, 100e-9, 250e-9, 300e-9, 1e-6, 1.5e-6)})
    lines.append("Vbk bk 0 pwl(0 0 " + " ".join(f"{t:.6e} {i % 2}" for i, t in enumerate(corners))
                 + ")")
    lines.append("Rbk bk 0 1k")
    return "\n".join(lines) + "\n"


def run(tmp_path: Path, text: str) -> dict:
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path: the deck's measurement cannot be checked")
    head, meas = split(text)
    head = head.split("\n", 1)[1]                  # the title line, as sim_block.sh drops it
    (tmp_path / "t.sp").write_text("preset_settle measurement on known waveforms\n"
                                   ".param vdd=1.8\n" + head + tmp_path.joinpath("src").read_text()
                                   + meas)
    r = subprocess.run(["ngspice", "-b", "t.sp"], cwd=tmp_path, capture_output=True, text=True,
                       timeout=600)
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr[-2000:]
    out = {}
    for line in r.stdout.splitlines():
        m = re.match(r"^([a-z_][A-Za-z0-9_]*) = ([-+0-9.eE]+)\s*$", line)
        if m:
            out[m.group(1)] = float(m.group(2))
    return out


def expected(taus):
    settle = deck_settle()
    exp = {}
    for (s, _), (v0, end, target, tau) in zip(STEPS, trajectory(taus)):
        d = v0 - target

        def t_at(lim):       # vint - end = +-lim, on the exponential
            return tau * math.log(abs(d) / (lim + (end - target) * math.copysign(1, d)))
        exp[s] = {
            "t1mv": t_at(1e-3) * 1e6, "t10mv": t_at(10e-3) * 1e6, "tau": tau * 1e6,
            "err_at_count": (d * math.exp(-settle * TC / tau) - (end - target)) * 1e3,
            "slew": 0.6 * (end - v0) / (tau * math.log(4)) * 1e-6,
        }
    return exp


TAUS = [0.20e-6, 0.50e-6, 0.30e-6, 0.25e-6, 0.15e-6, 0.35e-6, 0.10e-6]


@pytest.mark.parametrize("taus", [TAUS, TAUS[::-1]], ids=["worst_second", "worst_sixth"])
def test_known_exponentials(tmp_path, taus):
    (tmp_path / "src").write_text(sources(taus))
    got = run(tmp_path, DECK.read_text())
    want = expected(taus)
    for k, (s, _) in enumerate(STEPS):
        w = want[s]
        assert got[f"t1mv_{s}_us"] == pytest.approx(w["t1mv"], rel=0.01), s
        assert got[f"t10mv_{s}_us"] == pytest.approx(w["t10mv"], rel=0.01), s
        assert got[f"tau_{s}_us"] == pytest.approx(w["tau"], rel=0.03), s
        assert got[f"slew_{s}_v_per_us"] == pytest.approx(w["slew"], rel=0.02), s
        assert got[f"err_at_count_{s}_mv"] == pytest.approx(w["err_at_count"], rel=0.02, abs=2e-4), s
        assert got[f"sag_{s}_mv"] == pytest.approx(SAG[k] * 1e3, rel=1e-3), s
        assert got[f"settled_{s}"] == 1, s
        assert got[f"over_{s}_mv"] == pytest.approx(0.0, abs=1e-3), s     # exponentials: none
    worst = max(w["t1mv"] for w in want.values())
    assert got["t1mv_worst_us"] == pytest.approx(worst, rel=0.01)
    assert got["err_at_count_worst_mv"] == pytest.approx(
        max(abs(w["err_at_count"]) for w in want.values()), rel=0.02)
    assert got["unsettled_steps"] == 0
    assert got["ibp_move_pct"] == pytest.approx(1.0, rel=1e-3)
    assert got["ibp_peak_pct"] == pytest.approx(1.0, rel=1e-3)
    assert got["ibi_move_pct"] == pytest.approx(0.5, rel=1e-3)      # the spike is left out ...
    assert got["ibi_peak_pct"] == pytest.approx(5.0, rel=1e-3)      # ... of the move, not the peak
    assert got["vref_reg_move_mv"] == pytest.approx(0.3, rel=1e-3)
    assert got["vgr_move_mv"] == pytest.approx(2.0, rel=1e-3)
    assert got["bias_power_mw"] == pytest.approx(1.8 * 1.8 / 18e3 * 1e3, rel=1e-3)
    assert got["settle_cycles"] == deck_settle()


def test_a_step_that_does_not_settle_is_flagged(tmp_path):
    taus = list(TAUS)
    taus[3] = 6e-6        # hi2 still 0.13 V short at the step's end
    (tmp_path / "src").write_text(sources(taus))
    got = run(tmp_path, DECK.read_text())
    assert got["settled_hi2"] == 0
    assert got["unsettled_steps"] >= 1


def test_an_overshoot_is_measured_past_the_end_value(tmp_path):
    """mid1 (down from vcal_hi to vmid) gets a 6 mV dip under vmid, 2.0 ... 2.2 us after its
    change; mid2 (up from vcal_lo) a 4 mV bump over it: both read as positive."""
    tstep = (deck_settle() + WIN) * TC
    src = sources(TAUS)
    t4, t6 = T1 + 4 * tstep, T1 + 6 * tstep
    bump = (f" + (time > {t4 + 2.0e-6:.6e} && time < {t4 + 2.2e-6:.6e} ? -6e-3 : 0)"
            f" + (time > {t6 + 2.0e-6:.6e} && time < {t6 + 2.2e-6:.6e} ? 4e-3 : 0)")
    lines = src.split("\n")
    lines[0] = lines[0] + bump
    corners = " ".join(f"{t:.6e} {i % 2}" for i, t in enumerate(
        sorted({round(t + d, 12) for t in (t4, t6) for d in (2.0e-6, 2.2e-6)})))
    lines.append(f"Vbk2 bk2 0 pwl(0 0 {corners})")
    lines.append("Rbk2 bk2 0 1k")
    (tmp_path / "src").write_text("\n".join(lines) + "\n")
    got = run(tmp_path, DECK.read_text())
    # the exponentials are within a microvolt of their ends 2 us on (tau 0.15 and 0.1 us)
    assert got["over_mid1_mv"] == pytest.approx(6.0, abs=0.05)
    assert got["over_mid2_mv"] == pytest.approx(4.0, abs=0.05)
    assert got["over_hi1_mv"] == pytest.approx(0.0, abs=1e-3)


def test_a_deck_without_its_sections_refuses():
    text = DECK.read_text()
    with pytest.raises(ValueError):
        split(text.replace(CIRCUIT, ""))
    with pytest.raises(ValueError):
        split(text.replace(MEASUREMENT, ""))
