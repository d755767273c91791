"""The pixel, one cell for every row."""

import math

from .kit import Sheet, diode, li_to_met1, mim, mos, snap, stack, tap, via1, via2
from .netlist import device
from .grid import PITCH, TRACKS, VSS_TRACK, middle, midpoint, outline, track


# The junction fills the gap between the vss and col tracks from 0.8 um above the
# bottom edge, so that nothing crosses it and the shield's opening over it stays
# 1.6 um from the next pixel's. It starts 1.6 um from the left edge, because the
# shield's strip there must be 1.6 um wide in a slice of its own.
JUNCTION_X = (1.6, 6.2)
JUNCTION_BOTTOM = 0.8
HOLE = 0.3
VLOG = (10.04, 10.36)
LOAD_X = 1.6
CAPACITOR_X = 1.55
# pd comes up between the log load's right column and the col track
PD_RISER_X = 5.83


def junction_height():
    """The junction's height for the schematic's area; its perimeter must be the schematic's too."""
    junction = device("pixel", "xdpd")
    width = JUNCTION_X[1] - JUNCTION_X[0]
    height = snap(junction["area"] / width)
    drawn = 2 * (width + height)
    if abs(width * height - junction["area"]) > 0.01 or abs(drawn - junction["perim"]) > 0.01:
        raise ValueError(f"pixel: a {width} um wide junction of area {junction['area']} is "
                         f"{height} um tall with perimeter {drawn:.3f}, not {junction['perim']}")
    return height


def load_finger():
    load = device("pixel", "xmlog")
    return load["w"] / 2, load["l"]


def pixel_height():
    """At least 12 um, taller only if the log load no longer fits above the junction."""
    # The load's gate bar (0.63 um) stays 0.1 um inside the thick-oxide marker, and the vdd rail
    # above the load takes 0.82 um to the top edge.
    finger, _ = load_finger()
    lowest = JUNCTION_BOTTOM + junction_height() + HOLE + 0.73 + finger + 0.82
    return max(12.0, math.ceil(round(lowest / 0.1, 6)) * 0.1)


PIXEL_HEIGHT = pixel_height()
ROW_LINES = {
    "cal_en": (PIXEL_HEIGHT - 1.95, PIXEL_HEIGHT - 1.65),
    "sel_n": (PIXEL_HEIGHT - 1.25, PIXEL_HEIGHT - 0.95),
    "rst_n": (PIXEL_HEIGHT - 0.55, PIXEL_HEIGHT - 0.25),
}


def hop(sheet, x, y, line):
    """A gate's met1 at (x, y) up to its row line on met3."""
    low, high = ROW_LINES[line]
    via1(sheet, x, y)
    sheet.box("met2", x - 0.16, y, x + 0.16, (low + high) / 2)
    via2(sheet, x, (low + high) / 2)


def draw_pixel(layout):
    sheet = Sheet(layout, "pixel")
    height = PIXEL_HEIGHT

    # through-lines and row lines
    for name in TRACKS:
        track(sheet, TRACKS[name], 0.0, height)
    sheet.box("met2", VLOG[0], 0.0, VLOG[1], height)
    for low, high in ROW_LINES.values():
        sheet.box("met3", 0.0, low, PITCH, high)

    # substrate tap under vss
    tap(sheet, "p", 0.5, 0.4, 0.98, height - 0.4)
    for y in (1.0, 4.0, 7.0, 10.0):
        via1(sheet, midpoint(VSS_TRACK), y)

    # photodiode, open but for one contact at its top right
    bottom, top = JUNCTION_BOTTOM, snap(JUNCTION_BOTTOM + junction_height())
    contact = diode(sheet, JUNCTION_X[0], bottom, JUNCTION_X[1] - JUNCTION_X[0], top - bottom, PD_RISER_X)

    # log load above the junction, two fingers: vdd, pd, vdd, gates joined below
    finger, length = load_finger()
    load_y = height - 0.82 - finger
    mlog = mos(sheet, "n", LOAD_X, load_y, finger, length, fingers=2, gate_side="bottom")
    gate = mlog.gate
    sheet.box("met1", gate[0], gate[1], VLOG[1], gate[3])
    via1(sheet, midpoint(VLOG), middle(gate)[1])

    # follower: col on the left, drain on the right
    follower = device("pixel", "xmsf")
    msf = mos(sheet, "n", 6.8, 0.5, follower["w"], follower["l"])
    # one n implant across the narrow gap between the junction's and the follower's
    sheet.box("nsdm", JUNCTION_X[1], msf.diff[1] - 0.125, msf.diff[0], msf.diff[3] + 0.125)
    sheet.box("met1", 6.4, 1.35, msf.regions[0][2], 1.65)
    via1(sheet, midpoint(TRACKS["col"]), 1.5)

    # injection switch: pd on the left, cal on the right
    switch = device("pixel", "xmcal")
    mcal = mos(sheet, "n", 7.665, height - 5.6, switch["w"], switch["l"])
    via1(sheet, midpoint(TRACKS["cal"]), middle(mcal.regions[1])[1])
    hop(sheet, 8.7, middle(mcal.gate)[1], "cal_en")

    # select and reset pfets in one well, drains on the left, vdd on the right
    select = device("pixel", "xmsel")
    reset = device("pixel", "xmrst")
    msel = mos(sheet, "p", 12.2, 0.6, select["w"], select["l"], gate_side="top")
    mrst = mos(sheet, "p", 12.2, 4.3, reset["w"], reset["l"], gate_side="bottom")
    ntap = tap(sheet, "n", 14.1, 0.6, 14.6, 9.5)
    sheet.box("nwell", 11.87, 0.0, 14.93, height)
    sheet.box("met1", 11.29, msel.gate[1], msel.gate[2], msel.gate[3])
    hop(sheet, 11.45, middle(msel.gate)[1], "sel_n")
    sheet.box("met1", 10.59, mrst.gate[1], mrst.gate[2], mrst.gate[3])
    hop(sheet, 10.75, middle(mrst.gate)[1], "rst_n")

    # vdd: a rail along the top, joined to the track
    rail = sheet.box("met1", mlog.regions[0][0], height - 0.5, 15.45, height - 0.2)
    for region in (mlog.regions[0], mlog.regions[2], msel.regions[1], mrst.regions[1], ntap):
        sheet.box("met1", region[0], region[1], region[2], rail[3])
    via1(sheet, midpoint(TRACKS["vdd"]), middle(rail)[1])

    # drain from the follower to the select
    sheet.box("met1", msf.regions[1][0], 1.3, msel.regions[0][2], 1.6)

    # pd: one line from the load's source over the switch to the reset drain; the diode's
    # contact, the follower's gate and the capacitor join it
    line = (height - 2.7, height - 2.4)
    pd_y = sum(line) / 2
    sheet.box("met1", PD_RISER_X - 0.16, line[0], mrst.regions[0][2], line[1])
    via1(sheet, middle(mlog.regions[1])[0], pd_y)
    sheet.box("met2", middle(mlog.regions[1])[0], pd_y - 0.16, PD_RISER_X, pd_y + 0.16)
    stack(sheet, PD_RISER_X, pd_y, "met4")
    sheet.box("met3", PD_RISER_X - 0.25, pd_y - 0.25, PD_RISER_X + 0.25, pd_y + 0.25)
    strap = (contact[0], top, contact[2], load_y + 0.285)
    sheet.box("li", *strap)
    pad = li_to_met1(sheet, strap[0], strap[3] - 0.17, strap[2], strap[3])
    sheet.box("met1", PD_RISER_X - 0.16, pad[1], PD_RISER_X + 0.16, line[1])
    sheet.box("met1", mcal.regions[0][0], mcal.regions[0][1], mcal.regions[0][2], line[1])
    x = middle(mcal.regions[0])[0]
    via1(sheet, x, middle(msf.gate)[1])
    sheet.box("met2", x - 0.16, middle(msf.gate)[1], x + 0.16, middle(mcal.regions[0])[1])
    via1(sheet, x, middle(mcal.regions[0])[1])
    sheet.box("met1", mrst.regions[0][0], mrst.regions[0][1], mrst.regions[0][2], line[1])

    # integration capacitor over the log load, bottom plate to the vss track
    capacitor = device("pixel", "xcpd")
    # The capacitor keeps 1.34 um from every other met3: the row lines above, and the
    # island that takes its top plate down to pd.
    capacitor_top = ROW_LINES["cal_en"][0] - 1.4
    plate, plate_top = mim(sheet, CAPACITOR_X, capacitor_top - capacitor["l"], capacitor["w"], capacitor["l"])
    sheet.box("met3", VSS_TRACK[0] + 0.2, plate[1], plate[0], plate[3])
    for y in (plate[1] + 0.5, middle(plate)[1], plate[3] - 0.5):
        via2(sheet, midpoint(VSS_TRACK), y)
    sheet.box("met4", plate_top[0], plate_top[3] - 0.45, PD_RISER_X + 0.19, plate_top[3])
    sheet.box("met4", PD_RISER_X - 0.19, plate_top[3] - 0.45, PD_RISER_X + 0.19, pd_y + 0.19)

    # thick-oxide marker over everything but the junction
    hole = (JUNCTION_X[0] - HOLE, JUNCTION_X[1] + HOLE, top + HOLE)
    sheet.box("hvi", 0.0, hole[2], PITCH, height)
    sheet.box("hvi", 0.0, 0.0, hole[0], hole[2])
    sheet.box("hvi", hole[1], 0.0, PITCH, hole[2])

    # ports
    for name in TRACKS:
        sheet.label("met2", sum(TRACKS[name]) / 2, height / 2, name)
    sheet.label("met2", sum(VLOG) / 2, height / 2, "vlog")
    for name, (low, high) in ROW_LINES.items():
        sheet.label("met3", 0.2, (low + high) / 2, name)
    sheet.label("met1", *middle(mcal.regions[0]), "pd")
    outline(sheet, height)
    sheet.junction = (JUNCTION_X[0], bottom, JUNCTION_X[1], top)
    return sheet
