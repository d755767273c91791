"""Known-answer tests of the model bench's schedule, probes, fit and parsers."""

import math
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import caplux_cal  # noqa: E402
import model_bench  # noqa: E402
import noise  # noqa: E402

# the extracted column at ss_cold: 46.5 fF at pd, 1.2 V to the log level at 10 nA
WAITS = model_bench.Waits(capacitance=46.5e-15, span=1.2, nphit=0.031)
PLAN = model_bench.build_schedule(WAITS)


def level(name, time):
    """A line's level at a time (us), from the schedule's steps."""
    value = None
    for edge, step in PLAN.lines[name]:
        if edge <= time:
            value = step
    return value


def slot(label):
    found = [entry for entry in PLAN.slots if entry[3] == label]
    if len(found) != 1:
        raise AssertionError(f"{label}: {len(found)} slots")
    return found[0]


def falls(name, start, end):
    wave = PLAN.lines[name]
    return [time for (time, step), (_, before) in zip(wave[1:], wave) if before == 1 and step == 0 and start <= time < end]


def rises(name, start, end):
    wave = PLAN.lines[name]
    return [time for (time, step), (_, before) in zip(wave[1:], wave) if before == 0 and step == 1 and start <= time < end]


class Schedule(unittest.TestCase):
    def test_slots_never_overlap(self):
        spans = sorted((start, start + model_bench.SLOTS[kind][2] * model_bench.CYCLE) for _, kind, start, _ in PLAN.slots)
        for (_, end), (start, _) in zip(spans, spans[1:]):
            self.assertLessEqual(end, start + 1e-9)

    def test_dark_frame_integrates_exactly_2000_cycles(self):
        for row in (0, 7, 15):
            _, _, first, _ = slot(f"linear_4/{row}")
            _, _, read, _ = slot(f"dark/{row}")
            release = rises(f"rst_n{row}", first, first + 24)[-1]
            shs_end = falls("shs", read, read + 15)[0]
            self.assertAlmostEqual(shs_end - release, 1000.0, places=6)

    def test_check_row_reads_after_a_full_frame_at_1_na(self):
        row = model_bench.CHECK_ROW
        _, _, first, _ = slot(f"read_0/{row}")
        _, _, check, _ = slot(f"check/{row}")
        release = rises(f"rst_n{row}", first, first + 15)[-1]
        shs_end = falls("shs", check, check + 15)[0]
        self.assertAlmostEqual(shs_end - release, 1000.0, places=6)
        # no reset of the row in between, and 1 nA all along
        self.assertEqual(falls(f"rst_n{row}", release, shs_end), [])
        light = [amps for time, amps in PLAN.lights[row] if release < time < shs_end]
        self.assertEqual(light, [])
        self.assertEqual([amps for time, amps in PLAN.lights[row] if time <= release][-1], 1e-9)

    def test_check_row_is_first_read_after_the_shortest_integration(self):
        row = model_bench.CHECK_ROW
        _, _, first, _ = slot(f"read_0/{row}")
        release = rises(f"rst_n{row}", 0, first)[-1]
        shs_end = falls("shs", first, first + 15)[0]
        self.assertAlmostEqual(shs_end - release, WAITS.settle(1e-9), places=6)
        shortest = min(falls("shs", start, start + 15)[0] - rises(f"rst_n{other}", 0, start)[-1]
                       for other, kind, start, label in PLAN.slots if label.startswith("read_0/"))
        self.assertAlmostEqual(shortest, WAITS.settle(1e-9), places=6)

    def test_every_read_follows_its_release_by_the_settling_time(self):
        for row, kind, start, label in PLAN.slots:
            if not label.startswith("read_"):
                continue
            current = model_bench.READ_CURRENTS[int(label.split("/")[0][5:])]
            before = [time for time in rises(f"rst_n{row}", 0, start)]
            shs_end = falls("shs", start, start + 15)[0]
            self.assertGreaterEqual(shs_end - before[-1], WAITS.settle(current) - 1e-6, label)
            light = [amps for time, amps in PLAN.lights[row] if time <= shs_end][-1]
            self.assertEqual(light, current, label)

    def test_log_slot_holds_the_injection_a_cycle_past_shs(self):
        for kind, select in (("log_low", "cal_lo"), ("log_high", "cal_hi")):
            row, _, start, _ = slot(f"{kind}/5")
            shs_end = falls("shs", start, start + 60)[0]
            self.assertEqual(falls("cal_en5", start, start + 60), [shs_end + 0.5])
            self.assertEqual(rises("cal_pre", start, start + 60), [shs_end + 1.0])
            self.assertEqual(level(select, shs_end + 0.4), 1)
            self.assertEqual(level("cal_lo" if select == "cal_hi" else "cal_hi", shs_end - 0.1), 0)
            self.assertEqual(level("cal_pre", start + 5), 0)
            self.assertEqual(level("cal_pre", shs_end + 0.6), 0)

    def test_log_slots_inject_for_the_sequencers_80_cycles(self):
        for kind in ("log_low", "log_high"):
            row, _, start, _ = slot(f"{kind}/6")
            release = rises("rst_n6", start, start + 5)[0]
            self.assertAlmostEqual(release - start, 4 * 0.5 + model_bench.DELAY, places=6)
            shs_end = falls("shs", start, start + 60)[0]
            self.assertAlmostEqual(shs_end - release, 90 * 0.5, places=6)

    def test_linear_injections_last_4_and_12_cycles_from_release(self):
        for kind, length in (("linear_4", 4), ("linear_12", 12)):
            row, _, start, _ = slot(f"{kind}/3")
            release = rises("rst_n3", start, start + 5)[0]
            end = falls("cal_en3", start, start + 24)[0]
            self.assertAlmostEqual(end - release, length * 0.5, places=6)

    def test_holds_one_full_frame_a_row_and_no_more(self):
        # the dark frame and the check read are the only waits of a whole frame
        self.assertLess(PLAN.end, 5500.0)

    def test_characterisation_reads_follow_their_release_by_the_settling_time(self):
        for index, current in enumerate(model_bench.CHARACTERISATION_CURRENTS):
            for row in (0, 15):
                _, _, start, _ = slot(f"characterise_{index}/{row}")
                release = rises(f"rst_n{row}", 0, start)[-1]
                shs_end = falls("shs", start, start + 15)[0]
                self.assertGreaterEqual(shs_end - release, WAITS.settle(current) - 1e-6, f"{index} {row}")


class LargerPixel(unittest.TestCase):
    """A pixel redrawn with 90 fF at pd waits longer before every read and still fits."""

    def setUp(self):
        self.waits = model_bench.Waits(capacitance=90e-15, span=1.3, nphit=0.04)
        self.plan = model_bench.build_schedule(self.waits)

    def test_waits_grow_with_c(self):
        self.assertGreater(self.waits.settle(1e-9), 2 * WAITS.settle(1e-9) - 10.0)
        for row, kind, start, label in self.plan.slots:
            if not label.startswith(("read_", "characterise_")):
                continue
            group = label.split("/")[0]
            currents = model_bench.READ_CURRENTS if group.startswith("read_") else model_bench.CHARACTERISATION_CURRENTS
            current = currents[int(group.rsplit("_", 1)[1])]
            wave = self.plan.lines[f"rst_n{row}"]
            release = [time for (time, step), (_, before) in zip(wave[1:], wave)
                       if before == 0 and step == 1 and time < start][-1]
            shs = self.plan.lines["shs"]
            shs_end = [time for (time, step), (_, before) in zip(shs[1:], shs)
                       if before == 1 and step == 0 and start <= time < start + 15][0]
            self.assertGreaterEqual(shs_end - release, self.waits.settle(current) - 1e-6, label)

    def test_slots_never_overlap(self):
        spans = sorted((start, start + model_bench.SLOTS[kind][2] * model_bench.CYCLE)
                       for _, kind, start, _ in self.plan.slots)
        for (_, end), (start, _) in zip(spans, spans[1:]):
            self.assertLessEqual(end, start + 1e-9)


class Waits(unittest.TestCase):
    def test_known_wait(self):
        waits = model_bench.Waits(capacitance=50e-15, span=1.2, nphit=0.04)
        span = 1.2 - 0.04 * math.log(10.0)
        expected = 1.2 * 50e-15 * (span + 4 * 0.04) / 1e-9 * 1e6 + 2.0
        self.assertAlmostEqual(waits.settle(1e-9), expected, places=9)
        self.assertAlmostEqual(expected, 78.07, places=1)
        self.assertAlmostEqual(waits.settle(10e-9), 1.2 * 50e-15 * 1.36 / 10e-9 * 1e6 + 2.0, places=9)

    def test_doubled_c_doubles_the_discharge(self):
        one = model_bench.Waits(capacitance=50e-15, span=1.2, nphit=0.04)
        two = model_bench.Waits(capacitance=100e-15, span=1.2, nphit=0.04)
        self.assertAlmostEqual(two.settle(1e-9) - 2.0, 2 * (one.settle(1e-9) - 2.0), places=9)


def sizing_levels(capacitances, kicks, log_levels, nphits, vdd=3.3):
    levels = {}
    for row in model_bench.ROWS:
        levels[f"kick/{row}"] = vdd + kicks[row]
        levels[f"step_early/{row}"] = 3.2
        levels[f"step_late/{row}"] = 3.2 - 10e-9 * 2e-6 / capacitances[row]
        levels[f"log_early/{row}"] = log_levels[row]
        levels[f"log_0/{row}"] = log_levels[row]
        levels[f"log_1/{row}"] = log_levels[row] - nphits[row] * math.log(10.0)
    return levels


class Sizing(unittest.TestCase):
    def test_schedule_probes_its_own_levels(self):
        plan = model_bench.sizing_schedule()
        labels = {label for label, _, _ in plan.probes}
        self.assertEqual(len(labels), 16 * 6 + 2)
        self.assertEqual(level_of(plan, "rst_n3", 21.0), 1)
        self.assertEqual([amps for time, amps in plan.lights[3]], [0.0, 10e-9, 100e-9])

    def test_source_injected_into_the_dark_check_row_low_then_high(self):
        plan = model_bench.sizing_schedule()
        row = model_bench.CHECK_ROW
        times = {label: time for label, _, time in plan.probes}
        self.assertEqual([amps for time, amps in plan.lights[row]], [0.0, 10e-9, 100e-9, 0.0])
        # the levels just before each probe, which sits on the next edge
        low, high = times["source_low"] - 0.1, times["source_high"] - 0.1
        self.assertEqual(level_of(plan, f"cal_en{row}", low), 1)
        self.assertEqual(level_of(plan, "cal_lo", low), 1)
        self.assertEqual(level_of(plan, "cal_hi", high), 1)
        self.assertEqual(level_of(plan, "cal_lo", high), 0)
        self.assertEqual(level_of(plan, "cal_pre", low), 0)
        self.assertLess(times["log_1/15"], plan.lights[row][-1][0])

    def test_source_ratio_known_answer(self):
        # pd under each current on a log load of 40 mV per e-fold, through the check row
        levels = sizing_levels([46e-15] * 16, [0.03] * 16, [2.2] * 16, [0.04] * 16)
        row = model_bench.CHECK_ROW
        at_10n = levels[f"log_0/{row}"]
        for ratio in (10.0, 1.01, 4.0):
            levels["source_low"] = at_10n + 0.04 * math.log(10e-9 / 3.16e-9)
            levels["source_high"] = at_10n - 0.04 * math.log(3.16e-9 * ratio / 10e-9)
            self.assertAlmostEqual(model_bench.source_ratio(levels), ratio, places=6)

    def test_swapped_source_reads_give_the_inverse(self):
        levels = sizing_levels([46e-15] * 16, [0.03] * 16, [2.2] * 16, [0.04] * 16)
        at_10n = levels[f"log_0/{model_bench.CHECK_ROW}"]
        levels["source_high"] = at_10n + 0.04 * math.log(10e-9 / 3.16e-9)
        levels["source_low"] = at_10n - 0.04 * math.log(31.6e-9 / 10e-9)
        self.assertAlmostEqual(model_bench.source_ratio(levels), 0.1, places=6)

    def test_source_ratio_needs_its_probes(self):
        levels = sizing_levels([46e-15] * 16, [0.03] * 16, [2.2] * 16, [0.04] * 16)
        with self.assertRaises(KeyError):
            model_bench.source_ratio(levels)
        levels["source_low"], levels["source_high"] = 2.3, 2.1
        levels[f"log_1/{model_bench.CHECK_ROW}"] = levels[f"log_0/{model_bench.CHECK_ROW}"] + 0.1
        with self.assertRaisesRegex(ValueError, "did not fall"):
            model_bench.source_ratio(levels)

    def test_slowest_pixel_sets_every_wait(self):
        # the largest C, the largest fall and the largest n phi_t, each in a different row, in both orders
        for first, second in ((2, 11), (11, 2)):
            capacitances = [46e-15] * 16
            kicks = [0.03] * 16
            log_levels = [2.20] * 16
            nphits = [0.040] * 16
            capacitances[first] = 58e-15
            log_levels[second] = 2.10
            nphits[first] = 0.045
            waits = model_bench.size_waits(sizing_levels(capacitances, kicks, log_levels, nphits), 3.3)
            self.assertAlmostEqual(waits.capacitance, 58e-15, delta=1e-20)
            self.assertAlmostEqual(waits.span, 3.33 - 2.10, places=9)
            self.assertAlmostEqual(waits.nphit, 0.045, places=9)

    def test_swapped_log_levels_fail(self):
        levels = sizing_levels([46e-15] * 16, [0.03] * 16, [2.2] * 16, [0.04] * 16)
        levels["log_0/4"], levels["log_1/4"] = levels["log_1/4"], levels["log_0/4"]
        levels["log_early/4"] = levels["log_0/4"]
        with self.assertRaisesRegex(ValueError, "pixel 4"):
            model_bench.size_waits(levels, 3.3)

    def test_unsettled_pixel_fails(self):
        levels = sizing_levels([46e-15] * 16, [0.03] * 16, [2.2] * 16, [0.04] * 16)
        levels["log_early/9"] += 0.01
        with self.assertRaisesRegex(ValueError, "pixel 9: pd moved"):
            model_bench.size_waits(levels, 3.3)

    def test_rising_step_fails(self):
        levels = sizing_levels([46e-15] * 16, [0.03] * 16, [2.2] * 16, [0.04] * 16)
        levels["step_late/0"] = 3.25
        with self.assertRaisesRegex(ValueError, "pixel 0"):
            model_bench.size_waits(levels, 3.3)

    def test_missing_probe_fails(self):
        levels = sizing_levels([46e-15] * 16, [0.03] * 16, [2.2] * 16, [0.04] * 16)
        del levels["log_1/15"]
        with self.assertRaises(KeyError):
            model_bench.size_waits(levels, 3.3)


def level_of(plan, name, time):
    value = None
    for edge, step in plan.lines[name]:
        if edge <= time:
            value = step
    return value


class Deck(unittest.TestCase):
    def test_the_deck_takes_signoffs_netlist_and_no_copy_of_the_column(self):
        text = model_bench.deck(PLAN, "/run/header.spice", "/run/cells.spice", "reads", "model_waves.txt")
        self.assertTrue(text.startswith("caplux model bench: reads\n"))
        self.assertIn("wrdata model_waves.txt v(out)", text)
        includes = [line for line in text.splitlines() if line.startswith(".include")]
        self.assertEqual(includes[:2], [".include /run/header.spice", ".include /run/cells.spice"])
        self.assertEqual(len(includes), 3)
        self.assertTrue(includes[2].endswith("/cells/shifter_bank.spice"))
        self.assertNotIn("$ROOT", text)
        self.assertNotIn("cells/column.spice", text)

    def test_line_names_split_into_name_and_row(self):
        self.assertEqual(model_bench.split_line("rst_n12"), ("rst_n", 12))
        self.assertEqual(model_bench.split_line("cal_en0"), ("cal_en", 0))
        self.assertEqual(model_bench.split_line("park_n"), ("park_n", 0))


class Probes(unittest.TestCase):
    def test_interpolation_and_range(self):
        columns = {"time": [0.0, 1e-6, 3e-6], "v(out)": [1.0, 2.0, 0.0]}
        self.assertAlmostEqual(model_bench.at(columns, "out", 0.5), 1.5)
        self.assertAlmostEqual(model_bench.at(columns, "out", 2.0), 1.0)
        with self.assertRaises(ValueError):
            model_bench.at(columns, "out", 3.5)

    def test_garbled_waves_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "waves.txt"
            path.write_text("time v(out)\n0 1.0\n1e-6\n")
            with self.assertRaises(ValueError):
                model_bench.read_waves(path)
            path.write_text("")
            with self.assertRaises(ValueError):
                model_bench.read_waves(path)
            path.write_text("time v(out)\n0 1.0\n1e-6 abc\n")
            with self.assertRaises(ValueError):
                model_bench.read_waves(path)


def synthetic_levels(vdd=3.3):
    """Probe levels of an ideal pixel with known parameters, written from the model's equations."""
    truth = {}
    levels = {}
    for row in model_bench.ROWS:
        values = dict(capacitance=(30 + row) * 1e-15, dark=(1 + row) * 1e-15, nphit=0.035 + 0.0005 * row,
                      vlog=2.30 + 0.003 * row, kick=0.03 + 0.001 * row, ron=2000.0,
                      gain=0.78 + 0.002 * row, offset=1.60 + 0.002 * row)
        truth[row] = values
        levels[f"kick/{row}"] = vdd + values["kick"]
        levels[f"step_early/{row}"] = 3.2
        levels[f"step_late/{row}"] = 3.2 - model_bench.STEP_CURRENT * 2e-6 / values["capacitance"]
        levels[f"droop_early/{row}"] = 3.3
        levels[f"droop_late/{row}"] = 3.3 - values["dark"] * 800e-6 / values["capacitance"]
        for index, current in enumerate(model_bench.CHARACTERISATION_CURRENTS):
            signal = values["vlog"] - values["nphit"] * math.log((current + values["dark"]) / 1e-9)
            model_reset = vdd - values["ron"] * (current + values["dark"])
            levels[f"characterise_{index}/{row}/pd_signal"] = signal
            levels[f"characterise_{index}/{row}/pd_reset"] = model_reset - 0.0008
            levels[f"characterise_{index}/{row}/out"] = values["offset"] + values["gain"] * (model_reset - signal)
    reference = truth[model_bench.CHECK_ROW]
    for name, amps in (("source_low", 3.0e-9), ("source_high", 33.0e-9)):
        levels[name] = reference["vlog"] - reference["nphit"] * math.log((amps + reference["dark"]) / 1e-9)
    return truth, levels


class Fit(unittest.TestCase):
    def test_recovers_known_parameters(self):
        truth, levels = synthetic_levels()
        pixels, source = model_bench.fit(levels, 3.3)
        for row in (0, 9, 15):
            for name in ("capacitance", "dark", "nphit", "vlog", "kick", "gain", "offset"):
                self.assertAlmostEqual(pixels[row][name] / truth[row][name], 1.0, places=6, msg=f"{row} {name}")
        self.assertAlmostEqual(pixels[4]["ron"], 2000.0, places=3)
        self.assertAlmostEqual(pixels[4]["offset"], truth[4]["offset"], places=9)
        self.assertAlmostEqual(source[0] / 3.0e-9, 1.0, places=6)
        self.assertAlmostEqual(source[1] / 33.0e-9, 1.0, places=6)

    def test_swapped_characterisation_reads_fail(self):
        _, levels = synthetic_levels()
        for field in ("pd_signal",):
            levels["characterise_0/3/" + field], levels["characterise_1/3/" + field] = (
                levels["characterise_1/3/" + field], levels["characterise_0/3/" + field])
        with self.assertRaises(ValueError):
            model_bench.fit(levels, 3.3)

    def test_a_missing_probe_fails(self):
        _, levels = synthetic_levels()
        del levels["kick/6"]
        with self.assertRaises(KeyError):
            model_bench.fit(levels, 3.3)


class ModelOutput(unittest.TestCase):
    def test_calibration_reads_need_every_read_and_frame(self):
        lines = [f"pixel {row} slope 7.0e-02 transition 3.0e-11" for row in model_bench.ROWS]
        labels = ["dark", "linear_4", "linear_12", "log_low", "log_high"]
        lines += [f"read {label} {frame} {row} 1.7" for label in labels for frame in range(3) for row in model_bench.ROWS]
        lines += [f"read read_{index} 0 {row} 1.7" for index in range(5) for row in model_bench.ROWS]
        reads, slopes, transitions = model_bench.calibration_reads("\n".join(lines), 3)
        self.assertEqual(len(reads), 16 * (5 * 3 + 5))
        self.assertEqual(reads["log_high", 2, 15], 1.7)
        with self.assertRaises(ValueError):
            model_bench.calibration_reads("\n".join(lines[:-1]), 3)
        with self.assertRaises(ValueError):
            model_bench.calibration_reads("\n".join(lines), 4)
        with self.assertRaises(ValueError):
            model_bench.calibration_reads("\n".join(lines + ["read dark 3 0 1.7"]), 3)
        with self.assertRaises(ValueError):
            model_bench.calibration_reads("\n".join(lines + ["read read_0 1 0 1.7"]), 3)
        with self.assertRaises(ValueError):
            model_bench.calibration_reads("\n".join(lines + ["read dark 0 3 nan"]), 3)
        with self.assertRaises(ValueError):
            model_bench.calibration_reads("\n".join(lines[:-1] + ["read read_4 0 15 1.7 extra"]), 3)
        with self.assertRaises(ValueError):
            model_bench.calibration_reads("\n".join(lines[:-1] + ["read read_4 15 1.7"]), 3)

    def test_samples_must_all_arrive(self):
        self.assertEqual(model_bench.model_samples("sample 0 1.5\nsample 1 2.5\n", 2), {0: 1.5, 1: 2.5})
        with self.assertRaises(ValueError):
            model_bench.model_samples("sample 0 1.5\n", 2)
        with self.assertRaises(ValueError):
            model_bench.model_samples("sample 0\n", 1)

    def test_cpu_time_must_be_printed(self):
        self.assertEqual(model_bench.spice_cpu("Total analysis time (seconds) = 12.5\n"), 12.5)
        with self.assertRaises(ValueError):
            model_bench.spice_cpu("no time here\n")



def ideal_reads(ratio=10.0, nudge=None):
    """Reads of 16 ideal linear-log pixels with unequal offsets and slopes, and their true slopes."""
    reads, slopes = {}, {}
    low = 3.16e-9
    for row in model_bench.ROWS:
        slope = 0.066 + 0.0005 * row
        offset = 3.0 + 0.002 * row
        slopes[row] = slope
        v0, k = 1.62 + 0.001 * row, 2.0e13
        reads[("dark", row)] = v0 + k * 1e-3 * 1e-14
        reads[("linear_4", row)] = v0 + k * low * 4 * 0.5e-6
        reads[("linear_12", row)] = v0 + k * low * 12 * 0.5e-6
        reads[("log_low", row)] = offset + slope * math.log10(low)
        reads[("log_high", row)] = offset + slope * math.log10(low * ratio)
        for index, current in enumerate(model_bench.READ_CURRENTS):
            reads[(f"read_{index}", row)] = offset + slope * math.log10(current)
    for (label, row), volts in (nudge or {}).items():
        reads[(label, row)] += volts
    return reads, slopes


def framed(reads, frames=1, offsets=None):
    """Reads keyed by (label, row) as frames of each measurement and one frame of each read, frame f of a
    measurement moved by offsets[(label, f, row)] volts."""
    found = {}
    for (label, row), volts in reads.items():
        for frame in range(frames if label in caplux_cal.MEASUREMENTS else 1):
            found[label, frame, row] = volts + (offsets or {}).get((label, frame, row), 0.0)
    return found


class Calibrate(unittest.TestCase):
    def run_calibration(self, reads, slopes, frames=1, read_noise=None, offsets=None):
        with tempfile.TemporaryDirectory() as folder:
            return model_bench.calibrate(framed(reads, frames, offsets), slopes, folder, frames=frames,
                                         read_noise=read_noise)

    def test_ideal_pixels_calibrate_to_nothing(self):
        worst, gain_error, reason = self.run_calibration(*ideal_reads())
        self.assertLess(worst, 1e-6)
        self.assertAlmostEqual(gain_error, 0.0, places=9)
        self.assertEqual(reason, "")

    def test_a_deviation_of_one_pixel_is_found_in_decades(self):
        # 0.1 decade of pixel 3's own slope at 10 nA, less its share of the column mean
        slope = 0.066 + 0.0005 * 3
        worst, _, _ = self.run_calibration(*ideal_reads(nudge={("read_2", 3): 0.1 * slope}))
        self.assertAlmostEqual(worst, 0.1 * 15 / 16, places=6)

    def test_the_larger_deviation_wins_in_both_orders(self):
        for first, second in ((3, 9), (9, 3)):
            nudge = {("read_1", first): 0.002, ("read_1", second): -0.004}
            worst, _, _ = self.run_calibration(*ideal_reads(nudge=nudge))
            # pixel `second` sits 0.004 V low, and the mean moves with both
            low = 0.004 / (0.066 + 0.0005 * second)
            high = 0.002 / (0.066 + 0.0005 * first)
            self.assertAlmostEqual(worst, low - (low - high) / 16, places=6)

    def test_a_pixel_whose_own_gain_reads_low(self):
        # Pixel 5's log high read sits 20% of its slope low, so its measured gain is 0.8 of its true
        # one and its reads at 100 nA correct 0.25 of their distance from the log low read too high.
        # Taken to decades with its own gain that error would shrink by a fifth.
        slopes = [0.066 + 0.0005 * row for row in model_bench.ROWS]
        reads, true = ideal_reads(nudge={("log_high", 5): -0.2 * slopes[5]})
        worst, gain_error, reason = self.run_calibration(reads, true)
        error = 0.25 * (math.log10(100e-9) - math.log10(3.16e-9))
        column_gain = (sum(slopes) - 0.2 * slopes[5]) / 16
        expected = error * 15 / 16 * column_gain / (sum(slopes) / 16)
        self.assertEqual(reason, "")
        self.assertAlmostEqual(worst, expected, places=5)
        self.assertAlmostEqual(expected, 0.3473, places=4)
        self.assertAlmostEqual(gain_error, -0.2 * slopes[5] / sum(slopes), places=9)

    def test_a_ratio_off_by_a_factor_fails_the_gain(self):
        worst, gain_error, reason = self.run_calibration(*ideal_reads(ratio=20.0))
        self.assertAlmostEqual(gain_error, math.log10(20.0) - 1.0, places=6)
        self.assertEqual(worst, math.inf)
        self.assertIn("log gain", reason)

    def test_a_collapsed_ratio_is_refused(self):
        worst, gain_error, reason = self.run_calibration(*ideal_reads(ratio=0.98))
        self.assertEqual(worst, math.inf)
        self.assertLess(gain_error, -0.9)
        self.assertIn("refused", reason)

    def test_frames_are_averaged(self):
        # three of pixel 3's eight log high frames read 8, -2 and 2 mV off, so the mean sits 1 mV high,
        # as one frame 1 mV high would
        reads, slopes = ideal_reads()
        offsets = {("log_high", 5, 3): 0.008, ("log_high", 6, 3): -0.002, ("log_high", 7, 3): 0.002}
        worst, gain_error, reason = self.run_calibration(reads, slopes, 8, 0.002, offsets)
        self.assertEqual(reason, "")
        self.assertAlmostEqual(gain_error, 0.001 / 16 / (sum(slopes.values()) / 16), places=9)
        shifted = dict(reads)
        shifted["log_high", 3] += 0.001
        expected, _, _ = self.run_calibration(shifted, slopes)
        self.assertGreater(expected, 1e-3)
        self.assertAlmostEqual(worst, expected, places=9)
        self.assertLess(abs(expected - self.run_calibration(shifted, slopes, 8, 0.002)[0]), 1e-9)

    def test_a_frame_past_the_read_noise_is_refused(self):
        reads, slopes = ideal_reads()
        worst, _, reason = self.run_calibration(reads, slopes, 4, 0.4e-3, {("log_low", 2, 11): 0.003})
        self.assertEqual(worst, math.inf)
        self.assertIn("pixel 11 log_low", reason)

    def test_every_count_of_frames_and_the_judged_files(self):
        reads, slopes = ideal_reads()
        with tempfile.TemporaryDirectory() as folder:
            found = model_bench.calibrate_frames(framed(reads, model_bench.FRAMES), slopes, folder, "calibrated", 0.4e-3)
            names = sorted(path.name for path in Path(folder).iterdir())
        self.assertEqual(sorted(found), list(model_bench.FRAME_COUNTS))
        self.assertTrue(all(value[0] < 1e-6 for value in found.values()))
        self.assertIn("calibrated_measurements.csv", names)
        others = [count for count in model_bench.FRAME_COUNTS if count != model_bench.CALIBRATION_FRAMES]
        for count in others:
            self.assertIn(f"calibrated_frames_{count}_measurements.csv", names)
        self.assertNotIn(f"calibrated_frames_{model_bench.CALIBRATION_FRAMES}.csv", names)
        self.assertIn(model_bench.CALIBRATION_FRAMES, model_bench.FRAME_COUNTS)
        self.assertEqual(max(model_bench.FRAME_COUNTS), model_bench.FRAMES)

    def test_noise_shrinks_with_the_frames_averaged(self):
        reads, slopes = ideal_reads()
        silent = {(label, row): volts for (label, row), volts in reads.items()}
        frames = model_bench.noisy_frames(silent, 0.4e-3, 12345)
        with tempfile.TemporaryDirectory() as folder:
            found = model_bench.calibrate_frames(frames, slopes, folder, "calibrated", 0.4e-3)
        errors = [found[count][0] for count in model_bench.FRAME_COUNTS]
        self.assertTrue(all(0.005 < error < 0.1 for error in errors), errors)
        self.assertGreater(errors[0], 1.5 * errors[-1])


class ReadNoise(unittest.TestCase):
    def silent(self):
        return {(label, row): 1.6 + 0.01 * row + 0.1 * index
                for index, label in enumerate(model_bench.LABELS) for row in model_bench.ROWS}

    def test_frames_and_reads_each_draw_anew(self):
        silent = self.silent()
        found = model_bench.noisy_frames(silent, 0.4e-3, 99)
        self.assertEqual(len(found), 16 * (5 * model_bench.FRAMES + 5))
        draws = [value - silent[label, row] for (label, _, row), value in found.items()]
        self.assertEqual(len(set(draws)), len(draws))
        rms = math.sqrt(sum(value * value for value in draws) / len(draws))
        self.assertLess(abs(rms / 0.4e-3 - 1), 0.05)

    def test_seeded_and_repeatable(self):
        silent = self.silent()
        first = model_bench.noisy_frames(silent, 0.4e-3, 99)
        self.assertEqual(first, model_bench.noisy_frames(silent, 0.4e-3, 99))
        other = model_bench.noisy_frames(silent, 0.4e-3, 100)
        self.assertTrue(all(other[key] != first[key] for key in first))
        self.assertAlmostEqual(first["dark", 3, 7] - silent["dark", 7], 0.4e-3 * noise.gaussian(99, 7, 3), delta=1e-15)

    def test_zero_rms_leaves_the_reads_silent(self):
        silent = self.silent()
        found = model_bench.noisy_frames(silent, 0.0, 99)
        self.assertTrue(all(value == silent[label, row] for (label, _, row), value in found.items()))

    def test_seeds_are_fixed_and_differ(self):
        seeds = model_bench.noise_seeds("tt", "1")
        self.assertEqual(seeds, model_bench.noise_seeds("tt", "1"))
        self.assertNotEqual(seeds["model"], seeds["transistors"])
        self.assertNotEqual(seeds, model_bench.noise_seeds("ss_cold", "1"))
        self.assertNotEqual(seeds, model_bench.noise_seeds("tt", "2"))
        self.assertTrue(all(0 <= value < 1 << 32 for value in seeds.values()))


if __name__ == "__main__":
    unittest.main()
