"""The buffer's difference network: four res_high_po resistors as interleaved series segments."""

from .kit import Sheet, cuts, resistor, tap, via1
from .netlist import device
from .grid import (LINE, PAD, PITCH, VR_TRACK, VSS_TRACK, VS_TRACK, WIRE, hwire, middle, midpoint, outline,
                   to_vss, track, vwire, wire)


NETWORK_PITCH_SPACE = 0.69
HEAD = 2.16              # head length that resistor() draws at each end
RESISTOR_Y = 1.60
VREF_Y = 0.80
TAP_WIDTH = 0.41
TAP_TO_RESISTOR = 0.55   # poly resistor to tap, 0.48 least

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

    # Substrate tap above the joins and down both sides along the bodies, so each resistor sees
    # the same substrate. Each dummy is strapped head to head onto it, so LVS sees it shorted on
    # vss and drops it.
    # Tap ends on a 0.01 um grid, or the contact rows round unevenly.
    tap_bottom = round(level + WIRE + 0.7, 2)
    outer = (round(left - TAP_TO_RESISTOR - TAP_WIDTH, 2), round(left + (count - 1) * pitch + width + TAP_TO_RESISTOR, 2))
    tap_box = tap(sheet, "p", outer[0], tap_bottom, outer[1] + TAP_WIDTH, tap_bottom + 0.5)
    for x in outer:
        leg = tap(sheet, "p", x, RESISTOR_Y, x + TAP_WIDTH, tap_bottom)
        for layer in ("li", "met1"):
            sheet.box(layer, leg[0], leg[3] - 0.3, leg[2], tap_box[1] + 0.3)
        sheet.box("psdm", x, RESISTOR_Y - 0.2, x + TAP_WIDTH, poly_top + 0.2)
    sheet.box("psdm", outer[0], RESISTOR_Y - 0.2, outer[1] + TAP_WIDTH, poly_top + 0.2)
    for y in cuts(RESISTOR_Y, tap_bottom, PAD, 10.0, 0.5):
        via1(sheet, midpoint(VSS_TRACK), y)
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

    # vs and vr come down over the dummies, never over a resistor's body, and step over to their
    # columns' bottom heads below the bodies
    jog_y = middle(tap_box)[1]
    step_y = RESISTOR_Y + HEAD - 0.35
    for net, span, dummy in (("vs", VS_TRACK, 0), ("vr", VR_TRACK, count - 1)):
        x = centres[NETWORK_ENDS.index(net)]
        track(sheet, span, jog_y - PAD / 2, top)
        wire(sheet, "met2", [(midpoint(span), jog_y), (centres[dummy], jog_y), (centres[dummy], step_y),
                             (x, step_y)], PAD)
        via1(sheet, x, step_y)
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
    outline(sheet, top)
    return sheet
