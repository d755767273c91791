"""The bias cell at the array's left edge: each line's master at its line's height, and its decoupling MIM."""

from .kit import Sheet, mim, mos, new_layout, tap, via1, via2, via3
from .netlist import device, w_and_l
from .grid import HALF_PAD, LINE, TAP_HEIGHT, hwire, middle, midpoint, outline, stretch, vwire
from .calibration_source import BIAS_Y, GATE_RISER_X, MIRROR_GAP, MIRROR_TAP, MIRROR_X, MIRROR_Y, mirror_unit
from .column import bias_frame, draw_column
from .pixel import STRAPS, strap_via
from .shield import TIE_CLEARANCE, free_ties, own_outline, shield


BIAS = "bias"
WIDTH = 14.0
VSS_RAIL = (0.40, 1.20)
VDD_RAIL = (WIDTH - 1.20, WIDTH - 0.40)

DEVICE_X = 2.00
# Every line reaches its MIM through the gate riser's lane, beside the devices; the via stack
# sits a little to the right of the lane, clear of the vss rail.
RISER_X = GATE_RISER_X
STACK_X = RISER_X + 0.25
# A capm keeps 1.25 um inside the cell's right edge, so it keeps Magic's 1.34 from the
# leftmost slice's met3, and the bottom plate's vias keep clear of it.
CAP_X = 1.25
# Magic wants met3 that is not a bottom plate 1.34 from capm.
ISLAND = 0.30
STACK_RISE = 1.34 + ISLAND
PLATE_VIA = {"vss": 0.65, "vdd": WIDTH - 0.80}
DEVICE_GAP = 0.465       # a gate bar's centre from its diffusion
LOWER_DROP = 0.80


def line(sheet, y, name):
    """A line from the riser lane to the right edge, where the leftmost slice takes it on."""
    hwire(sheet, "met1", RISER_X - HALF_PAD, WIDTH, y, LINE)
    sheet.label("met1", WIDTH - 0.15, y, name)
    via1(sheet, RISER_X, y)


def vss_tap(sheet, y1, y2):
    """A substrate tap strip under the vss rail, tied to it by a via every few um."""
    strip = tap(sheet, "p", MIRROR_TAP[0], y1, MIRROR_TAP[1], y2)
    for y in range(int(y1) + 1, int(y2)):
        via1(sheet, midpoint(strip[::2]), y + 0.5)
    return strip


def decap(sheet, name, line_y, bottom, rail):
    """A line's MIM with its capm from bottom up, its top plate taken down (or up) the riser lane
    to the line, its bottom plate onto the rail."""
    size = device(BIAS, name)
    plate, top_plate = mim(sheet, CAP_X, bottom, size["w"], size["l"])
    if CAP_X + size["w"] > WIDTH - 1.25:
        raise ValueError(f"bias: {name} is wider than the cell")

    # top plate to a via stack clear of the capm, on the line's side
    if line_y < bottom:
        island = bottom - STACK_RISE
        sheet.box("met4", STACK_X - 0.3, island - ISLAND, STACK_X + 0.3, top_plate[1] + 1.0)
    else:
        island = bottom + size["l"] + STACK_RISE
        sheet.box("met4", STACK_X - 0.3, top_plate[3] - 1.0, STACK_X + 0.3, island + ISLAND)
    sheet.box("met3", STACK_X - ISLAND, island - ISLAND, STACK_X + ISLAND, island + ISLAND)
    via3(sheet, STACK_X, island)
    via2(sheet, STACK_X, island)
    vwire(sheet, "met2", RISER_X, min(island, line_y), max(island, line_y), 2 * HALF_PAD)
    hwire(sheet, "met2", RISER_X, STACK_X, island, 2 * HALF_PAD)

    # bottom plate onto its rail along one side
    x = PLATE_VIA[rail]
    sheet.box("met3", min(x - 0.19, plate[0]), plate[1], max(x + 0.19, plate[2]), plate[3])
    for y in range(int(plate[1]) + 1, int(plate[3]), 4):
        via2(sheet, x, y + 0.5)


def source_to_tap(sheet, source, strip):
    sheet.box("met1", strip[0], source[1], source[2], source[3])


def buffer_master(sheet, y):
    """One 4/2 unit over its line, diode-connected through its right-hand column."""
    w, length = w_and_l(BIAS, "xbuffer")
    unit = mos(sheet, "n", DEVICE_X, y + DEVICE_GAP, w, length, gate_side="bottom")
    source, drain = unit.regions
    strip = vss_tap(sheet, unit.diff[1], unit.diff[3])
    source_to_tap(sheet, source, strip)
    stretch(sheet, drain, y)
    return unit.diff[3]


def sample_master(sheet, y):
    """The pfet over its line in a well of its own, drain on the left down to the line, source to vdd."""
    w, length = w_and_l(BIAS, "xsample")
    unit = mos(sheet, "p", DEVICE_X, y + DEVICE_GAP, w, length, gate_side="bottom")
    drain, source = unit.regions
    stretch(sheet, drain, y)
    ntap_x = (unit.diff[2] + 0.40, unit.diff[2] + 0.40 + TAP_HEIGHT)
    ntap = tap(sheet, "n", ntap_x[0], unit.diff[1], ntap_x[1], unit.diff[3])
    sheet.box("met1", source[0], source[1], ntap[2], source[3])
    sheet.box("met1", source[0], middle(source)[1] - 0.15, midpoint(VDD_RAIL) + HALF_PAD, middle(source)[1] + 0.15)
    via1(sheet, midpoint(VDD_RAIL), middle(source)[1])
    sheet.box("nwell", unit.diff[0] - 0.33, unit.diff[1] - 0.33, ntap_x[1] + 0.33, unit.diff[3] + 0.33)


def sink_master(sheet, y):
    """The lower unit under its line and the cascode over it, both gates on the line, the lower
    unit's bar far enough down that the two bars' contacts keep apart.

    The cascode's drain (left column) drops onto the line; its source (right column) reaches the
    lower unit's drain on met2 beside both channels."""
    mirror_w, mirror_l = w_and_l(BIAS, "xsink_mirror")
    cascode_w, cascode_l = w_and_l(BIAS, "xsink_cascode")
    lower = mos(sheet, "n", DEVICE_X, y - LOWER_DROP - DEVICE_GAP - mirror_w, mirror_w, mirror_l, gate_side="top")
    upper = mos(sheet, "n", DEVICE_X, y + DEVICE_GAP, cascode_w, cascode_l, gate_side="bottom")
    sheet.box("met1", lower.gate[0], lower.gate[1], lower.gate[2], y)
    strip = vss_tap(sheet, lower.diff[1], lower.diff[3])
    source_to_tap(sheet, lower.regions[0], strip)
    vss_tap(sheet, upper.diff[1], upper.diff[3])
    stretch(sheet, upper.regions[0], y)

    tap_x = middle(lower.regions[1])[0]
    source_x = middle(upper.regions[1])[0]
    turn = upper.diff[1] + 0.60
    via1(sheet, source_x, turn)
    vwire(sheet, "met2", tap_x, middle(lower.regions[1])[1], turn + HALF_PAD, 2 * HALF_PAD)
    hwire(sheet, "met2", source_x - HALF_PAD, tap_x + HALF_PAD, turn, 2 * HALF_PAD)
    via1(sheet, tap_x, middle(lower.regions[1])[1])
    return lower.diff[1], upper.diff[3]


def cal_master(sheet, y):
    """The reference unit between two dummies, drawn as the slice's mirror units from its line up."""
    first = y - BIAS_Y + MIRROR_Y
    w, length = w_and_l(BIAS, "xcal")
    mirror_unit(sheet, "dummy", first, None)
    unit = mos(sheet, "n", MIRROR_X, first + w + MIRROR_GAP, w, length)
    source, drain = unit.regions
    strip = tap(sheet, "p", MIRROR_TAP[0], unit.diff[1], MIRROR_TAP[1], unit.diff[3])
    source_to_tap(sheet, source, strip)
    via1(sheet, midpoint(strip[::2]), middle(unit.diff)[1])
    stretch(sheet, drain, unit.gate[3])
    sheet.box("met1", RISER_X - HALF_PAD, unit.gate[1], drain[2], unit.gate[3])
    via1(sheet, RISER_X, middle(unit.gate)[1])
    top_dummy = mirror_unit(sheet, "dummy", first + 2 * (w + MIRROR_GAP), None)
    return top_dummy[3]


def column_frame():
    """Top of the column's outline and the bottom edge of each of its pixels, from the column as
    it is drawn now."""
    column = draw_column(new_layout())
    return own_outline(column).top, column.pixel_rows


def straps(sheet, rows):
    """The pixels' vss and vdd straps from each rail to the right edge, at every pixel row, so that
    the leftmost slice's straps end on them; vlog's strap ends at the slice's edge."""
    for name, rail in (("vss", VSS_RAIL), ("vdd", VDD_RAIL)):
        metal, low, high = STRAPS[name]
        x = midpoint(rail)
        for row in rows:
            y = row + (low + high) / 2
            sheet.box(metal, rail[0], row + low, WIDTH, row + high)
            strap_via(sheet, x, y, from_met1=False)


def draw_bias(layout):
    sheet = Sheet(layout, BIAS)
    heights, blocks_top = bias_frame()
    height, rows = column_frame()

    # masters on their lines, each MIM beside its master
    buffer_y = heights["bias_buffer"]
    line(sheet, buffer_y, "bias_buffer")
    top = buffer_master(sheet, buffer_y)
    decap(sheet, "xbuffer_decap", buffer_y, top + 1.0 + STACK_RISE, "vss")

    sample_y = heights["bias_sample"]
    line(sheet, sample_y, "bias_sample")
    sample_master(sheet, sample_y)
    sample_cap = device(BIAS, "xsample_decap")
    decap(sheet, "xsample_decap", sample_y, sample_y - 1.0 - STACK_RISE - sample_cap["l"], "vdd")

    sink_y = heights["bias_sink"]
    line(sheet, sink_y, "bias_sink")
    lowest, _ = sink_master(sheet, sink_y)
    sink_cap = device(BIAS, "xsink_decap")
    decap(sheet, "xsink_decap", sink_y, lowest - 1.0 - STACK_RISE - sink_cap["l"], "vss")

    cal_y = heights["bias_cal"]
    line(sheet, cal_y, "bias_cal")
    top = cal_master(sheet, cal_y)
    decap(sheet, "xcal_decap", cal_y, top + 0.5 + STACK_RISE, "vss")

    if sheet.cell.dbbox().top > blocks_top:
        raise ValueError("bias: a master or a MIM reaches above the column's blocks")

    # Beside the pixels the cell holds its two rails and the shield alone, so the row lines can
    # cross it on met3 from the array's left edge, and a supply strap on any metal but met2 can
    # reach a rail at any height.
    for rail, name in ((VSS_RAIL, "vss"), (VDD_RAIL, "vdd")):
        sheet.box("met2", rail[0], 0.0, rail[1], height)
        sheet.label("met2", midpoint(rail), 0.4, name)
    straps(sheet, rows)
    sheet.box("hvi", 0.40, 0.30, WIDTH - 0.40, blocks_top - 0.30)
    outline(sheet, height, WIDTH)

    # light shield over the whole outline, tied down beside the blocks wherever the rail is
    # clear of the MIMs; a tie's met3 beside the pixels would meet a row line
    shield(sheet, ties=[y for y in free_ties(sheet, 40.0) if y < blocks_top - TIE_CLEARANCE])
    return sheet
