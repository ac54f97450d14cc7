#!/usr/bin/env python3
# ==========================================================================================
# coldstart.py: the cold start run: pll_ctrl (rtl/, in Icarus through ngspice's d_cosim)
# driving the loop side on transistors (analog/pll_loop.spice) with a behavioural oscillator
# and divider whose frequency is the fitted parameter set's tuning table; deck writer, runner
# and reader. Outside CI: `make coldstart CORNER=tt`, `make coldstart CORNER=ss TEMP=-40`.
# ==========================================================================================
"""The cold start run: from en to locked, the logic and the loop side together.

What runs (one ngspice run, one thread):
  - pll_ctrl through tb/coldstart/coldstart_top.sv (d_cosim, simulation="ivlng"): one input
    vector {ref, div, wide} through adc bridges at vdd/2, one output vector of every control
    pll_ctrl drives; the register bus driven by the wrapper as software would (reset, then
    NDIV = N and CTRL = enable at WR_CTRL_CYCLE reference cycles, ENABLE_AT below).
  - each control through a dac bridge (100 ps edges) into a kit buffer (sky130_fd_sc_hd__buf_2)
    on the bench's logic supply, as the other benches drive codes; d_cosim's output delay
    LOGIC_DELAY stands for the logic's clock-to-output.
  - the reference through 50 ohm with 100 ps edges (as benches/loop.py); div and wide come back
    through adc bridges.
  - analog/pll_loop.spice on transistors (bias, the reference's kit buffer, PFD, cp_prop with
    Rp || Cp, cp_int, cint with its presets and hold, vint_buf).
  - in place of pll_osc, osc_table (written here): f(band, vint, vp - vint) exactly as
    model/params.py Params.surface reads the fitted tuning table (monotone cubic in vint
    through each column, the parabola in dvp continued by its tangent beyond the table's dvp,
    vint and dvp clipped as the model clips them), one B-source a band; the band bits weighted
    by smooth steps, so a band change moves the frequency within the code's edge. The phase
    (cycles, 1 V a cycle on 1 nF) is integrated while div_rst_b is high and returns to
    -(first_cycles(N) + t_div * N * fref) while it is low, so the divider's first rising edge
    comes first_cycles(N) oscillator cycles (and t_div) after the release, as the model's
    divider does; N is read from the logic's n4:0. The supply ramps from 0 (every node from
    0 V, uic) before the logic enables the bias.
The run stops DONE_CYCLES reference cycles after lock (or after cal_fail), or at --stop.

The reader turns the event log (coldstart_events.txt, written by the wrapper) and the saved
vectors (run.raw) into a table: the states, each count against the model's count at the
preset (model/cal.py band_search on the same fitted set), vint at each count's start against its
preset, the band kept, the trim code, the lock (phase error at the PFD within LOCK_LIMIT for
LOCK_RUN cycles in a row), any failure.
"""
from __future__ import annotations

import argparse
import json
import math
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import pllmeas as pm  # noqa: E402
from model import cal  # noqa: E402
from model import params as mp  # noqa: E402
from model.params import DVP_USE, Params  # noqa: E402

FREF = 50e6
TREF = 1 / FREF
T_RAMP = 200e-9          # the supply rises from 0 V over this time (every node from 0 V)
T_REF0 = 400e-9          # the reference's first rise (mid-edge), after the ramp
EDGE = 100e-12           # reference and code edges (10 ... 90 % about 80 ps)
RST_CYCLES = 10          # the logic's reset: released after this many reference rises
WR_NDIV_CYCLE = 49       # NDIV written on this reference rise (0 the first) ...
WR_CTRL_CYCLE = 50       # ... CTRL = enable on this one
ENABLE_AT = T_REF0 + WR_CTRL_CYCLE * TREF
LOGIC_DELAY = 300e-12    # d_cosim's output delay: a kit flip-flop's clock-to-output (estimate)
DONE_CYCLES = 128        # the run ends this many reference cycles after lock or cal_fail
TMAX = 200e-12           # largest time step while the loop is closed (pfd_rst low): the loop
                         # bench's settling run's; a clock of period TMAX (d_osc into a dac
                         # bridge, whose every edge is a time point) runs only then
TMAX_OPEN = 2e-9         # largest time step otherwise (pumps parked or PFD in reset): the
                         # shortest divider high time is 7 ns (band 0 at vcal_hi, N = 16)
RELTOL = 1e-4            # the settling run's reltol (docs/failures/settle-tt-late-climb.md)
LOCK_LIMIT = 300e-12     # |phase error| counted as locked (the lock rows' definition) ...
LOCK_RUN = 32            # ... for this many reference cycles in a row
PRESET_TOL = 1e-3        # a count starts with vint within this of its preset
PHASE_CAP = 1e-9         # osc_table: the phase node's capacitor (1 V a cycle)
PHASE_TAU = 1e-9         # osc_table: the phase's return to its reset value while div_rst_b = 0
SMOOTH = 20.0            # osc_table: smooth steps of the codes, tanh(SMOOTH (v/vdd - 1/2))

# d_cosim's output vector, first node first (coldstart_top.sv's dout, most significant bit
# first); the first DRIVEN reach the analog through kit buffers, the rest are read only
OUT_ORDER = ["en", "ring_on", "pfd_rst", "cp_en", "hold", "preset0", "preset1", "cal_up",
             "cal_dn", "t0", "t1", "t2", "t3", "b0", "b1", "b2", "n0", "n1", "n2", "n3", "n4",
             "div_rst_b", "lock", "cal_fail", "done"]
DRIVEN = 22
SAVED = ["v(xloop.refb)", "v(div)", "v(vint)", "v(vp)", "v(xloop.vmid)", "v(xloop.vcal_lo)",
         "v(xloop.vcal_hi)", "v(done_a)"]
PRESET_NODE = {1: "v(xloop.vmid)", 2: "v(xloop.vcal_lo)", 3: "v(xloop.vcal_hi)"}
PRESET_NAME = {0: "none", 1: "vmid", 2: "vcal_lo", 3: "vcal_hi"}
PRESET_MODEL = {1: "vmid", 2: "lo", 3: "hi"}
CLOSED_STATES = ("LOCK_NOM", "WAIT_LOCK", "LOCKED")
RTL = ROOT / "rtl"
WRAPPER = ROOT / "tb" / "coldstart" / "coldstart_top.sv"


class ColdStartError(RuntimeError):
    """A run that cannot be built, run or read."""


# ------------------------------------------------------------------ the register map

def register_map(text: str) -> dict:
    """Register names and addresses from rtl/regs.sv's header table (lines
    '//  0x1   NDIV      rw   ...'). CTRL and NDIV must be there."""
    regs = {}
    for ln in text.splitlines():
        m = re.match(r"^//\s+0x([0-9A-Fa-f]+)\s+([A-Z][A-Z0-9_]*)\s+(r|rw|w|r,)\b", ln)
        if m:
            name, addr = m.group(2), int(m.group(1), 16)
            if name in regs and regs[name] != addr:
                raise ColdStartError(f"register map: {name} at two addresses")
            regs[name] = addr
    for need in ("CTRL", "NDIV"):
        if need not in regs:
            raise ColdStartError(f"register map: no {need} in rtl/regs.sv's header")
    if len(set(regs.values())) != len(regs):
        raise ColdStartError(f"register map: two registers share an address: {regs}")
    return regs


def seq_states(text: str) -> dict:
    """seq's state numbers and names (rtl/seq.sv, S_NAME = 4'dK)."""
    st = {int(k): n for n, k in re.findall(r"\bS_([A-Z_]+)\s*=\s*4'd(\d+)", text)}
    if len(st) < 10 or "LOCKED" not in st.values() or "BAND" not in st.values():
        raise ColdStartError("seq states: not found in rtl/seq.sv")
    return st


# ------------------------------------------------------------------ the oscillator

def band_expr(p: Params, band: int, vint: str = "V(vint)", dvp: str = "V(vp)-V(vint)") -> str:
    """f(band, vint, dvp) in GHz as an ngspice expression: Params.surface's polynomial pieces
    (p._poly: per vint segment, the cubic in u of each of F0, A, B), the segment by comparison,
    vint clipped to the table and dvp to +-DVP_USE, the dvp parabola continued by its tangent
    beyond +-h."""
    x = p.vint
    poly = p._poly[band]
    if np.isnan(poly).any():
        raise ColdStartError(f"oscillator: band {band} is not in the fitted set")
    hh = float(p.dvp[2])
    v = f"min(max({vint},{x[0]:.9g}),{x[-1]:.9g})"
    d = f"min(max({dvp},{-DVP_USE:.6g}),{DVP_USE:.6g})"
    xx = f"min(max({d},{-hh:.9g}),{hh:.9g})"

    def term(q: int) -> str:
        segs = []
        for k in range(x.size - 1):
            c = poly[k, q] / 1e9
            u = f"(({v})-{x[k]:.9g})*{1 / (x[k + 1] - x[k]):.12g}"
            segs.append(f"({c[0]:.12g}+{u}*({c[1]:.12g}+{u}*({c[2]:.12g}+{u}*{c[3]:.12g})))")
        e = segs[-1]
        for k in range(x.size - 3, -1, -1):
            e = f"(({v})<{x[k + 1]:.9g}?{segs[k]}:{e})"
        return e
    f0, a, b = term(0), term(1), term(2)
    return (f"{f0}+({a})*({xx})+({b})*({xx})*({xx})"
            f"+(({a})+2*({b})*({xx}))*(({d})-({xx}))")


def osc_subckt(p: Params, vdd: float) -> str:
    """osc_table: pll_osc's ports; the fitted table's frequency, the phase and the divider."""
    vth = vdd / 2
    lines = [
        "* osc_table: behavioural stand-in for pll_osc in the cold start run (bench only; written",
        f"* by benches/coldstart.py from the fitted set of {p.corner}, {p.temp:g} C: {', '.join(p.runs[:2])} ...).",
        "* f(band, vint, vp - vint) as model/params.py Params.surface reads the tuning table; phase",
        "* in cycles (1 V a cycle) on 1 nF, integrated while div_rst_b is high, returned to",
        "* -(first_cycles(N) + t_div N fref) while it is low; div rises at each multiple of N.",
        ".subckt osc_table vdd vss en ring_on vref_reg vint vp vcopy b0 b1 b2 n0 n1 n2 n3 n4",
        "+ div_rst_b lo_i_p lo_q_p lo_i_n lo_q_n div",
    ]
    for k in range(3):
        lines.append(f"Bs{k} sb{k} vss V = 0.5*(1+tanh({SMOOTH}*(V(b{k})-{vth:.6g})/{vdd:.6g}))")
    for k in range(5):
        lines.append(f"Bn{k} sn{k} vss V = 0.5*(1+tanh({SMOOTH}*(V(n{k})-{vth:.6g})/{vdd:.6g}))")
    lines.append(f"Brun srun vss V = 0.5*(1+tanh({SMOOTH}*(V(div_rst_b)-{vth:.6g})/{vdd:.6g}))")
    lines.append("Bnd nd vss V = " + "+".join(f"{1 << k}*V(sn{k})" for k in range(5)))
    for b in range(8):
        lines.append(f"Bf{b} f{b} vss V = " + band_expr(p, b))
    weights = []
    for b in range(8):
        w = "*".join(f"V(sb{k})" if (b >> k) & 1 else f"(1-V(sb{k}))" for k in range(3))
        weights.append(f"{w}*V(f{b})")
    lines.append("Bfsel fsel vss V = " + "+".join(weights))
    first = f"({p.div_first_cycles}-16+V(nd)+{p.t_div_s:.6g}*V(nd)*{p.fref:.6g})"
    g = PHASE_CAP / PHASE_TAU
    lines += [
        "* the phase: f (GHz) x 1 A a GHz into 1 nF while running; back to -first while held",
        f"Bph vss ph I = V(fsel)*V(srun) + {g:.6g}*(1-V(srun))*(-{first}-V(ph))",
        f"Cph ph vss {PHASE_CAP:.6g}",
        "* divider: high over the first half of each N cycles from ph = 0, low before",
        f"Bdiv divi vss V = {vdd:.6g}/2*(1+tanh(40*sin(2*pi*V(ph)/V(nd))))"
        f"*0.5*(1+tanh(10*(V(ph)/V(nd)+0.25)))",
        "Rdiv divi div 1k       $ output resistance of about a kit buffer's (buf_2, 1 to 2 kohm)",
        "* the loads that pll_osc puts on the loop side's nets (as osc_div_behav: estimates)",
        "Cl_vint vint vss 150f  $ load estimate: ring_vco's vi through its on TG, the large TGs' gates and ctl_comp",
        "Cl_vp vp vss 50f       $ load estimate: the small TGs' gates and ctl_comp on the vp path",
        "Cw_div div vss 8f      $ wire load estimate, as in pll_osc: divider output to the PFD",
        "* the outputs carry no signal here: held at vss",
        "Rlip lo_i_p vss 1meg", "Rlqp lo_q_p vss 1meg", "Rlin lo_i_n vss 1meg", "Rlqn lo_q_n vss 1meg",
        ".ends osc_table",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------ decks

def kit_buffer(name: str, src: str, node: str) -> str:
    return f"x{name} {src} 0 0 vddl vddl {node} sky130_fd_sc_hd__buf_2"


def deck(env: dict, p: Params, vvp: Path, t_stop: float) -> str:
    """The cold start deck (one transient from the supply's ramp)."""
    vdd = env["vdd"]
    out_nodes = [f"q_{n}" for n in OUT_ORDER]
    body = [
        f"coldstart: pll_ctrl and pll_loop, {env['corner']} {env['temp']:g} C, N = {env['ndiv']}",
        f".include {env['header']}", f".include {env['netlist']}",
        f".include {ROOT}/analog/pll_loop.spice",
        osc_subckt(p, vdd),
        f"Vdd vdd 0 pwl(0 0 {T_RAMP:.6g} {vdd})",
        "Vddl vddl vdd 0       $ the bench's logic supply: the kit buffers of the codes",
        f"Vrefs refs 0 pulse(0 {vdd} {T_REF0 - EDGE / 2:.6g} {EDGE:.6g} {EDGE:.6g} "
        f"{TREF / 2 - EDGE:.6g} {TREF:.6g})",
        "Rref refs ref 50",
        "* the logic: its inputs through adc bridges at vdd/2, its outputs through dac bridges",
        f".model toa adc_bridge in_low={vdd / 2:.6g} in_high={vdd / 2:.6g} rise_delay=1e-12 fall_delay=1e-12",
        f".model tod dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise={EDGE:.6g} t_fall={EDGE:.6g}",
        f'.model ctrl d_cosim simulation="ivlng" sim_args=["{vvp}"] delay={LOGIC_DELAY:.6g}',
        "aref [ref div wide] [d_ref d_div d_wide] toa",
        "actl [d_ref d_div d_wide] [" + " ".join(out_nodes) + "] ctrl",
        "adac [" + " ".join(out_nodes[:DRIVEN]) + "] [" + " ".join(f"s_{n}" for n in OUT_ORDER[:DRIVEN])
        + "] tod",
        "adone [q_done] [done_a] tod",
        "Rdone done_a 0 1meg",
        "* the time step's ceiling while the loop is closed: a clock of period TMAX while pfd_rst",
        "* is low (every edge of its dac bridge is a time point), still while it is high",
        f".model tick_osc d_osc cntl_array=[0 {0.2 * vdd:.4g} {0.3 * vdd:.4g} {vdd}] "
        f"freq_array=[{0.5 / TMAX:.6g} {0.5 / TMAX:.6g} 1e3 1e3] duty_cycle=0.5 rise_delay=1e-12 fall_delay=1e-12",
        "atick pfd_rst d_tick tick_osc",
        "atickb [d_tick] [tick_a] tod",
        "Rtick tick_a 0 1meg",
    ]
    body += [kit_buffer(f"k{n}", f"s_{n}", n) for n in OUT_ORDER[:DRIVEN]]
    loop_pins = ["ref", "en", "pfd_rst", "cp_en", "hold", "preset0", "preset1", "cal_up",
                 "cal_dn", "t0", "t1", "t2", "t3", "div", "wide", "vint", "vp", "vcopy", "vref_reg"]
    osc_pins = ["en", "ring_on", "vref_reg", "vint", "vp", "vcopy", "b0", "b1", "b2", "n0", "n1",
                "n2", "n3", "n4", "div_rst_b", "lo_i_p", "lo_q_p", "lo_i_n", "lo_q_n", "div"]
    body += ["xloop vdd 0 " + " ".join(loop_pins) + " pll_loop",
             "xosc vdd 0 " + " ".join(osc_pins) + " osc_table"]
    body += [f"C{o} {o} 0 20f" for o in ("lo_i_p", "lo_q_p", "lo_i_n", "lo_q_n")]
    body += [".save " + " ".join(SAVED),
             f".options method=trap klu reltol={RELTOL:g}",
             ".control",
             "* with XSPICE devices ngspice cuts trtol to 1 unless xtrtol is set: 7 is its default,",
             "* the trtol of every other bench (1.6x the time points at 1, first 4 us of a tt run)",
             "set xtrtol=7",
             "stop when v(done_a) > 0.5",
             f"tran 100p {t_stop:.6g} 0 {TMAX_OPEN:.6g} uic",
             "set filetype=binary",
             "write run.raw " + " ".join(SAVED),
             "quit", ".endc", ".end"]
    return "\n".join(body) + "\n"


def check_deck(p: Params, vdd: float, dvps=(-0.35, -0.15, -0.1, 0.0, 0.05, 0.1, 0.2, 0.35),
               sweep=(0.70, 1.35, 0.005)) -> str:
    """osc_table alone: each band's frequency node over a vint sweep at several dvp (the
    table's error against Params.freq is read from it)."""
    body = ["osc_table check", osc_subckt(p, vdd), f"Vdd vdd 0 {vdd}", "Vint vint 0 0.9",
            "Vdvp vp vint 0", "Vr div_rst_b 0 0"]
    for k in range(3):
        body.append(f"Vb{k} b{k} 0 0")
    for k in range(5):
        body.append(f"Vn{k} n{k} 0 {vdd if k == 4 else 0}")
    body.append("xosc vdd 0 vdd vdd 0 vint vp 0 b0 b1 b2 n0 n1 n2 n3 n4 div_rst_b l1 l2 l3 l4 div osc_table")
    body.append("Rd div 0 1meg")
    ctl = [".control", "set wr_singlescale", "set wr_vecnames"]
    for b in range(8):
        for k in range(3):
            ctl.append(f"alter vb{k} dc = {vdd if (b >> k) & 1 else 0}")
        for j, dv in enumerate(dvps):
            ctl.append(f"alter vdvp dc = {dv}")
            ctl.append(f"dc vint {sweep[0]} {sweep[1]} {sweep[2]}")
            ctl.append(f"wrdata check_b{b}_d{j}.txt v(xosc.fsel)")
            ctl.append("destroy all")
    ctl += ["quit", ".endc", ".end"]
    return "\n".join(body + ctl) + "\n"


def table_error(folder: Path, p: Params, dvps=(-0.35, -0.15, -0.1, 0.0, 0.05, 0.1, 0.2, 0.35)) -> dict:
    """The check deck's frequencies against Params.surface: the largest difference (Hz)."""
    worst, n = 0.0, 0
    for b in range(8):
        for j, dv in enumerate(dvps):
            path = folder / f"check_b{b}_d{j}.txt"
            try:
                rowsl = [ln.split() for ln in path.read_text().splitlines()[1:] if ln.strip()]
            except OSError as exc:
                raise ColdStartError(f"table check: {path.name} missing") from exc
            if not rowsl:
                raise ColdStartError(f"table check: {path.name} empty")
            for r in rowsl:
                v, f = float(r[0]), 1e9 * float(r[1])
                f_model = float(p.surface(b, v, dv)[0][0])
                worst = max(worst, abs(f - f_model))
                n += 1
    return {"points": n, "max_err_hz": worst}


# ------------------------------------------------------------------ reading

def read_raw(path: Path) -> dict:
    """An ngspice binary rawfile (real, one plot): {name: array}, 'time' among them."""
    try:
        data = path.read_bytes()
    except OSError as exc:
        raise ColdStartError(f"{path.name}: cannot be read ({exc.strerror})") from exc
    key = b"Binary:\n"
    at = data.find(key)
    if at < 0:
        raise ColdStartError(f"{path.name}: not a binary rawfile")
    head = data[:at].decode("ascii", "replace").splitlines()
    nvar = npts = None
    names = []
    in_vars = False
    for ln in head:
        if ln.startswith("Flags:") and "complex" in ln:
            raise ColdStartError(f"{path.name}: complex data")
        if ln.startswith("No. Variables:"):
            nvar = int(ln.split(":")[1])
        elif ln.startswith("No. Points:"):
            npts = int(ln.split(":")[1])
        elif ln.startswith("Variables:"):
            in_vars = True
        elif in_vars:
            parts = ln.split()
            if len(parts) >= 2:
                names.append(parts[1])
    if nvar is None or npts is None or len(names) != nvar:
        raise ColdStartError(f"{path.name}: header unreadable")
    arr = np.frombuffer(data[at + len(key):], dtype="<f8")
    if arr.size != nvar * npts:
        raise ColdStartError(f"{path.name}: {arr.size} numbers, header says {nvar} x {npts}")
    arr = arr.reshape(npts, nvar)
    if not np.all(np.isfinite(arr)):
        raise ColdStartError(f"{path.name}: a value that is not finite")
    out = {n.lower(): arr[:, k].copy() for k, n in enumerate(names)}
    if "time" not in out:
        raise ColdStartError(f"{path.name}: no time vector")
    t = out["time"]
    keep = np.concatenate([t[1:] > t[:-1], [True]])     # a repeated time point: the last kept
    if np.any(t[1:] < t[:-1]):
        raise ColdStartError(f"{path.name}: time runs backwards")
    return {k: v[keep] for k, v in out.items()}


@dataclass
class Events:
    states: list = field(default_factory=list)      # (t, state number)
    starts: list = field(default_factory=list)      # meas_start times
    counts: list = field(default_factory=list)      # dict per count
    windows: list = field(default_factory=list)     # (t, good)
    lock: list = field(default_factory=list)        # (t, value)
    fail: list = field(default_factory=list)        # (t, cal_fail, cause)
    dc: list = field(default_factory=list)          # (t, dc)
    outs: list = field(default_factory=list)        # (t, dout int)
    writes: list = field(default_factory=list)      # (t, addr, data)
    reads: list = field(default_factory=list)       # (t, addr, data)
    edges: list = field(default_factory=list)       # (t, reference rises so far)


def read_events(text: str) -> Events:
    """The wrapper's event log; every line must parse (time in ns, integers)."""
    ev = Events()
    fields = {"W": 3, "R": 3, "S": 2, "M": 1, "C": 7, "L": 2, "K": 2, "F": 3, "T": 2, "O": 2, "E": 2}
    for n, ln in enumerate(text.splitlines(), 1):
        if not ln.strip():
            continue
        parts = ln.split()
        kind = parts[0]
        if kind not in fields or len(parts) != 1 + fields[kind]:
            raise ColdStartError(f"event log line {n}: unreadable: {ln[:60]!r}")
        try:
            t = float(parts[1]) * 1e-9
            if kind == "O":     # x or z in a digit: an unknown output (before reset)
                vals = [None if re.fullmatch(r"[0-9a-fA-FxXzZ]+", parts[2]) and
                        re.search(r"[xXzZ]", parts[2]) else int(parts[2], 16)]
            else:
                vals = [int(x) for x in parts[2:]]
        except ValueError as exc:
            raise ColdStartError(f"event log line {n}: unreadable: {ln[:60]!r}") from exc
        if not math.isfinite(t) or t < 0:
            raise ColdStartError(f"event log line {n}: bad time")
        if kind == "S":
            ev.states.append((t, vals[0]))
        elif kind == "M":
            ev.starts.append(t)
        elif kind == "C":
            c, band, preset, up, dn, to = vals
            ev.counts.append(dict(t_log=t, count=c, band=band, preset=preset, cal_up=up,
                                  cal_dn=dn, timeout=to))
        elif kind == "L":
            ev.windows.append((t, vals[0]))
        elif kind == "K":
            ev.lock.append((t, vals[0]))
        elif kind == "F":
            ev.fail.append((t, vals[0], vals[1]))
        elif kind == "T":
            ev.dc.append((t, vals[0]))
        elif kind == "O":
            ev.outs.append((t, vals[0]))
        elif kind == "W":
            ev.writes.append((t, vals[0], vals[1]))
        elif kind == "R":
            ev.reads.append((t, vals[0], vals[1]))
        elif kind == "E":
            ev.edges.append((t, vals[0]))
    if not ev.states:
        raise ColdStartError("event log: no state recorded")
    return ev


def out_bits(word: int) -> dict:
    """A logged output word as {name: bit} (OUT_ORDER, first name most significant)."""
    w = len(OUT_ORDER)
    return {n: (word >> (w - 1 - k)) & 1 for k, n in enumerate(OUT_ORDER)}


def out_word(bits: dict) -> int:
    """out_bits' inverse (names absent are 0)."""
    w = len(OUT_ORDER)
    return sum((bits.get(n, 0) & 1) << (w - 1 - k) for k, n in enumerate(OUT_ORDER))


def outputs_at(ev: Events, t: float) -> dict:
    """The logic's outputs as logged last before t."""
    word = None
    for tt, w in ev.outs:
        if tt > t:
            break
        if w is not None:
            word = w
    if word is None:
        raise ColdStartError(f"no output word logged before {t * 1e6:.3f} us")
    return out_bits(word)


def value_at(t: np.ndarray, v: np.ndarray, at: float) -> float:
    if not t[0] <= at <= t[-1]:
        raise ColdStartError(f"no saved point at {at * 1e6:.4f} us")
    return float(np.interp(at, t, v))


DCT = 40                 # register DCT's reset value (rtl/regs.sv): the trim's target dc


def load_params(path: Path) -> tuple[Params, list[str]]:
    """The fitted set; a field that the model may hold unmeasured (params.UNMEASURED_OK) and
    that an earlier fit did not write is taken as unmeasured (null), and named."""
    try:
        d = json.loads(Path(path).read_text())
    except OSError as exc:
        raise ColdStartError(f"{path}: cannot be read ({exc.strerror})") from exc
    except json.JSONDecodeError as exc:
        raise ColdStartError(f"{path}: not JSON ({exc})") from exc
    if not isinstance(d, dict):
        raise ColdStartError(f"{path}: not a parameter set")
    absent = [k for k in mp.FIELDS if k not in d and k in mp.UNMEASURED_OK]
    for k in absent:
        d[k] = None
    try:
        return Params.from_dict(d), absent
    except mp.ParamsError as exc:
        raise ColdStartError(f"{path}: {exc}") from exc


def model_count(p: Params, band: int, ndiv: int, vint: float, dvp: float = 0.0) -> int:
    """Divider rising edges in WINDOW reference cycles at a settled vint: floor(WINDOW f /
    (N fref)), half the edges above div_fmax (model/rows.py count, the same figure)."""
    f = p.freq(band, vint, dvp)
    if p.div_fmax_hz is not None and f > p.div_fmax_hz:
        f /= 2
    return math.floor(cal.WINDOW * f / (ndiv * p.fref))


def model_counts(p: Params, ndiv: int) -> dict:
    """The model's band search (cal.band_search on p.freq at the settled presets vmid,
    vcal_lo, vcal_hi, vp on vint) and its trim at the kept band's lock point."""
    level = {"vmid": p.vmid, "lo": p.vcal_lo, "hi": p.vcal_hi}
    res = cal.band_search(lambda band, preset: model_count(p, band, ndiv, level[preset]))
    out = {"band": res.band, "fail": res.fail, "cause": res.cause, "trace": res.trace}
    vlock = p.vint_for(res.band, ndiv * p.fref) if not res.fail else None
    out["vint_lock"] = vlock
    if vlock is not None:
        cu = model_count(p, res.band, ndiv, vlock, p.cal_dvp(cal.NOMINAL_CODE, "up"))
        cd = model_count(p, res.band, ndiv, vlock, p.cal_dvp(cal.NOMINAL_CODE, "dn"))
        code, sat = cal.trim_code(cu - cd, cal.NOMINAL_CODE, DCT)
        out.update(c_up=cu, c_dn=cd, dc=cu - cd, trim=code, trim_sat=sat)
    return out


def read_run(ev: Events, raw: dict, p: Params, ndiv: int, states: dict) -> dict:
    """The run as a designer reads it (every figure from this run's log and vectors)."""
    t = raw["time"]
    res = {"states": [(ts, states.get(s, str(s))) for ts, s in ev.states]}
    level = {"vmid": p.vmid, "lo": p.vcal_lo, "hi": p.vcal_hi}
    counts = []
    for k, c in enumerate(ev.counts):
        t1 = c["t_log"] - TREF                   # the edge that closed the count
        t0 = t1 - cal.WINDOW * TREF              # the edge that opened it
        starts = [s for s in ev.starts if s <= t0]
        row = dict(c, index=k + 1, t0=t0, t1=t1,
                   settle_cycles=round((t0 - starts[-1]) / TREF) if starts else None)
        row["vint0"] = value_at(t, raw["v(vint)"], t0)
        row["vint1"] = value_at(t, raw["v(vint)"], t1)
        if c["preset"] in PRESET_NODE and not (c["cal_up"] or c["cal_dn"]):
            node = raw[PRESET_NODE[c["preset"]]]
            row["kind"] = f"band {c['band']} at {PRESET_NAME[c['preset']]}"
            row["v_preset"] = value_at(t, node, t1)   # the preset's level with vint arrived
            row["v_preset0"] = value_at(t, node, t0)
            row["preset_err"] = row["vint0"] - row["v_preset"]
            row["model"] = model_count(p, c["band"], ndiv, level[PRESET_MODEL[c["preset"]]])
        elif c["cal_up"] or c["cal_dn"]:
            row["kind"] = "trim " + ("cal_up" if c["cal_up"] else "cal_dn")
            row["model"] = None
        else:
            row["kind"] = "count without preset"
            row["model"] = None
        counts.append(row)
    res["counts"] = counts
    res["model"] = model_counts(p, ndiv)
    for kk, row in enumerate(counts):
        tr = res["model"]["trace"]
        if row["model"] is not None and kk < len(tr):
            row["model_step"] = tr[kk]
    # the trim pair's model counts at the model's lock point
    m = res["model"]
    for row in counts:
        if row["kind"] == "trim cal_up" and "c_up" in m:
            row["model"] = m["c_up"]
        if row["kind"] == "trim cal_dn" and "c_dn" in m:
            row["model"] = m["c_dn"]
    # band kept and trim code: the outputs when each close began
    closes = [ts for ts, s in res["states"] if s in ("CLOSE_NOM", "CLOSE")]
    res["band_kept"] = None
    res["trim_code"] = None
    for ts, s in res["states"]:
        if s == "CLOSE_NOM" and res["band_kept"] is None:
            o = outputs_at(ev, ts + 2 * TREF)
            res["band_kept"] = o["b0"] | o["b1"] << 1 | o["b2"] << 2
        if s == "CLOSE":
            o = outputs_at(ev, ts + 2 * TREF)
            res["trim_code"] = o["t0"] | o["t1"] << 1 | o["t2"] << 2 | o["t3"] << 3
    res["closes"] = closes
    res["dc"] = ev.dc[-1][1] if ev.dc else None
    res["fail"] = [(tf, f, c) for tf, f, c in ev.fail if f]
    res["lock_flag"] = [tl for tl, v in ev.lock if v]
    res["windows"] = ev.windows
    res["t_end"] = float(t[-1])
    # phase error at the PFD over each closed stretch
    ref = pm.crossings(t, raw["v(xloop.refb)"], p.vdd / 2)
    div = pm.crossings(t, raw["v(div)"], p.vdd / 2)
    stretches = []
    seq = res["states"] + [(res["t_end"], "END")]
    for (ta, sa), (tb, _) in zip(seq[:-1], seq[1:]):
        if sa not in CLOSED_STATES:
            continue
        if stretches and abs(stretches[-1]["t_b"] - ta) < 1e-12:
            stretches[-1]["t_b"] = tb
            stretches[-1]["states"].append(sa)
            continue
        stretches.append({"t_a": ta, "t_b": tb, "states": [sa]})
    for s in stretches:
        r = ref[(ref > s["t_a"] + TREF / 2) & (ref < s["t_b"])]
        if r.size == 0 or div.size == 0:
            s.update(err=np.array([]), t_ref=r, first_lock=None)
            continue
        err = pm.phase_errors(r, div, TREF)
        s["err"], s["t_ref"] = err, r
        s["first_lock"] = first_run(err, LOCK_LIMIT, LOCK_RUN)
    res["stretches"] = stretches
    return res


def first_run(err: np.ndarray, limit: float, run: int) -> int | None:
    """Index of the cycle that completes the first `run` cycles in a row with |err| <= limit
    (NaN: no comparison, not locked); None if none."""
    n = 0
    for k, e in enumerate(err):
        n = n + 1 if abs(e) <= limit else 0        # NaN compares False
        if n >= run:
            return k
    return None


def table(res: dict, p: Params, ndiv: int) -> str:
    """The run as a short markdown table and notes."""
    us = lambda x: f"{x * 1e6:.3f}"   # noqa: E731
    out = ["| state | entered (us) |", "|---|---|"]
    out += [f"| {s} | {us(ts)} |" for ts, s in res["states"]]
    out += ["", "| # | count | t start (us) | settle (cycles) | count | model | vint start (V) | "
            "preset level (V) | preset error (mV) | vint moved in the count (mV) |",
            "|---|---|---|---|---|---|---|---|---|---|"]
    for r in res["counts"]:
        pe = f"{r['preset_err'] * 1e3:+.2f}" if "preset_err" in r else ""
        vp = f"{r['v_preset']:.4f}" if "v_preset" in r else ""
        mod = "" if r["model"] is None else str(r["model"])
        st = "" if r["settle_cycles"] is None else str(r["settle_cycles"])
        out.append(f"| {r['index']} | {r['kind']} | {us(r['t0'])} | {st} | {r['count']}"
                   f"{' (timeout)' if r['timeout'] else ''} | {mod} | {r['vint0']:.4f} | {vp} | {pe} | "
                   f"{(r['vint1'] - r['vint0']) * 1e3:+.2f} |")
    m = res["model"]
    out += ["", f"band kept: {res['band_kept']} (model: {m['band']}"
            f"{', fail cause ' + str(m['cause']) if m['fail'] else ''})"]
    if "trim" in m:
        out.append(f"trim code: {res['trim_code']}, dc {res['dc']} (model at its lock point "
                   f"{m['vint_lock']:.4f} V: code {m['trim']}, dc {m['dc']}"
                   f"{', saturated' if m['trim_sat'] else ''})")
    else:
        out.append(f"trim code: {res['trim_code']}, dc {res['dc']}")
    over = [r for r in res["counts"] if "preset_err" in r and abs(r["preset_err"]) > PRESET_TOL]
    n_pre = sum(1 for r in res["counts"] if "preset_err" in r)
    out.append(f"counts started more than {PRESET_TOL * 1e3:g} mV from their preset: {len(over)} of {n_pre}")
    for s in res["stretches"]:
        e = s["err"]
        fin = e[np.isfinite(e)]
        first = f"{e[0] * 1e12:+.0f} ps" if e.size and np.isfinite(e[0]) else "none"
        fl = s["first_lock"]
        lock_txt = (f"{LOCK_RUN} cycles within {LOCK_LIMIT * 1e12:.0f} ps completed at cycle {fl + 1} "
                    f"({us(s['t_ref'][fl])} us)" if fl is not None else
                    f"never {LOCK_RUN} cycles in a row within {LOCK_LIMIT * 1e12:.0f} ps")
        tail = e[-LOCK_RUN:] if e.size >= LOCK_RUN else e
        tail_txt = (f"; last {tail.size} cycles: mean {np.nanmean(tail) * 1e12:+.1f} ps, "
                    f"largest |error| {np.nanmax(np.abs(tail)) * 1e12:.1f} ps" if tail.size and
                    np.isfinite(tail).any() else "")
        out.append(f"closed {'/'.join(s['states'])} {us(s['t_a'])} ... {us(s['t_b'])} us: "
                   f"{e.size} comparisons ({fin.size} with a divider edge within half a period), "
                   f"first error {first}; {lock_txt}{tail_txt}")
    out.append("logic's lock flag: " + (", ".join(us(x) + " us" for x in res["lock_flag"])
                                        if res["lock_flag"] else "never set"))
    out.append("cal_fail: " + ("; ".join(f"{us(tf)} us, cause {c}" for tf, _, c in res["fail"])
                               if res["fail"] else "never set"))
    out.append(f"run ends at {us(res['t_end'])} us")
    return "\n".join(out) + "\n"


# ------------------------------------------------------------------ running

def default_params(corner: str, temp: str | None) -> Path:
    name = f"params_{corner}" + (f"_temp_{temp}" if temp not in (None, "") else "") + ".json"
    return ROOT / "docs" / "runs" / name


def prepare(folder: Path, corner: str, temp: str | None) -> dict:
    cmd = [str(ROOT / "benches" / "sim_block.sh"), "--prepare", str(folder), corner]
    if temp not in (None, ""):
        cmd.append(str(temp))
    r = subprocess.run(cmd, capture_output=True, text=True)
    if r.returncode != 0:
        raise ColdStartError(f"sim_block.sh --prepare failed: {r.stderr.strip()}")
    env = dict(kv.split("=", 1) for kv in r.stdout.split())
    return {"header": env["SIGNOFF_HEADER"], "netlist": env["SIGNOFF_NETLIST"],
            "vdd": float(env["SIGNOFF_VDD"]), "temp": float(env["SIGNOFF_TEMP"]), "corner": corner}


def compile_logic(folder: Path, regs: dict, ndiv: int) -> Path:
    if shutil.which("iverilog") is None:
        raise ColdStartError("iverilog (Icarus Verilog) is not on PATH")
    vvp = folder / "coldstart.vvp"
    params = {"A_CTRL": regs["CTRL"], "A_NDIV": regs["NDIV"], "A_SETTLE": regs.get("SETTLE", -1),
              "NDIV": ndiv, "RST_CYCLES": RST_CYCLES, "WR_NDIV_CYCLE": WR_NDIV_CYCLE,
              "WR_CTRL_CYCLE": WR_CTRL_CYCLE, "DONE_CYCLES": DONE_CYCLES,
              "NOUT": len(OUT_ORDER)}
    cmd = ["iverilog", "-g2012", "-o", str(vvp)] + \
          [f"-Pcoldstart_top.{k}={v}" for k, v in params.items()] + \
          [str(WRAPPER)] + [str(s) for s in sorted(RTL.glob("*.sv"))]
    r = subprocess.run(cmd, capture_output=True, text=True)
    if r.returncode != 0:
        raise ColdStartError(f"iverilog failed:\n{r.stderr.strip()}")
    (folder / "compile.txt").write_text(" ".join(cmd) + "\n" + r.stderr)
    # the sources as compiled, and the tree's state, for the record
    used = folder / "rtl_used"
    used.mkdir(exist_ok=True)
    for src in [WRAPPER] + sorted(RTL.glob("*.sv")):
        shutil.copy(src, used / src.name)
    git = ["git", "-C", str(ROOT)]
    head = subprocess.run(git + ["log", "-1", "--format=%h %cI"], capture_output=True, text=True)
    stat = subprocess.run(git + ["diff", "--stat", "--", "analog", "rtl"], capture_output=True,
                          text=True)
    (folder / "sources.txt").write_text(f"commit {head.stdout.strip() or 'unknown'}\n"
                                        f"git diff --stat -- analog rtl:\n{stat.stdout}")
    return vvp


def run_spice(folder: Path, name: str, text: str, nice: int = 5, progress=None) -> float:
    (folder / f"{name}.sp").write_text(text)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    t0 = time.time()
    with open(folder / f"{name}.log", "w") as log:
        proc = subprocess.Popen(["nice", "-n", str(nice), "ngspice", "-b", f"{name}.sp"],
                                cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        while proc.poll() is None:
            time.sleep(30)
            if progress:
                progress(time.time() - t0)
    wall = time.time() - t0
    if proc.returncode != 0:
        tail = (folder / f"{name}.log").read_text().splitlines()[-15:]
        raise ColdStartError(f"{name}: ngspice exit {proc.returncode}\n" + "\n".join(tail))
    return wall


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt", choices=("tt", "ss", "ff"))
    ap.add_argument("--temp", default=None)
    ap.add_argument("--ndiv", type=int, default=16)
    ap.add_argument("--params", default=None)
    ap.add_argument("--stop", type=float, default=260e-6, help="largest simulated time (s)")
    ap.add_argument("--out", default=None)
    ap.add_argument("--read-only", action="store_true", help="read an existing run folder")
    a = ap.parse_args(argv)
    if not cal.N_MIN <= a.ndiv <= cal.N_MAX:
        raise ColdStartError(f"N = {a.ndiv} is outside {cal.N_MIN} ... {cal.N_MAX}")
    tag = a.corner + (f"_{a.temp}" if a.temp not in (None, "") else "") + f"_n{a.ndiv}"
    folder = Path(a.out) if a.out else ROOT / "build" / "coldstart" / tag
    params = Path(a.params) if a.params else default_params(a.corner, a.temp)
    p, absent = load_params(params)
    if absent:
        print(f"{params}: no {', '.join(absent)} in the file (an earlier fit): taken as unmeasured",
              flush=True)
    states = seq_states((RTL / "seq.sv").read_text())
    if not a.read_only:
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        env = prepare(folder, a.corner, a.temp)
        if abs(env["vdd"] - p.vdd) > 1e-6 or abs(env["temp"] - p.temp) > 1e-6 \
                or p.corner.split("_")[0] != a.corner:
            raise ColdStartError(f"{params}: fitted at {p.corner} {p.vdd} V {p.temp} C, the run "
                                 f"is {a.corner} {env['vdd']} V {env['temp']} C")
        env["ndiv"] = a.ndiv
        regs = register_map((RTL / "regs.sv").read_text())
        vvp = compile_logic(folder, regs, a.ndiv)
        run_spice(folder, "check", check_deck(p, env["vdd"]), nice=0)
        chk = table_error(folder, p)
        print(f"osc_table against Params.surface: {chk['points']} points, largest error "
              f"{chk['max_err_hz']:.3g} Hz", flush=True)
        log = folder / "coldstart_events.txt"
        prog = folder / "progress.txt"

        def progress(wall):
            try:
                lines = log.read_text().splitlines()
                with open(folder / "coldstart.log", "rb") as f:
                    f.seek(0, 2)
                    f.seek(max(0, f.tell() - 200))
                    tail = f.read().decode("ascii", "replace")
            except OSError:
                return
            sim = re.findall(r"Reference value :\s*([-+0-9.eE]+)", tail)
            last = [ln for ln in lines if ln[:1] in "SE"][-1:] if lines else []
            with open(prog, "a") as f:
                f.write(f"{wall:.0f} s wall, {float(sim[-1]) * 1e6 if sim else 0:.3f} us simulated: "
                        f"{last[0] if last else ''}\n")
        print(f"run folder {folder}; registers {regs}; enable written at {ENABLE_AT * 1e6:.3f} us",
              flush=True)
        wall = run_spice(folder, "coldstart", deck(env, p, vvp, a.stop), progress=progress)
        (folder / "wall.txt").write_text(f"{wall:.1f}\n")
        print(f"coldstart: {wall / 60:.1f} min wall", flush=True)
    ev = read_events((folder / "coldstart_events.txt").read_text())
    raw = read_raw(folder / "run.raw")
    res = read_run(ev, raw, p, a.ndiv, states)
    txt = table(res, p, a.ndiv)
    (folder / "table.md").write_text(txt)
    print(txt)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ColdStartError as exc:
        print(f"coldstart: {exc}", file=sys.stderr)
        sys.exit(1)
