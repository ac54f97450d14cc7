"""Small PNG of a drawn cell (docs/plots/), from the GDS that `signoff extract` writes beside
its netlist (build/extracted/CELL.gds), drawn with the kit's KLayout layer colours.

    $PYTHON_EXE tools/layout_png.py ring_core docs/plots/ring_core_layout.png
"""
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent


def render(gds: Path, out: Path, size: tuple[int, int], visible=None) -> None:
    """Draws gds into out with the kit's layer colours; visible, if given, is the set of
    (layer, datatype) pairs shown (the rest hidden)."""
    lyp = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not lyp.exists():
        sys.exit(f"layout_png: no layer properties {lyp}")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(lyp))
    if visible is not None:
        it = view.begin_layers()
        while not it.at_end():
            lp = it.current()
            lp.visible = (lp.source_layer, lp.source_datatype) in visible
            view.set_layer_properties(it, lp)
            it.next()
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(out), *size)
    print(f"layout_png: {out}")


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: layout_png.py CELL OUT.png")
    cell, out = argv[1], Path(argv[2])
    gds = ROOT / "build/extracted" / f"{cell}.gds"
    if not gds.exists():
        sys.exit(f"layout_png: no {gds}: run make extract first")
    render(gds, out, (900, 700))


if __name__ == "__main__":
    main(sys.argv)
