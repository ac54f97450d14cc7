#!/usr/bin/env python3
"""Random jitter at 800 MHz: an estimate from .noise and the impulse sensitivity function.

ngspice devices are silent in a transient, so no run here gives random jitter by itself. The
oscillator's phase noise is built from two kinds of simulation (Hajimiri and Lee's impulse
sensitivity function, "A General Theory of Phase Noise in Electrical Oscillators"):

  isf_<c>    one transient of the ring in its loop surroundings (bias, vreg, vint_buf,
             ring_vco at the 800 MHz lock point, four buffers with 20 fF, the divider's kit
             buffer on lo_i_p), with KICKS small charge kicks on ring node n1p at phases
             spread over the cycle; the ctl_comp outputs vi_b and vp_b are held at gain_<c>'s
             means by bench sources (against vring), so the kicks see the ring's own ISF
             (their share is K); vi and vpi follow vint and vp through ring_vco's own
             switches, as in the loop. Each kick's phase shift is a step in the run's own
             edges, fitted at once with a smooth background (the ring's slow settling),
             KICK_SKIP periods after each kick (the ring's own recovery) left out.
             Gamma = shift / charge * q_max.
  op_<c>     the surroundings' operating point at vint and vint +- OP_DV: vring - vi_b (the
             level at which gain_<c> holds vi_b) and the vi copy's DC gain d(vi_b)/d(vint).
  gain_<c>   the same surroundings, without kicks, vi_b held against vring (its 20 pF plate
             makes a pole near 3.3 MHz that no short step settles): the ring nodes' levels
             over one cycle (the operating points of the noise runs) and the control nodes'
             means, then small steps on each control node (vi_b's hold; a current into
             vp_b; vint, dvp = vp - vint and the regulator's reference through bench
             sources), each held until the frequency settles: K = df/dV per node. vp rides
             on vint (vint_buf), so K of vint is taken at fixed dvp: the integral path's
             gain, the direct path (through vi) plus vp's ride, plus the vi copy's DC gain
             times K of vi_b; K of vp is Kvp, the slope in dvp at fixed vint.
  ring_<c>   .noise of the ring's own devices at PHASES points of the cycle: ring_core with
             every ring node held at its level at that phase (the held n1p's noise current is
             the kicked node's source) and its control nodes held at theirs.
  ctl_<c>    .noise of the control nodes (vi_b, vp_b, vring, vp) with bias, vreg, ring_vco
             (ring nodes held), vint_buf on vint and cp_prop's Rp||Cp returning to its output
             vret, each device's share by name.
  pump_<c>   .noise of both pumps' output currents with up and dn on (the reset pulse, a duty
             of T_RESET / Tref), vp held on vret (dvp = 0, its rest in lock).

vp rests on vint: cp_prop's Rp||Cp returns to vret, vint_buf's unity-gain copy of vint, as in
pll_loop. Every deck that holds cp_prop or ring_vco holds vint_buf, its input on the bench's
vint (cint's place), and vp is vret plus the bench's own small waves (a 0 V source between
them), so vint_buf's output noise reaches vp as in the loop.

Sources, each turned into the oscillator's phase noise and shaped by the closed loop:
  ring:            8 nodes x Gamma(phase) with the noise at that phase (white: mean of
                   Gamma^2 S_i; flicker: (mean of Gamma sqrt(S_i))^2), over (2 pi f q_max)^2;
  control nodes:   K^2 S_v / f^2 (ctl_comp copies, vreg, bias, vint_buf, Rp and the pumps);
                   vint_buf sits in series with Rp||Cp's return, so its output noise appears
                   on vp directly and acts through Kvp; the bias reaches the ring through
                   vref_reg (vring) and the pumps' bias currents, and no longer through vp
                   (its vmid only presets vint for the band search, an open switch in lock);
  these are the oscillator's own: x |1 / (1 + G)|^2;
  PFD, divider:    white edge jitter per comparison (kT/C at each switching node over the
                   edge's slope, see EDGE_*), reference: a stated crystal-oscillator profile
                   (REF_PROFILE); these enter at the detector: x N^2 |G / (1 + G)|^2.
Integrated from F_LO to F_HI: jitter = sqrt(integral of S_phi) / (2 pi f0).

The loop G comes from `loop` (model.linear.LoopValues, the fitted loop at 800 MHz: Kvp the
slope in vp - vint, Kvi the slope in vint at fixed vp - vint) through model.linear.open_loop.
Without one (`python3 benches/jitter.py`), the loop is built from the gains this run measures
and the loop values of docs/loop.md, with Ip trimmed for a 1.9 MHz -3 dB bandwidth (the gain
trim's aim). The ring starts from a running (differential) state with ring_on high from the
start: its standby start is the wake bench's subject.

Runs named in the comments below as "vp at vmid" predate vint_buf's wiring: vp rested at the
bias's vmid (0.9 V) through a 0 V bench source.
"""
from __future__ import annotations

import argparse
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from functools import lru_cache
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pllmeas as pm  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

BACKGROUND_NICE = 10       # as benches/loop.py's: the runs' priority where no chain waits for them
NICE = [BACKGROUND_NICE]   # the runs' priority: the model bench sets the normal one (0), since in a
                           # sign-off run the jitter's chain of runs is the last to end
KB = 1.380649e-23
F0 = 800e6                 # output frequency of the row (N = 16)
FREF = 50e6
NDIV = 16
F_LO, F_HI = 10e3, 25e6    # integration band of the row
BAND = 0                   # band of the 800 MHz lock point at tt (docs/runs/lock_tt.txt)
VINT_TT = 1.022            # the CLI's default vint (the model bench passes its fitted lock
                           # point): 800 MHz at tt with vp on vint, estimated from 828.0 MHz at
                           # vint 1.0448 V and K of vint 1239 MHz/V (run gain_tt of this bench,
                           # schematic with the extracted ring core, build/dev/jitter/tt/run)
VLO, VINT_HI = pm.VLO, pm.VHI   # vint's usable range (pllmeas)
KICKS = 20                 # charge kicks in isf_<c> (20 .. 50; the run time at tt)
KICK_Q = 5e-15             # charge of a kick (C): a few % of q_max, phase shifts of ps;
                           # small-signal: half the charge gave Gamma rms 1.48 and dc 0.97
                           # against 1.41 and 0.87 (runs isf_half and isf_tt, tt, vint
                           # 1.004 V, vp at vmid, the same kick phases, build/jitter2/lin and
                           # tt/first)
KICK_W = 20e-12            # kick length (triangle)
KICK_GAP = 12              # cycles between kicks: KICK_SKIP after each kick, then clean edges
KICK_SKIP = 8.0            # periods after a kick left out of the edge fit: the ring's own
                           # recovery from a kick (its cells' common modes) shortens the next
                           # periods by up to 7 ps, decaying by about 0.65 a cycle; the fit
                           # missed by 295 fs skipping 2.5 periods, 111 fs skipping 4.5,
                           # 33 fs skipping 6.5 (run held3, tt, vint 1.004 V, vp at vmid,
                           # build/jitter2)
KNOT_KICKS = 2             # kick spacings between the knots of the edges' smooth background
RESIDUAL_MAX = 1e-4        # largest rms misfit of the edge fit, of a period (125 fs at 800 MHz;
                           # 55 fs at tt with the ring's control nodes stiff)
OP_DV = 10e-3              # op_<c>: vint +- 10 mV for the vi copy's DC gain
T_SETTLE = 45e-9           # the ring starts at 0; vring rings for some tens of ns
PHASES = 16                # operating points of the ring's noise over one cycle
TMAX = 10e-12              # largest time step of the transients: 125 a cycle
T_RESET = 200e-12          # PFD reset pulse: up and dn both on (architecture: 150 .. 250 ps)
DVP_REST = 0.0             # vp - vint at rest in lock: Rp||Cp carries no current between the
                           # pulses (the pumps' noise run holds vp there)
NOISE_F = np.logspace(3, 8, 11)   # .noise frequencies (Hz): 1 kHz .. 100 MHz, 2 a decade
STEPS = [  # control-node steps of gain_<c>: (name, node, kind, first level, second level)
    # vi_b: a step of its hold (gain_<c> holds vi_b against vring, see gain_deck); a current
    # into vi_b, as on vp_b, does not settle: 2 uA into its 20 pF (cfw = 100) ramped vi_b by
    # 1.3 mV in 20 ns and the frequency's half-windows differed by 40 % of the step (run
    # gain_tt, build/jitter2/d1, tt, vint 1.004 V, vp at vmid)
    ("vi_b", "vib", "v", 5e-3, -5e-3), ("vp_b", "vpb", "i", 2e-6, -2e-6),
    # vring: the regulator's reference steps by +-6 mV (vring by about +-10 mV): a load step
    # moves vring by under a millivolt and leaves a recovery tail of tens of ns
    ("vring", "vrefi", "v", 6e-3, -6e-3),
    # vint: its bench source; vp rides on it through vint_buf (K at fixed dvp). vp: dvp, the
    # bench source between vret and vp (K at fixed vint, Kvp)
    ("vint", "vint", "v", 10e-3, -10e-3), ("vp", "vp", "v", 10e-3, -10e-3)]
T_STEP = 20e-9             # each step segment (up, then down); its last T_MEAS are measured
T_MEAS = 10e-9
SETTLE_FRACTION = 0.05     # the two halves of a step's measured window agree to 5 % of the step
# edge jitter of the PFD and the divider: kT/C of each switching node over the edge's slope,
# summed over the stages that an edge passes; first-order estimate, not simulated
EDGE_C = 10e-15            # switching node (kit cells and the PFD's gates, wire included)
EDGE_SLOPE = 1.8 / 80e-12  # a 1.8 V edge in about 80 ps
EDGE_STAGES = {"pfd": 6, "divider": 4}  # reference buffer and the PFD's flip-flop and reset
                                        # gates; the divider's kit buffer and retiming flop
# stated reference profile: a 50 MHz crystal oscillator, L(f) in dBc/Hz (log-interpolated)
REF_PROFILE = [(1e3, -135.0), (1e4, -148.0), (1e5, -155.0), (1e6, -160.0), (1e8, -160.0)]
PARENTS = ["ring_vco"]
# a snapshot of the running ring (cells 0 .. 2 agree, cell 3 about to switch): the start
START_LEVELS = [0.0, 1.45, 0.0, 1.45, 0.0, 1.45, 1.45, 0.0]
OUTPUTS = ["lo_i_p", "lo_q_p", "lo_i_n", "lo_q_n"]
RING = ["n0p", "n0n", "n1p", "n1n", "n2p", "n2n", "n3p", "n3n"]
# gain_<c>'s probes: the ring nodes, the control nodes and vret (vp's rest, vint_buf's output)
GAIN_NAMES = RING + ["vi", "vib", "vpi", "vpb", "vring", "vret"]
# loop values of docs/loop.md (tt), used with the measured gains when no fitted loop is given
TRIM_BW = 1.9e6            # the gain trim's aim for the -3 dB bandwidth (architecture)
# (Ii set for Kvi with vp at vmid: with vp on vint the integral path's gain is Kvi + Kvp)
LOOP_TT = {"ip": 64e-6, "ii": 4.0e-6, "rp": 5.6e3, "cp": 3.75e-12, "cint": 40e-12}
# the table's sources, in its order: the oscillator's own (CONTROL_SOURCES after the ring),
# then those that enter at the detector
CONTROL_SOURCES = ["ctl_comp vi copy", "ctl_comp vp copy", "pumps (Rp, cp_prop, cp_int)",
                   "bias", "vint_buf", "vreg"]
SOURCES = ["ring"] + CONTROL_SOURCES + ["divider", "PFD", "reference"]


class JitterError(RuntimeError):
    """A run that failed or a figure that cannot be measured: never a number."""


# ---------------------------------------------------------------- running ngspice

def run_ngspice(folder: Path, name: str, text: str) -> str:
    """Runs one deck to its end. No wall-clock limit of its own: a run's length is set by its
    deck (steps and stop time), and the sign-off bench's own limit bounds the whole bench (a
    1200 s limit here ended gain_tt beside a busy CI run of commit ac78258, so the jitter went
    unprinted)."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    try:
        # at NICE's priority (the background by default; the model bench sets the normal one)
        nice = NICE[0]
        res = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                             text=True, preexec_fn=(lambda: os.nice(nice)) if nice else None)
    except FileNotFoundError as exc:
        raise JitterError("ngspice is not on PATH") from exc
    log = res.stdout + res.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [ln for ln in log.splitlines() if ln.lower().startswith("error")
           or any(w in ln.lower() for w in ("fatal", "timestep too small", "aborted",
                                             "singular matrix"))]
    if res.returncode != 0 or bad:
        raise JitterError(f"{name}: ngspice failed (exit {res.returncode}): "
                          f"{' | '.join(bad[:3])}")
    return log


def head(env: dict) -> str:
    parents = Path(env.get("parents", ROOT / "analog"))
    lines = [f".include {env['header']}", f".include {env['netlist']}"]
    lines += [f".include {parents}/{p}.spice" for p in PARENTS]
    return "\n".join(lines)


def pwl(points) -> str:
    return "pwl(" + " ".join(f"{t:.9g} {v:.9g}" for t, v in points) + ")"


def probe_ring_vco(env: dict) -> str:
    """ring_vco exactly as netlisted, renamed ring_vco_probe, with its internal control nodes
    vi, vi_b, vpi, vp_b appended to the ports, so that a bench can push a small current into
    them or read their noise (ngspice cannot reach a subcircuit's inner node)."""
    parents = Path(env.get("parents", ROOT / "analog"))
    text = (parents / "ring_vco.spice").read_text()
    m = re.search(r"^\.subckt\s+ring_vco\s+([^\n]*)\n(.*?)^\.ends\s+ring_vco\b", text,
                  re.M | re.S)
    if not m:
        raise JitterError("ring_vco.spice: no .subckt ring_vco ... .ends ring_vco block")
    ports = m.group(1).split()
    for node in ("vi", "vi_b", "vpi", "vp_b"):
        if node in ports:
            raise JitterError(f"ring_vco: {node} is already a port")
    # only the ring_vco block: its helper cells come from ring_vco.spice itself
    return (".subckt ring_vco_probe " + " ".join(ports + ["vi", "vi_b", "vpi", "vp_b"]) + "\n"
            + m.group(2) + ".ends ring_vco_probe")


def surroundings(env: dict, vint: float, kicks: str = "",
                 extra: list[str] | None = None) -> list[str]:
    """The ring as it sits in the loop at the lock point: bias, vreg, ring_vco (probe copy)
    in band BAND, vint from the bench (cint's place) into ring_vco and into vint_buf, vp on
    vint_buf's output vret (Rp||Cp's return in the loop) through a 0 V bench source, the four
    buffers with 20 fF, the divider's kit buffer on lo_i_p; logic codes through kit buffers."""
    v = env["vdd"]
    body = [head(env), probe_ring_vco(env),
            "Vdd vdd 0 {vdd}", "Vddl vddl 0 {vdd}",
            "xbias vdd 0 en ibp ibi vmid vcal_lo vcal_hi vref_reg bias",
            "* the regulator's reference through a 0 V bench source (gain_<c> steps it)",
            "Vrs vrefi vref_reg 0",
            "xvreg vdd 0 en ring_on vrefi vring vreg",
            "* the pumps' bias inputs: about 10 uA into each pump's NMOS diode",
            "Rbp ibp 0 100k", "Rbi ibi 0 100k",
            "Ven en_s 0 {vdd}", "xben en_s 0 0 vddl vddl en sky130_fd_sc_hd__buf_2",
            "* ring_on high from the start, the ring nodes set to a running (differential)",
            "* state for the operating point: this bench does not depend on the wake (with",
            "* vi held at vint in standby, commit 34c9f4f, the parked ring settled into a",
            "* common-mode state at vint 0.97 V and never started)",
            "Vron ron_s 0 {vdd}",
            "xbron ron_s 0 0 vddl vddl ring_on sky130_fd_sc_hd__buf_2",
            "Vlo s_lo 0 0", "xblo s_lo 0 0 vddl vddl code_lo sky130_fd_sc_hd__buf_2",
            f"Vint vint 0 {vint:.6f}",
            "* vp rests on vint: vret, vint_buf's copy of vint (on with the bias), plus a 0 V",
            "* bench source (the dvp steps of gain_<c> move it)",
            "xvbuf vdd 0 en vint vret vint_buf",
            "Vvp vp vret 0",
            "xvco vdd 0 vring ring_on vint vp " + " ".join(
                ["code_lo" if (BAND >> k) & 1 == 0 else "code_hi" for k in range(3)])
            + " " + " ".join(RING) + " vint vi vib vpi vpb ring_vco_probe",
            "xbip vdd 0 vring n0p n0n ring_on lo_i_p buf_cml2cmos",
            "xbqp vdd 0 vring n2p n2n ring_on lo_q_p buf_cml2cmos",
            "xbin vdd 0 vring n0n n0p ring_on lo_i_n buf_cml2cmos",
            "xbqn vdd 0 vring n2n n2p ring_on lo_q_n buf_cml2cmos",
            "xdclk lo_i_p 0 0 vdd vdd dclk sky130_fd_sc_hd__buf_2"]
    if BAND:
        body += ["Vhi s_hi 0 {vdd}", "xbhi s_hi 0 0 vddl vddl code_hi sky130_fd_sc_hd__buf_2"]
    body += [f"C{o} {o} 0 20f" for o in OUTPUTS]
    body += [f".nodeset v(vring)=1.45 v(xvreg.fb)=0.785 v(vmid)=0.9 v(vret)={vint:.6f}",
             ".ic " + " ".join(f"v({n})={lv}" for n, lv in zip(RING, START_LEVELS))]
    if kicks:
        body.append(kicks)
    body += extra or []
    return body


def kick_times(t0: float, period: float, n: int = KICKS, gap: int = KICK_GAP) -> np.ndarray:
    """Kick k at t0 + k (gap + 1/n) periods: the phase walks once over the cycle."""
    k = np.arange(n)
    return t0 + k * (gap + 1.0 / n) * period


def kick_source(node: str, times, q: float = KICK_Q, width: float = KICK_W) -> str:
    """Triangular current pulses of charge q into node, each centred on its time."""
    peak = 2 * q / width
    pts = [(0.0, 0.0)]
    for t in times:
        pts += [(t - width / 2, 0.0), (t, peak), (t + width / 2, 0.0)]
    return f"Ikick 0 {node} " + pwl(pts)


HELD = ("vib", "vpb", "vring")   # isf_<c>: vi_b and vp_b held by bench sources (against vring)


def op_deck(env: dict, name: str, vint: float) -> str:
    """The surroundings' operating point (no hold), at vint and at vint +- OP_DV: vring - vi_b
    (the level at which gain_<c> and isf_<c> hold vi_b) and its slope against vint (the vi
    copy's DC gain, for the DC gain of vint)."""
    body = [f"{name}: operating point of the surroundings, vi_b free"]
    body += surroundings(env, vint)
    body += [".control"]
    for k, dv in enumerate((0.0, OP_DV, -OP_DV)):
        body += [f"alter Vint dc = {vint + dv:.6f}", "op", f"echo @@ op {k}",
                 "print v(vring)-v(vib) v(vring)-v(vpb)", "destroy all"]
    body += ["quit", ".endc", ".end"]
    return "\n".join(body) + "\n"


def parse_op_log(log: str) -> dict:
    """op_<c>'s three blocks: {"vib": vring - vi_b at vint, "vpb": vring - vp_b at vint,
    "a_ci": d(vi_b)/d(vint) at DC}. A missing block or figure fails."""
    vals = {}
    cur = None
    for ln in log.splitlines():
        m = re.match(r"^@@ op (\d)$", ln.strip())
        if m:
            cur = int(m.group(1))
            continue
        m = re.match(r"^v\(vring\)-v\((vib|vpb)\)\s*=\s*" + _NUM + r"\s*$", ln.strip())
        if m and cur is not None:
            vals[(cur, m.group(1))] = float(m.group(2))
    need = [(k, n) for k in range(3) for n in ("vib", "vpb")]
    missing = [f"{n} at point {k}" for k, n in need if (k, n) not in vals]
    if missing:
        raise JitterError("op log: no " + ", ".join(missing))
    # vring - vi_b falls as vi_b rises: d(vi_b)/d(vint) = -(its slope)
    a_ci = -(vals[(1, "vib")] - vals[(2, "vib")]) / (2 * OP_DV)
    return {"vib": vals[(0, "vib")], "vpb": vals[(0, "vpb")], "a_ci": a_ci}


def isf_deck(env: dict, name: str, vint: float, times, held: dict) -> str:
    """The kicks' run. The ctl_comp outputs vi_b and vp_b are held by bench sources at their
    running means (held: from gain_<c>'s base segment, with vring's): a kick then measures the
    ring's own ISF, and those nodes' share is their gain K. Without the holds a 5 fC kick on
    n1p also moved the control network (the period changed by up to 1.9 ps for about 8
    cycles, tt, vp at vmid), so the edges between kicks did not run free.
    vi and vpi are NOT held: they reach vint and vp (vint_buf's vret plus the 0 V bench
    source) through the ring_vco's own switches (a T-switch of two 2/0.15 gates, the 2/0.15
    vp gate), as in the loop, fast nodes (about 0.3 ns). Figures of these runs with vp at
    vmid: held stiff, they changed the ring's waveform and made it slow (the ring_vco
    before its two-phase wake, large TGs' PMOS gates on vi_b itself, ran free with them held:
    edge-fit misfit 23 fs, run isf_tt, build/jitter/tt_head): its cells' common modes split
    into an alternate pattern (cells 1 and 3 up by 35 mV, 0 and 2 down by 35 mV) with a time
    constant of about 35 ns, and the period moved by 3.4 ps between 30 and 140 ns (run
    held2, no kicks, tt, vint 1.004 V, build/jitter2/probe); with only vi_b and vp_b held
    the period was within 0.3 ps from 10 ns to the first kick at 45 ns (run held3), and with
    nothing held it moved 0.1 ps from 10 to 280 ns (run free, 817.6 MHz). The ring's own
    recovery after a kick lasts some 8 cycles: see KICK_SKIP."""
    t_stop = float(times[-1]) + (KICK_GAP + 1) / F0
    body = [f"{name}: ring at the lock point with {len(times)} charge kicks on n1p"]
    # vi_b and vp_b against vring, as ctl_comp holds them (the complement follows vring): a
    # grounded hold let the regulator's start-up tail reach the ring through the PMOS gates
    # (the period still moved by 4 ps at 45 ns, tt, vp at vmid)
    holds = [f"Vhold_{n} vring {n} {held['vring'] - held[n]:.6f}" for n in ("vib", "vpb")]
    body += surroundings(env, vint, kick_source("n1p", times), extra=holds)
    body += [".options method=trap", ".control", f"tran 5p {t_stop:.6g} 0 {TMAX:.3g}",
             f"wrdata {name}.txt v(n2p) v(n2n)", "quit", ".endc", ".end"]
    return "\n".join(body) + "\n"


def step_schedule(t0: float = T_SETTLE):
    """Segments of gain_<c>: a base segment, then for each control node its first and its
    second level. Returns [(name, node, kind, level, order, t_start, t_end)] with order 1 for
    the first level and -1 for the second. A step that changes the ring's current waits for
    the regulator's recovery: 1.5 x T_STEP for vint (vp follows it through vint_buf) and vp,
    2 x for vring."""
    segs = [("base", "", "", 0.0, 0, t0, t0 + T_STEP)]
    t = t0 + T_STEP
    for name, node, kind, first, second in STEPS:
        length = {"vring": 2.0, "vint": 1.5, "vp": 1.5}.get(name, 1.0) * T_STEP
        for order, level in ((1, first), (-1, second)):
            segs.append((name, node, kind, level, order, t, t + length))
            t += length
    return segs


def gain_deck(env: dict, name: str, vint: float, vib_hold: float) -> str:
    """Unkicked cycles, then the control-node steps. vi_b is held against vring at vib_hold
    (vring - vi_b at the operating point, op_<c>) through a bench source, with its step in
    series: its 20 pF plate (cfw = 100) and ctl_comp's output resistance make a pole near
    3.3 MHz that no 20 ns step settles. With vi_b held, the vint step measures the direct
    path (vi, through the T-switch) with vp riding on vint (vint_buf's vret, the dvp source
    at 0; vpi and the vp copy vp_b follow) at fixed dvp; estimate adds the vi copy's share at
    DC. The vp step is a step of dvp: the source between vret and vp, vint fixed (Kvp)."""
    segs = step_schedule()
    ramp = 1e-9
    t_end = segs[-1][6]
    waves, extra = {}, []
    for _, node, kind, _, _ in STEPS:
        own = [sg for sg in segs[1:] if sg[1] == node]      # its two segments, in a row
        pts, level = [(0.0, 0.0)], 0.0
        for _, _, _, value, _, ta, tb in own:
            pts += [(ta, level), (ta + ramp, value)]
            level = value
        pts += [(own[-1][6], level), (own[-1][6] + ramp, 0.0)]
        waves[node] = pts
        if kind == "i":
            extra.append(f"Istep_{node} 0 {node} " + pwl(pts))
    extra += [f"Vhold_vib vring vibh {vib_hold:.6f}", "Vstep_vib vib vibh " + pwl(waves["vib"])]
    body = [f"{name}: ring at the lock point, unkicked cycles, then control-node steps"]
    body += surroundings(env, vint, extra=extra)
    sources = {"Vint ": "Vint vint 0 " + pwl([(t, vint + v) for t, v in waves["vint"]]),
               "Vvp ": "Vvp vp vret " + pwl(waves["vp"]),
               "Vrs ": "Vrs vrefi vref_reg " + pwl(waves["vrefi"])}
    body = [next((w for key, w in sources.items() if ln.startswith(key)), ln) for ln in body]
    probes = " ".join(f"v({n})" for n in GAIN_NAMES)
    body += [".options method=trap", ".control", f"tran 5p {t_end:.6g} 0 {TMAX:.3g}",
             f"wrdata {name}.txt {probes}", "quit", ".endc", ".end"]
    return "\n".join(body) + "\n"


# ---------------------------------------------------------------- waveform measurements

def ring_edges(data: dict) -> np.ndarray:
    """Rising zero crossings of the differential ring node n2p - n2n (the oscillator's
    reference edge for every phase in this bench)."""
    for k in ("n2p", "n2n"):
        if k not in data:
            raise JitterError(f"ring waveform: no {k}")
    e = pm.crossings(data["time"], data["n2p"] - data["n2n"], 0.0, "rise")
    if e.size < 8:
        raise JitterError(f"ring waveform: only {e.size} edges (the ring did not run)")
    return e


def fit_line(index, times):
    """Least-squares edge line t = a + T * index; returns (a, T, rms residual)."""
    i = np.asarray(index, dtype=float)
    t = np.asarray(times, dtype=float)
    if i.size < 3 or i.size != t.size:
        raise JitterError(f"edge fit: needs at least 3 edges, got {i.size}")
    A = np.column_stack([np.ones_like(i), i])
    (a, T), *_ = np.linalg.lstsq(A, t, rcond=None)
    res = t - (a + T * i)
    return float(a), float(T), float(np.sqrt(np.mean(res ** 2)))


def kick_response(edges, kicks, skip: float = KICK_SKIP, guard: float = 0.3):
    """Phase shift of each kick, from the run's own edges.

    The edge times are fitted at once by a smooth background (a cubic spline in time, knots
    every KNOT_KICKS kick spacings: the ring's slow settling) plus one step at each kick;
    edges from `guard` periods before to `skip` periods after a kick (its transient) stay
    out of the fit. A kick's step is its shift: later edges after it, a phase lag. Returns
    (x, dphi, residual): x = the kick's place in the cycle, 0 .. 1, counted from the
    reference edge before it; dphi in radians (positive: the edges came earlier, the phase
    advanced); residual = the fit's rms misfit (s). A misfit over RESIDUAL_MAX of a period
    fails: the edges between kicks do not follow a smooth background (a slow node that each
    kick moves)."""
    e = np.asarray(edges, dtype=float)
    k = np.asarray(kicks, dtype=float)
    if e.size < 8 or k.size < 1:
        raise JitterError("kick response: too few edges or kicks")
    if np.any(np.diff(e) <= 0) or np.any(np.diff(k) <= 0):
        raise JitterError("kick response: edges or kicks not in time order")
    period = float(np.median(np.diff(e)))
    gap = float(np.median(np.diff(k))) if k.size > 1 else 10 * period
    lo, hi = k[0] - gap, k[-1] + gap
    use = (e > lo) & (e < hi)
    for tk in k:
        use &= ~((e > tk - guard * period) & (e < tk + skip * period))
    for j in range(k.size + 1):           # every stretch between kicks needs its own edges
        a = k[j - 1] if j else lo
        b = k[j] if j < k.size else hi
        if np.count_nonzero(use & (e > a) & (e < b)) < 3:
            raise JitterError(f"kick response: fewer than 3 clean edges between "
                              f"{a * 1e9:.2f} and {b * 1e9:.2f} ns")
    idx = np.arange(e.size, dtype=float)
    tn = (e - lo) / (hi - lo)                          # 0 .. 1 over the span
    knots = np.arange(1, int((hi - lo) / (KNOT_KICKS * gap))) * KNOT_KICKS * gap / (hi - lo)
    cols = [np.ones_like(tn), idx, tn ** 2, tn ** 3]
    cols += [np.clip(tn - kn, 0, None) ** 3 for kn in knots]
    cols += [(e > tk).astype(float) for tk in k]
    A = np.column_stack(cols)[use]
    # scale the columns: the index column is large, the others are of order 1
    scale = np.maximum(np.abs(A).max(axis=0), 1e-30)
    coef, *_ = np.linalg.lstsq(A / scale, e[use], rcond=None)
    coef = coef / scale
    resid = e[use] - A @ coef
    rms = float(np.sqrt(np.mean(resid ** 2)))
    if rms > RESIDUAL_MAX * period:
        raise JitterError(f"kick response: the edges miss their fit by {rms * 1e15:.0f} fs rms "
                          f"(over {RESIDUAL_MAX * period * 1e15:.0f} fs): the ring does not run "
                          "free between kicks (a slow node that each kick moves)")
    steps = coef[-k.size:]
    x = []
    for tk in k:
        before = e[e < tk]
        if before.size < 4:
            raise JitterError("kick response: a kick before the ring's first edges")
        t_local = float(np.median(np.diff(before[-4:])))
        x.append(((tk - before[-1]) / t_local) % 1.0)
    return np.array(x), -2 * math.pi * steps / period, rms


def isf_table(x, dphi, q: float, qmax: float, points: int = PHASES):
    """Gamma on `points` equally spaced phases (periodic linear interpolation of the kicks,
    sorted by phase), normalised by q_max: Gamma = dphi * q_max / q."""
    x = np.asarray(x, dtype=float)
    g = np.asarray(dphi, dtype=float) / q * qmax
    if x.size < 8:
        raise JitterError(f"ISF: needs at least 8 kicks, got {x.size}")
    o = np.argsort(x)
    xs, gs = x[o], g[o]
    grid = np.arange(points) / points
    return grid, np.interp(grid, xs, gs, period=1.0)


def segment_gains(data: dict, edges, segs, t_meas: float = T_MEAS) -> dict:
    """K = df/dV of each stepped control node: frequency and the node's mean voltage over the
    last t_meas of its up and down segments. Nodes: the probe names of STEPS."""
    e = np.asarray(edges, dtype=float)
    t = data["time"]
    probe = {"vib": "vib", "vpb": "vpb", "vrefi": "vring", "vint": "vi", "vp": "vpi"}
    out, halves = {}, {}
    for name, node, kind, level, sign, ta, tb in segs:
        if not node:
            continue
        lo = tb - t_meas
        sel = (e >= lo) & (e <= tb)
        if np.count_nonzero(sel) < 6:
            raise JitterError(f"gain: segment {name} at {level:g} holds "
                              f"{np.count_nonzero(sel)} edges")
        f = pm.mean_frequency(e[sel])
        mid = lo + t_meas / 2
        halves.setdefault(name, []).append(
            abs(pm.mean_frequency(e[sel & (e >= mid)]) - pm.mean_frequency(e[sel & (e <= mid)])))
        m = (t >= lo) & (t <= tb)
        v = float(np.trapezoid(data[probe[node]][m], t[m]) / (t[m][-1] - t[m][0]))
        out.setdefault(name, {})[sign] = (f, v)
    k = {}
    for name, pair in out.items():
        (f1, v1), (f0, v0) = pair[1], pair[-1]
        if abs(v1 - v0) < 1e-4:
            raise JitterError(f"gain: the step on {name} moved it by {abs(v1 - v0) * 1e3:.3f} mV")
        if max(halves[name]) > SETTLE_FRACTION * abs(f1 - f0):
            raise JitterError(f"gain: the frequency after the step on {name} has not settled "
                              f"(its two half-windows differ by {max(halves[name]) / 1e3:.0f} kHz, "
                              f"the step moved it {abs(f1 - f0) / 1e3:.0f} kHz): a slow node")
        k[name] = (f1 - f0) / (v1 - v0)
    return k


def levels_at_phases(data: dict, edges, t0: float, t1: float, points: int = PHASES,
                     names=None) -> list[dict]:
    """Node levels at `points` phases of the last full cycle inside [t0, t1] (phase 0 at the
    reference edge), for the frozen operating points of the noise runs."""
    e = np.asarray(edges, dtype=float)
    e = e[(e >= t0) & (e <= t1)]
    if e.size < 2:
        raise JitterError("levels: no full cycle in the base segment")
    a, b = e[-2], e[-1]
    names = names or [k for k in data if k != "time"]
    out = []
    for p in range(points):
        tp = a + (b - a) * p / points
        out.append({n: float(np.interp(tp, data["time"], data[n])) for n in names})
    return out


# ---------------------------------------------------------------- .noise at frozen points

NOISE_EPS = 1e-3           # each .noise point integrates over [f, f (1 + NOISE_EPS)]


def noise_commands(out: str, src: str, tag: str) -> list[str]:
    """One narrow-band .noise per frequency; each prints every generator's share."""
    cmds = []
    for k, f in enumerate(NOISE_F):
        cmds += [f"echo @@ {tag} {k}",
                 f"noise {out} {src} lin 2 {f:.6g} {f * (1 + NOISE_EPS):.9g} 1",
                 "print all", "destroy all"]
    return cmds


def ring_noise_deck(env: dict, name: str, levels: list[dict]) -> str:
    """ring_core with every ring node and control node held by a bench source at its level
    at each phase (alter); the current of n1p's source, read through a 1 ohm current-
    controlled probe, is n1p's noise current; an .ac at f0 gives n1p's capacitance."""
    first = levels[0]
    body = [f"{name}: the ring's own noise at {len(levels)} phases", head(env),
            "Vddl vddl 0 {vdd}", "Vlo s_lo 0 0",
            "xblo s_lo 0 0 vddl vddl code_lo sky130_fd_sc_hd__buf_2",
            "xcore vring 0 vi vib vpi vpb code_lo code_lo code_lo " + " ".join(RING) + " ring_core"]
    body += [f"V{n} {n} 0 dc {first[n]:.6f}" + (" ac 1" if n == "n1p" else "")
             for n in RING + ["vring", "vi", "vib", "vpi", "vpb"]]
    body += ["* noiseless probe: v(pr) = the current out of n1p's source (1 V per A)",
             "Hpr pr 0 Vn1p 1", ".control"]
    for p, lv in enumerate(levels):
        body += [f"alter V{n} dc = {lv[n]:.6f}"
                 for n in RING + ["vring", "vi", "vib", "vpi", "vpb"]]
        body += [f"echo @@ cap {p}", f"ac lin 1 {F0:.6g} {F0:.6g}",
                 f"print imag(i(Vn1p))/{2 * math.pi * F0:.9g}", "destroy all"]
        body += noise_commands("v(pr)", "Vn1p", f"ring {p}")
    body += ["quit", ".endc", ".end"]
    return "\n".join(body) + "\n"


_NUM = r"([-+]?\d[\d.]*(?:[eE][-+]?\d+)?)"


def parse_noise_log(log: str) -> dict:
    """Blocks of a noise deck's log, keyed by their '@@ tag k' marker: for a .noise block
    {"total": V/sqrt(Hz)-integrated rms, "dev": {device: (total, flicker)}}; for a
    capacitance block the value printed. A block with no figure fails."""
    blocks, cur = {}, None
    for ln in log.splitlines():
        m = re.match(r"^@@ (.+)$", ln.strip())
        if m:
            cur = m.group(1).strip()
            blocks[cur] = []
            continue
        if cur is not None:
            blocks[cur].append(ln)
    out = {}
    for tag, lines in blocks.items():
        if tag.startswith("cap"):
            vals = [float(m.group(1)) for ln in lines
                    if (m := re.match(r"^\S+\s*=\s*" + _NUM + r"\s*$", ln.strip()))]
            if len(vals) != 1:
                raise JitterError(f"noise log: block {tag!r} holds no capacitance")
            out[tag] = vals[0]
            continue
        vals = {}
        for ln in lines:
            m = re.match(r"^onoise_total(\S*)\s*=\s*" + _NUM + r"\s*$", ln.strip())
            if m:
                vals[m.group(1).lstrip("._")] = float(m.group(2))
        if "" not in vals:
            raise JitterError(f"noise log: block {tag!r} holds no onoise_total")
        # a device's total has components named total.part (MOS) or total_part (resistor)
        dev = {}
        for n in vals:
            for cut in (n.rfind("."), n.rfind("_")):
                parent = n[:cut] if cut > 0 else ""
                if parent and parent in vals:
                    t, fl = dev.get(parent, (vals[parent], 0.0))
                    dev[parent] = (t, vals[n] if n.endswith("1overf") else fl)
        out[tag] = {"total": vals[""], "dev": dev}
    return out


def density(total: float, f: float) -> float:
    """Power density (unit^2/Hz) from a narrow band's integrated rms."""
    return total ** 2 / (f * NOISE_EPS)


@lru_cache(maxsize=None)
def device_path(name: str) -> str:
    """'m.xvco.xci.xmn.msky130_fd_pr__nfet_01v8_lvt' -> 'xvco.xci.xmn' (hierarchy only)."""
    parts = name.split(".")
    if len(parts) > 1 and len(parts[0]) == 1:
        parts = parts[1:]
    if parts and re.match(r"^[mr]sky130|^rend|^msky", parts[-1]):
        parts = parts[:-1]
    return ".".join(parts)


def trim_code() -> int:
    try:
        from model.cal import NOMINAL_CODE
    except ImportError as exc:
        raise JitterError("model/cal.py (NOMINAL_CODE) is missing") from exc
    return int(NOMINAL_CODE)


def code_pins(code: int) -> dict:
    return {f"t{k}": ("code_hi" if (code >> k) & 1 else "code_lo") for k in range(4)}


def ctl_noise_deck(env: dict, name: str, vint: float, lv: dict) -> str:
    """Control-node noise: bias, vreg, ring_vco (probe copy, ring nodes held at their levels
    at one phase), vint_buf on vint (on with the bias), cp_prop parked between its pulses
    (en = 1, up = dn = 0: vp on Rp||Cp to vint_buf's vret), vint from the bench (cint's
    place). Outputs vi_b, vp_b, vring and vp: vp carries Rp's and the parked pump's noise and
    vint_buf's output noise (in series with Rp||Cp's return); the bias's vmid drives nothing
    here (in the loop it only presets vint, cint's preset switch open in lock)."""
    t = code_pins(trim_code())
    body = [f"{name}: noise on the oscillator's control nodes", head(env), probe_ring_vco(env),
            "Vdd vdd 0 {vdd}", "Vddl vddl 0 {vdd}",
            "Vhi s_hi 0 {vdd}", "xbhi s_hi 0 0 vddl vddl code_hi sky130_fd_sc_hd__buf_2",
            "Vlo s_lo 0 0", "xblo s_lo 0 0 vddl vddl code_lo sky130_fd_sc_hd__buf_2",
            "xbias vdd 0 code_hi ibp ibi vmid vcal_lo vcal_hi vref_reg bias",
            "xvreg vdd 0 code_hi code_hi vref_reg vring vreg",
            "Rbi ibi 0 100k",
            f"xcpp vdd 0 code_lo code_hi code_lo code_hi code_hi code_lo code_lo "
            f"{t['t0']} {t['t1']} {t['t2']} {t['t3']} ibp vret vp cp_prop",
            "xvbuf vdd 0 code_hi vint vret vint_buf",
            f"Vint vint 0 dc {vint:.6f} ac 1",
            "xvco vdd 0 vring code_hi vint vp code_lo code_lo code_lo " + " ".join(RING)
            + " vint vi vib vpi vpb ring_vco_probe"]
    body += [f"V{n} {n} 0 {lv[n]:.6f}" for n in RING]
    body += [f".nodeset v(vring)=1.45 v(xvreg.fb)=0.785 v(vmid)=0.9 v(vret)={vint:.6f} "
             f"v(vp)={vint + DVP_REST:.6f}", ".control"]
    for node in ("vib", "vpb", "vring", "vp"):
        body += noise_commands(f"v({node})", "Vint", node)
    body += ["quit", ".endc", ".end"]
    return "\n".join(body) + "\n"


def pump_noise_deck(env: dict, name: str, vint: float, dvp: float = DVP_REST) -> str:
    """Both pumps during the reset pulse (up and dn on, through kit buffers), bias on; vint
    from the bench (cint's place) into vint_buf, cp_prop's Rp||Cp returning to its vret; vp
    held at vret + dvp and vcp at vint by bench sources, their lock levels: each source's
    current, read through a noiseless 1 ohm probe, is that pump's output noise current (with
    Rp's, which closes through vp's source). vint_buf's own noise drives no current here (vp
    rides on vret through its source): it is counted on vp in ctl_<c>."""
    t = code_pins(trim_code())
    body = [f"{name}: pump noise with up and dn on", head(env),
            "Vdd vdd 0 {vdd}", "Vddl vddl 0 {vdd}",
            "Vhi s_hi 0 {vdd}", "xbhi s_hi 0 0 vddl vddl code_hi sky130_fd_sc_hd__buf_2",
            "Vlo s_lo 0 0", "xblo s_lo 0 0 vddl vddl code_lo sky130_fd_sc_hd__buf_2",
            "xbias vdd 0 code_hi ibp ibi vmid vcal_lo vcal_hi vref_reg bias",
            "* vref_reg feeds only the regulator's input gate: left open here",
            f"xcpp vdd 0 code_hi code_lo code_hi code_lo code_hi code_lo code_lo "
            f"{t['t0']} {t['t1']} {t['t2']} {t['t3']} ibp vret vp cp_prop",
            "xcpi vdd 0 code_hi code_lo code_hi code_lo code_hi ibi vcal_lo vcp cp_int",
            "xvbuf vdd 0 code_hi vint vret vint_buf",
            f"Vint vint 0 dc {vint:.6f}",
            f"Vvp vp vret dc {dvp:.6f} ac 1", f"Vvcp vcp 0 dc {vint:.6f} ac 1",
            "Hpp prp 0 Vvp 1", "Hpi pri 0 Vvcp 1",
            f".nodeset v(vmid)=0.9 v(vret)={vint:.6f}", ".control"]
    body += noise_commands("v(prp)", "Vvp", "prop")
    body += noise_commands("v(pri)", "Vvcp", "int")
    body += ["quit", ".endc", ".end"]
    return "\n".join(body) + "\n"


# ---------------------------------------------------------------- phase noise

def integrated_jitter_s(f, s_phi, f_lo: float = F_LO, f_hi: float = F_HI, f0: float = F0) -> float:
    """rms jitter (s) of a one-sided phase-noise density s_phi (rad^2/Hz) on the grid f,
    integrated from f_lo to f_hi (the grid must span the band; linear between points)."""
    f = np.asarray(f, dtype=float)
    s = np.asarray(s_phi, dtype=float)
    if f.ndim != 1 or f.size < 2 or f.size != s.size:
        raise JitterError("phase noise: frequency and density differ in length or are empty")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(s))):
        raise JitterError("phase noise: a value is not finite")
    if np.any(np.diff(f) <= 0):
        raise JitterError("phase noise: frequencies are not increasing")
    if np.any(s < 0):
        raise JitterError("phase noise: a negative density")
    if f[0] > f_lo * (1 + 1e-9) or f[-1] < f_hi * (1 - 1e-9):
        raise JitterError(f"phase noise: the grid {f[0]:.3g} .. {f[-1]:.3g} Hz does not span "
                          f"{f_lo:.3g} .. {f_hi:.3g} Hz")
    m = (f >= f_lo * (1 - 1e-12)) & (f <= f_hi * (1 + 1e-12))
    var = float(np.trapezoid(s[m], f[m]))
    return math.sqrt(var) / (2 * math.pi * f0)


def offset_grid(points: int = 600) -> np.ndarray:
    return np.logspace(math.log10(F_LO), math.log10(F_HI), points)


def loglog_interp(f_new, f, s):
    """Power densities between .noise points: linear in log f, log s."""
    s = np.maximum(np.asarray(s, dtype=float), 1e-60)
    return np.exp(np.interp(np.log(f_new), np.log(f), np.log(s)))


def ring_phase_noise(f, g, s_white, s_flicker, f_noise=NOISE_F, nodes: int = 8):
    """The ring's own phase noise (rad^2/Hz, one-sided) from the charge ISF g (rad/C) and the
    node's noise current at each phase: white part mean(g^2 S_w), flicker part
    (mean(g sqrt(S_fl(f))))^2 (the flicker is up-converted by Gamma's mean), each over
    (2 pi f)^2; `nodes` ring nodes alike and uncorrelated.
    g: [P]; s_white: [P] (A^2/Hz); s_flicker: [P, len(f_noise)] (A^2/Hz)."""
    g = np.asarray(g, dtype=float)
    sw = np.asarray(s_white, dtype=float)
    sf = np.asarray(s_flicker, dtype=float)
    if g.shape != sw.shape or sf.shape != (g.size, len(f_noise)):
        raise JitterError("ring phase noise: ISF and noise tables do not match")
    f = np.asarray(f, dtype=float)
    white = np.mean(g ** 2 * sw)
    sf_f = np.array([loglog_interp(f, f_noise, row) for row in sf])        # [P, len(f)]
    flick = np.mean(g[:, None] * np.sqrt(sf_f), axis=0) ** 2
    return nodes * (white + flick) / (2 * math.pi * f) ** 2


def control_phase_noise(f, k_hz_per_v: float, s_v):
    """A control node's voltage noise s_v (V^2/Hz on f) through the oscillator's gain K (Hz/V):
    S_phi = K^2 S_v / f^2."""
    f = np.asarray(f, dtype=float)
    return k_hz_per_v ** 2 * np.asarray(s_v, dtype=float) / f ** 2


def edge_jitter_s(stages: int, c: float = EDGE_C, slope: float = EDGE_SLOPE,
                  temp_c: float = 27.0) -> float:
    """rms timing noise of an edge through `stages` switching nodes: sqrt(stages kT/C)/slope."""
    if stages < 1 or c <= 0 or slope <= 0:
        raise JitterError("edge jitter: stages, capacitance and slope must be positive")
    return math.sqrt(stages * KB * (temp_c + 273.15) / c) / slope


def sampled_phase_noise(f, sigma_t: float, fref: float = FREF, f0: float = F0):
    """White timing noise sigma_t per comparison at the detector, as output phase density
    before the loop's shaping: (2 pi f0)^2 2 sigma_t^2 / fref (rad^2/Hz, flat)."""
    return np.full(np.shape(f), (2 * math.pi * f0) ** 2 * 2 * sigma_t ** 2 / fref)


def reference_phase_noise(f, profile=REF_PROFILE):
    """The stated reference profile L(f) (dBc/Hz, log-interpolated), as S_phi = 2 L."""
    pf = np.array([p[0] for p in profile], dtype=float)
    pl = np.array([p[1] for p in profile], dtype=float)
    return 2 * 10 ** (np.interp(np.log10(f), np.log10(pf), pl) / 10)


def loop_shaping(f, lv):
    """|1/(1+G)|^2 (the oscillator's own noise) and |G/(1+G)|^2 (noise that enters at the
    detector, referred to the output) from the fitted loop, through model.linear."""
    try:
        from model.linear import open_loop
    except ImportError as exc:
        raise JitterError("model/linear.py (open_loop) is missing: the loop's shaping needs "
                          "it") from exc
    g = np.asarray(open_loop(np.asarray(f, dtype=float), lv))
    if g.shape != np.shape(f) or not np.all(np.isfinite(g)):
        raise JitterError("open_loop returned a bad gain")
    return np.abs(1 / (1 + g)) ** 2, np.abs(g / (1 + g)) ** 2


# ---------------------------------------------------------------- the estimate

def group_density(block: dict, f: float, prefixes, only_flicker: bool = False) -> float:
    """Sum of the power densities of the devices whose path starts with one of prefixes."""
    tot = 0.0
    for name, (t, fl) in block["dev"].items():
        if any(device_path(name).startswith(p) for p in prefixes):
            tot += density(fl if only_flicker else t, f)
    return tot


def has_devices(parsed: dict, prefixes) -> bool:
    """Whether any noise block holds a device whose path starts with one of prefixes."""
    return any(device_path(name).startswith(p) for key, blk in parsed.items()
               if isinstance(blk, dict) and "dev" in blk for name in blk["dev"] for p in prefixes)


def ring_tables(parsed: dict, points: int, prefixes=("xcore.",)):
    """White (mean over 0.1 .. 10 MHz of the non-flicker part) and flicker densities of n1p's
    noise current at each phase, from ring_<c>'s blocks."""
    sw, sf, cap = [], [], []
    for p in range(points):
        key = f"cap {p}"
        if key not in parsed:
            raise JitterError(f"ring noise: no capacitance at phase {p}")
        cap.append(abs(parsed[key]))
        row_w, row_f = [], []
        for k, f in enumerate(NOISE_F):
            blk = parsed.get(f"ring {p} {k}")
            if blk is None:
                raise JitterError(f"ring noise: no .noise at phase {p}, {f:.3g} Hz")
            fl = group_density(blk, f, prefixes, only_flicker=True)
            tot = group_density(blk, f, prefixes)
            row_w.append(max(tot - fl, 0.0))
            row_f.append(fl)
        row_w = np.array(row_w)
        mid = (NOISE_F >= 1e5) & (NOISE_F <= 1e7)
        sw.append(float(np.mean(row_w[mid])))
        sf.append(row_f)
    return np.array(sw), np.array(sf), np.array(cap)


def node_spectrum(parsed: dict, tag: str, prefixes) -> np.ndarray:
    """A node's noise density from the devices whose path starts with one of prefixes, at
    NOISE_F. A missing block fails, and so does a block that holds none of those devices (a
    deck without the block: its share would read as a silent zero)."""
    out = []
    for k, f in enumerate(NOISE_F):
        blk = parsed.get(f"{tag} {k}")
        if blk is None:
            raise JitterError(f"noise: no block {tag} at {f:.3g} Hz")
        if not any(device_path(n).startswith(p) for n in blk["dev"] for p in prefixes):
            raise JitterError(f"noise: block {tag} at {f:.3g} Hz holds no device of "
                              + ", ".join(prefixes))
        out.append(group_density(blk, f, prefixes))
    return np.array(out)


def control_sources(f, k: dict, ctl, pump, duty: float, zp2, zi2) -> dict:
    """The oscillator's own control-node sources before the loop's shaping (rad^2/Hz on f),
    keyed as CONTROL_SOURCES. k: the gains K (Hz/V) of gain_<c> (vi_b, vp_b, vring, vint at
    fixed dvp, vp = Kvp); ctl(node, prefixes) and pump(tag, prefixes): the densities on f of
    ctl_<c>'s nodes (V^2/Hz) and pump_<c>'s currents (A^2/Hz) from those devices; duty: the
    pumps' on-time share (the reset pulse); zp2, zi2: |Z|^2 of Rp||Cp and of Cint on f.
      pumps:    Rp's and the parked cp_prop's noise on vp, cp_prop's current into Rp||Cp
                (Kvp), cp_int's current into Cint (vint, vp riding on it: K of vint);
      bias:     vref_reg onto vring through vreg, and the pumps' bias currents (ibp, ibi);
                what remains of it on vp through the parked cp_prop; vmid drives no node in
                lock (it only presets vint for the band search);
      vint_buf: its output noise on vp (in series with Rp||Cp's return), through Kvp; none
                on vint (its input is a gate);
      vreg:     its own noise on vring.
    Not counted: the body noise of the kit's xhigh_po resistors (Rp's four strips among them),
    whose body is a voltage-dependent expression that ngspice's .noise leaves silent (only
    their end resistors appear); Rp's 4kT Rp (9.6 nV/rtHz at tt) through Cp and Kvp would add
    about 0.55 ps rms (estimate with run gain_tt's Kvp of 245 MHz/V and the loop of
    docs/runs/params_tt.json, build/dev/jitter/tt/run), 0.02 ps to the total."""
    return {
        "ctl_comp vi copy": control_phase_noise(f, k["vi_b"], ctl("vib", ("xvco.xci.",))),
        "ctl_comp vp copy": control_phase_noise(f, k["vp_b"], ctl("vpb", ("xvco.xcp.",))),
        "pumps (Rp, cp_prop, cp_int)":
            control_phase_noise(f, k["vp"], ctl("vp", ("xcpp.",))
                                + duty * pump("prop", ("xcpp.",)) * zp2)
            + control_phase_noise(f, k["vint"], duty * pump("int", ("xcpi.",)) * zi2),
        "bias":
            control_phase_noise(f, k["vring"], ctl("vring", ("xbias.",)))
            + control_phase_noise(f, k["vp"], ctl("vp", ("xbias.",))
                                  + duty * pump("prop", ("xbias.",)) * zp2)
            + control_phase_noise(f, k["vint"], duty * pump("int", ("xbias.",)) * zi2),
        "vint_buf": control_phase_noise(f, k["vp"], ctl("vp", ("xvbuf.",))),
        "vreg": control_phase_noise(f, k["vring"], ctl("vring", ("xvreg.",))),
    }


RING_GROUPS = {"NMOS input pair": ("xmn",), "PMOS input pair": ("xmp3", "xmp4"),
               "latch": ("xmp1", "xmp2"), "large TG": ("xtl",), "small TG": ("xts",),
               "bank and dummies": ("xb", "xd")}


def ring_group_prefixes(group: str):
    keys = RING_GROUPS[group]
    if group in ("bank and dummies",):
        return tuple(f"xcore.{k}" for k in keys)
    return tuple(f"xcore.xr{c}.{k}" for c in range(4) for k in keys)


def default_loop(k: dict):
    """The loop at 800 MHz from this run's gains and the loop values of docs/loop.md, after
    the gain trim: Ip set for a 1.9 MHz -3 dB bandwidth (the trim's aim, not quantised)."""
    try:
        from dataclasses import replace
        from model.linear import LoopValues, ip_for_bw
    except ImportError as exc:
        raise JitterError("model/linear.py (LoopValues, ip_for_bw) is missing") from exc
    lv = LoopValues(kvp=k["vp"], kvi=k["vint"], ip=LOOP_TT["ip"], ii=LOOP_TT["ii"],
                    rp=LOOP_TT["rp"], cp=LOOP_TT["cp"], cint=LOOP_TT["cint"], ndiv=NDIV,
                    fref=FREF)
    return replace(lv, ip=ip_for_bw(lv, TRIM_BW))


def run_names(env: dict) -> list[str]:
    c = env.get("corner", "tt")
    return [f"{k}_{c}" for k in ("isf", "gain", "ring", "ctl", "pump", "op")]


def gain_results(folder: Path, name: str, gains: bool = True, a_ci: float | None = None):
    """From gain_<c>: the frequency of the base segment, the gains K (None unless gains),
    the levels at PHASES phases and n1p's swing. vi_b is held in gain_<c>, so its vint step
    gives the direct path only (kept as vint_direct); with a_ci (the vi copy's DC gain
    d(vi_b)/d(vint), op_<c>) K of vint is the DC sum vint_direct + a_ci K(vi_b)."""
    gdata = pm.read_wrdata(folder / f"{name}.txt", GAIN_NAMES)
    gedges = ring_edges(gdata)
    segs = step_schedule()
    base = segs[0]
    sel = (gedges >= base[6] - T_MEAS) & (gedges <= base[6])
    f_osc = pm.mean_frequency(gedges[sel])
    k = segment_gains(gdata, gedges, segs) if gains else None
    if k is not None and a_ci is not None:
        k["vint_direct"] = k["vint"]
        k["vint"] = k["vint_direct"] + a_ci * k["vi_b"]
    levels = levels_at_phases(gdata, gedges, base[5], base[6], PHASES, GAIN_NAMES)
    swing = max(lv["n1p"] for lv in levels) - min(lv["n1p"] for lv in levels)
    return f_osc, k, levels, swing


def lock_vint(env: dict) -> float:
    """The lock point's vint (env "vint", default VINT_TT), inside vint's usable range VLO ...
    VINT_HI: below VLO the ring may stop at some corner with vp on vint, so a lock point there
    is a fit's or a caller's error, not a point to estimate."""
    try:
        vint = float(env.get("vint", VINT_TT))
    except (TypeError, ValueError) as exc:
        raise JitterError(f"vint {env.get('vint')!r} is not a number") from exc
    if not VLO <= vint <= VINT_HI:
        raise JitterError(f"vint {vint:.4f} V is outside vint's usable range {VLO:.2f} ... "
                          f"{VINT_HI:.2f} V")
    return vint


def simulate(env: dict, folder: Path) -> None:
    """The six runs, two at a time: op_<c>, gain_<c> then isf_<c> (which holds the control
    nodes at gain_<c>'s means) in one slot; ctl_<c>, pump_<c> and then ring_<c> (which takes
    its operating points from gain_<c>) in the other."""
    folder = Path(folder)
    vint = lock_vint(env)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    n_isf, n_gain, n_ring, n_ctl, n_pump, n_op = run_names(env)

    def first_slot():
        op = parse_op_log(run_ngspice(folder, n_op, op_deck(env, n_op, vint)))
        run_ngspice(folder, n_gain, gain_deck(env, n_gain, vint, op["vib"]))
        kicks = kick_times(T_SETTLE, kick_period(folder, n_gain))
        run_ngspice(folder, n_isf, isf_deck(env, n_isf, vint, kicks, held_levels(folder, n_gain)))

    with ThreadPoolExecutor(2) as ex:
        job = ex.submit(first_slot)
        run_ngspice(folder, n_ctl, ctl_noise_deck(env, n_ctl, vint, dict(zip(RING, START_LEVELS))))
        run_ngspice(folder, n_pump, pump_noise_deck(env, n_pump, vint))
        while not (folder / f"{n_gain}.txt").is_file() and not job.done():
            time.sleep(2)
        if (folder / f"{n_gain}.txt").is_file():
            time.sleep(1)
            _, _, levels, _ = gain_results(folder, n_gain, gains=False)
            run_ngspice(folder, n_ring, ring_noise_deck(env, n_ring, levels))
        job.result()


def held_levels(folder: Path, name: str) -> dict:
    """Means of the control nodes over gain_<c>'s base segment."""
    gdata = pm.read_wrdata(folder / f"{name}.txt", GAIN_NAMES)
    base = step_schedule()[0]
    m = (gdata["time"] >= base[5]) & (gdata["time"] <= base[6])
    t = gdata["time"][m]
    return {n: float(np.trapezoid(gdata[n][m], t) / (t[-1] - t[0])) for n in HELD}


def read_log(folder: Path, name: str) -> str:
    path = Path(folder) / f"{name}.log"
    if not path.is_file():
        raise JitterError(f"{path}: missing (run {name} first)")
    return path.read_text()


def jitter(env: dict, folder: Path, loop=None) -> dict:
    """The jitter estimate at 800 MHz (see the module's text): the runs, then the estimate.
    env: header, netlist, vdd, corner, optionally temp, vint (the lock point's vint), f_osc
    (its frequency), parents, t_reset. Returns jitter_rms_ps, table (ps by source), runs,
    notes, and the spectra."""
    t_begin = time.time()
    simulate(env, folder)
    res = estimate(env, folder, loop)
    res["notes"].append(f"# run time {time.time() - t_begin:.0f} s (six runs, two at a time)")
    return res


def kick_period(folder: Path, n_gain: str) -> float:
    """The ring's period in gain_<c>'s base segment: the kicks' spacing. The phase walks by
    1/KICKS of this period from kick to kick; spaced by a nominal 1/f_osc instead, they
    clustered: at vint 1.004 V the ring ran at 817 MHz, not 800, and 20 kicks left two gaps
    of 0.17 cycle (run isf_tt, tt, vp at vmid, build/jitter2/tt, first run)."""
    return 1.0 / gain_results(Path(folder), n_gain, gains=False)[0]


def estimate(env: dict, folder: Path, loop=None) -> dict:
    """The estimate from the six runs' files in folder (written by simulate)."""
    folder = Path(folder)
    vint = lock_vint(env)
    n_isf, n_gain, n_ring, n_ctl, n_pump, n_op = run_names(env)
    kicks = kick_times(T_SETTLE, kick_period(folder, n_gain))
    notes = ["# estimate from .noise and the ISF; ngspice transient devices are silent"]
    op = parse_op_log(read_log(folder, n_op))
    f_osc, k, levels, swing = gain_results(folder, n_gain, a_ci=op["a_ci"])
    vret = float(np.mean([lv["vret"] for lv in levels]))
    notes.append(f"# run {n_gain} (transistors, {pm.netlist_source()}): band {BAND}, vint {vint:.4f} V, "
                 f"vp on vret (vret - vint {(vret - vint) * 1e3:+.2f} mV): {f_osc / 1e6:.2f} MHz; "
                 "K (MHz/V; vint at fixed dvp, vp riding on it; vp: dvp at fixed vint): " +
                 ", ".join(f"{n} {v / 1e6:.0f}" for n, v in k.items()) +
                 f"; vint = vint_direct + {op['a_ci']:.3f} x vi_b (run {n_op}: the vi copy's "
                 f"DC gain; vi_b held at vring - {op['vib']:.4f} V)")
    f_asked = float(env.get("f_osc", F0))
    if abs(f_osc / f_asked - 1) > 0.01:
        notes.append(f"# note: at vint {vint:.4f} V this bench's ring runs at "
                     f"{f_osc / 1e6:.1f} MHz, not {f_asked / 1e6:.1f} MHz (vp on vint_buf's "
                     "copy of vint, vint from the bench's source)")
    ring_log, ctl_log, pump_log = (read_log(folder, n) for n in (n_ring, n_ctl, n_pump))
    idata = pm.read_wrdata(folder / f"{n_isf}.txt", ["n2p", "n2n"])
    x, dphi, resid = kick_response(ring_edges(idata), kicks)
    ring_p = parse_noise_log(ring_log)
    sw, sf, cap = ring_tables(ring_p, PHASES)
    qmax = float(np.mean(cap)) * swing
    grid, gam = isf_table(x, dphi, KICK_Q, qmax, PHASES)
    g = gam / qmax                                       # rad/C at the noise runs' phases
    notes.append(f"# run {n_isf} (transistors, {pm.netlist_source()}): {len(kicks)} kicks of "
                 f"{KICK_Q * 1e15:.1f} fC on n1p; q_max {qmax * 1e15:.0f} fC (n1p "
                 f"{np.mean(cap) * 1e15:.0f} fF x {swing:.2f} V); Gamma rms "
                 f"{np.sqrt(np.mean(gam ** 2)):.3f}, dc {np.mean(gam):+.3f}, peak "
                 f"{np.max(np.abs(gam)):.3f}; edge-line misfit {resid * 1e15:.0f} fs (largest kick "
                 f"shift {np.max(np.abs(dphi)) / (2 * math.pi) / f_osc * 1e12:.2f} ps)")
    ctl_p = parse_noise_log(ctl_log)
    pump_p = parse_noise_log(pump_log)
    f = offset_grid()
    lv = loop if loop is not None else default_loop(k)
    vco_shape, in_shape = loop_shaping(f, lv)
    duty = float(env.get("t_reset", T_RESET)) * FREF
    zp2 = lv.rp ** 2 / (1 + (2 * math.pi * f * lv.rp * lv.cp) ** 2)
    zi2 = 1 / (2 * math.pi * f * lv.cint) ** 2

    def on_f(spec):
        return loglog_interp(f, NOISE_F, spec)

    def ctl(node, pre):
        return on_f(node_spectrum(ctl_p, node, pre))

    def pump(tag, pre):
        return on_f(node_spectrum(pump_p, tag, pre))

    raw = {"ring": ring_phase_noise(f, g, sw, sf),
           **control_sources(f, k, ctl, pump, duty, zp2, zi2)}
    temp = float(env.get("temp", 27.0))
    sig = {s: edge_jitter_s(EDGE_STAGES[s], temp_c=temp) for s in ("divider", "pfd")}
    shaped = {name: s * vco_shape for name, s in raw.items()}
    shaped["divider"] = sampled_phase_noise(f, sig["divider"]) * in_shape
    shaped["PFD"] = sampled_phase_noise(f, sig["pfd"]) * in_shape
    shaped["reference"] = lv.ndiv ** 2 * reference_phase_noise(f) * in_shape
    if list(shaped) != SOURCES:
        raise JitterError("the sources " + ", ".join(shaped) + " are not the table's "
                          + ", ".join(SOURCES))
    table = {name: integrated_jitter_s(f, s) * 1e12 for name, s in shaped.items()}
    total = integrated_jitter_s(f, sum(shaped.values())) * 1e12
    # vint_buf's output noise on vp, against its block bench's (benches/blocks/vint_buf.sp:
    # 23.5 nV/rtHz worst over 1 ... 25 MHz at tt, the budget 40)
    vbuf = np.sqrt(node_spectrum(ctl_p, "vp", ("xvbuf.",))) * 1e9
    vbuf_note = ", ".join(f"{vbuf[i]:.1f} at {NOISE_F[i]:.0e} Hz" for i in range(len(NOISE_F))
                          if 1e5 <= NOISE_F[i] <= 1e7 and i % 2 == 0)
    ring_groups = {}
    for grp in RING_GROUPS:
        if not has_devices(ring_p, ring_group_prefixes(grp)):
            continue   # an extracted core is flat: its devices carry no cell names to group by
        gw, gf, _ = ring_tables(ring_p, PHASES, ring_group_prefixes(grp))
        ring_groups[grp] = integrated_jitter_s(f, ring_phase_noise(f, g, gw, gf) * vco_shape) * 1e12
    notes.append(f"# run {n_ring} (transistors, {pm.netlist_source()}): ring_core held at {PHASES} phases; "
                 f"{n_ctl}: bias, vreg, ring_vco, vint_buf, cp_prop at the lock point (vint_buf's "
                 f"noise on vp, nV/rtHz: {vbuf_note}); {n_pump}: both pumps with up and dn on, "
                 f"vp on vret, duty {duty * 100:.2f} % (reset pulse {duty / FREF * 1e12:.0f} ps)")
    notes.append(f"# divider and PFD: kT/C edge estimate ({EDGE_C * 1e15:.0f} fF, "
                 f"{EDGE_SLOPE * 1e-9:.1f} V/ns; {EDGE_STAGES['divider']} and {EDGE_STAGES['pfd']} "
                 f"stages: {sig['divider'] * 1e15:.0f} and {sig['pfd'] * 1e15:.0f} fs rms an "
                 f"edge), "
                 f"not simulated; reference: stated crystal profile " +
                 ", ".join(f"{p[1]:.0f} dBc/Hz at {p[0]:.0e} Hz" for p in REF_PROFILE))
    notes.append(f"# loop: Kvp {lv.kvp / 1e6:.0f} MHz/V, Kvi {lv.kvi / 1e6:.0f} MHz/V, Ip "
                 f"{lv.ip * 1e6:.1f} uA, Ii {lv.ii * 1e6:.2f} uA, Rp {lv.rp / 1e3:.2f} kohm, "
                 f"Cp {lv.cp * 1e12:.2f} pF, Cint {lv.cint * 1e12:.0f} pF, N {lv.ndiv}"
                 + ("" if loop is not None else " (this run's gains, docs/loop.md's values, "
                    f"Ip trimmed for {TRIM_BW / 1e6:.1f} MHz)"))
    return {"jitter_rms_ps": total, "table": table, "ring_groups": ring_groups,
            "f": f, "spectra": shaped, "unshaped": raw, "k": k, "f_osc": f_osc,
            "isf": {"x": x, "dphi": dphi, "grid": grid, "gamma": gam, "qmax": qmax},
            "notes": notes, "runs": [n_op, n_isf, n_gain, n_ring, n_ctl, n_pump]}


def plot_phase_noise(result: dict, path: Path, title: str) -> None:
    """Phase noise by source after the loop's shaping, L(f) = S_phi / 2 in dBc/Hz."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    f = result["f"]
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=90)
    total = sum(result["spectra"].values())
    for name, s in result["spectra"].items():
        ax.semilogx(f, 10 * np.log10(np.maximum(s / 2, 1e-30)), lw=1.0,
                    label=f"{name} ({result['table'][name]:.2f} ps)")
    ax.semilogx(f, 10 * np.log10(total / 2), "k", lw=2.0,
                label=f"total ({result['jitter_rms_ps']:.2f} ps rms)")
    ax.set_xlim(F_LO, F_HI)
    ax.set_ylim(-170, -70)
    ax.set_xlabel("offset from 800 MHz (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz), closed loop")
    ax.set_title(title, fontsize=9)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=6.5, loc="lower left", ncol=2)
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--vint", type=float, help="vint of the 800 MHz lock point (default: "
                    f"{VINT_TT} V, see VINT_TT; within {VLO} ... {VINT_HI} V)")
    ap.add_argument("--f-osc", type=float, help="the oscillator's frequency there (Hz; default "
                    "800 MHz): a note is printed if the ring runs 1 %% away from it (the kicks "
                    "are spaced by the period the gain run measures)")
    ap.add_argument("--plot", type=Path, help="write the phase noise by source as a PNG")
    ap.add_argument("--parents", dest="parent_dir", type=Path,
                    help="folder of the parent netlists ring_core and "
                    "ring_vco (default analog/): a designer's variant of a parent")
    args = ap.parse_args()
    try:
        env = pm.bench_env()
    except pm.MeasureError as exc:
        print(f"jitter: {exc}", file=sys.stderr)
        return 2
    if args.vint is not None:
        env["vint"] = args.vint
    if args.f_osc is not None:
        env["f_osc"] = args.f_osc
    if args.parent_dir is not None:
        env["parents"] = args.parent_dir.resolve()
    try:
        res = jitter(env, env["dir"], None)
        if args.plot:
            plot_phase_noise(res, args.plot, f"Phase noise by source, {env['corner']}, 800 MHz: "
                             f"estimate from .noise and the ISF, {pm.netlist_source()}\n(runs "
                             + ", ".join(res["runs"]) + ")")
    except (JitterError, pm.MeasureError) as exc:
        print(f"jitter: {exc}", file=sys.stderr)
        return 1
    print("\n".join(res["notes"]))
    print("# jitter at 800 MHz by source, 10 kHz .. 25 MHz, closed loop (ps rms):")
    for name, ps in res["table"].items():
        print(f"#   {name:28s} {ps:7.3f}")
    if res["ring_groups"]:
        print("# the ring's own devices (ps rms): " +
              ", ".join(f"{n} {v:.2f}" for n, v in res["ring_groups"].items()))
    else:
        print("# the ring's own devices: no split by device group (the extracted core is flat)")
    print(f"jitter_rms_ps = {res['jitter_rms_ps']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
