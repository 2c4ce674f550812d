#!/usr/bin/env python3
# ==============================================================================
# plot_core.py             PNG of the drawn TONAL core
# ==============================================================================

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH  = 900
HEIGHT = 880

# layers shown, bottom to top
SHOWN = [
    (31, 0),    # NWell
    (1, 0),     # Activ
    (5, 0),     # GatPoly
    (128, 0),   # PolyRes
    (8, 0),     # Metal1
    (10, 0),    # Metal2
    (30, 0),    # Metal3
    (50, 0),    # Metal4
    (67, 0),    # Metal5
    (36, 0),    # MIM
    (126, 0),   # TopMetal1
]


def main(argv):
    if len(argv) != 4:
        print("usage: plot_core.py LAYOUT.gds CELL OUT.png", file=sys.stderr)
        return 2
    source, name, target = argv[1:]
    if not Path(source).is_file():
        print(f"plot_core: no such file: {source}", file=sys.stderr)
        return 1
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        print("plot_core: PDK_ROOT is not set", file=sys.stderr)
        return 1
    properties = Path(kit) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if not properties.is_file():
        print(f"plot_core: no layer properties at {properties}", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(source, True)
    layout = view.cellview(index).layout()
    cell = layout.cell(name)
    if cell is None:
        print(f"plot_core: no cell {name} in {source}", file=sys.stderr)
        return 1
    view.cellview(index).cell = cell
    view.load_layer_props(str(properties))

    # only the layers that show the floorplan
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        layers.next()

    view.max_hier()
    view.zoom_box(cell.dbbox().enlarged(2.0, 2.0))
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(target, WIDTH, HEIGHT)
    size = Path(target).stat().st_size
    print(f"plot_core: {target}, {size // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
