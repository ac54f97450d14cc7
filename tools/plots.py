#!/usr/bin/env python3
"""Writes the PNGs in docs/plots/ from the last runs in build/ (make plots).

- tuning_tt.png: the eight bands' tuning curves at tt, vp at rest on vint, from the model bench's fit
  (build/signoff/pll/spec/model/tt/blockfit/params.json of the last sign-off run, `make test`;
  or of `make model`, build/signoff/pll.sim.model/...);
- phase_noise_tt.png: the phase noise by source at 800 MHz, tt, the model bench's jitter
  estimate (copied from that run's jitter/phase_noise_tt.png, which names its runs);
- lock_tt.png: the full transistor lock at tt (run full_tt of benches/loop.py --form full,
  build/lock_full/tt/full_tt.txt, made by `make lock`).
Each plot's title names the run and what it simulated (the schematic, or the schematic with the
ring core extracted: pllmeas.netlist_source on the cells beside the run). A run that is not
there is named and its plot left as it is.
"""
import json
import shutil
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402
import pllmeas as pm  # noqa: E402

OUT = ROOT / "docs" / "plots"
MODEL_TT = [ROOT / "build/signoff/pll/spec/model/tt", ROOT / "build/signoff/pll.sim.model/spec/model/tt"]
LOCK_RUN = ROOT / "build/lock_full/tt/full_tt.txt"


def model_run() -> Path | None:
    """The newest model-bench run at tt that has its fit."""
    runs = [d for d in MODEL_TT if (d / "blockfit/params.json").is_file()]
    return max(runs, key=lambda d: (d / "blockfit/params.json").stat().st_mtime) if runs else None


def tuning(run: Path):
    p = json.loads((run / "blockfit/params.json").read_text())
    vint, dvp = p["tuning"]["vint"], p["tuning"]["dvp"]
    rest = dvp.index(0.0)
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    for band, rows in enumerate(p["tuning"]["f_hz"]):
        ax.plot(vint, [r[rest] / 1e6 for r in rows], "o-", ms=3, label=f"band {band}")
    ax.axhspan(400, 800, color="0.9", zorder=0, label="400 … 800 MHz")
    ax.set_xlabel("vint (V), vp at rest on vint")
    ax.set_ylabel("frequency (MHz)")
    src = pm.netlist_source(str(run / "cells.spice"))
    ax.set_title(f"Tuning curves, tt: the model bench's tuning runs\ntransistors ({src})",
                 fontsize=10)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, ncol=2)
    fig.tight_layout()
    fig.savefig(OUT / "tuning_tt.png")


def lock_transient():
    data = pm.read_wrdata(LOCK_RUN, loop.PROBES)
    t = data["time"]
    # the first comparison is the first reference edge after the loop closed (pfd_rst fell)
    ref_all = pm.crossings(t, data["ref"], 0.9, "rise")
    ref, err = loop.comparisons(data, 1.8, ref_all[1])
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    a1.plot(ref * 1e6, err * 1e12, ".-", ms=3)
    a1.axhspan(-300, 300, color="0.9", zorder=0, label="±300 ps (lock)")
    a1.set_ylabel("phase error (ps)")
    a1.legend(fontsize=8)
    a1.grid(alpha=0.3)
    a2.plot(t * 1e6, data["vint"], label="vint")
    a2.plot(t * 1e6, data["vp"], label="vp", lw=0.5)
    a2.set_xlabel("time (µs)")
    a2.set_ylabel("V")
    a2.legend(fontsize=8)
    a2.grid(alpha=0.3)
    src = pm.netlist_source(str(LOCK_RUN.parent / "cells.spice"))
    a1.set_title(f"Lock transient, tt, N = 16: run full_tt (make lock)\ntransistors ({src})",
                 fontsize=9)
    fig.tight_layout()
    fig.savefig(OUT / "lock_tt.png")


if __name__ == "__main__":
    OUT.mkdir(parents=True, exist_ok=True)
    run = model_run()
    if run is None:
        print("plots: no model-bench run at tt with its fit in build/ (make test or make model)")
    else:
        tuning(run)
        print(f"wrote {OUT}/tuning_tt.png from {run}")
        png = run / "jitter/phase_noise_tt.png"
        if png.is_file():
            shutil.copy(png, OUT / "phase_noise_tt.png")
            print(f"wrote {OUT}/phase_noise_tt.png from {png}")
        else:
            print(f"plots: no {png}")
    if LOCK_RUN.is_file():
        lock_transient()
        print(f"wrote {OUT}/lock_tt.png from {LOCK_RUN}")
    else:
        print(f"plots: no {LOCK_RUN} (make lock)")
