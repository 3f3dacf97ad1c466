import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sky130 as sky  # noqa: E402

NMOS_W = 6.5
NMOS_L = 0.5
PMOS_W = 40.0
PMOS_L = 1.0
PMOS_X = 1.0
PMOS_Y = 15.2
CASCODE_X = 21.5
XMS_X = 25.81
XMS_W = 6.5
XMS_L = 1.0

# resistor column: rs, rcn and rcp in strips of 1.41 by 4.03, rx in 0.35 by 4.15
UNIT_W = 1.41
UNIT_L = 4.03
UNIT_PITCH = 1.76
RX_W = 0.35
RX_L = 4.15
RX_PITCH = 0.65
RS_UNITS = 3
RCN_UNITS = 13
RCP_UNITS = 2
RX_UNITS = 14
COLUMN_X = 22.0
COLUMN_Y = 11.0
RAIL = (21.3, 21.6)

# m2 tracks between the nmos row and the pmos block, lowest first
TRACKS = ["n1", "n2", "ns", "vbn", "start", "vbnc", "vbpc", "d2", "vmirror", "p2"]
TRACK_Y0 = 7.6
TRACK_PITCH = 0.6

# m1 trunks down the left of the column, the outermost first
TRUNKS = {"d2": 19.46, "vbpc": 19.96, "vbnc": 20.46, "ns": 20.96}
VBN_TRUNK = 30.66

RING = (-0.8, -1.5, 31.3, 58.0)
NWELL_RING = (0.3, 14.0, 18.25, 56.9)
VBP_TRACK = 56.36


class Tracks:
    """M2 tracks, each drawn from its leftmost to its rightmost via."""

    def __init__(self):
        self.y = {net: TRACK_Y0 + index * TRACK_PITCH for index, net in enumerate(TRACKS)}
        self.y["vbp"] = VBP_TRACK
        self.ends = {}

    def drop(self, cell, net, x0, x1, y):
        """M1 from y to the track of net, with its via."""
        centre = (x0 + x1) / 2
        target = self.y[net]
        half = sky.VIA_PAD / 2
        sky.rect(cell, "m1", x0, min(y, target - half), x1, max(y, target + half))
        sky.via(cell, centre, target)
        low, high = self.ends.get(net, (centre, centre))
        self.ends[net] = (min(low, centre), max(high, centre))

    def draw(self, cell):
        half = sky.VIA_PAD / 2
        for net, (low, high) in self.ends.items():
            y = self.y[net]
            sky.rect(cell, "m2", low - half, y - half, high + half, y + half)

    def box(self, net, x0, x1):
        y = self.y[net]
        return (x0, y - sky.VIA_PAD / 2, x1, y + sky.VIA_PAD / 2)


def contacts(cell, x0, x1, y0, y1):
    sky.strip_contacts(cell, x0, x1, y0, y1)
    sky.cuts(cell, "mcon", (x0, y0 + 0.225, x1, y1 - 0.225), sky.MCON, (0.06, 0.06))


def nmos(cell, tracks):
    # xm2 in two halves of 9 around xm1, dummies at both ends
    m2_left = ["ns" if index % 4 == 0 else "n2" if index % 4 == 2 else "gate2" for index in range(19)]
    m2_right = ["n2" if index % 4 == 0 else "ns" if index % 4 == 2 else "gate2" for index in range(19)]
    groups = [
        ["vss", "vss", "vss"],
        m2_left,
        ["vss", "vbn", "n1", "vbn", "vss"],
        m2_right,
        ["vss", "vss", "vss"],
    ]
    strips, gates = sky.finger_row(cell, 0.0, 0.0, NMOS_W, NMOS_L, groups)
    cascodes = [["n1", "vbnc", "vbn", "vbnc", "n1"], ["n2", "vbnc", "vbpc", "vbnc", "n2"]]
    more_strips, more_gates = sky.finger_row(cell, CASCODE_X, 0.0, NMOS_W, NMOS_L, cascodes)
    strips += more_strips
    gates += more_gates
    ring_top = RING[1]

    # strips: vss down to the ring, the rest up to their tracks
    for (x0, x1), net in strips:
        contacts(cell, x0, x1, 0.0, NMOS_W)
        if net == "vss":
            sky.rect(cell, "m1", x0, ring_top - 0.2, x1, NMOS_W - 0.225)
        else:
            tracks.drop(cell, net, x0, x1, 0.225)

    # xm2 gates: one bar below the row, gate2 pad on its left half
    bar = (-0.73, -0.4)
    m2_gates = [x for x, net in gates if net == "gate2"]
    for x0, x1 in m2_gates:
        sky.rect(cell, "poly", x0, bar[1], x1, -sky.ENDCAP)
    sky.poly_contact(cell, (m2_gates[0][0], bar[0], m2_gates[-1][1], bar[1]))
    gate2 = sky.rect(cell, "m1", 3.9, bar[0] - 0.06, 5.1, bar[1] + 0.06)
    sky.cuts(cell, "mcon", gate2, sky.MCON, (0.06, 0.06))

    # xm1 gates: bar above the row, li over the left vss strip, pad up to vbn
    m1_gates = [x for x, net in gates if net == "vbn"]
    top_bar = (NMOS_W + 0.3, NMOS_W + 0.63)
    for x0, x1 in m1_gates:
        sky.rect(cell, "poly", x0, NMOS_W, x1, top_bar[0])
    sky.poly_contact(cell, (m1_gates[0][0], top_bar[0], m1_gates[-1][1], top_bar[1]))
    source = max(x for x, net in strips if net == "vss" and x[1] <= m1_gates[0][0])
    sky.rect(cell, "li", source[0], top_bar[0], m1_gates[0][0], top_bar[1])
    pad = (source[0] - 0.015, source[1] + 0.015)
    sky.rect(cell, "m1", pad[0], top_bar[0] - 0.06, pad[1], top_bar[1] + 0.06)
    sky.cuts(cell, "mcon", (pad[0], top_bar[0], pad[1], top_bar[1]), sky.MCON, (0.06, 0.08))
    tracks.drop(cell, "vbn", pad[0], pad[1], top_bar[0])

    # cascode gates: bar below, li on to the source of xms
    cascode_gates = [x for x, net in gates if net == "vbnc"]
    for x0, x1 in cascode_gates:
        sky.rect(cell, "poly", x0, bar[1], x1, -sky.ENDCAP)
    sky.poly_contact(cell, (cascode_gates[0][0], bar[0], cascode_gates[-1][1], bar[1]))

    # dummy gates to the ring
    for (x0, x1), net in gates:
        if net == "vss":
            sky.rect(cell, "poly", x0, -0.3, x1, -sky.ENDCAP)
            sky.poly_contact(cell, (x0, -0.63, x1, -0.3))
            sky.rect(cell, "li", x0, ring_top - 0.2, x1, -0.63)

    # start-up follower in two fingers about their source, which the cascode
    # bar's li reaches from below; the implant is bridged to the cascodes',
    # which lie closer than its spacing
    strips, gates = sky.finger_row(cell, XMS_X, 0.0, XMS_W, XMS_L, [["start", "vbpc", "vbnc", "vbpc", "start"]])
    gx0, gx1 = gates[0][0][0], gates[-1][0][1]
    sky.rect(cell, "nsdm", more_strips[-1][0][1], -sky.SD_IMPLANT, XMS_X, XMS_W + sky.SD_IMPLANT)
    sky.rect(cell, "lvtn", gx0 - 0.18, -0.18 - sky.ENDCAP, gx1 + 0.18, XMS_W + sky.ENDCAP + 0.18)
    for (x0, x1), net in strips:
        contacts(cell, x0, x1, 0.0, XMS_W)
        tracks.drop(cell, net, x0, x1, 0.225)
    source = strips[1][0]
    sky.rect(cell, "li", cascode_gates[-1][1], bar[0], source[1], bar[1])
    sky.rect(cell, "li", source[0], bar[0], source[1], 0.1)

    # gates: bar above, up to the vbpc track from the left gate
    for (x0, x1), _ in gates:
        sky.rect(cell, "poly", x0, XMS_W, x1, XMS_W + 0.3)
    sky.poly_contact(cell, (gx0, XMS_W + 0.3, gx1, XMS_W + 0.63))
    centre = sum(gates[0][0]) / 2
    sky.cuts(cell, "mcon", (centre - 0.16, XMS_W + 0.3, centre + 0.16, XMS_W + 0.63), sky.MCON, (0.075, 0.08))
    tracks.drop(cell, "vbpc", centre - 0.16, centre + 0.16, XMS_W + 0.24)
    return gate2


def pmos(cell, tracks):
    # mirror and cascode stacked in one diffusion: xmp3 xmp1 xmp2 xmp4 xmp4 xmp2 xmp1 xmp3
    main = ["vbnc", "vbpc", "vmirror", "vbp", "vdd", "vbp", "p2", "vbpc", "d2",
            "vbpc", "p2", "vbp", "vdd", "vbp", "vmirror", "vbpc", "vbnc"]
    dummy = ["vdd", "vdd", "vdd"]
    strips, gates = sky.finger_row(cell, PMOS_X, PMOS_Y, PMOS_W, PMOS_L, [dummy, main, dummy], implant="psdm")
    top = PMOS_Y + PMOS_W
    ring_top = NWELL_RING[3] + sky.RING_WIDTH / 2

    # strips: vdd up to the ring, the rest down to their tracks
    for (x0, x1), net in strips:
        contacts(cell, x0, x1, PMOS_Y, top)
        if net == "vdd":
            sky.rect(cell, "m1", x0, PMOS_Y + 0.225, x1, ring_top)
        else:
            sky.rect(cell, "m1", x0, PMOS_Y + 0.225, x1, top - 0.225)
            tracks.drop(cell, net, x0, x1, PMOS_Y + 0.225)

    # vbp gates in pairs above, vbpc gates below
    above = (top + 0.3, top + 0.63)
    below = (PMOS_Y - 0.63, PMOS_Y - 0.3)
    pairs = {"vbp": [], "vbpc": [], "vdd": []}
    for x, net in gates:
        pairs[net].append(x)
    for net, ends in (("vbp", above), ("vbpc", below)):
        runs = []
        for x in pairs[net]:
            if runs and abs(runs[-1][-1][1] + sky.STRIP - x[0]) < 1e-6:
                runs[-1].append(x)
            else:
                runs.append([x])
        for run in runs:
            for x0, x1 in run:
                if net == "vbp":
                    sky.rect(cell, "poly", x0, top, x1, ends[0])
                else:
                    sky.rect(cell, "poly", x0, ends[1], x1, PMOS_Y)
            sky.poly_contact(cell, (run[0][0], ends[0], run[-1][1], ends[1]))
            centre = (run[0][0] + run[0][1]) / 2
            pad = (centre - 0.16, centre + 0.16)
            sky.cuts(cell, "mcon", (pad[0], ends[0], pad[1], ends[1]), sky.MCON, (0.075, 0.08))
            start = ends[0] - 0.06 if net == "vbp" else ends[1] + 0.06
            tracks.drop(cell, net, pad[0], pad[1], start)

    # dummy gates up to the ring in li
    for x0, x1 in pairs["vdd"]:
        sky.rect(cell, "poly", x0, top, x1, above[0])
        sky.poly_contact(cell, (x0, above[0], x1, above[1]))
        sky.rect(cell, "li", x0, above[1], x1, NWELL_RING[3] + 0.2)

    # level-shift diode xmp6, top aligned, gate and drain joined in li
    x6 = strips[-1][0][1] + 0.6
    strips6, gates6 = sky.finger_row(cell, x6, top - 10.0, 10.0, PMOS_L, [["vdd", "vbp", "vbp"]], implant="psdm")
    (gx0, gx1), _ = gates6[0]
    (sx0, sx1), _ = strips6[0]
    (dx0, dx1), _ = strips6[1]
    contacts(cell, sx0, sx1, top - 10.0, top)
    contacts(cell, dx0, dx1, top - 10.0, top)
    sky.rect(cell, "m1", sx0, top - 9.775, sx1, ring_top)
    sky.rect(cell, "poly", gx0, top, gx1, above[0])
    sky.poly_contact(cell, (gx0, above[0], gx1, above[1]))
    sky.rect(cell, "li", gx1, above[0], dx1, above[1])
    sky.cuts(cell, "mcon", (dx0, above[0], dx1, above[1]), sky.MCON, (0.06, 0.08))
    tracks.drop(cell, "vbp", dx0, dx1, top - 9.775)

    # lvt marker over every gate, one psdm over the row and the diode
    sky.rect(cell, "lvtn", PMOS_X - 0.18, PMOS_Y - sky.ENDCAP - 0.18, dx1 + 0.18, top + sky.ENDCAP + 0.18)
    sky.rect(cell, "psdm", strips[-1][0][1], top - 10.0 - sky.SD_IMPLANT, x6, top + sky.SD_IMPLANT)

    # n-well tap ring, open in m1 on the side that the strips cross
    ring = sky.guard_ring(cell, NWELL_RING, implant="nsdm", metal=(False, True, True, True))
    sky.rect(cell, "nwell", ring[0] - 0.18, ring[1] - 0.18, ring[2] + 0.18, ring[3] + 0.18)
    return ring


def resistors(cell, tracks):
    main = ["dummy"] + ["rs"] * RS_UNITS + ["rcn"] * RCN_UNITS + ["rcp"] * RCP_UNITS + ["dummy"]
    rows = []
    for index, name in enumerate(main):
        y = COLUMN_Y + index * UNIT_PITCH
        rows.append((name, y, UNIT_W, sky.hipo_strip(cell, COLUMN_X, y, UNIT_L, width=UNIT_W, metal=name != "dummy")))
    base = rows[-1][1] + UNIT_W / 2 + 0.4 + RX_W / 2
    extra = ["dummy"] + ["rx"] * RX_UNITS + ["dummy"]
    for index, name in enumerate(extra):
        y = base + index * RX_PITCH
        rows.append((name, y, RX_W, sky.hipo_strip(cell, COLUMN_X, y, RX_L, width=RX_W, metal=name != "dummy")))
    left = COLUMN_X
    right = max(heads[1][0][2] for *_, heads in rows)
    bottom = rows[0][1] - UNIT_W / 2
    top = rows[-1][1] + RX_W / 2
    sky.hipo_implants(cell, (left, bottom, right, top))

    def heads_m1(index, side):
        return rows[index][3][side][1]

    # series links at alternate ends, from the side (0 left, 1 right) where
    # the chain's first strip leaves
    def link(first, count, side):
        for index in range(first, first + count - 1):
            head = heads_m1(index, side)
            after = heads_m1(index + 1, side)
            sky.rect(cell, "m1", head[0], head[1], head[2], after[3])
            side = 1 - side

    # first strip of each chain
    rs, rcn = 1, 1 + RS_UNITS
    rcp = rcn + RCN_UNITS
    rx = rcp + RCP_UNITS + 2
    link(rs, RS_UNITS, 1)          # rs: ns on the left, vss on the right
    link(rcn, RCN_UNITS, 0)        # rcn: vbn on the right, vbnc on the left
    # even counts, so that both ends of rcp and of rx lie on the left
    link(rcp, RCP_UNITS, 1)        # rcp: vbpc on the left, d2 on the left
    link(rx, RX_UNITS, 1)          # rx: d2 on the left, vbp on the left

    # dummies and the vss end of rs: right heads to the ring, left heads to the rail
    ring_right = RING[2] + 0.2
    for index, (name, y, width, heads) in enumerate(rows):
        if name == "dummy":
            sky.rect(cell, "li", RAIL[0], y - width / 2, COLUMN_X + 0.1, y + width / 2)
        if name == "dummy" or index == rcn - 1:
            li = heads[1][0]
            sky.rect(cell, "li", li[2] - 0.1, y - width / 2, ring_right, y + width / 2)
    sky.rect(cell, "li", RAIL[0], bottom, RAIL[1], RING[3] + 0.2)

    # terminals on the left heads to their trunks, then down to the tracks
    def stub(index, side, x):
        m1 = heads_m1(index, side)
        y = rows[index][1]
        half = sky.VIA_PAD / 2
        if x < m1[0]:
            sky.rect(cell, "m1", x - half, y - half, m1[0] + 0.1, y + half)
        else:
            sky.rect(cell, "m1", m1[2] - 0.1, y - half, x + half, y + half)
        return y

    d2 = rcp + RCP_UNITS - 1
    for net, index in (("ns", rs), ("vbnc", rcp - 1), ("vbpc", rcp), ("d2", d2)):
        x = TRUNKS[net]
        y = stub(index, 0, x)
        tracks.drop(cell, net, x - 0.16, x + 0.16, y + 0.16)
    x = TRUNKS["d2"]
    y = stub(rx, 0, x)
    sky.rect(cell, "m1", x - 0.16, rows[d2][1], x + 0.16, y + 0.16)

    y = stub(rcn, 1, VBN_TRUNK)
    tracks.drop(cell, "vbn", VBN_TRUNK - 0.16, VBN_TRUNK + 0.16, y + 0.16)

    # vbp from the top rx strip up to its track, above the end of the ns trunk
    x = TRUNKS["ns"]
    y = stub(rx + RX_UNITS - 1, 0, x)
    tracks.drop(cell, "vbp", x - 0.16, x + 0.16, y - 0.16)


def draw(cell):
    tracks = Tracks()
    gate2 = nmos(cell, tracks)
    pmos(cell, tracks)
    resistors(cell, tracks)
    tracks.draw(cell)

    # outer p+ ring on vss
    ring = sky.guard_ring(cell, RING)

    # ports
    width = sky.RING_WIDTH
    sky.label(cell, "vss", (10.0, ring[1], 11.0, ring[1] + width))
    sky.label(cell, "vdd", (8.0, NWELL_RING[3], 9.0, NWELL_RING[3] + width))
    sky.label(cell, "gate2", gate2)
    for net, x in (("vbp", 6.0), ("vbpc", 14.0), ("vbnc", 14.0), ("vbn", 25.0), ("vmirror", 6.0), ("start", 26.5)):
        sky.label(cell, net, tracks.box(net, x, x + 1.0), metal="m2")


if __name__ == "__main__":
    sky.write_cell("xo_ref", draw)
