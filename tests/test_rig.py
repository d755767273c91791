"""Known-answer tests of the slot replays that the cal and row crosstalk benches drive from sources."""

import re
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import make_column  # noqa: E402
import make_rig  # noqa: E402
import make_row_crosstalk  # noqa: E402


def pwl_body(text, name):
    """The points of a PWL source by its instance name, continuation lines joined."""
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(f"{name} "))
    body = lines[start].split(" pwl ", 1)[1]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        body += " " + line[1:]
    return body


def edges(text, target):
    """(time in us, level after the edge) of one replay source."""
    points = re.findall(r"(\S+?)u? \{vddl\*(\d)\}", pwl_body(text, f"vreplay_{target}"))
    found = []
    for (_, level), (time, before) in zip(points[1:], points):
        if level != before:
            found.append((float(time), int(level)))
    return found


class SlotLines(unittest.TestCase):
    def test_image_slot(self):
        levels = [make_rig.slot_lines("image", cycle) for cycle in range(126)]
        reset = [cycle for cycle, line in enumerate(levels) if not line["rst_n"]]
        select = [cycle for cycle, line in enumerate(levels) if not line["sel_n"]]
        self.assertEqual((reset[0], reset[-1]), (11, 25))
        self.assertEqual((select[0], select[-1]), (0, 26))
        self.assertEqual([cycle for cycle, line in enumerate(levels) if line["shs"]], list(range(10)))
        self.assertTrue(all(line["cal_pre"] and not line["cal_en"] for line in levels))

    def test_log_slot_holds_the_injection_a_cycle_past_shs(self):
        levels = [make_rig.slot_lines("log_high", cycle) for cycle in range(126)]
        inject = [cycle for cycle, line in enumerate(levels) if line["cal_en"]]
        shs = [cycle for cycle, line in enumerate(levels) if line["shs"]]
        released = [cycle for cycle, line in enumerate(levels) if not line["cal_pre"]]
        self.assertEqual((inject[0], inject[-1]), (0, 94))
        self.assertEqual(shs[-1], 93)
        self.assertEqual((released[0], released[-1]), (2, 95))
        self.assertEqual([cycle for cycle in range(126) if not levels[cycle]["rst_n"]][:4], [0, 1, 2, 3])

    def test_linear_slots_differ_in_length_only(self):
        for mode, length in (("linear_4", 8), ("linear_12", 16)):
            levels = [make_rig.slot_lines(mode, cycle) for cycle in range(126)]
            inject = [cycle for cycle, line in enumerate(levels) if line["cal_en"]]
            released = [cycle for cycle, line in enumerate(levels) if not line["cal_pre"]]
            self.assertEqual(inject, list(range(length)), mode)
            self.assertEqual(released, list(range(2, length + 1)), mode)

    def test_unknown_mode_fails(self):
        with self.assertRaises(KeyError):
            make_rig.slot_lines("nomode", 0)


class Replay(unittest.TestCase):
    def test_edges_land_450_ns_after_their_clock_edge(self):
        text = make_rig.replay(3, [("image", 10.0), ("log_low", 100.0)], [(0.0, 1, 0)])
        self.assertEqual(edges(text, "rst_n3"), [(15.95, 0), (23.45, 1), (100.45, 0), (102.45, 1), (147.95, 0), (155.45, 1)])
        self.assertEqual(edges(text, "cal_en3"), [(100.45, 1), (147.95, 0)])
        self.assertEqual(edges(text, "cal_pre"), [(101.45, 0), (148.45, 1)])
        self.assertEqual(edges(text, "park_n")[:2], [(10.45, 1), (23.95, 0)])

    def test_select_change_follows_its_time(self):
        text = make_rig.replay(0, [("image", 5.0)], [(0.0, 1, 0), (40.0, 0, 1)])
        self.assertEqual(edges(text, "cal_lo"), [(40.45, 0)])
        self.assertEqual(edges(text, "cal_hi"), [(40.45, 1)])

    def test_other_rows_held_idle(self):
        text = make_rig.replay(15, [("image", 5.0)], [(0.0, 1, 0)])
        self.assertIn("rhold_rst_n0 hold_high ls_rst_n0 1k", text)
        self.assertIn("rhold_cal_en14 hold_low ls_cal_en14 1k", text)
        self.assertNotIn("rhold_rst_n15 ", text)


def pwl(text, name, cast=float):
    """(time in us, level after the edge) of a PWL source of any values, by its instance name."""
    values = pwl_body(text, name).split()
    points = [(float(time.rstrip("u")), cast(level)) for time, level in zip(values[::2], values[1::2])]
    return [(time, level) for (_, level), (time, before) in zip(points[1:], points) if level != before]


def light(text, row):
    return pwl(text, f"ipd{row}")


def level_at(changes, time, start):
    for edge, level in changes:
        if edge <= time:
            start = level
    return start


class RowCrosstalkSlots(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.text = make_row_crosstalk.slots()
        cls.tests = sorted(make_row_crosstalk.TEST_ROWS)
        cls.background = sorted(set(range(16)) - set(cls.tests))
        # the row's select, whatever the pixel calls it and whichever level asserts it
        cls.select = next(name for name in make_row_crosstalk.row_lines() if 0 in make_row_crosstalk.busy(name))
        cls.idle = make_rig.IDLE[cls.select]

    def releases(self, row):
        return [time for time, level in edges(self.text, f"rst_n{row}") if level == 1]

    def selects(self, row):
        return [time for time, level in edges(self.text, f"{self.select}{row}") if level != self.idle]

    def deselects(self, row):
        return [time for time, level in edges(self.text, f"{self.select}{row}") if level == self.idle]

    def test_four_frames_and_two_slots_from_the_first_test_row(self):
        slots = make_row_crosstalk.schedule()
        self.assertEqual(len(slots), 66)
        self.assertEqual(slots[0], (5.0, 7))
        self.assertEqual([row for _, row in slots], [(7 + index) % 16 for index in range(66)])
        self.assertEqual({round(b - a, 6) for (a, _), (b, _) in zip(slots, slots[1:])}, {63.0})

    def test_every_row_read_on_the_sequencers_timing(self):
        for row in range(16):
            with self.subTest(row=row):
                selects = self.selects(row)
                self.assertEqual(len(selects), 5 if row in self.tests else 4)
                starts = [start for start, other in make_row_crosstalk.schedule() if other == row]
                self.assertEqual(selects, [round(start + 0.45, 3) for start in starts])
                self.assertEqual(self.releases(row)[1:], [round(start + 13.45, 3) for start in starts])
                self.assertEqual(self.deselects(row), [round(start + 13.95, 3) for start in starts])

    def test_all_rows_held_in_reset_until_2_us(self):
        for row in (0, 7, 15):
            self.assertEqual(edges(self.text, f"rst_n{row}")[0], (2.0, 1))
            self.assertIn(f"vreplay_rst_n{row} replay_rst_n{row} 0 pwl 0 {{vddl*0}}", self.text)

    def windows(self, row):
        """(release, end of the read) of each of a test row's three measured integrations."""
        shs_falls = [time for time, level in edges(self.text, "shs") if level == 0]
        ends = [next(fall for fall in shs_falls if fall > select) for select in self.selects(row)[2:]]
        return list(zip(self.releases(row)[2:], ends))

    def test_test_rows_integrate_exactly_2000_cycles_three_times(self):
        for row in self.tests:
            with self.subTest(row=row):
                self.assertEqual([round(end - release, 3) for release, end in self.windows(row)], [1000.0] * 3)

    def test_each_background_row_read_once_in_each_integration(self):
        for row in self.background:
            for test in self.tests:
                for release, end in self.windows(test):
                    with self.subTest(row=row, test=test, window=release):
                        self.assertEqual(len([time for time in self.selects(row) if release < time < end]), 1)

    def test_background_dark_twice_then_bright_at_its_reads_and_its_releases(self):
        for row in self.background:
            changes = light(self.text, row)
            with self.subTest(row=row):
                self.assertEqual([level_at(changes, time, 0.0) for time in self.selects(row)], [0.0, 0.0, 0.0, 1e-6])
                self.assertEqual([level_at(changes, time, 0.0) for time in self.releases(row)[2:]], [0.0, 0.0, 1e-6])

    def test_light_changes_in_reset_or_deselected(self):
        for row in self.background:
            resets = edges(self.text, f"rst_n{row}")
            selects = edges(self.text, f"{self.select}{row}")
            for time, _ in light(self.text, row):
                with self.subTest(row=row, time=time):
                    in_reset = level_at(resets, time, 0) == 0
                    deselected = level_at(selects, time - 0.1, self.idle) == self.idle
                    self.assertTrue(in_reset or deselected)

    def test_test_rows_steady_at_their_parameters(self):
        self.assertIn("ipd7 pd7 0 {light_second}", self.text)
        self.assertIn("ipd8 pd8 0 {light_first}", self.text)

    def test_marks_a_cycle_before_the_next_slot(self):
        shs_rises = [time for time, level in edges(self.text, "shs") if level == 1]
        for row, name in make_row_crosstalk.TEST_ROWS.items():
            mark = name.replace("light_", "mark_")
            rises = [time for time, level in pwl(self.text, f"v{mark}", int) if level == 1]
            with self.subTest(row=row):
                self.assertEqual(rises, [round(select - 0.45 + 62.0, 3) for select in self.selects(row)[2:]])
                for rise in rises[:-1]:
                    self.assertTrue(any(rise < time < rise + 2.0 for time in shs_rises))

    def test_every_line_of_the_bank_driven(self):
        driven = set(re.findall(r"^rreplay_(\S+) ", self.text, re.M))
        self.assertEqual(driven, set(make_rig.bank_lines()[0]))

    def test_an_active_high_select_and_park(self):
        """The same slots from a rig whose pixels take sel0 to sel15 and park, asserted high."""
        saved = make_rig.slot_lines, make_rig.IDLE, make_rig.bank_lines
        rename = {"sel_n": "sel", "park_n": "park"}

        def slot_lines(mode, cycle, timing=None):
            return {rename.get(name, name): 1 - level if name in rename else level
                    for name, level in saved[0](mode, cycle, timing).items()}

        def bank_lines():
            logic, lines = saved[2]()
            swap = lambda name: name.replace("sel_n", "sel").replace("park_n", "park")
            return [swap(name) for name in logic], [swap(name) for name in lines]

        make_rig.slot_lines, make_rig.bank_lines = slot_lines, bank_lines
        make_rig.IDLE = {rename.get(name, name): 1 - level if name in rename else level for name, level in saved[1].items()}
        try:
            text = make_row_crosstalk.slots()
        finally:
            make_rig.slot_lines, make_rig.IDLE, make_rig.bank_lines = saved
        self.assertEqual(set(re.findall(r"^rreplay_(\S+) ", text, re.M)), set(bank_lines()[0]))
        self.assertEqual([time for time, level in edges(text, "sel7") if level == 1], self.selects(7))
        self.assertEqual(edges(text, "park"), [(time, 1 - level) for time, level in edges(self.text, "park_n")])
        self.assertEqual(light(text, 3), light(self.text, 3))

    def test_rows_that_are_not_adjacent_fail(self):
        saved = make_row_crosstalk.TEST_ROWS
        make_row_crosstalk.TEST_ROWS = {3: "light_second", 7: "light_first"}
        try:
            with self.assertRaises(ValueError):
                make_row_crosstalk.schedule()
        finally:
            make_row_crosstalk.TEST_ROWS = saved

    def test_light_that_a_release_can_not_give_fails(self):
        saved = make_row_crosstalk.INTEGRATIONS
        make_row_crosstalk.INTEGRATIONS = (("dark", "dark"), ("bright", "bright"), ("dark", "dark"))
        try:
            with self.assertRaises(ValueError):
                make_row_crosstalk.background_light(0)
        finally:
            make_row_crosstalk.INTEGRATIONS = saved

    def test_points_out_of_order_fail(self):
        with self.assertRaises(ValueError):
            make_row_crosstalk.source("vx", "x", [(0.0, 0), (5.0, 1), (5.0, 0)], "u", str)



def instances(text):
    """{instance: [nets and the subcircuit]} of a generated netlist, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    return {line.split()[0]: line.split()[1:] for line in joined.splitlines() if line.startswith("X")}


class Selects(unittest.TestCase):
    """The sequencer's selects are active low and the pixels' active high."""

    def test_bank_takes_each_select_from_the_complementary_output(self):
        bank = instances(make_column.shifter_bank())
        # vdd vddl vss in out out_n level_shifter
        self.assertEqual(bank["Xshift_sel_n3"][3:6], ["ls_sel_n3", "sel_n3_unused", "sel3"])
        self.assertEqual(bank["Xshift_park_n"][3:6], ["ls_park_n", "park_n_unused", "park"])
        self.assertEqual(bank["Xshift_rst_n3"][3:6], ["ls_rst_n3", "rst_n3", "rst_n3_unused"])
        self.assertEqual(bank["Xshift_cal_en3"][3:6], ["ls_cal_en3", "cal_en3", "cal_en3_unused"])
        self.assertEqual(bank["Xshift_shs"][3:6], ["ls_shs", "shs", "shs_n"])

    def test_column_ports_are_active_high(self):
        ports = make_column.column_ports()
        self.assertIn("sel0", ports)
        self.assertIn("sel15", ports)
        self.assertIn("park", ports)
        self.assertFalse([port for port in ports if port.startswith("sel_n") or port == "park_n"])

    def test_dummy_rows(self):
        column = instances(make_column.column())
        # vdd vss vlog pd col cal rst_n sel cal_en pixel
        self.assertEqual(column["Xpark"][6:9], ["vss", "park", "vss"])
        self.assertEqual(column["Xtop"][6:9], ["vss", "vss", "vss"])
        self.assertEqual(column["Xpixel7"][6:9], ["rst_n7", "sel7", "cal_en7"])

    def test_rig_and_bank_agree(self):
        logic, lines = make_rig.bank_lines()
        self.assertEqual(logic, make_column.logic_lines())
        self.assertEqual(lines, make_column.control_lines())


if __name__ == "__main__":
    unittest.main()
