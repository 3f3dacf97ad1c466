import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sky130 as sky  # noqa: E402

# copy and cascode, 25 fingers of 40/1 and of 32/1, the cascode's row above the
# copy's; each row in two halves of 12 and 13 fingers with an n-tap column
# between and beside them, because no p+ diffusion may lie 15 um from a tap
HALVES = (12, 13)
UNIT_W = 40.0
CASCODE_W = 32.0
PMOS_L = 1.0
COPY_Y = 0.0
CASCODE_Y = 42.0
TAP_GAP = 0.3

# filter resistor beside the copy, 5 strips of 20 um with a dummy at each end
FILTER_STRIPS = 5
FILTER_L = 20.0
FILTER_PITCH = 0.7
# the first strip's centre beyond the right tap column
FILTER_OFFSET = 1.25
FILTER_Y = -0.6

MIM_SIZE = 23.0
MIM_AT = (4.0, 1.0)

# poly pads and bars sit 0.35 um beyond the diffusion, 0.21 um from the dummies' ends
PAD_GAP = 0.35
PAD_H = 0.33
TAP_W = sky.RING_WIDTH
MID_Y = 40.9

# amplifier, offsets in x from the copy's right tap column
P_TAP = 6.3
P_X = 7.01
P1_WIDTH = 9.21
P1_Y = 1.6
P2_Y = 14.4
RING_X = (1.41, 16.69)
RING_Y = (29.01, 52.8)
ROW_A = 29.5
ROW_B = 36.9
ROW_C = 44.7

# m2 buses
FOLD_REF_P = 12.75
FOLD_FB_P = 13.25
DIODE_P = 27.5
AMPLIFIER_P = 28.0
DIODE_A = 33.2
TAIL_A = 33.7
VBN_A = 34.2
VBNC_A = 34.7
MIRROR_REF = 35.2
MIRROR_FB = 35.7
DIODE_B = 42.0
AMPLIFIER_B = 42.5
VDD_B = 43.0
VSS_B = 43.5
TAIL_B = 44.0
VMIRROR_C = 50.8
MID_C = 51.3
FOLD_REF_C = 51.8
FOLD_FB_C = 52.3
BOTTOM_TAP = -1.6
TOP_TAP = CASCODE_Y + CASCODE_W + 2.2
LEFT_TAP = -1.9
OUT_BUS = (CASCODE_Y + CASCODE_W + 0.4, CASCODE_Y + CASCODE_W + 0.9)
OUT_STUB = 1.2

# vias already on the buses, where two risers of one net meet
BUS_VIAS = set()


def contacts(cell, strips, y0, y1):
    """Licons and li along every strip of a row, the end licons 0.08 inside the li."""
    for x0, x1, net in strips:
        sky.cuts(cell, "licon", (x0, y0, x1, y1), sky.LICON, (0.06, 0.105))
        sky.rect(cell, "li", x0, y0 + 0.025, x1, y1 - 0.025)


def riser(cell, strip, row, y0, y1):
    """mcons along a strip of the row (y0, y1) and m1 from y0 to y1, narrower
    than the strip so that gate pads fit beside it."""
    x0, x1 = strip[:2]
    sky.cuts(cell, "mcon", (x0, row[0] + 0.225, x1, row[1] - 0.225), sky.MCON, (0.06, 0.06))
    return sky.rect(cell, "m1", x0 + 0.03, min(y0, row[0] + 0.225), x1 - 0.03, max(y1, row[1] - 0.225))


def centre(item):
    return sky.snap((item[0] + item[1]) / 2)


def pad(cell, gate, y):
    """Poly pad with its licons and li on one gate, 0.33 um tall from y; npc is the caller's."""
    x0, x1 = gate[:2]
    sky.rect(cell, "poly", x0, y, x1, y + PAD_H)
    sky.cuts(cell, "licon", (x0, y, x1, y + PAD_H), sky.LICON, (0.05, 0.08))
    return sky.rect(cell, "li", x0, y, x1, y + PAD_H)


def tie_dummies(cell, strips, gates, rail, y0, y1):
    """Each dummy's gate pad above the diffusion, joined in li to its strips.

    A strip that a dummy shares with a device is left out, because the
    device's own pad may lie next to it; the device ties that strip.
    """
    devices = [gate for gate in gates if gate[2] != rail]
    y = y1 + PAD_GAP
    for gate in gates:
        if gate[2] != rail:
            continue
        tied = [strip for strip in beside(strips, gate)
                if not any(other[0] == strip[1] or other[1] == strip[0] for other in devices)]
        sky.rect(cell, "poly", gate[0], y1, gate[1], y)
        box = pad(cell, gate, y)
        sky.rect(cell, "npc", box[0] - 0.05, box[1] - 0.05, box[2] + 0.05, box[3] + 0.05)
        for strip in tied:
            sky.rect(cell, "li", strip[0], y0 + 0.025, strip[1], y + PAD_H)
        sky.rect(cell, "li", min(gate[0], *[strip[0] for strip in tied]), y,
                 max(gate[1], *[strip[1] for strip in tied]), y + PAD_H)


def fingers(cell, x, y, width, length, islands, implant):
    """Islands of (strip nets, gate nets) on one line; strips and gates as (x0, x1, net)."""
    groups = [[net for pair in zip(strip_nets, gate_nets) for net in pair] + [strip_nets[-1]]
              for strip_nets, gate_nets in islands]
    strips, gates = sky.finger_row(cell, x, y, width, length, groups, implant)
    return [(x0, x1, net) for (x0, x1), net in strips], [(x0, x1, net) for (x0, x1), net in gates]


def lvt_row(cell, x, y, width, islands):
    """pfet_01v8_lvt fingers of 1 um with the lvt implant over the whole row."""
    strips, gates = fingers(cell, x, y, width, PMOS_L, islands, "psdm")
    sky.rect(cell, "lvtn", x - 0.18, y - 0.18, strips[-1][1] + 0.18, y + width + 0.18)
    return strips, gates


def halves():
    """Strip nets of the copy's and the cascode's halves, mid always above mid.

    The first half starts and ends on mid, so that out has 13 strips as in
    the schematic; the second starts on a vdd strip that its dummy shares.
    """
    copy = [["mid" if index % 2 == 0 else "vdd" for index in range(HALVES[0] + 1)],
            ["vdd" if index % 2 == 0 else "mid" for index in range(HALVES[1] + 1)]]
    cascode = [["out" if net == "vdd" else net for net in nets] for nets in copy]
    return copy, cascode


def half_islands(nets, gate, share_left):
    dummy = (["vdd", "vdd"], ["vdd"])
    fingers = len(nets) - 1
    if share_left:
        return [(["vdd"] + nets, ["vdd"] + [gate] * fingers), dummy]
    return [dummy, (nets, [gate] * fingers), dummy]


def copy_and_cascode(cell):
    """Both rows, their taps and their wiring; returns the strips, bars and the right edge."""
    copy_nets, cascode_nets = halves()
    copy_strips, copy_gates, cascode_strips, cascode_gates = [], [], [], []
    taps = [LEFT_TAP]
    x = 0.0
    for half in range(2):
        share = copy_nets[half][0] == "vdd"
        offset = sky.STRIP + sky.BREAK if share else 0.0
        strips, gates = lvt_row(cell, x + offset, COPY_Y, UNIT_W, half_islands(copy_nets[half], "copy_gate", share))
        copy_strips += strips
        copy_gates += gates
        strips, gates = lvt_row(cell, x, CASCODE_Y, CASCODE_W, half_islands(cascode_nets[half], "gate", False))
        cascode_strips += strips
        cascode_gates += gates
        x = strips[-1][1] + TAP_GAP
        taps.append(x)
        x += TAP_W + TAP_GAP
    right = taps[-1] + TAP_W
    copy_top = COPY_Y + UNIT_W
    cascode_top = CASCODE_Y + CASCODE_W
    contacts(cell, copy_strips, COPY_Y, copy_top)
    contacts(cell, cascode_strips, CASCODE_Y, cascode_top)

    # tap columns, each joined in m1 from the bottom tap through both rows
    for tap_x in taps:
        for y0, y1 in ((COPY_Y, copy_top), (CASCODE_Y, cascode_top)):
            sky.ntap(cell, (tap_x, y0, tap_x + TAP_W, y1))
        sky.rect(cell, "m1", tap_x, BOTTOM_TAP, tap_x + TAP_W, cascode_top if tap_x != LEFT_TAP else TOP_TAP)

    # copy sources down to the tap, mid straight up through both rows, out up to its bus
    copy_row = (COPY_Y, copy_top)
    cascode_row = (CASCODE_Y, cascode_top)
    for strip in copy_strips:
        if strip[2] == "mid":
            riser(cell, strip, copy_row, COPY_Y, cascode_top)
    for strip in cascode_strips:
        if strip[2] == "mid":
            riser(cell, strip, cascode_row, COPY_Y, cascode_top)
    for strip in device_strips(copy_strips, copy_gates, "copy_gate"):
        if strip[2] == "vdd":
            riser(cell, strip, copy_row, BOTTOM_TAP, copy_top)
    # out carries its current along the li to an m1 stub at the top, because
    # m1 along the strips beside the cascode's gates costs XO about 20 fF
    out = [strip for strip in cascode_strips if strip[2] == "out"]
    for strip in out:
        riser(cell, strip, (cascode_top - OUT_STUB, cascode_top), cascode_top - OUT_STUB, OUT_BUS[1])
    sky.rect(cell, "m1", out[0][0] + 0.03, OUT_BUS[0], out[-1][1] - 0.03, OUT_BUS[1])

    # gate bars below each row
    bars = {}
    for name, gates, y in (("copy_gate", copy_gates, COPY_Y), ("gate", cascode_gates, CASCODE_Y)):
        device_gates = [gate for gate in gates if gate[2] == name]
        for x0, x1, net in device_gates:
            sky.rect(cell, "poly", x0, y - PAD_GAP, x1, y)
        bar = (device_gates[0][0], y - PAD_GAP - PAD_H, device_gates[-1][1], y - PAD_GAP)
        sky.poly_contact(cell, bar)
        bars[name] = bar

    # dummies tied in li to the tap column beside them
    for strips, gates, y0, y1 in ((copy_strips, copy_gates, COPY_Y, copy_top),
                                  (cascode_strips, cascode_gates, CASCODE_Y, cascode_top)):
        tie_dummies(cell, strips, gates, "vdd", y0, y1)
        for gate in gates:
            if gate[2] != "vdd":
                continue
            left, right_strip = beside(strips, gate)
            tap = min(taps, key=lambda tap_x: abs(tap_x - gate[0]))
            if tap < gate[0]:
                sky.rect(cell, "li", tap, y0, left[1], y1)
            else:
                sky.rect(cell, "li", right_strip[0], y0, tap + TAP_W, y1)
    return copy_strips, cascode_strips, bars, right


def beside(strips, gate):
    """The strips on the left and the right of a gate."""
    left = next(strip for strip in strips if strip[1] == gate[0])
    right = next(strip for strip in strips if strip[0] == gate[1])
    return left, right


def device_strips(strips, gates, name):
    """Strips beside a gate of the named net."""
    found = []
    for gate in gates:
        if gate[2] == name:
            found += [strip for strip in beside(strips, gate) if strip not in found]
    return found


def filter_resistor(cell, x):
    """Five strips in series, copy_gate at the first strip's foot, vbp at the last strip's head."""
    centres = [x + index * FILTER_PITCH for index in range(FILTER_STRIPS + 2)]
    heads = [sky.hipo_strip(cell, FILTER_Y, x, FILTER_L, metal=0 < index <= FILTER_STRIPS, vertical=True)
             for index, x in enumerate(centres)]
    top = FILTER_Y + 2 * sky.HEAD + FILTER_L
    sky.hipo_implants(cell, (centres[0] - 0.175, FILTER_Y, centres[-1] + 0.175, top))
    for index in range(1, FILTER_STRIPS):
        end = 1 if index % 2 else 0
        here = heads[index][end][1]
        there = heads[index + 1][end][1]
        y = (here[3] - 0.25, here[3]) if end else (here[1], here[1] + 0.25)
        sky.rect(cell, "m1", here[0], y[0], there[2], y[1])
    return heads, centres, top


def amp_row(cell, x, y, width, length, islands, kind, bar=None):
    """One row of the amplifier: dummies' pads above, and either a poly bar
    ("below" or "above") on the device gates or a pad above each of them."""
    rail = "vdd" if kind == "p" else "vss"
    if kind == "p":
        strips, gates = lvt_row(cell, x, y, width, islands)
    else:
        strips, gates = fingers(cell, x, y, width, length, islands, "nsdm")
    top = y + width
    contacts(cell, strips, y, top)
    pads = {}
    tie_dummies(cell, strips, gates, rail, y, top)
    device_gates = [gate for gate in gates if gate[2] != rail]
    if bar:
        if bar == "below":
            box = (device_gates[0][0], y - PAD_GAP - PAD_H, device_gates[-1][1], y - PAD_GAP)
            edge = (y - PAD_GAP, y)
        else:
            box = (device_gates[0][0], top + PAD_GAP, device_gates[-1][1], top + PAD_GAP + PAD_H)
            edge = (top, top + PAD_GAP)
        for gate in device_gates:
            sky.rect(cell, "poly", gate[0], edge[0], gate[1], edge[1])
        sky.poly_contact(cell, box)
        pads = {gate: box for gate in device_gates}
    else:
        for gate in device_gates:
            sky.rect(cell, "poly", gate[0], top, gate[1], top + PAD_GAP)
            pads[gate] = pad(cell, gate, top + PAD_GAP)
        sky.rect(cell, "npc", x, top + PAD_GAP - 0.05, strips[-1][1], top + PAD_GAP + PAD_H + 0.05)
    return {"strips": strips, "gates": gates, "pads": pads, "row": (y, top)}


def bus_via(cell, x, y):
    """A via onto the bus at y, unless one already lies within reach of x."""
    if not any(abs(y - other_y) < 0.01 and abs(x - other_x) < 0.4 for other_x, other_y in BUS_VIAS):
        sky.contact(cell, "via", x, y)
        BUS_VIAS.add((x, y))


def up(cell, row, strip, y):
    """Strip up to the m2 bus at y."""
    riser(cell, strip, row["row"], row["row"][0], y + 0.16)
    bus_via(cell, centre(strip), y)


def down(cell, row, strip, y):
    """Strip down to the m2 bus at y."""
    riser(cell, strip, row["row"], y - 0.16, row["row"][1])
    bus_via(cell, centre(strip), y)


def gate_to(cell, box, x, y):
    """mcon on a pad or bar at x, then m1 to the m2 bus at y."""
    middle = sky.snap((box[1] + box[3]) / 2)
    sky.contact(cell, "mcon", x, middle)
    sky.rect(cell, "m1", x - 0.115, min(middle - 0.145, y), x + 0.115, max(middle + 0.145, y))
    sky.contact(cell, "via", x, y)


def bus(cell, y, x0, x1):
    sky.rect(cell, "m2", min(x0, x1) - 0.16, y - 0.13, max(x0, x1) + 0.16, y + 0.13)


def trunk(cell, x, ys, ends=()):
    """m3 from the lowest to the highest of ys, a via2 on each y, and none at the ends."""
    sky.rect(cell, "m3", x - 0.165, min(ys + list(ends)) - 0.185, x + 0.165, max(ys + list(ends)) + 0.185)
    for y in ys:
        sky.contact(cell, "via2", x, y)


def nets(row, net):
    return [strip for strip in row["strips"] if strip[2] == net]


def li_tie(cell, strip, row, x):
    """li across the row's height from a strip to a tap or ring edge at x."""
    sky.rect(cell, "li", min(strip[0], x), row["row"][0] + 0.025, max(strip[1], x), row["row"][1] - 0.025)


def li_down(cell, strip, row, y):
    sky.rect(cell, "li", strip[0], y, strip[1], row["row"][0] + 0.1)


def draw(cell):
    copy_strips, cascode_strips, bars, right = copy_and_cascode(cell)
    heads, centres, filter_top = filter_resistor(cell, right + FILTER_OFFSET)

    # copy_gate: the bar's li on to an mcon beside the row, then to the
    # first strip's foot and up to the mim
    bar = bars["copy_gate"]
    node_x = right + 0.5
    node_y = sky.snap((bar[1] + bar[3]) / 2)
    sky.rect(cell, "li", bar[2], bar[1], node_x + 0.2, bar[3])
    foot = heads[1][0][1]
    sky.rect(cell, "m1", node_x - 0.13, bar[1], foot[2], bar[3])
    sky.contact(cell, "mcon", node_x, node_y)
    sky.stack(cell, node_x, node_y, "m1", "m4")
    sky.rect(cell, "m3", node_x - 0.25, bar[1] - 0.1, node_x + 0.25, bar[3] + 0.1)

    # mim over the copy, bottom plate in a vdd plate over the whole copy row
    top_plate, bottom_plate = sky.mim(cell, MIM_AT[0], MIM_AT[1], MIM_SIZE)
    sky.rect(cell, "m4", top_plate[2] - 2.0, bar[1], top_plate[2], top_plate[1] + 1.0)
    sky.rect(cell, "m4", top_plate[2] - 2.0, bar[1], node_x + 0.165, bar[1] + 0.5)
    plate = sky.rect(cell, "m3", LEFT_TAP, BOTTOM_TAP, right - 1.1, COPY_Y + UNIT_W)
    for plate_x in range(0, int(plate[2]), 4):
        sky.stack(cell, plate_x + 0.5, BOTTOM_TAP + TAP_W / 2, "m1", "m3")

    # cascode gate out to the right on m2
    gate_bar = bars["gate"]
    gate_y = sky.snap((gate_bar[1] + gate_bar[3]) / 2)
    sky.rect(cell, "li", gate_bar[2], gate_bar[1], node_x + 0.2, gate_bar[3])
    sky.contact(cell, "mcon", node_x, gate_y)
    sky.contact(cell, "via", node_x, gate_y)
    mid = [strip for strip in copy_strips if strip[2] == "mid"][-1]
    mid_y = MID_Y

    # resistor dummies in li to the tap columns beside them
    p_tap = right + P_TAP
    for index, tap_x in ((0, right - TAP_W), (len(centres) - 1, p_tap + TAP_W)):
        for li, m1 in heads[index]:
            low = max(li[1], 0.2)
            high = min(li[3], filter_top - 0.2)
            sky.rect(cell, "li", min(li[0], tap_x), low, max(li[2], tap_x), min(low + 1.3, high))

    # folding sources and pmos cascodes beside the resistor
    px = right + P_X
    p_right = px + P1_WIDTH + sky.BREAK
    dummy = (["vdd", "vdd"], ["vdd"])
    p1 = amp_row(cell, px, P1_Y, 10.0, PMOS_L,
                 [dummy, (["fold_ref", "vdd", "fold_fb", "vdd", "fold_ref"], ["vbp"] * 4), dummy], "p", "below")
    p2 = amp_row(cell, px, P2_Y, 12.0, PMOS_L,
                 [dummy, (["fold_ref", "diode"], ["vbpc"]), (["fold_fb", "amplifier"], ["vbpc"]), dummy], "p", "below")
    for tap_x in (p_tap, p_right):
        sky.ntap(cell, (tap_x, COPY_Y, tap_x + TAP_W, P2_Y + 12.0))
        sky.rect(cell, "m1", tap_x, BOTTOM_TAP, tap_x + TAP_W, P2_Y + 12.0)
    for row in (p1, p2):
        li_tie(cell, row["strips"][0], row, p_tap + TAP_W)
        li_tie(cell, row["strips"][-1], row, p_right)
    for strip in nets(p1, "vdd")[2:-2]:
        riser(cell, strip, p1["row"], BOTTOM_TAP, p1["row"][1])
    for net, y in (("fold_ref", FOLD_REF_P), ("fold_fb", FOLD_FB_P)):
        for strip in nets(p1, net):
            up(cell, p1, strip, y)
        for strip in nets(p2, net):
            down(cell, p2, strip, y)
    for net, y in (("diode", DIODE_P), ("amplifier", AMPLIFIER_P)):
        for strip in nets(p2, net):
            up(cell, p2, strip, y)

    # nmos rows inside the p+ ring
    ring = (right + RING_X[0], RING_Y[0], right + RING_X[1], RING_Y[1])
    sky.guard_ring(cell, ring)
    nx = ring[0] + 0.4
    vss_dummy = (["vss", "vss"], ["vss"])
    n3 = amp_row(cell, nx, ROW_A, 0.975, 0.5,
                 [vss_dummy, (["mirror_ref", "vss", "mirror_fb", "vss", "mirror_ref"], ["diode"] * 4), vss_dummy],
                 "n", "above")
    n1 = amp_row(cell, nx + 7.3, ROW_A, 2.6, 0.5,
                 [(["vss", "vss", "tail_low", "tail"], ["vss", "vbn", "vbnc"]), vss_dummy], "n")
    n4 = amp_row(cell, nx, ROW_B, 1.95, 0.5,
                 [vss_dummy, (["mirror_ref", "diode"], ["vbnc"]), (["mirror_fb", "amplifier"], ["vbnc"]), vss_dummy],
                 "n", "below")
    n5_x = ring[2] - 0.4 - 4.44
    n5 = amp_row(cell, n5_x, ROW_B, 4.0, 0.5, [vss_dummy, (["vdd", "amplifier"], ["vbnc"]), vss_dummy], "n", "below")
    n2 = amp_row(cell, nx, ROW_C, 5.0, PMOS_L,
                 [vss_dummy, (["fold_ref", "tail", "fold_fb", "tail", "fold_ref"], ["vmirror", "mid", "mid", "vmirror"]),
                  vss_dummy], "n")

    # nmos vss: bottom row down to the ring, row ends across to its sides
    for row in (n3, n1):
        for strip in nets(row, "vss"):
            li_down(cell, strip, row, ring[1])
    for row in (n4, n2):
        li_tie(cell, row["strips"][0], row, ring[0])
    for row in (n5, n2):
        li_tie(cell, row["strips"][-1], row, ring[2])
    bus(cell, VSS_B, nets(n4, "vss")[-1][0], ring[2] + TAP_W / 2)
    sky.contact(cell, "via", ring[2] + TAP_W / 2, VSS_B)
    for strip in (nets(n4, "vss")[-1], nets(n5, "vss")[0]):
        up(cell, n4 if strip in n4["strips"] else n5, strip, VSS_B)

    # risers to the channels
    for net, y in (("mirror_ref", MIRROR_REF), ("mirror_fb", MIRROR_FB)):
        for strip in nets(n3, net):
            up(cell, n3, strip, y)
        for strip in nets(n4, net):
            down(cell, n4, strip, y)
    diode_gate = n3["gates"][3]
    gate_to(cell, n3["pads"][diode_gate], centre(diode_gate), DIODE_A)
    up(cell, n1, nets(n1, "tail")[0], TAIL_A)
    for gate in n1["pads"]:
        gate_to(cell, n1["pads"][gate], centre(gate), {"vbn": VBN_A, "vbnc": VBNC_A}[gate[2]])
    for row in (n4, n5):
        first = next(iter(row["pads"]))
        gate_to(cell, row["pads"][first], centre(first), VBNC_A)
    for net, y in (("diode", DIODE_B), ("amplifier", AMPLIFIER_B), ("vdd", VDD_B)):
        for row in (n4, n5):
            for strip in nets(row, net):
                up(cell, row, strip, y)
    for strip in nets(n2, "tail"):
        down(cell, n2, strip, TAIL_B)
    for gate in n2["pads"]:
        gate_to(cell, n2["pads"][gate], centre(gate), {"vmirror": VMIRROR_C, "mid": MID_C}[gate[2]])
    for net, y in (("fold_ref", FOLD_REF_C), ("fold_fb", FOLD_FB_C)):
        for strip in nets(n2, net):
            up(cell, n2, strip, y)

    # bars of the folding sources and the pmos cascodes to their lines
    vbp_x, vbpc_x = centres[FILTER_STRIPS], p_tap + TAP_W / 2 - 0.2
    for row, line_x in ((p1, vbp_x), (p2, vbpc_x)):
        first = row["gates"][3 if row is p1 else 1]
        box = row["pads"][first]
        y = sky.snap((box[1] + box[3]) / 2)
        gate_to(cell, box, centre(first), y)
        bus(cell, y, line_x, centre(first))
        sky.contact(cell, "via2", line_x, y)

    # buses, and trunks between channels and up to the ports
    top_edge = TOP_TAP + TAP_W + 0.6
    bottom_edge = BOTTOM_TAP - 0.6
    buses = {
        "fold_fb": [FOLD_FB_P, FOLD_FB_C], "fold_ref": [FOLD_REF_P, FOLD_REF_C],
        "diode": [DIODE_P, DIODE_A, DIODE_B], "amplifier": [AMPLIFIER_P, AMPLIFIER_B],
        "gate": [gate_y], "tail": [TAIL_A, TAIL_B], "vbnc": [VBNC_A], "vbn": [VBN_A],
        "vmirror": [VMIRROR_C], "mid": [mid_y, MID_C], "vdd": [VDD_B],
        "mirror_ref": [MIRROR_REF], "mirror_fb": [MIRROR_FB],
    }
    beyond = {"gate": [node_x], "mid": [centre(strip) for strip in copy_strips if strip[2] == "mid"]}
    ports = {"amplifier", "gate", "vbnc", "vbn", "vmirror"}
    rows = [p1, p2, n1, n2, n3, n4, n5]
    for index, (net, ys) in enumerate(buses.items()):
        line_x = ring[2] - 0.35 - index * 0.7
        if net.startswith("mirror"):
            line_x = None
        elif net in ports:
            trunk(cell, line_x, ys, (top_edge,))
            sky.label(cell, net, (line_x - 0.165, top_edge - 0.5, line_x + 0.165, top_edge + 0.185), "m3")
        elif net == "vdd":
            trunk(cell, line_x, ys, (TOP_TAP + TAP_W / 2,))
            sky.stack(cell, line_x, TOP_TAP + TAP_W / 2, "m1", "m3")
        else:
            trunk(cell, line_x, ys)
        for y in ys:
            points = [centre(strip) for row in rows for strip in nets(row, net)
                      if abs(y - row["row"][0]) < 8.5 or abs(y - row["row"][1]) < 8.5]
            points += [centre(gate) for row in rows for gate in row["pads"] if gate[2] == net]
            points += beyond.get(net, []) if y in (mid_y, gate_y) else []
            points += [line_x] if line_x is not None else []
            bus(cell, y, min(points), max(points))
    for point in beyond["mid"]:
        bus_via(cell, point, mid_y)

    # vbp from the last resistor strip down to its port, vbpc beside it,
    # both between vdd lines in m3
    head = heads[FILTER_STRIPS][1][1]
    head_y = head[3] - 0.3
    sky.stack(cell, vbp_x, head_y, "m1", "m3")
    trunk(cell, vbp_x, [], (head_y, bottom_edge))
    trunk(cell, vbpc_x, [], (p2["pads"][p2["gates"][1]][1], bottom_edge))
    for shield_x in (vbp_x - 0.7, (vbp_x + vbpc_x) / 2, vbpc_x + 0.7):
        trunk(cell, shield_x, [], (bottom_edge, head_y + 0.5))
        sky.stack(cell, shield_x, BOTTOM_TAP + TAP_W / 2, "m1", "m3")
    sky.label(cell, "vbp", (vbp_x - 0.165, bottom_edge - 0.185, vbp_x + 0.165, bottom_edge + 0.5), "m3")
    sky.label(cell, "vbpc", (vbpc_x - 0.165, bottom_edge - 0.185, vbpc_x + 0.165, bottom_edge + 0.5), "m3")

    # taps and wells
    sky.ntap(cell, (LEFT_TAP, BOTTOM_TAP, p_right + TAP_W, BOTTOM_TAP + TAP_W))
    sky.ntap(cell, (LEFT_TAP, TOP_TAP, ring[2] + TAP_W, TOP_TAP + TAP_W))
    well = sky.NWELL_ENCLOSURE
    sky.rect(cell, "nwell", LEFT_TAP - well, BOTTOM_TAP - well, right + well, TOP_TAP + TAP_W + well)
    sky.rect(cell, "nwell", right, BOTTOM_TAP - well, p_right + TAP_W + well, P2_Y + 12.0 + well)
    sky.rect(cell, "nwell", right, TOP_TAP - 0.3, ring[2] + TAP_W + well, TOP_TAP + TAP_W + well)

    # ports and the probed inner net
    sky.label(cell, "vdd", (5.0, TOP_TAP, 6.0, TOP_TAP + TAP_W))
    sky.label(cell, "vss", (ring[0] - TAP_W, 40.0, ring[0], 41.0))
    sky.label(cell, "out", (15.0, OUT_BUS[0], 16.0, OUT_BUS[1]))
    sky.label(cell, "mid", (mid[0] + 0.03, CASCODE_Y - 1.0, mid[1] - 0.03, CASCODE_Y - 0.5))


if __name__ == "__main__":
    sky.write_cell("xo_isrc", draw)
