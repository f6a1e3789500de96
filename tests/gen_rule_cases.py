#!/usr/bin/env python3
"""Types out tests/cases/rules_*.gds: small layouts whose answer under layout/rules.py is known."""
import math
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import rules  # noqa: E402

LAYERS = dict(rules.LAYERS, TopMetal1=(126, 0))
METALS = [f"Metal{number}" for number in range(2, 6)]


class Place:
    """A child cell placed at an offset, so that the check must flatten."""

    def __init__(self, name, dx, dy, shapes):
        self.name, self.dx, self.dy, self.shapes = name, dx, dy, shapes


def box(layer, x1, y1, x2, y2):
    return [(layer, db.DBox(x1, y1, x2, y2))]


def tie(x1, y1, x2, y2):
    return box("Activ", x1, y1, x2, y2) + box("pSD", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)


def nplus(x1, y1, x2, y2):
    return box("Activ", x1, y1, x2, y2)


def shift(shapes, dx, dy):
    moved = []
    for item in shapes:
        if isinstance(item, Place):
            moved.append(Place(item.name, item.dx + dx, item.dy + dy, item.shapes))
        else:
            moved.append((item[0], item[1].moved(dx, dy)))
    return moved


def tie_bar(reach):
    """A tie whose edge is at x = -0.5 and an N+ bar from x = 0 whose far end is reach from it."""
    return tie(-1.0, 0, -0.5, 1) + [Place("nmos", 0, 0, nplus(0, 0, reach - 0.5, 1))]


def tie_ring(hole):
    """A ring tie 1 um wide around a square hole, an N+ bar across the hole's middle."""
    ring = (tie(-1, -1, hole + 1, 0) + tie(-1, hole, hole + 1, hole + 1)
            + tie(-1, 0, 0, hole) + tie(hole, 0, hole + 1, hole))
    middle = hole / 2
    return ring + nplus(0.5, middle - 0.5, hole - 0.5, middle + 0.5)


def tie_diagonal(reach):
    """A square tie, and N+ whose far corner is reach from the tie's corner at 22.5 degrees,
    where an octagon or a square sizing reaches 8 % too far."""
    angle = math.radians(22.5)
    x, y = 1 + round(reach * math.cos(angle), 3), 1 + round(reach * math.sin(angle), 3)
    return tie(0, 0, 1, 1) + nplus(1.5, 1.5, x, y)


def lines(layer, width, space, run, length=None, neighbour=0.2):
    """A line of the given width along x and a neighbour below it, centred on it."""
    length = length or run + 1.0
    start = (length - run) / 2
    return (box(layer, 0, 0, length, width)
            + box(layer, start, -space - neighbour, start + run, -space))


def tm2_lines(width, space, run, layer="TopMetal2"):
    return lines(layer, width, space, run, length=55.0, neighbour=2.0)


def tie_layers():
    """One top cell a derivation, all at the same place: each must be checked alone."""
    return {
        "tied": tie(-2, 0, -1, 1) + nplus(0, 0, 10, 1),
        "nwell_tie": nplus(0, 0, 30, 1) + box("NWell", -1, -1, 31, 2),
        "pmos_not_tie": nplus(0, 0, 10, 1) + tie(0, 3, 10, 4) + box("NWell", -1, 2.5, 11, 5),
        "nsd_block": nplus(0, 0, 30, 1) + box("nSD:block", -0.5, -0.5, 30.5, 1.5),
        "pwell_block": nplus(0, 0, 30, 1) + box("PWell:block", -1, -1, 31, 2),
        "pwell_block_tie": nplus(0, 0, 10, 1) + tie(-3, 0, -2, 1)
        + box("PWell:block", -3.5, -0.5, -1.5, 1.5),
        "pwell_drawing": nplus(0, 0, 30, 1) + box("PWell:block", -1, -1, 31, 2)
        + box("PWell", -1, -1, 31, 2),
    }


def clean():
    shapes = tie_bar(19.99) + shift(tie_ring(39.98), 0, 10)
    shapes += shift(lines("Metal1", 0.31, 0.22, 2.0), 50, 0)
    shapes += shift(lines("Metal1", 10.5, 0.60, 12.0), 50, 10)
    for row, layer in enumerate(METALS):
        shapes += shift(lines(layer, 0.40, 0.24, 2.0), 70 + 20 * row, 0)
        shapes += shift(lines(layer, 10.5, 0.60, 12.0), 70 + 20 * row, 10)
    shapes += shift(tm2_lines(5.5, 5.0, 55.0), 50, 40)
    return {"clean": shapes}


CASES = {
    "rules_clean": clean(),
    "rules_lu_b_pass": {"lu_b_pass": tie_bar(19.99)},
    "rules_lu_b_fail": {"lu_b_fail": tie_bar(20.03)},
    "rules_lu_b_ring_pass": {"ring_pass": tie_ring(39.98)},
    "rules_lu_b_ring_fail": {"ring_fail": tie_ring(40.06)},
    "rules_lu_b_layers": tie_layers(),
    "rules_lu_b_diagonal": {"diagonal_pass": tie_diagonal(19.97), "diagonal_fail": tie_diagonal(20.03)},
    "rules_m1_e_pass": {"m1_e_pass": lines("Metal1", 0.31, 0.22, 2.0)},
    "rules_m1_e_fail": {"m1_e_fail": lines("Metal1", 0.31, 0.21, 2.0)},
    "rules_m1_e_both_wide": {"both_wide": lines("Metal1", 0.5, 0.21, 2.0, neighbour=0.5)},
    "rules_m1_e_guard": {
        "not_wide": lines("Metal1", 0.30, 0.19, 2.0),
        "not_long": lines("Metal1", 0.50, 0.19, 1.0, length=3.0),
        "long": lines("Metal1", 0.50, 0.19, 1.01, length=3.0),
        "metal_n_space": lines("Metal1", 0.40, 0.23, 2.0),
    },
    "rules_mn_e_pass": {f"{layer}_pass": lines(layer, 0.40, 0.24, 2.0) for layer in METALS},
    "rules_mn_e_fail": {f"{layer}_fail": lines(layer, 0.40, 0.23, 2.0) for layer in METALS},
    "rules_mn_e_guard": {
        "not_wide": lines("Metal2", 0.39, 0.22, 2.0),
        "metal1_wide": lines("Metal3", 0.35, 0.21, 2.0),
        "not_long": lines("Metal5", 0.50, 0.22, 1.0, length=3.0),
        "long": lines("Metal5", 0.50, 0.22, 1.01, length=3.0),
    },
    "rules_f_pass": {f"{layer}_pass": lines(layer, 10.5, 0.60, 12.0)
                     for layer in ["Metal1", "Metal2", "Metal5"]},
    "rules_f_fail": {f"{layer}_fail": lines(layer, 10.5, 0.57, 12.0)
                     for layer in ["Metal1", "Metal2", "Metal5"]},
    "rules_f_guard": {
        "not_wide": lines("Metal1", 10.0, 0.5, 12.0),
        "not_wide_n": lines("Metal5", 10.0, 0.5, 12.0),
        "not_long": lines("Metal2", 10.5, 0.5, 10.0, length=12.0),
        "long": lines("Metal2", 10.5, 0.5, 10.05, length=12.0),
    },
    "rules_tm2_br_pass": {"tm2_pass": tm2_lines(5.5, 5.0, 55.0)},
    "rules_tm2_br_fail": {"tm2_fail": tm2_lines(5.5, 4.97, 55.0)},
    "rules_tm2_br_guard": {
        "not_wide": tm2_lines(5.0, 4.0, 55.0),
        "not_long": tm2_lines(5.5, 4.0, 50.0),
        "long": tm2_lines(5.5, 4.0, 50.05),
        "inductor": tm2_lines(5.5, 4.0, 55.0) + box("IND", -1, -1, 56, 6.5),
        "topmetal1": tm2_lines(5.5, 4.0, 55.0, layer="TopMetal1"),
    },
}


def insert(layout, cell, shapes):
    for item in shapes:
        if isinstance(item, Place):
            child = layout.create_cell(item.name)
            insert(layout, child, item.shapes)
            offset = db.DCplxTrans(item.dx, item.dy)
            cell.insert(db.DCellInstArray(child.cell_index(), offset))
        else:
            layer, shape = item
            cell.shapes(layout.layer(*LAYERS[layer])).insert(shape)


def write(path, cells):
    layout = db.Layout()
    layout.dbu = 0.001
    for name, shapes in cells.items():
        insert(layout, layout.create_cell(name), shapes)
    layout.write(str(path))


def main(arguments):
    folder = Path(arguments[0]) if arguments else ROOT / "tests" / "cases"
    folder.mkdir(parents=True, exist_ok=True)
    for name, cells in CASES.items():
        write(folder / f"{name}.gds", cells)
    print(f"gen_rule_cases: {len(CASES)} layouts in {folder}")


if __name__ == "__main__":
    main(sys.argv[1:])
