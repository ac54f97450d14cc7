"""Generates docs/plots/pll_ctrl_layout.png: the routed control logic (the stock flow's
6_final.gds in build/flow/, from `make flow`), drawn with the kit's KLayout layer colours.

    $PYTHON_EXE flow/layout_png.py [OUT.png]
"""
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/flow/results/sky130hd/pll_ctrl/base/6_final.gds"
OUT = ROOT / "docs/plots/pll_ctrl_layout.png"
ROUTING = {(68, 20), (69, 20), (70, 20), (71, 20), (72, 20)}


def main(argv):
    out = Path(argv[1]) if len(argv) > 1 else OUT
    if not GDS.is_file():
        sys.exit(f"layout_png: no {GDS}: run make flow first")
    lyp = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not lyp.is_file():
        sys.exit(f"layout_png: no layer properties {lyp}")
    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(lyp))
    # the routing alone (met1 to met5 drawing, 68/20 ... 72/20) reads at this size; the cells'
    # own layers under it would fill the picture
    it = view.begin_layers()
    while not it.at_end():
        lp = it.current()
        lp.visible = (lp.source_layer, lp.source_datatype) in ROUTING
        view.set_layer_properties(it, lp)
        it.next()
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(out), 800, 800)
    print(f"layout_png: {out}")


if __name__ == "__main__":
    main(sys.argv)
