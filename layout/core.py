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
        if i > 0 and gates[i - 1][1] == side:
            # one npc across the gap to the neighbouring bar, which stands closer than npc spacing
            b = bars[-1][1]
            pen.rect("npc", x0 - SD, min(b.bottom, b.top) - 0.1, x0, max(b.bottom, b.top) + 0.1)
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


def tap_strip(pen, x0, y0, x1, y1, kind):
    """One strip of substrate (kind n) or n-well (kind p) tap, on li and met1, with its contacts
    on the fixed grid and kept 0.2 um from its ends."""
    pen.rect("tap", x0, y0, x1, y1)
    implant = "psdm" if kind == "n" else "nsdm"
    pen.rect(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    pen.rect("li", x0, y0, x1, y1)
    pen.rect("met1", x0, y0, x1, y1)
    horizontal = x1 - x0 > y1 - y0
    inset = (0.2, 0) if horizontal else (0, 0.2)
    pen.grid_cuts("licon", x0 + inset[0], y0 + inset[1], x1 - inset[0], y1 - inset[1], 0.17, 0.34)
    pen.grid_cuts("mcon", x0 + inset[0], y0 + inset[1], x1 - inset[0], y1 - inset[1], 0.17, 0.36)


def tap_ring(pen, x0, y0, x1, y1, kind):
    """Substrate (kind n) or n-well (kind p) tap around a box, on li and met1."""
    t = TAP
    strips = ((x0 - t, y0 - t, x1 + t, y0), (x0 - t, y1, x1 + t, y1 + t), (x0 - t, y0, x0, y1), (x1, y0, x1 + t, y1))
    for strip in strips:
        tap_strip(pen, *strip, kind)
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


def sink_rows(pen, left, y, rows, straps, rail_from):
    """Rows of fingers FINGER wide at L = 1 sharing one drain net and one source net, stacked in
    one substrate tap ring whose left edge is at x = left, with a shorted dummy at each end of every
    row. rows gives the gate net of every finger; a shorter row is centred. Each row's drains go to
    a met2 rail from x = rail_from, and each gate bar drops through a met3 jumper to its net's met2
    line over the row, which runs to x = straps[net]. Returns the ring, the rail heights and the
    line heights by net."""
    l = 1.0
    pitch = l + SD
    widest = max(len(gates) for gates in rows)
    dummy_width = 2 * SD + l
    inner_left = left + TAP
    start = inner_left + TAP_SPACE + dummy_width + GAP
    inner_right = start + widest * pitch + SD + GAP + dummy_width + TAP_SPACE
    top = y + (len(rows) - 1) * ROW_PITCH + FINGER + BAR + 0.25
    rails, lines = [], {}
    for index, gates in enumerate(rows):
        row_y = y + index * ROW_PITCH
        x = start + (widest - len(gates)) * pitch / 2
        sds = ["vss" if i % 2 == 0 else "out" for i in range(len(gates) + 1)]
        row = mos_row(pen, x, row_y, "n", FINGER, l, [(net, 1) for net in gates], sds)
        right = row["box"].right
        dummy(pen, x - GAP - dummy_width, row_y, "n", FINGER, l, inner_left)
        dummy(pen, right + GAP, row_y, "n", FINGER, l, inner_right)
        pen.rect("nsdm", x - GAP - dummy_width - 0.125, row_y - 0.125, right + GAP + dummy_width + 0.125,
                 row_y + FINGER + 0.125)
        for xc, net in row["strips"]:
            if net == "vss":
                pen.rect("met1", xc - 0.13, row_y - TAP_SPACE, xc + 0.13, row_y)
        rails.append(row_y + RAIL_OFFSET)
        rail(pen, [row], "out", rails[-1], 1.0, x0=rail_from)

        first = {}
        for net, bar in row["bars"]:
            bar_x, bar_y = centre(bar)
            line_y = row_y + LINE_OFFSET[net]
            strap(pen, bar_x, line_y, bar_y, vias=(line_y, bar_y))
            first.setdefault(net, bar_x)
        for net, x0 in first.items():
            line_y = row_y + LINE_OFFSET[net]
            line(pen, line_y, x0, straps[net])
            lines.setdefault(net, []).append(line_y)

        if index < len(rows) - 1:
            strip_y = row_y + FINGER + BAR + 0.25
            tap_strip(pen, inner_left, strip_y, inner_right, strip_y + TAP, "n")
    ring = tap_ring(pen, inner_left, y - TAP_SPACE, inner_right, top, "n")
    return ring, rails, lines


def trim_bit(pen, x, y, bit):
    """Gate drive of one unit with its lower left corner at (x, y): inverter, pull-down and
    transmission gate at L = 0.15, NMOS below and PMOS above as in a standard cell, so that the
    inverter and the pull-down share gate columns with a PMOS. Each pass device is four fingers of
    1 um, the PMOS on the pull-down's column and the NMOS joined under its diffusion, with its head
    at its far end. The top bit swaps the gates of the pull-down and the pass devices. The taps,
    implants and n-well are drawn with the row of cells. Returns the trim contact, the gate's tap
    and the nbias tap."""
    def box(layer, x0, y0, x1, y1):
        pen.rect(layer, round(x + x0, 3), round(y + y0, 3), round(x + x1, 3), round(y + y1, 3))

    def contacts(layer, xc, y0, y1):
        pen.cuts(layer, round(x + xc - 0.085, 3), round(y + y0, 3), round(x + xc + 0.085, 3), round(y + y1, 3),
                 0.17, 0.17)

    # diffusions: inverter and pull-down NMOS on one, pass NMOS, inverter PMOS, pass PMOS
    for x0, y0, x1, y1 in ((0, 0.63, 1.74, 1.05), (2.33, 0.63, 4.38, 1.63), (0, 2.24, 0.73, 3.08), (1.01, 2.24, 3.06, 3.24)):
        box("diff", x0, y0, x1, y1)
    pass_n = (2.475, 2.915, 3.355, 3.795, 4.235)   # gate, nbias, gate, nbias, gate
    pass_p = (1.155, 1.595, 2.035, 2.475, 2.915)   # nbias, gate, nbias, gate, nbias
    for xc, y0, y1 in ((0.145, 0.63, 1.05), (0.87, 0.63, 1.05), (1.595, 0.63, 1.05), (0.145, 2.24, 3.08), (0.585, 2.24, 3.08)):
        contacts("licon", xc, y0 + 0.12, y1 - 0.12)
    for xc in pass_n:
        contacts("licon", xc, 0.75, 1.51)
    for xc in pass_p:
        contacts("licon", xc, 2.36, 3.12)

    # gate columns: inverter, pull-down with the pass PMOS, pass NMOS; heads in the gap
    box("poly", 0.29, 0.5, 0.44, 3.21)
    box("poly", 0.29, 1.78, 0.75, 2.05)
    box("poly", 1.3, 0.5, 1.45, 3.52)
    box("poly", 1.0, 1.78, 1.45, 2.05)
    for gx in (1.74, 2.18, 2.62):
        box("poly", gx, 2.11, gx + 0.15, 3.52)
    box("poly", 1.3, 3.37, 2.77, 3.52)
    for gx in (2.62, 3.06, 3.5):
        box("poly", gx, 0.35, gx + 0.15, 1.76)
    box("poly", 3.94, 0.35, 4.09, 2.05)
    box("poly", 2.62, 0.35, 4.09, 0.5)
    box("poly", 3.94, 1.78, 4.27, 2.05)
    box("npc", 0.4, 1.73, 4.29, 2.1)
    heads = (0.585, 1.165, 4.105)
    for xc in heads:
        contacts("licon", xc, 1.83, 2.0)
        contacts("mcon", xc, 1.83, 2.0)
    box("li", 0.41, 1.83, 0.76, 2.0)
    box("li", 1.0, 1.83, 1.34, 2.0)
    box("li", 3.94, 1.83, 4.27, 2.0)

    # local interconnect: inverter output, vss, vdd, unit gate, and the pass strips, of which
    # one gate pair and one nbias pair cross the gap
    box("li", 0.06, 0.63, 0.23, 3.08)
    box("li", 0.785, 0, 0.955, 1.05)
    box("li", 0.5, 2.24, 0.67, 3.87)
    box("li", 1.51, 0.63, 1.68, 3.24)
    for xc in pass_n:
        box("li", xc - 0.085, 0.63, xc + 0.085, 1.63)
    for xc in pass_p:
        box("li", xc - 0.085, 2.24, xc + 0.085, 3.24)
    for xc in (2.475, 2.915):
        box("li", xc - 0.085, 1.63, xc + 0.085, 2.24)

    # pass strips on met1: PMOS sources, PMOS drains, NMOS drains, NMOS sources
    for strips, yc in (((1.155, 2.035, 2.915), 2.49), ((1.595, 2.475), 3.04), ((2.475, 3.355, 4.235), 0.84),
                       ((2.915, 3.795), 1.35)):
        for xc in strips:
            contacts("mcon", xc, yc - 0.085, yc + 0.085)
        box("met1", strips[0] - 0.145, yc - 0.145, strips[-1] + 0.145, yc + 0.145)

    # inverter output on met1 to the head of the pull-down column, or on the top bit over met2 to
    # the pass NMOS's head
    contacts("mcon", 0.145, 1.215, 1.385)
    if bit == 2:
        box("met1", 0, 1.155, 2.25, 1.445)
        box("met1", 1.95, 1.155, 2.25, 2.075)
        for xc in (2.1, heads[2]):
            box("met1", xc - 0.16, 1.755, xc + 0.16, 2.075)
            box("via1", xc - 0.075, 1.84, xc + 0.075, 1.99)
        box("met2", 1.94, 1.73, heads[2] + 0.16, 2.1)
    else:
        box("met1", 0, 1.155, heads[1] + 0.115, 1.445)
        box("met1", heads[1] - 0.115, 1.155, heads[1] + 0.115, 2.06)

    # trim on met2 between its two heads
    trim_heads = (heads[0], heads[1]) if bit == 2 else (heads[0], heads[2])
    for xc in trim_heads:
        box("met1", xc - 0.16, 1.755, xc + 0.16, 2.075)
        box("via1", xc - 0.075, 1.84, xc + 0.075, 1.99)
    box("met2", trim_heads[0] - 0.16, 1.73, trim_heads[1] + 0.16, 2.1)

    # unit gate and pass sources up to met3
    for xc, yc in ((1.595, 3.04), (3.795, 1.35)):
        pen.via(round(x + xc, 3), round(y + yc, 3), "met1", "met3")
    return {"trim": (x + heads[0], y + 1.915), "gate": (x + 1.595, y + 3.04), "nbias": (x + 3.795, (y + 1.35,))}


def trim_switches(pen, x, y, tap_from, vdd_x):
    """The three gate drives of one half side by side from (x, y) on a substrate tap that continues
    a ring's top strip from x = tap_from, under an n-well tap that the vdd strap at x = vdd_x
    crosses. Returns the points of trim_bit for each bit."""
    points = [trim_bit(pen, x + bit * TRIM_PITCH, y, bit) for bit in range(3)]
    right = x + 2 * TRIM_PITCH + 4.38
    tap_strip(pen, tap_from, y, right + 0.3, y + TAP, "n")
    tap_strip(pen, x - 0.3, y + 3.58, right + 0.3, y + 3.58 + TAP, "p")
    pen.rect("nsdm", x - 0.125, y + 0.505, right + 0.125, y + 1.755)
    pen.rect("psdm", x - 0.125, y + 2.115, x + 2 * TRIM_PITCH + 3.185, y + 3.365)
    pen.rect("nwell", x - 0.48, y + 2.0, right + 0.48, y + 4.05)
    pen.via(vdd_x, y + 3.58 + TAP / 2, "met1", "met3")
    return points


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
        a = 0.265 if w > 0.72 else (w - 0.19) / 2   # a narrow body takes one column
        while a + 0.19 <= w - min(a, 0.265) + 1e-6:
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
SINK_X = -80.0
TAIL2_X = -41.4       # ring edge of the CMFB tail; the groups to its right follow in order
SENSE_LINE_Y = 48.5   # senp to the start-up gate
SENSE_TOP_Y = 57.8    # senp from the divider over the sink
X_SENSE_DROP = -45.1
BUS_Y = 34.0          # vss bus under the lower band
# lower-band lines, each across its groups toward the centre
SRC_Y, CMFB_Y, DRAIN_Y, KICK_Y, REF_DRAIN_Y = 39.0, 38.2, 41.0, 42.0, 44.0
# middle band
TAIL_Y = 51.0
KICK_UP_Y = VDD_BOTTOM - TAP - BAR - 0.25 - 0.42
PULL_X, PULL_Y = -16.9, 66.0
MIM_X, MIM_Y, MIM_SIZE = -79.6, 60.7, 27.0   # capm 1.34 um above the sink's upper gate jumpers
RZ_X, RZ_Y = -47.0, 70.0
# bottom band: divider units and their MIM units
DIV_X, DIV_Y, DIV_PITCH, DIV_L = -66.2, 5.5, 0.95, 50.0
CAP_Y, CAP_SIZE = 23.0, 6.0
# MIM units from the left, on the vocm plate, the output plate and the lift's plate; units on one
# plate stand 0.84 um apart, plates 1.2 um
CAP_X = [-69.6, -62.76, -55.92, -49.08, -42.24, -34.64, -27.04, -20.2]
VOCM_Y, SENSE_CAP_Y, LIFT_Y = 21.0, 20.0, 19.0      # lines under the MIM row
REF_GATE_Y, GATE_Y, DRAIN_CAP_Y = 30.8, 31.8, 32.8  # lines over it, 1.34 um or more from capm
# vertical straps, left half
X_OUT, X_SINK_TIE, X_BUS_TIE = -79.0, -77.0, -3.6
X_DIV_DRAIN, X_DIV_SENSE, X_DIV_VOCM = -74.0, -78.0, -72.0
X_DIV_LIFT, X_DIV_GATE, X_DIV_REF_GATE = -12.0, -11.0, -10.0
X_KICK = -13.5
X_TAIL_TIE, X_O1, X_KICK_GATE, X_TAIL, X_SP, X_NBIAS = -9.5, -8.6, -6.3, -4.8, -3.0, -1.2
X_DRAIN = -2.1        # sense drains up to the diode on the left, reference drains on the right

# OUTPUT SINK AND TRIM UNITS
# Rows of 16 and 15 fingers of 10 um from LOW_Y, the fixed part's 17 on nbias and the units' 2, 4 and
# 8 on gate0 to gate2, each unit split evenly between the rows. The upper row reads the same from
# either end about unit 0's finger at its centre. The lower row does too but for its centre pair,
# where unit 0's other finger and the fixed part's odd one stand, since an even row can hold no
# single finger at its centre.
SINK_HALF = ["nbias", "gate2", "nbias", "gate1", "nbias", "gate2", "nbias"]
SINK_ROWS = [SINK_HALF + ["gate0", "nbias"] + SINK_HALF[::-1], SINK_HALF + ["gate0"] + SINK_HALF[::-1]]
FINGER, RAIL_OFFSET = 10.0, 0.75
ROW_PITCH = FINGER + BAR + 0.25 + TAP + TAP_SPACE
LINE_OFFSET = {"gate0": 2.22, "gate1": 3.02, "nbias": 3.82, "gate2": 4.62}  # over each row's diffusion
NBIAS_Y = LOW_Y + 10.42   # on the CMFB tail's bar, over the lower band
X_UNIT = {"gate0": -48.6, "gate1": -47.8, "gate2": -47.0, "nbias": -46.2}  # straps beside the sink
GATE_LINE_Y = {"gate0": 55.4, "gate1": 56.2, "gate2": 57.0}    # from the straps to the gate drives
# Gate drives on the CMFB tail's ring, trim lines across the core. The pitch puts the reference
# diode's vdd strap through the third cell's free met3 column, between its gate and nbias straps.
X_TRIM, TRIM_PITCH = -41.0, 4.7
TRIM_Y = [52.3, 53.1, 53.9]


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


def bus_tie(pen, x, y):
    """vss strap from a substrate tap strip at height y down to the vss bus."""
    strap(pen, x, BUS_Y, y, vias=(BUS_Y,))
    pen.via(x, y, "met1", "met3")


def centre(box):
    return box.center().x, box.center().y


def output_half(pen, side):
    """Output stage, Cc and Rz, and the half of the CMFB and start-up on one side."""
    o1, out, sen = "o1" + side, "out" + side, "sen" + side

    # output PMOS at the outer edge of the top band, gates toward the middle
    drive_y = VDD_BOTTOM - TAP - BAR - 0.25 - 10
    ring, rows = group_at(pen, -WIDTH / 2, drive_y, "p", 10, 0.35,
                          [([(o1, -1)] * 25, ["vdd" if i % 2 == 0 else out for i in range(26)])], "vdd")
    rail(pen, rows, out, drive_y + 3.0, 2.0, x0=X_OUT - 0.6)
    o1_bar = rows[0]["bars"][0][1]
    o1_y = o1_bar.center().y
    line(pen, o1_y, o1_bar.left, X_O1)

    # output sink and trim units at the outer edge of the lower band
    ring, rails, lines = sink_rows(pen, SINK_X, LOW_Y, SINK_ROWS, X_UNIT, X_OUT - 0.6)
    tie(pen, X_SINK_TIE, ring.bottom + TAP / 2)
    pen.via(X_SINK_TIE, BUS_Y, "met2", "met3")
    strap(pen, X_OUT, rails[0], drive_y + 3.0, vias=rails + [drive_y + 3.0])
    pen.text("met3", out, X_OUT, LOW_Y + 8)
    for net, heights in lines.items():
        ends = heights + [GATE_LINE_Y.get(net, NBIAS_Y)]
        strap(pen, X_UNIT[net], min(ends), max(ends), vias=ends)

    # Cc with its bottom plate on the output strap, Rz between the top plate and o1
    top = mim(pen, MIM_X, MIM_Y, MIM_SIZE)
    heads = res_unit(pen, RZ_X, RZ_Y, 2.85, 4.9)
    (rz_x, zero_y), (rz_x, in_y) = centre(heads[0]), centre(heads[1])
    pen.via(rz_x, zero_y, "met1", "met4")
    pen.wire("met4", top.right - 0.5, zero_y, rz_x, zero_y, 1.0)
    pen.via(rz_x, in_y, "met1", "met2")
    strap(pen, rz_x, in_y, o1_y, vias=(in_y, o1_y))

    # CMFB tail
    src, gate, ref_gate = "src" + side, "gs" + side, "gr" + side
    tail_ring, tail_rows = group_at(pen, TAIL2_X, LOW_Y + 1, "n", 9, 1,
                                    [([("nbias", 1)] * 2, [src, "vss", src])], "vss")
    bus_tie(pen, tail_rows[0]["strips"][1][0], tail_ring.bottom + TAP / 2)

    # reference diode, one finger on each half, its well on vdd through its own strap
    ring, diode_rows = group_at(pen, tail_ring.right + 1.2, LOW_Y + 6, "p", 2, 0.5,
                                [([("ref_gate", 1)], ["ref_drain", "vdd"])], "vdd")
    vdd_x = diode_rows[0]["strips"][1][0]
    pen.via(vdd_x, LOW_Y + 7.6, "met1", "met3")
    strap(pen, vdd_x, LOW_Y + 7.6, VDD_BOTTOM + 2, vias=(VDD_BOTTOM + 2,))
    diode_bar = diode_rows[0]["bars"][0][1]
    line(pen, diode_bar.center().y, diode_bar.left, 0)

    # unit gate drives on the tail's ring, each trim line across the core and up to the top edge
    drives = trim_switches(pen, X_TRIM, tail_ring.top - TAP, tail_ring.right, vdd_x)
    for bit, point in enumerate(drives):
        unit = "gate%d" % bit
        trim_x, trim_y = point["trim"]
        strap(pen, trim_x, trim_y, VDD_BOTTOM + 4 - STRAP / 2, vias=(trim_y, TRIM_Y[bit]))
        line(pen, TRIM_Y[bit], trim_x, 0)
        pen.text("met3", "trim%d" % bit, trim_x, VDD_BOTTOM + 3.6 - 2.2 * bit)   # staggered for the picture
        gate_x, gate_y = point["gate"]
        strap(pen, gate_x, gate_y, GATE_LINE_Y[unit], vias=(GATE_LINE_Y[unit],))
        line(pen, GATE_LINE_Y[unit], X_UNIT[unit], gate_x)
        nbias_x, taps = point["nbias"]
        strap(pen, nbias_x, NBIAS_Y, max(taps), vias=(NBIAS_Y,))

    # sense pair against its reference, A BB A in finger pairs about shared drains, bars below
    s, r = (gate, -1), (ref_gate, -1)
    ring, pair_rows = group_at(pen, ring.right + 1.2, LOW_Y, "n", 10, 0.5,
                               [([s, s, r, r, r, r, s, s],
                                 [src, "sense_drain", src, "ref_drain", src, "ref_drain", src, "sense_drain", src])],
                               "vss")
    bus_tie(pen, ring.left + 1.0, ring.bottom + TAP / 2)
    rail(pen, tail_rows + pair_rows, src, SRC_Y, LINE)
    rail(pen, pair_rows, "sense_drain", DRAIN_Y, LINE, x1=0)
    rail(pen, diode_rows + pair_rows, "ref_drain", REF_DRAIN_Y, LINE, x1=0)
    for net, bar in pair_rows[0]["bars"]:
        x, y = centre(bar)
        low = GATE_Y if net == gate else REF_GATE_Y
        strap(pen, x, low, y, vias=(low, y))

    # start-up pull-down on the sensed output
    ring, rows = group_at(pen, ring.right + 0.8, LOW_Y, "n", 6, 0.5, [([(sen, 1)], ["kick", "vss"])], "vss")
    x, y = centre(rows[0]["bars"][0][1])
    strap(pen, x, y, SENSE_LINE_Y, vias=(y, SENSE_LINE_Y))
    line(pen, SENSE_LINE_Y, X_SENSE_DROP, x)
    strap(pen, X_SENSE_DROP, SENSE_LINE_Y, SENSE_TOP_Y, vias=(SENSE_LINE_Y, SENSE_TOP_Y))
    line(pen, SENSE_TOP_Y, X_DIV_SENSE, X_SENSE_DROP)
    pen.text("met2", sen, -43.0, SENSE_LINE_Y)
    rail(pen, rows, "kick", KICK_Y, LINE, x0=X_KICK - 0.3, x1=0)
    bus_tie(pen, rows[0]["strips"][1][0], ring.bottom + TAP / 2)

    # Lift sink, on the diode's gate here and on the reference diode's gate on the n half, which
    # reaches the bottom band through the n half's place of the nbias strap.
    lift_drain, lift_gate = ("sense_drain", "cmfb") if side == "p" else ("ref_drain", "ref_gate")
    ring, rows = group_at(pen, ring.right + 0.8, LOW_Y, "n", 2.2, 1,
                          [([("nbias", 1)], [lift_gate, "vss"])], "vss", dummies=False)
    bus_tie(pen, rows[0]["strips"][1][0], ring.bottom + TAP / 2)
    rail(pen, rows, lift_gate, CMFB_Y, LINE, x1=0 if side == "p" else X_NBIAS)
    x, y = centre(rows[0]["bars"][0][1])
    strap(pen, x, y, NBIAS_Y, vias=(y, NBIAS_Y))

    # nbias line from the sink over every mirror bar of the lower band
    line(pen, NBIAS_Y, X_UNIT["nbias"], 0)

    # start-up pull-down on o1, in the middle band beside the pair
    ring, rows = group_at(pen, PULL_X, PULL_Y, "n", 0.42, 1, [([("kick", 1)], ["vss", o1])], "vss")
    pull_bar = rows[0]["bars"][0][1]
    rail(pen, rows, o1, PULL_Y + 0.21, 0.3, x1=X_O1)
    strap(pen, X_KICK, KICK_Y, KICK_UP_Y + 0.21, vias=(KICK_Y, pull_bar.center().y, KICK_UP_Y + 0.21))
    pull_ring = ring

    # tail ties and bias
    bus_tie(pen, X_TAIL_TIE, TAIL_Y - TAP_SPACE - TAP / 2)
    tail_bar_y = TAIL_Y + 10 + 0.42
    if side == "p":
        strap(pen, X_NBIAS, NBIAS_Y, tail_bar_y, vias=(NBIAS_Y, tail_bar_y))
    else:
        ref_gate_y = diode_bar.center().y
        strap(pen, X_NBIAS, LIFT_Y, ref_gate_y, vias=(LIFT_Y, CMFB_Y, ref_gate_y))

    dividers(pen, side, sen, gate, ref_gate, lift_drain, lift_gate)
    return o1_y, pull_ring


def dividers(pen, side, sen, gate, ref_gate, lift_drain, lift_gate):
    """Sense and reference dividers of one half and the lift resistor, in one stack of units along
    x with a dummy at each end, and their MIM units in a row above.
    Rows from the bottom: dummy, sense 1 to 4, reference 4 to 1, lift, dummy. Neighbouring units
    of a chain are joined head to head, so each chain turns at every row."""
    units = [res_unit(pen, DIV_X, DIV_Y + i * DIV_PITCH, 0.35, DIV_L, horizontal=True) for i in range(11)]

    # One rpm over the whole stack, because the units' own rpm would stand closer than the
    # 0.84 um rpm spacing.
    length = DIV_L + 2 * RES_HEAD
    pen.rect("rpm", DIV_X - 0.2, DIV_Y - 0.2, DIV_X + length + 0.2, DIV_Y + 10 * DIV_PITCH + 0.35 + 0.2)

    # dummies to vss through a met1 strip beside each end
    left, right = units[0][0].left - 0.6, units[0][1].right + 0.45
    for x in (left, right):
        pen.rect("met1", x - 0.15, 0, x + 0.15, units[10][0].top)
    for row in (0, 10):
        pen.rect("met1", left, units[row][0].bottom, units[row][0].right, units[row][0].top)
        pen.rect("met1", units[row][1].left, units[row][1].bottom, right, units[row][1].top)

    # series links between neighbouring heads
    links = {}
    for lower, end in ((1, 1), (3, 1), (5, 1), (7, 1), (2, 0), (4, 0), (6, 0)):
        a, b = units[lower][end], units[lower + 1][end]
        pen.rect("met1", a.left, a.top - 0.1, a.right, b.bottom + 0.1)
        links[(lower, end)] = ((a.left + a.right) / 2, (a.top + b.bottom) / 2)

    def out(point, x_strap, top, vias=()):
        """From a head or link out to a vertical strap."""
        x, y = point
        pen.via(x, y, "met1", "met2")
        line(pen, y, x, x_strap, 0.3)
        strap(pen, x_strap, y, top, vias=(y,) + tuple(vias))

    # MIM units from the left: reference 3 2 1 and sense 3 2 on vocm, sense 1 on the output, lift 2 1
    plates = [mim(pen, x, CAP_Y, CAP_SIZE) for x in CAP_X]
    for first, last in ((0, 4), (6, 7)):
        pen.rect("met3", CAP_X[first] - 0.2, CAP_Y - 0.2, CAP_X[last] + CAP_SIZE + 0.2, CAP_Y + CAP_SIZE + 0.2)
    for first, last in ((0, 2), (3, 5), (6, 7)):
        pen.rect("met4", plates[first].left, CAP_Y + 2, plates[last].right, CAP_Y + 4)

    def bottom_tab(index, y):
        x = CAP_X[index] + CAP_SIZE / 2
        pen.rect("met3", x - 0.25, y - 0.25, x + 0.25, CAP_Y)
        pen.via(x, y, "met2", "met3")
        return x

    def top_tab(index, y):
        x = CAP_X[index] + CAP_SIZE / 2
        pen.rect("met4", x - 0.25, CAP_Y + CAP_SIZE - 0.2, x + 0.25, y + 0.25)
        pen.via(x, y, "met2", "met4")
        return x

    # vocm: sense 4 with reference 4, reference 1, the vocm plate, and on to the centre
    out(links[(4, 0)], X_DIV_VOCM, VOCM_Y)
    out(centre(units[8][0]), X_DIV_VOCM, VOCM_Y)
    pen.via(X_DIV_VOCM, VOCM_Y, "met2", "met3")
    bottom_tab(2, VOCM_Y)
    line(pen, VOCM_Y, X_DIV_VOCM, 0)

    # sensed output: sense 1, its plate, and up to the start-up gate
    out(centre(units[1][0]), X_DIV_SENSE, SENSE_TOP_Y, vias=(SENSE_CAP_Y, SENSE_TOP_Y))
    line(pen, SENSE_CAP_Y, X_DIV_SENSE, bottom_tab(5, SENSE_CAP_Y))

    # gates: the sense and reference taps, the top plates, and the pair's gate bars
    out(links[(3, 1)], X_DIV_GATE, GATE_Y, vias=(GATE_Y,))
    line(pen, GATE_Y, top_tab(4, GATE_Y), X_DIV_GATE)
    out(links[(5, 1)], X_DIV_REF_GATE, REF_GATE_Y, vias=(REF_GATE_Y,))
    line(pen, REF_GATE_Y, top_tab(1, REF_GATE_Y), X_DIV_REF_GATE)

    # lift: drain end and top plates toward the centre strap, gate end and bottom plates
    out(centre(units[9][0]), X_DIV_DRAIN, DRAIN_CAP_Y, vias=(DRAIN_CAP_Y,))
    line(pen, DRAIN_CAP_Y, X_DIV_DRAIN, X_DRAIN)
    top_tab(6, DRAIN_CAP_Y)
    out(centre(units[9][1]), X_DIV_LIFT, LIFT_Y, vias=(LIFT_Y,))
    line(pen, LIFT_Y, bottom_tab(7, LIFT_Y), 0 if side == "p" else X_NBIAS)

    # vss bus under the lower band, to the rail at the outer edge and near the centre
    line(pen, BUS_Y, -WIDTH / 2 + 1, 0, 0.6)
    strap(pen, X_BUS_TIE, VSS_TOP / 2, BUS_Y, vias=(VSS_TOP / 2, BUS_Y))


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
    pairs = ["o1p", "o1n", "o1p", "sense_drain", "o1n", "o1p", "o1n"]
    ring, rows = group_centred(pen, load_y, "p", 2, 0.5,
                               [([("cmfb", -1)] * 14, ["vdd"] + [s for net in pairs for s in (net, "vdd")])], "vdd")
    rail(pen, rows, "o1p", load_y + 0.5, 0.3, x0=X_O1 - 0.3)
    rail(pen, rows, "o1n", load_y + 1.0, 0.3, x1=-X_O1 + 0.3)
    rail(pen, rows, "sense_drain", load_y + 1.5, 0.3)
    load_bar_y = rows[0]["bars"][0][1].center().y
    strap(pen, X_O1, PULL_Y + 0.21, load_y + 0.5, vias=(PULL_Y + 0.21, o1_y, load_y + 0.5))
    strap(pen, -X_O1, rings[0].bottom + TAP + BAR + 1.25, load_y + 1.0, vias=(PULL_Y + 0.21, o1_y, load_y + 1.0))
    strap(pen, 0, LIFT_Y, load_bar_y, vias=(LIFT_Y, CMFB_Y, load_bar_y))
    strap(pen, X_DRAIN, DRAIN_CAP_Y, load_y + 1.5, vias=(DRAIN_CAP_Y, DRAIN_Y, load_y + 1.5))
    strap(pen, -X_DRAIN, DRAIN_CAP_Y, REF_DRAIN_Y, vias=(DRAIN_CAP_Y, REF_DRAIN_Y))
    for x in (X_KICK_GATE, -X_KICK_GATE):
        strap(pen, x, pair_top - TAP / 2, kick_gate_y, vias=(kick_gate_y,))
        pen.via(x, pair_top - TAP / 2, "met1", "met3")

    # LABELS
    pen.text("met2", "vocm", 0, VOCM_Y)
    pen.text("met2", "nbias", -30.0, NBIAS_Y)
    return layout


if __name__ == "__main__":
    out = Path("build/layout/core.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    core().write(str(out))
