"""The level shifter, 1.8 V logic to vdd."""

from .kit import Sheet, mos, tap, via1
from .netlist import device
from .grid import middle, outline


def draw_level_shifter(layout):
    """Input inverter on vddl at the left, then the pull-down and pull-up of out and of out_n."""
    sheet = Sheet(layout, "level_shifter")
    inverter_n = device("level_shifter", "xminn")
    inverter_p = device("level_shifter", "xminp")
    down_out = device("level_shifter", "xmdp")
    down_out_n = device("level_shifter", "xmdn")
    up_out = device("level_shifter", "xmup")
    up_out_n = device("level_shifter", "xmun")

    # Each column's nfet and pfet share the x of their drain strip, so that
    # the drains join with one upright met1 strip past the two gate bars.
    top = 4.6
    columns = (1.3, 6.1, 8.6)
    xminn = mos(sheet, "n", columns[0], top - inverter_n["w"], inverter_n["w"], inverter_n["l"])
    xminp = mos(sheet, "p", columns[0], 6.1, inverter_p["w"], inverter_p["l"], gate_side="bottom")
    pulls = []
    for x, down, up in ((columns[1], down_out, up_out), (columns[2], down_out_n, up_out_n)):
        nfet = mos(sheet, "n", x, top - down["w"], down["w"], down["l"])
        pfet = mos(sheet, "p", x + down["l"] - up["l"], 6.1, up["w"], up["l"], gate_side="bottom")
        pulls.append((nfet, pfet))
    (xmdp, xmup), (xmdn, xmun) = pulls

    # implants and poly-contact masks that would sit closer than their spacing are merged
    sheet.box("psdm", xmup.diff[2], xmup.diff[1] - 0.125, xmun.diff[0], xmup.diff[3] + 0.125)
    for nfet, pfet in ((xminn, xminp), (xmdp, xmup), (xmdn, xmun)):
        x = middle(nfet.gate)[0]
        sheet.box("npc", x - 0.185, middle(nfet.gate)[1], x + 0.185, middle(pfet.gate)[1])

    # rails and taps
    vss = sheet.box("met1", 0.3, 0.05, 10.4, 0.35)
    ptap = tap(sheet, "p", 0.3, 0.6, 0.9, 4.6)
    sheet.box("met1", ptap[0], vss[1], ptap[2], ptap[3])
    vdd = sheet.box("met1", 5.4, 9.5, 10.4, 9.8)
    vddl = sheet.box("met1", 0.3, 9.5, 3.1, 9.8)
    for x1, x2, rail in ((columns[0], columns[0] + 1.58, vddl), (5.6, 10.18, vdd)):
        ntap = tap(sheet, "n", x1, 8.5, x2, 9.0)
        sheet.box("met1", ntap[0], ntap[1], ntap[2], rail[3])
        sheet.box("nwell", x1 - 0.33, 5.77, x2 + 0.33, 9.33)
    for region in (xminn.regions[0], xmdp.regions[0], xmdn.regions[0]):
        sheet.box("met1", region[0], vss[1], region[2], region[3])
    sheet.box("met1", xminp.regions[0][0], xminp.regions[0][1], xminp.regions[0][2], vddl[3])
    for region in (xmup.regions[0], xmun.regions[0]):
        sheet.box("met1", region[0], region[1], region[2], vdd[3])

    # drains
    for nfet, pfet in ((xminn, xminp), (xmdp, xmup), (xmdn, xmun)):
        sheet.box("met1", nfet.regions[1][0], nfet.regions[1][1], nfet.regions[1][2], pfet.regions[1][3])

    # in: the inverter's gates, then over to the out_n pull-down on met2
    sheet.box("met1", xminn.gate[0], xminn.gate[1], xminn.gate[2], xminp.gate[3])
    y_in = middle(xminn.gate)[1]
    via1(sheet, middle(xminn.gate)[0], y_in)
    via1(sheet, middle(xmdn.gate)[0], y_in)
    sheet.box("met2", middle(xminn.gate)[0], y_in - 0.16, middle(xmdn.gate)[0], y_in + 0.16)

    # in_n to the out pull-down, out to the out_n pull-up
    sheet.box("met1", xminn.regions[1][0], xmdp.gate[1], xmdp.gate[2], xmdp.gate[3])
    sheet.box("met1", xmup.regions[1][0], xmun.gate[1], xmun.gate[2], xmun.gate[3])

    # out_n back to the out pull-up, on met2 across the out strip
    y_cross = middle(xmup.gate)[1]
    via1(sheet, middle(xmup.gate)[0], y_cross)
    via1(sheet, middle(xmdn.regions[1])[0], y_cross)
    sheet.box("met2", middle(xmup.gate)[0], y_cross - 0.16, middle(xmdn.regions[1])[0], y_cross + 0.16)

    sheet.box("hvi", 0.0, -0.2, 10.8, 9.9)

    sheet.label("met1", 0.6, 0.2, "vss")
    sheet.label("met1", 7.0, 9.65, "vdd")
    sheet.label("met1", 1.0, 9.65, "vddl")
    sheet.label("met1", *middle(xminn.gate), "in")
    sheet.label("met1", middle(xmdp.regions[1])[0], 2.5, "out")
    sheet.label("met1", middle(xmdn.regions[1])[0], 2.5, "out_n")
    outline(sheet, 9.9, 10.8, bottom=-0.2)
    return sheet
