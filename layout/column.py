"""The column slice: the blocks stacked from the buffer up, then the dummy rows and the pixels."""

from .kit import Sheet, new_layout, via2
from .grid import CAL_TRACK, COL_TRACK, VDD_TRACK, VR_TRACK, VSS_TRACK, VS_TRACK, labels, midpoint, outline, track
from .pixel import PIXEL_HEIGHT, ROW_LINES, TRACKS as PIXEL_TRACKS, draw_pixel
from .calibration_source import draw_calibration_source
from .column_sink import draw_column_sink
from .sampling_pair import draw_sampling_pair
from .buffer import draw_buffer
from .shield import shield


ROWS = 16
BLOCK_GAP = 3.0

# the bias line that each block carries across the slice, by the column's port name
BIAS_LINES = {"buffer": "bias_buffer", "sampling_pair": "bias_sample", "column_sink": "bias_sink",
              "calibration_source": "bias_cal"}


def draw_blocks(layout):
    """The column blocks from the bottom edge up."""
    return [draw_buffer(layout), draw_sampling_pair(layout), draw_column_sink(layout),
            draw_calibration_source(layout)]


def stacking(sheets):
    """Where each sheet's origin sits in the column, each one gap above the last: {name: y}."""
    y, origin, below = 0.0, {}, None
    for sheet in sheets:
        box = sheet.cell.dbbox()
        if below is not None:
            y = below + BLOCK_GAP - min(box.bottom, 0.0)
        origin[sheet.name] = y
        below = y + box.top
    return origin


def bias_frame():
    """Height of each bias line in the column, and the top of the highest block, from the blocks
    as they are drawn now; the bias cell is drawn to these."""
    blocks = draw_blocks(new_layout())
    origin = stacking(blocks)
    heights = {BIAS_LINES[block.name]: origin[block.name] + labels(block)["bias"][0][2] for block in blocks}
    top = max(origin[block.name] + block.cell.dbbox().top for block in blocks)
    return heights, top


def draw_column(layout):
    """The column blocks stacked from the buffer up, then the dummy row, the sixteen pixels and the top dummy."""
    blocks = draw_blocks(layout)
    pixel = draw_pixel(layout)
    sheet = Sheet(layout, "column")
    origin = stacking(blocks + [pixel])

    # blocks, with the tracks carried straight across each gap
    passing = {"sampling_pair": (VS_TRACK, VR_TRACK), "column_sink": (COL_TRACK,),
               "calibration_source": (COL_TRACK,), "pixel": ()}
    gaps = []
    for block, above in zip(blocks, blocks[1:] + [pixel]):
        below = origin[block.name] + block.cell.dbbox().top
        for span in (VSS_TRACK, VDD_TRACK) + passing[above.name]:
            track(sheet, span, below, origin[above.name])
        sheet.place(block, 0.0, origin[block.name])
        gaps.append((below + origin[above.name]) / 2)

    # The pixels carry col and cal in their left band, clear of the junction, so both jog there
    # in the gap below the pixels: col lower, so that the two never cross.
    below = origin["calibration_source"] + blocks[-1].cell.dbbox().top
    for span, target, y in ((COL_TRACK, PIXEL_TRACKS["col"], below + 1.0), (CAL_TRACK, PIXEL_TRACKS["cal"], below + 2.0)):
        track(sheet, span, below, y + 0.2)
        sheet.box("met2", target[0], y - 0.2, span[1], y + 0.2)
        track(sheet, target, y - 0.2, origin["pixel"])

    # 18 pixels in one orientation: the dummy row at the bottom, rows 0 to 15, the top dummy
    base = origin["pixel"]
    for row in range(ROWS + 2):
        sheet.place(pixel, 0.0, base + row * PIXEL_HEIGHT)
    top = base + (ROWS + 1) * PIXEL_HEIGHT
    sheet.pixel_rows = [base + row * PIXEL_HEIGHT for row in range(ROWS + 2)]

    # Both dummies are held in reset with their switch off. The bottom one's select is park;
    # the top one is never selected.
    for line in ("rst_n", "cal_en"):
        for y in (base, top):
            via2(sheet, midpoint(VSS_TRACK), y + midpoint(ROW_LINES[line]))
    via2(sheet, midpoint(VSS_TRACK), top + midpoint(ROW_LINES["sel"]))

    # light shield, open over the sixteen photodiodes and tied to vss in every gap
    x1, y1, x2, y2 = pixel.junction
    openings = [(x1, base + row * PIXEL_HEIGHT + y1, x2, base + row * PIXEL_HEIGHT + y2) for row in range(1, ROWS + 1)]
    outline(sheet, base + (ROWS + 2) * PIXEL_HEIGHT)
    shield(sheet, openings, gaps)

    # ports, labelled in this cell where each block has them
    marks = labels(pixel)
    for row in range(ROWS):
        offset = base + (row + 1) * PIXEL_HEIGHT
        for name in ("pd", "rst_n", "sel", "cal_en"):
            metal, x, y = marks[name][0]
            sheet.label(metal, x, offset + y, f"{name}{row}")
    metal, x, y = marks["sel"][0]
    sheet.label(metal, x, base + y, "park")
    for name in ("vdd", "vss", "vlog", "col", "cal"):
        metal, x, y = marks[name][0]
        sheet.label(metal, x, top - PIXEL_HEIGHT + y, name)
    rename = {
        "buffer": {"vref": "vref", "out": "out", "vs": "vs", "vr": "vr"},
        "sampling_pair": {"shs": "shs", "shs_n": "shs_n", "shr": "shr", "shr_n": "shr_n"},
        "column_sink": {},
        "calibration_source": {"cal_lo": "cal_lo", "cal_hi": "cal_hi", "cal_pre": "cal_pre"},
    }
    for block in blocks:
        marks = labels(block)
        ports = dict(rename[block.name], bias=BIAS_LINES[block.name])
        for old, new in ports.items():
            metal, x, y = marks[old][0]
            sheet.label(metal, x, origin[block.name] + y, new)
    return sheet
