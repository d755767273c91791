"""The pixel, one cell for every row."""

import math

from .kit import Sheet, diode, mim, mos, snap, tap, via1, via2, via3
from .netlist import device
from .grid import PITCH, TRACKS, middle, outline, track


PIXEL_HEIGHT = 12.0
VLOG = (2.00, 2.40)
DIODE_CORNER = (2.6, 0.5)
ROW_LINES = {"cal_en": (10.05, 10.35), "sel_n": (10.75, 11.05), "rst_n": (11.45, 11.75)}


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
    ptap = tap(sheet, "p", 0.5, 0.4, 1.1, 11.6)
    for y in (1.0, 4.0, 7.0, 10.0):
        via1(sheet, 0.8, y)

    # photodiode, square so that its perimeter is the schematic's
    junction = device("pixel", "xdpd")
    side = snap(math.sqrt(junction["area"]))
    photodiode = diode(sheet, *DIODE_CORNER, side, side)

    # log load, two fingers: vdd, pd, vdd
    load = device("pixel", "xmlog")
    mlog = mos(sheet, "n", 1.8, 4.6, load["w"] / 2, load["l"], fingers=2, gate_side="bottom")
    gate = mlog.gate
    sheet.box("met1", VLOG[0] - 0.05, gate[1], gate[2], gate[3])
    via1(sheet, sum(VLOG) / 2, middle(gate)[1])

    # follower: col on the left, drain on the right
    follower = device("pixel", "xmsf")
    msf = mos(sheet, "n", 6.255, 0.5, follower["w"], follower["l"])
    via1(sheet, middle(msf.regions[0])[0], 1.5)

    # injection switch: pd on the left, cal on the right
    switch = device("pixel", "xmcal")
    mcal = mos(sheet, "n", 7.665, 4.6, switch["w"], switch["l"])
    via1(sheet, middle(mcal.regions[1])[0], 5.6)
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

    # vdd: a rail along the top of the devices, joined to the track
    rail = sheet.box("met1", 1.8, 9.9, 15.45, 10.2)
    for region in (mlog.regions[0], mlog.regions[2], msel.regions[1], mrst.regions[1]):
        sheet.box("met1", region[0], region[1], region[2], rail[3])
    sheet.box("met1", ntap[0], ntap[1], ntap[2], rail[3])
    via1(sheet, 15.2, 10.05)

    # drain from the follower to the select
    sheet.box("met1", msf.regions[1][0], 1.3, msel.regions[0][2], 1.6)

    # pd: diode, follower gate, switch, log load, reset and the capacitor
    sheet.box("met1", photodiode[0], 2.82, msf.gate[2], 3.11)
    sheet.box("met1", mcal.regions[0][0], 2.82, mcal.regions[0][2], 9.1)
    sheet.box("met1", mcal.regions[0][0], 8.8, mrst.regions[0][2], 9.1)
    sheet.box("met1", mrst.regions[0][0], mrst.regions[0][1], mrst.regions[0][2], 9.1)
    via1(sheet, 3.7, 2.0)
    sheet.box("met2", 3.54, 2.0, 3.86, 5.0)
    via1(sheet, 3.7, 5.0)
    sheet.box("met1", mlog.regions[1][0], 4.84, mlog.regions[1][2], mlog.regions[1][3])

    # integration capacitor over the diode, bottom plate to vss
    capacitor = device("pixel", "xcpd")
    # The capacitor keeps 1.34 um from the row lines of the pixel below and from
    # the met3 island that takes its top plate down to pd.
    plate, top = mim(sheet, 2.6, 1.2, capacitor["w"], capacitor["l"])
    sheet.box("met3", 0.6, plate[1], plate[0], plate[1] + 0.6)
    via2(sheet, 0.8, plate[1] + 0.3)
    island = 1.2 + capacitor["l"] + 1.34 + 0.25
    sheet.box("met4", 3.51, top[1], 3.89, island)
    sheet.box("met2", 3.54, 5.0, 3.86, island)
    via2(sheet, 3.7, island)
    via3(sheet, 3.7, island)
    sheet.box("met3", 3.45, island - 0.25, 3.95, island + 0.25)

    # thick-oxide marker over everything but the diode
    hole = (photodiode[0] - 0.3, photodiode[2] + 0.3, 3.63)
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
    sheet.junction = (*DIODE_CORNER, DIODE_CORNER[0] + side, DIODE_CORNER[1] + side)
    return sheet
