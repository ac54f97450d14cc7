#!/usr/bin/env python3
"""The supply bench: 10 mV peak of 10 MHz ripple on vdd, and the time-interval error it puts on
the output at 800 MHz (rows supply_jitter, supply_jitter_cold).

signoff runs this as the command bench `supply` (signoff/pll.toml) once a corner, with
SIGNOFF_HEADER, SIGNOFF_NETLIST (the leaf cells, ring_core from its extraction), SIGNOFF_DIR
and SIGNOFF_VDD set; every deck includes those two files and the parents from analog/.

The circuit is the PLL in its locked state between the pumps' pulses, with no source on vint
or vp:
  - the loop side as pll_loop wires it, less its reference buffer and PFD (held in reset in
    lock's quiet part, they only give up = dn = 0): bias, vint_buf, cp_prop (its own Rp || Cp
    returning to vint_buf's vret, so vp follows vret), cp_int and cint; en = 1, cp_en = 1,
    up = dn = 0, hold = 0 (Cint on vint through the closed T-switch, cp_int's parked output on
    it), no preset, no calibration, trim at the nominal code; pll_loop's wire loads on vint
    and vp;
  - pll_osc less its divider (osc_side: the subcircuit read from analog/pll_osc.spice with
    the divider's instance and ports left out): vreg, ring_vco (both ctl_comp copies, the
    extracted ring_core), the four buf_cml2cmos outputs with 20 fF each, the divider's kit
    clock buffer on lo_i_p and the three matched dummies, the divider's clock input as its
    gate capacitance on the kit buffer's output. The divider is on vdd, not on vring, and no
    part of the path from the ripple to lo_i_p; its 196 transistors were a fifth of the
    deck's, evaluated at every step (docs/failures/ci-time.md item 11);
  - vint is held by Cint alone: an initial condition (vint = vcp = the lock point), then only
    the circuit; vp is solved at rest on vint through Rp.
The logic codes come through kit buffers from the bench's own logic supply (vddl, clean), as in
the loop bench. vdd comes from the ripple generator through 0.5 ohm (as benches/blocks/
vreg_psr.sp): {vdd} plus 10 mV peak at 10 MHz, its amplitude raised linearly over exactly one
ripple period (T_RIP0 ... T_RIP0 + 100 ns) so that the start kicks no slow filter (a sine
switched on at its zero carries a mean of A/omega into every slow pole; a ramp over a whole
period carries none).

Runs (each named in the output):
  ramp_<corner>    the loop bench's supply ramp (loop.ramp), run here: its end state starts
                   every run's operating point (STATE_MAP);
  find_<c>_a, _b   the same circuit without ripple at vint 0.90 and 1.20 V (band 0), 25 ps
                   steps: lo_i_p's frequency over 50 ... 80 ns; a secant gives vint for
                   800 MHz;
  find_<c>_c, _d   the same at that vint -/+ FIND_DV, at the ripple run's 6.25 ps steps, read
                   over 40 ... 60 ns: a local secant gives the lock point (each pair runs
                   side by side);
  supply_<c>       the ripple run at the lock point: lo_i_p's rising edges (vdd/2) over the
                   measurement window MEAS_FROM ... MEAS_TO (four ripple periods), the TIE with
                   the least-squares line removed (benches/supplymeas.py), peak-to-peak, at
                   6.25 ps largest steps throughout (the bench reads the largest step inside
                   the window from the time vector and refuses the figure over 6.25 ps).
The ring runs in band 0 at every corner: 800 MHz lies inside it at each (its lock point is the
highest vint of the bands that reach 800 MHz, where vp's ripple through cp_prop is largest).
Settled: the ring starts at 2 ns, the ripple is raised over 50 ... 150 ns and the window starts
100 ns later (250 ... 650 ns). A run without ripple at tt (the same deck, vint 1.02 V, 25 ps
steps, development run of 2026-12-22 in build/supply/diag) shows why that suffices: vp starts
3 mV under vret (the operating point is solved with the ring stopped) and reaches it within
0.05 mV by 150 ns (Rp Cp, 21 ns), vret settles by 0.1 mV over the first 200 ns, vring, vint and
vref_reg hold within 0.01 mV from 50 ns on; the frequency then still creeps by about 0.02 MHz
per 100 ns (801.640 MHz at 200 ns, 801.694 MHz at 425 ns), which over the window would add a
parabola of about 3 ps to the TIE. In the ripple runs at ss (125 and -40 C) vint also rises by
50 ... 65 uV over the window (the parked pumps' offset integrating on Cint with the loop open),
and the parabola is about 9 ps (docs/failures/supply-ripple-cold.md). The bench prints the mean frequency in each ripple period
of the window, the drift of each node over it (straight-line fits) and the TIE's parabolic
part, and refuses the figure where the periods' mean frequencies show a start still dying
away (a steady ramp is the open loop's integration, kept in the figure) or the ring runs more
than F_TOL off 800 MHz; the figure itself is the TIE with the line alone removed,
as the rows define it.
Prints `jitter_pp_ps = ...` and notes (# lines): the ripple (10 MHz component, peak) on vdd,
vring, vint, vp and vret, the mean frequency, the TIE's split into its 10 MHz tone and the rest,
and the runs' times. Exits non-zero when a simulation fails or a figure cannot be measured.
"""
from __future__ import annotations

import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(ROOT))
import loop as lb  # noqa: E402
import pllmeas as pm  # noqa: E402
import supplymeas as sm  # noqa: E402
from model.cal import NOMINAL_CODE  # noqa: E402

FTARGET = 800e6
BAND = 0
F_RIP = 10e6             # ripple frequency
V_RIP = 10e-3            # ripple peak at the generator
R_SUPPLY = 0.5           # the supply's source impedance (as benches/blocks/vreg_psr.sp)
T_RING = 2e-9            # ring_on rises (the ring starts from its parked state)
TSTEP = 1.25e-9 / 200    # largest time step: 200 a cycle of 800 MHz
FIND_V = (0.90, 1.20)    # first two vint points of the search (band 0 reaches 800 MHz between
                         # them at every corner: about 0.82 V at ff, 1.21 V at ss)
FIND_DV = 0.010          # second pair: the first secant's vint -/+ this
FIND_TO = (80e-9, 60e-9)     # search runs, first and second pair: length, and the window read
FIND_FROM = (50e-9, 40e-9)   # for the frequency. The first pair only centres the second. The
                             # second reads 1.05 ... 1.35 MHz under the settled ring, alike in
                             # both runs of the pair (vp still rising to vret with Rp Cp, 21 ns),
                             # so the ripple run lands 0.9 ... 1.8 MHz above 800 MHz, well within
                             # F_TOL (tt and ss -40 C, 2026-12-23; the waveforms of the runs of
                             # 2026-12-22 read over 40 ... 60 ns against 70 ... 110 ns). The
                             # window of 70 ... 110 ns cost 110 ns at the fine step, this 60
FIND_TMAX = (25e-12, TSTEP)  # search runs' largest time step: the first pair at 50 a cycle (as
                         # the loop bench's runs), the second at the ripple run's own step (at
                         # 25 ps the search and the ripple run read 2.3 ... 5.4 MHz apart, runs
                         # of 2026-12-22 at ss 125 C and tt)
T_RIP0 = 50e-9           # the ripple's ramp starts ...
T_RIP1 = T_RIP0 + 1 / F_RIP   # ... and reaches 10 mV one ripple period later
MEAS_FROM = T_RIP1 + 100e-9   # the measurement window: four ripple periods. Not earlier: the
                              # same waveforms (runs of 2026-12-22) read from 150 ns give tt
                              # 16.6 ps against 13.2 (a larger parabola) and are refused at ss
                              # 125 C (the start still dying away); a window moved by less than a
                              # ripple period reads the tone at another phase (ff -40 C 23.6 ps
                              # from 200 ns against 27.3). Nor coarser before it: a run with free
                              # steps until 200 ns (nostepsizelimit, then 6.25 ps) read tt 10.96
                              # ps against 13.24, its vint drifting half as fast over the window
                              # (docs/failures/ci-time.md item 10)
MEAS_TO = MEAS_FROM + 4 / F_RIP
F_TOL = 5e6              # the ripple run's mean frequency within this of 800 MHz (0.6 %; the
                         # tone's TIE scales as 1/f0 and Kv moves by under 1 %)
# Settled: the figure is refused where the ripple periods' mean frequencies show a start still
# dying away (supplymeas.start_decaying). A steady ramp is no start: with the loop open the
# parked pumps' small offset current integrates on Cint (vint +35 ... +69 uV over the window,
# runs of 2026-12-22), the frequency rises by equal steps, and the TIE gains a parabola of 9 ...
# 11 ps that the closed loop would take out at each reference edge; the figure keeps it, so it
# bounds the ripple's own TIE from above (that part lies within figure -/+ drift_pp). A first
# rule that refused a parabola over 10 ps refused the tt and ff runs of 2026-12-22 (11.3 and
# 10.9 ps, steady ramps).
# The operating point of every run starts from this bench's own supply ramp (lb.ramp: pll_core
# with its supply raised from 0 V, ring stopped, so every node's end value is physical): each
# node of the blocks this deck shares with pll_core as a .nodeset, renamed to the deck's
# instances. With three nodesets only, runs of the CI of 1113a0f solved cp_prop's reference at
# prg -1.1e4 V (find_ss125_b) and overflowed the kit's xhigh_po model (find_ss-40_b, and
# find_tt27_d of the release run of 06e5d95) (docs/failures/nonphysical-operating-points.md).
# The map is loop.STATE_MAP["supply"] (loop.nodesets renames by it).
STATE_MAP = [("xpll.xloop.xbias.", "xbias."), ("xpll.xloop.xvbuf.", "xvbuf."),
             ("xpll.xloop.xcpp.", "xcpp."), ("xpll.xloop.xcpi.", "xcpi."),
             ("xpll.xloop.xcint.", "xcint."), ("xpll.xosc.", "xosc."),
             ("xpll.xloop.ibp", "ibp"), ("xpll.xloop.ibi", "ibi"), ("xpll.xloop.vmid", "vmid"),
             ("xpll.xloop.vcal_lo", "vcal_lo"), ("xpll.xloop.vcal_hi", "vcal_hi"),
             ("xpll.xloop.vret", "vret"), ("xpll.vp", "vp"), ("xpll.vcopy", "vcopy")]
lb.STATE_MAP["supply"] = STATE_MAP
# the ramp ends before vmid's (50 kHz) and vref_reg's (0.5 MHz) filters have charged: their
# design levels instead
STATE_LEVELS = {"xosc.vring": 1.45, "vref_reg": 0.785, "vmid": 0.9}


def ramp_sets(state: dict) -> dict:
    """The ramp's end state as .nodeset values under this deck's names (STATE_MAP); vint and
    vcp are left to the deck's .ic, the divider's nodes (not in this deck) left out."""
    out = {k: v for k, v in lb.nodesets(state, "supply").items()
           if not k.startswith(DIVIDER_NODES)}
    if not any(k.startswith("xcpp.") for k in out) or not any(k.startswith("xosc.") for k in out):
        raise SupplyError("the ramp's state has no cp_prop or pll_osc nodes to start from")
    out.update(STATE_LEVELS)
    return out


# The oscillator side less its divider. What the divider puts on the kit buffer's output
# (dclk) is its clock input: the gates of XMg1p/n (0.42 um each) and XMg6p/n (1.5 um each) at
# L = 0.15 (analog/divider.spice), 0.58 um2 at about 8.3 fF/um2 (tox 4.15 nm) plus 3.84 um of
# both overlaps at about 0.26 fF/um: 7 fF. Against the deck with the divider (supply bench's
# search run find_tt27_c at tt, 60 ns at 6.25 ps, 2026-12-23): 820.339 against 820.312 MHz,
# 110 against 135 s.
OSC_SIDE = "pll_osc_nodiv"
DIVIDER_PORTS = ("n0", "n1", "n2", "n3", "n4", "div_rst_b", "div")
DIVIDER_LINES = ("xdiv", "cw_div")       # the divider's instance and its output's wire load
DIVIDER_NODES = ("xosc.xdiv.",)
DCLK_IN = "7f"


def _logical(text: str) -> list[str]:
    lines: list[str] = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def osc_side(env: dict) -> list[str]:
    """pll_osc as analog/pll_osc.spice (env["analog"] where set) draws it, less its divider:
    the same devices and wire loads under the name OSC_SIDE, without the divider's instance,
    its output's wire load and its ports, and with the divider's clock input (DCLK_IN) on
    dclk. Raises SupplyError where the file does not hold pll_osc in the form this expects
    (its divider's lines or ports missing, or a divider port used by another line)."""
    path = Path(env.get("analog", ROOT / "analog")) / "pll_osc.spice"
    if not path.is_file():
        raise SupplyError(f"no {path}")
    lines = _logical(path.read_text())
    try:
        start = next(i for i, ln in enumerate(lines) if ln.lower().startswith(".subckt pll_osc "))
        end = next(i for i in range(start, len(lines))
                   if lines[i].lower().startswith(".ends"))
    except StopIteration:
        raise SupplyError(f"{path} holds no .subckt pll_osc ... .ends") from None
    ports = lines[start].split()[2:]
    if not all(p in ports for p in DIVIDER_PORTS):
        raise SupplyError(f"pll_osc's ports {ports} lack the divider's {list(DIVIDER_PORTS)}")
    body, dropped = [], set()
    for ln in lines[start + 1:end]:
        s = ln.strip()
        if not s or s.startswith("*"):
            continue
        name = s.split()[0].lower()
        if name in DIVIDER_LINES:
            dropped.add(name)
            continue
        nodes = s.split("$")[0].split(";")[0].split()
        used = [p for p in DIVIDER_PORTS if p in nodes[1:]]
        if used:
            raise SupplyError(f"pll_osc's line {s!r} uses the divider's port {used[0]}")
        body.append(s)
    if dropped != set(DIVIDER_LINES):
        raise SupplyError(f"pll_osc has no {sorted(set(DIVIDER_LINES) - dropped)} line")
    keep = [p for p in ports if p not in DIVIDER_PORTS]
    return ([f"* pll_osc less its divider (benches/supply.py, read from {path})",
             f".subckt {OSC_SIDE} " + " ".join(keep)] + body
            + [f"Cdclk_in dclk vss {DCLK_IN}  $ the divider's clock input (gates, estimate)",
               f".ends {OSC_SIDE}"])


PROBES = ["vdd", "lo_i_p", "lo_q_p", "lo_i_n", "lo_q_n", "xosc.vring", "vint", "vp", "vret"]
OUTPUTS = ["lo_i_p", "lo_q_p", "lo_i_n", "lo_q_n"]


class SupplyError(RuntimeError):
    pass


def bits(value: int, n: int) -> list[int]:
    return [(value >> k) & 1 for k in range(n)]


def deck(env: dict, name: str, vint: float, ripple: bool, t_stop: float, probes: list,
         tmax: float = TSTEP, sets: dict | None = None) -> str:
    """The loop side's blocks in their locked state and pll_osc (module docstring), vint
    preset to `vint`."""
    vdd = env["vdd"]
    code = {f"t{k}": b for k, b in enumerate(bits(NOMINAL_CODE, 4))}
    code.update({f"b{k}": b for k, b in enumerate(bits(BAND, 3))})
    c = {k: ("code_hi" if b else "code_lo") for k, b in code.items()}
    amp = V_RIP if ripple else 0.0
    gen = (f"Bgen vgen 0 V = {vdd} + {amp}*sin(6.283185307179586*{F_RIP:g}*(time-{T_RIP0:g}))"
           f"*min(1, max(0, (time-{T_RIP0:g})/{T_RIP1 - T_RIP0:g}))")
    body = [f"{name}: the PLL locked, {'10 mV at 10 MHz' if ripple else 'no ripple'} on vdd",
            lb.head(env),
            "* the supply: the generator, an ammeter (Vdd: the operating-point check reads its "
            f"current) and {R_SUPPLY} ohm",
            gen, "Vdd vsup vgen 0", f"Rdd vsup vdd {R_SUPPLY}",
            "* the logic codes through kit buffers from the bench's logic supply",
            "Vddl vddl 0 {vdd}",
            "Vhi s_hi 0 {vdd}", lb.kit_buffer("khi", "s_hi", "code_hi"),
            "Vlo s_lo 0 0", lb.kit_buffer("klo", "s_lo", "code_lo"),
            "Vring_on s_ring_on 0 " + lb.step_wave(T_RING, 0, vdd),
            lb.kit_buffer("kring_on", "s_ring_on", "ring_on"),
            "* the loop side as in pll_loop, locked between the pumps' pulses: en = cp_en = 1,",
            "* up = dn = 0 (up_b = dn_b = 1), hold = 0 (Cint on vint through the closed T-switch),",
            "* no preset, no calibration, cp_prop's trim at the nominal code",
            "xbias vdd 0 code_hi ibp ibi vmid vcal_lo vcal_hi vref_reg bias",
            "xvbuf vdd 0 code_hi vint vret vint_buf",
            f"xcpp vdd 0 code_lo code_hi code_lo code_hi code_hi code_lo code_lo "
            f"{c['t0']} {c['t1']} {c['t2']} {c['t3']} ibp vret vp cp_prop",
            "xcpi vdd 0 code_lo code_hi code_lo code_hi code_hi ibi vcal_lo vcp cp_int",
            "xcint vdd 0 vcp vint code_lo code_lo code_lo vmid vcal_lo vcal_hi vcopy cint",
            "Cw_vint vint 0 15f   $ wire load estimate, as pll_loop's",
            "Cw_vp vp 0 10f       $ wire load estimate, as pll_loop's",
            "* the oscillator side: vreg, ring_vco, four buffers, the divider's kit clock buffer "
            "and its dummies; the divider's clock input on the buffer (osc_side)"]
    body += osc_side(env)
    body += [f"xosc vdd 0 code_hi ring_on vref_reg vint vp vcopy {c['b0']} {c['b1']} {c['b2']} "
             + " ".join(OUTPUTS) + f" {OSC_SIDE}"]
    body += [f"C{o} {o} 0 20f" for o in OUTPUTS]
    body += [f".ic v(vint)={vint:.6f} v(vcp)={vint:.6f}"]
    body += lb.nodeset_lines(sets if sets else STATE_LEVELS)
    body += [".options method=trap klu"]
    body += lb.control(name, f"tran 5p {t_stop:.6g} 0 {tmax:.4g}",
                       " ".join(f"v({p})" for p in probes))
    return "\n".join(body) + "\n"


def run(env: dict, folder: Path, name: str, vint: float, ripple: bool, t_stop: float,
        probes: list, tmax: float = TSTEP) -> dict:
    lb.run_ngspice(folder, name, deck(env, name, vint, ripple, t_stop, probes, tmax,
                                      env.get("nodesets")), env["vdd"])
    return pm.read_wrdata(folder / f"{name}.txt", probes)


def find_frequency(env: dict, folder: Path, name: str, vint: float, pair: int) -> float:
    t0, t1 = FIND_FROM[pair], FIND_TO[pair]
    data = run(env, folder, name, vint, False, t1, ["lo_i_p"], FIND_TMAX[pair])
    e = pm.crossings(data["time"], data["lo_i_p"], env["vdd"] / 2, "rise")
    e = e[(e >= t0) & (e <= t1)]
    if e.size < 10:
        raise SupplyError(f"{name}: lo_i_p has {e.size} edges in {t0 * 1e9:.0f} ... "
                          f"{t1 * 1e9:.0f} ns at vint {vint:.3f} V (the ring does not run)")
    return pm.mean_frequency(e)


def secant(points: list[tuple[float, float]], target: float) -> float:
    (x0, f0), (x1, f1) = points
    if f1 == f0:
        raise SupplyError("the search's two points run at the same frequency")
    x = x1 + (target - f1) * (x1 - x0) / (f1 - f0)
    if not pm.VLO - 0.05 <= x <= pm.VHI + 0.05:
        raise SupplyError(f"800 MHz lies at vint {x:.3f} V, outside vint's range in band {BAND}")
    return x


def find_lock_point(env: dict, folder: Path, pool: ThreadPoolExecutor) -> tuple[float, list, str]:
    c = f"{env['corner']}{env['temp']:g}"
    notes = []
    first = list(zip(FIND_V, pool.map(lambda a: find_frequency(env, folder, f"find_{c}_{a[0]}", a[1], 0),
                                      [("a", FIND_V[0]), ("b", FIND_V[1])])))
    v1 = secant(first, FTARGET)
    pts = [v1 - FIND_DV, v1 + FIND_DV]
    second = list(zip(pts, pool.map(lambda a: find_frequency(env, folder, f"find_{c}_{a[0]}", a[1], 1),
                                    [("c", pts[0]), ("d", pts[1])])))
    v2 = secant(second, FTARGET)
    for (v, f), n in zip(first + second, "abcd"):
        notes.append(f"# find_{c}_{n}: vint {v:.4f} V -> {f / 1e6:.2f} MHz (no ripple)")
    kvi = (second[1][1] - second[0][1]) / (second[1][0] - second[0][0])
    notes.append(f"# lock point: vint {v2:.4f} V in band {BAND} (local slope {kvi / 1e9:.3f} "
                 "GHz/V, vp at rest on vint)")
    return v2, notes, c


def measure(data: dict, vdd: float, name: str) -> tuple[list[str], float | None, str | None]:
    """The ripple run's figures: note lines, the TIE peak-to-peak of lo_i_p (s), and the
    reason why no figure stands (None where it does)."""
    t = data["time"]
    step = sm.largest_step(t, MEAS_FROM, MEAS_TO)
    figs = {}
    for o in OUTPUTS:
        e = pm.crossings(t, data[o], vdd / 2, "rise")
        figs[o] = e[(e >= MEAS_FROM) & (e <= MEAS_TO)]
    e = figs["lo_i_p"]
    f_mean = sm.line_frequency(e)
    pp = sm.tie_pp(e)
    parts = sm.tie_parts(e, F_RIP)
    fwin = sm.window_frequencies(e, MEAS_FROM + np.arange(5) / F_RIP)
    ripple = {n: sm.tone(t, data[p], F_RIP, MEAS_FROM, MEAS_TO)
              for n, p in [("vdd", "vdd"), ("vring", "xosc.vring"), ("vint", "vint"),
                           ("vp", "vp"), ("vret", "vret")]}
    lines = [f"# {name}: vdd from {vdd} V + {V_RIP * 1e3:g} mV peak at {F_RIP / 1e6:g} MHz "
             f"through {R_SUPPLY} ohm (raised over {T_RIP0 * 1e9:.0f} ... {T_RIP1 * 1e9:.0f} ns); "
             f"window {MEAS_FROM * 1e9:.0f} ... {MEAS_TO * 1e9:.0f} ns, {e.size} rising edges of "
             f"lo_i_p at vdd/2, largest step {step * 1e12:.4g} ps in the window (allowed "
             f"{TSTEP * 1e12:.3g} ps)",
             f"# mean frequency (the line removed): {f_mean / 1e6:.3f} MHz; by ripple period: "
             + ", ".join(f"{f / 1e6:.3f}" for f in fwin) + " MHz"]
    for n, r in ripple.items():
        lines.append(f"# {n}: 10 MHz component {r['pk'] * 1e3:.4f} mV peak, peak-to-peak "
                     f"{r['pp'] * 1e3:.3f} mV (switching included), mean {r['mean']:.4f} V, "
                     f"drift over the window {r['drift'] * 1e6:+.1f} uV")
    lines.append(f"# TIE of lo_i_p: {pp * 1e12:.2f} ps pk-pk; its 10 MHz tone "
                 f"{parts['tone_pk'] * 1e12:.2f} ps peak, parabolic part (a drifting frequency) "
                 f"{parts['drift_pp'] * 1e12:.2f} ps, the rest {parts['rest_pp'] * 1e12:.2f} ps "
                 "pk-pk")
    # the tone as a frequency modulation: TIE peak A = df / (2 pi fm f0), so df = 2 pi fm f0 A,
    # and per volt of vdd's own 10 MHz component the ring's sensitivity to vdd (the budget's Ks)
    df = 2 * np.pi * F_RIP * f_mean * parts["tone_pk"]
    lines.append(f"# the tone as frequency modulation: {df / 1e3:.1f} kHz peak, "
                 f"{df / ripple['vdd']['pk'] / 1e6:.1f} MHz/V of vdd's 10 MHz component (the "
                 "budget's Ks, 60 MHz/V)")
    others = []
    for o in OUTPUTS[1:]:
        try:
            others.append(f"{o} {sm.tie_pp(figs[o]) * 1e12:.2f}")
        except pm.MeasureError as exc:
            others.append(f"{o} not measured ({exc})")
    lines.append("# TIE pk-pk of the other outputs (ps): " + ", ".join(others))
    why = None
    if step > TSTEP * (1 + 1e-6):
        why = (f"{name}: a step of {step * 1e12:.4g} ps inside the window, over "
               f"{TSTEP * 1e12:.3g} ps: no figure")
    elif abs(f_mean - FTARGET) > F_TOL:
        why = (f"{name} ran at {f_mean / 1e6:.3f} MHz, not within {F_TOL / 1e6:g} MHz of "
               "800 MHz: no figure")
    elif sm.start_decaying(fwin):
        why = (f"{name} has not settled: its ripple periods' mean frequencies still die away "
               "from the start (" + ", ".join(f"{f / 1e6:.3f}" for f in fwin) + " MHz): no figure")
    return lines, pp, why


def main() -> int:
    t_start = time.time()
    try:
        env = pm.bench_env()
    except pm.MeasureError as exc:
        print(f"supply: {exc}", file=sys.stderr)
        return 2
    folder = env["dir"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    vdd = env["vdd"]
    try:
        source = pm.netlist_source(env["netlist"])
        r = lb.ramp(env, folder)
        env["nodesets"] = ramp_sets(r["state"])
        ramp_note = (f"# ramp_{env['corner']}: pll_core's supply raised from 0 V (ring stopped); "
                     f"{len(env['nodesets'])} nodes of its end state start every run's operating "
                     f"point ({len(r['dropped'])} beyond a rail left out)")
        with ThreadPoolExecutor(max_workers=2) as pool:    # each pair side by side
            vint0, notes, c = find_lock_point(env, folder, pool)
        name = f"supply_{c}"
        data = run(env, folder, name, vint0, True, MEAS_TO + 2e-9, PROBES)
        lines, pp, why = measure(data, vdd, name)
    except (lb.BenchError, pm.MeasureError, SupplyError) as exc:
        print(f"supply: {exc}", file=sys.stderr)
        return 1
    print(f"# supply bench at {env['corner']}, {vdd} V, {env['temp']:g} C ({source}); runs in "
          f"{folder}")
    print("\n".join([ramp_note] + notes + lines))
    print(lb.times_note() + f"; bench {(time.time() - t_start) / 60:.1f} min wall")
    if why:
        print(f"supply: {why}", file=sys.stderr)
        return 1
    print(f"jitter_pp_ps = {pp * 1e12:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
