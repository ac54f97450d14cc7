#!/usr/bin/env python3
"""The loop bench: the whole PLL closed on transistors at one corner, N = 16 (800 MHz).

signoff runs this as the command bench `loop` (signoff/pll.toml) once a corner, with
SIGNOFF_HEADER (kit models and corner), SIGNOFF_NETLIST (the leaf cells) and SIGNOFF_DIR (the
run folder) set. Every deck it writes includes those two files and the parents from analog/.
It makes two transistor runs, both named in its output:

  char_<corner>  the oscillator as it sits in the loop (bias, vreg, ring_vco, four buffers with
                 20 fF each): every band at vint = vmid, then the band whose frequency there is
                 nearest 800 MHz (the band search's choice) at two more points, and the vint for
                 800 MHz by interpolation. This is the preset, as calibration would leave it.
  lock_<corner>  pll_core closed, from that band, trim code 5 and that vint (an initial
                 condition on the integral capacitor), with the divider released 1 ns after the
                 reference edge: the first comparison has a phase error of over 1 ns. It runs
                 60 reference cycles from the first comparison.

Figures (names fixed by the locked rows): locked_cycles, count_error, correction_pct,
ref_spur_dbc, static_phase_error_ps, power_mw, all from lock_<corner>. The run stops with a
non-zero exit when a simulation fails or a figure cannot be measured.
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
CYCLES = 60              # reference cycles run from the first comparison
HOLD_WINDOW = 32         # cycles at the end over which spur, offset, count and power are taken
PHASE_STEP = 1.0e-9      # the divider is released this long after a reference edge
TRIM = 5                 # cp_prop's nominal code, no trim
PARENTS = ["ring_core", "ring_vco", "divider", "pll_core"]
OUTPUTS = ["lo_i_p", "lo_q_p", "lo_i_n", "lo_q_n"]


class BenchError(RuntimeError):
    pass


def spiceinit(folder: Path) -> None:
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")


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


def head(env: dict, core: str) -> str:
    lines = [f".include {env['header']}", f".include {env['netlist']}"]
    if core == "behav":
        lines.append(f".include {ROOT}/benches/behav/pll_core_behav.spice")
    else:
        lines += [f".include {ROOT}/analog/{p}.spice" for p in PARENTS]
    return "\n".join(lines)


def kit_buffer(name: str, src: str, node: str) -> str:
    """A logic code from the bench reaches the IP through a kit buffer on the bench's supply."""
    return f"x{name} {src} 0 0 vddl vddl {node} sky130_fd_sc_hd__buf_2"


def band_bits(band: int) -> list[int]:
    return [(band >> k) & 1 for k in range(3)]


# ---------------------------------------------------------------- characterisation

def char_deck(env: dict, points: list[tuple[int, float]]) -> str:
    """Oscillator in its loop surroundings; one transient a point, each printing its frequency."""
    body = [f"char_{env['corner']}: oscillator as in the loop", head(env, "transistor"),
            "Vdd vdd 0 {vdd}", "Vddl vddl 0 {vdd}",
            "xbias vdd 0 en ibp ibi vmid vcal_lo vcal_hi vref_reg bias",
            "xvreg vdd 0 en ring_on vref_reg vring vreg",
            "Rbp ibp 0 100k", "Rbi ibi 0 100k",
            "Ven en_s 0 {vdd}", kit_buffer("ben", "en_s", "en"),
            "Vron ron_s 0 pwl(0 0 2n 0 2.1n {vdd})", kit_buffer("bron", "ron_s", "ring_on"),
            "Vint vint 0 0.9",
            "xvco vdd 0 vring ring_on vint vmid b0 b1 b2 n0p n0n n1p n1n n2p n2n n3p n3n ring_vco",
            "xbip vdd 0 vring n0p n0n ring_on lo_i_p buf_cml2cmos",
            "xbqp vdd 0 vring n2p n2n ring_on lo_q_p buf_cml2cmos",
            "xbin vdd 0 vring n0n n0p ring_on lo_i_n buf_cml2cmos",
            "xbqn vdd 0 vring n2n n2p ring_on lo_q_n buf_cml2cmos"]
    body += [f"C{o} {o} 0 20f" for o in OUTPUTS]
    for k in range(3):
        body += [f"Vb{k} bs{k} 0 0", kit_buffer(f"bb{k}", f"bs{k}", f"b{k}")]
    body += [".options method=trap", ".control"]
    for i, (band, vint) in enumerate(points):
        bits = band_bits(band)
        body += [f"alter vb{k} dc = {bits[k] * env['vdd']}" for k in range(3)]
        body += [f"alter vint dc = {vint}",
                 "tran 5p 26n 0 20p",
                 "meas tran ta when v(lo_i_p)=0.9 rise=8",
                 "meas tran tb when v(lo_i_p)=0.9 rise=18",
                 "let f = 10/(tb-ta)",
                 f'echo "point {i} {band} {vint} $&f"',
                 "destroy all"]
    body += ["quit", ".endc", ".end"]
    return "\n".join(body) + "\n"


def parse_points(log: str, n: int) -> dict[int, float]:
    got = {}
    for ln in log.splitlines():
        p = ln.split()
        if len(p) == 5 and p[0] == "point":
            got[int(p[1])] = float(p[4])
    if len(got) != n:
        raise BenchError(f"characterisation: {n - len(got)} of {n} points gave no frequency")
    return got


def characterise(env: dict, folder: Path) -> tuple[int, float, dict]:
    mid = [(b, VMID) for b in range(8)]
    f_mid = parse_points(run_ngspice(folder, "char_bands", char_deck(env, mid)), 8)
    band = min(range(8), key=lambda b: abs(f_mid[b] - FTARGET))
    pts = [(band, VMID - 0.15), (band, VMID + 0.15)]
    f_pts = parse_points(run_ngspice(folder, "char_band", char_deck(env, pts)), 2)
    v = np.array([VMID - 0.15, VMID, VMID + 0.15])
    f = np.array([f_pts[0], f_mid[band], f_pts[1]])
    if np.any(np.diff(f) <= 0):
        raise BenchError(f"band {band}: frequency does not rise with vint: {f}")
    coef = np.polyfit(v, f, 2)
    roots = [r.real for r in np.roots(coef - np.array([0, 0, FTARGET]))
             if abs(r.imag) < 1e-9 and 0.4 <= r.real <= 1.4]
    if not roots:
        raise BenchError(f"band {band}: 800 MHz lies outside vint 0.4 .. 1.4 V ({f / 1e6} MHz)")
    vint0 = min(roots, key=lambda r: abs(r - VMID))
    kvi = float(np.polyval(np.polyder(coef), vint0))
    return band, float(vint0), {"f_mid": f_mid, "kvi": kvi}


# ---------------------------------------------------------------- the locked loop

def lock_deck(env: dict, core: str, band: int, vint0: float) -> str:
    t_rel = TREF + PHASE_STEP           # divider released after the reference edge at 20 ns
    t_close = 1.5 * TREF                # pfd_rst, cp_en and hold on the next falling ref edge
    t_stop = 2 * TREF + CYCLES * TREF + 3e-9
    v = "{vdd}"
    body = [f"lock_{env['corner']}: pll_core closed at N = {NDIV}", head(env, core),
            "Vdd vdd 0 {vdd}", "Vddl vddl 0 {vdd}",
            # reference: 50 MHz, 100 ps edges, 50 ohm source; mid-edge at k * 20 ns
            f"Vrefs refs 0 pulse(0 {v} {TREF - 50e-12} 100p 100p {TREF / 2 - 100e-12} {TREF})",
            "Rref refs ref 50"]
    static = {"en": 1, "preset0": 0, "preset1": 0, "cal_up": 0, "cal_dn": 0}
    static.update({f"t{k}": (TRIM >> k) & 1 for k in range(4)})
    static.update({f"b{k}": bit for k, bit in enumerate(band_bits(band))})
    static.update({f"n{k}": (NDIV >> k) & 1 for k in range(5)})
    for node, bit in static.items():
        body += [f"V{node} s_{node} 0 {v if bit else 0}", kit_buffer(f"k{node}", f"s_{node}", node)]
    edges = {"ring_on": (2e-9, 1), "div_rst_b": (t_rel, 1), "pfd_rst": (t_close, 0),
             "cp_en": (t_close, 1), "hold": (t_close, 0)}
    for node, (t, final) in edges.items():
        a, b = (0, v) if final else (v, 0)
        body += [f"V{node} s_{node} 0 pwl(0 {a} {t - 50e-12} {a} {t + 50e-12} {b})",
                 kit_buffer(f"k{node}", f"s_{node}", node)]
    body += ["xpll vdd 0 ref en ring_on pfd_rst cp_en hold preset0 preset1 cal_up cal_dn "
             "t0 t1 t2 t3 b0 b1 b2 n0 n1 n2 n3 n4 div_rst_b " + " ".join(OUTPUTS) +
             " div wide pll_core"]
    body += [f"C{o} {o} 0 20f" for o in OUTPUTS]
    if core == "behav":
        body += [f".ic v(xpll.vint)={vint0} v(xpll.ph)={-PHASE_STEP * FTARGET}"]
    else:
        body += [f".ic v(xpll.vint)={vint0} v(xpll.vcp)={vint0}"]
    ref_probe = "v(ref)" if core == "behav" else "v(xpll.refb)"
    body += [".options method=trap", ".control",
             f"tran 5p {t_stop} 0 20p",
             f"wrdata lock.txt {ref_probe} v(div) v(lo_i_p) i(vdd) v(xpll.vint) v(xpll.vp)",
             "quit", ".endc", ".end"]
    return "\n".join(body) + "\n"


def lock_figures(data: dict, vdd: float) -> dict:
    t = data["time"]
    half = vdd / 2
    ref = pm.crossings(t, data["ref"], half, "rise")
    div = pm.crossings(t, data["div"], half, "rise")
    osc = pm.crossings(t, data["lo_i_p"], half, "rise")
    ref = ref[ref > 2 * TREF - TREF / 4]          # comparisons from the first after closing
    if ref.size < HOLD_WINDOW + 11:
        raise BenchError(f"only {ref.size} reference edges after the loop closed")
    err = pm.phase_errors(ref, div, TREF)
    win_ref = ref[-HOLD_WINDOW - 1:]
    win_err = err[-HOLD_WINDOW:]
    win_osc = osc[(osc >= win_ref[0]) & (osc <= win_ref[-1])]
    fig = {
        "locked_cycles": pm.locked_cycles(err, LOCK_LIMIT),
        "count_error": pm.count_error(win_ref, osc, NDIV),
        "correction_pct": pm.correction_pct(err, 10),
        "ref_spur_dbc": pm.ref_spur_dbc(win_osc, FREF),
        "static_phase_error_ps": abs(pm.static_phase_error(win_err)) * 1e12,
        "power_mw": pm.average_power(t, -data["i(vdd)"], vdd, win_ref[0], win_ref[-1]) * 1e3,
    }
    extra = {"first_phase_error_ps": err[0] * 1e12,
             "fout_mhz": pm.mean_frequency(win_osc) / 1e6,
             "vint_end_v": float(np.interp(win_ref[-1], t, data["vint"])),
             "errors_ps": err * 1e12}
    return fig, extra


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--core", choices=["transistor", "behav"], default="transistor",
                    help="behav: the bench-only behavioural stand-in, for designing the bench")
    ap.add_argument("--vint", type=float, help="skip characterisation, preset this vint")
    ap.add_argument("--band", type=int, default=None)
    args = ap.parse_args()
    try:
        env = {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
               "dir": Path(os.environ["SIGNOFF_DIR"]), "corner": os.environ.get("SIGNOFF_CORNER", "tt"),
               "vdd": float(os.environ["SIGNOFF_VDD"])}
    except KeyError as exc:
        print(f"loop: {exc.args[0]} is not set (run through signoff)", file=sys.stderr)
        return 2
    folder = env["dir"]
    spiceinit(folder)
    try:
        if args.core == "behav" or args.vint is not None:
            band, vint0, info = args.band or 0, args.vint if args.vint is not None else VMID, {}
        else:
            band, vint0, info = characterise(env, folder)
            print(f"# run char_{env['corner']} (transistors, schematic): band {band}, "
                  f"vint for 800 MHz {vint0:.4f} V, Kvi {info['kvi'] / 1e6:.0f} MHz/V; "
                  "f at vint 0.9 V by band (MHz): " +
                  " ".join(f"{info['f_mid'][b] / 1e6:.0f}" for b in range(8)))
        run_ngspice(folder, "lock", lock_deck(env, args.core, band, vint0))
        data = pm.read_wrdata(folder / "lock.txt", ["ref", "div", "lo_i_p", "i(vdd)", "vint", "vp"])
        fig, extra = lock_figures(data, env["vdd"])
    except (BenchError, pm.MeasureError) as exc:
        print(f"loop: {exc}", file=sys.stderr)
        return 1
    kind = "behavioural stand-in, NOT the IP" if args.core == "behav" else "transistors, schematic"
    print(f"# run lock_{env['corner']} ({kind}): N = {NDIV}, band {band}, trim {TRIM}, "
          f"vint preset {vint0:.4f} V, first phase error {extra['first_phase_error_ps']:.0f} ps, "
          f"fout {extra['fout_mhz']:.3f} MHz, vint at end {extra['vint_end_v']:.4f} V")
    print("# phase error by reference cycle (ps): " +
          " ".join("nan" if np.isnan(e) else f"{e:.0f}" for e in extra["errors_ps"]))
    for name, value in fig.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
