"""The light shield: a vss plate on met5 over a whole cell, open over the photodiodes only."""

import klayout.db as db

from .coverage import OUTLINE
from .kit import LAYERS, via2, via3, via4
from .grid import VSS_TRACK, midpoint

# a tie's via stack keeps this far from any other met3, met4 or MIM
TIE_CLEARANCE = 2.0


def own_outline(sheet):
    """The cell's own boundary box, not its children's."""
    boxes = [shape.dbox for shape in sheet.cell.shapes(sheet.layout.layer(*OUTLINE)).each()]
    if len(boxes) != 1:
        raise ValueError(f"{sheet.name}: {len(boxes)} outlines, one expected")
    return boxes[0]


def free_ties(sheet, step, x=None):
    """Heights every step um up the vss track where a tie's via stack finds no met3, met4 or MIM."""
    x = midpoint(VSS_TRACK) if x is None else x
    dbu = sheet.layout.dbu
    crowded = db.Region()
    for name in ("met3", "met4", "capm"):
        crowded += db.Region(sheet.cell.begin_shapes_rec(sheet.layout.layer(*LAYERS[name])))
    box = own_outline(sheet)
    found = []
    y = box.bottom + step / 2
    while y < box.top - TIE_CLEARANCE:
        probe = db.DBox(x - TIE_CLEARANCE, y - TIE_CLEARANCE, x + TIE_CLEARANCE, y + TIE_CLEARANCE)
        if (crowded & db.Region(probe.to_itype(dbu))).is_empty():
            found.append(round(y, 3))
        y += step
    return found


def shield(sheet, openings=(), ties=()):
    """met5 over the cell's outline less the openings, tied down to the vss track by a via stack
    at each height in ties."""
    dbu = sheet.layout.dbu
    plate = db.Region(own_outline(sheet).to_itype(dbu))
    for opening in openings:
        plate -= db.Region(db.DBox(*opening).to_itype(dbu))
    sheet.cell.shapes(sheet.layout.layer(*LAYERS["met5"])).insert(plate)

    if not ties:
        raise ValueError(f"{sheet.name}: a shield with no tie to vss")
    x = midpoint(VSS_TRACK)
    for y in ties:
        via2(sheet, x, y)
        via3(sheet, x, y)
        via4(sheet, x, y)
        # met3 between two vias alone is under its least area
        sheet.box("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
