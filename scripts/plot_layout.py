#!/usr/bin/env python3
"""Pictures of the drawn caplux slice: the column and the three-column array lying on their sides, and one pixel."""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# implants and markers hide the devices under them
HIDDEN = {(75, 20), (93, 44), (94, 20), (95, 20), (86, 20), (81, 23), (66, 13), (235, 4)}


def properties():
    """The kit's layer colours, from the PDK under PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("plot_layout: PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    if not path.is_file():
        raise SystemExit(f"plot_layout: {path} is missing")
    return path


def picture(gds, target, width, height, turn=False, texts=True):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    if turn:
        view_cell = layout.create_cell(top.name + "_view")
        view_cell.insert(db.CellInstArray(top.cell_index(), db.Trans(db.Trans.R90)))
        top = view_cell
    view = lay.LayoutView()
    index = view.create_layout(True)
    view.cellview(index).layout().assign(layout)
    view.cellview(index).cell_name = top.name
    view.load_layer_props(str(properties()))
    for entry in view.each_layer():
        if (entry.source_layer, entry.source_datatype) in HIDDEN:
            entry.visible = False
    view.set_config("text-visible", "true" if texts else "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(target), width, height)


def main(argv):
    if len(argv) != 3:
        print("usage: plot_layout.py GDS_FOLDER FIGURE_FOLDER", file=sys.stderr)
        return 2
    gds, figures = Path(argv[1]), Path(argv[2])
    for name in ("column", "pixel", "array"):
        if not (gds / f"{name}.gds").is_file():
            print(f"plot_layout: {gds / name}.gds is missing", file=sys.stderr)
            return 1
    figures.mkdir(parents=True, exist_ok=True)
    picture(gds / "column.gds", figures / "column_layout.png", 1600, 80, turn=True, texts=False)
    picture(gds / "pixel.gds", figures / "pixel_layout.png", 560, 560)
    picture(gds / "array.gds", figures / "array_layout.png", 1600, 200, turn=True, texts=False)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
