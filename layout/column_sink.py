"""The cascoded column sink."""

from .kit import END, Sheet, chain, mos, tap, via1
from .netlist import w_and_l
from .grid import (COL_TRACK, HALF_PAD, PITCH, TAP_HEIGHT, TAP_TO_DIFF, VSS_TRACK, close_block, middle,
    midpoint, riser, stretch, supply_tap, wire)


SINK = "column_sink"
SINK_X = 1.40
CASCODE_GAP = 0.30
VSS_DROP_X = 2.60


def draw_column_sink(layout):
    sheet = Sheet(layout, SINK)
    out1 = w_and_l(SINK, "xcascode_out1")
    pair = [w_and_l(SINK, "xcascode_out2"), w_and_l(SINK, "xcascode_out3")]
    lower_sizes = [w_and_l(SINK, "xmirror_out3")]
    upper_sizes = [w_and_l(SINK, "xmirror_out1"), w_and_l(SINK, "xmirror_out2")]

    # mirror units in two rows: OUT3 below, OUT1 | OUT2 above, sharing their vss column
    lower_y = 1.20
    lower = chain(sheet, "n", SINK_X, lower_y, lower_sizes, gate_side="bottom")
    ptap_y = lower_y + max(w for w, _ in lower_sizes) + TAP_TO_DIFF
    upper_y = ptap_y + TAP_HEIGHT + TAP_TO_DIFF
    upper = chain(sheet, "n", SINK_X, upper_y, upper_sizes, gate_side="top")
    for row in (lower, upper):
        first, last = row.gates[0], row.gates[-1]
        sheet.box("met1", first[0], first[1], last[2], last[3])

    # substrate tap between the rows, on vss through met2
    ptap = tap(sheet, "p", 2.00, ptap_y, round(upper.diff[2], 2), ptap_y + TAP_HEIGHT)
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

    # cascode row, left to right: OUT1 | OUT2 OUT3 (drains outside), all gates on the line
    cascode_y = strap[1] + 0.80
    pair_x = SINK_X + 2 * END + out1[1] + CASCODE_GAP
    first = mos(sheet, "n", SINK_X, cascode_y, out1[0], out1[1], gate_side="bottom")
    last = chain(sheet, "n", pair_x, cascode_y, pair, gate_side="bottom")
    cascode_height = max(out1[0], *(w for w, _ in pair))
    sheet.box("nsdm", SINK_X, cascode_y - 0.125, last.diff[2], cascode_y + cascode_height + 0.125)
    sheet.box("met1", SINK_X, strap[0], max(last.regions[1][2], upper.regions[2][2]), strap[1])
    if last.diff[2] > PITCH - 0.58:
        raise ValueError("column_sink: the cascode row is wider than the slice")

    # The bias line crosses the slice on the cascodes' gate bars; the mirror rows' gates
    # reach it through one riser.
    bias = (cascode_y - 0.61, cascode_y - 0.32)
    sheet.box("met1", 0.0, bias[0], PITCH, bias[1])
    sheet.label("met1", 0.15, midpoint(bias), "bias")
    bias_x = middle(lower.gates[0])[0]
    riser(sheet, [middle(lower.gates[0]), (bias_x, midpoint(bias))])
    via1(sheet, bias_x, middle(upper.gates[0])[1])

    # tap_out down from the output cascodes
    foot = cascode_y + 0.20
    for column in (first.regions[0], last.regions[1]):
        riser(sheet, [(midpoint(column[::2]), foot), (midpoint(column[::2]), midpoint(strap))])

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
