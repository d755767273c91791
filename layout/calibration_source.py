"""The calibration source: the common-centroid mirror row, the steering switches and the line hold."""

from .kit import HALF_COLUMN, Sheet, chain, column_centres, mos, tap, via1
from .netlist import w_and_l
from .grid import (CAL_TRACK, COL_TRACK, HALF_PAD, LINE, TAP_HEIGHT, TAP_TO_DIFF, VDD_TRACK, VSS_TRACK,
    control_line, frame_height, high_voltage, line_via, middle, midpoint, outline, riser, stretch, supply_tap,
    tracks, wire)


CAL = "calibration_source"


MIRROR_X = 1.50
MIRROR_Y = 1.20
MIRROR_TAP = (0.68, 1.10)
MIRROR_GAP = 1.20
BIAS_Y = 0.80
# met2 risers: the gates' beside the sources, the drains' and the column line's beside the drains
GATE_RISER_X = 1.50
COL_SIDE = (12.75, 13.15)
COL_FOOT = 0.40
HI_RISER_X = 13.55
LO_RISER_X = 14.15
# bottom to top: the reference and the ilo unit in the middle, five ihi units either side
MIRROR_ORDER = (["dummy"] + [f"xmhi{index}" for index in range(1, 6)] + ["xmlo", "xmref"]
                + [f"xmhi{index}" for index in range(6, 11)] + ["dummy"])


def mirror_unit(sheet, name, y, drain_x):
    """One mirror unit with its own substrate tap; returns its gate met1.

    The gate bar goes left to the gate riser and the drain right to its riser at drain_x, so no
    metal crosses the channel."""
    w, length = w_and_l(CAL, "xmref" if name == "dummy" else name)
    unit = mos(sheet, "n", MIRROR_X, y, w, length)
    source, drain = unit.regions
    gate = unit.gate

    ptap = tap(sheet, "p", MIRROR_TAP[0], y, MIRROR_TAP[1], y + w)
    sheet.box("met1", ptap[0], source[1], source[2], source[3])
    via1(sheet, midpoint(ptap[::2]), y + w / 2)

    # end dummies have every terminal on vss
    if name == "dummy":
        stretch(sheet, source, gate[3])
        stretch(sheet, drain, gate[3])
        sheet.box("met1", source[0], gate[1], drain[2], gate[3])
        return gate

    sheet.box("met1", GATE_RISER_X - HALF_PAD, gate[1], gate[2], gate[3])
    via1(sheet, GATE_RISER_X, midpoint(gate[1::2]))
    if name == "xmref":
        # drain to the source under the unit, below the poly's end
        strip = (y - 0.43, y - 0.14)
        stretch(sheet, source, strip[0])
        stretch(sheet, drain, strip[0])
        sheet.box("met1", source[0], strip[0], drain[2], strip[1])
    else:
        sheet.box("met1", drain[0], y + w / 2 - 0.15, drain_x + HALF_PAD, y + w / 2 + 0.15)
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

    # bias line across the bottom edge, into the gate riser
    control_line(sheet, BIAS_Y, "bias")
    via1(sheet, GATE_RISER_X, BIAS_Y)

    # mirror, one line of units
    y = MIRROR_Y
    gates = []
    hi_stubs, lo_stubs = [], []
    for name in MIRROR_ORDER:
        w, _ = w_and_l(CAL, "xmref" if name == "dummy" else name)
        gate = mirror_unit(sheet, name, y, LO_RISER_X if name == "xmlo" else HI_RISER_X)
        if name != "dummy":
            gates.append(gate)
        if name.startswith("xmhi"):
            hi_stubs.append(y + w / 2)
        elif name == "xmlo":
            lo_stubs.append(y + w / 2)
        mirror_top = gate[3]
        y += w + MIRROR_GAP
    wire(sheet, "met2", [(GATE_RISER_X, BIAS_Y), (GATE_RISER_X, max(midpoint(gate[1::2]) for gate in gates))],
         2 * HALF_PAD)

    # The column line passes the mirror on the right, beside the drains, and the drain risers
    # turn in above it one after another, so nothing crosses a unit's gate. Its bottom turn lies
    # below the bias line, so the two cross once rather than run side by side.
    col_turn = mirror_top + 0.55
    hi_turn = col_turn + 0.65
    lo_turn = hi_turn + 0.60
    col_side = midpoint(COL_SIDE)
    sheet.box("met2", COL_TRACK[0], 0.0, COL_SIDE[1], COL_FOOT)
    sheet.box("met2", COL_SIDE[0], 0.0, COL_SIDE[1], col_turn + 0.2)
    sheet.box("met2", COL_TRACK[0], col_turn - 0.2, COL_SIDE[1], col_turn + 0.2)

    # vdd rail under the steering row
    rail = (lo_turn + 0.45, lo_turn + 0.75)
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
    wire(sheet, "met2", [(HI_RISER_X, min(hi_stubs)), (HI_RISER_X, hi_turn), (hi_x, hi_turn), (hi_x, row_middle)],
         2 * HALF_PAD)
    wire(sheet, "met2", [(LO_RISER_X, min(lo_stubs)), (LO_RISER_X, lo_turn), (lo_x, lo_turn), (lo_x, row_middle)],
         2 * HALF_PAD)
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

    # frame: supply tracks, col up from its turn, cal down to the steering row, hvi
    height = frame_height(pre_line + LINE + 0.50)
    tracks(sheet, height, [VSS_TRACK, VDD_TRACK])
    sheet.box("met2", COL_TRACK[0], col_turn - 0.2, COL_TRACK[1], height)
    sheet.label("met2", midpoint(COL_TRACK), height - 0.4, "col")
    sheet.box("met2", CAL_TRACK[0], row_middle - HALF_PAD, CAL_TRACK[1], height)
    sheet.label("met2", midpoint(CAL_TRACK), height - 0.4, "cal")
    high_voltage(sheet, 0.30, height - 0.30)
    outline(sheet, height)
    return sheet
