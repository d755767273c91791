"""Known-answer tests of the datasheet tables."""

import math
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import characterise  # noqa: E402
import noise  # noqa: E402
from measure import MeasureError  # noqa: E402


def crosstalk_log(level, frames, shift=0.0, pd_shift=0.0):
    """Read frames of 16 rows at level, the rows of each frame's tests at their own current; tests read
    out 2.0 + shift plus 0.1 V a decade of their current."""
    lines = ""
    for frame, tests in frames.items():
        for row in range(16):
            current = tests.get(row, level)
            out = 2.0 + shift + 0.1 * math.log10(current / 1e-11) if row in tests else 1.65
            pd = 2.4 + pd_shift if row in tests else 3.0
            lines += f"record pixel frame={frame} row={row} iph={current:g} out={out} pd={pd} col=1.2\n"
    return lines


TESTS = {1: {3: 1e-11, 7: 1e-10}, 2: {3: 3e-11, 7: 1e-9}}

SHARES = """onoise_total = 1.0000000000e-07
onoise_total.m.xcolumn.x73.msky130_fd_pr__nfet_g5v0d10v5 = 2.0000000000e-08
onoise_total.m.xcolumn.x73.msky130_fd_pr__nfet_g5v0d10v5.id = 1.9000000000e-08
onoise_total.m.xcolumn.x217.msky130_fd_pr__pfet_g5v0d10v5 = 1.0000000000e-08
onoise_total.m.xcolumn.x101.msky130_fd_pr__nfet_g5v0d10v5 = -4.0000000000e-09
onoise_total.m.xcolumn.x105.msky130_fd_pr__nfet_g5v0d10v5 = 7.4000000000e-08
"""

NETLIST = """.subckt level_shifter vdd vddl vss in out out_n
X1 col in xsample_hold_s vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
.ends
.subckt column vdd vss col shs shs_n
X73 xsample_hold_s shs col vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.2 w=0.42 l=1
X217 col shs_n xsample_hold_s vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.4 w=0.84 l=0.5
X28 xsample_hold_s vss sky130_fd_pr__cap_mim_m3_1 l=38.63 w=6.3
X8 xsample_hold_r shr col vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1
X131 col shr_n xsample_hold_r vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
X101 xcal_cal_lo_n cal_lo vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X105 vdd vlog pd0 vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
.ends
"""

BIAS = """.subckt bias vdd vss bias_sink bias_sample bias_buffer bias_cal
X105 bias_buffer bias_buffer vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
.ends
"""

RESISTORS = """onoise_total_r.xcolumn.x40.x0.rbody = 3.0000000000e-09
onoise_total_r.xcolumn.x40.x0.rbody_1overf = 0.0000000000e+00
onoise_total_r.xcolumn.x40.x0.rbody_thermal = 3.0000000000e-09
onoise_total_r.xcolumn.x40.x0.rhead = 1.0000000000e-09
onoise_total_r.xcolumn.x40.x0.rhead_thermal = 1.0000000000e-09
"""


def noise_folder(levels=(1e-9, 1e-7), files=None):
    """A noise run: every state at each level, the signal state's switch holding 3e-8 of 1e-7 V2."""
    log = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
    files = dict(files or {})
    for level in levels:
        for state in ("signal", "reset", "chain"):
            log += f"record {state} iph={level:g} pd=2.2 col=1.0 node=1.0\n"
            if state == "signal":
                log += f"record signal_gain iph={level:g} f=1e4 hold_to_out=0.4\n"
            log += f"record {state}_density iph={level:g} f=1e4 v2_per_hz=4e-14\n"
            log += f"record {state}_density iph={level:g} f=1e6 v2_per_hz=1e-16\n"
            shares = SHARES if state == "signal" else SHARES.replace("x73.", "x8.").replace("x217.", "x131.")
            files.setdefault(f"noise_{state}_{level:g}.txt", shares + RESISTORS)
    return folder({"run.log": log, "cells.spice": NETLIST, **files})


SCRATCH = tempfile.TemporaryDirectory(prefix="caplux_characterise_")


def tearDownModule():
    SCRATCH.cleanup()


def folder(files):
    path = Path(tempfile.mkdtemp(dir=SCRATCH.name))
    for name, text in files.items():
        (path / name).parent.mkdir(parents=True, exist_ok=True)
        (path / name).write_text(text)
    return path


class Slope(unittest.TestCase):
    currents = [1e-12 * 10 ** (0.4 * step) for step in range(16)]

    def test_straight_line(self):
        outputs = [1.0 + 0.07 * math.log10(current / 1e-12) for current in self.currents]
        self.assertAlmostEqual(characterise.local_slope(self.currents, outputs, 3e-11, 0.2), 0.07, places=9)

    def test_parabola_at_a_point(self):
        outputs = [0.01 * math.log10(current / 1e-12) ** 2 for current in self.currents]
        # central difference over two neighbours is exact for a parabola: 2 * 0.01 * 2
        self.assertAlmostEqual(characterise.local_slope(self.currents, outputs, 1e-10, 0.4), 0.04, places=9)

    def test_falling_curve_is_negative(self):
        outputs = [2.0 - 0.05 * math.log10(current / 1e-12) for current in self.currents]
        self.assertAlmostEqual(characterise.local_slope(self.currents, outputs, 1e-9, 0.2), -0.05, places=9)

    def test_interpolation_between_points(self):
        self.assertAlmostEqual(characterise.interpolate([1e-9, 1e-8], [1.0, 1.1], 10 ** -8.5), 1.05, places=9)

    def test_outside_the_curve_fails(self):
        with self.assertRaises(MeasureError):
            characterise.local_slope(self.currents, [0.0] * 16, 1e-12, 0.2)

    def test_descending_currents_fail(self):
        with self.assertRaises(MeasureError):
            characterise.interpolate([1e-8, 1e-9], [1.0, 1.1], 3e-9)


class Crosstalk(unittest.TestCase):
    def test_known_difference(self):
        dark = crosstalk_log(0, TESTS)
        bright = crosstalk_log(1e-6, TESTS, shift=0.008, pd_shift=-0.01)
        dark_level, bright_level, found = characterise.crosstalk(dark, bright)
        self.assertEqual((dark_level, bright_level), (0, 1e-6))
        self.assertEqual([(entry["frame"], entry["row"]) for entry in found], [(1, 3), (2, 3), (1, 7), (2, 7)])
        for entry in found:
            self.assertAlmostEqual(entry["difference"], 0.008, places=9)
            self.assertAlmostEqual(entry["pd_difference"], -0.01, places=9)

    def test_sign_follows_the_bright_run(self):
        dark = crosstalk_log(0, TESTS, shift=0.008)
        bright = crosstalk_log(1e-6, TESTS)
        self.assertAlmostEqual(characterise.crosstalk(dark, bright)[2][0]["difference"], -0.008, places=9)

    def test_runs_passed_in_the_wrong_order_fail(self):
        with self.assertRaises(MeasureError):
            characterise.crosstalk(crosstalk_log(1e-6, TESTS), crosstalk_log(0, TESTS))

    def test_sorted_by_current_whatever_the_rows_and_frames(self):
        tests = {1: {2: 1e-9, 9: 3e-11}, 2: {14: 1e-10}}
        found = characterise.crosstalk(crosstalk_log(0, tests), crosstalk_log(1e-6, tests))[2]
        self.assertEqual([entry["row"] for entry in found], [9, 14, 2])

    def test_different_test_rows_fail(self):
        with self.assertRaises(MeasureError):
            characterise.crosstalk(crosstalk_log(0, TESTS), crosstalk_log(1e-6, {1: {3: 1e-11, 8: 1e-10}, 2: TESTS[2]}))

    def test_different_frames_fail(self):
        with self.assertRaises(MeasureError):
            characterise.crosstalk(crosstalk_log(0, TESTS), crosstalk_log(1e-6, {1: TESTS[1]}))

    def test_background_that_changes_between_frames_fails(self):
        bright = crosstalk_log(1e-6, {1: TESTS[1]}) + crosstalk_log(2e-6, {2: TESTS[2]})
        with self.assertRaises(MeasureError):
            characterise.crosstalk(crosstalk_log(0, TESTS), bright)

    def test_shared_photocurrent_fails(self):
        tests = {1: {3: 1e-11}, 2: {3: 1e-11}}
        with self.assertRaises(MeasureError):
            characterise.crosstalk(crosstalk_log(0, tests), crosstalk_log(1e-6, tests))

    def test_missing_row_fails(self):
        dark = crosstalk_log(0, TESTS).replace("record pixel frame=2 row=15 ", "record other frame=2 row=15 ")
        with self.assertRaises(MeasureError):
            characterise.crosstalk(dark, crosstalk_log(1e-6, TESTS))

    def test_record_without_a_frame_fails(self):
        dark = crosstalk_log(0, TESTS).replace("record pixel frame=1 row=0 ", "record pixel row=0 ")
        with self.assertRaises(MeasureError):
            characterise.crosstalk(dark, crosstalk_log(1e-6, TESTS))

    def test_no_test_row_fails(self):
        with self.assertRaises(MeasureError):
            characterise.crosstalk(crosstalk_log(0, {1: {}}), crosstalk_log(1e-6, {1: {}}))

    def test_garbled_record_fails(self):
        with self.assertRaises(MeasureError):
            characterise.crosstalk(crosstalk_log(0, TESTS) + "record pixel frame=1 row=3 out=\n", crosstalk_log(1e-6, TESTS))

    def sweep(self, differences):
        outputs = (2.0, 2.4, 2.5, 2.56)
        return [{"iph": 10.0 ** (index - 11), "out_dark": out, "difference": difference}
                for index, (out, difference) in enumerate(zip(outputs, differences))]

    def test_slope_on_the_side_the_read_moved_to(self):
        slopes = characterise.sweep_slopes(self.sweep((0.001, -0.001, 0.001, -0.001)))
        for value, expected in zip(slopes, (0.4, 0.4, 0.06, 0.06)):
            self.assertAlmostEqual(value, expected, places=9)

    def test_slope_at_the_ends_takes_the_one_neighbour(self):
        slopes = characterise.sweep_slopes(self.sweep((-0.001, 0.001, -0.001, 0.001)))
        for value, expected in zip(slopes, (0.4, 0.1, 0.1, 0.06)):
            self.assertAlmostEqual(value, expected, places=9)

    def test_sweep_slope_of_a_known_line(self):
        found = characterise.crosstalk(crosstalk_log(0, TESTS), crosstalk_log(1e-6, TESTS, shift=-0.002))[2]
        for value in characterise.sweep_slopes(found):
            self.assertAlmostEqual(value, 0.1, places=9)

    def test_falling_reads_fail(self):
        found = self.sweep((0.001, 0.001, 0.001, 0.001))
        found[1]["out_dark"] = 1.9
        with self.assertRaises(MeasureError):
            characterise.sweep_slopes(found)

    def test_one_test_pixel_has_no_slope(self):
        with self.assertRaises(MeasureError):
            characterise.sweep_slopes([{"iph": 1e-11, "out_dark": 2.0, "difference": 0.001}])


def crosstalk_folder(corners):
    """A crosstalk output folder: for each corner (name: (temperature, bright shift in V)), a dark and a
    bright run of TESTS."""
    files = {}
    for name, (celsius, shift) in corners.items():
        head = f"Doing analysis at TEMP = {celsius:f} and TNOM = 27.000000\n"
        files[f"spec/crosstalk_dark/{name}/run.log"] = head + crosstalk_log(0, TESTS)
        files[f"spec/crosstalk_bright/{name}/run.log"] = head + crosstalk_log(1e-6, TESTS, shift=shift)
    return folder(files)


class CrosstalkCorners(unittest.TestCase):
    CORNERS = {"ss_cold": (-40, -0.004), "ff_hot": (85, -0.002), "tt": (27, -0.008)}

    def tables(self, report):
        """Each table's title line and its out differences (mV), by the table's order in the report."""
        found = []
        for block in report.split("\n\n"):
            if block.startswith("|"):
                found[-1][1].extend(float(line.split(" | ")[4]) for line in block.splitlines()[2:])
            else:
                found.append((block, []))
        return found

    def test_one_table_a_corner_tt_first_then_cold_to_hot(self):
        tables = self.tables(characterise.crosstalk_report(crosstalk_folder(self.CORNERS)))
        self.assertEqual([title.split()[0] for title, _ in tables], ["tt", "ss_cold", "ff_hot"])
        self.assertEqual(tables[1][0], "ss_cold (-40 C), rows around the test pixels: 0 A against 1e-06 A")
        for (_, differences), expected in zip(tables, (-8.0, -4.0, -2.0)):
            self.assertEqual(differences, [expected] * 4)

    def test_order_does_not_follow_the_names(self):
        corners = {"a_hot": (85, -0.001), "b_cold": (-40, -0.003)}
        tables = self.tables(characterise.crosstalk_report(crosstalk_folder(corners)))
        self.assertEqual([title.split()[0] for title, _ in tables], ["b_cold", "a_hot"])
        self.assertEqual([differences[0] for _, differences in tables], [-3.0, -1.0])

    def test_typical_corner_alone(self):
        tables = self.tables(characterise.crosstalk_report(crosstalk_folder({"tt": (27, 0.002)})))
        self.assertEqual(len(tables), 1)
        self.assertEqual(tables[0][1], [2.0] * 4)

    def test_corner_without_its_bright_run_fails(self):
        run = crosstalk_folder(self.CORNERS)
        (run / "spec/crosstalk_bright/ff_hot/run.log").unlink()
        with self.assertRaises(MeasureError):
            characterise.crosstalk_report(run)

    def test_runs_at_different_temperatures_fail(self):
        run = crosstalk_folder({"tt": (27, -0.008)})
        log = run / "spec/crosstalk_bright/tt/run.log"
        log.write_text(log.read_text().replace("TEMP = 27.0", "TEMP = 85.0"))
        with self.assertRaises(MeasureError):
            characterise.crosstalk_report(run)

    def test_run_without_a_temperature_fails(self):
        run = crosstalk_folder({"tt": (27, -0.008)})
        log = run / "spec/crosstalk_dark/tt/run.log"
        log.write_text(log.read_text().split("\n", 1)[1])
        with self.assertRaises(MeasureError):
            characterise.crosstalk_report(run)

    def test_garbled_run_fails(self):
        run = crosstalk_folder(self.CORNERS)
        log = run / "spec/crosstalk_dark/ss_cold/run.log"
        log.write_text(log.read_text().replace("out=", "out=x", 1))
        with self.assertRaises(MeasureError):
            characterise.crosstalk_report(run)

    def test_empty_folder_fails(self):
        with self.assertRaises(MeasureError):
            characterise.crosstalk_report(folder({}))


class Noise(unittest.TestCase):
    def test_switch_devices_in_either_terminal_order(self):
        found = noise.switch_devices(NETLIST, "xsample_hold_s")
        self.assertEqual(sorted(found), [("x217", "sky130_fd_pr__pfet_g5v0d10v5"), ("x73", "sky130_fd_pr__nfet_g5v0d10v5")])

    def test_no_switch_fails(self):
        with self.assertRaises(MeasureError):
            noise.switch_devices(NETLIST, "xsample_hold_x")

    def test_switch_taken_out_and_negative_share_zeroed(self):
        total, shares = noise.noise_summary(SHARES)
        self.assertEqual(len(shares), 4)
        switches = noise.switch_devices(NETLIST, "xsample_hold_s")
        left, zeroed = noise.sampled(total, shares, switches)
        self.assertAlmostEqual(left, 1e-7 - 3e-8 + 4e-9, delta=1e-15)
        self.assertEqual(zeroed, 1)

    def test_missing_switch_share_fails(self):
        total, shares = noise.noise_summary(SHARES)
        with self.assertRaises(MeasureError):
            noise.sampled(total, shares, [("x999", "sky130_fd_pr__nfet_g5v0d10v5")])

    def test_nan_share_fails(self):
        total, shares = noise.noise_summary(SHARES.replace("7.4000000000e-08", "nan"))
        with self.assertRaises(MeasureError):
            noise.sampled(total, shares, [])

    def test_missing_total_fails(self):
        with self.assertRaises(MeasureError):
            noise.noise_summary(SHARES.replace("onoise_total = ", "onoise_totl = "))

    def test_resistor_share_counts_each_part_once(self):
        self.assertAlmostEqual(noise.resistor_share(RESISTORS), 4e-9, delta=1e-18)

    def test_terminals(self):
        self.assertEqual(noise.terminals(NETLIST, "xcolumn.x105.msky130_fd_pr__nfet_g5v0d10v5"),
                         ["vdd", "vlog", "pd0"])
        with self.assertRaises(MeasureError):
            noise.terminals(NETLIST, "xcolumn.x999.msky130_fd_pr__nfet_g5v0d10v5")

    def test_terminals_in_the_instances_own_cell_in_either_order(self):
        for netlist in (NETLIST + BIAS, BIAS + NETLIST):
            self.assertEqual(noise.terminals(netlist, "xbias.x105.msky130_fd_pr__nfet_g5v0d10v5"),
                             ["bias_buffer", "bias_buffer", "vss"])
            self.assertEqual(noise.terminals(netlist, "xcolumn.x105.msky130_fd_pr__nfet_g5v0d10v5"),
                             ["vdd", "vlog", "pd0"])
        with self.assertRaises(MeasureError):
            noise.terminals(NETLIST, "xbias.x105.msky130_fd_pr__nfet_g5v0d10v5")

    def test_states_of_a_run(self):
        states, celsius = noise.noise_runs(noise_folder())
        self.assertEqual(celsius, 27.0)
        self.assertEqual(sorted(states), [(state, level) for state in ("chain", "reset", "signal") for level in (1e-9, 1e-7)])
        self.assertAlmostEqual(states["signal", 1e-9]["v2"], 1e-7 - 3e-8 + 4e-9, delta=1e-15)
        self.assertAlmostEqual(states["reset", 1e-9]["v2"], 1e-7 - 3e-8 + 4e-9, delta=1e-15)
        self.assertAlmostEqual(states["chain", 1e-7]["v2"], 1e-7 + 4e-9, delta=1e-15)
        self.assertAlmostEqual(states["chain", 1e-7]["resistors"], 4e-9, delta=1e-18)
        self.assertEqual(states["reset", 1e-7]["density"], {1e4: 4e-14, 1e6: 1e-16})
        self.assertEqual(states["chain", 1e-9]["largest"][2], ["vdd", "vlog", "pd0"])

    def test_missing_noise_file_fails(self):
        path = noise_folder()
        (path / "noise_reset_1e-07.txt").unlink()
        with self.assertRaises(MeasureError):
            noise.noise_runs(path)

    def test_missing_density_fails(self):
        path = noise_folder()
        log = (path / "run.log").read_text().replace("record chain_density iph=1e-07 f=1e6 v2_per_hz=1e-16\n", "")
        (path / "run.log").write_text(log)
        with self.assertRaises(MeasureError):
            noise.noise_runs(path)

    def test_repeated_density_fails(self):
        path = noise_folder()
        log = (path / "run.log").read_text().replace("f=1e6 v2_per_hz=1e-16", "f=1e4 v2_per_hz=1e-16", 1)
        (path / "run.log").write_text(log)
        with self.assertRaises(MeasureError):
            noise.noise_runs(path)

    def test_largest_share_in_either_order(self):
        lines = SHARES.splitlines()
        for text in ("\n".join(lines), "\n".join(lines[:1] + lines[:0:-1])):
            path = noise_folder(files={"noise_chain_1e-09.txt": text + "\n"})
            states, _ = noise.noise_runs(path)
            self.assertEqual(states["chain", 1e-9]["largest"][0], "xcolumn.x105.msky130_fd_pr__nfet_g5v0d10v5")

    def test_states_carry_the_gain_of_their_level(self):
        path = noise_folder()
        log = (path / "run.log").read_text().replace("iph=1e-07 f=1e4 hold_to_out=0.4", "iph=1e-07 f=1e4 hold_to_out=0.8")
        (path / "run.log").write_text(log)
        states, _ = noise.noise_runs(path)
        self.assertEqual((states["signal", 1e-9]["hold_to_out"], states["signal", 1e-7]["hold_to_out"]), (0.4, 0.8))

    def test_missing_or_garbled_gain_fails(self):
        for old, new in (("record signal_gain iph=1e-07 f=1e4 hold_to_out=0.4\n", ""),
                         ("hold_to_out=0.4", "hold_to_out=-0.4"), ("hold_to_out=0.4", "hold_to_out=nan"),
                         ("record signal_gain iph=1e-07", "record signal_gain iph=1e-09")):
            path = noise_folder()
            (path / "run.log").write_text((path / "run.log").read_text().replace(old, new, 1))
            with self.assertRaises(MeasureError, msg=new):
                noise.noise_runs(path)

    def test_estimate(self):
        states = {("signal", 1e-9): {"v2": 4e-8, "hold_to_out": 0.4}, ("reset", 1e-9): {"v2": 1e-8},
                  ("chain", 1e-9): {"v2": 2e-8}}
        found = characterise.noise_estimate(states, 27.0, {1e-9: 0.07})
        hold_kt = 1.380649e-23 * 300.15 / 0.5e-12
        total = 0.16 * (5e-8 + 2 * hold_kt) + 2e-8
        self.assertAlmostEqual(found[0]["total"], math.sqrt(total), delta=1e-12)
        self.assertAlmostEqual(found[0]["decades"], math.sqrt(total) / 0.07, delta=1e-9)
        self.assertAlmostEqual(found[0]["holds"], 0.4 * math.sqrt(2 * hold_kt), delta=1e-12)
        self.assertAlmostEqual(found[0]["signal"], 0.4 * math.sqrt(4e-8), delta=1e-12)
        self.assertAlmostEqual(found[0]["chain"], math.sqrt(2e-8), delta=1e-12)

    def test_estimate_grows_with_temperature(self):
        states = {("signal", 1e-9): {"v2": 0.0, "hold_to_out": 1.0}, ("reset", 1e-9): {"v2": 0.0},
                  ("chain", 1e-9): {"v2": 0.0}}
        cold, hot = (noise.estimate(states, celsius)[0]["total"] for celsius in (-40.0, 85.0))
        self.assertAlmostEqual(hot / cold, math.sqrt(358.15 / 233.15), places=9)

    def test_missing_state_fails(self):
        states = {("signal", 1e-9): {"v2": 4e-8, "hold_to_out": 1.0}, ("chain", 1e-9): {"v2": 2e-8}}
        with self.assertRaises(MeasureError):
            characterise.noise_estimate(states, 27.0, {1e-9: 0.07})
        with self.assertRaises(MeasureError):
            noise.estimate({}, 27.0)

    def test_falling_slope_fails(self):
        states = {("signal", 1e-9): {"v2": 4e-8, "hold_to_out": 1.0}, ("reset", 1e-9): {"v2": 1e-8},
                  ("chain", 1e-9): {"v2": 2e-8}}
        with self.assertRaises(MeasureError):
            characterise.noise_estimate(states, 27.0, {1e-9: -0.07})


class CommandDeck(unittest.TestCase):
    def test_the_noise_deck_takes_signoffs_header_and_netlist(self):
        deck = noise.command_deck(noise.DECK.read_text(), "/run/header.spice", "/run/cells.spice")
        lines = deck.splitlines()
        self.assertEqual(lines[0], noise.DECK.read_text().splitlines()[0])
        self.assertEqual(lines[2:4], [".include /run/header.spice", ".include /run/cells.spice"])
        self.assertNotIn("$ROOT", deck)
        self.assertEqual(lines[lines.index(".control") + 1], "set num_threads=1")
        self.assertIn("record signal_gain", deck)

    def test_a_deck_without_its_cells_fails(self):
        text = noise.DECK.read_text()
        stripped = "\n".join(line for line in text.splitlines() if "$ROOT/cells/" not in line)
        with self.assertRaises(MeasureError):
            noise.command_deck(stripped, "h", "n")
        with self.assertRaises(MeasureError):
            noise.command_deck(text + "\n.include $ROOT/other.spice\n", "h", "n")


class Dark(unittest.TestCase):
    def dark_folder(self, outputs):
        return folder({f"spec/dark_temperature/tt_temp_{celsius:.1f}/run.log":
                       f"Doing analysis at TEMP = {celsius:f} and TNOM = 27.000000\nrecord dark out={out} pd=3.1\n"
                       for celsius, out in outputs.items()})

    def test_shift_from_27_c(self):
        report = characterise.dark_report(self.dark_folder({85: 1.50, 27: 1.65, -40: 1.66}))
        lines = report.splitlines()
        self.assertIn("| -40 | 1.6600 | 3.1000 | +10.0 |", lines[2])
        self.assertIn("| 85 | 1.5000 | 3.1000 | -150.0 |", lines[4])

    def test_no_27_c_fails(self):
        with self.assertRaises(MeasureError):
            characterise.dark_report(self.dark_folder({85: 1.50, -40: 1.66}))

    def test_two_temperatures_in_one_log_fail(self):
        with self.assertRaises(MeasureError):
            characterise.temperature("Doing analysis at TEMP = 27.0 and\nDoing analysis at TEMP = 85.0 and\n")

    def test_no_temperature_fails(self):
        with self.assertRaises(MeasureError):
            characterise.temperature("record dark out=1.6 pd=3.1\n")

    def test_missing_folder_fails(self):
        with self.assertRaises(MeasureError):
            characterise.dark_report(folder({}))


class Runs(unittest.TestCase):
    def test_analysis_time(self):
        self.assertEqual(characterise.analysis_seconds("Total analysis time (seconds) = 128.169\n"), 128.169)

    def test_missing_analysis_time_fails(self):
        with self.assertRaises(MeasureError):
            characterise.analysis_seconds("Total elapsed time (seconds) = 3\n")

    def test_cpu_needs_the_commit(self):
        run = folder({"run.txt": "command signoff sim\n",
                      "spec/loop/tt/run.log": "Total analysis time (seconds) = 0.06\n"})
        with self.assertRaises(MeasureError):
            characterise.cpu_report([run])

    def test_cpu_report(self):
        run = folder({"run.txt": "commit abc1234\ncommand signoff sim\n",
                      "spec/frame/tt/run.log": "Total analysis time (seconds) = 120\n",
                      "spec/frame/ss_cold/run.log": "Total analysis time (seconds) = 180\n"})
        lines = characterise.cpu_report([run]).splitlines()
        self.assertEqual(lines[2], "| frame | ss_cold | abc1234 | 180.0 | 3.00 |")
        self.assertEqual(lines[3], "| frame | tt | abc1234 | 120.0 | 2.00 |")



if __name__ == "__main__":
    unittest.main()
