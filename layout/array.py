"""A three-column array: the bias cell and three slices placed by abutment, with no other wiring."""

import re

from .kit import Sheet
from .grid import PITCH, labels, outline
from .bias import WIDTH, draw_bias
from .column import draw_column

COLUMNS = 3
# ports that each slice has apart; the rest are the lines that abutment joins
OWN = re.compile(r"(out|pd\d+)$")
SUPPLIES = ("vdd", "vss", "vlog")
INNER = ("col", "cal", "vs", "vr")


def draw_array(layout):
    bias = draw_bias(layout)
    column = draw_column(layout)
    sheet = Sheet(layout, "array")
    sheet.place(bias, 0.0, 0.0)
    for index in range(COLUMNS):
        sheet.place(column, WIDTH + index * PITCH, 0.0)
    height = column.cell.dbbox().top
    outline(sheet, height, WIDTH + COLUMNS * PITCH)

    # Ports: each slice's own with its index, and everything shared once. The supplies are labelled
    # on the leftmost slice alone, so LVS sees them joined through the straps and nothing else.
    for name, places in labels(column).items():
        if name in INNER:
            continue
        metal, x, y = places[0]
        if OWN.match(name):
            for index in range(COLUMNS):
                sheet.label(metal, WIDTH + index * PITCH + x, y, f"{name}_{index}")
        elif name in SUPPLIES:
            sheet.label(metal, WIDTH + x, y, name)
        elif not name.startswith("bias_"):
            sheet.label(metal, WIDTH + PITCH + x, y, name)
    for name, places in labels(bias).items():
        if name not in SUPPLIES:
            metal, x, y = places[0]
            sheet.label(metal, x, y, name)
    return sheet
