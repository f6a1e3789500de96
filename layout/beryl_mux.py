"""beryl_mux, the switch array of cells/beryl_mux.sp with its lines: fifteen copies of the drawn
switch (build/gds/beryl_sw.gds, built first by layout/beryl_sw.py) and the wires between them;
writes build/gds/beryl_mux.gds.

Run with `klayout -zz -r layout/beryl_mux.py`, KLAYOUT_PATH on the kit's klayout folder.

Floor plan:
- Two columns of switches, every other copy flipped about the x axis. Across a vdda boundary
  neighbours share one ring row and its Metal3 strap (pitch: the height less 1 um); across a vss
  boundary their ring rows stand 0.4 um apart (GAP), and Metal2 and Metal3 over the gap join their vss
  straps. The top row is flipped: the outer straps are vss.
- Left column, top to bottom: xsw0..xsw7, a at the left edge, where ain0..ain7 are the ports on
  the switches' own a tracks; every channel has the same cell and the same stubs.
- Right column, mirrored about the y axis so that b faces the left column, top-aligned with it:
  xtap1, xtap2, xtap3, xtap4, xtpark, xsw8, xpark. t1..t4 are ports at the right edge on their
  switches' a tracks; xtpark's and xpark's a drop onto their own ring column by a via.
- The channel between the columns, on Metal3 from the left: vss shield, vin, vss shield,
  tapbus, vss shield. Each b track crosses under the shield lines on Metal2 to its bus and a via2
  pair. tapbus runs only from xtap1's b down to xsw8's jumper, so xsw8's and xpark's b reach vin
  below its end. The shields take vss from every vss strap, which crosses the channel on Metal2.
- tapbus to xsw8's a: Metal4 from the tapbus line across xsw8's own half of its vdda strap,
  which shields it from the switch inside, then down on Metal4 just outside the ring at the
  right edge to a via stack on xsw8's a track, all in xsw8's row.
- Commands: from each switch's on line (Metal3 at x = 29.17 in its own coordinates) a via3, a
  short Metal4 jog in the switch's own row to the command's own column, a via4, and a Metal5
  line straight down to the bottom edge, where the port is. The columns lie over the middle of
  the switches (x = 20 to 37.5 in their own coordinates), clear of the a and b tracks and of
  the cmim's Metal5 plate.
- Supplies: a Metal5 line each for vss and vdda near each column's outer edge, on a via stack
  at every strap; Metal4 bridges over the channel join the columns' vdda straps (the vss straps
  are joined by the Metal2 crossings). vss and vdda are ports at the bottom edge on the left
  column's lines.

Shields: between neighbouring input lines (ain, and t1..t4) lies the vss strap or the vdda
strap of the two mirrored switches, so no input line sees another. The channel's vss lines
separate vin and tapbus from each other and from the columns.

Departures from the plan:
- Pitch: the plan shared every ring row (pitch H - 1). The switch's Via3/Via4 row on its
  cmim's vss tab lies at y = 0.48 to 0.67, off the middle of its ring row, so two copies
  sharing the vss row put those vias 0.15 um apart, merged (V3.a, V4.a). Only the vdda rows,
  which hold no via, are shared; the cell grows by 3 x (1 um + GAP).
- The switch's vdda Metal3 is a strap 3.8 um tall (y = 30.14 to 33.94 in its own coordinates,
  with two prongs of the well switches down to 21.94), not a plate down to 21.94; the jumper,
  the bridges and the vdda stacks sit in that strap, the on lines' vias at y = 21.0 below it.
"""
import os
import sys

import pya

sys.path.insert(0, "layout")
from draw import Sheet, snap  # noqa: E402

W, H = 87.86, 33.94        # the drawn switch, ring from (0, 0) to (W, H)
GAP = 0.4                  # between the ring rows of a vss boundary: Activ 0.21, pSD 0.31 + 2 x 0.03
A_Y, B_Y = (17.64, 18.08), (14.28, 14.72)   # a and b tracks (Metal2)
ON_X = (29.06, 29.28)      # the on line (Metal3), y = 19.32 to 22.64, alone on Metal3 there
JOG = (20.7, 21.3)         # the command's Metal4 jog, on the on line under the vdda strap
VDDA_BAND = (30.14, 33.94)  # the vdda strap (Metal3)

LEFT = [("xsw%d" % k, "ain%d" % k, "on%d" % k) for k in range(8)]
# (instance, a, b, command), top to bottom
RIGHT = [
    ("xtap1", "t1", "tapbus", "tap1"),
    ("xtap2", "t2", "tapbus", "tap2"),
    ("xtap3", "t3", "tapbus", "tap3"),
    ("xtap4", "t4", "tapbus", "tap4"),
    ("xtpark", "vss", "tapbus", "tmb"),
    ("xsw8", "tapbus", "vin", "on8"),
    ("xpark", "vss", "vin", "park"),
]
ROWS = len(LEFT)
# rows from the top; row 0 is flipped, so boundary b (between rows b - 1 and b) is a shared vdda
# ring row for odd b and a vss boundary with GAP between the two rows for even b
STEP = [0.0] + [H - 1.0 if b % 2 else H + GAP for b in range(1, ROWS)]
TOP = snap(ROWS * H + sum(s - H for s in STEP[1:]))
Y0 = [snap(TOP - H - sum(STEP[:r + 1])) for r in range(ROWS)]

# the channel: x spans from the left column's edge; 0.6 um off the switches' wide Metal3 straps,
# lines 0.5 um (shields) and 0.8 um (buses, room for two via2 on a crossing) with 0.5 um between
CH = {"s1": (0.6, 1.1), "vin": (1.6, 2.4), "s3": (2.9, 3.4), "tapbus": (3.9, 4.7), "s5": (5.2, 5.7)}
XL = 0.0
XR = snap(W + 6.3)          # the right column's inner edge
XO = snap(XR + W)           # the right column's outer edge (its ring's outer side)
XMAX = snap(XO + 0.9)       # xsw8's jumper drops just outside the ring

# command columns in the switch's own x, one a command; supply lines near the outer edge
CMD_X = [20.0 + 2.5 * k for k in range(ROWS)]
VSS_X, VDDA_X = (1.5, 3.5), (5.0, 7.0)
LINE = 0.6                 # Metal5 command lines


class Row:
    """one placed switch: local (x, y) in the switch to the top cell"""

    def __init__(self, right, r):
        self.right, self.r = right, r
        self.y0 = Y0[r]
        self.flip = r % 2 == 0

    def x(self, x):
        return XO - x if self.right else XL + x

    def y(self, y):
        return self.y0 + H - y if self.flip else self.y0 + y

    def ys(self, y1, y2):
        return tuple(sorted((self.y(y1), self.y(y2))))

    def box(self, x1, y1, x2, y2):
        xs, ys = sorted((self.x(x1), self.x(x2))), sorted((self.y(y1), self.y(y2)))
        return xs[0], ys[0], xs[1], ys[1]

    def trans(self):
        # flip about the x axis, the right column also about the y axis
        if self.right:
            return pya.DTrans(2, not self.flip, XO, self.y0 + (H if self.flip else 0))
        return pya.DTrans(0, self.flip, XL, self.y0 + (H if self.flip else 0))


def straps(rows, net):
    """the vss (local y 0 to 1) or vdda (32.94 to 33.94) ring rows of a column, top to bottom,
    a vss boundary's two rows and the gap between them as one"""
    spans = sorted({row.ys(0, 1) if net == "vss" else row.ys(H - 1, H) for row in rows}, reverse=True)
    merged = []
    for y1, y2 in spans:
        if merged and merged[-1][0] - y2 <= GAP + 1e-6:
            merged[-1] = (y1, merged[-1][1])
        else:
            merged.append((y1, y2))
    return merged


def draw():
    s = Sheet("beryl_mux")
    lib = pya.Layout()
    lib.read("build/gds/beryl_sw.gds")
    sw = s.layout.create_cell("beryl_sw")
    sw.copy_tree(lib.top_cell())

    ch = {net: (snap(W + a), snap(W + b)) for net, (a, b) in CH.items()}
    left = [Row(False, r) for r in range(len(LEFT))]
    right = [Row(True, r) for r in range(len(RIGHT))]
    for row in left + right:
        s.cell.insert(pya.DCellInstArray(sw.cell_index(), row.trans()))

    # b tracks to their buses on Metal2, under the shields, two via2 on the bus
    for row, net in [(row, "vin") for row in left] + [(row, b) for row, (_, _, b, _) in zip(right, RIGHT)]:
        x1, y1, x2, y2 = row.box(W - 0.5, B_Y[0], W, B_Y[1])
        bus = ch[net]
        s.box("m2", min(x1, bus[0]), y1, max(x2, bus[1]), y2)
        s.vias("v2", bus[0], y1, bus[1], y2)

    # the buses: vin from the top edge down to xsw7's b; tapbus from xtap1's b down to the jumper
    vin_low = left[-1].ys(*B_Y)[0] - 0.3
    s.box("m3", ch["vin"][0], vin_low, ch["vin"][1], TOP)
    s.pin("m3", "vin", ch["vin"][0], TOP - 1.0, ch["vin"][1], TOP)
    x8 = right[5]
    jump = x8.ys(VDDA_BAND[0] + 1.06, VDDA_BAND[0] + 1.66)   # in xsw8's own half of the strap
    tap_top = right[0].ys(*B_Y)[1] + 0.3
    s.box("m3", ch["tapbus"][0], jump[0] - 0.3, ch["tapbus"][1], tap_top)
    s.label("m3", "tapbus", sum(ch["tapbus"]) / 2, (jump[0] + tap_top) / 2)

    # xsw8's a on tapbus: Metal4 over its vdda strap, down just outside the ring, onto its a track
    s.vias("v3", ch["tapbus"][0], jump[0], ch["tapbus"][1], jump[1])
    drop = (snap(XO + 0.3), XMAX)
    s.box("m4", ch["tapbus"][0], jump[0], drop[1], jump[1])
    a8 = x8.ys(*A_Y)
    s.box("m4", drop[0], a8[0] - 0.18, drop[1], jump[1])
    s.stack("m2", "m4", drop[0], a8[0] - 0.18, drop[1], a8[1] + 0.18)
    s.box("m2", XO - 0.5, a8[0], drop[1], a8[1])

    # vss boundaries: the gap between the two ring rows filled with their straps' Metal2 and Metal3
    for rows, x1 in ((left, XL), (right, XR)):
        for y1, y2 in straps(rows, "vss"):
            if y2 - y1 > 1.0:
                s.box("m2", x1, y1, x1 + W, y2)
                s.box("m3", x1, y1, x1 + W, y2)

    # shields: bottom to top, on vss, joined at each vss strap by its Metal2 carried across
    for net in ("s1", "s3", "s5"):
        s.box("m3", ch[net][0], 0, ch[net][1], TOP)
    for y1, y2 in straps(left, "vss"):
        s.box("m2", W - 0.5, y1, XR + 0.5, y2)
        for net in ("s1", "s3", "s5"):
            s.vias("v2", ch[net][0], y1, ch[net][1], y2)
    # vdda: Metal4 bridges over the channel on the upper row's strap, but for the one over xsw8,
    # which holds the jumper
    for y1, y2 in straps(left, "vdda"):
        if y1 == x8.ys(H - 1, H)[0]:
            continue
        y = y1 + 1.6
        s.box("m4", W - 3.0, y, XR + 3.0, y + 0.6)
        s.vias("v3", W - 3.0, y, W - 0.5, y + 0.6)
        s.vias("v3", XR + 0.5, y, XR + 3.0, y + 0.6)

    # ports on the a tracks; the park switches' a onto their ring column
    for row, (_, a, _) in zip(left, LEFT):
        s.pin("m2", a, *row.box(0, A_Y[0], 1.0, A_Y[1]))
    for row, (_, a, _, _) in zip(right, RIGHT):
        x1, y1, x2, y2 = row.box(0, A_Y[0], 1.0, A_Y[1])
        if a == "vss":
            s.vias("v1", *row.box(0.1, A_Y[0], 0.9, A_Y[1]))
        elif a != "tapbus":
            s.box("m2", x1, y1, XMAX, y2)
            s.pin("m2", a, XMAX - 1.0, y1, XMAX, y2)

    # commands: via3 on the on line, a Metal4 jog, via4, Metal5 down to the bottom edge
    for rows, table in ((left, [c for _, _, c in LEFT]), (right, [c for *_, c in RIGHT])):
        for k, (row, cmd) in enumerate(zip(rows, table)):
            cx = CMD_X[k]
            s.vias("v3", *row.box(ON_X[0], JOG[0], ON_X[1], JOG[1]))
            jog = (min(ON_X[0] - 0.16, cx - LINE / 2), max(ON_X[1] + 0.16, cx + LINE / 2))
            s.box("m4", *row.box(jog[0], JOG[0], jog[1], JOG[1]))
            x1, y1, x2, y2 = row.box(cx - LINE / 2, JOG[0], cx + LINE / 2, JOG[1])
            s.vias("v4", x1, y1, x2, y2)
            s.box("m5", x1, 0, x2, y2)
            s.pin("m5", cmd, x1, 0, x2, 1.0)

    # supplies: Metal5 lines near the outer edges on a via stack at every strap; the vdda stacks on
    # the upper row's strap, clear of xsw8's jumper
    for rows in (left, right):
        vx = sorted((rows[0].x(VSS_X[0]), rows[0].x(VSS_X[1])))
        dx = sorted((rows[0].x(VDDA_X[0]), rows[0].x(VDDA_X[1])))
        vss, vdda = straps(rows, "vss"), straps(rows, "vdda")
        for y1, y2 in vss:
            s.stack("m3", "m5", vx[0], y1, vx[1], y2)
        for y1, y2 in vdda:
            s.stack("m3", "m5", dx[0], y1 + 0.2, dx[1], y1 + 3.4)
        s.box("m5", vx[0], vss[-1][0], vx[1], TOP)
        s.box("m5", dx[0], vdda[-1][0] + 0.2, dx[1], vdda[0][0] + 3.4)
        if rows is left:
            s.box("m5", dx[0], 0, dx[1], vdda[-1][0] + 0.2)
            s.pin("m5", "vss", vx[0], 0, vx[1], 1.0)
            s.pin("m5", "vdda", dx[0], 0, dx[1], 1.0)

    s.write("build/gds/beryl_mux.gds")
    print(f"beryl_mux: {XMAX:.2f} x {TOP:.2f} um")


os.makedirs("build/gds", exist_ok=True)
draw()
