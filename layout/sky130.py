import sys
from pathlib import Path

import gdstk

LAYERS = {
    "diff": (65, 20),
    "tap": (65, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "poly": (66, 20),
    "npc": (95, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "m1": (68, 20),
    "m1.pin": (68, 16),
    "m1.label": (68, 5),
    "rpm": (86, 20),
    "polyres": (66, 13),
    "nwell": (64, 20),
    "lvtn": (125, 44),
    "via": (68, 44),
    "m2": (69, 20),
    "m2.pin": (69, 16),
    "m2.label": (69, 5),
    "via2": (69, 44),
    "m3": (70, 20),
    "m3.pin": (70, 16),
    "m3.label": (70, 5),
    "via3": (70, 44),
    "m4": (71, 20),
    "m4.pin": (71, 16),
    "m4.label": (71, 5),
    "capm": (89, 44),
}

GRID = 0.005

# cut size and least spacing
LICON = (0.17, 0.17)
MCON = (0.17, 0.19)
VIA = (0.15, 0.17)
# one via with 0.085 of m1 and m2 all round
VIA_PAD = 0.32

# cut (size, space), lower and upper metal, and each metal's least pad (x, y)
# around a lone cut, for a lower metal that runs in y and an upper one in x
VIAS = {
    "mcon": (MCON, "li", "m1", (0.17, 0.17), (0.23, 0.29)),
    "via": (VIA, "m1", "m2", (0.26, 0.32), (0.32, 0.26)),
    "via2": ((0.2, 0.2), "m2", "m3", (0.37, 0.28), (0.33, 0.37)),
    "via3": ((0.2, 0.2), "m3", "m4", (0.32, 0.38), (0.33, 0.33)),
}

# diffusion strip between gates: licon plus 0.06 on each side
STRIP = 0.29
ENDCAP = 0.13
BREAK = 0.3
SD_IMPLANT = 0.125

# res_high_po head: poly beyond the marker, slot licon, li and m1 on the head
HEAD = 2.1
SLOT = (0.19, 2.0)
RES_PSDM = 0.11
RES_NPC = 0.095
RES_RPM = 0.2

RING_WIDTH = 0.41
TAP_IMPLANT = 0.125
NWELL_ENCLOSURE = 0.18

# cap_mim_m3_1 as the kit's generator draws it: m4 inside capm, m3 beyond it,
# and an m4 strip over the m3 on the right for the bottom plate
MIM_M4_INSET = 0.195
MIM_M3_BEYOND = 0.2
MIM_STRIP_GAP = 1.355
MIM_STRIP = 0.48



def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(cell, layer, x0, y0, x1, y1):
    number, datatype = LAYERS[layer]
    box = (snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
    cell.add(gdstk.rectangle(box[:2], box[2:], layer=number, datatype=datatype))
    return box


def cuts(cell, layer, box, cut, enclosure=(0.0, 0.0)):
    """Fill box with square cuts (size, space), centred, keeping enclosure (x, y)."""
    size, space = cut
    x0, y0, x1, y1 = box
    pitch = size + space
    columns = int((x1 - x0 - 2 * enclosure[0] + space) / pitch + 1e-6)
    rows = int((y1 - y0 - 2 * enclosure[1] + space) / pitch + 1e-6)
    if columns < 1 or rows < 1:
        raise ValueError(f"no {layer} cut fits in {box}")
    left = snap((x0 + x1 - columns * pitch + space) / 2)
    bottom = snap((y0 + y1 - rows * pitch + space) / 2)
    for column in range(columns):
        for row in range(rows):
            x = left + column * pitch
            y = bottom + row * pitch
            rect(cell, layer, x, y, x + size, y + size)
    return columns * rows


def label(cell, net, box, metal="m1"):
    rect(cell, f"{metal}.pin", *box)
    number, texttype = LAYERS[f"{metal}.label"]
    centre = (snap((box[0] + box[2]) / 2), snap((box[1] + box[3]) / 2))
    cell.add(gdstk.Label(net, centre, layer=number, texttype=texttype))


def mos_row(cell, x, y, width, length, fingers, implant="nsdm"):
    """Fingers on one diffusion, with a dummy gate at each end.

    Returns the device's strips and gates as (x0, x1) from left to right, and
    the dummies as (gate, strips to tie to the source net). The left dummy
    shares the first source strip. With an odd finger count the right end is
    a drain, so the right dummy gets a diffusion of its own beyond a break,
    because a dummy with a drain beside it is a real device to lvs.
    """
    def advance(position, size):
        return (snap(position), snap(position + size)), position + size

    outer, position = advance(x, STRIP)
    left_gate, position = advance(position, length)
    strips, gates = [], []
    for index in range(fingers + 1):
        strip, position = advance(position, STRIP)
        strips.append(strip)
        if index < fingers:
            gate, position = advance(position, length)
            gates.append(gate)
    right_strips = []
    if fingers % 2:
        rect(cell, "diff", x, y, position, y + width)
        position += BREAK
        start = position
        inner, position = advance(position, STRIP)
        right_strips.append(inner)
    else:
        start = x
    right_gate, position = advance(position, length)
    last, position = advance(position, STRIP)
    right_strips.append(last)
    rect(cell, "diff", start, y, position, y + width)
    rect(cell, implant, x - SD_IMPLANT, y - SD_IMPLANT, position + SD_IMPLANT, y + width + SD_IMPLANT)
    for x0, x1 in [left_gate] + gates + [right_gate]:
        rect(cell, "poly", x0, y - ENDCAP, x1, y + width + ENDCAP)
    dummies = [(left_gate, [outer]), (right_gate, right_strips)]
    return strips, gates, dummies


def finger_row(cell, x, y, width, length, groups, implant="nsdm"):
    """Fingers on one or more diffusions, left to right, a break apart.

    Each group lists its nets from left to right, strip, gate, strip, ..., strip.
    Returns the strips and the gates as ((x0, x1), net) from left to right.
    """
    strips, gates = [], []
    position = x
    for group in groups:
        start = position
        for index, net in enumerate(group):
            size = STRIP if index % 2 == 0 else length
            (strips if index % 2 == 0 else gates).append(((snap(position), snap(position + size)), net))
            position += size
        rect(cell, "diff", start, y, position, y + width)
        position += BREAK
    end = position - BREAK
    rect(cell, implant, x - SD_IMPLANT, y - SD_IMPLANT, end + SD_IMPLANT, y + width + SD_IMPLANT)
    for (x0, x1), net in gates:
        rect(cell, "poly", x0, y - ENDCAP, x1, y + width + ENDCAP)
    return strips, gates


def series_row(cell, x, y, width, group, lengths, implant="nsdm"):
    """Gates of their own lengths on one diffusion, left to right.

    group lists the nets as finger_row's groups do, strip, gate, ..., strip,
    and lengths gives each gate's length. Returns the strips and the gates as
    ((x0, x1), net) from left to right.
    """
    if len(group) != 2 * len(lengths) + 1:
        raise ValueError(f"{len(lengths)} lengths for a group of {len(group)} nets")
    strips, gates = [], []
    position = x
    for index, net in enumerate(group):
        size = STRIP if index % 2 == 0 else lengths[index // 2]
        (strips if index % 2 == 0 else gates).append(((snap(position), snap(position + size)), net))
        position += size
    rect(cell, "diff", x, y, position, y + width)
    rect(cell, implant, x - SD_IMPLANT, y - SD_IMPLANT, position + SD_IMPLANT, y + width + SD_IMPLANT)
    for (x0, x1), _ in gates:
        rect(cell, "poly", x0, y - ENDCAP, x1, y + width + ENDCAP)
    return strips, gates

def via(cell, x, y):
    """One via between m1 and m2, centred on (x, y)."""
    half = VIA_PAD / 2
    rect(cell, "m1", x - half, y - half, x + half, y + half)
    rect(cell, "m2", x - half, y - half, x + half, y + half)
    rect(cell, "via", x - VIA[0] / 2, y - VIA[0] / 2, x + VIA[0] / 2, y + VIA[0] / 2)


def contact(cell, name, x, y):
    """One cut of the named layer centred at (x, y), with the least pad of each metal."""
    (size, space), lower, upper, lower_pad, upper_pad = VIAS[name]
    for metal, (width, height) in ((lower, lower_pad), (upper, upper_pad)):
        rect(cell, metal, x - width / 2, y - height / 2, x + width / 2, y + height / 2)
    rect(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def stack(cell, x, y, bottom, top):
    """Cuts from metal bottom up to metal top at one point."""
    metals = ["li", "m1", "m2", "m3", "m4"]
    for name in list(VIAS)[metals.index(bottom):metals.index(top)]:
        contact(cell, name, x, y)


def strip_contacts(cell, x0, x1, y0, y1):
    """Licon column and li on one diffusion strip."""
    cuts(cell, "licon", (x0, y0, x1, y1), LICON, (0.06, 0.06))
    return rect(cell, "li", x0, y0 + 0.025, x1, y1 - 0.025)


def poly_contact(cell, box):
    """Licons on a poly box, with li over them and npc around."""
    x0, y0, x1, y1 = box
    rect(cell, "poly", *box)
    cuts(cell, "licon", box, LICON, (0.05, 0.08))
    rect(cell, "npc", x0 - 0.05, y0 - 0.05, x1 + 0.05, y1 + 0.05)
    rect(cell, "li", *box)


def hipo_strip(cell, x, y, length, width=0.35, metal=True, vertical=False):
    """res_high_po strip along x, or along y if vertical, body length between the two heads.

    x is where the strip starts along its length and y its centre across it.
    Implants (rpm, psdm, npc) are drawn over the whole array by hipo_implants.
    Returns the heads at the start and the end, each as its li box and its m1 box (or None).
    """
    def draw(layer, u0, v0, u1, v1):
        return rect(cell, layer, v0, u0, v1, u1) if vertical else rect(cell, layer, u0, v0, u1, v1)

    body = (x + HEAD, x + HEAD + length)
    top = y + width / 2
    bottom = y - width / 2
    draw("poly", x, bottom, body[1] + HEAD, top)
    draw("polyres", body[0], bottom, body[1], top)
    # slots at the pitch that the kit's model counts, floor(0.5 + (w - 0.33) / 0.36)
    slots = max(1, int(0.5 + (width - 0.33) / 0.36))
    pitch = SLOT[0] + 0.17
    centres = [y + (index - (slots - 1) / 2) * pitch for index in range(slots)]
    heads = []
    for outer, inner in ((x, body[0]), (body[1] + HEAD, body[1])):
        sign = 1 if inner > outer else -1
        for centre in centres:
            draw("licon", outer + sign * 0.08, centre - SLOT[0] / 2, outer + sign * (0.08 + SLOT[1]), centre + SLOT[0] / 2)
        li = draw("li", outer, bottom, inner + sign * 0.06, top)
        m1 = None
        if metal:
            half = (width - 0.1) / 2
            m1 = draw("m1", outer + sign * 0.03, y - half, inner + sign * 0.035, y + half)
            cuts(cell, "mcon", m1, MCON, (0.0, 0.06) if vertical else (0.06, 0.0))
        heads.append((li, m1))
    return heads


def hipo_implants(cell, box):
    """P+ implant, rpm and npc around every strip of a res_high_po array; box is the poly."""
    x0, y0, x1, y1 = box
    rect(cell, "psdm", x0 - RES_PSDM, y0 - RES_PSDM, x1 + RES_PSDM, y1 + RES_PSDM)
    rect(cell, "npc", x0 - RES_NPC, y0 - RES_NPC, x1 + RES_NPC, y1 + RES_NPC)
    rect(cell, "rpm", x0 - RES_RPM, y0 - RES_RPM, x1 + RES_RPM, y1 + RES_RPM)


def ntap(cell, box, trim=0.0):
    """N+ tap strip on li and m1; the n-well is the caller's.

    trim keeps the cuts that far from both ends along the strip, clear of
    the cuts of a strip that it meets.
    """
    x0, y0, x1, y1 = box
    rect(cell, "tap", *box)
    rect(cell, "li", *box)
    rect(cell, "m1", *box)
    along = (trim, 0.0) if x1 - x0 > y1 - y0 else (0.0, trim)
    inner = (x0 + along[0], y0 + along[1], x1 - along[0], y1 - along[1])
    cuts(cell, "licon", inner, LICON, (0.12, 0.12))
    cuts(cell, "mcon", inner, MCON, (0.06, 0.06))
    rect(cell, "nsdm", x0 - TAP_IMPLANT, y0 - TAP_IMPLANT, x1 + TAP_IMPLANT, y1 + TAP_IMPLANT)


def mim(cell, x, y, size):
    """Square cap_mim_m3_1 with its capm at (x, y); returns the top plate's and the bottom plate's boxes."""
    rect(cell, "capm", x, y, x + size, y + size)
    top = (x + MIM_M4_INSET, y + MIM_M4_INSET, x + size - MIM_M4_INSET, y + size - MIM_M4_INSET)
    rect(cell, "m4", *top)
    cuts(cell, "via3", top, VIAS["via3"][0], (0.09, 0.065))
    strip_x = top[2] + MIM_STRIP_GAP
    bottom = rect(cell, "m3", x - MIM_M3_BEYOND, y - MIM_M3_BEYOND, strip_x + MIM_STRIP + 0.02, y + size + MIM_M3_BEYOND)
    strip = rect(cell, "m4", strip_x, bottom[1] + 0.06, strip_x + MIM_STRIP, bottom[3] - 0.06)
    cuts(cell, "via3", strip, VIAS["via3"][0], (0.09, 0.065))
    return top, bottom


def guard_ring(cell, inner, implant="psdm", metal=(True, True, True, True)):
    """Tap ring around inner, contacted to li and strapped in m1.

    metal names the sides (bottom, top, left, right) that carry m1; a side
    without it lets m1 wires cross the ring.
    """
    x0, y0, x1, y1 = inner
    width = RING_WIDTH
    sides = [
        (x0 - width, y0 - width, x1 + width, y0),
        (x0 - width, y1, x1 + width, y1 + width),
        (x0 - width, y0, x0, y1),
        (x1, y0, x1 + width, y1),
    ]
    for side, strapped in zip(sides, metal):
        rect(cell, "tap", *side)
        rect(cell, "li", *side)
        if strapped:
            rect(cell, "m1", *side)
    # side cuts keep clear of the rows of cuts in the corners
    for index, side in enumerate(sides):
        sx0, sy0, sx1, sy1 = side
        if index >= 2:
            sy0, sy1 = sy0 + 0.2, sy1 - 0.2
        cuts(cell, "licon", (sx0, sy0, sx1, sy1), LICON, (0.12, 0.12))
        if metal[index]:
            cuts(cell, "mcon", (sx0, sy0, sx1, sy1), MCON, (0.06, 0.06))
    grown = SD_IMPLANT + width
    rect(cell, implant, x0 - grown, y0 - grown, x1 + grown, y0 + SD_IMPLANT)
    rect(cell, implant, x0 - grown, y1 - SD_IMPLANT, x1 + grown, y1 + grown)
    rect(cell, implant, x0 - grown, y0, x0 + SD_IMPLANT, y1)
    rect(cell, implant, x1 - SD_IMPLANT, y0, x1 + grown, y1)
    return (x0 - width, y0 - width, x1 + width, y1 + width)


def write_cell(name, draw):
    """Draw the named cell and write its GDS to the path on the command line."""
    out = Path(sys.argv[1] if len(sys.argv) > 1 else f"build/gds/{name}.gds")
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    draw(library.new_cell(name))
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)
