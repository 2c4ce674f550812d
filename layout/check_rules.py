#!/usr/bin/env python3
# ==============================================================================
# check_rules.py           LU.b and wide-metal spacing, measured in full
# ==============================================================================

import sys
from collections import Counter, namedtuple
from pathlib import Path

import klayout.db as db

# ------------------------------------------------------------------------------
# Layers and rule values
# ------------------------------------------------------------------------------

LAYERS = {
    "Activ":       (1, 0),
    "nSD.block":   (7, 21),
    "pSD":         (14, 0),
    "IND":         (27, 0),
    "NWell":       (31, 0),
    "PWell.block": (46, 21),
    "DigiSub":     (60, 0),
    "Metal1":      (8, 0),
    "Metal2":      (10, 0),
    "Metal3":      (30, 0),
    "Metal4":      (50, 0),
    "Metal5":      (67, 0),
    "TopMetal2":   (134, 0),
}

REQUIRED = ("Activ", "Metal1")

CLEAN, VIOLATED, CANNOT_JUDGE = 0, 1, 2

LU_REACH = 20.0
LU_STEP  = 0.5

# The kit's deck grows the ties in octagon_limit steps, which is sizing mode 1.
OCTAGON_LIMIT = 1

WideRule = namedtuple("WideRule", "name layer space wider run")

#             rule      layer       space  wider  run above
WIDE_RULES = [
    WideRule("M1.e",   "Metal1",    0.22,  0.30,  1.0),
    WideRule("M1.f",   "Metal1",    0.60, 10.00, 10.0),
    WideRule("M2.e",   "Metal2",    0.24,  0.39,  1.0),
    WideRule("M2.f",   "Metal2",    0.60, 10.00, 10.0),
    WideRule("M3.e",   "Metal3",    0.24,  0.39,  1.0),
    WideRule("M3.f",   "Metal3",    0.60, 10.00, 10.0),
    WideRule("M4.e",   "Metal4",    0.24,  0.39,  1.0),
    WideRule("M4.f",   "Metal4",    0.60, 10.00, 10.0),
    WideRule("M5.e",   "Metal5",    0.24,  0.39,  1.0),
    WideRule("M5.f",   "Metal5",    0.60, 10.00, 10.0),
    WideRule("TM2.bR", "TopMetal2", 5.00,  5.00, 50.0),
]

Violation = namedtuple("Violation", "rule x y text")


class RuleError(Exception):
    """Input on which the rules cannot be judged."""


# ------------------------------------------------------------------------------
# Reading the layout
# ------------------------------------------------------------------------------

GDS_HEADER = b"\x00\x06\x00\x02"


def load(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"no such file: {path}")
    try:
        with path.open("rb") as stream:
            magic = stream.read(4)
    except OSError as error:
        raise RuleError(f"cannot read {path}: {error}") from error
    if magic != GDS_HEADER:
        raise RuleError(f"not a GDS file: {path}")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}") from error

    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"no cell {cell_name} in {path}")
        return layout, cell
    tops = layout.top_cells()
    if not tops:
        raise RuleError(f"no top cell in {path}")
    if len(tops) > 1:
        names = ", ".join(sorted(top.name for top in tops))
        raise RuleError(f"several top cells in {path} ({names}); name one")
    return layout, tops[0]


def read_layers(layout, cell):
    regions = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        region = db.Region(cell.begin_shapes_rec(index)) if index is not None else db.Region()
        region.merge()
        regions[name] = region
    missing = [name for name in REQUIRED if regions[name].is_empty()]
    if missing:
        raise RuleError(f"no {' or '.join(missing)} shapes in cell {cell.name}")
    return regions


# ------------------------------------------------------------------------------
# LU.b: N+ FET area within reach of a substrate tie
# ------------------------------------------------------------------------------

def check_latchup(layout, regions):
    """Every part of N+ Activ in PWell must lie inside the ties' 20 um reach.

    The derivations follow the kit's deck: PWell is the extent less NWell,
    PWell block and the DigiSub outline; N+ FET area is all Activ in PWell not
    under pSD or nSD block, so GatPoly and drawn nSD do not enter it.

    The flag uses the deck's octagon reach, which runs out to 21.6 um on the
    diagonals; the distance printed is Euclidean, from the farthest corner of
    the part out of reach.
    """
    dbu = layout.dbu
    digisub = regions["DigiSub"]
    digisub_gap = digisub - digisub.sized(-max(1, round(0.001 / dbu)))
    not_pwell = regions["NWell"] + regions["PWell.block"] + digisub_gap

    activ = regions["Activ"]
    nact_fet = (activ - (regions["pSD"] + regions["nSD.block"])) - not_pwell
    ptap = (activ & regions["pSD"]) - not_pwell

    reach = ptap.dup()
    for _ in range(round(LU_REACH / LU_STEP)):
        reach = reach.sized(round(LU_STEP / dbu), OCTAGON_LIMIT)
    out_of_reach = nact_fet - reach

    tie_edges = list(ptap.edges().each())
    violations = []
    for piece in out_of_reach.each():
        corners = list(piece.each_point_hull())
        if not tie_edges:
            center = piece.bbox().center()
            violations.append(Violation("LU.b", center.x * dbu, center.y * dbu,
                                        "no substrate tie in the cell"))
            continue
        distance, corner = max(
            (min(edge.euclidian_distance(point) for edge in tie_edges), point)
            for point in corners)
        violations.append(Violation(
            "LU.b", corner.x * dbu, corner.y * dbu,
            f"{distance * dbu:.3f} um from a substrate tie, limit {LU_REACH:g} um"))
    return violations


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------

def edge_key(edge):
    return (edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y)


def check_wide_spacing(layout, regions):
    """Space beside the wide part of a line, whatever faces it.

    The wide part is the deck's: the line shrunk and regrown by half the
    width limit. The deck measures it as a polygon against the metal, which
    misses a wide line beside another wide line; measuring the metal outline
    against the wide part's outline edges catches every facing pair, notches
    included.
    """
    dbu = layout.dbu
    violations = []
    for rule in WIDE_RULES:
        metal = regions[rule.layer]
        if metal.is_empty():
            continue

        # inductor TopMetal2 is never wide in the deck
        body = metal - regions["IND"] if rule.layer == "TopMetal2" else metal
        half = round(rule.wider / 2 / dbu)
        wide = body.sized(-half).sized(half)

        outline = metal.edges()
        wide_edges = outline & wide.edges()
        pairs = outline.separation_check(
            wide_edges, round(rule.space / dbu), False, db.Metrics.Projection,
            None, round((rule.run + 0.001) / dbu), None,
            db.ZeroDistanceMode.NeverIncludeZeroDistance)

        # two wide lines give each facing pair once from either side
        seen = set()
        for pair in pairs.each():
            key = tuple(sorted((edge_key(pair.first), edge_key(pair.second))))
            if key in seen:
                continue
            seen.add(key)
            center = pair.bbox().center()
            run = max(pair.first.length(), pair.second.length())
            violations.append(Violation(
                rule.name, center.x * dbu, center.y * dbu,
                f"space {pair.distance() * dbu:.3f} um over a run of "
                f"{run * dbu:.3f} um, limit {rule.space:g} um"))
    return violations


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def check(path, cell_name=None):
    layout, cell = load(path, cell_name)
    regions = read_layers(layout, cell)
    violations = check_latchup(layout, regions) + check_wide_spacing(layout, regions)
    violations.sort(key=lambda v: (v.rule, round(v.x, 3), round(v.y, 3)))
    drawn = [name for name in LAYERS if not regions[name].is_empty()]
    return cell.name, violations, drawn


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: check_rules.py FILE.gds [CELL]", file=sys.stderr)
        return CANNOT_JUDGE
    try:
        cell_name, violations, drawn = check(*argv[1:])
    except RuleError as error:
        print(f"check_rules: cannot judge: {error}", file=sys.stderr)
        return CANNOT_JUDGE

    for violation in violations:
        print(f"{violation.rule:7s} at ({violation.x:.3f}, {violation.y:.3f}) um  "
              f"{violation.text}")

    metals = [rule.layer for rule in WIDE_RULES]
    judged = ", ".join(dict.fromkeys(m for m in metals if m in drawn))
    if violations:
        counts = Counter(violation.rule for violation in violations)
        detail = ", ".join(f"{rule} {count}" for rule, count in sorted(counts.items()))
        print(f"check_rules: FAIL {cell_name}: {len(violations)} violations ({detail})")
        return VIOLATED
    print(f"check_rules: PASS {cell_name}: LU.b and wide spacing on {judged} clean")
    return CLEAN


if __name__ == "__main__":
    sys.exit(main(sys.argv))
