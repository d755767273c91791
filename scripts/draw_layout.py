#!/usr/bin/env python3
"""caplux layout: the kit devices, every leaf cell and the column slice, drawn with klayout.db."""

import functools
import math
import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
GRID = 0.005

# layer/datatype
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "rmark": (66, 13),
    "licon": (66, 44), "li": (67, 20), "li.label": (67, 5), "mcon": (67, 44),
    "met1": (68, 20), "met1.label": (68, 5), "met1.pin": (68, 16), "via": (68, 44),
    "met2": (69, 20), "met2.label": (69, 5), "met2.pin": (69, 16), "via2": (69, 44),
    "met3": (70, 20), "met3.label": (70, 5), "met3.pin": (70, 16), "via3": (70, 44),
    "met4": (71, 20), "met4.label": (71, 5), "met4.pin": (71, 16),
    "capm": (89, 44), "hvi": (75, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "rpm": (86, 20), "diode": (81, 23), "subcut": (81, 53),
}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


# netlists: each device's size comes from the cell's SPICE file, so a changed
# schematic is drawn as it now stands

def _value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.lower())
    if not match:
        raise ValueError(f"no number: {text!r}")
    return float(match[1]) * scale.get(match[2] or "", 1.0)


@functools.lru_cache(maxsize=None)
def read_devices(path):
    """Every subcircuit of a SPICE file as {instance: (model, nets, params)}, names in lower case."""
    circuits, current, lines = {}, None, []
    for raw in Path(path).read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = circuits.setdefault(words[1].lower(), {})
        elif head == ".ends":
            current = None
        elif current is not None and head[0] in "xcr":
            params = {key.lower(): _value(value) for key, value in
                      (word.split("=", 1) for word in words[1:] if "=" in word)}
            plain = [word for word in words[1:] if "=" not in word]
            current[head] = (plain[-1].lower(), [net.lower() for net in plain[:-1]], params)
    return circuits


def device(circuit, name):
    """Size of one device of a cell: its params, from cells/CELL.spice or the file that holds it."""
    for path in sorted((ROOT / "cells").glob("*.spice")):
        circuits = read_devices(path)
        if circuit in circuits and name in circuits[circuit]:
            return circuits[circuit][name][2]
    raise KeyError(f"{circuit}.{name} is in no cells/*.spice")


# drawing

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


def diode(sheet, x, y, w, h):
    """diode_pw2nd_05v5, n+ diff of w by h in the substrate; returns its met1 box."""
    sheet.box("diff", x, y, x + w, y + h)
    sheet.box("diode", x, y, x + w, y + h)
    sheet.box("nsdm", x - 0.125, y - 0.125, x + w + 0.125, y + h + 0.125)
    xs = cuts(x, x + w, 0.17, 0.34, 0.12)
    ys = cuts(y, y + h, 0.17, 0.34, 0.12)
    for cx in xs:
        for cy in ys:
            sheet.box("licon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
    li = sheet.box("li", min(xs) - 0.165, min(ys) - 0.165, max(xs) + 0.165, max(ys) + 0.165)
    return li_to_met1(sheet, li[0], li[1], li[2], li[3])


def column_centres(x, sizes):
    centres = [x + HALF_COLUMN]
    for _, length in sizes:
        centres.append(centres[-1] + INNER + length)
    return [round(value, 3) for value in centres]


def chain(sheet, kind, x, y, sizes, gate_side="top"):
    """Transistors in one diffusion, left to right, each sharing a source/drain column with the next.

    A variant of mos(): sizes holds one (w, l) per transistor, diffusions are bottom aligned, a shared
    column is contacted over the narrower neighbour, and every gate has its own contact and met1, so
    neighbouring gates may be on different nets. Returns a Mos with one region per column and one
    gate per transistor."""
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
        contacts = cuts(left, gate_right, 0.17, 0.34, 0.05)
        for cx in contacts:
            sheet.box("licon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
        sheet.box("npc", min(contacts) - 0.185, cy - 0.185, max(contacts) + 0.185, cy + 0.185)
        li = sheet.box("li", min(contacts) - 0.165, cy - 0.165, max(contacts) + 0.165, cy + 0.165)
        shapes.gates.append(li_to_met1(sheet, *li))
    return shapes


# slice geometry: every block is drawn to the column pitch, with the through-lines
# on met2 at fixed tracks so that blocks stack and slices abut

PITCH = 16.0
CENTRE = PITCH / 2
VSS_TRACK = (0.40, 1.20)
COL_TRACK = (6.20, 6.60)
CAL_TRACK = (9.40, 9.80)
VDD_TRACK = (14.80, 15.60)
TRACKS = {"vss": VSS_TRACK, "col": COL_TRACK, "cal": CAL_TRACK, "vdd": VDD_TRACK}

# between the sampling pair and the buffer, mirrored about the centre line
VS_TRACK = (4.00, 4.40)
VR_TRACK = (11.60, 12.00)

LINE = 0.30        # full-width control lines
PAD = 0.32         # via1 pad, and the width of most wires, so no via leaves a ledge
HALF_PAD = PAD / 2
WIRE = PAD


# wiring

def middle(box):
    return round((box[0] + box[2]) / 2, 3), round((box[1] + box[3]) / 2, 3)


def midpoint(span):
    return round((span[0] + span[1]) / 2, 3)


def diff_length(l, fingers):
    """Diff length that mos() draws for a number of fingers of length l."""
    return 2 * END + fingers * l + (fingers - 1) * INNER


def split_fingers(params, rows=1):
    """Finger width and fingers a row of a device drawn in equal rows."""
    count = int(round(params.get("nf", 1)))
    if count % rows:
        raise ValueError(f"{count} fingers do not split into {rows} rows")
    return params["w"] / count, count // rows


def w_and_l(circuit, name):
    params = device(circuit, name)
    return params["w"], params["l"]


def hwire(sheet, layer, x1, x2, y, width=WIRE):
    return sheet.box(layer, x1, y - width / 2, x2, y + width / 2)


def vwire(sheet, layer, x, y1, y2, width=WIRE):
    return sheet.box(layer, x - width / 2, y1, x + width / 2, y2)


def wire(sheet, layer, points, width):
    """A Manhattan path through the points, width wide, square ends."""
    half = width / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        sheet.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def riser(sheet, points):
    """met2 from a via at the first point to a via at the last."""
    via1(sheet, *points[0])
    wire(sheet, "met2", points, PAD)
    via1(sheet, *points[-1])


def track(sheet, span, y1, y2):
    return sheet.box("met2", span[0], y1, span[1], y2)


def tracks(sheet, height, spans):
    """Through tracks from the bottom edge to the top, with the supply labels."""
    for span in spans:
        track(sheet, span, 0.0, height)
    sheet.label("met2", midpoint(VSS_TRACK), 0.4, "vss")
    sheet.label("met2", midpoint(VDD_TRACK), 0.4, "vdd")


def stretch(sheet, box, y):
    """Extend a met1 strip up or down to y."""
    return sheet.box("met1", box[0], min(box[1], y), box[2], max(box[3], y))


def reach(sheet, box, x):
    """Carry a met1 box sideways to x at its own height."""
    return sheet.box("met1", min(box[0], x), box[1], max(box[2], x), box[3])


def drop_via(sheet, region, y):
    """via1 on a source/drain strip at height y; returns its x."""
    x = middle(region)[0]
    via1(sheet, x, y)
    return x


def to_vss(sheet, box):
    """A met1 run from a vss shape to the vss track, and the via onto it."""
    x = midpoint(VSS_TRACK)
    reach(sheet, box, x - PAD / 2)
    via1(sheet, x, middle(box)[1])


def to_vdd(sheet, box):
    x = midpoint(VDD_TRACK)
    reach(sheet, box, x + PAD / 2)
    via1(sheet, x, middle(box)[1])


def line_via(sheet, x, y):
    """via1 onto a control line with no met1 pad of its own, so the line stays 0.30 wide."""
    sheet.box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    sheet.box("met2", x - HALF_PAD, y - HALF_PAD, x + HALF_PAD, y + HALF_PAD)


def control_line(sheet, y, name):
    """A full-width met1 control line centred on y, labelled; returns y."""
    sheet.box("met1", 0.0, y - LINE / 2, PITCH, y + LINE / 2)
    sheet.label("met1", 0.5, y, name)
    return y


def implant(sheet, kind, devices):
    """One implant box over a group of devices, so that the gaps between them leave no slivers."""
    x1 = min(each.diff[0] for each in devices) - 0.125
    y1 = min(each.diff[1] for each in devices) - 0.125
    x2 = max(each.diff[2] for each in devices) + 0.125
    y2 = max(each.diff[3] for each in devices) + 0.125
    sheet.box("nsdm" if kind == "n" else "psdm", x1, y1, x2, y2)


def labels(sheet):
    """Port labels of a drawn cell: {name: [(metal, x, y), ...]}."""
    found = {}
    for metal in ("met1", "met2", "met3", "met4"):
        layer = sheet.layout.layer(*LAYERS[metal + ".label"])
        for shape in sheet.cell.shapes(layer).each():
            if shape.is_text():
                text = shape.dtext
                found.setdefault(text.string, []).append((metal, text.x, text.y))
    return found


# pixel

PIXEL_HEIGHT = 12.0
VLOG = (2.00, 2.40)
ROW_LINES = {"cal_en": (10.05, 10.35), "sel_n": (10.75, 11.05), "rst_n": (11.45, 11.75)}


def hop(sheet, x, y, line):
    """A gate's met1 at (x, y) up to its row line on met3."""
    low, high = ROW_LINES[line]
    via1(sheet, x, y)
    sheet.box("met2", x - 0.16, y, x + 0.16, (low + high) / 2)
    via2(sheet, x, (low + high) / 2)


def draw_pixel(layout):
    sheet = Sheet(layout, "pixel")
    height = PIXEL_HEIGHT

    # through-lines and row lines
    for name in TRACKS:
        track(sheet, TRACKS[name], 0.0, height)
    sheet.box("met2", VLOG[0], 0.0, VLOG[1], height)
    for low, high in ROW_LINES.values():
        sheet.box("met3", 0.0, low, PITCH, high)

    # substrate tap under vss
    ptap = tap(sheet, "p", 0.5, 0.4, 1.1, 11.6)
    for y in (1.0, 4.0, 7.0, 10.0):
        via1(sheet, 0.8, y)

    # photodiode, square so that its perimeter is the schematic's
    junction = device("pixel", "xdpd")
    side = snap(math.sqrt(junction["area"]))
    photodiode = diode(sheet, 2.6, 0.5, side, side)

    # log load, two fingers: vdd, pd, vdd
    load = device("pixel", "xmlog")
    mlog = mos(sheet, "n", 1.8, 4.6, load["w"] / 2, load["l"], fingers=2, gate_side="bottom")
    gate = mlog.gate
    sheet.box("met1", VLOG[0] - 0.05, gate[1], gate[2], gate[3])
    via1(sheet, sum(VLOG) / 2, middle(gate)[1])

    # follower: col on the left, drain on the right
    follower = device("pixel", "xmsf")
    msf = mos(sheet, "n", 6.255, 0.5, follower["w"], follower["l"])
    via1(sheet, middle(msf.regions[0])[0], 1.5)

    # injection switch: pd on the left, cal on the right
    switch = device("pixel", "xmcal")
    mcal = mos(sheet, "n", 7.665, 4.6, switch["w"], switch["l"])
    via1(sheet, middle(mcal.regions[1])[0], 5.6)
    hop(sheet, 8.7, middle(mcal.gate)[1], "cal_en")

    # select and reset pfets in one well, drains on the left, vdd on the right
    select = device("pixel", "xmsel")
    reset = device("pixel", "xmrst")
    msel = mos(sheet, "p", 12.2, 0.6, select["w"], select["l"], gate_side="top")
    mrst = mos(sheet, "p", 12.2, 4.3, reset["w"], reset["l"], gate_side="bottom")
    ntap = tap(sheet, "n", 14.1, 0.6, 14.6, 9.5)
    sheet.box("nwell", 11.87, 0.0, 14.93, height)
    sheet.box("met1", 11.29, msel.gate[1], msel.gate[2], msel.gate[3])
    hop(sheet, 11.45, middle(msel.gate)[1], "sel_n")
    sheet.box("met1", 10.59, mrst.gate[1], mrst.gate[2], mrst.gate[3])
    hop(sheet, 10.75, middle(mrst.gate)[1], "rst_n")

    # vdd: a rail along the top of the devices, joined to the track
    rail = sheet.box("met1", 1.8, 9.9, 15.45, 10.2)
    for region in (mlog.regions[0], mlog.regions[2], msel.regions[1], mrst.regions[1]):
        sheet.box("met1", region[0], region[1], region[2], rail[3])
    sheet.box("met1", ntap[0], ntap[1], ntap[2], rail[3])
    via1(sheet, 15.2, 10.05)

    # drain from the follower to the select
    sheet.box("met1", msf.regions[1][0], 1.3, msel.regions[0][2], 1.6)

    # pd: diode, follower gate, switch, log load, reset and the capacitor
    sheet.box("met1", photodiode[0], 2.82, msf.gate[2], 3.11)
    sheet.box("met1", mcal.regions[0][0], 2.82, mcal.regions[0][2], 9.1)
    sheet.box("met1", mcal.regions[0][0], 8.8, mrst.regions[0][2], 9.1)
    sheet.box("met1", mrst.regions[0][0], mrst.regions[0][1], mrst.regions[0][2], 9.1)
    via1(sheet, 3.7, 2.0)
    sheet.box("met2", 3.54, 2.0, 3.86, 5.0)
    via1(sheet, 3.7, 5.0)
    sheet.box("met1", mlog.regions[1][0], 4.84, mlog.regions[1][2], mlog.regions[1][3])

    # integration capacitor over the diode, bottom plate to vss
    capacitor = device("pixel", "xcpd")
    # The capacitor keeps 1.34 um from the row lines of the pixel below and from
    # the met3 island that takes its top plate down to pd.
    plate, top = mim(sheet, 2.6, 1.2, capacitor["w"], capacitor["l"])
    sheet.box("met3", 0.6, plate[1], plate[0], plate[1] + 0.6)
    via2(sheet, 0.8, plate[1] + 0.3)
    island = 1.2 + capacitor["l"] + 1.34 + 0.25
    sheet.box("met4", 3.51, top[1], 3.89, island)
    sheet.box("met2", 3.54, 5.0, 3.86, island)
    via2(sheet, 3.7, island)
    via3(sheet, 3.7, island)
    sheet.box("met3", 3.45, island - 0.25, 3.95, island + 0.25)

    # thick-oxide marker over everything but the diode
    hole = (photodiode[0] - 0.3, photodiode[2] + 0.3, 3.63)
    sheet.box("hvi", 0.0, hole[2], PITCH, height)
    sheet.box("hvi", 0.0, 0.0, hole[0], hole[2])
    sheet.box("hvi", hole[1], 0.0, PITCH, hole[2])

    # ports
    for name in TRACKS:
        sheet.label("met2", sum(TRACKS[name]) / 2, height / 2, name)
    sheet.label("met2", sum(VLOG) / 2, height / 2, "vlog")
    for name, (low, high) in ROW_LINES.items():
        sheet.label("met3", 0.2, (low + high) / 2, name)
    sheet.label("met1", *middle(mcal.regions[0]), "pd")
    return sheet


# level shifter

def draw_level_shifter(layout):
    """Input inverter on vddl at the left, then the pull-down and pull-up of out and of out_n."""
    sheet = Sheet(layout, "level_shifter")
    inverter_n = device("level_shifter", "xminn")
    inverter_p = device("level_shifter", "xminp")
    down_out = device("level_shifter", "xmdp")
    down_out_n = device("level_shifter", "xmdn")
    up_out = device("level_shifter", "xmup")
    up_out_n = device("level_shifter", "xmun")

    # Each column's nfet and pfet share the x of their drain strip, so that
    # the drains join with one upright met1 strip past the two gate bars.
    top = 4.6
    columns = (1.3, 6.1, 8.6)
    xminn = mos(sheet, "n", columns[0], top - inverter_n["w"], inverter_n["w"], inverter_n["l"])
    xminp = mos(sheet, "p", columns[0], 6.1, inverter_p["w"], inverter_p["l"], gate_side="bottom")
    pulls = []
    for x, down, up in ((columns[1], down_out, up_out), (columns[2], down_out_n, up_out_n)):
        nfet = mos(sheet, "n", x, top - down["w"], down["w"], down["l"])
        pfet = mos(sheet, "p", x + down["l"] - up["l"], 6.1, up["w"], up["l"], gate_side="bottom")
        pulls.append((nfet, pfet))
    (xmdp, xmup), (xmdn, xmun) = pulls

    # implants and poly-contact masks that would sit closer than their spacing are merged
    sheet.box("psdm", xmup.diff[2], xmup.diff[1] - 0.125, xmun.diff[0], xmup.diff[3] + 0.125)
    for nfet, pfet in ((xminn, xminp), (xmdp, xmup), (xmdn, xmun)):
        x = middle(nfet.gate)[0]
        sheet.box("npc", x - 0.185, middle(nfet.gate)[1], x + 0.185, middle(pfet.gate)[1])

    # rails and taps
    vss = sheet.box("met1", 0.3, 0.05, 10.4, 0.35)
    ptap = tap(sheet, "p", 0.3, 0.6, 0.9, 4.6)
    sheet.box("met1", ptap[0], vss[1], ptap[2], ptap[3])
    vdd = sheet.box("met1", 5.4, 9.5, 10.4, 9.8)
    vddl = sheet.box("met1", 0.3, 9.5, 3.1, 9.8)
    for x1, x2, rail in ((columns[0], columns[0] + 1.58, vddl), (5.6, 10.18, vdd)):
        ntap = tap(sheet, "n", x1, 8.5, x2, 9.0)
        sheet.box("met1", ntap[0], ntap[1], ntap[2], rail[3])
        sheet.box("nwell", x1 - 0.33, 5.77, x2 + 0.33, 9.33)
    for region in (xminn.regions[0], xmdp.regions[0], xmdn.regions[0]):
        sheet.box("met1", region[0], vss[1], region[2], region[3])
    sheet.box("met1", xminp.regions[0][0], xminp.regions[0][1], xminp.regions[0][2], vddl[3])
    for region in (xmup.regions[0], xmun.regions[0]):
        sheet.box("met1", region[0], region[1], region[2], vdd[3])

    # drains
    for nfet, pfet in ((xminn, xminp), (xmdp, xmup), (xmdn, xmun)):
        sheet.box("met1", nfet.regions[1][0], nfet.regions[1][1], nfet.regions[1][2], pfet.regions[1][3])

    # in: the inverter's gates, then over to the out_n pull-down on met2
    sheet.box("met1", xminn.gate[0], xminn.gate[1], xminn.gate[2], xminp.gate[3])
    y_in = middle(xminn.gate)[1]
    via1(sheet, middle(xminn.gate)[0], y_in)
    via1(sheet, middle(xmdn.gate)[0], y_in)
    sheet.box("met2", middle(xminn.gate)[0], y_in - 0.16, middle(xmdn.gate)[0], y_in + 0.16)

    # in_n to the out pull-down, out to the out_n pull-up
    sheet.box("met1", xminn.regions[1][0], xmdp.gate[1], xmdp.gate[2], xmdp.gate[3])
    sheet.box("met1", xmup.regions[1][0], xmun.gate[1], xmun.gate[2], xmun.gate[3])

    # out_n back to the out pull-up, on met2 across the out strip
    y_cross = middle(xmup.gate)[1]
    via1(sheet, middle(xmup.gate)[0], y_cross)
    via1(sheet, middle(xmdn.regions[1])[0], y_cross)
    sheet.box("met2", middle(xmup.gate)[0], y_cross - 0.16, middle(xmdn.regions[1])[0], y_cross + 0.16)

    sheet.box("hvi", 0.0, -0.2, 10.8, 9.9)

    sheet.label("met1", 0.6, 0.2, "vss")
    sheet.label("met1", 7.0, 9.65, "vdd")
    sheet.label("met1", 1.0, 9.65, "vddl")
    sheet.label("met1", *middle(xminn.gate), "in")
    sheet.label("met1", middle(xmdp.regions[1])[0], 2.5, "out")
    sheet.label("met1", middle(xmdn.regions[1])[0], 2.5, "out_n")
    return sheet


# calibration source and column sink

def supply_tap(sheet, kind, x1, y1, x2, y2, rail):
    """A tap strip tied to a supply track by one via at the track's centre."""
    # Ends go on a 0.01 um grid, because a strip centred on a half grid point rounds its
    # contact row unevenly and two contacts end up 0.165 um apart.
    x1, y1, x2, y2 = (round(value, 2) for value in (x1, y1, x2, y2))
    box = tap(sheet, kind, x1, y1, x2, y2)
    y = (box[1] + box[3]) / 2
    x = midpoint(rail)
    sheet.box("met1", min(box[0], x - HALF_PAD), box[1], max(box[2], x + HALF_PAD), box[3])
    via1(sheet, x, y)
    return box


def outline(sheet, height):
    """The cell boundary (prBoundary), so the cell spans the full slice width."""
    layer = sheet.layout.layer(235, 4)
    sheet.cell.shapes(layer).insert(db.DBox(0.0, 0.0, PITCH, height))


def frame_height(top):
    return math.ceil(round(top / 0.1, 6)) * 0.1


def high_voltage(sheet, y1, y2):
    # keep hvi 0.4 um inside the slice edge so two slices' hvi stay 0.8 um apart
    sheet.box("hvi", 0.40, y1, PITCH - 0.40, y2)


def close_block(sheet, top):
    """Through tracks (vss, col, vdd), hvi and the boundary of a block whose top is rounded up from top."""
    height = frame_height(top)
    tracks(sheet, height, [VSS_TRACK, COL_TRACK, VDD_TRACK])
    high_voltage(sheet, 0.30, height - 0.30)
    outline(sheet, height)
    return height



CAL = "calibration_source"
TAP_HEIGHT = 0.42
TAP_TO_DIFF = 0.40
MIRROR_X = 1.50
MIRROR_TAP = (0.68, 1.10)
MIRROR_GAP = 1.20
IREF_X = 3.00
# bottom to top: the reference and the ilo unit in the middle, five ihi units either side
MIRROR_ORDER = (["dummy"] + [f"xmhi{index}" for index in range(1, 6)] + ["xmlo", "xmref"]
                + [f"xmhi{index}" for index in range(6, 11)] + ["dummy"])


def mirror_unit(sheet, name, y, drain_x):
    """One mirror unit with its own substrate tap, drain to a via at drain_x; returns its gate met1."""
    w, length = w_and_l(CAL, "xmref" if name == "dummy" else name)
    unit = mos(sheet, "n", MIRROR_X, y, w, length)
    source, drain = unit.regions
    gate = unit.gate

    ptap = tap(sheet, "p", MIRROR_TAP[0], y, MIRROR_TAP[1], y + w)
    sheet.box("met1", ptap[0], source[1], source[2], source[3])
    via1(sheet, midpoint(ptap[::2]), y + w / 2)

    # a dummy has every terminal on vss
    if name == "dummy":
        stretch(sheet, source, gate[3])
        stretch(sheet, drain, gate[3])
        sheet.box("met1", source[0], gate[1], drain[2], gate[3])
    elif name == "xmref":
        stretch(sheet, drain, gate[3])
        sheet.box("met1", 0.0, gate[1], drain[2], gate[3])
        sheet.label("met1", 0.15, (gate[1] + gate[3]) / 2, "iref")
    else:
        sheet.box("met1", drain_x - HALF_PAD, y + w / 2 - 0.15, drain[2], y + w / 2 + 0.15)
        via1(sheet, drain_x, y + w / 2)
    return gate


def draw_calibration_source(layout):
    sheet = Sheet(layout, CAL)

    # steering row: vdd | RHI | replica_hi | SHIR | hi | SHI | cal | SLO | lo | SLOR | replica_lo | RLO | vdd
    steer_names = ["xrhi", "xshir", "xshi", "xslo", "xslor", "xrlo"]
    steer_sizes = [w_and_l(CAL, name) for name in steer_names]
    offsets = column_centres(0.0, steer_sizes)
    steer_x = midpoint(CAL_TRACK) - offsets[3]
    steer_columns = column_centres(steer_x, steer_sizes)
    hi_x, lo_x = steer_columns[2], steer_columns[4]

    # mirror, one line of units with a shared iref gate line
    y = 0.60
    gates = {}
    hi_stubs, lo_stubs = [], []
    for name in MIRROR_ORDER:
        w, _ = w_and_l(CAL, "xmref" if name == "dummy" else name)
        gate = mirror_unit(sheet, name, y, lo_x if name == "xmlo" else hi_x)
        if name != "dummy":
            gates[name] = gate
            via1(sheet, IREF_X, midpoint(gate[1::2]))
        if name.startswith("xmhi"):
            hi_stubs.append(y + w / 2)
        elif name == "xmlo":
            lo_stubs.append(y + w / 2)
        mirror_top = gate[3]
        y += w + MIRROR_GAP
    gate_ys = [midpoint(gate[1::2]) for gate in gates.values()]
    wire(sheet, "met2", [(IREF_X, min(gate_ys)), (IREF_X, max(gate_ys))], 2 * HALF_PAD)

    # vdd rail under the steering row
    rail = (mirror_top + 0.40, mirror_top + 0.70)
    sheet.box("met1", steer_x, rail[0], midpoint(VDD_TRACK) + HALF_PAD, rail[1])
    via1(sheet, midpoint(VDD_TRACK), midpoint(rail))

    # steering switches and replica loads in one diffusion
    steer_y = rail[1] + 0.30
    steer = chain(sheet, "n", steer_x, steer_y, steer_sizes, gate_side="top")
    columns, steer_gates = steer.regions, dict(zip(steer_names, steer.gates))
    row_height = max(w for w, _ in steer_sizes)
    row_middle = steer_y + min(w for w, _ in steer_sizes) / 2
    for column, gate in ((columns[0], steer_gates["xrhi"]), (columns[-1], steer_gates["xrlo"])):
        stretch(sheet, column, rail[0])
        stretch(sheet, column, gate[3])
        sheet.box("met1", min(column[0], gate[0]), gate[1], max(column[2], gate[2]), gate[3])
    via1(sheet, steer_columns[3], row_middle)
    wire(sheet, "met2", [(hi_x, min(hi_stubs)), (hi_x, row_middle)], 2 * HALF_PAD)
    wire(sheet, "met2", [(lo_x, min(lo_stubs)), (lo_x, row_middle)], 2 * HALF_PAD)
    via1(sheet, hi_x, row_middle)
    via1(sheet, lo_x, row_middle)
    steer_top = steer_y + row_height + 0.625

    # select lines
    cal_hi_y = control_line(sheet, steer_top + 0.475 + LINE / 2, "cal_hi")
    cal_lo_y = control_line(sheet, cal_hi_y + LINE + 0.60, "cal_lo")

    # substrate tap under the inverters
    ptap_y = cal_lo_y + LINE / 2 + 0.30
    inverter_n_names, inverter_p_names = ["xihin", "xilon"], ["xihip", "xilop"]
    n_sizes = [w_and_l(CAL, name) for name in inverter_n_names]
    p_sizes = [w_and_l(CAL, name) for name in inverter_p_names]
    n_x = midpoint(CAL_TRACK) - column_centres(0.0, n_sizes)[1]
    p_x = midpoint(CAL_TRACK) - column_centres(0.0, p_sizes)[1]
    inverter_right = max(column_centres(n_x, n_sizes)[-1], column_centres(p_x, p_sizes)[-1]) + HALF_COLUMN
    ptap = supply_tap(sheet, "p", MIRROR_TAP[0], ptap_y, inverter_right + 0.2, ptap_y + TAP_HEIGHT, VSS_TRACK)

    # select inverters: nfets over the tap, pfets above them in their own well
    n_y = ptap_y + TAP_HEIGHT + TAP_TO_DIFF
    n_height = max(w for w, _ in n_sizes)
    p_y = n_y + n_height + 1.60
    p_height = max(w for w, _ in p_sizes)
    lower = chain(sheet, "n", n_x, n_y, n_sizes, gate_side="top")
    upper = chain(sheet, "p", p_x, p_y, p_sizes, gate_side="bottom")
    stretch(sheet, lower.regions[1], ptap[1] + 0.1)
    # outputs joined on met2, so the gates alone use met1 between the rows
    for index in (0, 2):
        low, high = middle(lower.regions[index]), middle(upper.regions[index])
        riser(sheet, [low, (low[0], p_y - 0.3), (high[0], p_y - 0.3), high])
    for low, high in zip(lower.gates, upper.gates):
        wire(sheet, "met1", [middle(low), (middle(low)[0], middle(high)[1]), middle(high)], 0.29)

    # well tap on vdd, and the well
    ntap_y = p_y + p_height + TAP_TO_DIFF
    well_left = round(upper.diff[0] - 0.20, 2)
    well_right = round(upper.diff[2] + 0.20, 2)
    ntap = supply_tap(sheet, "n", well_left, ntap_y, well_right, ntap_y + TAP_HEIGHT, VDD_TRACK)
    stretch(sheet, upper.regions[1], ntap[1] + 0.1)
    well_top = ntap_y + TAP_HEIGHT + 0.33
    sheet.box("nwell", well_left - 0.33, p_y - 0.33, well_right + 0.33, well_top)

    # select lines to the switch and inverter gates; inverter outputs to the replica switches
    for steer_name, inverter, line_y in (("xshi", lower.gates[0], cal_hi_y),
                                         ("xslo", lower.gates[1], cal_lo_y)):
        x, y_low = middle(steer_gates[steer_name])
        riser(sheet, [(x, y_low), (x, line_y), (middle(inverter)[0], line_y), middle(inverter)])
        line_via(sheet, x, line_y)
    for steer_name, output in (("xshir", lower.regions[0]), ("xslor", lower.regions[2])):
        x, y_low = middle(steer_gates[steer_name])
        out_x, out_y = middle(output)
        riser(sheet, [(out_x, out_y), (x, out_y), (x, y_low)])

    # line hold
    pre_w, pre_l = w_and_l(CAL, "xmpre")
    pre_y = well_top + 0.80
    hold = mos(sheet, "n", midpoint(CAL_TRACK) - HALF_COLUMN, pre_y, pre_w, pre_l)
    drain = hold.regions[1]
    hold_middle = pre_y + pre_w / 2
    via1(sheet, midpoint(CAL_TRACK), hold_middle)
    sheet.box("met1", drain[0], hold_middle - 0.15, midpoint(VDD_TRACK) + HALF_PAD, hold_middle + 0.15)
    via1(sheet, midpoint(VDD_TRACK), hold_middle)
    pre_line = hold.gate[3] + 0.40
    stretch(sheet, hold.gate, pre_line + 0.1)
    control_line(sheet, pre_line + LINE / 2, "cal_pre")

    # frame: tracks, cal down to the steering row, hvi
    height = close_block(sheet, pre_line + LINE + 0.50)
    sheet.box("met2", CAL_TRACK[0], row_middle - HALF_PAD, CAL_TRACK[1], height)
    sheet.label("met2", midpoint(CAL_TRACK), height - 0.4, "cal")
    return sheet


# column sink

SINK = "column_sink"
SINK_X = 1.40
CASCODE_GAP = 0.30
VSS_DROP_X = 2.60


def draw_column_sink(layout):
    sheet = Sheet(layout, SINK)
    out1, master = w_and_l(SINK, "xcascode_out1"), w_and_l(SINK, "xcascode_in")
    pair = [w_and_l(SINK, "xcascode_out2"), w_and_l(SINK, "xcascode_out3")]
    lower_sizes = [w_and_l(SINK, "xmirror_out3"), w_and_l(SINK, "xmirror_in")]
    upper_sizes = [w_and_l(SINK, "xmirror_out1"), w_and_l(SINK, "xmirror_out2")]

    # mirror units in two rows: OUT3 | IN below, OUT1 | OUT2 above, sharing their vss columns
    lower_y = 1.20
    lower = chain(sheet, "n", SINK_X, lower_y, lower_sizes, gate_side="bottom")
    ptap_y = lower_y + max(w for w, _ in lower_sizes) + TAP_TO_DIFF
    upper_y = ptap_y + TAP_HEIGHT + TAP_TO_DIFF
    upper = chain(sheet, "n", SINK_X, upper_y, upper_sizes, gate_side="top")
    for row in (lower, upper):
        first, last = row.gates[0], row.gates[-1]
        sheet.box("met1", first[0], first[1], last[2], last[3])

    # substrate tap between the rows, on vss through met2 over the tap_out column
    ptap = tap(sheet, "p", 2.00, ptap_y, round(lower.diff[2], 2), ptap_y + TAP_HEIGHT)
    stretch(sheet, lower.regions[1], ptap[3] - 0.1)
    stretch(sheet, upper.regions[1], ptap[1] + 0.1)
    tap_middle = midpoint(ptap[1::2])
    via1(sheet, VSS_DROP_X, tap_middle)
    wire(sheet, "met2", [(midpoint(VSS_TRACK), tap_middle), (VSS_DROP_X, tap_middle)], 2 * HALF_PAD)

    # tap_out strap over the mirror rows
    strap_y = upper.gates[0][3] + 0.30
    strap = (strap_y, strap_y + 2 * HALF_PAD)
    stretch(sheet, lower.regions[0], upper.regions[0][3])
    stretch(sheet, upper.regions[0], strap[1])
    stretch(sheet, upper.regions[2], strap[1])

    # cascode row, left to right: OUT1 | IN | OUT2 OUT3 (drains outside), all gates on ibias
    cascode_y = strap[1] + 0.80
    master_x = SINK_X + 2 * END + out1[1] + CASCODE_GAP
    pair_x = master_x + 2 * END + master[1] + CASCODE_GAP
    first = mos(sheet, "n", SINK_X, cascode_y, out1[0], out1[1], gate_side="bottom")
    middle_unit = mos(sheet, "n", master_x, cascode_y, master[0], master[1], gate_side="bottom")
    last = chain(sheet, "n", pair_x, cascode_y, pair, gate_side="bottom")
    cascode_height = max(out1[0], master[0], *(w for w, _ in pair))
    sheet.box("nsdm", SINK_X, cascode_y - 0.125, last.diff[2], cascode_y + cascode_height + 0.125)
    sheet.box("met1", SINK_X, strap[0], max(last.regions[1][2], upper.regions[2][2]), strap[1])
    if last.diff[2] > PITCH - 0.58:
        raise ValueError("column_sink: the cascode row is wider than the slice")

    # ibias: every gate on one strap that reaches the left edge, and the master's drain
    bias = (cascode_y - 0.61, cascode_y - 0.32)
    gate_right = max(box[2] for box in [first.gate, middle_unit.gate] + last.gates)
    sheet.box("met1", 0.0, bias[0], gate_right, bias[1])
    sheet.label("met1", 0.15, midpoint(bias), "ibias")
    stretch(sheet, middle_unit.regions[0], bias[0])
    bias_x = middle(lower.gates[0])[0]
    riser(sheet, [middle(lower.gates[0]), (bias_x, midpoint(bias))])
    via1(sheet, bias_x, middle(upper.gates[0])[1])

    # tap_out down from the output cascodes, tap_in from the master's mirror up to its cascode
    foot = cascode_y + 0.20
    for column in (first.regions[0], last.regions[1]):
        riser(sheet, [(midpoint(column[::2]), foot), (midpoint(column[::2]), midpoint(strap))])
    master_source = midpoint(middle_unit.regions[1][::2])
    mirror_drain = middle(lower.regions[2])
    riser(sheet, [mirror_drain, (mirror_drain[0], tap_middle), (master_source, tap_middle),
                  (master_source, foot)])

    # col drains on a strap over the row, onto the col track
    col_strap = (cascode_y + cascode_height + 0.25, cascode_y + cascode_height + 0.25 + 2 * HALF_PAD)
    sheet.box("met1", first.regions[1][0], col_strap[0], last.regions[2][2], col_strap[1])
    for column in (first.regions[1], last.regions[0], last.regions[2]):
        stretch(sheet, column, col_strap[1])
    via1(sheet, midpoint(COL_TRACK), midpoint(col_strap))

    # substrate taps beside and over the cascodes
    top_tap = col_strap[1] + 0.20
    supply_tap(sheet, "p", 0.60, cascode_y, 1.02, top_tap - 0.65, VSS_TRACK)
    supply_tap(sheet, "p", 0.68, top_tap, last.diff[2], top_tap + TAP_HEIGHT, VSS_TRACK)

    height = close_block(sheet, top_tap + TAP_HEIGHT + 0.50)
    sheet.label("met2", midpoint(COL_TRACK), height - 0.4, "col")
    return sheet


# sampling pair

SAMPLE = "sampling_pair"
BAR = 0.465

# taps and wells
TAP = 0.41
TAP_GAP = 0.37
WELL_MARGIN = 0.33
WELL_GAP = 2.2

HOLD_X = 5.0
LOAD_BASE = 1.4
LOAD_GAP = 0.65
LOAD_ROW_GAP = 0.9
FOLLOWER_FINGERS = 2

# KLayout's capm.2b wants the 0.14 um halos of two capm 1.2 apart, so the gap is at
# least 1.48. Each capm also stays 0.8 inside the slice so that it keeps Magic's 1.34
# from a neighbouring slice's bottom plate.
CAP_GAP = 1.8
# Magic wants met3 that is not a bottom plate 1.34 from capm.
ISLAND = 0.3
STACK_RISE = 1.34 + ISLAND + 0.16


def sample_size(name):
    return device(SAMPLE, name)


def flip(x):
    return PITCH - x


def column_x(l, index):
    """Centre of source/drain column number index, from the diff's left edge."""
    return 0.145 if index == 0 else END + index * l + (index - 1) * INNER + 0.395


def to_track(sheet, strap, track):
    """Carry a met1 strap sideways onto a vertical met2 track."""
    x = (track[0] + track[1]) / 2
    y = middle(strap)[1]
    if x > strap[2]:
        hwire(sheet, "met1", strap[2] - 0.1, x + 0.16, y, strap[3] - strap[1])
    else:
        hwire(sheet, "met1", x - 0.16, strap[0] + 0.1, y, strap[3] - strap[1])
    via1(sheet, x, y)


def jumper(sheet, x, gate_y, line_y, far_y):
    """Gate to its control line on met2, run on to the farther line of the pair.

    Both branches' jumpers then have the same length beside their hold wiring."""
    via1(sheet, x, gate_y)
    line_via(sheet, x, line_y)
    vwire(sheet, "met2", x, min(gate_y, far_y), max(gate_y, far_y))


# loads and bias master

def load_row(sheet, base, left, right, vs_x):
    """Two fingers of each load, signal left of the centre and reset right of it.

    Gates are lined up at the top, so one met1 bridge joins both gate bars."""
    s, r = sample_size("xload_s"), sample_size("xload_r")
    strap = tap(sheet, "n", left, base, right, base + TAP)
    to_track(sheet, strap, VDD_TRACK)
    widths = (s["w"] / s["nf"], r["w"] / r["nf"])
    top = base + TAP + TAP_GAP + max(widths)

    gates = []
    for params, width, x, out_x in ((s, widths[0], left, vs_x), (r, widths[1], CENTRE + LOAD_GAP / 2, flip(vs_x))):
        load = mos(sheet, "p", x, top - width, width, params["l"], fingers=2, gate_side="top")
        stretch(sheet, load.regions[0], strap[1])
        stretch(sheet, load.regions[2], strap[1])
        output = load.regions[1]
        y = middle(output)[1]
        sheet.box("met1", min(output[0], out_x - 0.16), y - 0.16, max(output[2], out_x + 0.16), y + 0.16)
        via1(sheet, out_x, y)
        gates.append(load.gate)

    bar = top + BAR
    hwire(sheet, "met1", gates[0][2] - 0.1, gates[1][0] + 0.1, bar, 0.29)
    via1(sheet, CENTRE, bar)
    return top, bar


def master_row(sheet, base, left, right):
    """The bias master, one finger on the centre line, with ibias out to the left edge."""
    m = sample_size("xmaster")
    strap = tap(sheet, "n", left, base, right, base + TAP)
    to_track(sheet, strap, VDD_TRACK)
    y = base + TAP + TAP_GAP
    x = CENTRE - diff_length(m["l"], 1) / 2
    master = mos(sheet, "p", x, y, m["w"], m["l"], fingers=1, gate_side="top")
    stretch(sheet, master.regions[0], strap[1])

    # diode connection
    drain, gate = master.regions[1], master.gate
    sheet.box("met1", drain[0], drain[3] - 0.1, drain[2], gate[3])
    sheet.box("met1", gate[2] - 0.1, gate[1], drain[2], gate[3])

    bar = y + m["w"] + BAR
    via1(sheet, CENTRE, bar)
    hwire(sheet, "met1", 0.0, gate[0] + 0.1, bar, 0.3)
    sheet.label("met1", 0.15, bar, "ibias")
    return y + m["w"], bar


def draw_loads(sheet, base):
    """Load rows with the master second from the bottom, all in one vdd well. Returns the well's top."""
    s, r = sample_size("xload_s"), sample_size("xload_r")
    if s["nf"] != r["nf"] or int(s["nf"]) % 2:
        raise ValueError("both loads need the same even finger count")
    left = CENTRE - LOAD_GAP / 2 - diff_length(s["l"], 2)
    right = CENTRE + LOAD_GAP / 2 + diff_length(r["l"], 2)
    rows = ["load"] * (int(s["nf"]) // 2)
    rows.insert(1, "master")

    bottom, bars = base, []
    for row in rows:
        if row == "master":
            top, bar = master_row(sheet, base, left, right)
        else:
            top, bar = load_row(sheet, base, left, right, (VS_TRACK[0] + VS_TRACK[1]) / 2)
        bars.append(bar)
        base = top + LOAD_ROW_GAP

    vwire(sheet, "met2", CENTRE, min(bars), max(bars))
    sheet.box("nwell", left - WELL_MARGIN, bottom - WELL_MARGIN, right + WELL_MARGIN, top + WELL_MARGIN)
    return top + WELL_MARGIN


def substrate_strap(sheet, y, left, right):
    strap = tap(sheet, "p", left, y, right, y + TAP)
    to_track(sheet, strap, VSS_TRACK)
    return middle(strap)[1]


# source followers

def draw_followers(sheet, well_bottom, vss_y):
    """Each follower in its own well on its source. Returns the heights of the two gate bars."""
    vs_x = (VS_TRACK[0] + VS_TRACK[1]) / 2
    bars = []
    for name, hold_x, out_x in (("xfollow_s", HOLD_X, vs_x), ("xfollow_r", flip(HOLD_X), flip(vs_x))):
        params = sample_size(name)
        width, l = params["w"] / FOLLOWER_FINGERS, params["l"]
        x = hold_x - column_x(l, 1)
        length = diff_length(l, FOLLOWER_FINGERS)
        tap_y = well_bottom + WELL_MARGIN
        y = tap_y + TAP + TAP_GAP
        follower = mos(sheet, "p", x, y, width, l, fingers=FOLLOWER_FINGERS, gate_side="top")
        strap = tap(sheet, "n", x, tap_y, x + length, tap_y + TAP)
        stretch(sheet, follower.regions[0], strap[1])
        stretch(sheet, follower.regions[2], strap[1])
        sheet.box("nwell", x - WELL_MARGIN, well_bottom, x + length + WELL_MARGIN, y + width + WELL_MARGIN)

        # drain down to the substrate strap
        drain_y = follower.regions[1][1] + 0.3
        via1(sheet, hold_x, drain_y)
        via1(sheet, hold_x, vss_y)
        vwire(sheet, "met2", hold_x, vss_y, drain_y)

        # output track up from the bottom edge
        out_y = middle(strap)[1]
        via1(sheet, out_x, out_y)
        sheet.box("met2", out_x - 0.2, 0.0, out_x + 0.2, out_y + 0.16)

        bars.append(y + width + BAR)
        via1(sheet, hold_x, bars[-1])
    return bars


# switches

def draw_switches(sheet, stack_y):
    """Transmission gates above the hold stacks, both drawn with col on the left.

    Returns the cell's top edge and the height where each hold run starts."""
    # shs and shr sit between two vss straps, so each hold sees both lines alike
    shr, shs = stack_y + 1.7, stack_y + 2.4
    control_line(sheet, shr, "shr")
    control_line(sheet, shs, "shs")
    ptap_y = shs + 0.6
    above = substrate_strap(sheet, ptap_y, 1.6, flip(1.6))
    below = shr - (above - shs)
    strap = sheet.box("met1", 1.6, below - 0.145, flip(1.6), below + 0.145)
    to_track(sheet, strap, VSS_TRACK)

    nfet_y = ptap_y + TAP + 1.1
    nfets = {branch: sample_size("xpassn_" + branch) for branch in "sr"}
    pfets = {branch: sample_size("xpassp_" + branch) for branch in "sr"}
    well_bottom = nfet_y + max(p["w"] for p in nfets.values()) + 0.4
    pfet_y = well_bottom + WELL_MARGIN + TAP + TAP_GAP
    pfet_top = pfet_y + max(p["w"] for p in pfets.values())
    bus_y = pfet_top + BAR + 0.16 + 0.2 + LINE / 2
    shr_n = bus_y + 0.7
    shs_n = shr_n + 0.7
    control_line(sheet, shr_n, "shr_n")
    control_line(sheet, shs_n, "shs_n")

    hold_tops, bus_ends, straps = [], [], []
    for branch, hold_x, lines in (("s", HOLD_X, (shs, shs_n)), ("r", flip(HOLD_X), (shr, shr_n))):
        n, p = nfets[branch], pfets[branch]
        nx = hold_x - column_x(n["l"], 1)
        px = hold_x - column_x(p["l"], 1)
        nfet = mos(sheet, "n", nx, nfet_y, n["w"], n["l"], gate_side="bottom")
        pfet = mos(sheet, "p", px, pfet_y, p["w"], p["l"], gate_side="top")

        # own vdd well, tapped underneath
        length = diff_length(p["l"], 1)
        straps.append(tap(sheet, "n", px, well_bottom + WELL_MARGIN, px + length, well_bottom + WELL_MARGIN + TAP))
        sheet.box("nwell", px - WELL_MARGIN, well_bottom, px + length + WELL_MARGIN, pfet_top + WELL_MARGIN)

        # gates to their lines
        jumper(sheet, nx + END + n["l"] / 2, nfet_y - BAR, lines[0], shr)
        jumper(sheet, px + END + p["l"] / 2, pfet_y + p["w"] + BAR, lines[1], shs_n)

        # col side: pfet straight up, nfet on met2
        col_n = middle(nfet.regions[0])
        via1(sheet, col_n[0], col_n[1])
        via1(sheet, col_n[0], bus_y)
        vwire(sheet, "met2", col_n[0], col_n[1], bus_y)
        col_p = pfet.regions[0]
        sheet.box("met1", col_p[0], col_p[3] - 0.1, col_p[2], bus_y)
        bus_ends += [col_n[0] - 0.16, col_p[2]]

        # hold side
        via1(sheet, hold_x, middle(nfet.regions[1])[1])
        hold_tops.append(middle(pfet.regions[1])[1])
        via1(sheet, hold_x, hold_tops[-1])

    # The bus runs on past the reset switch so that both hold columns sit under it alike.
    hwire(sheet, "met1", min(bus_ends), flip(HOLD_X) + 2.0, bus_y, LINE)
    col_x = (COL_TRACK[0] + COL_TRACK[1]) / 2
    via1(sheet, col_x, bus_y)

    # one vdd strap through both well taps
    sheet.box("met1", straps[0][0], straps[0][1], straps[1][2], straps[0][3])
    to_track(sheet, straps[1], VDD_TRACK)

    top = shs_n + LINE / 2 + 0.5
    sheet.box("met2", COL_TRACK[0], bus_y - 0.16, COL_TRACK[1], top)
    sheet.label("met2", col_x, top - 0.2, "col")
    return top, pfet_top + WELL_MARGIN, hold_tops


# hold capacitors

def draw_holds(sheet, capm_top, stack_y, gate_ys, hold_tops):
    """Both MIMs side by side under one vss plate, each top plate taken up to a stack beside the switches."""
    plates = []
    for branch, hold_x, gate_y, hold_top in zip("sr", (HOLD_X, flip(HOLD_X)), gate_ys, hold_tops):
        params = sample_size("xhold_" + branch)
        x = CENTRE - CAP_GAP / 2 - params["w"] if branch == "s" else CENTRE + CAP_GAP / 2
        bottom, top = mim(sheet, x, capm_top - params["l"], params["w"], params["l"])
        plates.append(bottom)

        sheet.box("met4", hold_x - 0.3, top[3] - 1.0, hold_x + 0.3, stack_y + ISLAND)
        sheet.box("met3", hold_x - ISLAND, stack_y - ISLAND, hold_x + ISLAND, stack_y + ISLAND)
        via3(sheet, hold_x, stack_y)
        via2(sheet, hold_x, stack_y)
        vwire(sheet, "met2", hold_x, gate_y, hold_top)

    # shared bottom plate, tied to the vss track below the capm
    plate_bottom = min(plate[1] for plate in plates) - 1.0
    plate_top = max(plate[3] for plate in plates)
    sheet.box("met3", plates[0][0], plate_bottom, plates[1][2], plate_top)

    # met4 shield on vss between the top plates, against hold_s to hold_r coupling
    sheet.box("met4", CENTRE - 0.2, plate_bottom, CENTRE + 0.2, plate_top)
    for y in cuts(plate_bottom, plate_top, 0.2, 2.0, 0.3):
        via3(sheet, CENTRE, y)
    vss_x = (VSS_TRACK[0] + VSS_TRACK[1]) / 2
    for y in (plate_bottom + 0.35, plate_bottom + 0.75):
        via2(sheet, vss_x, y)


# cell

def draw_sampling_pair(layout):
    sheet = Sheet(layout, SAMPLE)

    load_top = draw_loads(sheet, LOAD_BASE)
    vss_y = substrate_strap(sheet, load_top + 0.8, 1.6, flip(1.6))
    gate_ys = draw_followers(sheet, load_top + WELL_GAP, vss_y)

    # capm edges on a 10 nm grid keep mim()'s via3 rows evenly spaced
    capm_top = math.ceil((max(gate_ys) + 0.3) * 100) / 100
    stack_y = capm_top + STACK_RISE
    top, switch_well_top, hold_tops = draw_switches(sheet, stack_y)
    draw_holds(sheet, capm_top, stack_y, gate_ys, hold_tops)

    # 5 V marker over every device, kept inside the slice
    sheet.box("hvi", 0.4, LOAD_BASE - WELL_MARGIN - 0.2, PITCH - 0.4, switch_well_top + 0.2)

    # through tracks and outputs
    for track, name in ((VSS_TRACK, "vss"), (VDD_TRACK, "vdd")):
        sheet.box("met2", track[0], 0.0, track[1], top)
        sheet.label("met2", (track[0] + track[1]) / 2, 0.3, name)
    vs_x = (VS_TRACK[0] + VS_TRACK[1]) / 2
    sheet.label("met2", vs_x, 0.3, "vs")
    sheet.label("met2", flip(vs_x), 0.3, "vr")
    return sheet


# output buffer

# our own vertical met2 runs
OUT_TRACK = (1.60, 2.00)
TAIL_TRACK = (14.33, 14.63)
IBIAS_RISER = 14.00




# buffer_network

NETWORK_PITCH_SPACE = 0.69
HEAD = 2.16              # head length that resistor() draws at each end
RESISTOR_Y = 1.60
VREF_Y = 0.80

# left to right; a resistor's two segments sit mirrored about the centre line,
# so the four share one centroid and a linear gradient hits each alike
NETWORK_COLUMNS = [None, "xfeedback", "xvs", "xvr", "xvref", "xvref", "xvr", "xvs", "xfeedback", None]
# the net on each column's bottom head
NETWORK_ENDS = [None, "out", "vs", "inp", "inp", "vref", "vr", "inm", "inm", None]


def network_sizes():
    return {name: device("buffer_network", name) for name in NETWORK_COLUMNS if name}


def network_grid():
    """Left edge, pitch and poly width of the resistor columns, centred on the slice."""
    width = max(size["w"] for size in network_sizes().values())
    pitch = width + NETWORK_PITCH_SPACE
    count = len(NETWORK_COLUMNS)
    return PITCH / 2 - ((count - 1) * pitch + width) / 2, pitch, width


def network_exits():
    """x of the out, inp and inm exits at the network's bottom edge."""
    left, pitch, width = network_grid()
    centres = [left + index * pitch + width / 2 for index in range(len(NETWORK_COLUMNS))]
    inp = [centres[index] for index, end in enumerate(NETWORK_ENDS) if end == "inp"]
    inm = [centres[index] for index, end in enumerate(NETWORK_ENDS) if end == "inm"]
    # inm leaves at its outer column, clear of the vr step
    return {"out": centres[NETWORK_ENDS.index("out")], "inp": sum(inp) / 2, "inm": inm[-1]}


def draw_buffer_network(layout):
    sheet = Sheet(layout, "buffer_network")
    sizes = network_sizes()
    left, pitch, width = network_grid()
    count = len(NETWORK_COLUMNS)
    dummy_length = max(size["l"] for size in sizes.values()) / 2
    poly_top = RESISTOR_Y + 2 * HEAD + dummy_length

    # columns, each one series segment
    heads = []
    for index, name in enumerate(NETWORK_COLUMNS):
        length = sizes[name]["l"] / 2 if name else dummy_length
        segment_width = sizes[name]["w"] if name else width
        heads.append(resistor(sheet, left + index * pitch, RESISTOR_Y, length, width=segment_width)[0])
    bottoms = [pair[0] for pair in heads]
    tops = [pair[1] for pair in heads]
    centres = [middle(bottom)[0] for bottom in bottoms]
    head_y = middle(bottoms[0])[1]
    head_top = max(top[3] for top in tops)

    # one rpm and psdm over the group; column by column they would leave 0.11 um gaps
    group = (left - 0.29, RESISTOR_Y - 0.2, left + (count - 1) * pitch + width + 0.29, poly_top + 0.2)
    sheet.box("rpm", *group)
    sheet.box("psdm", *group)

    # series joins at the top, nested so that none crosses another
    inner = count // 2 - 1
    sheet.box("met1", tops[inner][0], tops[inner][1], tops[inner + 1][2], tops[inner][3])
    level = head_top
    for step in range(1, inner):
        low, high = inner - step, inner + 1 + step
        level = head_top + 0.25 + 0.6 * (step - 1)
        for column in (low, high):
            sheet.box("met1", tops[column][0], tops[column][1], tops[column][2], level + WIRE)
        sheet.box("met1", tops[low][0], level, tops[high][2], level + WIRE)

    # Substrate tap above the joins. Each dummy is strapped head to head onto it, so LVS sees
    # it shorted on vss and drops it.
    tap_bottom = level + WIRE + 0.7
    tap_box = tap(sheet, "p", centres[0] - 0.3, tap_bottom, centres[-1] + 0.3, tap_bottom + 0.5)
    for column in (0, count - 1):
        sheet.box("met1", bottoms[column][0], bottoms[column][1], bottoms[column][2], tap_box[3])
    to_vss(sheet, tap_box)
    top = tap_box[3] + 0.6

    # summing nodes join on met1 at the bottom heads
    for net in ("inp", "inm"):
        columns = [index for index, end in enumerate(NETWORK_ENDS) if end == net]
        hwire(sheet, "met1", bottoms[columns[0]][0], bottoms[columns[-1]][2], head_y)

    # vref line across the slice, fed from its column
    vref_column = NETWORK_ENDS.index("vref")
    hwire(sheet, "met1", 0.0, PITCH, VREF_Y, LINE)
    vwire(sheet, "met1", centres[vref_column], VREF_Y, bottoms[vref_column][1] + 0.1)

    # vs and vr come down their tracks and step over to their columns
    for net, span in (("vs", VS_TRACK), ("vr", VR_TRACK)):
        x = centres[NETWORK_ENDS.index(net)]
        via1(sheet, x, head_y)
        track(sheet, span, head_y - PAD / 2, top)
        sheet.box("met2", min(x - PAD / 2, span[0]), head_y - PAD / 2,
                  max(x + PAD / 2, span[1]), head_y + PAD / 2)
        sheet.label("met2", sum(span) / 2, top - 0.2, net)

    # out, inp and inm leave at the bottom edge on met2
    for net, x in network_exits().items():
        via1(sheet, x, head_y)
        vwire(sheet, "met2", x, 0.0, head_y, 0.4)
        sheet.label("met2", x, 0.2, net)

    track(sheet, VSS_TRACK, 0.0, top)
    sheet.label("met2", sum(VSS_TRACK) / 2, top - 0.2, "vss")
    sheet.label("met1", 0.3, VREF_Y, "vref")
    sheet.height = top
    return sheet


# buffer_amplifier

DEVICE_LEFT = 2.30       # sink rows, bias row and the null resistor
AMP_WELL = (5.60, 15.00)     # n-well of the loads and the output pfets
PFET_LEFT = 6.30
FIRST_OUT_X = 5.15       # met1 spine of first_out
QUAD_GAP = 0.50
AMP_ROW_GAP = 0.50           # diff to tap
BAR_GAP = 0.40           # between two facing gate bars


def nfet_hvi(sheet, x1, y1, x2, y2):
    sheet.box("hvi", x1 - 0.185, y1 - 0.185, x2 + 0.185, y2 + 0.185)


def draw_buffer_amplifier(layout):
    sheet = Sheet(layout, "buffer_amplifier")
    size = {name: device("buffer_amplifier", name) for name in
            ("xmmaster", "xmtail", "xmsink", "xminm", "xminp", "xmload_m", "xmload_o", "xmdrive",
             "xnull", "xmiller")}
    exits = network_exits()

    # bias row and the sink, gate ibias
    master_w, _ = split_fingers(size["xmmaster"])
    tail_w, tail_count = split_fingers(size["xmtail"])
    sink_w, sink_count = split_fingers(size["xmsink"], rows=2)
    bias_l = size["xmmaster"]["l"]
    sink_length = diff_length(size["xmsink"]["l"], sink_count)
    nfet_right = DEVICE_LEFT + sink_length

    bottom_tap = tap(sheet, "p", DEVICE_LEFT, 0.6, nfet_right, 1.1)
    to_vss(sheet, bottom_tap)
    row1 = bottom_tap[3] + AMP_ROW_GAP + 0.06
    master = mos(sheet, "n", DEVICE_LEFT, row1, master_w, bias_l)
    tail_x = master.diff[2] + 0.6
    tail = mos(sheet, "n", tail_x, row1, tail_w, size["xmtail"]["l"], tail_count)
    implant(sheet, "n", (master, tail))
    row1_top = max(master.diff[3], tail.diff[3])

    row2 = row1_top + 0.63 + BAR_GAP + 0.63
    sink_low = mos(sheet, "n", DEVICE_LEFT, row2, sink_w, size["xmsink"]["l"], sink_count, gate_side="bottom")
    middle_tap = tap(sheet, "p", DEVICE_LEFT, sink_low.diff[3] + AMP_ROW_GAP, nfet_right,
                     sink_low.diff[3] + AMP_ROW_GAP + 0.5)
    to_vss(sheet, middle_tap)
    row3 = middle_tap[3] + AMP_ROW_GAP
    sink_high = mos(sheet, "n", DEVICE_LEFT, row3, sink_w, size["xmsink"]["l"], sink_count)
    nfet_hvi(sheet, DEVICE_LEFT, bottom_tap[1], nfet_right, sink_high.gate[3])

    # sources to the taps
    for region in master.regions[0::2] + tail.regions[0::2]:
        stretch(sheet, region, bottom_tap[1])
    for region in sink_low.regions[0::2]:
        stretch(sheet, region, middle_tap[3])
    for region in sink_high.regions[0::2]:
        stretch(sheet, region, middle_tap[1])

    # ibias: facing gate bars, the master's drain, a riser to the upper sink row and the port
    bar = sheet.box("met1", master.gate[0], master.gate[1], sink_low.gate[2], sink_low.gate[3])
    stretch(sheet, master.regions[1], bar[1] + 0.1)
    bar_y = middle(bar)[1]
    hwire(sheet, "met1", 0.0, IBIAS_RISER, bar_y)
    via1(sheet, IBIAS_RISER, bar_y)
    upper_y = middle(sink_high.gate)[1]
    reach(sheet, sink_high.gate, IBIAS_RISER)
    via1(sheet, IBIAS_RISER, upper_y)
    vwire(sheet, "met2", IBIAS_RISER, bar_y, upper_y)
    sheet.label("met1", 0.15, bar_y, "ibias")

    # tail drain over to the tail track
    tail_y = middle(tail.diff)[1]
    drop_via(sheet, tail.regions[1], tail_y)
    hwire(sheet, "met2", middle(tail.regions[1])[0], TAIL_TRACK[1], tail_y, PAD)

    # sink drains to the out track
    for row in (sink_low, sink_high):
        y = middle(row.diff)[1]
        for region in row.regions[1::2]:
            drop_via(sheet, region, y)
        hwire(sheet, "met2", OUT_TRACK[0], middle(row.regions[-2])[0] + PAD / 2, y, PAD)

    # Miller capacitor, bottom plate on out
    miller = size["xmiller"]
    cap_x = 1.0
    cap_y = sink_high.gate[3] + 1.5
    _, top_plate = mim(sheet, cap_x, cap_y, miller["w"], miller["l"])
    out_x = sum(OUT_TRACK) / 2
    sheet.box("met3", out_x - 0.3, cap_y - 1.1, out_x + 0.3, cap_y)
    via2(sheet, out_x, cap_y - 0.75)
    cap_top = cap_y + miller["l"]

    # null resistor above the capacitor's left end, in two series segments
    null = size["xnull"]
    null_y = cap_top + 1.0
    (miller_head, first_top), (first_out_head, second_top) = resistor(
        sheet, DEVICE_LEFT, null_y, null["l"] / 2, width=null["w"], segments=2)
    sheet.box("met1", first_top[0], first_top[1], second_top[2], first_top[1] + WIRE)

    # The miller node climbs to met4 at the first head and comes down onto the plate's left
    # end, so a narrower capacitor still lands under it.
    miller_x, miller_y = middle(miller_head)
    stack(sheet, miller_x, miller_y, "met4")
    sheet.box("met3", miller_x - 0.19, miller_y - 0.19, miller_x + 0.19, miller_y + 0.6)
    sheet.box("met4", top_plate[0], top_plate[3] - 0.4, miller_x + 0.19, miller_y + 0.19)

    # n-well with the loads and the output pfets
    drive_w, drive_count = split_fingers(size["xmdrive"], rows=2)
    drive_l = size["xmdrive"]["l"]
    well_bottom = cap_top + 1.0
    low_tap = tap(sheet, "n", AMP_WELL[0] + 0.4, well_bottom + 0.33, AMP_WELL[1] - 0.33, well_bottom + 0.83)
    to_vdd(sheet, low_tap)
    drive_low = mos(sheet, "p", PFET_LEFT, low_tap[3] + AMP_ROW_GAP + 0.06, drive_w, drive_l, drive_count)
    row = drive_low.diff[3] + 0.63 + BAR_GAP + 0.63
    drive_high = mos(sheet, "p", PFET_LEFT, row, drive_w, drive_l, drive_count, gate_side="bottom")
    high_tap = tap(sheet, "n", AMP_WELL[0] + 0.4, drive_high.diff[3] + AMP_ROW_GAP,
                   AMP_WELL[1] - 0.33, drive_high.diff[3] + AMP_ROW_GAP + 0.5)
    to_vdd(sheet, high_tap)
    load_row = high_tap[3] + AMP_ROW_GAP + 0.06
    load_o = mos(sheet, "p", PFET_LEFT, load_row, size["xmload_o"]["w"], size["xmload_o"]["l"])
    load_m = mos(sheet, "p", load_o.diff[2] + 0.6, load_row, size["xmload_m"]["w"], size["xmload_m"]["l"])
    implant(sheet, "p", (load_o, load_m))
    well_top = load_m.gate[3] + 0.4
    sheet.box("nwell", AMP_WELL[0], well_bottom, AMP_WELL[1], well_top)
    sheet.box("hvi", AMP_WELL[0] - 0.2, well_bottom - 0.2, AMP_WELL[1] + 0.2, well_top + 0.2)

    for region in drive_low.regions[0::2]:
        stretch(sheet, region, low_tap[1])
    for region in drive_high.regions[0::2]:
        stretch(sheet, region, high_tap[3])
    for load in (load_o, load_m):
        stretch(sheet, load.regions[1], high_tap[1])

    # out from the drive drains
    for drive in (drive_low, drive_high):
        y = middle(drive.diff)[1]
        for region in drive.regions[1::2]:
            drop_via(sheet, region, y)
        hwire(sheet, "met2", OUT_TRACK[0], middle(drive.regions[-2])[0] + PAD / 2, y, PAD)

    # first_out spine: second null head, the joined drive gate bars, load_o drain
    sheet.box("met1", FIRST_OUT_X - WIRE / 2, drive_low.gate[1], drive_high.gate[2], drive_high.gate[3])
    hwire(sheet, "met1", first_out_head[0], FIRST_OUT_X + WIRE / 2, middle(first_out_head)[1])
    spine_low = middle(first_out_head)[1] - WIRE / 2
    hwire(sheet, "met1", FIRST_OUT_X - WIRE / 2, load_o.regions[0][2], middle(load_o.diff)[1])

    # first_mirror: load gates and load_m's drain
    mirror = sheet.box("met1", load_o.gate[0], load_o.gate[1], load_m.gate[2], load_o.gate[3])
    stretch(sheet, load_m.regions[0], mirror[1] + 0.1)

    # input quad, A B B A, gates toward the network
    halves = [size[name] for name in ("xminm", "xminp", "xminp", "xminm")]
    quad_length = sum(diff_length(half["l"], 1) for half in halves) + 3 * QUAD_GAP
    quad_left = PITCH / 2 - quad_length / 2
    tail_line = well_top + 1.3
    quad_y = tail_line + WIRE / 2 + 0.6
    quad = []
    x = quad_left
    for half in halves:
        quad.append(mos(sheet, "n", x, quad_y, half["w"] / 2, half["l"]))
        x = quad[-1].diff[2] + QUAD_GAP
    first_a, first_b, second_b, second_a = quad
    implant(sheet, "n", quad)
    quad_top = max(half.diff[3] for half in quad)
    quad_tap = tap(sheet, "p", quad_left - 0.9, quad_y, quad_left - 0.5, quad_top)
    to_vss(sheet, quad_tap)
    nfet_hvi(sheet, quad_tap[0], quad_y, second_a.diff[2], first_a.gate[3])

    # quad sources to the tail line and over to the tail track
    sources = [first_a.regions[1], first_b.regions[0], second_b.regions[1], second_a.regions[0]]
    for region in sources:
        stretch(sheet, region, tail_line - WIRE / 2)
    hwire(sheet, "met1", sources[0][0], sum(TAIL_TRACK) / 2 + PAD / 2, tail_line)
    via1(sheet, sum(TAIL_TRACK) / 2, tail_line)
    track(sheet, TAIL_TRACK, tail_y - PAD / 2, tail_line + PAD / 2)

    # first_out: inner drains bridged, then down and over to the spine
    inner = sheet.box("met1", first_b.regions[1][0], quad_y + 0.5, second_b.regions[0][2], quad_y + 0.5 + WIRE)
    inner_x, inner_y = middle(inner)
    via1(sheet, inner_x, inner_y)
    spine_top = (mirror[3] + tail_line) / 2
    vwire(sheet, "met2", inner_x, spine_top, inner_y, PAD)
    hwire(sheet, "met2", FIRST_OUT_X, inner_x, spine_top, PAD)
    via1(sheet, FIRST_OUT_X, spine_top)
    vwire(sheet, "met1", FIRST_OUT_X, spine_low, spine_top)

    # first_mirror: outer drains on met2, down the right side to the load gates
    outer_y = quad_top - 0.8
    left_x = drop_via(sheet, first_a.regions[0], outer_y)
    right_x = drop_via(sheet, second_a.regions[1], outer_y)
    hwire(sheet, "met2", left_x, right_x, outer_y, PAD)
    vwire(sheet, "met2", right_x, middle(mirror)[1], outer_y, PAD)
    reach(sheet, mirror, right_x)
    via1(sheet, right_x, middle(mirror)[1])

    # inputs: inp bridges the inner gates on met1, inm the outer gates on met2
    gate_y = middle(first_a.gate)[1]
    sheet.box("met1", first_b.gate[0], first_b.gate[1], second_b.gate[2], second_b.gate[3])
    top = gate_y + 1.6
    for gate in (first_a.gate, second_a.gate):
        via1(sheet, middle(gate)[0], gate_y)
    hwire(sheet, "met2", middle(first_a.gate)[0], exits["inm"] + 0.2, gate_y, PAD)
    vwire(sheet, "met2", exits["inm"], gate_y - PAD / 2, top, 0.4)
    riser_y = gate_y + 0.85
    vwire(sheet, "met1", exits["inp"], gate_y, riser_y)
    via1(sheet, exits["inp"], riser_y)
    vwire(sheet, "met2", exits["inp"], riser_y, top, 0.4)

    # out: from the network's exit over to the out track and down to the bottom edge
    vwire(sheet, "met2", exits["out"], riser_y - 0.2, top, 0.4)
    sheet.box("met2", OUT_TRACK[0], riser_y - 0.2, exits["out"] + 0.2, riser_y + 0.2)
    track(sheet, OUT_TRACK, 0.0, riser_y + 0.2)

    # supply tracks
    track(sheet, VSS_TRACK, 0.0, top)
    track(sheet, VDD_TRACK, 0.0, top)
    for net, x in (("inp", exits["inp"]), ("inm", exits["inm"])):
        sheet.label("met2", x, top - 0.2, net)
    sheet.label("met2", sum(OUT_TRACK) / 2, 0.2, "out")
    sheet.label("met2", sum(VSS_TRACK) / 2, 0.2, "vss")
    sheet.label("met2", sum(VDD_TRACK) / 2, 0.2, "vdd")
    sheet.height = top
    return sheet


# buffer

def draw_buffer(layout, amplifier=None, network=None):
    amplifier = amplifier or draw_buffer_amplifier(layout)
    network = network or draw_buffer_network(layout)
    sheet = Sheet(layout, "buffer")
    sheet.place(amplifier, 0.0, 0.0)
    sheet.place(network, 0.0, amplifier.height)
    top = amplifier.height + network.height

    # supply tracks the whole height; the network has no vdd of its own
    track(sheet, VSS_TRACK, 0.0, top)
    track(sheet, VDD_TRACK, 0.0, top)

    # ports again in this cell, each on a short piece of its own metal
    for child, offset, names in ((amplifier, 0.0, ("ibias", "out", "vdd")),
                                 (network, amplifier.height, ("vss", "vs", "vr", "vref"))):
        for name in names:
            layer, x, y = labels(child)[name][0]
            sheet.box(layer, x - 0.15, offset + y - 0.15, x + 0.15, offset + y + 0.15)
            sheet.label(layer, x, offset + y, name)
    sheet.height = top
    return sheet


# column slice

ROWS = 16
BLOCK_GAP = 3.0


def draw_column(layout):
    """The column blocks stacked from the buffer up, then the dummy row and the sixteen pixels."""
    blocks = [draw_buffer(layout), draw_sampling_pair(layout), draw_column_sink(layout), draw_calibration_source(layout)]
    pixel = draw_pixel(layout)
    sheet = Sheet(layout, "column")

    # each block sits one gap above the last, the tracks carried straight across the gap
    passing = {"sampling_pair": (VS_TRACK, VR_TRACK), "column_sink": (COL_TRACK,),
               "calibration_source": (COL_TRACK,), "pixel": (COL_TRACK, CAL_TRACK)}
    y, origin, below = 0.0, {}, None
    for block in blocks + [pixel]:
        box = block.cell.dbbox()
        if below is not None:
            y = below + BLOCK_GAP - min(box.bottom, 0.0)
            for span in (VSS_TRACK, VDD_TRACK) + passing[block.name]:
                track(sheet, span, below, y)
        origin[block.name] = y
        if block is pixel:
            break
        sheet.place(block, 0.0, y)
        below = y + box.top

    # 17 pixels in one orientation: the dummy row at the bottom, then rows 0 to 15
    base = origin["pixel"]
    for row in range(ROWS + 1):
        sheet.place(pixel, 0.0, base + row * PIXEL_HEIGHT)
    top = base + (ROWS + 1) * PIXEL_HEIGHT

    # the dummy row is held in reset with its switch off; its select is park_n
    for line in ("rst_n", "cal_en"):
        via2(sheet, midpoint(VSS_TRACK), base + midpoint(ROW_LINES[line]))

    # ports, labelled in this cell where each block has them
    marks = labels(pixel)
    for row in range(ROWS):
        offset = base + (row + 1) * PIXEL_HEIGHT
        for name in ("pd", "rst_n", "sel_n", "cal_en"):
            metal, x, y = marks[name][0]
            sheet.label(metal, x, offset + y, f"{name}{row}")
    metal, x, y = marks["sel_n"][0]
    sheet.label(metal, x, base + y, "park_n")
    for name in ("vdd", "vss", "vlog", "col", "cal"):
        metal, x, y = marks[name][0]
        sheet.label(metal, x, top - PIXEL_HEIGHT + y, name)
    rename = {
        "buffer": {"ibias": "ibias_buffer", "vref": "vref", "out": "out", "vs": "vs", "vr": "vr"},
        "sampling_pair": {"ibias": "ibias_sample", "shs": "shs", "shs_n": "shs_n", "shr": "shr", "shr_n": "shr_n"},
        "column_sink": {"ibias": "ibias_sink"},
        "calibration_source": {"iref": "iref", "cal_lo": "cal_lo", "cal_hi": "cal_hi", "cal_pre": "cal_pre"},
    }
    for block in blocks:
        marks = labels(block)
        for old, new in rename[block.name].items():
            metal, x, y = marks[old][0]
            sheet.label(metal, x, origin[block.name] + y, new)
    return sheet


# cells

def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


CELLS = {
    "pixel": draw_pixel,
    "level_shifter": draw_level_shifter,
    "calibration_source": draw_calibration_source,
    "column_sink": draw_column_sink,
    "sampling_pair": draw_sampling_pair,
    "buffer_amplifier": draw_buffer_amplifier,
    "buffer_network": draw_buffer_network,
    "buffer": draw_buffer,
    "column": draw_column,
}


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "gds"
    names = argv[2:] or list(CELLS)
    folder.mkdir(parents=True, exist_ok=True)
    for name in names:
        layout = new_layout()
        CELLS[name](layout)
        layout.write(str(folder / f"{name}.gds"))


if __name__ == "__main__":
    main(sys.argv)
