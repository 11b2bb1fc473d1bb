import math
from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "polyres": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

SD = 0.29          # source or drain strip between gates
GAP = 0.4          # diffusion to diffusion
TAP = 0.29         # tap strip
TAP_SPACE = 0.34   # diffusion to tap
BAR = 0.72         # gate bar reach past the diffusion
RES_HEAD = 2.08    # res_high_po end to body

METALS = ["li", "met1", "met2", "met3", "met4"]
CUTS = {  # cut, size, pad below, pad above
    "li": ("mcon", 0.17, 0.33, 0.29),
    "met1": ("via1", 0.15, 0.32, 0.32),
    "met2": ("via2", 0.2, 0.37, 0.5),
    "met3": ("via3", 0.2, 0.5, 0.33),
}


class Pen:
    """Draws into one cell through a transformation, so a half can be drawn mirrored."""

    def __init__(self, layout, cell, trans=None):
        self.layout = layout
        self.cell = cell
        self.trans = trans or db.DCplxTrans()

    def mirrored(self):
        return Pen(self.layout, self.cell, self.trans * db.DCplxTrans(db.DTrans.M90))

    def rect(self, layer, x0, y0, x1, y1):
        index = self.layout.layer(*LAYERS[layer])
        box = db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.cell.shapes(index).insert(self.trans * box)

    def text(self, layer, name, x, y):
        index = self.layout.layer(*LABELS[layer])
        point = self.trans * db.DPoint(x, y)
        self.cell.shapes(index).insert(db.DText(name, point.x, point.y))
        self.rect(layer, x - 0.1, y - 0.1, x + 0.1, y + 0.1)

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        """Fills a box with as many centred cuts as fit."""
        pitch = size + space
        nx = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
        ny = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
        sx = x0 + (x1 - x0 - (nx - 1) * pitch - size) / 2
        sy = y0 + (y1 - y0 - (ny - 1) * pitch - size) / 2
        for i in range(nx):
            for j in range(ny):
                x = round(sx + i * pitch, 3)
                y = round(sy + j * pitch, 3)
                self.rect(layer, x, y, x + size, y + size)

    def grid_cuts(self, layer, x0, y0, x1, y1, size, pitch):
        """Cuts along the long side of a strip at multiples of pitch, so that strips of two
        rings laid over each other get the same cuts."""
        along_x = x1 - x0 > y1 - y0
        a0, a1 = (x0, x1) if along_x else (y0, y1)
        across = ((y0 + y1) / 2 if along_x else (x0 + x1) / 2) - size / 2
        for k in range(math.ceil((a0 + size / 2) / pitch - 1e-6), math.floor((a1 - size / 2) / pitch + 1e-6) + 1):
            a = round(k * pitch - size / 2, 3)
            if along_x:
                self.rect(layer, a, across, a + size, across + size)
            else:
                self.rect(layer, across, a, across + size, a + size)

    def wire(self, layer, x0, y0, x1, y1, width):
        half = width / 2
        if y0 == y1:
            self.rect(layer, min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half)
        else:
            self.rect(layer, x0 - half, min(y0, y1) - half, x0 + half, max(y0, y1) + half)

    def via(self, x, y, low, high):
        """Stack of single cuts from metal low up to metal high, centred on x, y."""
        for level in range(METALS.index(low), METALS.index(high)):
            cut, size, pad_low, pad_high = CUTS[METALS[level]]
            for layer, half in ((cut, size / 2), (METALS[level], pad_low / 2), (METALS[level + 1], pad_high / 2)):
                self.rect(layer, x - half, y - half, x + half, y + half)


# DEVICES

def gate_bar(pen, x0, x1, edge, side):
    """Poly strap over the gate ends, contacted up to met2; edge is the diffusion edge."""
    def span(a, b):
        return (edge + a, edge + b) if side > 0 else (edge - b, edge - a)

    b0, b1 = span(0.12, BAR)
    pen.rect("poly", x0, b0, x1, b1)
    pen.rect("npc", x0 - 0.1, b0, x1 + 0.1, b1)
    c0, c1 = span(0.335, 0.505)
    pen.cuts("licon", x0 + 0.08, c0, x1 - 0.08, c1, 0.17, 0.17)
    pen.cuts("mcon", x0 + 0.06, c0, x1 - 0.06, c1, 0.17, 0.19)
    m0, m1 = span(0.22, 0.62)
    pen.rect("li", x0, m0, x1, m1)
    pen.rect("met2", x0, m0, x1, m1)
    n0, n1 = span(0.27, 0.57)
    pen.rect("met1", x0, n0, x1, n1)
    v0, v1 = span(0.345, 0.495)
    pen.cuts("via1", x0 + 0.1, v0, x1 - 0.1, v1, 0.15, 0.17)
    return db.DBox(x0, m0, x1, m1)


def sd_strip(pen, xc, y, w, metal=True):
    pen.cuts("licon", xc - 0.085, y + 0.12, xc + 0.085, y + w - 0.12, 0.17, 0.17)
    pen.rect("li", xc - 0.085, y, xc + 0.085, y + w)
    if metal:
        pen.cuts("mcon", xc - 0.085, y + 0.1, xc + 0.085, y + w - 0.1, 0.17, 0.19)
        pen.rect("met1", xc - 0.13, y, xc + 0.13, y + w)


def mos_row(pen, x, y, kind, w, l, gates, sds):
    """One diffusion with vertical gates. gates: (net, side) a finger, side +1 bar on top,
    -1 below; sds: the net of every strip."""
    pitch = l + SD
    width = len(gates) * pitch + SD
    pen.rect("diff", x, y, x + width, y + w)
    pen.rect("nsdm" if kind == "n" else "psdm", x - 0.125, y - 0.125, x + width + 0.125, y + w + 0.125)
    strips = []
    for i, net in enumerate(sds):
        xc = x + SD / 2 + i * pitch
        sd_strip(pen, xc, y, w)
        strips.append((xc, net))
    for i, (net, side) in enumerate(gates):
        gx = x + SD + i * pitch
        pen.rect("poly", gx, y - (BAR if side < 0 else 0.13), gx + l, y + w + (BAR if side > 0 else 0.13))
    bars = []
    i = 0
    while i < len(gates):
        j = i
        while j + 1 < len(gates) and gates[j + 1] == gates[i]:
            j += 1
        net, side = gates[i]
        x0, x1 = x + SD + i * pitch, x + SD + j * pitch + l
        bars.append((net, gate_bar(pen, x0, x1, y + w if side > 0 else y, side)))
        i = j + 1
    return {"box": db.DBox(x, y, x + width, y + w), "bars": bars, "strips": strips}


def dummy(pen, x, y, kind, w, l, reach):
    """Single finger with gate and both strips on li, strapped out to the tap at x = reach."""
    width = 2 * SD + l
    pen.rect("diff", x, y, x + width, y + w)
    pen.rect("nsdm" if kind == "n" else "psdm", x - 0.125, y - 0.125, x + width + 0.125, y + w + 0.125)
    pen.rect("poly", x + SD, y - 0.13, x + SD + l, y + w + 0.54)
    pen.rect("npc", x + SD - 0.1, y + w + 0.12, x + SD + l + 0.1, y + w + 0.54)
    pen.cuts("licon", x + SD, y + w + 0.245, x + SD + l, y + w + 0.415, 0.17, 0.17)
    for xc in (x + SD / 2, x + width - SD / 2):
        sd_strip(pen, xc, y, w, metal=False)
        pen.rect("li", xc - 0.085, y, xc + 0.085, y + w + 0.5)
    pen.rect("li", min(x, reach), y + w + 0.16, max(x + width, reach), y + w + 0.5)


def tap_ring(pen, x0, y0, x1, y1, kind):
    """Substrate (kind n) or n-well (kind p) tap around a box, on li and met1."""
    t = TAP
    strips = ((x0 - t, y0 - t, x1 + t, y0), (x0 - t, y1, x1 + t, y1 + t), (x0 - t, y0, x0, y1), (x1, y0, x1 + t, y1))
    implant = "psdm" if kind == "n" else "nsdm"
    for bx0, by0, bx1, by1 in strips:
        pen.rect("tap", bx0, by0, bx1, by1)
        pen.rect(implant, bx0 - 0.125, by0 - 0.125, bx1 + 0.125, by1 + 0.125)
        pen.rect("li", bx0, by0, bx1, by1)
        pen.rect("met1", bx0, by0, bx1, by1)
        horizontal = bx1 - bx0 > by1 - by0
        inset = (0.2, 0) if horizontal else (0, 0.2)
        pen.grid_cuts("licon", bx0 + inset[0], by0 + inset[1], bx1 - inset[0], by1 - inset[1], 0.17, 0.34)
        pen.grid_cuts("mcon", bx0 + inset[0], by0 + inset[1], bx1 - inset[0], by1 - inset[1], 0.17, 0.36)
    if kind == "p":
        pen.rect("nwell", x0 - t - 0.18, y0 - t - 0.18, x1 + t + 0.18, y1 + t + 0.18)
    return db.DBox(x0 - t, y0 - t, x1 + t, y1 + t)


def group(pen, x, y, kind, w, l, islands, body, dummies=True):
    """Islands side by side inside one tap ring, with a shorted dummy at each end unless told
    otherwise. Strips on the body net run in met1 to the ring on the side without gate bars.
    Returns the ring's outer box and the rows."""
    sides = {side for gates, sds in islands for net, side in gates}
    dummy_width = 2 * SD + l if dummies else -GAP
    rows = []
    xs = x + dummy_width + GAP
    for gates, sds in islands:
        rows.append(mos_row(pen, xs, y, kind, w, l, gates, sds))
        xs = rows[-1]["box"].right + GAP
    bottom = y - (BAR + 0.25 if -1 in sides else TAP_SPACE)
    top = y + w + (BAR + 0.25 if 1 in sides or dummies else TAP_SPACE)
    end = xs + dummy_width if dummies else xs - GAP
    inner = db.DBox(x - TAP_SPACE, bottom, end + TAP_SPACE, top)
    pen.rect("nsdm" if kind == "n" else "psdm", x - 0.125, y - 0.125, inner.right - TAP_SPACE + 0.125, y + w + 0.125)
    if dummies:
        dummy(pen, x, y, kind, w, l, inner.left)
        dummy(pen, xs, y, kind, w, l, inner.right)
    for row in rows:
        for xc, net in row["strips"]:
            if net == body:
                y0, y1 = (inner.bottom, y) if 1 in sides else (y + w, inner.top)
                pen.rect("met1", xc - 0.13, y0, xc + 0.13, y1)
    ring = tap_ring(pen, inner.left, inner.bottom, inner.right, inner.top, kind)
    return ring, rows


def rail(pen, rows, net, yc, width, x0=None, x1=None):
    """met2 rail over one or more rows, with via1 down to every strip of its net."""
    x0 = rows[0]["box"].left - 0.1 if x0 is None else x0
    x1 = rows[-1]["box"].right + 0.1 if x1 is None else x1
    pen.rect("met2", x0, yc - width / 2, x1, yc + width / 2)
    for row in rows:
        for xc, strip_net in row["strips"]:
            if strip_net == net:
                pen.cuts("via1", xc - 0.075, yc - width / 2 + 0.075, xc + 0.075, yc + width / 2 - 0.075, 0.15, 0.17)


def res_unit(pen, x, y, w, l, horizontal=False):
    """res_high_po from (x, y) along y, or along x; returns the met1 boxes of both heads.
    The body is drawn at the full schematic length: with these heads Magic extracts exactly
    the drawn poly.res length, and a body drawn 0.16 um short fails the match."""
    length = l + 2 * RES_HEAD

    def box(a0, b0, a1, b1):  # a across the body, b along it
        return (x + b0, y + a0, x + b1, y + a1) if horizontal else (x + a0, y + b0, x + a1, y + b1)

    pen.rect("poly", *box(0, 0, w, length))
    pen.rect("polyres", *box(0, RES_HEAD, w, RES_HEAD + l))
    pen.rect("rpm", *box(-0.2, -0.2, w + 0.2, length + 0.2))
    pen.rect("psdm", *box(-0.11, -0.11, w + 0.11, length + 0.11))
    pen.rect("npc", *box(-0.095, -0.095, w + 0.095, length + 0.095))
    heads = []
    for b0 in (0, length - RES_HEAD - 0.08):
        a = 0.265
        while a + 0.19 <= w - 0.265 + 1e-6:
            pen.rect("licon", *box(a, b0 + 0.08, a + 0.19, b0 + 2.08))
            a += 0.71
        pen.rect("li", *box(0, b0, w, b0 + 2.16))
        pen.rect("met1", *box(0.02, b0 + 0.06, w - 0.02, b0 + 2.1))
        pen.cuts("mcon", *box(0.1, b0 + 0.1, w - 0.1, b0 + 2.06), 0.17, 0.19)
        heads.append(db.DBox(*box(0.02, b0 + 0.06, w - 0.02, b0 + 2.1)))
    return heads


def mim(pen, x, y, size):
    """cap_mim_m3_1 of size by size at (x, y): met3 bottom plate, met4 top plate."""
    pen.rect("capm", x, y, x + size, y + size)
    pen.rect("met3", x - 0.2, y - 0.2, x + size + 0.2, y + size + 0.2)
    pen.rect("met4", x + 0.2, y + 0.2, x + size - 0.2, y + size - 0.2)
    pen.cuts("via3", x + 0.35, y + 0.35, x + size - 0.35, y + size - 0.35, 0.2, 0.6)
    return db.DBox(x + 0.2, y + 0.2, x + size - 0.2, y + size - 0.2)


# PLACEMENT
# Coordinates in um with the mirror line at x = 0; each half is drawn by the same code, the n
# half through a mirrored pen.

WIDTH = 160.0
VSS_TOP = 4.0         # vss rail from y = 0
VDD_BOTTOM = 100.0    # vdd rail up to VDD_BOTTOM + 4
STRAP = 0.5           # met3 strap width
LINE = 0.4            # met2 line width

# lower band
LOW_Y = 37.0
SENSE_X = -32.2       # ring edges, left half
TAIL2_X = -40.0
KICK_X = -21.3
SINK_X = -80.0
# middle band
TAIL_Y = 51.0
KICK_UP_Y = VDD_BOTTOM - TAP - BAR - 0.25 - 0.42
PULL_X, PULL_Y = -16.9, 66.0
MIM_X, MIM_Y, MIM_SIZE = -79.6, 52.5, 27.0
RZ_X, RZ_Y = -47.0, 70.0
# bottom band
RES_X, RES_Y, RES_PITCH = -22.58, 6.0, 3.45
# vertical straps, left half
X_OUT, X_SINK_TIES = -79.0, (-70.0, -50.0)
X_TAIL2_TIE, X_SRC1, X_SRC2, X_VDD_REF = -36.0, -27.0, -28.2, -24.3
X_KICK_TIE, X_KICK = -16.6, -13.5
X_TAIL_TIE, X_O1, X_KICK_GATE, X_TAIL, X_SP, X_NBIAS = -9.5, -8.6, -6.3, -4.8, -3.0, -1.2


def strap(pen, x, y0, y1, vias=()):
    """Vertical met3 from y0 to y1, with a via2 down to met2 at each y in vias."""
    pen.wire("met3", x, y0, x, y1, STRAP)
    for y in vias:
        pen.via(x, y, "met2", "met3")


def line(pen, y, x0, x1, width=LINE):
    pen.wire("met2", x0, y, x1, y, width)


def group_at(pen, left, y, kind, w, l, islands, body, dummies=True):
    """group() placed by the left edge of its ring."""
    return group(pen, left + TAP + TAP_SPACE, y, kind, w, l, islands, body, dummies)


def group_centred(pen, y, kind, w, l, islands, body, dummies=True):
    """group() centred on the mirror line."""
    fingers = sum(len(gates) for gates, sds in islands)
    width = fingers * (l + SD) + len(islands) * (SD + GAP) - GAP
    if dummies:
        width += 2 * (2 * SD + l + GAP)
    return group(pen, -width / 2, y, kind, w, l, islands, body, dummies)


def tie(pen, x, y):
    """vss strap from a substrate tap strip at height y down to the rail."""
    strap(pen, x, VSS_TOP / 2, y, vias=(VSS_TOP / 2,))
    pen.via(x, y, "met1", "met3")


def centre(box):
    return box.center().x, box.center().y


def output_half(pen, side):
    """Output stage, Cc and Rz, and the half of the CMFB and start-up on one side."""
    o1, out, sen, src1, src2 = ("o1" + side, "out" + side, "sen" + side, "src" + side + "1", "src" + side + "2")

    # output PMOS at the outer edge of the top band, gates toward the middle
    drive_y = VDD_BOTTOM - TAP - BAR - 0.25 - 10
    ring, rows = group_at(pen, -WIDTH / 2, drive_y, "p", 10, 0.35,
                          [([(o1, -1)] * 25, ["vdd" if i % 2 == 0 else out for i in range(26)])], "vdd")
    rail(pen, rows, out, drive_y + 3.0, 2.0, x0=X_OUT - 0.6)
    o1_bar = rows[0]["bars"][0][1]
    o1_y = o1_bar.center().y
    line(pen, o1_y, o1_bar.left, X_O1)

    # output sink at the outer edge of the lower band
    ring, rows = group_at(pen, SINK_X, LOW_Y, "n", 10, 1,
                          [([("nbias", 1)] * 25, ["vss" if i % 2 == 0 else out for i in range(26)])], "vss")
    rail(pen, rows, out, LOW_Y + 2.5, 1.5, x0=X_OUT - 0.6)
    nbias_bar = rows[0]["bars"][0][1]
    for x in X_SINK_TIES:
        tie(pen, x, ring.bottom + TAP / 2)
    strap(pen, X_OUT, LOW_Y + 2.5, drive_y + 3.0, vias=(LOW_Y + 2.5, drive_y + 3.0))
    pen.text("met3", out, X_OUT, LOW_Y + 8)

    # Cc with its bottom plate on the output strap, Rz between the top plate and o1
    top = mim(pen, MIM_X, MIM_Y, MIM_SIZE)
    heads = res_unit(pen, RZ_X, RZ_Y, 2.85, 4.9)
    (rz_x, zero_y), (rz_x, in_y) = centre(heads[0]), centre(heads[1])
    pen.via(rz_x, zero_y, "met1", "met4")
    pen.wire("met4", top.right - 0.5, zero_y, rz_x, zero_y, 1.0)
    pen.via(rz_x, in_y, "met1", "met2")
    strap(pen, rz_x, in_y, o1_y, vias=(in_y, o1_y))

    # CMFB tails, one finger each about a shared vss strip
    ring, tail_rows = group_at(pen, TAIL2_X, LOW_Y, "n", 10, 1,
                               [([("nbias", 1)] * 2, [src1, "vss", src2])], "vss")
    tie(pen, X_TAIL2_TIE, ring.bottom + TAP / 2)

    # sense device split about its vocm reference, A BB A
    sense = [(sen, 1)]
    ring, rows = group_at(pen, SENSE_X, LOW_Y, "n", 5, 0.5,
                          [(sense, ["cmfb", src1]), ([("vocm", 1)] * 2, ["vdd", src2, "vdd"]),
                           (sense, [src1, "cmfb"])], "vss")
    both = tail_rows + rows
    src1_y, src2_y, cmfb_y, vdd_y = LOW_Y + 1.7, LOW_Y + 2.7, LOW_Y + 0.7, LOW_Y + 3.7
    rail(pen, both, src1, src1_y, LINE)
    rail(pen, both, src2, src2_y, LINE)
    rail(pen, rows, "cmfb", cmfb_y, LINE, x1=0)
    rail(pen, rows, "vdd", vdd_y, LINE, x1=X_VDD_REF + 0.3)
    strap(pen, X_VDD_REF, vdd_y, VDD_BOTTOM + 2, vias=(vdd_y, VDD_BOTTOM + 2))
    bars = [bar for net, bar in rows[0]["bars"] + rows[2]["bars"]]
    vocm_bar = rows[1]["bars"][0][1]
    sense_y, vocm_y = LOW_Y + 7.7, LOW_Y + 9.5
    for x, y in [centre(bar) for bar in bars]:
        strap(pen, x, y, sense_y, vias=(y, sense_y))
    x, y = centre(vocm_bar)
    strap(pen, x, y, vocm_y, vias=(y, vocm_y))
    line(pen, vocm_y, x, 0)

    # start-up pull-down on the sensed output
    ring, rows = group_at(pen, KICK_X, LOW_Y, "n", 6, 0.5, [([(sen, 1)], ["kick", "vss"])], "vss")
    x, y = centre(rows[0]["bars"][0][1])
    strap(pen, x, y, sense_y, vias=(y, sense_y))
    line(pen, sense_y, bars[0].center().x, x)
    pen.text("met2", sen, (bars[1].center().x + x) / 2, sense_y)
    kick_y = LOW_Y + 3.0
    rail(pen, rows, "kick", kick_y, LINE, x1=0)
    tie(pen, X_KICK_TIE, ring.bottom + TAP / 2)

    # nbias line over every mirror bar of the lower band
    line(pen, nbias_bar.center().y, nbias_bar.left, 0)

    # start-up pull-down on o1, in the middle band beside the pair
    ring, rows = group_at(pen, PULL_X, PULL_Y, "n", 0.42, 1, [([("kick", 1)], ["vss", o1])], "vss")
    pull_bar = rows[0]["bars"][0][1]
    rail(pen, rows, o1, PULL_Y + 0.21, 0.3, x1=X_O1)
    strap(pen, X_KICK, kick_y, KICK_UP_Y + 0.21, vias=(kick_y, pull_bar.center().y, KICK_UP_Y + 0.21))
    pull_ring = ring

    # tail ties and bias through the lower and bottom bands
    tie(pen, X_TAIL_TIE, TAIL_Y - TAP_SPACE - TAP / 2)
    tail_bar_y = TAIL_Y + 10 + 0.42
    strap(pen, X_NBIAS, nbias_bar.center().y, tail_bar_y, vias=(nbias_bar.center().y, tail_bar_y))
    return o1_y, pull_ring


def resistors(pen):
    """Degeneration units along x, stacked with a dummy at each end: p1 p2 p3 n3 n2 n1."""
    units = []
    for i in range(8):
        units.append(res_unit(pen, RES_X, RES_Y + i * RES_PITCH, 2.85, 41, horizontal=True))

    # One rpm over the whole stack, because the units' own rpm would stand closer than the
    # 0.84 um rpm spacing.
    pen.rect("rpm", RES_X - 0.2, RES_Y - 0.2, -RES_X + 0.2, RES_Y + 7 * RES_PITCH + 2.85 + 0.2)

    # dummies to vss
    for head in units[0]:
        pen.rect("met1", head.left, 0, head.right, head.bottom + 0.1)
    top_y = units[7][0].center().y
    for head in units[7]:
        pen.via(head.center().x, top_y, "met1", "met2")
    line(pen, top_y, units[7][0].center().x, units[7][1].center().x, 1.0)
    strap(pen, 0, VSS_TOP / 2, top_y, vias=(VSS_TOP / 2, top_y))

    # series links between neighbouring heads
    for lower, end in ((1, 1), (2, 0), (4, 1), (5, 0)):
        a, b = units[lower][end], units[lower + 1][end]
        pen.rect("met1", a.left, a.top - 0.1, a.right, b.bottom + 0.1)

    # chain ends out to the sense groups, both on their own side
    for pen_side, (first, last) in ((pen, (units[1][0], units[3][1])),
                                    (pen.mirrored(), (units[6][1], units[4][0]))):
        first_x = first.center().x if pen_side is pen else -first.center().x
        last_x = last.center().x if pen_side is pen else -last.center().x
        pen_side.via(first_x, first.center().y, "met1", "met2")
        line(pen_side, first.center().y, first_x, X_SRC1)
        strap(pen_side, X_SRC1, first.center().y, LOW_Y + 1.7, vias=(first.center().y, LOW_Y + 1.7))
        pen_side.via(last_x, last.center().y, "met1", "met2")
        line(pen_side, last.center().y, last_x, X_SRC2, 1.0)
        strap(pen_side, X_SRC2, last.center().y, LOW_Y + 2.7, vias=(last.center().y, LOW_Y + 2.7))


def core():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("core")
    pen = Pen(layout, cell)

    # RAILS
    for layer in ("met1", "met2"):
        pen.rect(layer, -WIDTH / 2, 0, WIDTH / 2, VSS_TOP)
        pen.rect(layer, -WIDTH / 2, VDD_BOTTOM, WIDTH / 2, VDD_BOTTOM + 4)
    for y in (0, VDD_BOTTOM):
        pen.cuts("via1", -WIDTH / 2 + 0.3, y + 0.3, WIDTH / 2 - 0.3, y + 3.7, 0.15, 0.85)
    pen.text("met2", "vss", 0, VSS_TOP / 2)
    pen.text("met2", "vdd", 0, VDD_BOTTOM + 2)

    # HALVES
    o1_y, pull_ring = output_half(pen, "p")
    output_half(pen.mirrored(), "n")
    resistors(pen)

    # INPUT PAIR AND TAIL
    # Both rows carry sp bars on top and sn bars below; row 1 is row 2 turned by 180 degrees
    # with p and n swapped, so the pair is common-centroid and o1p, o1n, sp, sn see equal wiring.
    ring, rows = group_centred(pen, TAIL_Y, "n", 10, 1,
                               [([("nbias", 1)] * 12, ["vss" if i % 2 == 0 else "tail" for i in range(13)])], "vss")
    tail_y = TAIL_Y + 6.0
    rail(pen, rows, "tail", tail_y, 1.0)
    a, b = ("sp", 1), ("sn", -1)
    pair = [([b, b, a, a, a, a, b, b], ["tail", "o1n", "tail", "o1p", "tail", "o1p", "tail", "o1n", "tail"]),
            ([a, a, b, b, b, b, a, a], ["tail", "o1p", "tail", "o1n", "tail", "o1n", "tail", "o1p", "tail"])]
    tail_vias = [tail_y]
    bar_y = {"sp": set(), "sn": set()}
    rings = []
    for gates, sds in pair:
        y = ring.top + BAR + 0.25                   # rings share their tap strips
        ring, rows = group_centred(pen, y, "n", 6.25, 1, [(gates, sds)], "vss")
        rings.append(ring)
        rail(pen, rows, "o1p", y + 5.25, 0.6, x0=X_O1)
        rail(pen, rows, "tail", y + 3.125, 0.6)
        rail(pen, rows, "o1n", y + 1.0, 0.6, x1=-X_O1)
        pen.via(X_O1, y + 5.25, "met2", "met3")
        pen.via(-X_O1, y + 1.0, "met2", "met3")
        tail_vias.append(y + 3.125)
        bars = rows[0]["bars"]
        for net, bar in bars:
            line(pen, bar.center().y, bars[0][1].left, bars[-1][1].right)
            bar_y[net].add(bar.center().y)
    for x in (X_TAIL, -X_TAIL):
        strap(pen, x, tail_y, max(tail_vias), vias=tail_vias)
    sp_y, sn_y = sorted(bar_y["sp"]), sorted(bar_y["sn"])
    strap(pen, X_SP, sp_y[0], sp_y[-1], vias=sp_y)
    strap(pen, -X_SP, sn_y[0], sn_y[-1], vias=sn_y)
    pen.text("met3", "sp", X_SP, (sp_y[0] + sp_y[-1]) / 2)
    pen.text("met3", "sn", -X_SP, (sn_y[0] + sn_y[-1]) / 2)
    pair_top = ring.top

    # pull-down rings tie to the pair's ring
    bridge_y = pull_ring.bottom + 0.25
    for side in (pen, pen.mirrored()):
        line(side, bridge_y, pull_ring.right - TAP / 2, rings[0].left + TAP / 2, 0.32)
        side.via(pull_ring.right - TAP / 2, bridge_y, "met1", "met2")
        side.via(rings[0].left + TAP / 2, bridge_y, "met1", "met2")

    # LOADS AND START-UP PMOS
    # Loads and diode in drain-sharing finger pairs, p n p diode n p n, so the n half mirrors the p half.
    kick_ring, rows = group_centred(pen, KICK_UP_Y, "p", 0.42, 20,
                                    [([("vss", 1)] * 2, ["kick", "kick_mid", "vdd"])], "vdd", dummies=False)
    rail(pen, rows, "kick", KICK_UP_Y + 0.21, 0.3)
    kick_gate_y = rows[0]["bars"][0][1].center().y
    load_y = kick_ring.bottom - BAR - 0.25 - 2
    pairs = ["o1p", "o1n", "o1p", "cmfb", "o1n", "o1p", "o1n"]
    ring, rows = group_centred(pen, load_y, "p", 2, 0.5,
                               [([("cmfb", -1)] * 14, ["vdd"] + [s for net in pairs for s in (net, "vdd")])], "vdd")
    rail(pen, rows, "o1p", load_y + 0.5, 0.3, x0=X_O1 - 0.3)
    rail(pen, rows, "o1n", load_y + 1.0, 0.3, x1=-X_O1 + 0.3)
    rail(pen, rows, "cmfb", load_y + 1.5, 0.3)
    load_bar_y = rows[0]["bars"][0][1].center().y
    strap(pen, X_O1, PULL_Y + 0.21, load_y + 0.5, vias=(PULL_Y + 0.21, o1_y, load_y + 0.5))
    strap(pen, -X_O1, rings[0].bottom + TAP + BAR + 1.25, load_y + 1.0, vias=(PULL_Y + 0.21, o1_y, load_y + 1.0))
    strap(pen, 0, LOW_Y + 0.7, load_y + 1.5, vias=(LOW_Y + 0.7, load_bar_y, load_y + 1.5))
    for x in (X_KICK_GATE, -X_KICK_GATE):
        strap(pen, x, pair_top - TAP / 2, kick_gate_y, vias=(kick_gate_y,))
        pen.via(x, pair_top - TAP / 2, "met1", "met3")

    # LABELS
    pen.text("met2", "vocm", 0, LOW_Y + 9.5)
    pen.text("met2", "nbias", -30.0, LOW_Y + 10.42)
    return layout


if __name__ == "__main__":
    out = Path("build/layout/core.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    core().write(str(out))
