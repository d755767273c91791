"""Tests of the layout script: its netlist reader, its contact rows and the slice's geometry.

Run with a Python that has the klayout module ($PYTHON_EXE)."""

import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from layout import column, coverage, grid, kit, netlist, pixel  # noqa: E402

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
    index = sheet.layout.layer(*kit.LAYERS[name])
    found = []
    for item in sheet.cell.begin_shapes_rec(index):
        box = item.shape().dbbox().transformed(item.dtrans())
        found.append((round(box.left, 3), round(box.bottom, 3), round(box.right, 3), round(box.top, 3)))
    return found


def drawn(layout_object, name):
    """A Sheet over a cell that draw_column made."""
    sheet = kit.Sheet.__new__(kit.Sheet)
    sheet.layout, sheet.cell, sheet.name = layout_object, layout_object.cell(name), name
    return sheet


class Netlist(unittest.TestCase):
    def read(self, text):
        with tempfile.TemporaryDirectory(prefix="caplux_layout_") as folder:
            path = Path(folder) / "sample.spice"
            path.write_text(text)
            return netlist.read_devices(path)

    def test_known_sizes(self):
        circuit = self.read(NETLIST)["sample"]
        model, nets, params = circuit["xm1"]
        self.assertEqual(model, "sky130_fd_pr__nfet_g5v0d10v5")
        self.assertEqual(nets, ["a", "b", "vss", "vss"])
        self.assertEqual(params, {"w": 4.0, "l": 0.5, "nf": 2.0})
        self.assertEqual(circuit["xc1"][2], {"w": 6.3, "l": 38.63})
        self.assertNotIn("xm2", circuit)

    def test_units(self):
        self.assertAlmostEqual(netlist._value("1.5u"), 1.5e-6)
        self.assertAlmostEqual(netlist._value("2meg"), 2e6)
        with self.assertRaises(ValueError):
            netlist._value("four")

    def test_missing_device_fails(self):
        with self.assertRaises(KeyError):
            netlist.device("pixel", "xnothing")


class Cuts(unittest.TestCase):
    def test_centred_row(self):
        self.assertEqual(kit.cuts(0.0, 1.0, 0.17, 0.34, 0.05), [0.16, 0.5, 0.84])

    def test_single_cut(self):
        self.assertEqual(kit.cuts(0.0, 0.42, 0.17, 0.34, 0.06), [0.21])

    def test_no_room_fails(self):
        with self.assertRaises(ValueError):
            kit.cuts(0.0, 0.2, 0.17, 0.34, 0.06)


class Coverage(unittest.TestCase):
    """A 2 x 4 um junction in a 10 x 10 um outline, half of it under met1 and a 0.5 um strip under li;
    a 1 x 3 um transistor diffusion under 1 um2 of met5 and 1 um2 of li, and a bare 1 x 1 um tap."""

    def sheet(self, marker=True, outline=True):
        sheet = kit.Sheet(kit.new_layout(), "sample")
        sheet.box("diff", 1.0, 1.0, 3.0, 5.0)
        if marker:
            sheet.box("diode", 1.0, 1.0, 3.0, 5.0)
        sheet.box("met1", 0.5, 3.0, 3.5, 6.0)
        sheet.box("li", 1.0, 1.0, 3.0, 1.5)
        sheet.box("diff", 5.0, 1.0, 6.0, 4.0)
        sheet.box("met5", 4.0, 3.0, 7.0, 4.0)
        sheet.box("li", 5.0, 1.0, 6.0, 2.0)
        sheet.box("tap", 8.0, 8.0, 9.0, 9.0)
        if outline:
            sheet.cell.shapes(sheet.layout.layer(*coverage.OUTLINE)).insert(kit.db.DBox(0, 0, 10, 10))
        return sheet

    def test_open_junction(self):
        sheet = self.sheet()
        self.assertAlmostEqual(coverage.open_junction_um2(sheet.cell), 3.0, places=6)
        self.assertAlmostEqual(coverage.fill_factor(sheet.cell), 0.03, places=6)

    def test_uncovered_diffusion_leaves_out_the_junction_and_counts_li_as_open(self):
        sheet = self.sheet()
        self.assertAlmostEqual(coverage.uncovered_diffusion_um2(sheet.cell), 3.0, places=6)

    def test_without_a_diode_marker_every_diffusion_counts(self):
        sheet = self.sheet(marker=False)
        self.assertAlmostEqual(coverage.uncovered_diffusion_um2(sheet.cell), 3.0 + 8.0 - 4.0, places=6)
        with self.assertRaises(ValueError):
            coverage.open_junction_um2(sheet.cell)

    def test_no_outline_fails(self):
        sheet = self.sheet(outline=False)
        with self.assertRaises(ValueError):
            coverage.fill_factor(sheet.cell)

    def test_empty_cell_fails(self):
        sheet = kit.Sheet(kit.new_layout(), "empty")
        with self.assertRaises(ValueError):
            coverage.uncovered_diffusion_um2(sheet.cell)


class Pixel(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.sheet = pixel.draw_pixel(kit.new_layout())
        cls.box = kit.db.DBox(*cls.sheet.junction)
        cls.opening = coverage.region(cls.sheet.cell, ["diff"]) & kit.db.Region(cls.box.to_itype(0.001))

    def test_junction_box_is_the_junction(self):
        junction = coverage.junctions(self.sheet.cell).bbox().to_dtype(0.001)
        found = (junction.left, junction.bottom, junction.right, junction.top)
        self.assertEqual(tuple(round(value, 3) for value in found), self.sheet.junction)

    def test_junction_keeps_off_the_edges(self):
        left, bottom, right, top = self.sheet.junction
        for gap in (left, bottom, grid.PITCH - right, pixel.PIXEL_HEIGHT - top):
            self.assertGreaterEqual(gap, 0.8 - 1e-9)

    def test_nothing_else_in_the_junction_box(self):
        inside = kit.db.Region(self.box.to_itype(0.001))
        for name in ("tap", "poly"):
            self.assertTrue((coverage.region(self.sheet.cell, [name]) & inside).is_empty(), name)
        self.assertAlmostEqual(coverage.um2(self.sheet.cell, self.opening), self.box.area(), places=6)

    def test_one_contact_and_its_li_over_the_junction(self):
        inside = kit.db.Region(self.box.to_itype(0.001))
        for name in ("met1", "met2", "met3", "met4", "met5", "capm"):
            self.assertTrue((coverage.region(self.sheet.cell, [name]) & inside).is_empty(), name)
        self.assertEqual((coverage.region(self.sheet.cell, ["licon"]) & inside).count(), 1)
        self.assertLess(coverage.um2(self.sheet.cell, coverage.region(self.sheet.cell, ["li"]) & inside), 0.1)

    def test_fill_factor(self):
        self.assertGreaterEqual(coverage.fill_factor(self.sheet.cell), 0.10)

    def test_junction_follows_the_netlist(self):
        junction = netlist.device("pixel", "xdpd")
        width, height = self.box.width(), self.box.height()
        self.assertAlmostEqual(width * height, junction["area"], delta=0.01)
        self.assertAlmostEqual(2 * (width + height), junction["perim"], delta=0.01)


class Slice(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.drawn = kit.new_layout()
        cls.column = column.draw_column(cls.drawn)
        cls.blocks = {name: drawn(cls.drawn, name) for name in
                      ("pixel", "calibration_source", "column_sink", "sampling_pair", "buffer")}

    def test_every_block_is_one_pitch_wide(self):
        for name, sheet in self.blocks.items():
            box = sheet.cell.dbbox()
            with self.subTest(cell=name):
                self.assertGreaterEqual(box.left, 0.0)
                self.assertLessEqual(box.right, grid.PITCH)
        self.assertAlmostEqual(self.column.cell.dbbox().width(), grid.PITCH)

    def test_supply_tracks_reach_both_edges(self):
        for name, sheet in self.blocks.items():
            top = sheet.cell.dbbox().top
            metal = shapes(sheet, "met2")
            for span in (grid.VSS_TRACK, grid.VDD_TRACK):
                with self.subTest(cell=name, track=span):
                    covering = [box for box in metal if box[0] <= span[0] and box[2] >= span[1]]
                    self.assertTrue(any(box[1] <= 0.0 for box in covering))
                    self.assertTrue(any(box[3] >= top - 1e-3 for box in covering))

    def test_miller_capacitor_follows_the_netlist(self):
        size = netlist.device("buffer_amplifier", "xmiller")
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
