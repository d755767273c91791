"""The light shield: a vss plate on met5 over a whole cell, open over the photodiodes only."""

import klayout.db as db

from .kit import LAYERS, via2, via3, via4
from .grid import PITCH, VSS_TRACK, midpoint


def shield(sheet, openings=(), ties=()):
    """met5 over the cell's full width and height less the openings, tied down to the vss track
    by a via stack at each height in ties (each clear of met3 and met4 for 0.6 um)."""
    box = sheet.cell.dbbox()
    plate = db.Region(db.DBox(0.0, box.bottom, PITCH, box.top).to_itype(sheet.layout.dbu))
    for opening in openings:
        plate -= db.Region(db.DBox(*opening).to_itype(sheet.layout.dbu))
    sheet.cell.shapes(sheet.layout.layer(*LAYERS["met5"])).insert(plate)

    x = midpoint(VSS_TRACK)
    for y in ties:
        via2(sheet, x, y)
        via3(sheet, x, y)
        via4(sheet, x, y)
        # met3 between two vias alone is under its least area
        sheet.box("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
