"""Tests of the layout script: its netlist reader, its contact rows and the slice's geometry.

Run with a Python that has the klayout module ($PYTHON_EXE)."""

import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import draw_layout as layout  # noqa: E402

NETLIST = """* test cell
.subckt sample a b vss
XM1 a b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 $ comment w=99
+ nf=2
xc1 a vss sky130_fd_pr__cap_mim_m3_1 w=6.3 l=38.63
* XM2 a b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
.ends
"""


def shapes(sheet, name):
    """Boxes of one layer in a cell, its children included, as (x1, y1, x2, y2) in um."""
    index = sheet.layout.layer(*layout.LAYERS[name])
    found = []
    for item in sheet.cell.begin_shapes_rec(index):
        box = item.shape().dbbox().transformed(item.dtrans())
        found.append((round(box.left, 3), round(box.bottom, 3), round(box.right, 3), round(box.top, 3)))
    return found


def drawn(layout_object, name):
    """A Sheet over a cell that draw_column made."""
    sheet = layout.Sheet.__new__(layout.Sheet)
    sheet.layout, sheet.cell, sheet.name = layout_object, layout_object.cell(name), name
    return sheet


class Netlist(unittest.TestCase):
    def read(self, text):
        with tempfile.TemporaryDirectory(prefix="caplux_layout_") as folder:
            path = Path(folder) / "sample.spice"
            path.write_text(text)
            return layout.read_devices(path)

    def test_known_sizes(self):
        circuit = self.read(NETLIST)["sample"]
        model, nets, params = circuit["xm1"]
        self.assertEqual(model, "sky130_fd_pr__nfet_g5v0d10v5")
        self.assertEqual(nets, ["a", "b", "vss", "vss"])
        self.assertEqual(params, {"w": 4.0, "l": 0.5, "nf": 2.0})
        self.assertEqual(circuit["xc1"][2], {"w": 6.3, "l": 38.63})
        self.assertNotIn("xm2", circuit)

    def test_units(self):
        self.assertAlmostEqual(layout._value("1.5u"), 1.5e-6)
        self.assertAlmostEqual(layout._value("2meg"), 2e6)
        with self.assertRaises(ValueError):
            layout._value("four")

    def test_missing_device_fails(self):
        with self.assertRaises(KeyError):
            layout.device("pixel", "xnothing")


class Cuts(unittest.TestCase):
    def test_centred_row(self):
        self.assertEqual(layout.cuts(0.0, 1.0, 0.17, 0.34, 0.05), [0.16, 0.5, 0.84])

    def test_single_cut(self):
        self.assertEqual(layout.cuts(0.0, 0.42, 0.17, 0.34, 0.06), [0.21])

    def test_no_room_fails(self):
        with self.assertRaises(ValueError):
            layout.cuts(0.0, 0.2, 0.17, 0.34, 0.06)


class Slice(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.drawn = layout.new_layout()
        cls.column = layout.draw_column(cls.drawn)
        cls.blocks = {name: drawn(cls.drawn, name) for name in
                      ("pixel", "calibration_source", "column_sink", "sampling_pair", "buffer")}

    def test_every_block_is_one_pitch_wide(self):
        for name, sheet in self.blocks.items():
            box = sheet.cell.dbbox()
            with self.subTest(cell=name):
                self.assertGreaterEqual(box.left, 0.0)
                self.assertLessEqual(box.right, layout.PITCH)
        self.assertAlmostEqual(self.column.cell.dbbox().width(), layout.PITCH)

    def test_supply_tracks_reach_both_edges(self):
        for name, sheet in self.blocks.items():
            top = sheet.cell.dbbox().top
            metal = shapes(sheet, "met2")
            for span in (layout.VSS_TRACK, layout.VDD_TRACK):
                with self.subTest(cell=name, track=span):
                    covering = [box for box in metal if box[0] <= span[0] and box[2] >= span[1]]
                    self.assertTrue(any(box[1] <= 0.0 for box in covering))
                    self.assertTrue(any(box[3] >= top - 1e-3 for box in covering))

    def test_miller_capacitor_follows_the_netlist(self):
        size = layout.device("buffer_amplifier", "xmiller")
        plates = shapes(drawn(self.drawn, "buffer_amplifier"), "capm")
        self.assertEqual(len(plates), 1)
        x1, y1, x2, y2 = plates[0]
        self.assertAlmostEqual(x2 - x1, size["w"], places=3)
        self.assertAlmostEqual(y2 - y1, size["l"], places=3)

    def test_seventeen_pixels(self):
        pixel = self.drawn.cell("pixel").cell_index()
        count = sum(1 for instance in self.column.cell.each_inst() if instance.cell_index == pixel)
        self.assertEqual(count, 17)


if __name__ == "__main__":
    unittest.main()
