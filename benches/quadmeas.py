"""Quadrature of the four outputs from the quad bench's window (benches/quad.sp).

The deck writes quad_wave.txt in its run folder (ngspice wrdata, one time column and the
outputs v(lo_i_p) v(lo_q_p) v(lo_i_n) v(lo_q_n), with their names in the first line). This
script finds each output's rising edges at vdd/2 (linear between time points), takes each
output's phase to lo_i_p's rising edge in every period of lo_i_p in the window,
    phase_x[k] = 360 (t_x - t_ip[k]) / (t_ip[k+1] - t_ip[k]),   t_x the first edge of x at or
                                                                 after t_ip[k],
averages it over the periods (a circular mean, so that a phase near 0/360 averages right), and
forms the four spacings in the order of the outputs
    lo_i_p -> lo_q_p -> lo_i_n -> lo_q_n -> lo_i_p  (each wrapped into 0 ... 360 deg).
quad_error_deg is the largest |spacing - 90 deg|. The window's two halves are measured apart
as well; a window whose halves differ by more than SETTLE_DEG has not settled and gives no
figure.

The ring's own spacings (quad_ring_*), from the zero crossings of the two node pairs the
buffers compare (quad_ring.txt, the same window), are printed beside them: the outputs' error
less the ring's is the buffers' share.

Run as the bench's post step: reads $SIGNOFF_DIR/quad_wave.txt and quad_ring.txt, the
threshold from $SIGNOFF_VDD; exits non-zero with a message when anything is missing or garbled.
"""

from __future__ import annotations

import math
import os
import sys
from pathlib import Path

OUTPUTS = ("lo_i_p", "lo_q_p", "lo_i_n", "lo_q_n")
MIN_PERIODS = 8          # fewer periods in a window (or a half) is not a measurement
SETTLE_DEG = 0.2         # largest change of any spacing between the window's halves
STEADY_DEG = 20.0        # a period's phase this far from the mean: the output is not steady
HYST = 0.1               # an edge re-arms once the output has fallen below (0.5 - HYST) vdd


class QuadError(Exception):
    """The input cannot give a quadrature figure."""


def read_wave(path: Path, columns: tuple[str, ...] | None = None
              ) -> tuple[list[float], dict[str, list[float]]]:
    """Time and the columns named (default: the four outputs, v(lo_i_p) ...) from an ngspice
    wrdata file with vector names; keyed by the names without v( )."""
    if not path.is_file():
        raise QuadError(f"no waveform file {path}")
    lines = [ln for ln in path.read_text().splitlines() if ln.strip()]
    if len(lines) < 2:
        raise QuadError(f"{path}: no data")
    names = lines[0].split()
    columns = columns or tuple(f"v({o})" for o in OUTPUTS)
    want = ["time"] + list(columns)
    if names != want:
        raise QuadError(f"{path}: columns {names}, expected {want}")
    cols: list[list[float]] = [[] for _ in names]
    for n, ln in enumerate(lines[1:], start=2):
        parts = ln.split()
        if len(parts) != len(names):
            raise QuadError(f"{path} line {n}: {len(parts)} fields, expected {len(names)}")
        try:
            vals = [float(p) for p in parts]
        except ValueError:
            raise QuadError(f"{path} line {n}: not a number: {ln.strip()!r}") from None
        if not all(math.isfinite(v) for v in vals):
            raise QuadError(f"{path} line {n}: not a finite number: {ln.strip()!r}")
        for c, v in zip(cols, vals):
            c.append(v)
    t = cols[0]
    if any(b <= a for a, b in zip(t, t[1:])):
        raise QuadError(f"{path}: time does not rise")
    return t, {n[2:-1] if n.startswith("v(") else n: c for n, c in zip(columns, cols[1:])}


def rising_edges(t: list[float], v: list[float], vth: float, hyst: float) -> list[float]:
    """Times where v rises through vth (linear between points), each after v was below
    vth - hyst since the edge before; an output that starts above re-arms when it falls."""
    edges = []
    armed = False
    for i in range(1, len(t)):
        if v[i - 1] < vth - hyst:
            armed = True
        if armed and v[i - 1] < vth <= v[i]:
            edges.append(t[i - 1] + (vth - v[i - 1]) * (t[i] - t[i - 1]) / (v[i] - v[i - 1]))
            armed = False
    return edges


def _circ_mean_deg(a: list[float]) -> float:
    s = sum(math.sin(math.radians(x)) for x in a)
    c = sum(math.cos(math.radians(x)) for x in a)
    return math.degrees(math.atan2(s, c)) % 360.0


def period_phases(edges: dict[str, list[float]]) -> tuple[dict[str, list[float]], list[float]]:
    """Each output's phase (deg) to lo_i_p in every period of lo_i_p, and the periods (s).

    edges: rising-edge times of every output in OUTPUTS. Period k runs from lo_i_p's edge k
    to edge k + 1; an output's phase there is that of its first edge at or after edge k.
    Periods after an output's last edge are dropped for every output alike."""
    for o in OUTPUTS:
        if o not in edges:
            raise QuadError(f"no edges given for {o}")
    ref = sorted(edges["lo_i_p"])
    if len(ref) < MIN_PERIODS + 1:
        raise QuadError(f"lo_i_p has {len(ref)} rising edges, at least {MIN_PERIODS + 1} needed")
    per = [b - a for a, b in zip(ref, ref[1:])]
    if min(per) <= 0:
        raise QuadError("lo_i_p has two edges at one time")
    tmean = sum(per) / len(per)
    if max(per) > 1.5 * tmean or min(per) < 0.5 * tmean:
        raise QuadError(f"lo_i_p's period is not steady ({min(per):.4g} ... {max(per):.4g} s)")
    out = {"lo_i_p": [0.0] * len(per)}
    n = len(per)
    for o in OUTPUTS[1:]:
        ex = sorted(edges[o])
        if abs(len(ex) - len(ref)) > 1:
            raise QuadError(f"{o} has {len(ex)} rising edges where lo_i_p has {len(ref)}: "
                            "not the same frequency")
        ph = []
        j = 0
        for k in range(len(per)):
            while j < len(ex) and ex[j] < ref[k]:
                j += 1
            if j == len(ex):
                break
            ph.append(360.0 * (ex[j] - ref[k]) / per[k])
        out[o] = ph
        n = min(n, len(ph))
    if n < MIN_PERIODS:
        raise QuadError(f"{n} periods with an edge of every output, at least {MIN_PERIODS} needed")
    return {o: v[:n] for o, v in out.items()}, per[:n]


def mean_phases(pp: dict[str, list[float]]) -> dict[str, float]:
    """Each output's phase averaged over the periods given (a circular mean); an output whose
    phase strays more than STEADY_DEG from its mean in a period is not steady."""
    out = {}
    for o in OUTPUTS:
        ph = pp[o]
        if len(ph) < MIN_PERIODS:
            raise QuadError(f"{o}: {len(ph)} periods, at least {MIN_PERIODS} needed")
        m = _circ_mean_deg(ph)
        worst = max(abs((p - m + 180.0) % 360.0 - 180.0) for p in ph)
        if worst > STEADY_DEG:
            raise QuadError(f"{o}: a period's phase lies {worst:.1f} deg from its mean: not steady")
        out[o] = m
    return out


def phases(edges: dict[str, list[float]]) -> tuple[dict[str, float], float]:
    """Each output's mean phase (deg) to lo_i_p, and lo_i_p's mean period (s)."""
    pp, per = period_phases(edges)
    return mean_phases(pp), sum(per) / len(per)


def spacings(ph: dict[str, float]) -> list[float]:
    """The four spacings lo_i_p -> lo_q_p -> lo_i_n -> lo_q_n -> lo_i_p, each in [0, 360)."""
    seq = [ph[o] for o in OUTPUTS] + [ph[OUTPUTS[0]]]
    return [(b - a) % 360.0 for a, b in zip(seq, seq[1:])]


def quad_error(sp: list[float]) -> float:
    """Largest |spacing - 90 deg|."""
    if len(sp) != 4:
        raise QuadError(f"{len(sp)} spacings, expected 4")
    return max(abs(s - 90.0) for s in sp)


def measure(t: list[float], wave: dict[str, list[float]], vdd: float) -> dict[str, float]:
    """Figures of one window: frequency, phases, spacings, the error, and the halves'."""
    if not 1.0 < vdd < 2.0:
        raise QuadError(f"vdd {vdd} V is not a supply (1.0 ... 2.0 V)")
    vth = vdd / 2
    edges = {o: rising_edges(t, wave[o], vth, HYST * vdd) for o in OUTPUTS}
    for o in OUTPUTS:
        if not edges[o]:
            raise QuadError(f"{o} has no rising edge through {vth:.3f} V in the window")
    pp, per = period_phases(edges)
    tper = sum(per) / len(per)
    ph = mean_phases(pp)
    sp = spacings(ph)
    fig = {"quad_f_mhz": 1e-6 / tper, "quad_periods": len(per)}
    for o in OUTPUTS[1:]:
        fig[f"quad_ph_{o}_deg"] = ph[o]
    for n, s in enumerate(sp, start=1):
        fig[f"quad_sp{n}_deg"] = s
    fig["quad_error_deg"] = quad_error(sp)
    # the window's halves apart: a settled window gives the same spacings in both
    h = len(per) // 2
    halves = [spacings(mean_phases({o: v[a:b] for o, v in pp.items()}))
              for a, b in ((0, h), (h, len(per)))]
    drift = max(abs((a - b + 180.0) % 360.0 - 180.0) for a, b in zip(*halves))
    fig["quad_error_first_deg"] = quad_error(halves[0])
    fig["quad_error_second_deg"] = quad_error(halves[1])
    fig["quad_half_change_deg"] = drift
    if drift > SETTLE_DEG:
        raise QuadError(f"a spacing moved {drift:.3f} deg between the window's halves "
                        f"(more than {SETTLE_DEG}): not settled")
    return fig


RING = ("xosc.r0p", "xosc.r0n", "xosc.r2p", "xosc.r2n")


def measure_ring(t: list[float], ring: dict[str, list[float]], hyst: float = 0.05
                 ) -> dict[str, float]:
    """The ring's own quadrature, ahead of the buffers: the rising zero crossings of the
    differences r0p - r0n (I+), r2p - r2n (Q+), r0n - r0p (I-), r2n - r2p (Q-), the nodes each
    buffer compares, taken like the outputs' edges. A diagnostic beside quad_error_deg: the
    outputs' spacings less these are the buffers' share."""
    for n in RING:
        if n not in ring:
            raise QuadError(f"no ring node {n}")
    d0 = [a - b for a, b in zip(ring["xosc.r0p"], ring["xosc.r0n"])]
    d2 = [a - b for a, b in zip(ring["xosc.r2p"], ring["xosc.r2n"])]
    diffs = {"lo_i_p": d0, "lo_q_p": d2, "lo_i_n": [-x for x in d0], "lo_q_n": [-x for x in d2]}
    edges = {o: rising_edges(t, diffs[o], 0.0, hyst) for o in OUTPUTS}
    for o in OUTPUTS:
        if not edges[o]:
            raise QuadError(f"the ring's pair for {o} has no crossing in the window")
    sp = spacings(phases(edges)[0])
    fig = {f"quad_ring_sp{n}_deg": x for n, x in enumerate(sp, start=1)}
    fig["quad_ring_error_deg"] = quad_error(sp)
    return fig


def main() -> int:
    run = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not run:
        print("quadmeas: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    if not vdd:
        print("quadmeas: SIGNOFF_VDD is not set", file=sys.stderr)
        return 2
    try:
        t, wave = read_wave(Path(run) / "quad_wave.txt")
        fig = measure(t, wave, float(vdd))
        tr, ring = read_wave(Path(run) / "quad_ring.txt", tuple(f"v({n})" for n in RING))
        fig.update(measure_ring(tr, ring))
    except (QuadError, ValueError) as e:
        print(f"quadmeas: {e}", file=sys.stderr)
        return 1
    for k, v in fig.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
