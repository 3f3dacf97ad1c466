import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sky130 as sky  # noqa: E402

FINGERS = 25
FINGER_W = 6.5
GATE_L = 0.5

# l = 160 as in the schematic, in strips of one length
RB_STRIPS = 10
RB_STRIP_L = 16.0
RB_PITCH = 0.7
RB_X = 1.4
RB_Y = 9.0

GATE_BAR = (6.8, 7.13)
XO_BUS = (7.4, 7.9)
CLEARANCE = 0.7
RING_BOTTOM = -1.2


def draw(cell):
    # core device
    strips, gates, dummies = sky.mos_row(cell, 0.0, 0.0, FINGER_W, GATE_L, FINGERS)
    top = FINGER_W
    nets = [(strip, "xo" if index % 2 else "vss") for index, strip in enumerate(strips)]
    nets += [(strip, "vss") for gate, tied in dummies for strip in tied]
    edge = max(x1 for (x0, x1), net in nets)

    # drain and source strips
    for (x0, x1), net in nets:
        sky.strip_contacts(cell, x0, x1, 0.0, top)
        sky.cuts(cell, "mcon", (x0, 0.225, x1, top - 0.225), sky.MCON, (0.06, 0.06))
        if net == "vss":
            sky.rect(cell, "m1", x0, RING_BOTTOM - 0.2, x1, top - 0.225)
        else:
            sky.rect(cell, "m1", x0, 0.225, x1, XO_BUS[1])
    sky.rect(cell, "m1", strips[1][0], XO_BUS[0], strips[-1][1], XO_BUS[1])

    # gate bar and xi pad
    for x0, x1 in gates:
        sky.rect(cell, "poly", x0, top, x1, GATE_BAR[0])
    sky.poly_contact(cell, (gates[0][0], GATE_BAR[0], gates[-1][1], GATE_BAR[1]))
    sky.rect(cell, "li", 0.0, GATE_BAR[0], gates[0][0], GATE_BAR[1])
    sky.cuts(cell, "mcon", (0.0, GATE_BAR[0], 0.8, GATE_BAR[1]), sky.MCON, (0.09, 0.08))

    # dummy gates to the ring
    for (x0, x1), tied in dummies:
        sky.rect(cell, "poly", x0, -0.3, x1, -sky.ENDCAP)
        sky.poly_contact(cell, (x0, -0.63, x1, -0.3))
        sky.rect(cell, "li", x0, RING_BOTTOM - 0.2, x1, -0.63)

    # rb, xo at the first strip and xi at the last
    rows = [RB_Y + row * RB_PITCH for row in range(RB_STRIPS + 2)]
    heads = []
    for row, y in enumerate(rows):
        dummy = row in (0, len(rows) - 1)
        heads.append(sky.hipo_strip(cell, RB_X, y, RB_STRIP_L, metal=not dummy))
    right = heads[0][1][0][2]
    sky.hipo_implants(cell, (RB_X, rows[0] - 0.175, right, rows[-1] + 0.175))
    for row in range(1, RB_STRIPS):
        side = 1 if row % 2 else 0
        m1 = heads[row][side][1]
        sky.rect(cell, "m1", m1[0], m1[1], m1[2], rows[row + 1] + 0.125)

    # dummy strips to the ring
    ring_inner = (-CLEARANCE, RING_BOTTOM, max(edge, right) + CLEARANCE, rows[-1] + 0.175 + CLEARANCE)
    for row in (0, len(rows) - 1):
        sky.rect(cell, "li", ring_inner[0] - 0.2, rows[row] - 0.175, RB_X + 0.1, rows[row] + 0.175)
        sky.rect(cell, "li", right - 0.1, rows[row] - 0.175, ring_inner[2] + 0.2, rows[row] + 0.175)
    sky.rect(cell, "m1", 1.9, XO_BUS[0], 2.5, rows[1] + 0.125)
    xi = sky.rect(cell, "m1", 0.0, GATE_BAR[0] - 0.06, 0.8, rows[-2] + 0.125)
    sky.rect(cell, "m1", 0.0, rows[-2] - 0.125, RB_X + 0.5, rows[-2] + 0.125)

    # guard ring
    ring = sky.guard_ring(cell, ring_inner)

    # ports
    sky.label(cell, "xi", (xi[0], 7.6, xi[2], 8.4))
    sky.label(cell, "xo", (10.0, XO_BUS[0], 11.0, XO_BUS[1]))
    sky.label(cell, "vss", (10.0, ring[1], 11.0, ring[1] + sky.RING_WIDTH))


if __name__ == "__main__":
    sky.write_cell("xo_core", draw)
