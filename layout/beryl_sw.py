"""beryl_sw, the T-switch of cells/beryl_sw.sp, drawn from the kit's PCells; writes build/gds/beryl_sw.gds.

Run with `klayout -zz -r layout/beryl_sw.py`, KLAYOUT_PATH on the kit's klayout folder.

Floor plan, bottom to top, all inside a closed substrate-tie ring:
- the delay rppd (xdr) lying along the bottom, its two ends at the right;
- the NMOS row, sources down to a substrate-tie row: the outer TG's NMOS and the shunt at
  the left, the driver's NMOS to their right, the inner TG's NMOS at the right end under its
  PMOS;
- a channel of Metal2 tracks, one net a track or a part of one, which every gate, source and
  drain reaches: from the NMOS row on a Metal1 strip, from the PMOS row on Metal3;
- the PMOS row: at the left, in an n-well of its own on nw = max(vdda, a), the outer PMOS
  (xpo), the well switches (xpw1, xpw2) and the last gpo stage (xi6p); then, in the vdda
  well, the driver's PMOS and at the right end the inner PMOS (xpi); sources up to each
  well's tie row;
- at the right, beside the driver, the delay cmim (xdc) and the Metal3 lines of dr and dly.
Ports: a on Metal2 at the left edge, b on Metal2 at the right edge, vdda on a Metal3 strap
along the top edge, vss on a Metal2 and Metal3 strap along the bottom edge, on on the Metal3
line that drops from the input inverter's PMOS gate to its track. The mux stacks mirror-image
copies (flipped about the x axis). Across the vdda edge neighbours share a ring row and the
strap over it (pitch: the height less 1 um; copies that only touch put the ring rows' contact
arrays too close at the corners, Cnt.b1). Across the vss edge they cannot share it: the via
row on the cmim's vss tab lies off the middle of the ring row, and two mirrored copies put
those vias 0.15 um apart (V3.a, V4.a), so layout/beryl_mux.py keeps those ring rows 0.4 um
apart.
"""
import os
import sys

sys.path.insert(0, "layout")
from draw import Sheet, snap  # noqa: E402

# (name, (w, l, ng), left, gate, right): nets of the left and right source/drain columns; on two
# fingers the outer columns take left and the middle one right. The row's rail net goes to its
# tie row, every other net to its channel track.
NW_ROW = [
    ("xpw2", (1, 1, 1), "a", "vdda", "nw"),
    ("xpw1", (1, 1, 1), "nw", "a", "vdda"),
    ("xi6p", (4, 0.5, 1), "nw", "en", "gpo"),
    ("xpo", (10, 0.5, 2), "a", "gpo", "m"),
]
PMOS_ROW = [
    ("xi5p", (4, 0.5, 1), "gn", "enb", "vdda"),
    ("xi4p", (6, 0.5, 1), "vdda", "en", "enb"),
    ("xe2p", (4, 0.5, 1), "en", "dlyb", "e1"),
    ("xe1p", (4, 0.5, 1), "e1", "onb", "vdda"),
    ("xi3p", (2, 0.5, 1), "vdda", "dly", "dlyb"),
    ("xdp", (2, 0.5, 1), "dr", "onb", "vdda"),
    ("xi1p", (2, 0.5, 1), "vdda", "on", "onb"),
    ("xi2p", (2, 0.5, 1), "vdda", "onb", "onq"),
    ("xs1p", (0.5, 10, 1), "vdda", "onq", "s1"),
    ("xs2p", (0.5, 10, 1), "s1", "gn", "gs"),
    ("xpi", (10, 0.5, 2), "m", "enb", "b"),
]
NMOS_ROW = [
    ("xno", (10, 0.6, 2), "a", "gn", "m"),
    ("xns", (2, 0.6, 1), "vss", "gs", "m"),
    ("xi5n", (4, 0.6, 1), "vss", "enb", "gn"),
    ("xi4n", (2, 0.6, 1), "enb", "en", "vss"),
    ("xi6n", (1, 0.6, 1), "vss", "en", "gpo"),
    ("xe2n", (1, 0.6, 1), "en", "dlyb", "vss"),
    ("xe1n", (1, 0.6, 1), "vss", "onb", "en"),
    ("xi3n", (1, 0.6, 1), "dlyb", "dly", "vss"),
    ("xdn", (2, 0.6, 1), "vss", "onb", "dly"),
    ("xi1n", (1, 0.6, 1), "onb", "on", "vss"),
    ("xi2n", (1, 0.6, 1), "vss", "onb", "onq"),
    ("xs1n", (1, 0.6, 1), "gs", "onq", "vss"),
    ("xs2n", (1, 0.6, 1), "vss", "gn", "gs"),
    ("xni", (10, 0.6, 2), "m", "gn", "b"),
]
RPPD = {"w": "0.5u", "l": "48u", "b": "3"}   # xdr: four 48 um strips, ~100 kohm
CMIM = 22.0                                  # xdc: 22 x 22 um, ~0.7 pF

GAP = 0.8          # between devices in a row
PITCH = 0.84       # channel track pitch; tracks 0.44 wide
# channel tracks from the NMOS row up; nets on one track have x spans apart. a lies two tracks
# from m and three from gs: the shunt gate falls at ~18 V/ns at a make and pulls m ~0.15 V
# below vss, and what either couples into a reads as conduction in the sw bench (1 % of the
# on current, 5.7 uA at fast_hot); with a beside gs the make read 0.8 ns. b shares the
# track of onb and s1 past their ends, and m (internal, off beside the shunt) takes the
# long run across the driver instead of b, whose wiring every switch adds to the bus.
TRACKS = [
    ["gs"], ["onb", "s1", "b"], ["gn"], ["m"], ["enb"], ["a", "dlyb"], ["en", "dr"], ["gpo", "on"],
    ["e1", "onq"], ["dly"],
]


class Channel:
    """Metal2 tracks between the rows. The NMOS row reaches a track on a Metal1 strip; the PMOS
    row on a short Metal1 strip to a Metal2 landing under the row, then a Metal3 line down, so
    that the two rows' strips never meet. Every reach is kept, to size the tracks and to check
    that nets sharing a track stay apart."""

    def __init__(self, s, y0):
        self.s = s
        self.y = {}
        for k, nets in enumerate(TRACKS):
            for net in nets:
                self.y[net] = (y0 + k * PITCH, y0 + k * PITCH + 0.44)
        self.top = y0 + (len(TRACKS) - 1) * PITCH + 0.44
        self.xs = {}
        self.m3 = {}

    def reach(self, net, *xs):
        self.xs.setdefault(net, []).extend(xs)

    def land(self, x, net, y_row, up=None):
        """from a PMOS strip at x, ending in the landing under the row, down to its track, or up
        to y = up on Metal3"""
        land = (y_row - 1.4, y_row - 0.7)
        self.s.box("m2", x - 0.11, land[0], x + 0.11, land[1])
        self.s.vias("v2", x - 0.11, land[0], x + 0.11, land[1])
        if up is not None:
            self.s.box("m3", x - 0.11, land[0], x + 0.11, up)
            return
        t = self.y[net]
        self.s.box("m3", x - 0.11, t[0], x + 0.11, land[1])
        self.m3.setdefault(net, []).append((x, (t[0] + land[1]) / 2))
        self.s.vias("v2", x - 0.11, t[0], x + 0.11, t[1])
        self.reach(net, x - 0.11, x + 0.11)

    def column(self, dev, col, net, side, up=None):
        """a source or drain column to its track"""
        x = dev.col(col)
        if side == "below":
            self.s.strap(dev, [col], *self.y[net])
            self.reach(net, x - 0.105, x + 0.105)
            return
        self.s.strap(dev, [col], dev.y - 1.4, dev.y - 0.7)
        self.land(x, net, dev.y, up)

    def gate(self, dev, net, side, up=None):
        """the gate to its track; side is where the channel lies from the device"""
        if side == "below":
            x1, x2 = self.s.gate_to(dev, self.y[net], "above", narrow=True)
            self.reach(net, x1, x2)
            return
        x1, x2 = self.s.gate_to(dev, (dev.y - 1.4, dev.y - 0.7), "below", narrow=True)
        self.land((x1 + x2) / 2, net, dev.y, up)

    def draw(self):
        for net, xs in self.xs.items():
            t = self.y[net]
            self.s.box("m2", min(xs) - 0.25, t[0], max(xs) + 0.25, t[1])
        problems = []
        for nets in TRACKS:
            spans = sorted((min(self.xs[n]), max(self.xs[n]), n) for n in nets if n in self.xs)
            for (a1, a2, na), (b1, b2, nb) in zip(spans, spans[1:]):
                if b1 - 0.5 - 0.25 < a2:
                    problems.append(f"track of {na} and {nb}: spans meet at x = {b1:.2f}")
        for problem in problems:
            print("beryl_sw:", problem)
        return not problems


def place(s, table, kind, x, y, top_aligned, at=None):
    """one device after another from x, or at the x that at gives for its name; NMOS hang from
    y (their top edge), PMOS stand on it"""
    placed = {}
    for name, dims, left, gate, right in table:
        w, l, ng = dims
        x = max(x, (at or {}).get(name, x))
        dev = s.mos(kind, dims, x, y - w / ng if top_aligned else y)
        placed[name] = (dev, left, gate, right)
        x = dev.right + GAP
    return placed


def wire_row(s, ch, placed, rail, tie, side, up=None):
    """sources and drains on the rail net to the tie row, the rest and the gates to the channel;
    vdda in the nw well goes up on Metal3 to y = up"""
    for dev, left, gate, right in placed.values():
        cols = {0: left, 1: right} if dev.ng == 1 else {0: left, 1: right, 2: left}
        for col, net in cols.items():
            if net == rail:
                if side == "below":
                    s.strap(dev, [col], tie[0] + 0.5, dev.top, via=False)
                else:
                    s.strap(dev, [col], dev.y, tie[0] + 0.5, via=False)
            else:
                ch.column(dev, col, net, side, up if net == "vdda" else None)
        ch.gate(dev, gate, side, up if gate == "vdda" else None)


def draw():
    s = Sheet("beryl_sw")
    x_l = 3.2

    # bottom: the ring's row 0 to 1, the rppd, the NMOS tie row, then the NMOS row hanging from y_nt
    rppd_y = 2.0
    tie_n = (snap(rppd_y + 2.74 + 0.8), snap(rppd_y + 2.74 + 1.8))
    y_nt = tie_n[1] + 0.7 + max(w / ng for name, (w, l, ng), *nets in NMOS_ROW)
    ch = Channel(s, snap(y_nt + 1.2))
    y_pb = snap(ch.top + 0.5 + 1.4)

    nw_devs = place(s, NW_ROW, "pmos", x_l, y_pb, False)
    nw_right = max(d.right for d, *nets in nw_devs.values())
    x_p = nw_right + 1.0 + 2.5 + 1.0
    p_devs = place(s, PMOS_ROW, "pmos", x_p, y_pb, False)
    # the inner TG's NMOS under its PMOS, at the right end, so that b is short to its edge
    nmos = place(s, NMOS_ROW, "nmos", x_l, y_nt, True, at={"xni": p_devs["xpi"][0].x})
    p_right = max(d.right for d, *nets in p_devs.values())
    tie_p = (snap(y_pb + max(w / ng for name, (w, l, ng), *nets in NW_ROW + PMOS_ROW) + 0.8), 0)
    tie_p = (tie_p[0], tie_p[0] + 1.0)

    wire_row(s, ch, nmos, "vss", tie_n, "below")
    wire_row(s, ch, nw_devs, "nw", tie_p, "above", up=tie_p[0] + 0.5)
    wire_row(s, ch, p_devs, "vdda", tie_p, "above")
    rows_right = max(p_right, max(d.right for d, *nets in nmos.values()))

    # the rppd along the bottom, its ends at the right (a quarter turn: its strips lie along x);
    # dr's end below, dly's above, each up a Metal3 line right of the rows
    rx = snap(max(rows_right + 0.5, x_l - 1.0 + 49.05))
    s.pcell("rppd", RPPD, rx, rppd_y, quarter=1)
    dr_v, dly_v = (rx + 0.9, rx + 1.5), (rx + 2.1, rx + 2.7)
    s.box("m1", rx + 0.02, rppd_y + 0.02, dr_v[1], rppd_y + 0.48)
    s.stack("m1", "m3", dr_v[0], rppd_y - 0.1, dr_v[1], rppd_y + 0.6)
    s.box("m1", rx + 0.02, rppd_y + 2.06, dly_v[1], rppd_y + 2.52)
    s.stack("m1", "m3", dly_v[0], rppd_y + 1.95, dly_v[1], rppd_y + 2.65)
    for net, v, y0 in (("dr", dr_v, rppd_y - 0.1), ("dly", dly_v, rppd_y + 1.95)):
        t = ch.y[net]
        s.wire("m3", (v[0] + v[1]) / 2, y0, (v[0] + v[1]) / 2, t[1], v[1] - v[0])
        s.vias("v2", v[0], t[0], v[1], t[1])
        ch.xs[net].extend(v)

    # the cmim: Metal5 bottom plate on vss, down to the vss strap; TopMetal1 plate on dly, by a
    # TopMetal1 tab from dly's Metal3 line
    cx, cy = snap(dly_v[1] + 2.3), 2.4
    s.pcell("cmim", {"w": f"{CMIM:g}u", "l": f"{CMIM:g}u"}, cx, cy)
    ty = cy + 4.0
    s.stack("m3", "m5", dly_v[0] - 0.1, ty + 0.3, dly_v[1] + 0.1, ty + 1.9)
    s.vias("tv1", dly_v[0] - 0.1, ty + 0.3, dly_v[1] + 0.1, ty + 1.9, size=0.42, space=0.42, inset=0.1)
    s.box("tm1", dly_v[0] - 0.5, ty, cx + 3.0, ty + 2.2)

    # the outline: ring from (0, 0) to (W, H)
    W = snap(cx + CMIM + 0.6 + 1.0 + 1.0)
    H = snap(max(tie_p[1] + 0.8 + 1.0 + 1.0, cy + CMIM + 0.6 + 1.0 + 1.0))
    s.ring("ptap1", 0, 0, W, H)

    # vss: the Metal2 and Metal3 strap along the bottom, on the ring, out to the edges; the
    # cmim's plate down to it; the NMOS tie row joined to the ring's left column
    s.box("m2", 0, 0, W, 1.0)
    s.pin("m3", "vss", 0, 0, W, 1.0)
    s.vias("v1", 0.1, 0.1, W - 0.1, 0.9)
    s.vias("v2", 0.1, 0.1, W - 0.1, 0.9)
    s.box("m5", cx - 0.6, 0.25, cx + CMIM + 0.6, cy)
    s.stack("m3", "m5", cx - 0.6, 0.25, cx + CMIM + 0.6, 0.9)
    tie_x2 = snap(rx - 0.5)
    s.tie("ptap1", 1.6, tie_n[0], tie_x2, tie_n[1])
    s.box("m1", 0.5, tie_n[0] + 0.1, 1.7, tie_n[1] - 0.1)

    # the wells and their tie rows: nw at the left, vdda at the right
    nw_box = (x_l - 1.0, y_pb - 1.6, nw_right + 1.0, tie_p[1] + 0.8)
    vd_box = (x_p - 1.0, y_pb - 1.6, p_right + 1.0, tie_p[1] + 0.8)
    for x1, y1, x2, y2 in (nw_box, vd_box):
        s.tie("ntap1", x1 + 0.8, tie_p[0], x2 - 0.8, tie_p[1])
        s.box("nwell", x1, y1, x2, y2)

    # vdda: the Metal3 strap along the top, from the vdda tie row up over the ring (the well
    # switches' vdda lines rise to it on Metal3)
    s.box("m3", 0, tie_p[0], W, H)
    s.pin("m3", "vdda", 0, H - 1.0, W, H)
    s.vias("v2", vd_box[0] + 0.9, tie_p[0] + 0.1, vd_box[2] - 0.9, tie_p[1] - 0.1)

    # a and b on their tracks out to the edges
    ch.xs["a"].append(0.25)
    ch.xs["b"].append(W - 0.25)
    ok = ch.draw()

    # thick gate oxide over both rows
    s.box("tgo", x_l - 1.5, tie_n[0] - 0.3, rows_right + 0.6, tie_p[1] + 1.0)

    s.label("m2", "a", 0.5, sum(ch.y["a"]) / 2)
    s.label("m2", "b", W - 0.5, sum(ch.y["b"]) / 2)
    s.label("m3", "on", *ch.m3["on"][0])
    s.write("build/gds/beryl_sw.gds")
    print(f"beryl_sw: {W:.2f} x {H:.2f} um")
    if not ok:
        raise SystemExit(1)


os.makedirs("build/gds", exist_ok=True)
draw()
