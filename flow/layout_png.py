"""Generates docs/plots/pll_ctrl_layout.png: the routed control logic (the stock flow's
6_final.gds in build/flow/, from `make flow`), drawn with the kit's KLayout layer colours.

    $PYTHON_EXE flow/layout_png.py [OUT.png]
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
from layout_png import render  # noqa: E402  (tools/layout_png.py: the ring core's picture too)
GDS = ROOT / "build/flow/results/sky130hd/pll_ctrl/base/6_final.gds"
OUT = ROOT / "docs/plots/pll_ctrl_layout.png"
ROUTING = {(68, 20), (69, 20), (70, 20), (71, 20), (72, 20)}


def main(argv):
    out = Path(argv[1]) if len(argv) > 1 else OUT
    if not GDS.is_file():
        sys.exit(f"layout_png: no {GDS}: run make flow first")
    # the routing alone (met1 to met5 drawing, 68/20 ... 72/20) reads at this size; the cells'
    # own layers under it would fill the picture
    render(GDS, out, (800, 800), ROUTING)


if __name__ == "__main__":
    main(sys.argv)
