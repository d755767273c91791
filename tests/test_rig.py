"""Known-answer tests of the slot replay that the cal bench drives from sources."""

import re
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import make_column  # noqa: E402
import make_rig  # noqa: E402


def edges(text, target):
    """(time in us, level after the edge) of one replay source."""
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(f"vreplay_{target} "))
    body = lines[start].split(" pwl ", 1)[1]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        body += " " + line[1:]
    points = re.findall(r"(\S+?)u? \{vddl\*(\d)\}", body)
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


if __name__ == "__main__":
    unittest.main()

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
