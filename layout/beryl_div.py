"""beryl_div, the test divider of cells/beryl_div.sp, drawn from the kit's PCells; writes
build/gds/beryl_div.gds.

Run with `klayout -zz -r layout/beryl_div.py`, KLAYOUT_PATH on the kit's klayout folder.

Floor plan: one row of 44 rppd units (5 x 35 um, no bends), all upright and at one pitch,
inside a closed substrate-tie ring on vss, the substrate that is the units' third terminal.
The tap voltages are ratios of unit counts only if the units match, so:
- every unit upright, all the same way: a width or length bias that differs between x and y
  (lithography, etch, implant tilt) then shifts all units alike and leaves the ratios;
- two dummy units at each end, both heads on vss, so that the units at the ends of the 40 have
  neighbours at the pitch as the middle ones do, and the row's edge effects fall on the
  dummies (LVS drops them as shorted devices);
- the 40 units run in series as a serpentine, unit k's head joined to unit k+1's by one Metal1
  link, on top after even k and at the bottom after odd k (k from 0 at tp_lo), each link the
  same box and the two end heads the same 0.6 um tall box over one head, so that every unit
  sees the same contacts;
- the taps t1..t4 are the links after units 3, 13, 22 and 32 (groups 3:10:9:10:8): each leaves
  its link at the middle, into the gap between the two units, on the same Metal1 stub with the
  same Via1 pair, and goes up the gap on Metal2 to the top edge; no current flows in it, so no
  tap adds a resistance that the others lack. t1 and t2 are top links, t3 and t4 bottom ones.
Ports: tp_lo and tp_hi on Metal2 at the left edge, below the row: tp_lo from unit 0's lower
head, tp_hi from unit 39's lower head on a line of its own along the bottom, under the links
and not over the units; t1..t4 on Metal2 at the top edge; vss on the ring's Metal1.
"""
import os
import sys

sys.path.insert(0, "layout")
from draw import Sheet, snap  # noqa: E402

UNIT = {"w": "5u", "l": "35u", "b": "0"}   # 7 sq, ~1.8 kohm (cells/beryl_div.sp)
W_U, L_U = 5.0, 35.0
GAP = 1.0          # body to body: the SalBlocks (0.2 um past the body) 0.6 um apart, Sal.b 0.42
PITCH = W_U + GAP
UNITS = 40
DUMMIES = 2        # at each end
TAPS = {"t1": 3, "t2": 13, "t3": 22, "t4": 32}   # units between tp_lo and the tap

# heads: the PCell's Metal1 bars lie 0.13 to 0.43 um past the body; a link covers both bars
# and reaches 0.3 um further out, 0.6 um of Metal1 across the 1 um gap
HEAD = (0.13, 0.73)
STUB = 1.3         # a tap stub runs this far from the link's inner edge into the gap
STRIP = 0.5        # tap stubs, tap lines and port lines


def draw():
    s = Sheet("beryl_div")
    # the bodies 2 um inside the ring's Activ at the sides (EXTB.c: 0.31 um from EXTBlock to
    # the ties' pSD); below them the tp_lo and tp_hi lines, then the ring; above
    # them the top links and 2.27 um to the ring's top row
    x0 = 3.0
    yb = 5.0
    yt = yb + L_U
    lo_line = (3.0, 3.5)     # tp_lo, Metal2
    hi_line = (2.0, 2.5)     # tp_hi, Metal2
    H = snap(yt + 4.0)
    count = UNITS + 2 * DUMMIES
    W = snap(x0 + (count - 1) * PITCH + W_U + 3.0)

    xs = [x0 + k * PITCH for k in range(count)]
    for x in xs:
        s.pcell("rppd", UNIT, x, yb)
    unit_x = xs[DUMMIES:DUMMIES + UNITS]

    def link(x_left, top):
        """Metal1 over the heads of the unit at x_left and the next one, on one side"""
        y1, y2 = (yt + HEAD[0], yt + HEAD[1]) if top else (yb - HEAD[1], yb - HEAD[0])
        s.box("m1", x_left + 0.02, y1, x_left + PITCH + W_U - 0.02, y2)

    # the serpentine: the link after unit k on top for even k
    for k in range(UNITS - 1):
        link(unit_x[k], k % 2 == 0)

    # taps: a stub from the link's middle into the gap, two Via1, Metal2 up to the top edge
    for name, after in TAPS.items():
        k = after - 1
        top = k % 2 == 0
        xc = unit_x[k] + W_U + GAP / 2
        x1, x2 = xc - STRIP / 2, xc + STRIP / 2
        if top:
            stub = (yt + HEAD[0] - STUB, yt + HEAD[0])
            via = (stub[0], stub[0] + 1.0)
        else:
            stub = (yb - HEAD[0], yb - HEAD[0] + STUB)
            via = (stub[1] - 1.0, stub[1])
        s.box("m1", x1, stub[0], x2, stub[1])
        s.vias("v1", x1, via[0], x2, via[1])
        s.box("m2", x1, via[0], x2, H)
        s.pin("m2", name, x1, H - 1.0, x2, H)

    # tp_lo and tp_hi: the lower heads of units 0 and 39 (a link's box on one head), down on
    # Metal1 to their lines, and out to the left edge
    for x, line, name in ((unit_x[0], lo_line, "tp_lo"), (unit_x[-1], hi_line, "tp_hi")):
        s.box("m1", x + 0.02, yb - HEAD[1], x + W_U - 0.02, yb - HEAD[0])
        xc = x + W_U / 2
        s.box("m1", xc - STRIP / 2, line[0], xc + STRIP / 2, yb - HEAD[0])
        s.vias("v1", xc - STRIP / 2, line[0], xc + STRIP / 2, line[1])
        s.box("m2", 0, line[0], xc + STRIP / 2, line[1])
        s.pin("m2", name, 0, line[0], 1.0, line[1])

    # dummies: each pair's heads linked as the units' are, and down or up to the ring on Metal1
    for pair in (xs[:DUMMIES], xs[-DUMMIES:]):
        for top in (True, False):
            link(pair[0], top)
            xc = pair[0] + W_U + GAP / 2
            if top:
                s.box("m1", xc - STRIP / 2, yt + HEAD[0], xc + STRIP / 2, H - 0.5)
            else:
                s.box("m1", xc - STRIP / 2, 0.5, xc + STRIP / 2, yb - HEAD[0])

    s.ring("ptap1", 0, 0, W, H)
    s.label("m1", "vss", W / 2, 0.5)
    s.write("build/gds/beryl_div.gds")
    print(f"beryl_div: {W:.2f} x {H:.2f} um")


os.makedirs("build/gds", exist_ok=True)
draw()
