#!/usr/bin/env python3
"""The loop bench: the whole PLL closed at one corner, N = 16 (800 MHz).

signoff runs this as the command bench `loop` (signoff/pll.toml) once a corner, with
SIGNOFF_HEADER (kit models and corner), SIGNOFF_NETLIST (the leaf cells), SIGNOFF_DIR (the run
folder) and SIGNOFF_VDD set; every deck it writes includes those two files and the parents from
analog/. `make lock` runs the full form with the same models and cells, prepared by
benches/sim_block.sh --prepare. Runs, each named in the output:

  char_<c>    the oscillator as it sits in the loop (bias, vreg, ring_vco, four buffers with
              20 fF): every band at vint = vmid, the band nearest 800 MHz there (the band
              search's choice), three vint points in it on 800 MHz's side of vmid, then long
              points at the interpolated vint, refined by secant steps, with vp -/+ 50 mV
              there for Kvp: the preset that calibration would leave, and the behavioural
              oscillator's fit.
  align_<c>   pll_core with the loop open, up to the divider's first edge after release: the
              reference's phase is then set so that the first comparison has the error wanted.

Form `full` (the specification's whole-loop run; `make lock`):
  full_<c>    pll_core on transistors, closed from preset band, trim 5 and vint, with a first
              phase error of over 1 ns at the detector (divider late), for CYCLES
              reference cycles. Every figure comes from this run.
Form `two-run` (the specification's stand-in when the full run takes over 30 minutes a
corner; the recorded run time is in docs/runs/):
  settle_<c>  bias, PFD, both pumps, cint and the reference buffer on transistors, with the
              oscillator and divider behavioural (benches/behav/osc_div_behav.spice, fitted in
              char_<c>); same start as full_<c>: locked_cycles, static_phase_error_ps.
  step_<c>    pll_core on transistors alone, started in lock at the vint that settle_<c> ends
              at (plus the ring start's pull on vint, measured in align_<c>), STEADY
              cycles in lock, then the reference advanced by 1 ns, and STEP_CYCLES
              more: count_error, ref_spur_dbc and power_mw over the steady cycles,
              correction_pct over the ten cycles after the step.
Figures (names fixed by the locked rows): locked_cycles, count_error, correction_pct,
ref_spur_dbc, static_phase_error_ps, power_mw. The bench exits non-zero when a simulation
fails or a figure cannot be measured.
"""
from __future__ import annotations

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pllmeas as pm  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
FREF = 50e6
TREF = 1 / FREF
NDIV = 16
FTARGET = NDIV * FREF
VMID = 0.9               # the bias's vmid (docs/blocks.md): band search presets vint there
LOCK_LIMIT = 300e-12     # |phase error| counted as locked (the lock rows' definition)
CYCLES = 50              # full and settling runs: comparisons after the loop closes
HOLD_WINDOW = 32         # cycles at the end over which spur, offset, count and power are taken
FIRST_ERROR = 1.5e-9     # first phase error of the full and settling runs, set at the reference
                         # source: at the detector, after the reference buffer and the loop's
                         # closing, 1.2 to 1.4 ns (1.2 ns set here gave 0.89 ns in full_tt)
STEADY = 5               # step run: reference cycles in lock before the step
STEP_CYCLES = 10         # step run: comparisons after the 1 ns step
STEP = 1.0e-9
TRIM = 5                 # cp_prop's nominal code: no trim
REFINE_TOL = 0.25e6      # the preset vint puts the oscillator within this of 800 MHz
REFINE_RUNS = 5
DVP = 0.05               # vp steps for the proportional gain
T_RING = 2e-9            # ring_on rises
T_REL = 20.3e-9          # the divider is released (its first edge comes N cycles later)
TMAX = 25e-12            # largest time step of a transistor run: 50 a cycle at 800 MHz
PARENTS = ["ring_core", "ring_vco", "divider", "pll_core"]
OUTPUTS = ["lo_i_p", "lo_q_p", "lo_i_n", "lo_q_n"]
PROBES = ["ref", "div", "lo_i_p", "i(vdd)", "vint", "vp"]


class BenchError(RuntimeError):
    pass


def run_ngspice(folder: Path, name: str, text: str) -> str:
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    res = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = res.stdout + res.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [ln for ln in log.splitlines() if ln.lower().startswith("error")]
    if res.returncode != 0 or bad:
        raise BenchError(f"{name}: ngspice failed (exit {res.returncode}): {' | '.join(bad[:3])}")
    return log


def head(env: dict, behavioural: bool = False) -> str:
    lines = [f".include {env['header']}", f".include {env['netlist']}"]
    lines += [f".include {ROOT}/analog/{p}.spice" for p in PARENTS]
    if behavioural:
        lines.append(f".include {ROOT}/benches/behav/osc_div_behav.spice")
    return "\n".join(lines)


def kit_buffer(name: str, src: str, node: str) -> str:
    """A logic code from the bench reaches the IP through a kit buffer on the bench's supply."""
    return f"x{name} {src} 0 0 vddl vddl {node} sky130_fd_sc_hd__buf_2"


def band_bits(band: int) -> list[int]:
    return [(band >> k) & 1 for k in range(3)]


def pwl(points) -> str:
    return "pwl(" + " ".join(f"{t:.6g} {v}" for t, v in points) + ")"


def step_wave(t: float, before, after) -> str:
    return pwl([(0, before), (t - 50e-12, before), (t + 50e-12, after)])


def nodeset(prefix: str, pfd: bool, regulator: bool) -> str:
    """Starting guesses for the operating point (released in the transient): the kit
    resistors' voltage coefficient lets the solver settle far outside the supplies (vreg's
    feedback node at 105 V, vring at -0.5 V, seen at tt), or overflow the resistor model on
    the PFD's filter nodes (seen at ss): docs/failures/nonphysical-operating-points.md."""
    guess = {"vmid": 0.9}
    if pfd:
        guess.update({"xpfd.o2": 0.0, "xpfd.o3": 0.0, "xpfd.a": 0.0, "xpfd.a2": 0.0})
    if regulator:
        guess.update({"vring": 1.45, "xvreg.fb": 0.9})
    return ".nodeset " + " ".join(f"v({prefix}{k})={v}" for k, v in guess.items())


def crossings_of(data: dict, name: str, vdd: float) -> np.ndarray:
    return pm.crossings(data["time"], data[name], vdd / 2, "rise")


# ---------------------------------------------------------------- characterisation

def char_deck(env: dict, name: str, segments: list[dict], t_seg: float, tmax: float) -> str:
    """Oscillator in its loop surroundings, one transient: after 35 ns of start-up (the
    regulator's hand-over from its dummy load), one segment of t_seg a point; each segment
    sets band, vint and vp's offset from vmid."""
    t0 = 35e-9
    v = env["vdd"]
    band_pts = [[(0, band_bits(segments[0]["band"])[k] * v)] for k in range(3)]
    vint_pts, dvp_pts = [(0, segments[0]["vint"])], [(0, segments[0].get("dvp", 0.0))]
    for i, seg in enumerate(segments[1:], 1):
        t = t0 + i * t_seg
        prev = segments[i - 1]
        for k in range(3):
            band_pts[k] += [(t - 50e-12, band_bits(prev["band"])[k] * v),
                            (t + 50e-12, band_bits(seg["band"])[k] * v)]
        vint_pts += [(t - 50e-12, prev["vint"]), (t + 50e-12, seg["vint"])]
        dvp_pts += [(t - 50e-12, prev.get("dvp", 0.0)), (t + 50e-12, seg.get("dvp", 0.0))]
    body = [f"{name}: oscillator as in the loop", head(env),
            "Vdd vdd 0 {vdd}", "Vddl vddl 0 {vdd}",
            "xbias vdd 0 en ibp ibi vmid vcal_lo vcal_hi vref_reg bias",
            "xvreg vdd 0 en ring_on vref_reg vring vreg",
            "Rbp ibp 0 100k", "Rbi ibi 0 100k",
            "Ven en_s 0 {vdd}", kit_buffer("ben", "en_s", "en"),
            "Vron ron_s 0 " + step_wave(T_RING, 0, v), kit_buffer("bron", "ron_s", "ring_on"),
            "Vint vint 0 " + pwl(vint_pts),
            "Vvp vp vmid " + pwl(dvp_pts),
            "xvco vdd 0 vring ring_on vint vp b0 b1 b2 n0p n0n n1p n1n n2p n2n n3p n3n vint ring_vco",
            "xbip vdd 0 vring n0p n0n ring_on lo_i_p buf_cml2cmos",
            "xbqp vdd 0 vring n2p n2n ring_on lo_q_p buf_cml2cmos",
            "xbin vdd 0 vring n0n n0p ring_on lo_i_n buf_cml2cmos",
            "xbqn vdd 0 vring n2n n2p ring_on lo_q_n buf_cml2cmos",
            "xdclk lo_i_p 0 0 vdd vdd dclk sky130_fd_sc_hd__buf_2"]
    body += [f"C{o} {o} 0 20f" for o in OUTPUTS]
    for k in range(3):
        body += [f"Vb{k} bs{k} 0 " + pwl(band_pts[k]), kit_buffer(f"bb{k}", f"bs{k}", f"b{k}")]
    t_stop = t0 + len(segments) * t_seg
    body += [nodeset("", pfd=False, regulator=True)]
    body += [".options method=trap klu", ".control", f"tran 5p {t_stop:.6g} 0 {tmax:.3g}",
             "wrdata osc.txt v(lo_i_p)", "quit", ".endc", ".end"]
    return "\n".join(body) + "\n"


def segment_frequencies(folder: Path, n: int, t_seg: float, vdd: float) -> list[float]:
    """Mean frequency of lo_i_p in each segment, from 3 ns after its change to its end;
    0 where a segment holds fewer than three edges (too slow, or stopped)."""
    data = pm.read_wrdata(folder / "osc.txt", ["lo_i_p"])
    edges = crossings_of(data, "lo_i_p", vdd)
    out = []
    for i in range(n):
        lo, hi = 35e-9 + i * t_seg + 3e-9, 35e-9 + (i + 1) * t_seg
        e = edges[(edges >= lo) & (edges <= hi)]
        out.append(pm.mean_frequency(e) if e.size >= 3 else 0.0)
    return out


def characterise(env: dict, folder: Path) -> dict:
    vdd = env["vdd"]
    scan = [{"band": b, "vint": VMID} for b in range(8)]
    run_ngspice(folder, f"char_{env['corner']}_scan", char_deck(env, "scan", scan, 12e-9, TMAX))
    f_scan = segment_frequencies(folder, 8, 12e-9, vdd)
    if max(f_scan) <= 0:
        raise BenchError("characterisation: the oscillator did not run in any band")
    band = min(range(8), key=lambda b: abs(f_scan[b] - FTARGET) if f_scan[b] > 0 else 1e30)
    # three points on the side of vmid where 800 MHz lies, so the fit interpolates
    side = 1.0 if f_scan[band] < FTARGET else -1.0
    v3 = np.array(sorted([VMID, VMID + side * 0.15, VMID + side * 0.3]))
    pts = [{"band": band, "vint": float(v)} for v in v3]
    run_ngspice(folder, f"char_{env['corner']}_band", char_deck(env, "band", pts, 15e-9, TMAX))
    f3 = np.array(segment_frequencies(folder, 3, 15e-9, vdd))
    if np.any(f3 <= 0) or np.any(np.diff(f3) <= 0):
        raise BenchError(f"band {band}: frequency does not rise with vint: {f3 / 1e6} MHz")
    coef = np.polyfit(v3, f3, 2)
    roots = [r.real for r in np.roots(coef - np.array([0, 0, FTARGET]))
             if abs(r.imag) < 1e-9 and 0.45 <= r.real <= 1.35]
    if not roots:
        raise BenchError(f"band {band}: 800 MHz lies outside vint 0.45 .. 1.35 V ({f3 / 1e6} MHz)")
    vint0 = min(roots, key=lambda r: abs(r - VMID))
    kvi = float(np.polyval(np.polyder(coef), vint0))
    # refine: longer segments, secant steps on the local slope, until the frequency is within
    # REFINE_TOL of 800 MHz (at most REFINE_RUNS runs); each run also takes vp -/+ DVP there
    vint, f_ref, kvp = float(vint0), 0.0, 0.0
    tried = []
    for i in range(REFINE_RUNS):
        segs = [{"band": band, "vint": vint}, {"band": band, "vint": vint, "dvp": -DVP},
                {"band": band, "vint": vint, "dvp": DVP}]
        run_ngspice(folder, f"char_{env['corner']}_refine{i}",
                    char_deck(env, f"refine{i}", segs, 25e-9, 20e-12))
        f_ref, f_lo, f_hi = segment_frequencies(folder, 3, 25e-9, vdd)
        if min(f_ref, f_lo, f_hi) <= 0:
            raise BenchError(f"characterisation: no frequency at vint {vint:.4f} V")
        kvp = (f_hi - f_lo) / (2 * DVP)
        tried.append((vint, f_ref))
        if abs(f_ref - FTARGET) <= REFINE_TOL:
            break
        # secant on the last two points once there are two, else the quadratic's slope
        (v1, f1), (v2, f2) = tried[-2:] if len(tried) > 1 else ((vint0, 0.0), (vint, f_ref))
        slope = (f2 - f1) / (v2 - v1) if len(tried) > 1 and v2 != v1 else kvi
        if not 0.2 * kvi < slope < 5 * kvi:
            slope = kvi  # two points too close to give a slope: keep the fitted one
        vint += (FTARGET - f_ref) / slope
    else:
        raise BenchError("characterisation: no vint within tolerance of 800 MHz: " +
                         ", ".join(f"{v:.5f} V -> {f / 1e6:.3f} MHz" for v, f in tried))
    return {"band": band, "vint": vint, "kvi": kvi, "kvp": float(kvp), "f_scan": f_scan,
            "f_ref": f_ref, "vint0": float(vint0), "coef": coef, "refine_runs": i + 1}


# ---------------------------------------------------------------- the closed loop

def ref_wave(rises: list[float], vdd: float) -> str:
    """Reference: 100 ps edges, high for half a period after each rise (mid-edge times)."""
    if not rises:
        return "0"
    pts = [(0, 0)]
    for r in rises:
        pts += [(r - 50e-12, 0), (r + 50e-12, vdd), (r + TREF / 2 - 50e-12, vdd),
                (r + TREF / 2 + 50e-12, 0)]
    return pwl(pts)


def loop_deck(env: dict, name: str, band: int, vint0: float, rises: list[float],
              t_close: float | None, t_stop: float, behavioural: dict | None = None) -> str:
    """pll_core (or, with `behavioural`, the settling netlist) with its logic codes through
    kit buffers, the reference through 50 ohm, 20 fF on each output."""
    vdd = env["vdd"]
    t_close = t_close if t_close is not None else 2 * t_stop      # never: the loop stays open
    body = [f"{name}: the loop at N = {NDIV}", head(env, behavioural is not None),
            "Vdd vdd 0 {vdd}", "Vddl vddl 0 {vdd}",
            "Vrefs refs 0 " + ref_wave(rises, vdd), "Rref refs ref 50"]
    static = {"en": 1, "preset0": 0, "preset1": 0, "cal_up": 0, "cal_dn": 0}
    static.update({f"t{k}": (TRIM >> k) & 1 for k in range(4)})
    static.update({f"b{k}": bit for k, bit in enumerate(band_bits(band))})
    static.update({f"n{k}": (NDIV >> k) & 1 for k in range(5)})
    # static codes: one kit buffer holds every code bit at 1, one every bit at 0
    body += ["Vhi s_hi 0 {vdd}", kit_buffer("khi", "s_hi", "code_hi"),
             "Vlo s_lo 0 0", kit_buffer("klo", "s_lo", "code_lo")]
    port = {node: ("code_hi" if bit else "code_lo") for node, bit in static.items()}
    dynamic = {"ring_on": (T_RING, 0, vdd), "div_rst_b": (T_REL, 0, vdd),
               "pfd_rst": (t_close, vdd, 0), "cp_en": (t_close, 0, vdd), "hold": (t_close, vdd, 0)}
    for node, (t, a, b) in dynamic.items():
        body += [f"V{node} s_{node} 0 " + step_wave(t, a, b), kit_buffer(f"k{node}", f"s_{node}", node)]
    if behavioural is None:
        pins = ["ref", "en", "ring_on", "pfd_rst", "cp_en", "hold", "preset0", "preset1", "cal_up",
                "cal_dn", "t0", "t1", "t2", "t3", "b0", "b1", "b2", "n0", "n1", "n2", "n3", "n4",
                "div_rst_b"] + OUTPUTS + ["div", "wide"]
        body += ["xpll vdd 0 " + " ".join(port.get(p, p) for p in pins) + " pll_core"]
        body += [f"C{o} {o} 0 20f" for o in OUTPUTS]
        body += [f".ic v(xpll.vint)={vint0:.6f} v(xpll.vcp)={vint0:.6f}",
                 nodeset("xpll.", pfd=True, regulator=True)]
        probes = "v(xpll.refb) v(div) v(lo_i_p) i(vdd) v(xpll.vint) v(xpll.vp)"
    else:
        b = behavioural
        t = port  # trim bits and presets from the same code buffers
        body += [f"xbias vdd 0 {t['en']} ibp ibi vmid vcal_lo vcal_hi vref_reg bias",
                 "xrefb ref 0 0 vdd vdd refb sky130_fd_sc_hd__buf_2",
                 "xpfd vdd 0 refb div pfd_rst up up_b dn dn_b wide pfd",
                 f"xcpp vdd 0 up up_b dn dn_b cp_en {t['cal_up']} {t['cal_dn']} "
                 f"{t['t0']} {t['t1']} {t['t2']} {t['t3']} ibp vmid vp cp_prop",
                 "xcpi vdd 0 up up_b dn dn_b cp_en ibi vcp cp_int",
                 f"xcint vdd 0 vcp vint hold {t['preset0']} {t['preset1']} vmid vcal_lo vcal_hi vcopy cint",
                 f"xosc vint vp vmid div 0 osc_div_behav fc={b['fc']:.9g} vc={b['vc']:.6f} "
                 f"k1={b['k1']:.6g} k2={b['k2']:.6g} kvp={b['kvp']:.6g} ndiv={NDIV} vhi={vdd}",
                 "Cw_div div 0 8f", "Cw_refb refb 0 8f", "Cw_vint vint 0 15f", "Cw_vp vp 0 10f",
                 "Rlo lo_i_p 0 1meg"]  # no oscillator output in this run: the probe reads 0
        body += [f".ic v(vint)={vint0:.6f} v(vcp)={vint0:.6f} v(xosc.ph)={b['ph0']:.9g}",
                 nodeset("", pfd=True, regulator=False)]
        probes = "v(refb) v(div) v(lo_i_p) i(vdd) v(vint) v(vp)"
    tmax = TMAX if behavioural is None else 50e-12
    body += [".options method=trap klu", ".control", f"tran 5p {t_stop:.6g} 0 {tmax:.3g}",
             f"wrdata {name}.txt {probes}", "quit", ".endc", ".end"]
    return "\n".join(body) + "\n"


def align(env: dict, folder: Path, band: int, vint0: float) -> tuple[float, float]:
    """With the loop open: the time of the divider's first rising edge after release, and how
    far vint has moved from its initial condition by then (the ring's start draws charge
    from the integral capacitor through the TGs' gates; a closed run presets that much more)."""
    name = f"align_{env['corner']}"
    t_stop = T_REL + 1.5 * NDIV / FTARGET + 4e-9
    run_ngspice(folder, name, loop_deck(env, name, band, vint0, [], None, t_stop))
    data = pm.read_wrdata(folder / f"{name}.txt", PROBES)
    div = crossings_of(data, "div", env["vdd"])
    div = div[div > T_REL]
    if div.size == 0:
        raise BenchError(f"{name}: the divider gave no edge after release")
    t_d1 = float(div[0])
    dv = float(np.interp(t_d1 - FIRST_ERROR - TREF / 2, data["time"], data["vint"])) - vint0
    return t_d1, dv


def comparisons(data: dict, vdd: float, t_first: float):
    """Reference edges from the first comparison on, and the phase error at each."""
    ref = crossings_of(data, "ref", vdd)
    ref = ref[ref > t_first - TREF / 4]
    err = pm.phase_errors(ref, crossings_of(data, "div", vdd), TREF)
    return ref, err


def run_closed(env, folder, name, band, vint0, t_first, cycles, behavioural=None, step_at=None):
    """A closed-loop run whose first comparison is the reference edge at t_first."""
    rises = [t_first + k * TREF - (STEP if step_at is not None and k >= step_at else 0.0)
             for k in range(-1, cycles + 1)]
    t_stop = rises[-1] + 3e-9
    run_ngspice(folder, name, loop_deck(env, name, band, vint0, rises, t_first - TREF / 2,
                                        t_stop, behavioural))
    return pm.read_wrdata(folder / f"{name}.txt", PROBES)


def hold_window(data, ref, err, vdd, first: int, last: int):
    """Count, spur, mean offset and power over comparisons first .. last (reference cycles
    between them)."""
    win_ref = ref[first:last + 1]
    osc = crossings_of(data, "lo_i_p", vdd)
    win_osc = osc[(osc >= win_ref[0]) & (osc <= win_ref[-1])]
    return {"count_error": pm.count_error(win_ref, osc, NDIV),
            "ref_spur_dbc": pm.ref_spur_dbc(win_osc, FREF),
            "static_phase_error_ps": abs(pm.static_phase_error(err[first:last])) * 1e12,
            "power_mw": pm.average_power(data["time"], -data["i(vdd)"], vdd,
                                         win_ref[0], win_ref[-1]) * 1e3}


def errors_line(err) -> str:
    return " ".join("nan" if np.isnan(e) else f"{e * 1e12:.0f}" for e in err)


def full_form(env, folder, ch, t_d1):
    c = env["corner"]
    name = f"full_{c}"
    t_first = t_d1 - FIRST_ERROR
    data = run_closed(env, folder, name, ch["band"], ch["vint"] - ch["dv_start"], t_first, CYCLES)
    ref, err = comparisons(data, env["vdd"], t_first)
    if ref.size < CYCLES:
        raise BenchError(f"{name}: only {ref.size} comparisons")
    fig = hold_window(data, ref, err, env["vdd"], ref.size - HOLD_WINDOW - 1, ref.size - 1)
    fig["locked_cycles"] = pm.locked_cycles(err, LOCK_LIMIT)
    fig["correction_pct"] = pm.correction_pct(err, 10)
    notes = [f"# run {name} (transistors, schematic): first error {err[0] * 1e12:.0f} ps; "
             f"vint at end {np.interp(ref[-1], data['time'], data['vint']):.4f} V",
             f"# {name} phase error by reference cycle (ps): {errors_line(err)}"]
    return fig, {k: name for k in fig}, notes


def two_run_form(env, folder, ch, t_d1):
    c = env["corner"]
    vdd = env["vdd"]
    # settle: behavioural oscillator fitted at this corner, about the refined point
    fc = ch["f_ref"]               # measured at the preset vint, within REFINE_TOL of 800 MHz
    beh = {"fc": fc, "vc": ch["vint"], "k1": ch["kvi"], "k2": float(ch["coef"][0]),
           "kvp": ch["kvp"]}
    t_first = t_d1 - FIRST_ERROR
    beh["ph0"] = NDIV - fc * t_d1          # the behavioural divider's first edge at t_d1
    name_s = f"settle_{c}"
    data = run_closed(env, folder, name_s, ch["band"], ch["vint"], t_first, CYCLES, beh)
    ref, err = comparisons(data, vdd, t_first)
    if ref.size < CYCLES:
        raise BenchError(f"{name_s}: only {ref.size} comparisons")
    vint_end = float(np.interp(ref[-1], data["time"], data["vint"]))
    fig = {"locked_cycles": pm.locked_cycles(err, LOCK_LIMIT),
           "static_phase_error_ps":
               abs(pm.static_phase_error(err[-HOLD_WINDOW:])) * 1e12}
    src = {k: name_s for k in fig}
    notes = [f"# run {name_s} (PFD, pumps, cint, bias on transistors; oscillator and divider "
             f"behavioural, fitted in char_{c}): first error {err[0] * 1e12:.0f} ps, "
             f"correction after ten cycles {pm.correction_pct(err, 10):.1f} %, vint at end "
             f"{vint_end:.4f} V",
             f"# {name_s} phase error by reference cycle (ps): {errors_line(err)}"]
    # step: transistors alone, started in lock at settle's vint, then a 1 ns step
    name_t = f"step_{c}"
    # comparisons 0 .. STEADY bound the steady cycles; the reference edge after them is the
    # first one advanced, so the cycle that it ends is the short one and is not counted
    cycles = STEADY + 1 + STEP_CYCLES
    data = run_closed(env, folder, name_t, ch["band"], vint_end - ch["dv_start"], t_d1, cycles,
                      step_at=STEADY + 1)
    ref, err = comparisons(data, vdd, t_d1)
    if ref.size < cycles + 1:
        raise BenchError(f"{name_t}: only {ref.size} comparisons")
    steady = hold_window(data, ref, err, vdd, 0, STEADY)
    for k in ("count_error", "ref_spur_dbc", "power_mw"):
        fig[k], src[k] = steady[k], name_t
    fig["correction_pct"], src["correction_pct"] = pm.correction_pct(err[STEADY + 1:], 10), name_t
    notes += [f"# run {name_t} (transistors, schematic): started in lock at vint {vint_end:.4f} V, "
              f"offset over the {STEADY} steady cycles {steady['static_phase_error_ps']:.0f} ps, "
              f"then the reference 1 ns early",
              f"# {name_t} phase error by reference cycle (ps): {errors_line(err)}"]
    return fig, src, notes


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--form", choices=["full", "two-run"], required=True)
    args = ap.parse_args()
    try:
        env = {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
               "dir": Path(os.environ["SIGNOFF_DIR"]), "corner": os.environ.get("SIGNOFF_CORNER", "tt"),
               "vdd": float(os.environ["SIGNOFF_VDD"])}
    except KeyError as exc:
        print(f"loop: {exc.args[0]} is not set (run through signoff)", file=sys.stderr)
        return 2
    folder = env["dir"]
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    c = env["corner"]
    try:
        ch = characterise(env, folder)
        print(f"# run char_{c} (transistors, schematic): f at vint 0.9 V by band (MHz): " +
              " ".join(f"{f / 1e6:.0f}" for f in ch["f_scan"]) +
              f"; band {ch['band']}, vint for 800 MHz {ch['vint']:.4f} V "
              f"(interpolated {ch['vint0']:.4f} V; {ch['refine_runs']} refining runs, last "
              f"{ch['f_ref'] / 1e6:.3f} MHz), "
              f"Kvi {ch['kvi'] / 1e6:.0f} MHz/V, Kvp {ch['kvp'] / 1e6:.0f} MHz/V")
        t_d1, dv = align(env, folder, ch["band"], ch["vint"])
        ch["dv_start"] = dv
        print(f"# run align_{c} (transistors, schematic): first divider edge at {t_d1 * 1e9:.4f} ns; "
              f"the ring's start moved vint by {dv * 1e3:.2f} mV, which the closed runs' preset adds")
        form = full_form if args.form == "full" else two_run_form
        fig, src, notes = form(env, folder, ch, t_d1)
    except (BenchError, pm.MeasureError) as exc:
        print(f"loop: {exc}", file=sys.stderr)
        return 1
    print("\n".join(notes))
    for k in ["locked_cycles", "count_error", "correction_pct", "ref_spur_dbc",
              "static_phase_error_ps", "power_mw"]:
        print(f"# {k} from run {src[k]}")
        print(f"{k} = {fig[k]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
