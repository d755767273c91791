"""The kit's devices drawn with klayout.db: layers, contacts and vias, 5 V transistors, taps, res_high_po, cap_mim_m3_1 and diode_pw2nd_05v5."""

import math

import klayout.db as db


GRID = 0.005

# layer/datatype
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "rmark": (66, 13),
    "licon": (66, 44), "li": (67, 20), "li.label": (67, 5), "mcon": (67, 44),
    "met1": (68, 20), "met1.label": (68, 5), "met1.pin": (68, 16), "via": (68, 44),
    "met2": (69, 20), "met2.label": (69, 5), "met2.pin": (69, 16), "via2": (69, 44),
    "met3": (70, 20), "met3.label": (70, 5), "met3.pin": (70, 16), "via3": (70, 44),
    "met4": (71, 20), "met4.label": (71, 5), "met4.pin": (71, 16), "via4": (71, 44),
    "met5": (72, 20), "met5.label": (72, 5), "met5.pin": (72, 16),
    "capm": (89, 44), "hvi": (75, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "rpm": (86, 20), "diode": (81, 23), "subcut": (81, 53), "lvtn": (125, 44), "outline": (235, 4),
}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Sheet:
    """One cell being drawn, in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.name = name

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        if x2 - x1 <= 0 or y2 - y1 <= 0:
            raise ValueError(f"{self.name}: empty {layer} box {x1} {y1} {x2} {y2}")
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))
        return (x1, y1, x2, y2)

    def label(self, metal, x, y, text):
        """A port: a text on the metal's label layer, over a shape of that metal."""
        self.cell.shapes(self.layout.layer(*LAYERS[metal + ".label"])).insert(db.DText(text, snap(x), snap(y)))

    def place(self, child, x=0.0, y=0.0, mirror_x=False, mirror_y=False):
        """An instance of another sheet; mirror_x flips left to right, mirror_y top to bottom."""
        if mirror_x and mirror_y:
            rotation, mirror = 2, False
        elif mirror_x:
            rotation, mirror = 2, True
        elif mirror_y:
            rotation, mirror = 0, True
        else:
            rotation, mirror = 0, False
        transform = db.DCplxTrans(1.0, rotation * 90.0, mirror, snap(x), snap(y))
        self.cell.insert(db.DCellInstArray(child.cell.cell_index(), transform))

    def bbox(self):
        box = self.cell.dbbox()
        return (box.left, box.bottom, box.right, box.top)


def cuts(start, stop, size, pitch, margin):
    """Centres of a row of contacts of one size between start and stop, at least margin inside."""
    room = stop - start - 2 * margin - size
    if room < -1e-9:
        raise ValueError(f"no room for a {size} um cut in {stop - start:.3f} um")
    count = int(math.floor(room / pitch + 1e-9)) + 1
    first = (start + stop) / 2 - (count - 1) * pitch / 2
    return [snap(first + index * pitch) for index in range(count)]


# contacts and vias

def li_to_met1(sheet, x1, y1, x2, y2):
    """mcons in an li box, met1 over them; returns the met1 box."""
    xs = cuts(x1, x2, 0.17, 0.36, 0.0) if x2 - x1 >= 0.17 else [(x1 + x2) / 2]
    ys = cuts(y1, y2, 0.17, 0.36, 0.0) if y2 - y1 >= 0.17 else [(y1 + y2) / 2]
    for x in xs:
        for y in ys:
            sheet.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    left, right = min(xs) - 0.145, max(xs) + 0.145
    bottom, top = min(ys) - 0.145, max(ys) + 0.145
    return sheet.box("met1", left, bottom, right, top)


def via1(sheet, x, y):
    """One via at (x, y) with met1 and met2 pads."""
    sheet.box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    sheet.box("met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    sheet.box("met2", x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def via2(sheet, x, y):
    sheet.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    sheet.box("met2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    sheet.box("met3", x - 0.19, y - 0.19, x + 0.19, y + 0.19)


def via3(sheet, x, y):
    sheet.box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    sheet.box("met3", x - 0.19, y - 0.19, x + 0.19, y + 0.19)
    sheet.box("met4", x - 0.19, y - 0.19, x + 0.19, y + 0.19)


def via4(sheet, x, y):
    """One via4 with its met4 pad and a met5 pad of the least met5 width."""
    sheet.box("via4", x - 0.4, y - 0.4, x + 0.4, y + 0.4)
    sheet.box("met4", x - 0.59, y - 0.59, x + 0.59, y + 0.59)
    sheet.box("met5", x - 0.8, y - 0.8, x + 0.8, y + 0.8)


def stack(sheet, x, y, top):
    """Vias from met1 up to met2, met3 or met4 at one point."""
    via1(sheet, x, y)
    if top in ("met3", "met4"):
        via2(sheet, x, y)
    if top == "met4":
        via3(sheet, x, y)


# devices

END, INNER = 0.54, 0.79
HALF_COLUMN = 0.145
# lvtn around a native gate; Magic's 0.35 um halo around a normal gate must not reach it
NATIVE_MARGIN = 0.18


class Mos:
    """Where a drawn transistor's terminals are: met1 boxes of each source/drain and of the gate."""

    def __init__(self):
        self.regions = []
        self.gates = []
        self.gate = None
        self.diff = None


def mos(sheet, kind, x, y, w, l, fingers=1, gate_side="top", implant=True):
    """A 5 V transistor with its diff's lower left corner at (x, y), gates upright, current left to right.

    Each source/drain region carries a full column of contacts and a met1 strip; the gates join on a
    poly bar above (or below) the diff, contacted on li and met1 over each finger."""
    length = diff_length(l, fingers)
    shapes = Mos()
    shapes.diff = sheet.box("diff", x, y, x + length, y + w)
    if implant:
        sheet.box("nsdm" if kind == "n" else "psdm", x - 0.125, y - 0.125, x + length + 0.125, y + w + 0.125)

    # source and drain columns
    centres = [x + 0.145]
    for finger in range(fingers):
        gate_left = x + END + finger * (l + INNER)
        shapes.gates.append((gate_left, gate_left + l))
        centres.append(gate_left + l + 0.395)
    for centre in centres:
        ys = cuts(y, y + w, 0.17, 0.34, 0.06)
        for cy in ys:
            sheet.box("licon", centre - 0.085, cy - 0.085, centre + 0.085, cy + 0.085)
        li = sheet.box("li", centre - 0.165, min(ys) - 0.165, centre + 0.165, max(ys) + 0.165)
        shapes.regions.append(li_to_met1(sheet, li[0], li[1], li[2], li[3]))

    # gates and their contact bar
    if gate_side == "top":
        bar_low, bar_high = y + w + 0.3, y + w + 0.63
        far = y - 0.13
    else:
        bar_low, bar_high = y - 0.63, y - 0.3
        far = y + w + 0.13
    for left, right in shapes.gates:
        sheet.box("poly", left, min(far, bar_low), right, max(far, bar_high))
    first, last = shapes.gates[0][0], shapes.gates[-1][1]
    sheet.box("poly", first, bar_low, last, bar_high)
    contacts = []
    for left, right in shapes.gates:
        centre = (left + right) / 2
        for cx in cuts(left, right, 0.17, 0.34, 0.05):
            contacts.append(cx)
            cy = (bar_low + bar_high) / 2
            sheet.box("licon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
    cy = (bar_low + bar_high) / 2
    sheet.box("npc", min(contacts) - 0.185, cy - 0.185, max(contacts) + 0.185, cy + 0.185)
    li = sheet.box("li", min(contacts) - 0.165, cy - 0.165, max(contacts) + 0.165, cy + 0.165)
    shapes.gate = li_to_met1(sheet, li[0], li[1], li[2], li[3])
    return shapes


def tap(sheet, kind, x1, y1, x2, y2):
    """A substrate (p) or well (n) tap strip with contacts; returns its met1 box."""
    sheet.box("tap", x1, y1, x2, y2)
    sheet.box("psdm" if kind == "p" else "nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    xs = cuts(x1, x2, 0.17, 0.34, 0.12) if x2 - x1 >= 0.41 else [(x1 + x2) / 2]
    ys = cuts(y1, y2, 0.17, 0.34, 0.12) if y2 - y1 >= 0.41 else [(y1 + y2) / 2]
    for cx in xs:
        for cy in ys:
            sheet.box("licon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
    li = sheet.box("li", min(xs) - 0.165, min(ys) - 0.165, max(xs) + 0.165, max(ys) + 0.165)
    return li_to_met1(sheet, li[0], li[1], li[2], li[3])


def resistor(sheet, x, y, length, width=0.69, segments=1, pitch=1.38):
    """res_high_po segments upright from (x, y), body of the given length between two heads each.

    Returns a list of (bottom head met1 box, top head met1 box) a segment; the caller joins them."""
    head = 2.16
    heads = []
    for index in range(segments):
        left = x + index * pitch
        right = left + width
        sheet.box("poly", left, y, right, y + 2 * head + length)
        sheet.box("rmark", left, y + head, right, y + head + length)
        pair = []
        for low, high in ((y, y + head), (y + head + length, y + 2 * head + length)):
            centre = (left + right) / 2
            middle = (low + high) / 2
            sheet.box("licon", centre - 0.095, middle - 1.0, centre + 0.095, middle + 1.0)
            li = sheet.box("li", centre - 0.175, middle - 1.08, centre + 0.175, middle + 1.08)
            pair.append(li_to_met1(sheet, li[0], li[1], li[2], li[3]))
        heads.append(tuple(pair))
    right = x + (segments - 1) * pitch + width
    sheet.box("rpm", x - 0.29, y - 0.2, right + 0.29, y + 2 * head + length + 0.2)
    sheet.box("psdm", x - 0.29, y - 0.2, right + 0.29, y + 2 * head + length + 0.2)
    sheet.box("npc", x - 0.095, y - 0.095, right + 0.095, y + 2 * head + length + 0.095)
    return heads


def mim(sheet, x, y, w, l):
    """cap_mim_m3_1 of w by l with its capm corner at (x, y). Returns (met3 bottom plate, met4 top plate)."""
    sheet.box("capm", x, y, x + w, y + l)
    bottom = sheet.box("met3", x - 0.2, y - 0.2, x + w + 0.2, y + l + 0.2)
    for cx in cuts(x, x + w, 0.2, 0.4, 0.35):
        for cy in cuts(y, y + l, 0.2, 0.4, 0.35):
            sheet.box("via3", cx - 0.1, cy - 0.1, cx + 0.1, cy + 0.1)
    top = sheet.box("met4", x + 0.195, y + 0.195, x + w - 0.195, y + l - 0.195)
    return bottom, top


def diode(sheet, x, y, w, h, contact_x):
    """diode_pw2nd_05v5, n+ diff of w by h in the substrate, left open to light but for one contact
    at its top edge centred on contact_x. Returns that contact's li, which the caller carries off."""
    sheet.box("diff", x, y, x + w, y + h)
    sheet.box("diode", x, y, x + w, y + h)
    sheet.box("nsdm", x - 0.125, y - 0.125, x + w + 0.125, y + h + 0.125)
    cy = y + h - 0.145
    sheet.box("licon", contact_x - 0.085, cy - 0.085, contact_x + 0.085, cy + 0.085)
    return sheet.box("li", contact_x - 0.085, cy - 0.165, contact_x + 0.085, y + h + 0.17)


def column_centres(x, sizes):
    centres = [x + HALF_COLUMN]
    for _, length in sizes:
        centres.append(centres[-1] + INNER + length)
    return [round(value, 3) for value in centres]


def chain(sheet, kind, x, y, sizes, gate_side="top", native=()):
    """Transistors in one diffusion, left to right, each sharing a source/drain column with the next.

    A variant of mos(): sizes holds one (w, l) per transistor, diffusions are bottom aligned, a shared
    column is contacted over the narrower neighbour, and every gate has its own contact and met1, so
    neighbouring gates may be on different nets. The transistors whose indices are in native get
    lvtn around their gate, which makes them the native nfet_05v0_nvt. Returns a Mos with one region
    per column and one gate per transistor."""
    shapes = Mos()
    centres = column_centres(x, sizes)
    tallest = max(w for w, _ in sizes)
    right = centres[-1] + HALF_COLUMN
    sheet.box("nsdm" if kind == "n" else "psdm", x - 0.125, y - 0.125, right + 0.125, y + tallest + 0.125)
    shapes.diff = (x, y, right, y + tallest)

    # diffusion, one box per transistor
    for index, (w, _) in enumerate(sizes):
        sheet.box("diff", centres[index] - HALF_COLUMN, y, centres[index + 1] + HALF_COLUMN, y + w)

    # source and drain columns
    for index, cx in enumerate(centres):
        heights = [sizes[j][0] for j in (index - 1, index) if 0 <= j < len(sizes)]
        ys = cuts(y, y + min(heights), 0.17, 0.34, 0.06)
        for cy in ys:
            sheet.box("licon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
        li = sheet.box("li", cx - 0.165, min(ys) - 0.165, cx + 0.165, max(ys) + 0.165)
        shapes.regions.append(li_to_met1(sheet, *li))

    # gates, each with its own contact on a common bar height
    if gate_side == "top":
        bar_low, bar_high = y + tallest + 0.3, y + tallest + 0.63
    else:
        bar_low, bar_high = y - 0.63, y - 0.3
    cy = (bar_low + bar_high) / 2
    for index, (w, length) in enumerate(sizes):
        left = centres[index] + 0.395
        gate_right = left + length
        far = y - 0.13 if gate_side == "top" else y + w + 0.13
        sheet.box("poly", left, min(far, bar_low), gate_right, max(far, bar_high))
        if index in native:
            sheet.box("lvtn", left - NATIVE_MARGIN, y - NATIVE_MARGIN, gate_right + NATIVE_MARGIN, y + w + NATIVE_MARGIN)
        contacts = cuts(left, gate_right, 0.17, 0.34, 0.05)
        for cx in contacts:
            sheet.box("licon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
        sheet.box("npc", min(contacts) - 0.185, cy - 0.185, max(contacts) + 0.185, cy + 0.185)
        li = sheet.box("li", min(contacts) - 0.165, cy - 0.165, max(contacts) + 0.165, cy + 0.165)
        shapes.gates.append(li_to_met1(sheet, *li))
    return shapes


def diff_length(l, fingers):
    """Diff length that mos() draws for a number of fingers of length l."""
    return 2 * END + fingers * l + (fingers - 1) * INNER


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout
