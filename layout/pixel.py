"""The pixel, one cell for every row: a centred junction with every device around it."""

import math

from .kit import Sheet, chain, diode, li_to_met1, mim, mos, snap, tap, via1, via2, via3
from .netlist import device, read_devices, ROOT
from .grid import PITCH, VDD_TRACK, VSS_TRACK, middle, midpoint, outline, supply_tap


PIXEL_HEIGHT = PITCH

# Through tracks on met2. vss and vdd are the slice's; col runs in the left band and cal in the
# right, clear of the junction and of each other, and the column jogs both to the blocks' tracks
# below the pixels.
TRACKS = {"vss": VSS_TRACK, "col": (1.35, 1.75), "vlog": (11.20, 11.52), "cal": (12.79, 13.19), "vdd": VDD_TRACK}

# Row lines on met3, each at the height of the gate contact that it drives
ROW_LINES = {"sel": (1.615, 1.915), "rst_n": (4.015, 4.315), "cal_en": (13.185, 13.485)}

# Supply straps on met4 from edge to edge, so that slices side by side join their supplies
STRAPS = {"vss": ("met4", 2.30, 3.10), "vdd": ("met4", 14.05, 14.80), "vlog": ("met4", 15.10, 15.80)}

# Foreign n+ (col, cal and the follower's source) keeps this far from the opening
KEEP_OUT = 3.0
HOLE = 0.3

# follower chain along the bottom edge: col | select | source | follower | vdd | follower | source
CHAIN = (1.405, 0.30)
SELECT_VIA_X = 2.85
PD_RISER_X = 3.79
# injection switch in the top right corner, cal on the far side from the junction; its diffusion
# stops 0.20 um below the top edge, so the hvi that ends there still encloses it by 0.18 um
SWITCH = (11.305, 13.80)
# reset pfet beside the junction in a well of its own
RESET = (12.80, 4.63)
WELL = (12.45, 3.70, 15.40, 9.20)
WELL_TAP_X = (14.75, 15.05)
LOAD_X = 4.60
LOAD_FINGERS = 3
SUPPLY_VIA_Y = 14.50
# A MIM at pd, if the schematic has one, goes in the left band beside the junction, 1.34 um
# clear of the rst_n line below it and of the met3 island that takes its top plate to pd.
CAPACITOR_X = 1.30
CAPACITOR_TOP = 10.70
ISLAND_Y = 12.35


def junction_side():
    """The square junction's side for the schematic's area; its perimeter must be the schematic's too."""
    junction = device("pixel", "xdpd")
    side = snap(math.sqrt(junction["area"]))
    if abs(side * side - junction["area"]) > 0.01 or abs(4 * side - junction["perim"]) > 0.01:
        raise ValueError(f"pixel: a square junction of area {junction['area']} is {side} um a side "
                         f"with perimeter {4 * side:.3f}, not {junction['perim']}")
    if abs(side * 100 - round(side * 100)) > 1e-6:
        raise ValueError(f"pixel: a {side} um junction can't be centred on the 5 nm grid")
    return side


def has_capacitor():
    return "xcpd" in read_devices(ROOT / "cells" / "pixel.spice")["pixel"]


def junction_box():
    side = junction_side()
    low = snap((PITCH - side) / 2)
    return (low, low, snap(low + side), snap(low + side))


def hop(sheet, x, line):
    """A gate contact's met1 at x up to its row line on met3, which runs at the contact's height."""
    y = midpoint(ROW_LINES[line])
    via1(sheet, x, y)
    via2(sheet, x, y)


def strap_via(sheet, x, y, from_met1=True):
    """met1 (or met2) up to a met4 strap at one point."""
    if from_met1:
        via1(sheet, x, y)
    via2(sheet, x, y)
    via3(sheet, x, y)
    # met3 between two vias alone is under its least area
    sheet.box("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def draw_pixel(layout):
    sheet = Sheet(layout, "pixel")
    height = PIXEL_HEIGHT
    left, bottom, right, top = junction_box()

    # through tracks, row lines and straps
    for span in TRACKS.values():
        sheet.box("met2", span[0], 0.0, span[1], height)
    for low, high in ROW_LINES.values():
        sheet.box("met3", 0.0, low, PITCH, high)
    for metal, low, high in STRAPS.values():
        sheet.box(metal, 0.0, low, PITCH, high)

    # substrate tap under vss, and the vss strap
    tap(sheet, "p", 0.5, 3.3, 0.98, 15.4)
    for y in (3.6, 6.0, 8.5, 11.0, 13.5, 15.0):
        via1(sheet, midpoint(VSS_TRACK), y)
    strap_via(sheet, midpoint(VSS_TRACK), midpoint(STRAPS["vss"][1:]), from_met1=False)

    # photodiode, open but for one contact at its top edge
    contact = diode(sheet, left, bottom, right - left, top - bottom, 6.335)

    # pd runs on met1 just above the junction, from the riser on the left to the reset drain
    pd_line = (top + 0.075, top + 0.375)
    pd_y = midpoint(pd_line)
    sheet.box("li", contact[0], top, contact[2], pd_line[1])
    li_to_met1(sheet, contact[0], pd_line[1] - 0.17, contact[2], pd_line[1])

    # log load above the junction, three fingers: vdd, pd, vdd, pd, gates joined above
    load = device("pixel", "xmlog")
    # on a 0.01 um grid, or the contact rows round unevenly
    load_y = math.ceil(round((top + 0.535) * 100, 6)) / 100
    mlog = mos(sheet, "n", LOAD_X, load_y, snap(load["w"] / LOAD_FINGERS), load["l"], fingers=LOAD_FINGERS)
    # the junction's implant and the load's join, so no narrow gap is left between them
    sheet.box("nsdm", left - 0.125, top + 0.125, right + 0.125, load_y - 0.125)
    for region in mlog.regions[1::2]:
        sheet.box("met1", region[0], pd_line[0], region[2], region[3])
    for region in mlog.regions[0::2]:
        strap_via(sheet, middle(region)[0], SUPPLY_VIA_Y)
    strap_via(sheet, midpoint(VDD_TRACK), SUPPLY_VIA_Y, from_met1=False)
    # gates up to the vlog strap, which the vlog track joins
    strap_via(sheet, *middle(mlog.gate))
    strap_via(sheet, midpoint(TRACKS["vlog"]), middle(mlog.gate)[1], from_met1=False)

    # Follower and select along the bottom edge, every diffusion 1 um tall so that col and the
    # follower's source stay 3 um below the junction: col | select | source | follower | vdd |
    # follower | source.
    follower = device("pixel", "xmsf")
    select = device("pixel", "xmsel")
    sizes = [(select["w"], select["l"]), (follower["w"] / 2, follower["l"]), (follower["w"] / 2, follower["l"])]
    row = chain(sheet, "n", CHAIN[0], CHAIN[1], sizes, gate_side="top", native=(0,))
    col, near, supply, far = row.regions
    via1(sheet, midpoint(TRACKS["col"]), middle(col)[1])
    # source: both ends of the follower joined on met2 below the gate contacts
    source_y = col[1] + 0.255
    via1(sheet, middle(near)[0], source_y)
    via1(sheet, middle(far)[0], source_y)
    sheet.box("met2", middle(near)[0] - 0.16, source_y - 0.16, middle(far)[0] + 0.16, source_y + 0.16)
    # drain to vdd on met3 along the bottom band
    supply_y = col[3] - 0.255
    via1(sheet, middle(supply)[0], supply_y)
    via2(sheet, middle(supply)[0], supply_y)
    via2(sheet, midpoint(VDD_TRACK), supply_y)
    sheet.box("met3", middle(supply)[0] - 0.19, supply_y - 0.19, midpoint(VDD_TRACK) + 0.19, supply_y + 0.19)
    # select gate to its row line
    sel_gate = row.gates[0]
    sheet.box("met1", sel_gate[0], sel_gate[1], SELECT_VIA_X + 0.16, sel_gate[3])
    hop(sheet, SELECT_VIA_X, "sel")
    # follower gates joined on met2, and pd's riser up the left band to the pd line
    gates_y = middle(row.gates[1])[1]
    via1(sheet, PD_RISER_X, gates_y)
    via1(sheet, middle(row.gates[2])[0], gates_y)
    sheet.box("met2", PD_RISER_X - 0.16, gates_y - 0.16, middle(row.gates[2])[0] + 0.16, gates_y + 0.16)
    via1(sheet, PD_RISER_X, pd_y)
    sheet.box("met2", PD_RISER_X - 0.16, gates_y, PD_RISER_X + 0.16, pd_y)

    # integration capacitor beside the junction, bottom plate to the vss track, top plate to pd
    if has_capacitor():
        capacitor = device("pixel", "xcpd")
        plate, plate_top = mim(sheet, CAPACITOR_X, CAPACITOR_TOP - capacitor["l"], capacitor["w"], capacitor["l"])
        if plate[2] > left or plate[1] < ROW_LINES["rst_n"][1] + 1.34:
            raise ValueError(f"pixel: a {capacitor['w']} x {capacitor['l']} um MIM does not fit beside the junction")
        sheet.box("met3", VSS_TRACK[0] + 0.2, plate[1], plate[0], plate[3])
        for y in (plate[1] + 0.5, middle(plate)[1], plate[3] - 0.5):
            via2(sheet, midpoint(VSS_TRACK), y)
        sheet.box("met2", PD_RISER_X - 0.16, pd_y, PD_RISER_X + 0.16, ISLAND_Y)
        via2(sheet, PD_RISER_X, ISLAND_Y)
        via3(sheet, PD_RISER_X, ISLAND_Y)
        sheet.box("met3", PD_RISER_X - 0.25, ISLAND_Y - 0.25, PD_RISER_X + 0.25, ISLAND_Y + 0.25)
        sheet.box("met4", plate_top[0], plate_top[3] - 0.45, PD_RISER_X + 0.19, plate_top[3])
        sheet.box("met4", PD_RISER_X - 0.19, plate_top[3] - 0.45, PD_RISER_X + 0.19, ISLAND_Y + 0.19)

    # injection switch: pd on the left, down to the pd line, cal on the right, gate below
    switch = device("pixel", "xmcal")
    mcal = mos(sheet, "n", SWITCH[0], SWITCH[1], switch["w"], switch["l"], gate_side="bottom")
    switch_pd, cal = mcal.regions
    via1(sheet, midpoint(TRACKS["cal"]), middle(cal)[1])
    hop(sheet, middle(mcal.gate)[0], "cal_en")
    sheet.box("met1", switch_pd[0], pd_line[0], switch_pd[2], switch_pd[3])

    # reset pfet in its well, drain up to the pd line, source to the well tap and vdd
    reset = device("pixel", "xmrst")
    mrst = mos(sheet, "p", RESET[0], RESET[1], reset["w"], reset["l"], gate_side="bottom")
    drain, source = mrst.regions
    sheet.box("nwell", *WELL)
    well_tap = supply_tap(sheet, "n", WELL_TAP_X[0], RESET[1], WELL_TAP_X[1], RESET[1] + reset["w"], VDD_TRACK)
    sheet.box("met1", source[0], source[1], well_tap[0], source[3])
    hop(sheet, middle(mrst.gate)[0], "rst_n")
    sheet.box("met1", drain[0], drain[1], drain[2], pd_line[1])
    sheet.box("met1", PD_RISER_X - 0.16, pd_line[0], drain[2], pd_line[1])

    # thick-oxide marker over everything but the junction
    sheet.box("hvi", 0.0, top + HOLE, PITCH, height)
    sheet.box("hvi", 0.0, 0.0, PITCH, bottom - HOLE)
    sheet.box("hvi", 0.0, bottom - HOLE, left - HOLE, top + HOLE)
    sheet.box("hvi", right + HOLE, bottom - HOLE, PITCH, top + HOLE)

    # ports
    for name, span in TRACKS.items():
        sheet.label("met2", midpoint(span), height / 2, name)
    for name, (low, high) in ROW_LINES.items():
        sheet.label("met3", 0.2, midpoint((low, high)), name)
    sheet.label("met1", middle(switch_pd)[0], middle(switch_pd)[1], "pd")
    outline(sheet, height)
    sheet.junction = (left, bottom, right, top)
    return sheet
