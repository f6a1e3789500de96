#!/usr/bin/env python3
"""The kit's rules LU.b and wide-metal space, measured on every top cell of GDS files.

Prints one line a violation and a summary a file; exits 1 on any violation, 2 on bad input.
"""
import gzip
import math
import sys
from dataclasses import dataclass
from pathlib import Path

try:
    import klayout.db as db
except ImportError:
    print("rules: the klayout module is missing (pip package klayout)", file=sys.stderr)
    sys.exit(2)

# kit layer table (sg13g2.lyp)
LAYERS = {
    "Activ": (1, 0),
    "nSD": (7, 0),
    "nSD:block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "IND": (27, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "PWell": (46, 0),
    "PWell:block": (46, 21),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# LU.b: max. space from any portion of N+Activ inside PWell to a pSD-PWell tie
TIE_REACH = 20.0


@dataclass(frozen=True)
class WideSpace:
    rule: str
    layer: str
    space: float
    width: float
    run: float
    exempt: str = ""


# min. space of lines if at least one line is wider than width and the
# parallel run is more than run
WIDE_SPACES = [
    WideSpace("M1.e", "Metal1", 0.22, 0.3, 1.0),
    WideSpace("M1.f", "Metal1", 0.60, 10.0, 10.0),
]
for number in range(2, 6):
    WIDE_SPACES += [
        WideSpace(f"M{number}.e", f"Metal{number}", 0.24, 0.39, 1.0),
        WideSpace(f"M{number}.f", f"Metal{number}", 0.60, 10.0, 10.0),
    ]
# TM2.bR is a recommended rule of the kit's and is "not checked within IND
# regions": as in the kit's deck, a line wide only inside IND is not wide
WIDE_SPACES.append(WideSpace("TM2.bR", "TopMetal2", 5.00, 5.0, 50.0, exempt="IND"))

RULES = ["LU.b"] + [wide.rule for wide in WIDE_SPACES]

GDS_HEADER = b"\x00\x06\x00\x02"
GZIP_MAGIC = b"\x1f\x8b"


class InputError(Exception):
    pass


@dataclass(frozen=True)
class Violation:
    rule: str
    layer: str
    cell: str
    box: tuple
    note: str

    def line(self, name):
        x1, y1, x2, y2 = self.box
        return (f"rules: {name}: {self.rule} {self.layer} in {self.cell} at "
                f"({x1:.3f}, {y1:.3f}; {x2:.3f}, {y2:.3f}) um: {self.note}")


def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise InputError("no such file")
    with open(path, "rb") as stream:
        head = stream.read(4)
    if head[:2] == GZIP_MAGIC:
        with gzip.open(path, "rb") as stream:
            try:
                head = stream.read(4)
            except (OSError, EOFError) as error:
                raise InputError(f"unreadable gzip: {error}") from None
    if head != GDS_HEADER:
        raise InputError("not a GDS file (no GDS header record)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"unreadable GDS: {error}") from None
    if not layout.top_cells():
        raise InputError("no top cell")
    return layout


def to_dbu(layout, value):
    units = value / layout.dbu
    if abs(units - round(units)) > 1e-6:
        raise InputError(f"database unit {layout.dbu} um cannot express {value} um")
    return round(units)


def flat(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def inscribed_disc(radius, sides=256):
    # vertices rounded toward the centre: the disc never reaches past radius,
    # so a point up to 3 nm inside the reach may be flagged, none outside passes
    points = []
    for step in range(sides):
        angle = 2 * math.pi * step / sides
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def box_um(layout, box):
    return tuple(round(value * layout.dbu, 6) for value in (box.left, box.bottom, box.right, box.top))


def check_tie_reach(layout, cell):
    layer = lambda name: flat(layout, cell, name)
    activ = layer("Activ")

    # derived layers as the layout rules' table gives them (its 4.2), within
    # Activ; the kit's deck leaves out the nSD and PWell drawing layers
    pwell = (activ - layer("NWell") - layer("PWell:block")) | (activ & layer("PWell"))
    nplus = (activ - layer("pSD") - layer("nSD:block")) | (activ & layer("nSD"))
    pplus = activ & layer("pSD")
    nplus_in_pwell = nplus & pwell
    ties = pplus & pwell

    # "any portion": the part of N+ out of reach is flagged, however near its
    # other end; the kit's deck flags only N+ shapes that reach no tie at all
    reach = ties.minkowski_sum(inscribed_disc(to_dbu(layout, TIE_REACH))).merged()
    far = (nplus_in_pwell - reach).merged()
    note = f"N+Activ in PWell farther than {TIE_REACH:.2f} um from a substrate tie"
    return [Violation("LU.b", "Activ", cell.name, box_um(layout, part.bbox()), note)
            for part in far.each()]


def run_of(pair):
    # overlap of the two edges projected on the first
    first, second = pair.first, pair.second
    dx, dy = first.dx(), first.dy()
    length = math.hypot(dx, dy)
    if length == 0:
        return 0.0
    along = lambda point: ((point.x - first.p1.x) * dx + (point.y - first.p1.y) * dy) / length
    low = max(0.0, min(along(second.p1), along(second.p2)))
    high = min(length, max(along(second.p1), along(second.p2)))
    return max(0.0, high - low)


def check_wide_space(layout, cell, wide):
    metal = flat(layout, cell, wide.layer)
    half = to_dbu(layout, wide.width / 2)
    lines = metal - flat(layout, cell, wide.exempt) if wide.exempt else metal
    wider = lines.sized(-half).sized(half)

    # "more than" the run: one database unit past it. Unshielded: shielded, the
    # edge a wide line shares with its own metal hides the gap between two wide
    # lines, and the kit's deck (shielded by default) passes such a gap
    pairs = metal.separation_check(wider, to_dbu(layout, wide.space),
                                   metrics=db.Metrics.Euclidian,
                                   min_projection=to_dbu(layout, wide.run) + 1,
                                   shielded=False)

    # one marker a gap: two wide lines give each gap twice
    pairs = list(pairs.each())
    markers = list(db.Region([pair.normalized().polygon(0) for pair in pairs]).merged().each())
    groups = [[] for _ in markers]
    grid = round(10.0 / layout.dbu)
    buckets = {}
    for owner, marker in enumerate(markers):
        box = marker.bbox()
        for x in range(box.left // grid, box.right // grid + 1):
            for y in range(box.bottom // grid, box.top // grid + 1):
                buckets.setdefault((x, y), []).append(owner)
    for pair in pairs:
        middle = pair.first.bbox().center()
        near = buckets.get((middle.x // grid, middle.y // grid), [])
        owner = next((k for k in near if markers[k].inside(middle)), None)
        if owner is None:
            markers.append(pair.normalized().polygon(0))
            groups.append([pair])
        else:
            groups[owner].append(pair)

    found = []
    for marker, group in zip(markers, groups):
        if not group:
            continue
        space = min(pair.distance() for pair in group) * layout.dbu
        run = max(run_of(pair) for pair in group) * layout.dbu
        note = (f"space {space:.3f} um, under {wide.space:.2f} um, beside a line wider than "
                f"{wide.width} um over a run of {run:.3f} um")
        found.append(Violation(wide.rule, wide.layer, cell.name, box_um(layout, marker.bbox()), note))
    return found


def check_layout(layout):
    found = []
    for cell in layout.top_cells():
        found += check_tie_reach(layout, cell)
        for wide in WIDE_SPACES:
            found += check_wide_space(layout, cell, wide)
    return sorted(found, key=lambda v: (RULES.index(v.rule), v.cell, v.box))


def check_file(path):
    return check_layout(read_layout(path))


def main(arguments):
    if not arguments:
        print("rules: no GDS file given; usage: rules.py FILE.gds [FILE.gds ...]", file=sys.stderr)
        return 2
    worst = 0
    for name in arguments:
        try:
            found = check_file(name)
        except InputError as error:
            print(f"rules: {name}: {error}", file=sys.stderr)
            worst = 2
            continue
        except Exception as error:
            # a check that cannot run is no pass; an uncaught error would exit 1
            print(f"rules: {name}: check failed: {type(error).__name__}: {error}", file=sys.stderr)
            worst = 2
            continue
        for violation in found:
            print(violation.line(name))
        counts = ", ".join(f"{rule} {sum(v.rule == rule for v in found)}" for rule in RULES)
        plural = "" if len(found) == 1 else "s"
        print(f"rules: {name}: {len(found)} violation{plural} ({counts})")
        if found:
            worst = max(worst, 1)
    return worst


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
