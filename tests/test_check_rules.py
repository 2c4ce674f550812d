# ==============================================================================
# test_check_rules.py      Tests of the layout rule script
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "check_rules.py"

LAYER = {
    "Activ":     (1, 0),
    "GatPoly":   (5, 0),
    "pSD":       (14, 0),
    "NWell":     (31, 0),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Metal3":    (30, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal2": (134, 0),
}

# An NMOS beside its tie and a Metal1 pad, far from every case.
BASE = {
    "Activ":   [(-1000, 0, -999, 1), (-997, 0, -995, 1)],
    "pSD":     [(-1000.1, -0.1, -998.9, 1.1)],
    "GatPoly": [(-996.1, -0.2, -995.9, 1.2)],
    "Metal1":  [(-1000, 5, -999, 6)],
}


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def write_gds(path, cells):
    layout = db.Layout()
    layout.dbu = 0.001
    for name, shapes in cells.items():
        cell = layout.create_cell(name)
        for layer, boxes in shapes.items():
            index = layout.layer(*LAYER[layer])
            for box in boxes:
                cell.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run(path, *cell):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), *cell],
                            capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout.splitlines(), result.stderr


def judge(tmp_path, shapes):
    merged = {layer: list(boxes) for layer, boxes in BASE.items()}
    for layer, boxes in shapes.items():
        merged.setdefault(layer, []).extend(boxes)
    code, lines, _ = run(write_gds(tmp_path / "case.gds", {"TOP": merged}))
    assert lines and lines[-1].startswith("check_rules: ")
    found = [line for line in lines if not line.startswith("check_rules: ")]
    assert code == (1 if found else 0)
    return found


def rules(found):
    return sorted(line.split()[0] for line in found)


def mirror(boxes, flip):
    if not flip:
        return boxes
    return [(-x2, y1, -x1, y2) for x1, y1, x2, y2 in boxes]


def strip(near, far, flip=False, well=False):
    """A tie left of x = 0 and an N+ FET strip from near to far."""
    shapes = {
        "Activ":   mirror([(-1, 0, 0, 1), (near, 0, far, 0.5)], flip),
        "pSD":     mirror([(-1.1, -0.1, 0.1, 1.1)], flip),
        "GatPoly": mirror([(near + 1, -0.2, near + 1.2, 0.7)], flip),
    }
    if well:
        shapes["NWell"] = mirror([(-2, -1, 1, 2)], flip)
    return shapes


def pair(layer, lower, space, upper, run, vertical=False):
    """Two lines of the given widths, lower one first, facing over run."""
    boxes = [(0, 0, run, lower), (0, lower + space, run, lower + space + upper)]
    if vertical:
        boxes = [(y1, x1, y2, x2) for x1, y1, x2, y2 in boxes]
    return {layer: boxes}


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("flip", [False, True])
def test_far_end_of_long_strip_is_flagged(tmp_path, flip):
    found = judge(tmp_path, strip(3, 48, flip))
    assert rules(found) == ["LU.b"]
    assert "48.000 um from a substrate tie" in found[0]
    assert ("(-48.000," if flip else "(48.000,") in found[0]


@pytest.mark.parametrize("far, expected", [(19.9, []), (20.1, ["LU.b"])])
def test_reach_limit(tmp_path, far, expected):
    assert rules(judge(tmp_path, strip(3, far))) == expected


@pytest.mark.parametrize("offset, expected", [(13, []), (15, ["LU.b"])])
def test_diagonal_reach_is_the_decks_octagon(tmp_path, offset, expected):
    corner = 1 + offset
    shapes = {"Activ": [(0, 0, 1, 1), (corner, corner, corner + 0.5, corner + 0.5)],
              "pSD":   [(-0.1, -0.1, 1.1, 1.1)]}
    assert rules(judge(tmp_path, shapes)) == expected


def test_tap_inside_nwell_is_no_tie(tmp_path):
    assert rules(judge(tmp_path, strip(3, 10, well=True))) == ["LU.b"]


def test_nplus_inside_nwell_is_not_judged(tmp_path):
    shapes = {"Activ": [(3, 0, 48, 0.5)], "NWell": [(2, -1, 49, 1.5)]}
    assert judge(tmp_path, shapes) == []


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("layer, width, space, run, expected", [
    ("Metal1",    0.5,  0.20,  5,   "M1.e"),
    ("Metal1",    0.5,  0.21,  5,   "M1.e"),
    ("Metal1",    0.5,  0.22,  5,   None),
    ("Metal1",    0.31, 0.20,  5,   "M1.e"),
    ("Metal1",    0.30, 0.20,  5,   None),
    ("Metal1",    0.5,  0.20,  1.1, "M1.e"),
    ("Metal1",    0.5,  0.20,  1.0, None),
    ("Metal1",    0.5,  0.20,  0.8, None),
    ("Metal2",    0.5,  0.22,  5,   "M2.e"),
    ("Metal2",    0.5,  0.24,  5,   None),
    ("Metal2",    0.40, 0.22,  5,   "M2.e"),
    ("Metal2",    0.39, 0.22,  5,   None),
    ("Metal3",    0.5,  0.22,  5,   "M3.e"),
    ("Metal4",    0.5,  0.22,  5,   "M4.e"),
    ("Metal5",    0.5,  0.22,  5,   "M5.e"),
    ("Metal1",    10.5, 0.5,   12,  "M1.f"),
    ("Metal2",    10.5, 0.5,   12,  "M2.f"),
    ("Metal2",    10.5, 0.6,   12,  None),
    ("Metal2",    10.0, 0.5,   12,  None),
    ("Metal2",    10.5, 0.5,   10,  None),
    ("Metal5",    10.5, 0.5,   10.5, "M5.f"),
    ("TopMetal2", 6,    4.9,   60,  "TM2.bR"),
    ("TopMetal2", 6,    5.0,   60,  None),
    ("TopMetal2", 5,    4.9,   60,  None),
    ("TopMetal2", 6,    4.9,   50,  None),
])
def test_wide_beside_wide(tmp_path, layer, width, space, run, expected):
    found = judge(tmp_path, pair(layer, width, space, width, run))
    assert rules(found) == ([expected] if expected else [])
    if expected:
        assert f"space {space:.3f} um over a run of {run:.3f} um" in found[0]


@pytest.mark.parametrize("vertical", [False, True])
@pytest.mark.parametrize("lower, upper", [(0.5, 0.16), (0.16, 0.5)])
def test_wide_beside_narrow_either_side(tmp_path, lower, upper, vertical):
    found = judge(tmp_path, pair("Metal1", lower, 0.20, upper, 5, vertical))
    assert rules(found) == ["M1.e"]
    assert "space 0.200 um" in found[0]


@pytest.mark.parametrize("lower, upper", [(0.5, 12), (12, 0.5)])
def test_unequal_wide_lines_either_side(tmp_path, lower, upper):
    found = judge(tmp_path, pair("Metal1", lower, 0.5, upper, 12))
    assert rules(found) == ["M1.f"]


@pytest.mark.parametrize("slot, expected", [(0.20, ["M1.e"]), (0.22, [])])
def test_notch_in_one_polygon(tmp_path, slot, expected):
    arm = 0.5
    shapes = {"Metal1": [(0, 0, 5, arm), (0, arm + slot, 5, 2 * arm + slot),
                         (5, 0, 5.5, 2 * arm + slot)]}
    assert rules(judge(tmp_path, shapes)) == expected


# ------------------------------------------------------------------------------
# Clean layout and cell choice
# ------------------------------------------------------------------------------

def test_clean_layout_passes(tmp_path):
    shapes = strip(3, 18)
    shapes["Metal1"] = [(0, 10, 5, 10.5), (0, 10.72, 5, 11.22),
                        (0, 12, 0.9, 12.5), (0, 12.68, 0.9, 13.18)]
    shapes["Metal2"] = [(0, 10, 5, 10.5), (0, 10.74, 5, 11.24)]
    assert judge(tmp_path, shapes) == []


def test_named_cell(tmp_path):
    path = write_gds(tmp_path / "two.gds", {"CLEAN": BASE,
                                            "LONG": {**BASE, **strip(3, 48)}})
    assert run(path)[0] == 2
    assert run(path, "CLEAN")[0] == 0
    assert run(path, "LONG")[0] == 1
    assert run(path, "MISSING")[0] == 2


# ------------------------------------------------------------------------------
# Input that cannot be judged
# ------------------------------------------------------------------------------

def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 4)
    code, lines, error = run(path)
    assert code == 2 and not lines and "cannot judge" in error


def test_truncated_gds_fails(tmp_path):
    path = write_gds(tmp_path / "whole.gds", {"TOP": BASE})
    cut = tmp_path / "cut.gds"
    cut.write_bytes(path.read_bytes()[:100])
    assert run(cut)[0] == 2


def test_missing_file_fails(tmp_path):
    assert run(tmp_path / "absent.gds")[0] == 2


@pytest.mark.parametrize("drop", ["Activ", "Metal1"])
def test_missing_layer_fails(tmp_path, drop):
    shapes = {layer: boxes for layer, boxes in BASE.items() if layer != drop}
    code, _, error = run(write_gds(tmp_path / "bare.gds", {"TOP": shapes}))
    assert code == 2 and drop in error


def test_no_cell_fails(tmp_path):
    assert run(write_gds(tmp_path / "empty.gds", {}))[0] == 2
