"""The delta-reset sampling pair, its two branches mirrored about the slice's centre line."""

import math

from .kit import END, INNER, Sheet, cuts, diff_length, mim, mos, tap, via1, via2, via3
from .netlist import device
from .grid import (CENTRE, COL_TRACK, LINE, PITCH, VDD_TRACK, VSS_TRACK, VS_TRACK, control_line, hwire,
                   line_via, middle, outline, stretch, vwire)


SAMPLE = "sampling_pair"
BAR = 0.465

# taps and wells
TAP = 0.41
TAP_GAP = 0.37
WELL_MARGIN = 0.33
WELL_GAP = 2.2

HOLD_X = 5.0
LOAD_BASE = 1.4
LOAD_GAP = 0.65
LOAD_ROW_GAP = 0.9
FOLLOWER_FINGERS = 2

# KLayout's capm.2b wants the 0.14 um halos of two capm 1.2 apart, so the gap is at
# least 1.48. Each capm also stays 0.8 inside the slice so that it keeps Magic's 1.34
# from a neighbouring slice's bottom plate.
CAP_GAP = 1.8
# Magic wants met3 that is not a bottom plate 1.34 from capm.
ISLAND = 0.3
STACK_RISE = 1.34 + ISLAND + 0.16


def sample_size(name):
    return device(SAMPLE, name)


def flip(x):
    return PITCH - x


def column_x(l, index):
    """Centre of source/drain column number index, from the diff's left edge."""
    return 0.145 if index == 0 else END + index * l + (index - 1) * INNER + 0.395


def to_track(sheet, strap, track):
    """Carry a met1 strap sideways onto a vertical met2 track."""
    x = (track[0] + track[1]) / 2
    y = middle(strap)[1]
    if x > strap[2]:
        hwire(sheet, "met1", strap[2] - 0.1, x + 0.16, y, strap[3] - strap[1])
    else:
        hwire(sheet, "met1", x - 0.16, strap[0] + 0.1, y, strap[3] - strap[1])
    via1(sheet, x, y)


def jumper(sheet, x, gate_y, line_y, far_y):
    """Gate to its control line on met2, run on to the farther line of the pair.

    Both branches' jumpers then have the same length beside their hold wiring."""
    via1(sheet, x, gate_y)
    line_via(sheet, x, line_y)
    vwire(sheet, "met2", x, min(gate_y, far_y), max(gate_y, far_y))


# loads

def load_row(sheet, base, left, right, vs_x):
    """Two fingers of each load, signal left of the centre and reset right of it.

    Gates are lined up at the top, so one met1 bridge joins both gate bars."""
    s, r = sample_size("xload_s"), sample_size("xload_r")
    strap = tap(sheet, "n", left, base, right, base + TAP)
    to_track(sheet, strap, VDD_TRACK)
    widths = (s["w"] / s["nf"], r["w"] / r["nf"])
    top = base + TAP + TAP_GAP + max(widths)

    gates = []
    for params, width, x, out_x in ((s, widths[0], left, vs_x), (r, widths[1], CENTRE + LOAD_GAP / 2, flip(vs_x))):
        load = mos(sheet, "p", x, top - width, width, params["l"], fingers=2, gate_side="top")
        stretch(sheet, load.regions[0], strap[1])
        stretch(sheet, load.regions[2], strap[1])
        output = load.regions[1]
        y = middle(output)[1]
        sheet.box("met1", min(output[0], out_x - 0.16), y - 0.16, max(output[2], out_x + 0.16), y + 0.16)
        via1(sheet, out_x, y)
        gates.append(load.gate)

    bar = top + BAR
    hwire(sheet, "met1", gates[0][2] - 0.1, gates[1][0] + 0.1, bar, 0.29)
    via1(sheet, CENTRE, bar)
    return top, bar


def draw_loads(sheet, base):
    """Load rows in one vdd well, the bias line across the slice on the lowest row's gate bar.

    Returns the well's top."""
    s, r = sample_size("xload_s"), sample_size("xload_r")
    if s["nf"] != r["nf"] or int(s["nf"]) % 2:
        raise ValueError("both loads need the same even finger count")
    left = CENTRE - LOAD_GAP / 2 - diff_length(s["l"], 2)
    right = CENTRE + LOAD_GAP / 2 + diff_length(r["l"], 2)

    bottom, bars = base, []
    for _ in range(int(s["nf"]) // 2):
        top, bar = load_row(sheet, base, left, right, (VS_TRACK[0] + VS_TRACK[1]) / 2)
        bars.append(bar)
        base = top + LOAD_ROW_GAP

    vwire(sheet, "met2", CENTRE, min(bars), max(bars))
    hwire(sheet, "met1", 0.0, PITCH, bars[0], LINE)
    sheet.label("met1", 0.15, bars[0], "bias")
    sheet.box("nwell", left - WELL_MARGIN, bottom - WELL_MARGIN, right + WELL_MARGIN, top + WELL_MARGIN)
    return top + WELL_MARGIN


def substrate_strap(sheet, y, left, right):
    strap = tap(sheet, "p", left, y, right, y + TAP)
    to_track(sheet, strap, VSS_TRACK)
    return middle(strap)[1]


# source followers

def draw_followers(sheet, well_bottom, vss_y):
    """Each follower in its own well on its source. Returns the heights of the two gate bars."""
    vs_x = (VS_TRACK[0] + VS_TRACK[1]) / 2
    bars = []
    for name, hold_x, out_x in (("xfollow_s", HOLD_X, vs_x), ("xfollow_r", flip(HOLD_X), flip(vs_x))):
        params = sample_size(name)
        width, l = params["w"] / FOLLOWER_FINGERS, params["l"]
        x = hold_x - column_x(l, 1)
        length = diff_length(l, FOLLOWER_FINGERS)
        tap_y = well_bottom + WELL_MARGIN
        y = tap_y + TAP + TAP_GAP
        follower = mos(sheet, "p", x, y, width, l, fingers=FOLLOWER_FINGERS, gate_side="top")
        strap = tap(sheet, "n", x, tap_y, x + length, tap_y + TAP)
        stretch(sheet, follower.regions[0], strap[1])
        stretch(sheet, follower.regions[2], strap[1])
        sheet.box("nwell", x - WELL_MARGIN, well_bottom, x + length + WELL_MARGIN, y + width + WELL_MARGIN)

        # drain down to the substrate strap
        drain_y = follower.regions[1][1] + 0.3
        via1(sheet, hold_x, drain_y)
        via1(sheet, hold_x, vss_y)
        vwire(sheet, "met2", hold_x, vss_y, drain_y)

        # output track up from the bottom edge
        out_y = middle(strap)[1]
        via1(sheet, out_x, out_y)
        sheet.box("met2", out_x - 0.2, 0.0, out_x + 0.2, out_y + 0.16)

        bars.append(y + width + BAR)
        via1(sheet, hold_x, bars[-1])
    return bars


# switches

def draw_switches(sheet, stack_y):
    """Transmission gates above the hold stacks, both drawn with col on the left.

    Returns the cell's top edge and the height where each hold run starts."""
    # shs and shr sit between two vss straps, so each hold sees both lines alike
    shr, shs = stack_y + 1.7, stack_y + 2.4
    control_line(sheet, shr, "shr")
    control_line(sheet, shs, "shs")
    ptap_y = shs + 0.6
    above = substrate_strap(sheet, ptap_y, 1.6, flip(1.6))
    below = shr - (above - shs)
    strap = sheet.box("met1", 1.6, below - 0.145, flip(1.6), below + 0.145)
    to_track(sheet, strap, VSS_TRACK)

    nfet_y = ptap_y + TAP + 1.1
    nfets = {branch: sample_size("xpassn_" + branch) for branch in "sr"}
    pfets = {branch: sample_size("xpassp_" + branch) for branch in "sr"}
    well_bottom = nfet_y + max(p["w"] for p in nfets.values()) + 0.4
    pfet_y = well_bottom + WELL_MARGIN + TAP + TAP_GAP
    pfet_top = pfet_y + max(p["w"] for p in pfets.values())
    bus_y = pfet_top + BAR + 0.16 + 0.2 + LINE / 2
    shr_n = bus_y + 0.7
    shs_n = shr_n + 0.7
    control_line(sheet, shr_n, "shr_n")
    control_line(sheet, shs_n, "shs_n")

    hold_tops, bus_ends, straps = [], [], []
    for branch, hold_x, lines in (("s", HOLD_X, (shs, shs_n)), ("r", flip(HOLD_X), (shr, shr_n))):
        n, p = nfets[branch], pfets[branch]
        nx = hold_x - column_x(n["l"], 1)
        px = hold_x - column_x(p["l"], 1)
        nfet = mos(sheet, "n", nx, nfet_y, n["w"], n["l"], gate_side="bottom")
        pfet = mos(sheet, "p", px, pfet_y, p["w"], p["l"], gate_side="top")

        # own vdd well, tapped underneath
        length = diff_length(p["l"], 1)
        straps.append(tap(sheet, "n", px, well_bottom + WELL_MARGIN, px + length, well_bottom + WELL_MARGIN + TAP))
        sheet.box("nwell", px - WELL_MARGIN, well_bottom, px + length + WELL_MARGIN, pfet_top + WELL_MARGIN)

        # gates to their lines
        jumper(sheet, nx + END + n["l"] / 2, nfet_y - BAR, lines[0], shr)
        jumper(sheet, px + END + p["l"] / 2, pfet_y + p["w"] + BAR, lines[1], shs_n)

        # col side: pfet straight up, nfet on met2
        col_n = middle(nfet.regions[0])
        via1(sheet, col_n[0], col_n[1])
        via1(sheet, col_n[0], bus_y)
        vwire(sheet, "met2", col_n[0], col_n[1], bus_y)
        col_p = pfet.regions[0]
        sheet.box("met1", col_p[0], col_p[3] - 0.1, col_p[2], bus_y)
        bus_ends += [col_n[0] - 0.16, col_p[2]]

        # hold side
        via1(sheet, hold_x, middle(nfet.regions[1])[1])
        hold_tops.append(middle(pfet.regions[1])[1])
        via1(sheet, hold_x, hold_tops[-1])

    # The bus runs on past the reset switch so that both hold columns sit under it alike.
    hwire(sheet, "met1", min(bus_ends), flip(HOLD_X) + 2.0, bus_y, LINE)
    col_x = (COL_TRACK[0] + COL_TRACK[1]) / 2
    via1(sheet, col_x, bus_y)

    # one vdd strap through both well taps
    sheet.box("met1", straps[0][0], straps[0][1], straps[1][2], straps[0][3])
    to_track(sheet, straps[1], VDD_TRACK)

    top = shs_n + LINE / 2 + 0.5
    sheet.box("met2", COL_TRACK[0], bus_y - 0.16, COL_TRACK[1], top)
    sheet.label("met2", col_x, top - 0.2, "col")
    return top, pfet_top + WELL_MARGIN, hold_tops


# hold capacitors

def draw_holds(sheet, capm_top, stack_y, gate_ys, hold_tops):
    """Both MIMs side by side under one vss plate, each top plate taken up to a stack beside the switches."""
    plates = []
    for branch, hold_x, gate_y, hold_top in zip("sr", (HOLD_X, flip(HOLD_X)), gate_ys, hold_tops):
        params = sample_size("xhold_" + branch)
        x = CENTRE - CAP_GAP / 2 - params["w"] if branch == "s" else CENTRE + CAP_GAP / 2
        bottom, top = mim(sheet, x, capm_top - params["l"], params["w"], params["l"])
        plates.append(bottom)

        sheet.box("met4", hold_x - 0.3, top[3] - 1.0, hold_x + 0.3, stack_y + ISLAND)
        sheet.box("met3", hold_x - ISLAND, stack_y - ISLAND, hold_x + ISLAND, stack_y + ISLAND)
        via3(sheet, hold_x, stack_y)
        via2(sheet, hold_x, stack_y)
        vwire(sheet, "met2", hold_x, gate_y, hold_top)

    # shared bottom plate, tied to the vss track below the capm
    plate_bottom = min(plate[1] for plate in plates) - 1.0
    plate_top = max(plate[3] for plate in plates)
    sheet.box("met3", plates[0][0], plate_bottom, plates[1][2], plate_top)

    # met4 shield on vss between the top plates, against hold_s to hold_r coupling
    sheet.box("met4", CENTRE - 0.2, plate_bottom, CENTRE + 0.2, plate_top)
    for y in cuts(plate_bottom, plate_top, 0.2, 2.0, 0.3):
        via3(sheet, CENTRE, y)
    vss_x = (VSS_TRACK[0] + VSS_TRACK[1]) / 2
    for y in (plate_bottom + 0.35, plate_bottom + 0.75):
        via2(sheet, vss_x, y)


# cell

def draw_sampling_pair(layout):
    sheet = Sheet(layout, SAMPLE)

    load_top = draw_loads(sheet, LOAD_BASE)
    vss_y = substrate_strap(sheet, load_top + 0.8, 1.6, flip(1.6))
    gate_ys = draw_followers(sheet, load_top + WELL_GAP, vss_y)

    # capm edges on a 10 nm grid keep mim()'s via3 rows evenly spaced
    capm_top = math.ceil((max(gate_ys) + 0.3) * 100) / 100
    stack_y = capm_top + STACK_RISE
    top, switch_well_top, hold_tops = draw_switches(sheet, stack_y)
    draw_holds(sheet, capm_top, stack_y, gate_ys, hold_tops)

    # 5 V marker over every device, kept inside the slice
    sheet.box("hvi", 0.4, LOAD_BASE - WELL_MARGIN - 0.2, PITCH - 0.4, switch_well_top + 0.2)

    # through tracks and outputs
    for track, name in ((VSS_TRACK, "vss"), (VDD_TRACK, "vdd")):
        sheet.box("met2", track[0], 0.0, track[1], top)
        sheet.label("met2", (track[0] + track[1]) / 2, 0.3, name)
    vs_x = (VS_TRACK[0] + VS_TRACK[1]) / 2
    sheet.label("met2", vs_x, 0.3, "vs")
    sheet.label("met2", flip(vs_x), 0.3, "vr")
    outline(sheet, top)
    return sheet
