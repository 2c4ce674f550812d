#!/usr/bin/env python3
# ==============================================================================
# mend_rhigh.py            rhigh implant and EXTBlock cover for Magic's GDS
# ==============================================================================

import sys
from pathlib import Path

import klayout.db as db

GATPOLY  = (5, 0)
POLYRES  = (128, 0)
COVER_ON = [(14, 0), (7, 0), (111, 0)]   # pSD, nSD, EXTBlock

GROW  = 0.18
CLOSE = 0.16


def cover(layout, cell):
    """GatPoly of each rhigh plus its body, grown by the Rhi.c/Rhi.e margin.

    The cover is closed afterwards: the legs of a bent resistor would
    otherwise leave notches under the EXTBlock space rule.
    """
    def region(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(cell.begin_shapes_rec(index))

    body = region(POLYRES)
    heads = region(GATPOLY).interacting(body)
    grow = round(GROW / layout.dbu)
    close = round(CLOSE / layout.dbu)
    return (body + heads).merged().sized(grow).sized(close).sized(-close)


def main(argv):
    if len(argv) != 4:
        print("usage: mend_rhigh.py IN.gds OUT.gds CELL", file=sys.stderr)
        return 2
    source, target, name = argv[1:]
    if not Path(source).is_file():
        print(f"mend_rhigh: no such file: {source}", file=sys.stderr)
        return 1

    layout = db.Layout()
    layout.read(source)
    cell = layout.cell(name)
    if cell is None:
        print(f"mend_rhigh: no cell {name} in {source}", file=sys.stderr)
        return 1

    shapes = cover(layout, cell)
    if shapes.is_empty():
        print(f"mend_rhigh: no rhigh in {name}", file=sys.stderr)
        return 1
    for layer in COVER_ON:
        cell.shapes(layout.layer(*layer)).insert(shapes)

    layout.write(target)
    print(f"mend_rhigh: {shapes.count()} covers on pSD, nSD and EXTBlock in {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
