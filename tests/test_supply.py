"""The supply bench (benches/supply.py): its decks' largest step, and the ripple run's figure
refused where a step inside the window exceeds 6.25 ps (200 a cycle of 800 MHz)."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import supply  # noqa: E402

ENV = {"vdd": 1.8, "header": "h.spice", "netlist": "n.spice", "corner": "tt", "temp": 27}


def control_of(text: str) -> list[str]:
    lines = text.splitlines()
    return lines[lines.index(".control"):]


def test_every_run_has_a_fixed_largest_step_of_6_25_ps():
    for ripple, t_stop, probes in [(True, supply.MEAS_TO + 2e-9, supply.PROBES),
                                   (False, supply.FIND_TO[1], ["lo_i_p"])]:
        c = control_of(supply.deck(ENV, "r", 1.0, ripple, t_stop, probes))
        tran = next(ln for ln in c if ln.startswith("tran ")).split()
        assert float(tran[-1]) == pytest.approx(6.25e-12) and float(tran[2]) == pytest.approx(t_stop)
        assert "set nostepsizelimit" not in c


def synthetic_run(step_at=None):
    """A ripple run's probes over the window: four outputs at 800 MHz (edges every 1.25 ns),
    vdd with 10 mV at 10 MHz, the other nodes still; 6.25 ps steps, or one step of 100 ps
    at step_at."""
    t = np.arange(200e-9, 660e-9, 6.25e-12)
    if step_at is not None:
        k = np.searchsorted(t, step_at)
        t = np.delete(t, np.arange(k, k + 15))
    data = {"time": t, "vdd": 1.8 + 0.01 * np.sin(2 * np.pi * 10e6 * t)}
    for n, o in enumerate(supply.OUTPUTS):
        data[o] = np.where(((t * 800e6) + n / 4) % 1.0 < 0.5, 1.8, 0.0)
    for p in ("xosc.vring", "vint", "vp", "vret"):
        data[p] = np.full_like(t, 1.0)
    return data


def test_measure_takes_a_clean_window_and_refuses_a_long_step_in_it():
    lines, pp, why = supply.measure(synthetic_run(), 1.8, "supply_x")
    assert why is None and pp < 1e-15
    assert "largest step 6.25 ps in the window" in lines[0]
    for at in (supply.MEAS_FROM + 1e-9, supply.MEAS_TO - 1e-9):
        lines, _, why = supply.measure(synthetic_run(step_at=at), 1.8, "supply_x")
        assert why is not None and "a step of 100 ps inside the window" in why
        assert "largest step 100 ps in the window" in lines[0]


RAMP = {"xpll.xloop.xcpp.prg": 0.95, "xpll.xloop.xcpi.rlo2": 0.37, "xpll.xosc.xvreg.fb": 0.78,
        "xpll.xloop.ibp": 1.2, "xpll.vp": 0.9, "xpll.vint": 0.9, "xpll.xloop.vcp": 0.9,
        "xpll.xloop.xpfd.o2": 0.0, "vdd#branch": -2e-3, "xpll.xosc.vring": 1.40,
        "xpll.xloop.vmid": 0.61}


def test_ramp_state_renamed_to_the_decks_instances():
    sets = supply.ramp_sets(RAMP)
    assert sets["xcpp.prg"] == 0.95 and sets["xcpi.rlo2"] == 0.37 and sets["xosc.xvreg.fb"] == 0.78
    assert sets["ibp"] == 1.2 and sets["vp"] == 0.9
    # vint and vcp are the deck's .ic; the PFD is not in the deck; branches are no nodes
    assert not any(k in sets for k in ("vint", "vcp", "xpll.vint", "xpfd.o2", "vdd#branch"))
    # the filters the ramp leaves uncharged take their design levels
    assert sets["vmid"] == 0.9 and sets["xosc.vring"] == 1.45 and sets["vref_reg"] == 0.785


def test_a_ramp_state_without_the_pumps_or_the_oscillator_fails():
    with pytest.raises(supply.SupplyError):
        supply.ramp_sets({k: v for k, v in RAMP.items() if not k.startswith("xpll.xloop.xcpp.")})
    with pytest.raises(supply.SupplyError):
        supply.ramp_sets({k: v for k, v in RAMP.items() if not k.startswith("xpll.xosc.")})


def test_the_decks_nodesets_come_from_the_ramp():
    text = supply.deck(ENV, "r", 1.0, False, supply.FIND_TO[1], ["lo_i_p"],
                       sets=supply.ramp_sets(RAMP))
    ns = " ".join(ln for ln in text.splitlines() if ln.startswith(".nodeset"))
    assert "v(xcpp.prg)=0.95" in ns and "v(xcpi.rlo2)=0.37" in ns and "v(vint)" not in ns


def test_the_oscillator_side_is_pll_osc_less_its_divider():
    text = supply.deck(ENV, "r", 1.0, True, supply.MEAS_TO + 2e-9, supply.PROBES)
    lines = text.splitlines()
    sub = lines[lines.index(next(ln for ln in lines if ln.startswith(".subckt pll_osc_nodiv"))):]
    sub = sub[:sub.index(".ends pll_osc_nodiv") + 1]
    assert sub[0].split()[2:] == ["vdd", "vss", "en", "ring_on", "vref_reg", "vint", "vp",
                                  "vcopy", "b0", "b1", "b2", "lo_i_p", "lo_q_p", "lo_i_n",
                                  "lo_q_n"]
    names = [ln.split()[0] for ln in sub[1:-1]]
    # every instance of pll_osc but the divider and its output's wire, plus its clock input
    assert {"xvreg", "xvco", "xbip", "xbqp", "xbin", "xbqn", "xdclk", "xdmq", "xdmn", "xdmm",
            "Cw_dclk", "Cdclk_in"} <= set(names)
    assert "xdiv" not in names and "Cw_div" not in names
    assert next(ln for ln in sub if ln.startswith("Cdclk_in")).split()[1:4] == ["dclk", "vss", "7f"]
    inst = next(ln for ln in lines if ln.startswith("xosc "))
    assert inst.split()[-1] == "pll_osc_nodiv" and len(inst.split()) == len(sub[0].split())
    assert not any(ln.startswith(("Vdiv_rst_b", "Cdiv ")) for ln in lines)


def test_ramp_sets_leave_out_the_dividers_nodes():
    sets = supply.ramp_sets({**RAMP, "xpll.xosc.xdiv.xc0.a": 1.8, "xpll.xosc.dclk": 0.0})
    assert "xosc.dclk" in sets and not any(k.startswith("xosc.xdiv.") for k in sets)


@pytest.mark.parametrize("edit", ["no_file", "no_xdiv", "no_cw_div", "port_used", "no_subckt"])
def test_a_pll_osc_not_of_the_expected_form_fails(tmp_path, edit):
    src = (ROOT / "analog" / "pll_osc.spice").read_text()
    if edit == "no_xdiv":
        src = "\n".join(ln for ln in src.splitlines() if not ln.startswith("xdiv "))
    elif edit == "no_cw_div":
        src = "\n".join(ln for ln in src.splitlines() if not ln.startswith("Cw_div "))
    elif edit == "port_used":
        src = src.replace("Cw_dclk dclk vss 8f", "Cw_dclk dclk div 8f")
    elif edit == "no_subckt":
        src = src.replace(".subckt pll_osc ", ".subckt pll_lo ")
    if edit != "no_file":
        (tmp_path / "pll_osc.spice").write_text(src)
    with pytest.raises(supply.SupplyError):
        supply.osc_side({**ENV, "analog": tmp_path})
