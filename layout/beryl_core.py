"""beryl_ota and beryl_bias, the OTA and its bias of cells/beryl_ota.sp and cells/beryl_bias.sp,
drawn from the kit's PCells with the steps of layout/draw.py; writes build/gds/beryl_ota.gds and
build/gds/beryl_bias.gds.

Run with `klayout -zz -r layout/beryl_core.py`, KLAYOUT_PATH on the kit's klayout folder.
"""
import os
import sys

sys.path.insert(0, "layout")
from draw import Sheet, bands, row, snap  # noqa: E402

# device sizes: w and l in um, fingers
size = {
    "pair": (42, 1.2, 6),        # xm1a..d, xm2a..d
    "mirror": (19, 5.3, 2),      # xm3a/b, xm4a/b
    "tail": (50, 1, 5),          # xm5
    "driver": (400, 0.6, 40),    # xm6
    "load": (250, 1, 25),        # xm7
    "replica_tail": (5, 1, 1),   # xmrt
    "replica": (3.5, 2, 1),      # xmri
    "ota_pd": (0.5, 0.6, 1),     # xmpd1, xmpd2
    "ota_pu": (1, 0.5, 1),       # xmpu
    "rz": (2, 14.8),
    "cc": (62, 62),
    "cascode": (40, 1, 4),       # xmc1, and xmc2 in two units
    "sink": (10, 2, 1),          # xmb1, and xmb2 in two units
    "diode": (50, 1, 5),         # xmp0
    "ok_copy": (1, 1, 1),        # xmok
    "ok_diode": (1, 2, 1),       # xmokd, xmokm
    "sense_mirror": (2, 2, 1),   # xmsd, xmsm
    "sense_ref": (3.5, 1, 1),    # xmref
    "ok_switch": (1, 0.6, 1),    # xmokr, xmokf
    "pullup": (0.5, 10, 1),      # xmpu1..3
    "inv_p": (1, 0.5, 1),        # xminvp
    "inv_n": (1, 0.6, 1),        # xminvn
    "shunt": (4, 0.6, 1),        # xmsh
    "bias_pd": (0.5, 0.6, 1),    # xmpdb, xmpdc, xmpdo, xmpds
    "nfail_pu": (0.5, 0.5, 1),   # xmpdx
    "bias_pu": (2, 0.5, 1),      # xmpu
    "cnv": (5, 5),               # xcnv
    "det_diode": (1, 8, 1),      # xmdd
    "det_sink": (1, 2, 1),       # xmdn1
    "det_hyst": (0.5, 2, 1),     # xmdn2
    "det_pu": (0.5, 0.5, 1),     # xmpdd
}


def switches(s, dims, x, y, source, drains, gate):
    """Power-down switches left to right from x, each drain on its band, gates on the line above."""
    for drain in drains:
        dev = s.mos("nmos", dims, x, y)
        s.single(dev, source, (max(drain[0], dev.y), drain[1]), gate, "above")
        x = dev.right + 1.2
    return dev


def one_finger(dims):
    w, l, ng = dims
    return (w / ng, l, 1)


def ota():
    s = Sheet("beryl_ota")
    gap = 0.8
    x0 = 8.0

    # Metal3 spines and verticals, x ranges
    spine = (0.5, 1.5)
    inn_v, nm_v, tail_v = (2.0, 3.0), (3.4, 4.4), (4.8, 5.8)

    # driver in a closed substrate-tie ring: the rows below and above, a column each side
    tie0 = (2.0, 3.0)
    driver = s.mos("nmos", size["driver"], x0 + 1.8, tie0[1] + 1.5)
    vss_d, out_d = bands(driver.y, driver.top, [1, 1], space=0.6)
    s.strap(driver, range(0, driver.ng + 1, 2), *vss_d)
    s.strap(driver, range(1, driver.ng + 1, 2), *out_d)
    n1_line = (driver.top + 1.0, driver.top + 2.2)
    s.gate_to(driver, n1_line, "above")
    tie1 = (n1_line[1] + 0.9, n1_line[1] + 1.9)

    # mirror: dummy, A B B A, dummy (A is the diode side nm), then the power-down switches
    unit = size["mirror"]
    units = [one_finger(unit)] + [unit] * 4 + [one_finger(unit)]
    mirror = row(s, "nmos", units, x0, tie1[1] + 1.5, gap)
    base = mirror[1]
    vss_m, nm_m, n1_m = bands(base.y, base.top, [3, 1, 1], space=1.0)
    nm_gate = (base.top + 1.0, base.top + 2.2)
    for k, dev in enumerate(mirror):
        if k in (0, len(mirror) - 1):
            s.strap(dev, [0, 1], *vss_m)
            s.dummy(dev, "above")
            continue
        s.strap(dev, [0, 2], *vss_m)
        s.strap(dev, [1], *(nm_m if k in (1, 4) else n1_m))
        s.gate_to(dev, nm_gate, "above")
    pd_x = mirror[-1].right + 1.5
    n_right = switches(s, size["ota_pd"], pd_x, nm_m[0] + 0.4, vss_m, (n1_m, nm_m), nm_gate).right
    tie2 = (nm_gate[1] + 0.9, nm_gate[1] + 1.9)

    # Rz beside the driver, its top end on the n1 line, its bottom end on Cc's top plate
    rz_w, rz_l = size["rz"]
    rz_x = mirror[-1].right + 2.0
    # the rppd's contact bars are centred 0.28 um beyond its body
    rz_y = snap((n1_line[0] + n1_line[1]) / 2 - rz_l - 0.28)
    s.pcell("rppd", {"w": f"{rz_w:g}u", "l": f"{rz_l:g}u", "b": "0"}, rz_x, rz_y)
    s.box("m1", rz_x + 0.02, rz_y + rz_l + 0.13, rz_x + rz_w - 0.02, n1_line[1])
    s.vias("v1", rz_x + 0.02, max(n1_line[0], rz_y + rz_l + 0.13), rz_x + rz_w - 0.02, n1_line[1])
    nz = (rz_y - 1.4, rz_y - 0.13)
    s.stack("m1", "m5", rz_x + 0.02, nz[0], rz_x + rz_w - 0.02, nz[1])

    # Cc: Metal5 bottom plate on out, TopMetal1 top plate on nz (first in the netlist)
    cc_w, cc_l = size["cc"]
    cap_x, cap_y = rz_x + rz_w + 3.4, nz[0] - 0.6
    s.pcell("cmim", {"w": f"{cc_w:g}u", "l": f"{cc_l:g}u"}, cap_x + 0.6, cap_y + 0.6)
    s.box("tm1", rz_x - 0.4, nz[0] - 0.3, cap_x + 3.0, nz[0] + 1.9)
    s.vias("tv1", rz_x + 0.02, nz[0], rz_x + rz_w - 0.02, nz[1], size=0.42, space=0.42, inset=0.1)
    s.box("m5", rz_x + 0.02, nz[0], rz_x + rz_w - 0.02, nz[0] + 1.6)
    tab = (cap_x - 2.4, cap_x + 0.6)

    # the n-well: pair rows between ties, then the tail, load and replica row
    well_y = tie2[1] + 0.8
    ntap_b = (well_y + 0.8, well_y + 1.8)
    unit = size["pair"]
    pair_w = 4 * (0.3 + unit[2] * (unit[1] + 0.38)) + 2 * (0.3 + unit[1] + 0.38) + 5 * gap
    pair_x = snap((mirror[0].x + mirror[-1].right) / 2 - pair_w / 2)
    units = [one_finger(unit)] + [unit] * 4 + [one_finger(unit)]
    y = ntap_b[1] + 0.8 + 3.0
    rows = []
    for order in ("ABBA", "BAAB"):
        devs = row(s, "pmos", units, pair_x, y, gap)
        rows.append((order, devs))
        y = devs[1].top + 3.6
    ntap_m = (rows[1][1][1].top + 1.0, rows[1][1][1].top + 2.0)
    pair_r = rows[0][1][-1].right
    tail_r, n1_v, inp_v = (pair_r + 1.0, pair_r + 2.0), (pair_r + 2.4, pair_r + 3.4), (pair_r + 3.8, pair_r + 4.8)
    for order, devs in rows:
        base = devs[1]
        nm_p, tail_p, n1_p = bands(base.y, base.top, [1, 3, 1], space=0.8)
        inp_g, inn_g = (base.y - 1.5, base.y - 0.7), (base.y - 2.7, base.y - 1.9)
        # the second row swaps the drain bands and the gate lines, so A and B take each place once
        if order == "BAAB":
            nm_p, n1_p, inp_g, inn_g = n1_p, nm_p, inn_g, inp_g
        for k, dev in enumerate(devs):
            if k in (0, len(devs) - 1):
                s.dummy(dev, "below")
                if order == "ABBA":
                    s.box("m1", dev.x, ntap_b[0] + 0.1, dev.right, dev.y - 0.3)
                else:
                    s.strap(dev, [0, 1], dev.y, ntap_m[1] - 0.1, via=False)
                continue
            side = order[k - 1]
            s.strap(dev, range(0, dev.ng + 1, 2), *tail_p)
            s.strap(dev, range(1, dev.ng + 1, 2), *(nm_p if side == "A" else n1_p))
            x1, x2 = s.gate(dev, "below", base.y - 2.8)
            line = inn_g if side == "A" else inp_g
            s.vias("v1", x1, line[0], x2, line[1])
        s.box("m2", nm_v[0], nm_p[0], pair_r, nm_p[1])
        s.box("m2", tail_v[0], tail_p[0], tail_r[1], tail_p[1])
        s.box("m2", pair_x, n1_p[0], n1_v[1], n1_p[1])
        s.box("m2", inn_v[0], inn_g[0], pair_r, inn_g[1])
        s.box("m2", pair_x, inp_g[0], inp_v[1], inp_g[1])
        for v, band in ((nm_v, nm_p), (tail_v, tail_p), (tail_r, tail_p), (n1_v, n1_p), (inn_v, inn_g), (inp_v, inp_g)):
            s.vias("v2", v[0], band[0], v[1], band[1])

    # top row: tail, replica tail, pull-up, replica
    y = ntap_m[1] + 0.8 + 3.0
    tail = s.mos("pmos", size["tail"], tail_v[0] - 2.0, y)
    w, l, ng = size["replica"]
    replica = s.mos("pmos", size["replica"], (inp_v[0] + inp_v[1]) / 2 - 0.34 - l / 2, y)
    # the replica tail and the pull-up just left of the replica, so rtail and pdb stay short
    w, l, ng = size["ota_pu"]
    pu = s.mos("pmos", size["ota_pu"], replica.x - 3.5 - (0.3 + ng * (l + 0.38)), y)
    w, l, ng = size["replica_tail"]
    rtail = s.mos("pmos", size["replica_tail"], pu.x - 1.5 - (0.3 + ng * (l + 0.38)), y)
    vdda_t, upper_t = bands(y, tail.top, [1, 1], space=0.6)
    vbp_g, pdb_g = (y - 1.5, y - 0.7), (y - 2.7, y - 1.9)
    rtail_t = (upper_t[0], upper_t[0] + 1.0)
    sense_t = (replica.top + 0.4, replica.top + 1.4)
    s.strap(tail, range(0, tail.ng + 1, 2), *vdda_t)
    s.strap(tail, range(1, tail.ng + 1, 2), *upper_t)
    s.gate_to(tail, vbp_g)
    s.single(rtail, (vdda_t[0], min(vdda_t[1], rtail.top - 0.06)), rtail_t, vbp_g)
    s.single(pu, (vdda_t[0], min(vdda_t[1], pu.top - 0.06)), vbp_g, pdb_g)
    s.single(replica, rtail_t, sense_t, vbp_g)
    s.box("m2", inp_v[0], vbp_g[0], inp_v[1], vbp_g[1])
    s.vias("v2", inp_v[0], vbp_g[0], inp_v[1], vbp_g[1])
    ntap_t = (max(tail.top, sense_t[1]) + 1.0, max(tail.top, sense_t[1]) + 2.0)
    right = inp_v[1] + 2.0

    s.box("m2", spine[0], vdda_t[0], pu.right, vdda_t[1])
    s.box("m2", tail.x, upper_t[0], tail.right, upper_t[1])
    s.vias("v2", tail_v[0], upper_t[0], tail_v[1], upper_t[1])
    s.box("m2", rtail.x, rtail_t[0], replica.right, rtail_t[1])
    s.box("m2", replica.x, sense_t[0], right, sense_t[1])
    s.box("m2", tail.x, vbp_g[0], pu.right + 1.5, vbp_g[1])
    s.box("m2", pu.x, pdb_g[0], right, pdb_g[1])

    # the load above Cc, in an n-well of its own inside an n-tap ring, apart from the pair's well
    cap_top = cap_y + cc_l + 1.2
    lw = (cap_x + 1.0, cap_top + 1.0)
    ring_x, ring_y = lw[0] + 0.8, lw[1] + 0.8
    load = s.mos("pmos", size["load"], ring_x + 2.0, ring_y + 1.0 + 2.6)
    ring_r, ring_t = load.right + 2.0, load.top + 2.0
    s.ring("ntap1", ring_x, ring_y, ring_r, ring_t)
    s.box("nwell", lw[0], lw[1], ring_r + 0.8, ring_t + 0.8)
    vdda_l, out_l = bands(load.y, load.top, [1, 1], space=0.6)
    vbp_l = (load.y - 1.5, load.y - 0.7)
    s.strap(load, range(0, load.ng + 1, 2), *vdda_l)
    s.strap(load, range(1, load.ng + 1, 2), *out_l)
    s.gate_to(load, vbp_l)
    s.box("m2", ring_x + 0.1, vdda_l[0], load.right, vdda_l[1])
    s.vias("v1", ring_x + 0.1, vdda_l[0], ring_x + 0.9, vdda_l[1])
    s.box("m2", load.x, out_l[0], load.right, out_l[1])

    # vbp to the load's gate line on Metal4, left of Cc
    vbp_v = (cap_x - 5.0, cap_x - 4.0)
    s.stack("m2", "m4", pu.right + 0.5, vbp_g[0], pu.right + 1.5, vbp_g[1])
    s.box("m4", pu.right + 0.5, vbp_g[0], vbp_v[1], vbp_g[1])
    s.box("m4", vbp_v[0], vbp_g[0], vbp_v[1], vbp_l[1])
    s.stack("m2", "m4", vbp_v[0], vbp_l[0], vbp_v[1], vbp_l[1])
    s.box("m2", vbp_v[0], vbp_l[0], load.right, vbp_l[1])

    # out: the driver's band and the load's band both land on Cc's bottom plate
    s.box("m2", driver.x, out_d[0], tab[1], out_d[1])
    s.stack("m2", "m5", tab[0], out_d[0], tab[1] - 0.6, out_d[1])
    s.box("m5", tab[0], out_d[0], tab[1], cap_top)
    s.stack("m2", "m5", load.right - 3.0, out_l[0], load.right, out_l[1])
    s.box("m5", load.right - 3.0, cap_top - 1.0, load.right, out_l[1])

    # vss: ties and sources to the spine
    for band in (tie0, tie1, tie2):
        s.tie("ptap1", x0, band[0], n_right if band is tie2 else rz_x - 1.5, band[1], left=spine[0])
        s.vias("v2", spine[0], band[0] + 0.1, spine[1], band[1] - 0.1)
    for x in (x0, driver.right + 0.8):
        s.column("ptap1", x, tie0[1], tie1[0])
    s.box("m2", spine[0], vss_d[0], driver.right, vss_d[1])
    s.vias("v2", spine[0], vss_d[0], spine[1], vss_d[1])
    s.box("m2", spine[0], vss_m[0], n_right, vss_m[1])
    s.vias("v2", spine[0], vss_m[0], spine[1], vss_m[1])
    s.box("m3", spine[0], tie0[0], spine[1], tie2[1])

    # n1 and nm down to the mirror; n1 on to the driver's gate and Rz
    s.box("m2", driver.x, n1_line[0], rz_x + rz_w - 0.02, n1_line[1])
    s.box("m2", mirror[0].x, n1_m[0], n_right, n1_m[1])
    s.box("m2", nm_v[0], nm_m[0], n_right, nm_m[1])
    s.box("m2", nm_v[0], nm_gate[0], mirror[-1].x - 0.5, nm_gate[1])
    s.box("m2", pd_x - 0.3, nm_gate[0], n_right, nm_gate[1])
    for v, band in ((n1_v, n1_line), (n1_v, n1_m), (nm_v, nm_m), (nm_v, nm_gate)):
        s.vias("v2", v[0], band[0], v[1], band[1])
    top_pair = rows[1][1][1]
    s.box("m3", n1_v[0], n1_line[0], n1_v[1], top_pair.top - 0.2)
    s.box("m3", nm_v[0], nm_m[0], nm_v[1], top_pair.top - 0.2)
    s.box("m3", tail_v[0], rows[0][1][1].y, tail_v[1], upper_t[1])
    s.box("m3", tail_r[0], rows[0][1][1].y, tail_r[1], top_pair.top)
    s.box("m3", inn_v[0], rows[0][1][1].y - 2.7, inn_v[1], top_pair.y - 0.7)
    s.box("m3", inp_v[0], rows[0][1][1].y - 2.7, inp_v[1], vbp_g[1])

    # vdda: well ties, dummies and sources to the spine
    for band in (ntap_b, ntap_m, ntap_t):
        s.tie("ntap1", tail.x, band[0], right - 1.0, band[1], left=spine[0])
        s.vias("v2", spine[0], band[0] + 0.1, spine[1], band[1] - 0.1)
    s.vias("v2", spine[0], vdda_t[0], spine[1], vdda_t[1])
    s.box("m3", spine[0], ntap_b[0], spine[1], ntap_t[1])
    s.box("nwell", tail.x - 1.0, well_y, right, ntap_t[1] + 0.8)
    s.box("m2", right - 1.5, ntap_t[0] + 0.1, ring_x + 0.9, ntap_t[1] - 0.1)
    s.vias("v1", ring_x + 0.1, ntap_t[0] + 0.1, ring_x + 0.9, ntap_t[1] - 0.1)

    # thick gate oxide over every transistor
    s.box("tgo", x0 - 1.0, tie0[0] - 0.5, rz_x - 0.8, ntap_t[1] + 1.2)
    s.box("tgo", tail.x - 1.5, tie1[0], max(right, n_right) + 1.0, ntap_t[1] + 1.2)
    s.box("tgo", lw[0] - 0.5, lw[1] - 0.5, ring_r + 1.3, ring_t + 1.3)

    for layer, text, box in (("m3", "inn", inn_v), ("m3", "inp", inp_v)):
        s.label(layer, text, (box[0] + box[1]) / 2, rows[0][1][1].y)
    s.label("m3", "vss", 1.0, tie0[1])
    s.label("m3", "vdda", 1.0, ntap_t[0])
    s.label("m5", "out", cap_x + cc_w / 2, cap_y + cc_l / 2)
    s.label("m2", "vbp", tail.x + 1.0, (vbp_g[0] + vbp_g[1]) / 2)
    s.label("m2", "pdb", right - 0.5, (pdb_g[0] + pdb_g[1]) / 2)
    s.label("m2", "sense", right - 0.5, (sense_t[0] + sense_t[1]) / 2)
    s.label("m2", "pd", n_right - 0.3, (nm_gate[0] + nm_gate[1]) / 2)
    s.write("build/gds/beryl_ota.gds")


def small_row(s, kind, devices, x, y, gap, above, below):
    """One-finger devices left to right, each (dims, drain, gate, source): source and drain
    strips reach their Metal2 lines above, the gate its line below; returns each line's x span."""
    spans = {}
    for dims, drain, gate, source in devices:
        dev = s.mos(kind, dims, x, y)
        s.single(dev, above[source], above[drain], below[gate])
        for col, net in ((0, source), (1, drain)):
            spans.setdefault(("above", net), []).append(dev.col(col))
        spans.setdefault(("below", gate), []).append(dev.finger(0))
        x = dev.right + gap
    for (side, net), xs in spans.items():
        line = (above if side == "above" else below)[net]
        s.box("m2", min(xs) - 0.4, line[0], max(xs) + 0.4, line[1])
    return {key: (min(xs) - 0.4, max(xs) + 0.4) for key, xs in spans.items()}, x


def bias():
    s = Sheet("beryl_bias")
    gap = 0.8
    x0 = 3.0
    spine = (0.5, 1.5)

    # sink row: dummy, xmb2a, xmb1, xmb2b, dummy, then the power-down switches of nb and ncas
    tie0 = (2.0, 3.0)
    unit = size["sink"]
    sinks = row(s, "nmos", [one_finger(unit)] + [unit] * 3 + [one_finger(unit)], x0, tie0[1] + 1.5, gap)
    base = sinks[1]
    vss_s, nb_s, ncas_s = bands(base.y, base.top, [1, 1, 1])
    nb_gate = (base.top + 1.0, base.top + 2.2)
    pd_s = (base.top + 2.6, base.top + 3.2)
    for k, dev in enumerate(sinks):
        s.strap(dev, [0], *vss_s)
        if k in (0, len(sinks) - 1):
            s.strap(dev, [1], *vss_s)
            s.dummy(dev, "above")
            continue
        s.strap(dev, [1], *(nb_s if k == 2 else ncas_s))
        s.gate_to(dev, nb_gate, "above")
    pd_x = sinks[-1].right + 1.5
    pd_right = switches(s, size["bias_pd"], pd_x, nb_s[0] + 0.4, vss_s, (nb_s, ncas_s), pd_s).right
    tie1 = (pd_s[1] + 0.9, pd_s[1] + 1.9)

    # cascode row: dummy, xmc2a, xmc1, xmc2b, dummy, then the bench-current shunt
    unit = size["cascode"]
    cascodes = row(s, "nmos", [one_finger(unit)] + [unit] * 3 + [one_finger(unit)], x0, tie1[1] + 1.5, gap)
    base = cascodes[1]
    nb_c, ncas_c, ibias_c, vbp_c = bands(base.y, base.top, [1, 1, 1, 1])
    ibias_gate = (base.top + 1.0, base.top + 2.2)
    pd_c = (base.top + 2.6, base.top + 3.2)
    for k, dev in enumerate(cascodes):
        if k in (0, len(cascodes) - 1):
            s.strap(dev, [0, 1], tie1[0] + 0.1, dev.top, via=False)
            s.dummy(dev, "above")
            continue
        s.strap(dev, range(0, dev.ng + 1, 2), *(nb_c if k == 2 else ncas_c))
        s.strap(dev, range(1, dev.ng + 1, 2), *(ibias_c if k == 2 else vbp_c))
        s.gate_to(dev, ibias_gate, "above")
    shunt = s.mos("nmos", size["shunt"], cascodes[-1].right + 1.5, ibias_c[0])
    s.strap(shunt, [0], tie1[0] + 0.1, shunt.top, via=False)
    s.strap(shunt, [1], *ibias_c)
    s.gate_to(shunt, pd_c, "above", narrow=True)
    tie2 = (pd_c[1] + 0.9, pd_c[1] + 1.9)
    left_end = max(pd_right, shunt.right) + 0.8

    # Metal3 channel between the rows and the ok-sense devices; the rows reach it from the left,
    # the ok-sense row and the vddc well from the right, so nets of the left come first;
    # vss shields sense from ok's edge, and nfail runs between the quiet ncas and pd
    order = ["vbp", "ibias", "nb", "ncas", "nfail", "pd", "det", "nokm", "nokb", "ok", "vss", "sense"]
    channel = {net: (left_end + 0.6 + k * 1.0, left_end + 1.2 + k * 1.0) for k, net in enumerate(order)}
    right_x = channel["sense"][1] + 1.2

    def reach(net, y1, y2, x):
        """a Metal2 line from x to the channel's vertical of net, with Via2"""
        v = channel[net]
        s.box("m2", min(x, v[0]), y1, max(x, v[1]), y2)
        s.vias("v2", v[0], y1, v[1], y2)

    reach("nb", *nb_s, sinks[0].x)
    reach("ncas", *ncas_s, sinks[0].x)
    reach("nb", *nb_gate, sinks[1].x)
    reach("pd", *pd_s, pd_x - 0.3)
    for band, net in ((nb_c, "nb"), (ncas_c, "ncas"), (ibias_c, "ibias"), (vbp_c, "vbp")):
        reach(net, *band, cascodes[0].x)
    reach("ibias", *ibias_gate, cascodes[1].x)
    reach("pd", *pd_c, shunt.x - 0.3)

    # ok sense devices, lines above for sources and drains, below for gates
    # sense's lines stay short and left of the nfail and ok strips; a vss line lies beside
    # sense's line on either side of the row, between it and the lines of nfail, nokb and ok
    devices = [
        (size["ok_diode"], "nokm", "nokm", "vss"),      # xmokd
        (size["bias_pd"], "nokm", "pd", "vss"),         # xmpdo
        (size["bias_pd"], "sense", "pd", "vss"),        # xmpds
        (size["sense_mirror"], "sense", "sense", "vss"),  # xmsd
        (size["sense_mirror"], "nfail", "sense", "vss"),  # xmsm
        (size["ok_switch"], "nokr", "sense", "nokv"),   # xmokr
        (size["ok_diode"], "nokb", "nokm", "nokr"),     # xmokm
        (size["ok_switch"], "vddc", "nfail", "nokb"),   # xmokf
        (size["inv_n"], "ok", "nokb", "vss"),           # xminvn
        (size["ok_switch"], "nokv", "det", "vss"),      # xmokv
        (size["ok_switch"], "ndh", "nokb", "vss"),      # xmdh
        (size["det_hyst"], "det", "nb", "ndh"),         # xmdn2
        (size["det_sink"], "det", "nb", "vss"),         # xmdn1
    ]
    # 7 um above the sinks, so that eight gate lines fit below the row; nfail's line above it
    # then clears the sink row's pd line by 0.3 um
    y = sinks[0].y + 7.0
    high = y + max(dims[0] / dims[2] for dims, *nets in devices)
    lines = ["nokr", "nokm", "sense", "vss", "nfail", "nokb", "ok", "vddc", "nokv", "ndh", "det"]
    above = {net: (high + 0.5 + k * 1.0, high + 1.1 + k * 1.0) for k, net in enumerate(lines)}
    # below on a 0.9 um pitch, so that the eight lines clear the tie row under them; nb lowest,
    # beneath the sink row's bands that reach past its vertical
    gates = ["nokm", "sense", "vss", "pd", "nokb", "nfail", "det", "nb"]
    below = {net: (y - 1.3 - k * 0.9, y - 0.7 - k * 0.9) for k, net in enumerate(gates)}
    spans, sense_right = small_row(s, "nmos", devices, right_x + 0.5, y, 1.0, above, below)
    for (side, net), (x1, x2) in spans.items():
        if net not in ("nokr", "vddc", "nokv", "ndh"):
            reach(net, *(above if side == "above" else below)[net], x1)
    reach("vss", *below["vss"], sense_right - 0.6)
    right_end = sense_right + 0.5

    # vss: ties and sources to the spine; the channel's vss reaches tie0
    for band, x2 in ((tie0, right_end), (tie1, left_end), (tie2, left_end)):
        s.tie("ptap1", x0, band[0], x2, band[1], left=spine[0])
        s.vias("v2", spine[0], band[0] + 0.1, spine[1], band[1] - 0.1)
    s.vias("v2", *channel["vss"][:1], tie0[0] + 0.1, channel["vss"][1], tie0[1] - 0.1)
    s.box("m2", spine[0], vss_s[0], pd_right, vss_s[1])
    s.vias("v2", spine[0], vss_s[0], spine[1], vss_s[1])
    s.box("m3", spine[0], tie0[0], spine[1], tie2[1])

    # vdda well: the vbp diode, the sense reference beside it, the ok copy, the pull-ups, then
    # the detector's diode and its pull-up, which reach out under the channel
    well_y = tie2[1] + 0.8
    ntap_b = (well_y + 0.8, well_y + 1.8)
    y = ntap_b[1] + 0.8 + 6.6
    diode = s.mos("pmos", size["diode"], x0 + 0.5, y)
    vdda_p, vbp_p = bands(diode.y, diode.top, [1, 1], space=0.6)
    vbp_g, pdb_g, nokm_g, nfail_g, det_g = ((y - 1.5 - k * 1.2, y - 0.7 - k * 1.2) for k in range(5))
    s.strap(diode, range(0, diode.ng + 1, 2), *vdda_p)
    s.strap(diode, range(1, diode.ng + 1, 2), *vbp_p)
    s.gate_to(diode, vbp_g)
    ref = s.mos("pmos", size["sense_ref"], diode.right + 1.5, y)
    copy = s.mos("pmos", size["ok_copy"], ref.right + 1.5, y)
    pullup = s.mos("pmos", size["bias_pu"], copy.right + 1.5, y)
    nfail_pu = s.mos("pmos", size["nfail_pu"], pullup.right + 1.5, y)
    det_d = s.mos("pmos", size["det_diode"], nfail_pu.right + 1.5, y)
    det_pu = s.mos("pmos", size["det_pu"], det_d.right + 1.5, y)
    for dev, drain, gate in ((ref, nfail_g, vbp_g), (copy, nokm_g, vbp_g), (pullup, vbp_g, pdb_g), (nfail_pu, nfail_g, pdb_g),
                             (det_d, det_g, det_g), (det_pu, det_g, pdb_g)):
        s.single(dev, (vdda_p[0], min(vdda_p[1], dev.top - 0.06)), drain, gate)
    ntap_t = (diode.top + 1.0, diode.top + 2.0)
    well_r = det_pu.right + 1.5
    reach("vbp", *vbp_g, diode.x)
    reach("vbp", *vbp_p, diode.x)
    reach("nokm", *nokm_g, copy.x)
    reach("nfail", *nfail_g, ref.x)
    reach("det", *det_g, det_d.x)
    s.box("m2", diode.x - 1.0, pdb_g[0], det_pu.right + 0.3, pdb_g[1])
    s.box("m2", spine[0], vdda_p[0], det_pu.right + 0.3, vdda_p[1])
    s.vias("v2", spine[0], vdda_p[0], spine[1], vdda_p[1])
    for band in (ntap_b, ntap_t):
        s.tie("ntap1", x0, band[0], well_r - 0.8, band[1], left=spine[0])
        s.vias("v2", spine[0], band[0] + 0.1, spine[1], band[1] - 0.1)
    s.box("m3", spine[0], ntap_b[0], spine[1], ntap_t[1])
    s.box("nwell", x0 - 0.8, well_y, well_r, ntap_t[1] + 0.8)

    # vddc well: the pull-up chain stacked from vddc at the bottom to nokb at the top, each
    # drain stepping up to the next source on Metal2; the inverter's PMOS beside the top one
    xw = channel["sense"][1] + 2.6
    ntap_c = (well_y + 0.8, well_y + 1.8)
    y = ntap_c[1] + 0.8 + 1.0
    chain = [s.mos("pmos", size["pullup"], xw + 1.0, y + k * 3.6) for k in range(3)]
    inv = s.mos("pmos", size["inv_p"], chain[0].right + 1.5, chain[2].y)
    s.strap(chain[0], [0], ntap_c[0] + 0.1, chain[0].top, via=False)
    for lower, upper in zip(chain, chain[1:]):
        mid = (upper.y + lower.top) / 2
        s.strap(lower, [1], lower.y, mid + 0.3, via=False)
        s.strap(upper, [0], mid - 0.3, upper.top, via=False)
        for dev, col in ((upper, 0), (lower, 1)):
            s.vias("v1", dev.col(col) - 0.105, mid - 0.3, dev.col(col) + 0.105, mid + 0.3)
        s.box("m2", upper.col(0) - 0.2, mid - 0.3, lower.col(1) + 0.2, mid + 0.3)
    for dev in chain:
        vss_g = (dev.y - 0.95, dev.y - 0.35)
        x1, x2 = s.gate_to(dev, vss_g, narrow=True)
        reach("vss", *vss_g, x2)
    top = chain[-1].top
    nokb_l, ok_l = (top + 0.8, top + 1.4), (top + 1.8, top + 2.4)
    ntap_v = (top + 3.0, top + 4.0)
    s.strap(chain[-1], [1], *nokb_l)
    x1, x2 = s.gate_to(inv, nokb_l, "above", narrow=True)
    s.strap(inv, [1], *ok_l)
    s.strap(inv, [0], inv.y, ntap_v[0] + 0.5, via=False)
    reach("nokb", *nokb_l, x2 + 0.3)
    reach("ok", *ok_l, inv.col(1) + 0.3)
    right_w = inv.right + 1.5
    for band in (ntap_c, ntap_v):
        s.tie("ntap1", xw + 0.2, band[0], right_w - 0.2, band[1])
        s.box("m2", right_w - 0.4, band[0] + 0.1, right_w + 1.0, band[1] - 0.1)
        s.vias("v2", right_w, band[0] + 0.1, right_w + 1.0, band[1] - 0.1)
    s.box("m3", right_w, ntap_c[0] + 0.1, right_w + 1.0, ntap_v[1] - 0.1)
    s.label("m3", "vddc", right_w + 0.5, ntap_c[1])

    # vddc on down to the follower's drain, the highest line of the NMOS row
    vddc_l = above["vddc"]
    x1, x2 = spans[("above", "vddc")]
    s.box("m3", right_w, vddc_l[0], right_w + 1.0, ntap_c[1])
    s.box("m2", min(x1, right_w), vddc_l[0], max(x2, right_w + 1.0), vddc_l[1])
    s.vias("v2", right_w, vddc_l[0], right_w + 1.0, vddc_l[1])

    # nokb's capacitor to vddc at the vddc well's right edge: its Metal5 bottom plate on vddc,
    # joined to the well's Metal3 vertical beneath it, faces the circuit; its TopMetal1 plate
    # on nokb is reached from nokb's line at the inverter's gate through a stack and a strap
    cnv_w, cnv_l = size["cnv"]
    mx, my = right_w + 0.6, ntap_v[1] - 0.1 - 0.6 - cnv_l
    s.pcell("cmim", {"w": f"{cnv_w:g}u", "l": f"{cnv_l:g}u"}, mx, my)
    s.stack("m3", "m5", right_w, my - 0.6, right_w + 1.0, my + 1.4)
    isl = (inv.x - 0.2, inv.x + 0.9)
    s.stack("m2", "m5", isl[0], nokb_l[0], isl[1], nokb_l[1])
    s.box("m5", isl[0], nokb_l[0] - 0.4, isl[1], nokb_l[1] + 0.4)
    s.vias("tv1", isl[0], nokb_l[0] - 0.4, isl[1], nokb_l[1] + 0.4, size=0.42, space=0.42, inset=0.1)
    s.box("tm1", isl[0] - 0.5, nokb_l[0] - 0.7, mx + 1.0, nokb_l[1] + 0.7)
    s.box("psd", chain[0].x - 0.3, chain[0].y - 1.0, chain[0].right + 0.3, chain[-1].top + 0.4)
    s.box("nwell", xw - 0.6, well_y, right_w + 0.6, ntap_v[1] + 0.8)

    # channel verticals
    ends = {"vbp": vbp_p[1], "nokm": nokm_g[0], "nfail": nfail_g[0], "det": det_g[0], "vss": chain[-1].y - 0.95, "nokb": nokb_l[0], "ok": ok_l[0]}
    for net, (x1, x2) in channel.items():
        if net == "sense":
            # only between its own two lines, so that the lines of ok, nokb and nfail do not cross it
            s.box("m3", x1, below["sense"][0], x2, above["sense"][1])
            continue
        s.box("m3", x1, tie0[0] + 0.1 if net == "vss" else tie0[1] + 0.1, x2, max(ends.get(net, 0), tie2[1]) + 0.8)

    s.box("tgo", x0 - 1.5, tie0[0] - 0.5, max(right_w, right_end) + 1.5, ntap_v[1] + 1.2)
    for k, net in enumerate(("ibias", "vbp", "sense", "ok", "pd")):
        y = (below[net][0] + above[net][1]) / 2 if net == "sense" else tie2[0] - 3.0 * k
        s.label("m3", net, (channel[net][0] + channel[net][1]) / 2, y)
    s.label("m2", "pdb", diode.x - 0.5, (pdb_g[0] + pdb_g[1]) / 2)
    s.label("m3", "vss", 1.0, tie0[1])
    s.label("m3", "vdda", 1.0, ntap_t[0])
    s.write("build/gds/beryl_bias.gds")


os.makedirs("build/gds", exist_ok=True)
ota()
bias()
