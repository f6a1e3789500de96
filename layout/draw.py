"""Drawing steps that every drawn cell repeats: kit PCells, via arrays, straight wires, pin labels.

Run inside KLayout (klayout -zz -r), with the kit's technology on KLAYOUT_PATH.
"""
import math

import pya

layers = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0), "tgo": (44, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0),
    "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
}
metals = ["m1", "m2", "m3", "m4", "m5"]


def snap(value):
    return round(value / 0.005) * 0.005


class Device:
    def __init__(self, kind, x, y, w, l, ng):
        self.kind, self.x, self.y, self.l, self.ng = kind, x, y, l, ng
        self.h = w / ng
        self.pitch = l + 0.38
        self.right = x + 0.3 + ng * self.pitch
        self.top = y + self.h

    def col(self, i):
        return self.x + 0.15 + i * self.pitch

    def finger(self, i):
        return self.x + 0.34 + i * self.pitch + self.l / 2


class Sheet:
    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.cell = self.layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        x1, y1, x2, y2 = (snap(v) for v in (x1, y1, x2, y2))
        box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layout.layer(*layers[layer])).insert(box)

    # quarter: counter-clockwise quarter turns about the PCell's origin
    def pcell(self, name, params, x, y, quarter=0):
        x, y = snap(x), snap(y)
        cell = self.layout.create_cell(name, "SG13_dev", params)
        self.cell.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(quarter, False, x, y)))
        return cell

    def mos(self, kind, dims, x, y):
        w, l, ng = dims
        x, y = snap(x), snap(y)
        self.pcell(kind + "HV", {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)}, x, y)
        return Device(kind, x, y, w, l, ng)

    # via arrays sit 0.06 inside both metals; a narrow box takes one centred row or column
    def vias(self, via, x1, y1, x2, y2, size=0.19, space=0.29, inset=0.06):
        x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
        counts = []
        for span in (x2 - x1, y2 - y1):
            counts.append(max(1, math.floor((span - 2 * inset + space) / (size + space) + 1e-6)))
        nx, ny = counts
        x0 = snap((x1 + x2) / 2 - (nx * size + (nx - 1) * space) / 2)
        y0 = snap((y1 + y2) / 2 - (ny * size + (ny - 1) * space) / 2)
        for i in range(nx):
            for j in range(ny):
                xa, ya = x0 + i * (size + space), y0 + j * (size + space)
                self.box(via, xa, ya, xa + size, ya + size)

    # metal from lo to hi over one box, with vias between
    def stack(self, lo, hi, x1, y1, x2, y2):
        a, b = metals.index(lo), metals.index(hi)
        for i in range(a, b + 1):
            self.box(metals[i], x1, y1, x2, y2)
        for i in range(a, b):
            self.vias(f"v{i + 1}", x1, y1, x2, y2)

    # source and drain columns: the strip widened for Via1 and stretched to reach [y1, y2]
    def strap(self, dev, cols, y1, y2, via=True):
        for i in cols:
            x = dev.col(i)
            self.box("m1", x - 0.105, min(y1, dev.y), x + 0.105, max(y2, dev.top))
            if via:
                self.vias("v1", x - 0.105, y1, x + 0.105, y2)

    # a poly bar across every finger, one contact a finger, Metal1 from the contacts out to reach;
    # narrow: one contact, on the first finger, and a Metal1 strip from it, so that source and
    # drain strips may pass beside it over the bar
    def gate(self, dev, side, reach, narrow=False):
        below = side == "below"
        edge = dev.y if below else dev.top
        sign = -1 if below else 1
        first, last = dev.finger(0) - dev.l / 2, dev.finger(dev.ng - 1) + dev.l / 2
        self.box("poly", first, edge + sign * 0.18, last, edge + sign * 0.9)
        if dev.kind == "pmos":
            self.box("psd", dev.x - 0.18, edge, dev.right + 0.18, edge + sign * 1.0)
        for i in range(1 if narrow else dev.ng):
            x = dev.finger(i)
            self.box("cont", x - 0.08, edge + sign * 0.35, x + 0.08, edge + sign * 0.51)
        if narrow:
            x = dev.finger(0)
            self.box("m1", x - 0.105, edge + sign * 0.3, x + 0.105, reach)
            return x - 0.105, x + 0.105
        x1, x2 = dev.finger(0) - 0.13, dev.finger(dev.ng - 1) + 0.13
        self.box("m1", x1, edge + sign * 0.3, x2, reach)
        return x1, x2

    def gate_to(self, dev, line, side="below", narrow=False):
        x1, x2 = self.gate(dev, side, line[0] - 0.1 if side == "below" else line[1] + 0.1, narrow)
        self.vias("v1", x1, line[0], x2, line[1])
        return x1, x2

    # a dummy: gate, source and drain joined on Metal1 beside its gate
    def dummy(self, dev, side):
        edge, sign = (dev.y, -1) if side == "below" else (dev.top, 1)
        self.gate(dev, side, edge + sign * 0.56)
        self.strap(dev, [0, 1], *sorted((edge, edge + sign * 0.56)), via=False)
        self.box("m1", dev.x, edge + sign * 0.3, dev.right, edge + sign * 0.56)

    # a one-finger device: source and drain strips to their ranges, the gate to its line
    def single(self, dev, source, drain, gate, side="below"):
        self.strap(dev, [0], *source)
        self.strap(dev, [1], *drain)
        return self.gate_to(dev, gate, side, narrow=True)

    # a tie row with Metal1 and Metal2 along it; Metal2 may run on to the left
    def tie(self, name, x1, y1, x2, y2, left=None):
        self.pcell(name, {"w": f"{x2 - x1:g}u", "l": f"{y2 - y1:g}u"}, x1, y1)
        self.box("m1", x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1)
        self.vias("v1", x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1)
        self.box("m2", x1 + 0.1 if left is None else left, y1 + 0.1, x2 - 0.1, y2 - 0.1)

    # a 1 um tie column from one tie row up to another; it stops 0.3 um short of each row
    # and bare Activ joins them, as the PCells' contacts would come too close where they abut
    def column(self, name, x, y1, y2):
        self.pcell(name, {"w": "1u", "l": f"{snap(y2 - y1 - 0.6):g}u"}, x, y1 + 0.3)
        self.box("activ", x, y1, x + 1.0, y2)
        if name == "ptap1":
            self.box("psd", x - 0.03, y1 - 0.03, x + 1.03, y2 + 0.03)
        self.box("m1", x + 0.03, y1 - 0.97, x + 0.97, y2 + 0.97)

    # a closed ring of 1 um tie segments inside the outer box, Metal1 only
    def ring(self, name, x1, y1, x2, y2):
        for y in (y1, y2 - 1.0):
            self.pcell(name, {"w": f"{snap(x2 - x1):g}u", "l": "1u"}, x1, y)
            self.box("m1", x1 + 0.03, y + 0.03, x2 - 0.03, y + 0.97)
        for x in (x1, x2 - 1.0):
            self.column(name, x, y1 + 1.0, y2 - 1.0)

    def label(self, layer, text, x, y):
        number = layers[layer][0]
        self.cell.shapes(self.layout.layer(number, 25)).insert(pya.DText(text, x, y))

    def write(self, path):
        self.layout.write(path)

    # a straight wire on one metal from (x1, y1) to (x2, y2), horizontal or vertical, width w
    def wire(self, layer, x1, y1, x2, y2, w):
        if x1 != x2 and y1 != y2:
            raise ValueError(f"wire not straight: ({x1}, {y1}) to ({x2}, {y2})")
        if y1 == y2:
            self.box(layer, min(x1, x2), y1 - w / 2, max(x1, x2), y1 + w / 2)
        else:
            self.box(layer, x1 - w / 2, min(y1, y2), x1 + w / 2, max(y1, y2))

    # a port: its metal box, with the label at the middle
    def pin(self, layer, text, x1, y1, x2, y2):
        self.box(layer, x1, y1, x2, y2)
        self.label(layer, text, (x1 + x2) / 2, (y1 + y2) / 2)


def row(sheet, kind, units, x, y, gap):
    placed = []
    for dims in units:
        dev = sheet.mos(kind, dims, x, y)
        placed.append(dev)
        x = dev.right + gap
    return placed


def bands(y1, y2, weights, space=0.4, margin=0.2):
    """Metal2 tracks across [y1, y2], their widths in proportion to weights."""
    room = y2 - y1 - 2 * margin - (len(weights) - 1) * space
    tracks, y = [], y1 + margin
    for weight in weights:
        width = snap(room * weight / sum(weights))
        tracks.append((y, y + width))
        y += width + space
    return tracks
