"""The calibration source: the common-centroid mirror row, the steering switches and the line hold."""

from .kit import HALF_COLUMN, Sheet, chain, column_centres, mos, tap, via1
from .netlist import w_and_l
from .grid import (CAL_TRACK, HALF_PAD, LINE, TAP_HEIGHT, TAP_TO_DIFF, VDD_TRACK, VSS_TRACK,
    close_block, control_line, line_via, middle, midpoint, riser, stretch, supply_tap, wire)


CAL = "calibration_source"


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
