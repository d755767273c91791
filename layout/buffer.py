"""The buffer: the amplifier with its resistor network on top."""

from .kit import Sheet
from .grid import VDD_TRACK, VSS_TRACK, labels, outline, track
from .buffer_network import draw_buffer_network
from .buffer_amplifier import draw_buffer_amplifier


def draw_buffer(layout, amplifier=None, network=None):
    amplifier = amplifier or draw_buffer_amplifier(layout)
    network = network or draw_buffer_network(layout)
    sheet = Sheet(layout, "buffer")
    sheet.place(amplifier, 0.0, 0.0)
    sheet.place(network, 0.0, amplifier.height)
    top = amplifier.height + network.height

    # supply tracks the whole height; the network has no vdd of its own
    track(sheet, VSS_TRACK, 0.0, top)
    track(sheet, VDD_TRACK, 0.0, top)

    # ports again in this cell, each on a short piece of its own metal
    for child, offset, names in ((amplifier, 0.0, ("bias", "out", "vdd")),
                                 (network, amplifier.height, ("vss", "vs", "vr", "vref"))):
        for name in names:
            layer, x, y = labels(child)[name][0]
            sheet.box(layer, x - 0.15, offset + y - 0.15, x + 0.15, offset + y + 0.15)
            sheet.label(layer, x, offset + y, name)
    sheet.height = top
    outline(sheet, top)
    return sheet
