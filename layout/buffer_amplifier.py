"""The buffer's two-stage Miller amplifier."""

from .kit import Sheet, diff_length, mim, mos, resistor, stack, tap, via1, via2
from .netlist import device, split_fingers
from .grid import (LINE, PAD, PITCH, VDD_TRACK, VSS_TRACK, WIRE, drop_via, hwire, implant, middle, outline,
                   reach, stretch, to_vdd, to_vss, track, vwire)
from .buffer_network import network_exits


# our own vertical met2 runs
OUT_TRACK = (1.60, 2.00)
TAIL_TRACK = (14.33, 14.63)
BIAS_RISER = 14.00


DEVICE_LEFT = 2.30       # sink rows, bias row and the null resistor
AMP_WELL = (5.60, 15.00)     # n-well of the loads and the output pfets
PFET_LEFT = 6.30
FIRST_OUT_X = 5.15       # met1 spine of first_out
QUAD_GAP = 0.50
AMP_ROW_GAP = 0.50           # diff to tap
BAR_GAP = 0.40           # between two facing gate bars


def nfet_hvi(sheet, x1, y1, x2, y2):
    """hvi 0.185 um around a box given by drawn diffusion or tap edges (the rule asks 0.18)."""
    sheet.box("hvi", x1 - 0.185, y1 - 0.185, x2 + 0.185, y2 + 0.185)


def draw_buffer_amplifier(layout):
    sheet = Sheet(layout, "buffer_amplifier")
    size = {name: device("buffer_amplifier", name) for name in
            ("xmtail", "xmsink", "xminm", "xminp", "xmload_m", "xmload_o", "xmdrive",
             "xnull", "xmiller")}
    exits = network_exits()

    # tail and the sink, gates on the bias line
    tail_w, tail_count = split_fingers(size["xmtail"])
    sink_w, sink_count = split_fingers(size["xmsink"], rows=2)
    sink_length = diff_length(size["xmsink"]["l"], sink_count)
    nfet_right = DEVICE_LEFT + sink_length

    # tap() returns its met1; hvi must enclose the tap's diffusion, so keep its drawn edges
    bottom_tap_y = 0.6
    bottom_tap = tap(sheet, "p", DEVICE_LEFT, bottom_tap_y, nfet_right, bottom_tap_y + 0.5)
    to_vss(sheet, bottom_tap)
    row1 = bottom_tap[3] + AMP_ROW_GAP + 0.06
    tail = mos(sheet, "n", DEVICE_LEFT, row1, tail_w, size["xmtail"]["l"], tail_count)
    row1_top = tail.diff[3]

    row2 = row1_top + 0.63 + BAR_GAP + 0.63
    sink_low = mos(sheet, "n", DEVICE_LEFT, row2, sink_w, size["xmsink"]["l"], sink_count, gate_side="bottom")
    middle_tap = tap(sheet, "p", DEVICE_LEFT, sink_low.diff[3] + AMP_ROW_GAP, nfet_right,
                     sink_low.diff[3] + AMP_ROW_GAP + 0.5)
    to_vss(sheet, middle_tap)
    row3 = middle_tap[3] + AMP_ROW_GAP
    sink_high = mos(sheet, "n", DEVICE_LEFT, row3, sink_w, size["xmsink"]["l"], sink_count)
    nfet_hvi(sheet, DEVICE_LEFT, bottom_tap_y, nfet_right, sink_high.gate[3])

    # sources to the taps
    for region in tail.regions[0::2]:
        stretch(sheet, region, bottom_tap[1])
    for region in sink_low.regions[0::2]:
        stretch(sheet, region, middle_tap[3])
    for region in sink_high.regions[0::2]:
        stretch(sheet, region, middle_tap[1])

    # bias line across the slice on the facing gate bars, a riser to the upper sink row
    bar = sheet.box("met1", min(tail.gate[0], sink_low.gate[0]), tail.gate[1], sink_low.gate[2], sink_low.gate[3])
    bar_y = middle(bar)[1]
    hwire(sheet, "met1", 0.0, PITCH, bar_y, LINE)
    via1(sheet, BIAS_RISER, bar_y)
    upper_y = middle(sink_high.gate)[1]
    reach(sheet, sink_high.gate, BIAS_RISER)
    via1(sheet, BIAS_RISER, upper_y)
    vwire(sheet, "met2", BIAS_RISER, bar_y, upper_y)
    sheet.label("met1", 0.15, bar_y, "bias")

    # tail drain over to the tail track
    tail_y = middle(tail.diff)[1]
    drop_via(sheet, tail.regions[1], tail_y)
    hwire(sheet, "met2", middle(tail.regions[1])[0], TAIL_TRACK[1], tail_y, PAD)

    # sink drains to the out track
    for row in (sink_low, sink_high):
        y = middle(row.diff)[1]
        for region in row.regions[1::2]:
            drop_via(sheet, region, y)
        hwire(sheet, "met2", OUT_TRACK[0], middle(row.regions[-2])[0] + PAD / 2, y, PAD)

    # Miller capacitor, bottom plate on out
    miller = size["xmiller"]
    cap_x = 1.0
    cap_y = sink_high.gate[3] + 1.5
    _, top_plate = mim(sheet, cap_x, cap_y, miller["w"], miller["l"])
    out_x = sum(OUT_TRACK) / 2
    sheet.box("met3", out_x - 0.3, cap_y - 1.1, out_x + 0.3, cap_y)
    via2(sheet, out_x, cap_y - 0.75)
    cap_top = cap_y + miller["l"]

    # null resistor above the capacitor's left end, in two series segments
    null = size["xnull"]
    null_y = cap_top + 1.0
    (miller_head, first_top), (first_out_head, second_top) = resistor(
        sheet, DEVICE_LEFT, null_y, null["l"] / 2, width=null["w"], segments=2)
    sheet.box("met1", first_top[0], first_top[1], second_top[2], first_top[1] + WIRE)

    # The miller node climbs to met4 at the first head and comes down onto the plate's left
    # end, so a narrower capacitor still lands under it.
    miller_x, miller_y = middle(miller_head)
    stack(sheet, miller_x, miller_y, "met4")
    sheet.box("met3", miller_x - 0.19, miller_y - 0.19, miller_x + 0.19, miller_y + 0.6)
    sheet.box("met4", top_plate[0], top_plate[3] - 0.4, miller_x + 0.19, miller_y + 0.19)

    # n-well with the loads and the output pfets
    drive_w, drive_count = split_fingers(size["xmdrive"], rows=2)
    drive_l = size["xmdrive"]["l"]
    well_bottom = cap_top + 1.0
    low_tap = tap(sheet, "n", AMP_WELL[0] + 0.4, well_bottom + 0.33, AMP_WELL[1] - 0.33, well_bottom + 0.83)
    to_vdd(sheet, low_tap)
    drive_low = mos(sheet, "p", PFET_LEFT, low_tap[3] + AMP_ROW_GAP + 0.06, drive_w, drive_l, drive_count)
    row = drive_low.diff[3] + 0.63 + BAR_GAP + 0.63
    drive_high = mos(sheet, "p", PFET_LEFT, row, drive_w, drive_l, drive_count, gate_side="bottom")
    high_tap = tap(sheet, "n", AMP_WELL[0] + 0.4, drive_high.diff[3] + AMP_ROW_GAP,
                   AMP_WELL[1] - 0.33, drive_high.diff[3] + AMP_ROW_GAP + 0.5)
    to_vdd(sheet, high_tap)
    load_row = high_tap[3] + AMP_ROW_GAP + 0.06
    load_o = mos(sheet, "p", PFET_LEFT, load_row, size["xmload_o"]["w"], size["xmload_o"]["l"])
    load_m = mos(sheet, "p", load_o.diff[2] + 0.6, load_row, size["xmload_m"]["w"], size["xmload_m"]["l"])
    implant(sheet, "p", (load_o, load_m))
    well_top = load_m.gate[3] + 0.4
    sheet.box("nwell", AMP_WELL[0], well_bottom, AMP_WELL[1], well_top)
    sheet.box("hvi", AMP_WELL[0] - 0.2, well_bottom - 0.2, AMP_WELL[1] + 0.2, well_top + 0.2)

    for region in drive_low.regions[0::2]:
        stretch(sheet, region, low_tap[1])
    for region in drive_high.regions[0::2]:
        stretch(sheet, region, high_tap[3])
    for load in (load_o, load_m):
        stretch(sheet, load.regions[1], high_tap[1])

    # out from the drive drains
    for drive in (drive_low, drive_high):
        y = middle(drive.diff)[1]
        for region in drive.regions[1::2]:
            drop_via(sheet, region, y)
        hwire(sheet, "met2", OUT_TRACK[0], middle(drive.regions[-2])[0] + PAD / 2, y, PAD)

    # first_out spine: second null head, the joined drive gate bars, load_o drain
    sheet.box("met1", FIRST_OUT_X - WIRE / 2, drive_low.gate[1], drive_high.gate[2], drive_high.gate[3])
    hwire(sheet, "met1", first_out_head[0], FIRST_OUT_X + WIRE / 2, middle(first_out_head)[1])
    spine_low = middle(first_out_head)[1] - WIRE / 2
    hwire(sheet, "met1", FIRST_OUT_X - WIRE / 2, load_o.regions[0][2], middle(load_o.diff)[1])

    # first_mirror: load gates and load_m's drain
    mirror = sheet.box("met1", load_o.gate[0], load_o.gate[1], load_m.gate[2], load_o.gate[3])
    stretch(sheet, load_m.regions[0], mirror[1] + 0.1)

    # input quad, A B B A, gates toward the network
    halves = [size[name] for name in ("xminm", "xminp", "xminp", "xminm")]
    quad_length = sum(diff_length(half["l"], 1) for half in halves) + 3 * QUAD_GAP
    quad_left = PITCH / 2 - quad_length / 2
    tail_line = well_top + 1.3
    quad_y = tail_line + WIRE / 2 + 0.6
    quad = []
    x = quad_left
    for half in halves:
        quad.append(mos(sheet, "n", x, quad_y, half["w"] / 2, half["l"]))
        x = quad[-1].diff[2] + QUAD_GAP
    first_a, first_b, second_b, second_a = quad
    implant(sheet, "n", quad)
    quad_top = max(half.diff[3] for half in quad)
    quad_tap_x = quad_left - 0.9
    quad_tap = tap(sheet, "p", quad_tap_x, quad_y, quad_left - 0.5, quad_top)
    to_vss(sheet, quad_tap)
    nfet_hvi(sheet, quad_tap_x, quad_y, second_a.diff[2], first_a.gate[3])

    # quad sources to the tail line and over to the tail track
    sources = [first_a.regions[1], first_b.regions[0], second_b.regions[1], second_a.regions[0]]
    for region in sources:
        stretch(sheet, region, tail_line - WIRE / 2)
    hwire(sheet, "met1", sources[0][0], sum(TAIL_TRACK) / 2 + PAD / 2, tail_line)
    via1(sheet, sum(TAIL_TRACK) / 2, tail_line)
    track(sheet, TAIL_TRACK, tail_y - PAD / 2, tail_line + PAD / 2)

    # first_out: inner drains bridged, then down and over to the spine
    inner = sheet.box("met1", first_b.regions[1][0], quad_y + 0.5, second_b.regions[0][2], quad_y + 0.5 + WIRE)
    inner_x, inner_y = middle(inner)
    via1(sheet, inner_x, inner_y)
    spine_top = (mirror[3] + tail_line) / 2
    vwire(sheet, "met2", inner_x, spine_top, inner_y, PAD)
    hwire(sheet, "met2", FIRST_OUT_X, inner_x, spine_top, PAD)
    via1(sheet, FIRST_OUT_X, spine_top)
    vwire(sheet, "met1", FIRST_OUT_X, spine_low, spine_top)

    # first_mirror: outer drains on met2, down the right side to the load gates
    outer_y = quad_top - 0.8
    left_x = drop_via(sheet, first_a.regions[0], outer_y)
    right_x = drop_via(sheet, second_a.regions[1], outer_y)
    hwire(sheet, "met2", left_x, right_x, outer_y, PAD)
    vwire(sheet, "met2", right_x, middle(mirror)[1], outer_y, PAD)
    reach(sheet, mirror, right_x)
    via1(sheet, right_x, middle(mirror)[1])

    # inputs: inp bridges the inner gates on met1, inm the outer gates on met2
    gate_y = middle(first_a.gate)[1]
    sheet.box("met1", first_b.gate[0], first_b.gate[1], second_b.gate[2], second_b.gate[3])
    top = gate_y + 1.6
    for gate in (first_a.gate, second_a.gate):
        via1(sheet, middle(gate)[0], gate_y)
    hwire(sheet, "met2", middle(first_a.gate)[0], exits["inm"] + 0.2, gate_y, PAD)
    vwire(sheet, "met2", exits["inm"], gate_y - PAD / 2, top, 0.4)
    riser_y = gate_y + 0.85
    vwire(sheet, "met1", exits["inp"], gate_y, riser_y)
    via1(sheet, exits["inp"], riser_y)
    vwire(sheet, "met2", exits["inp"], riser_y, top, 0.4)

    # out: from the network's exit over to the out track and down to the bottom edge
    vwire(sheet, "met2", exits["out"], riser_y - 0.2, top, 0.4)
    sheet.box("met2", OUT_TRACK[0], riser_y - 0.2, exits["out"] + 0.2, riser_y + 0.2)
    track(sheet, OUT_TRACK, 0.0, riser_y + 0.2)

    # supply tracks
    track(sheet, VSS_TRACK, 0.0, top)
    track(sheet, VDD_TRACK, 0.0, top)
    for net, x in (("inp", exits["inp"]), ("inm", exits["inm"])):
        sheet.label("met2", x, top - 0.2, net)
    sheet.label("met2", sum(OUT_TRACK) / 2, 0.2, "out")
    sheet.label("met2", sum(VSS_TRACK) / 2, 0.2, "vss")
    sheet.label("met2", sum(VDD_TRACK) / 2, 0.2, "vdd")
    sheet.height = top
    outline(sheet, top)
    return sheet
