"""Draws every caplux cell into a folder of GDS files: python -m layout [FOLDER [CELL ...]]."""

import sys
from pathlib import Path

from .coverage import (fill_factor, foreign_n_plus, open_junction_um2, open_met5_off_junctions_um2,
                       open_met5_over_instances, open_met5_um2, uncovered_diffusion_um2)
from .kit import new_layout
from .netlist import ROOT
from .pixel import PIXEL_HEIGHT, draw_pixel
from .level_shifter import draw_level_shifter
from .calibration_source import draw_calibration_source
from .column_sink import draw_column_sink
from .sampling_pair import draw_sampling_pair
from .buffer_network import draw_buffer_network
from .buffer_amplifier import draw_buffer_amplifier
from .buffer import draw_buffer
from .column import draw_column
from .array import draw_array
from .bias import draw_bias


CELLS = {
    "pixel": draw_pixel,
    "level_shifter": draw_level_shifter,
    "calibration_source": draw_calibration_source,
    "column_sink": draw_column_sink,
    "sampling_pair": draw_sampling_pair,
    "buffer_amplifier": draw_buffer_amplifier,
    "buffer_network": draw_buffer_network,
    "buffer": draw_buffer,
    "column": draw_column,
    "bias": draw_bias,
    "array": draw_array,
}


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "gds"
    names = argv[2:] or list(CELLS)
    folder.mkdir(parents=True, exist_ok=True)
    for name in names:
        layout = new_layout()
        sheet = CELLS[name](layout)
        layout.write(str(folder / f"{name}.gds"))
        if name == "pixel":
            box = sheet.cell.dbbox()
            left, bottom, right, top = sheet.junction
            print(f"pixel: {box.width():g} x {box.height():g} um, opening centred at "
                  f"({(left + right) / 2:g}, {(bottom + top) / 2:g}), open junction "
                  f"{open_junction_um2(sheet.cell):.2f} um2, fill factor {100 * fill_factor(sheet.cell):.2f} %")
            distances = foreign_n_plus(sheet.cell, sheet.junction, (box.width(), PIXEL_HEIGHT))
            print("pixel: n+ of other nodes from the opening: "
                  + ", ".join(f"{net} {gap:.2f} um" for net, gap in sorted(distances.items(), key=lambda item: item[1])))
        if name in ("column", "bias", "array"):
            print(f"{name}: diffusion outside the photodiodes that no metal covers "
                  f"{uncovered_diffusion_um2(sheet.cell):.2f} um2")
            print(f"{name}: met5 open over {open_met5_um2(sheet.cell):.2f} um2 of the outline, "
                  f"{open_met5_off_junctions_um2(sheet.cell):.2f} um2 of it off the photodiodes")
        if name == "column":
            pixels = open_met5_over_instances(sheet.cell, "pixel")
            print(f"column: met5 open inside each pixel's outline {min(pixels[1:-1]):.2f} to {max(pixels[1:-1]):.2f} um2, "
                  f"inside the dummy rows' {pixels[0]:.2f} and {pixels[-1]:.2f} um2")


if __name__ == "__main__":
    main(sys.argv)
