"""Tests of the layout script: its netlist reader, its contact rows and the slice's geometry.

Run with a Python that has the klayout module ($PYTHON_EXE)."""

import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from layout import bias, calibration_source, column, coverage, grid, kit, netlist, pixel, rules  # noqa: E402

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


def metal_over_channels(cell, length):
    """Area (um2) of li and metal under the light shield over each channel of gate length length,
    bottom to top. The shield's met5 plate lies over every channel alike."""
    poly = coverage.region(cell, ["poly"])
    diffusion = coverage.region(cell, ["diff"])
    channels = [polygon for polygon in (poly & diffusion).each()
                if abs(polygon.bbox().width() * cell.layout().dbu - length) < 1e-3]
    metal = coverage.region(cell, ["li", "met1", "met2", "met3", "met4"])
    channels.sort(key=lambda polygon: polygon.bbox().bottom)
    return [coverage.um2(cell, kit.db.Region(polygon) & metal) for polygon in channels]


def line_at(sheet, y, x1, x2):
    """Whether one met1 shape of the cell spans x1 to x2 at height y."""
    return any(box[0] <= x1 + 1e-3 and box[2] >= x2 - 1e-3 and box[1] < y < box[3] for box in shapes(sheet, "met1"))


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


class ForeignDiffusion(unittest.TestCase):
    """An n+ transistor of w 1 at (10, 0), its left region labelled, with an opening at (0, 0) to (4, 4)."""

    def sheet(self, name="a"):
        sheet = kit.Sheet(kit.new_layout(), "sample")
        device = kit.mos(sheet, "n", 10.0, 0.0, 1.0, 1.0)
        sheet.label("met1", *grid.middle(device.regions[0]), name)
        return sheet

    def region(self, *box):
        return kit.db.Region(kit.db.DBox(*box).to_itype(0.001))

    def test_distance_level_and_diagonal(self):
        opening = (0.0, 0.0, 4.0, 4.0)
        self.assertAlmostEqual(coverage.distance(opening, self.region(6.0, 1.0, 7.0, 2.0), 0.001), 2.0)
        self.assertAlmostEqual(coverage.distance(opening, self.region(7.0, 8.0, 9.0, 9.0), 0.001), 5.0)
        self.assertAlmostEqual(coverage.distance(opening, self.region(-3.0, -5.0, -1.0, -4.0), 0.001), (1 + 16) ** 0.5)
        self.assertEqual(coverage.distance(opening, self.region(3.0, 3.0, 5.0, 5.0), 0.001), 0.0)

    def test_nearest_of_several(self):
        opening = (0.0, 0.0, 4.0, 4.0)
        both = self.region(9.0, 0.0, 10.0, 1.0) + self.region(0.0, 7.0, 1.0, 8.0)
        self.assertAlmostEqual(coverage.distance(opening, both, 0.001), 3.0)
        both = self.region(0.0, 7.0, 1.0, 8.0) + self.region(9.0, 0.0, 10.0, 1.0)
        self.assertAlmostEqual(coverage.distance(opening, both, 0.001), 3.0)

    def test_slanted_or_empty_fails(self):
        slanted = kit.db.Region(kit.db.Polygon([kit.db.Point(6000, 0), kit.db.Point(7000, 0), kit.db.Point(7000, 1000)]))
        with self.assertRaises(ValueError):
            coverage.distance((0.0, 0.0, 4.0, 4.0), slanted, 0.001)
        with self.assertRaises(ValueError):
            coverage.distance((0.0, 0.0, 4.0, 4.0), kit.db.Region(), 0.001)

    def test_nets_of_each_region(self):
        sheet = self.sheet()
        found = coverage.n_plus_nets(sheet.cell)
        self.assertEqual(len(found), 2)
        boxes = {name: tuple(round(value, 3) for value in (region.bbox().left * 0.001, region.bbox().right * 0.001))
                 for name, region in found.items()}
        self.assertEqual(boxes["a"], (10.0, 10.54))
        other, = [name for name in boxes if name != "a"]
        self.assertTrue(other.startswith("unlabelled"))
        self.assertEqual(boxes[other], (11.54, 12.08))

    def test_own_nets_and_neighbours(self):
        sheet = self.sheet()
        distances = coverage.foreign_n_plus(sheet.cell, (0.0, 0.0, 4.0, 4.0), (20.0, 20.0), own=("a",))
        other, = [name for name in distances if name.startswith("unlabelled")]
        self.assertNotIn("a", distances)
        self.assertAlmostEqual(distances[other], 7.54, places=3)
        self.assertAlmostEqual(distances["neighbour a"], 9.46, places=3)
        self.assertAlmostEqual(distances[f"neighbour {other}"], 7.92, places=3)

    def test_vdd_is_nobody_else(self):
        sheet = self.sheet("vdd")
        distances = coverage.foreign_n_plus(sheet.cell, (0.0, 0.0, 4.0, 4.0), (20.0, 20.0))
        self.assertNotIn("vdd", distances)
        self.assertNotIn("neighbour vdd", distances)
        self.assertEqual(len(distances), 2)

    def test_no_n_plus_fails(self):
        sheet = kit.Sheet(kit.new_layout(), "empty")
        sheet.box("met1", 0.0, 0.0, 1.0, 1.0)
        with self.assertRaises(ValueError):
            coverage.n_plus_nets(sheet.cell)


class Channels(unittest.TestCase):
    """Two 2 x 10 um channels, one crossed by a 0.4 um met2 line."""

    def test_a_crossing_line_is_seen_on_its_channel_only(self):
        sheet = kit.Sheet(kit.new_layout(), "sample")
        for y in (0.0, 5.0):
            sheet.box("diff", 0.0, y, 12.0, y + 2.0)
            sheet.box("poly", 1.0, y - 0.2, 11.0, y + 2.2)
        sheet.box("met2", 4.0, 4.0, 4.4, 8.0)
        self.assertEqual([round(area, 3) for area in metal_over_channels(sheet.cell, 10.0)], [0.0, 0.8])

    def test_no_channel_of_that_length(self):
        sheet = kit.Sheet(kit.new_layout(), "sample")
        sheet.box("diff", 0.0, 0.0, 12.0, 2.0)
        sheet.box("poly", 1.0, -0.2, 3.0, 2.2)
        self.assertEqual(metal_over_channels(sheet.cell, 10.0), [])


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
        factor = coverage.fill_factor(self.sheet.cell)
        print(f"\npixel: fill factor {100 * factor:.2f} %")
        self.assertGreaterEqual(factor, 0.15)

    def test_square_pitch_and_centred_opening(self):
        box = self.sheet.cell.dbbox()
        left, bottom, right, top = self.sheet.junction
        centre = ((left + right) / 2, (bottom + top) / 2)
        print(f"\npixel: {box.width():g} x {box.height():g} um, opening centred at ({centre[0]:g}, {centre[1]:g})")
        self.assertEqual((box.width(), box.height()), (16.0, 16.0))
        self.assertEqual(pixel.PIXEL_HEIGHT, grid.PITCH)
        self.assertAlmostEqual(centre[0], 8.0, places=3)
        self.assertAlmostEqual(centre[1], 8.0, places=3)

    def test_other_nodes_keep_off_the_opening(self):
        distances = coverage.foreign_n_plus(self.sheet.cell, self.sheet.junction, (grid.PITCH, pixel.PIXEL_HEIGHT))
        print("\npixel: n+ of other nodes from the opening: "
              + ", ".join(f"{net} {gap:.2f} um" for net, gap in sorted(distances.items(), key=lambda item: item[1])))
        for net in ("col", "cal", "neighbour pd", "neighbour col", "neighbour cal"):
            self.assertIn(net, distances)
        # the follower's source is the one net with no label
        self.assertEqual(len([net for net in distances if net.startswith("unlabelled")]), 1)
        self.assertNotIn("pd", distances)
        self.assertNotIn("vdd", distances)
        for net, gap in distances.items():
            with self.subTest(net=net):
                self.assertGreaterEqual(gap, pixel.KEEP_OUT)

    def test_straps_cross_both_edges(self):
        for name, (metal, low, high) in pixel.STRAPS.items():
            with self.subTest(strap=name):
                self.assertTrue(any(box[0] <= 0.0 and box[2] >= grid.PITCH and box[1] <= low and box[3] >= high
                                    for box in shapes(self.sheet, metal)))
                ys = [y for metal_name, _, y in grid.labels(self.sheet).get(name, [])]
                self.assertTrue(ys, name)
        heights = sorted((low, high) for _, low, high in pixel.STRAPS.values())
        left, bottom, right, top = self.sheet.junction
        for (low, high), (next_low, _) in zip(heights, heights[1:]):
            self.assertLess(high, next_low)
        for low, high in heights:
            self.assertTrue(high <= bottom or low >= top, "a strap over the junction")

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

    def test_no_open_diffusion_outside_the_photodiodes(self):
        uncovered = coverage.uncovered_diffusion_um2(self.column.cell)
        print(f"\ncolumn: diffusion outside the photodiodes that no metal covers {uncovered:.3f} um2")
        self.assertEqual(uncovered, 0.0)

    def test_shield_opens_over_every_photodiode(self):
        open_area = coverage.open_junction_um2(self.column.cell)
        pixel_open = coverage.open_junction_um2(self.blocks["pixel"].cell)
        print(f"\npixel: open junction {pixel_open:.2f} um2, "
              f"fill factor {100 * coverage.fill_factor(self.blocks['pixel'].cell):.2f} %")
        self.assertAlmostEqual(open_area, column.ROWS * pixel_open, places=3)

    def test_sixteen_pixels_and_a_dummy_row_at_each_end(self):
        pixel = self.drawn.cell("pixel").cell_index()
        count = sum(1 for instance in self.column.cell.each_inst() if instance.cell_index == pixel)
        self.assertEqual(count, 18)

    def test_each_block_carries_its_bias_line_edge_to_edge(self):
        for name in column.BIAS_LINES:
            sheet = self.blocks[name]
            ys = [y for metal, _, y in grid.labels(sheet)["bias"] if metal == "met1"]
            with self.subTest(cell=name):
                self.assertEqual(len(ys), 1)
                self.assertTrue(line_at(sheet, ys[0], 0.0, grid.PITCH))

    def test_no_metal_over_any_mirror_gate(self):
        length = netlist.device("calibration_source", "xmlo")["l"]
        areas = metal_over_channels(self.blocks["calibration_source"].cell, length)
        self.assertEqual(len(areas), len(calibration_source.MIRROR_ORDER))
        self.assertEqual(areas, [0.0] * len(areas))


def inside(outer, inner):
    return outer.contains(inner.p1) and outer.contains(inner.p2)


class Outlines(unittest.TestCase):
    def test_every_cell_lies_inside_its_own_outline(self):
        from layout.__main__ import CELLS
        for name, draw in CELLS.items():
            sheet = draw(kit.new_layout())
            outlines = list(sheet.cell.shapes(sheet.layout.layer(*coverage.OUTLINE)).each())
            with self.subTest(cell=name):
                self.assertEqual(len(outlines), 1)
                self.assertTrue(inside(outlines[0].dbox, sheet.cell.dbbox()), f"{sheet.cell.dbbox()} outside {outlines[0].dbox}")

    def test_a_shape_outside_fails(self):
        sheet = kit.Sheet(kit.new_layout(), "sample")
        grid.outline(sheet, 10.0)
        sheet.box("met1", 15.0, 1.0, 16.5, 2.0)
        outline = next(iter(sheet.cell.shapes(sheet.layout.layer(*coverage.OUTLINE)).each())).dbox
        self.assertFalse(inside(outline, sheet.cell.dbbox()))
        self.assertTrue(inside(outline, kit.db.DBox(0.0, 0.0, 16.0, 10.0)))


class HviEnclosure(unittest.TestCase):
    """hvi over 0 to 10 um square; taps 0.185 um inside its left edge and 0.15 um inside its top."""

    def sheet(self, hvi=True, crossing=False):
        sheet = kit.Sheet(kit.new_layout(), "sample")
        if hvi:
            sheet.box("hvi", 0.0, 0.0, 10.0, 10.0)
        sheet.box("tap", 0.185, 2.0, 1.0, 4.0)
        sheet.box("diff", 4.0, 8.0, 6.0, 9.85)
        if crossing:
            sheet.box("diff", 9.5, 2.0, 11.0, 3.0)
        return sheet

    def test_the_near_edge_alone_with_its_distance(self):
        sheet = self.sheet()
        self.assertEqual(rules.hvi_enclosure_misses(sheet.cell), [(5.0, 9.925, 0.15)])

    def test_a_looser_rule_passes_both(self):
        sheet = self.sheet()
        self.assertEqual(rules.hvi_enclosure_misses(sheet.cell, least=0.15), [])

    def test_a_tighter_rule_finds_both(self):
        sheet = self.sheet()
        misses = rules.hvi_enclosure_misses(sheet.cell, least=0.19)
        self.assertEqual([miss[2] for miss in misses], [0.185, 0.15])

    def test_a_diffusion_across_the_edge(self):
        sheet = self.sheet(crossing=True)
        misses = rules.hvi_enclosure_misses(sheet.cell)
        self.assertIn((10.5, 2.5, 0.0), misses)

    def test_no_hvi_or_no_diffusion_fails(self):
        sheet = self.sheet(hvi=False)
        with self.assertRaises(ValueError):
            rules.hvi_enclosure_misses(sheet.cell)
        sheet = kit.Sheet(kit.new_layout(), "bare")
        sheet.box("hvi", 0.0, 0.0, 10.0, 10.0)
        with self.assertRaises(ValueError):
            rules.hvi_enclosure_misses(sheet.cell)

    def test_every_drawn_cell(self):
        from layout.__main__ import CELLS
        for name, draw in CELLS.items():
            sheet = draw(kit.new_layout())
            with self.subTest(cell=name):
                if name == "buffer_network":
                    # poly resistors and their p-taps alone: no thick-oxide device, so no hvi
                    self.assertTrue(coverage.region(sheet.cell, ["hvi"]).is_empty())
                    continue
                self.assertEqual(rules.hvi_enclosure_misses(sheet.cell), [])


class BiasCell(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.drawn = kit.new_layout()
        cls.column = column.draw_column(cls.drawn)
        cls.bias = bias.draw_bias(cls.drawn)

    def test_outputs_on_the_right_edge_at_the_columns_line_heights(self):
        placed = {self.drawn.cell(instance.cell_index).name: instance.dcplx_trans.disp.y
                  for instance in self.column.cell.each_inst()}
        marks = grid.labels(self.bias)
        for block, name in column.BIAS_LINES.items():
            height = placed[block] + grid.labels(drawn(self.drawn, block))["bias"][0][2]
            with self.subTest(line=name):
                (metal, x, y), = marks[name]
                self.assertAlmostEqual(y, height, places=3)
                self.assertTrue(line_at(self.bias, y, bias.WIDTH - 1.0, bias.WIDTH))

    def test_shielded(self):
        uncovered = coverage.uncovered_diffusion_um2(self.bias.cell)
        print(f"\nbias: diffusion that no metal covers {uncovered:.3f} um2")
        self.assertEqual(uncovered, 0.0)

    def test_inside_its_outline_as_tall_as_the_column_and_its_devices_below_the_pixels(self):
        outline = coverage.region(self.bias.cell, [coverage.OUTLINE]).bbox()
        self.assertEqual(self.bias.cell.bbox(), outline)
        self.assertLess(outline.width() * self.drawn.dbu, grid.PITCH)
        self.assertEqual(outline.top, coverage.region(self.column.cell, [coverage.OUTLINE]).bbox().top)
        pixel = min(instance.dcplx_trans.disp.y for instance in self.column.cell.each_inst()
                    if self.drawn.cell(instance.cell_index).name == "pixel")
        devices = coverage.region(self.bias.cell, ["diff", "tap", "poly", "capm"]).bbox()
        self.assertLess(devices.top * self.drawn.dbu, pixel)

    def test_reference_unit_drawn_as_the_slices(self):
        length = netlist.device("bias", "xcal")["l"]
        self.assertEqual(length, netlist.device("calibration_source", "xmlo")["l"])
        self.assertEqual(metal_over_channels(self.bias.cell, length), [0.0, 0.0, 0.0])


class LightShield(unittest.TestCase):
    """Open met5 inside each outline: the photodiodes' openings and nothing else."""

    def sample(self, outline=True):
        """A 10 x 10 um outline under met5 with a 2 x 2 um hole over a junction and a 1 x 1 um hole
        over bare silicon; the plate is drawn in two abutting pieces."""
        sheet = kit.Sheet(kit.new_layout(), "sample")
        sheet.box("diff", 1.0, 1.0, 3.0, 3.0)
        sheet.box("diode", 1.0, 1.0, 3.0, 3.0)
        plate = kit.db.Region(kit.db.DBox(0, 0, 10, 10).to_itype(sheet.layout.dbu))
        for hole in ((1.0, 1.0, 3.0, 3.0), (6.0, 6.0, 7.0, 7.0)):
            plate -= kit.db.Region(kit.db.DBox(*hole).to_itype(sheet.layout.dbu))
        metal = sheet.layout.layer(*kit.LAYERS["met5"])
        sheet.cell.shapes(metal).insert(plate & kit.db.Region(kit.db.DBox(0, 0, 10, 5).to_itype(sheet.layout.dbu)))
        sheet.cell.shapes(metal).insert(plate & kit.db.Region(kit.db.DBox(0, 5, 10, 10).to_itype(sheet.layout.dbu)))
        if outline:
            grid.outline(sheet, 10.0, 10.0)
        return sheet

    def test_known_openings(self):
        sheet = self.sample()
        self.assertAlmostEqual(coverage.open_met5_um2(sheet.cell), 5.0, places=6)
        self.assertAlmostEqual(coverage.open_met5_off_junctions_um2(sheet.cell), 1.0, places=6)

    def test_without_met5_the_whole_outline_is_open(self):
        sheet = kit.Sheet(kit.new_layout(), "bare")
        grid.outline(sheet, 10.0, 4.0)
        self.assertAlmostEqual(coverage.open_met5_um2(sheet.cell), 40.0, places=6)

    def test_no_outline_fails(self):
        sheet = self.sample(outline=False)
        with self.assertRaises(ValueError):
            coverage.open_met5_um2(sheet.cell)

    def parent(self, open_row):
        """Two instances of the sample, one above the other, under a parent whose met5 covers both
        but over the junction of the instance in open_row (0 bottom, 1 top)."""
        child = self.sample()
        sheet = kit.Sheet(child.layout, "parent")
        sheet.place(child, 0.0, 0.0)
        sheet.place(child, 0.0, 10.0)
        grid.outline(sheet, 20.0, 10.0)
        plate = kit.db.Region(kit.db.DBox(0, 0, 10, 20).to_itype(sheet.layout.dbu))
        plate -= kit.db.Region(kit.db.DBox(1.0, 1.0 + 10 * open_row, 3.0, 3.0 + 10 * open_row).to_itype(sheet.layout.dbu))
        sheet.cell.shapes(sheet.layout.layer(*kit.LAYERS["met5"])).insert(plate)
        return sheet

    def test_each_instance_bottom_to_top_in_either_order(self):
        for row, expected in ((0, [4.0, 0.0]), (1, [0.0, 4.0])):
            with self.subTest(open_row=row):
                sheet = self.parent(row)
                found = coverage.open_met5_over_instances(sheet.cell, "sample")
                self.assertEqual(len(found), 2)
                for value, answer in zip(found, expected):
                    self.assertAlmostEqual(value, answer, places=6)

    def test_missing_child_fails(self):
        sheet = self.parent(0)
        with self.assertRaises(ValueError):
            coverage.open_met5_over_instances(sheet.cell, "pixel")

    @classmethod
    def setUpClass(cls):
        from layout import array
        cls.drawn = kit.new_layout()
        cls.array = array.draw_array(cls.drawn)
        cls.column = drawn(cls.drawn, "column")
        cls.bias = drawn(cls.drawn, "bias")
        cls.pixel = drawn(cls.drawn, "pixel")
        cls.opening = coverage.um2(cls.pixel.cell, coverage.junctions(cls.pixel.cell))

    def test_open_over_the_sixteen_photodiodes_of_the_column_alone(self):
        self.assertAlmostEqual(coverage.open_met5_um2(self.column.cell), column.ROWS * self.opening, places=3)
        self.assertEqual(coverage.open_met5_off_junctions_um2(self.column.cell), 0.0)

    def test_every_pixel_open_over_its_junction_and_the_dummies_closed(self):
        found = coverage.open_met5_over_instances(self.column.cell, "pixel")
        self.assertEqual(len(found), column.ROWS + 2)
        self.assertEqual((found[0], found[-1]), (0.0, 0.0))
        for row, value in enumerate(found[1:-1]):
            with self.subTest(row=row):
                self.assertAlmostEqual(value, self.opening, places=3)

    def test_bias_cell_closed(self):
        self.assertEqual(coverage.open_met5_um2(self.bias.cell), 0.0)

    def test_array_open_over_the_photodiodes_alone(self):
        opened = coverage.open_met5_um2(self.array.cell)
        print(f"\narray: met5 open over {opened:.2f} um2")
        self.assertAlmostEqual(opened, 3 * column.ROWS * self.opening, places=3)
        self.assertEqual(coverage.open_met5_off_junctions_um2(self.array.cell), 0.0)
        self.assertEqual(coverage.open_met5_over_instances(self.array.cell, "bias"), [0.0])

    def test_beside_the_pixels_only_the_rails_the_straps_and_the_plate(self):
        rows = sorted(instance.dcplx_trans.disp.y for instance in self.column.cell.each_inst()
                      if self.drawn.cell(instance.cell_index).name == "pixel")
        base = rows[0]
        top = coverage.region(self.column.cell, [coverage.OUTLINE]).bbox().top * self.drawn.dbu
        upper = kit.db.Region(kit.db.DBox(0.0, base, bias.WIDTH, top).to_itype(self.drawn.dbu))
        for name in ("diff", "tap", "poly", "li", "met1", "capm"):
            with self.subTest(layer=name):
                self.assertTrue((coverage.region(self.bias.cell, [name]) & upper).is_empty())

        # met4: a vss and a vdd strap at every pixel row, from its rail to the right edge, level
        # with the pixels' own straps
        expected = set()
        for name, rail in (("vss", bias.VSS_RAIL), ("vdd", bias.VDD_RAIL)):
            _, low, high = pixel.STRAPS[name]
            expected |= {(rail[0], round(row + low, 3), bias.WIDTH, round(row + high, 3)) for row in rows}
        straps = {box for box in shapes(self.bias, "met4") if box[1] >= base and box[2] - box[0] > 1.0}
        self.assertEqual(straps, expected)
        self.assertEqual(len(straps), 2 * (column.ROWS + 2))

        # met2 and met3 beside the pixels lie on the rails alone: the rails and the straps' vias
        rail_spans = (bias.VSS_RAIL, bias.VDD_RAIL)
        for name in ("met2", "met3"):
            for box in shapes(self.bias, name):
                if box[3] > base:
                    with self.subTest(layer=name, box=box):
                        self.assertTrue(any(span[0] - 0.1 <= box[0] and box[2] <= span[1] + 0.1 for span in rail_spans))
        rails = [box for box in shapes(self.bias, "met2") if box[3] > base and box[3] - box[1] > 100.0]
        self.assertEqual(sorted(rails), [(bias.VSS_RAIL[0], 0.0, bias.VSS_RAIL[1], top),
                                         (bias.VDD_RAIL[0], 0.0, bias.VDD_RAIL[1], top)])

if __name__ == "__main__":
    unittest.main()
