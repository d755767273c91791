"""The slice's grid: column pitch, through tracks on met2, and the wiring helpers that every block uses."""

import math

import klayout.db as db

from .kit import LAYERS, tap, via1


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
TAP_HEIGHT = 0.42
TAP_TO_DIFF = 0.40


# wiring

def middle(box):
    return round((box[0] + box[2]) / 2, 3), round((box[1] + box[3]) / 2, 3)


def midpoint(span):
    return round((span[0] + span[1]) / 2, 3)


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


def outline(sheet, height, width=PITCH, bottom=0.0):
    """The cell boundary (prBoundary), by default the full slice width."""
    layer = sheet.layout.layer(*LAYERS["outline"])
    sheet.cell.shapes(layer).insert(db.DBox(0.0, bottom, width, height))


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
