"""Known-answer tests of the per-pixel calibration (caplux_cal)."""

import math
import shutil
import subprocess
import sys
import tempfile
import unittest
from dataclasses import dataclass, replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import caplux_cal  # noqa: E402
from caplux_cal import CalibrationError, Settings  # noqa: E402

VDD = 3.3
CYCLE = 0.5e-6
INTEGRATION = 1e-3
I_LO = 3.16e-9
RATIO = 10.0
# Reset releases at cycle 4 of a calibration slot. SHS falls at cycle 30 of the slot in the
# linear modes and at cycle 94 in the log modes.
LINEAR_READ = 26 * CYCLE
LOG_READ = 90 * CYCLE


@dataclass(frozen=True)
class Pixel:
    nphit: float          # V
    gain: float           # chain gain, out per volt of pd
    capacitance: float    # F
    idark: float          # A
    offset: float         # V, output at pd = vdd
    log_level: float      # V, pd on the log branch at 1 nA
    switch_charge: float  # C taken from pd when MCAL opens

    # Equation 1 of Choubey and Collins on fixed pattern noise in linear-logarithmic pixels,
    # with R0 set by the log level at 1 nA
    def pd(self, time, current):
        linear = (VDD - time * (current + self.idark) / self.capacitance) / self.nphit
        log_r0 = math.log(1e-9) + self.log_level / self.nphit
        if current > 0:
            fraction = -math.expm1(-time * current / (self.nphit * self.capacitance))
            logarithmic = math.log(fraction) + log_r0 - math.log(current)
        else:
            logarithmic = math.log(time / (self.nphit * self.capacitance)) + log_r0
        top = max(linear, logarithmic)
        return self.nphit * (top + math.log(math.exp(linear - top) + math.exp(logarithmic - top)))

    def out(self, pd):
        return self.offset + self.gain * (VDD - pd)

    def image(self, current):
        return self.out(self.pd(INTEGRATION, current))

    def linear_read(self, cycles):
        injected = self.pd(cycles * CYCLE, I_LO)
        later = (self.idark * (LINEAR_READ - cycles * CYCLE) + self.switch_charge) / self.capacitance
        return self.out(injected - later)

    def measurement(self, pixel):
        return caplux_cal.Measurement(pixel, self.image(0.0), self.linear_read(4), self.linear_read(12),
                                      self.out(self.pd(LOG_READ, I_LO)),
                                      self.out(self.pd(LOG_READ, RATIO * I_LO)))

    # what the extraction must return
    def k(self):
        return self.gain / self.capacitance

    def log_gain(self):
        return self.gain * self.nphit * math.log(10)

    def idark_seen(self):
        # The linear zero level is read 13 us after release and carries the switch charge.
        return (self.idark * (INTEGRATION - LINEAR_READ) - self.switch_charge) / INTEGRATION


def spread(pixel, step, low, high):
    return low + (high - low) * ((step * pixel + 3) % 16) / 15


COLUMN = [Pixel(nphit=spread(pixel, 5, 0.035, 0.045),
                gain=spread(pixel, 3, 0.75, 0.85),
                capacitance=spread(pixel, 7, 30e-15, 40e-15),
                idark=1e-14 * 500 ** (((11 * pixel + 5) % 16) / 15),
                offset=spread(pixel, 9, 1.60, 1.70),
                log_level=spread(pixel, 13, 2.25, 2.40),
                switch_charge=spread(pixel, 15, 0.2e-15, 1.0e-15))
          for pixel in range(16)]


def measurements(column=COLUMN):
    return {pixel: truth.measurement(pixel) for pixel, truth in enumerate(column)}


def relative(value, reference):
    return abs(value / reference - 1)


def measurement_text(rows):
    lines = ["pixel,dark,linear_4,linear_12,log_low,log_high"]
    lines += [f"{m.pixel},{m.dark!r},{m.linear_4!r},{m.linear_12!r},{m.log_low!r},{m.log_high!r}"
              for m in rows.values()]
    return "\n".join(lines) + "\n"


NOISE = 0.4e-3


def frame_text(rows, count, noise=NOISE, offsets=None):
    """The measurements as count frames each, frame f of a pixel's measurement moved by
    offsets[(pixel, name, f)] volts."""
    lines = [f"frames,{count}"] + ([f"read_noise,{noise!r}"] if noise is not None else [])
    lines.append("pixel,frame,dark,linear_4,linear_12,log_low,log_high")
    for m in rows.values():
        for frame in range(count):
            values = [getattr(m, name) + (offsets or {}).get((m.pixel, name, frame), 0.0)
                      for name in caplux_cal.MEASUREMENTS]
            lines.append(f"{m.pixel},{frame}," + ",".join(repr(value) for value in values))
    return "\n".join(lines) + "\n"


class KnownAnswer(unittest.TestCase):
    def setUp(self):
        self.parameters = caplux_cal.extract(measurements(), Settings())

    def test_column_is_unequal(self):
        for name in ("nphit", "gain", "capacitance", "idark", "offset", "log_level"):
            self.assertEqual(len({getattr(truth, name) for truth in COLUMN}), 16, name)

    def test_parameters_within_one_percent(self):
        for pixel, truth in enumerate(COLUMN):
            found = self.parameters[pixel]
            self.assertLess(relative(found.k, truth.k()), 0.01, f"pixel {pixel} k")
            self.assertLess(relative(found.log_gain, truth.log_gain()), 0.01, f"pixel {pixel} log gain")
            self.assertLess(relative(found.idark, truth.idark_seen()), 0.01, f"pixel {pixel} dark current")

    def test_log_region_recovered(self):
        for pixel, truth in enumerate(COLUMN):
            for step in range(21):
                decade = -9 + 0.1 * step
                found = caplux_cal.correct(self.parameters[pixel], truth.image(10 ** decade))
                self.assertLess(abs(found - decade), 0.01, f"pixel {pixel} at 1e{decade:.1f} A")

    def test_whole_range_recovered(self):
        for pixel, truth in enumerate(COLUMN):
            for step in range(36):
                decade = -13 + 0.2 * step
                found = caplux_cal.correct(self.parameters[pixel], truth.image(10 ** decade))
                self.assertLess(abs(found - decade), 0.01, f"pixel {pixel} at 1e{decade:.1f} A")

    def test_read_outside_the_response_fails(self):
        truth, parameters = COLUMN[4], self.parameters[4]
        for volts in (truth.image(0.0) - 0.25, truth.image(1e-3) + 0.05):
            with self.assertRaisesRegex(CalibrationError, "pixel 4"):
                caplux_cal.correct(parameters, volts)

    def test_dark_reads_map_to_the_floor(self):
        for pixel, truth in enumerate(COLUMN):
            parameters = self.parameters[pixel]
            self.assertAlmostEqual(parameters.dark_level(), truth.image(0.0), delta=1e-9)
            for volts in (truth.image(0.0), truth.image(0.0) - 0.001, truth.image(0.0) - 0.19):
                self.assertEqual(caplux_cal.correct(parameters, volts), caplux_cal.FLOOR, f"pixel {pixel}")
            self.assertAlmostEqual(caplux_cal.correct(parameters, truth.image(2e-12)), math.log10(2e-12),
                                   delta=0.01)
        self.assertEqual(caplux_cal.FLOOR, -16.0)


def shifted(rows, pixel, **fields):
    """The measurements with some fields of one pixel moved by a number of volts."""
    row = rows[pixel]
    rows = dict(rows)
    rows[pixel] = replace(row, **{name: getattr(row, name) + volts for name, volts in fields.items()})
    return rows


class Plausibility(unittest.TestCase):
    def setUp(self):
        self.rows = measurements()
        self.parameters = caplux_cal.extract(self.rows)

    def dark_shift(self, pixel, amps):
        """The move of a pixel's dark read that changes its dark current by amps."""
        return self.parameters[pixel].k * INTEGRATION * amps

    def test_known_dark_current_below_zero_is_kept(self):
        for amps in (-3e-12, -7e-12):
            rows = shifted(self.rows, 5, dark=self.dark_shift(5, amps - self.parameters[5].idark))
            found = caplux_cal.extract(rows)[5].idark
            self.assertAlmostEqual(found / amps, 1.0, delta=0.01)

    def test_negative_dark_current_is_refused(self):
        rows = shifted(self.rows, 5, dark=self.dark_shift(5, -20e-12 - self.parameters[5].idark))
        with self.assertRaisesRegex(CalibrationError, r"pixel 5: dark current -20 pA lies outside -10 to 50 pA"):
            caplux_cal.extract(rows)
        rows = shifted(self.rows, 5, dark=self.dark_shift(5, -11e-12 - self.parameters[5].idark))
        with self.assertRaisesRegex(CalibrationError, r"pixel 5: dark current -11 pA lies outside"):
            caplux_cal.extract(rows)

    def test_dark_frame_in_the_light_is_refused(self):
        rows = shifted(self.rows, 9, dark=self.dark_shift(9, 60e-12 - self.parameters[9].idark))
        with self.assertRaisesRegex(CalibrationError, r"pixel 9: dark current 60 pA .*in the dark"):
            caplux_cal.extract(rows)

    def test_log_reads_one_millivolt_apart_are_refused(self):
        rows = dict(self.rows)
        rows[3] = replace(rows[3], log_high=rows[3].log_low + 0.001)
        with self.assertRaisesRegex(CalibrationError, r"pixel 3: log gain 1 mV/decade lies outside 20 to 150"):
            caplux_cal.extract(rows)

    def test_log_gain_against_the_column(self):
        # 20% from the column median passes and 30% fails, low or high, in either of two pixels
        gains = sorted(entry.log_gain for entry in self.parameters.values())
        median = 0.5 * (gains[7] + gains[8])
        for pixel in (2, 12):
            gain = self.parameters[pixel].log_gain
            for share, refused in ((0.8, False), (1.2, False), (0.7, True), (1.3, True)):
                # the ratio of 10 makes the log reads one decade apart
                rows = shifted(self.rows, pixel, log_high=share * median - gain)
                if refused:
                    with self.assertRaisesRegex(CalibrationError, rf"pixel {pixel}: log gain .* more than 25%"):
                        caplux_cal.extract(rows)
                else:
                    found = caplux_cal.extract(rows)[pixel].log_gain
                    self.assertAlmostEqual(found / median, share, delta=1e-3)

    def test_conversion_gain_doubled_in_one_pixel_is_refused(self):
        step = self.rows[6].linear_12 - self.rows[6].linear_4
        with self.assertRaisesRegex(CalibrationError, r"pixel 6: conversion gain .* more than 25%"):
            caplux_cal.extract(shifted(self.rows, 6, linear_12=step))

    def test_conversion_gain_out_of_range_in_every_pixel(self):
        # the injection steps read a hundredth of their size, as from a column with a 100 times larger C
        rows = {pixel: replace(row, linear_12=row.linear_4 + 0.01 * (row.linear_12 - row.linear_4))
                for pixel, row in self.rows.items()}
        with self.assertRaisesRegex(CalibrationError, r"pixel 0: conversion gain 0\.\d+ mV/fC lies outside 1 to 100"):
            caplux_cal.extract(rows)

    def test_parameters_in_other_units_are_refused(self):
        for name, scale, pattern in (("k", 1e3, "conversion gain"), ("log_gain", 1e3, "log gain"),
                                     ("idark", 1e12, "dark current")):
            with tempfile.TemporaryDirectory() as folder:
                path = Path(folder) / "p.csv"
                changed = {pixel: replace(entry, **{name: getattr(entry, name) * scale})
                           for pixel, entry in self.parameters.items()}
                changed[0] = replace(changed[0], idark=1e-12) if name == "idark" else changed[0]
                caplux_cal.write_parameters(path, changed)
                with self.assertRaisesRegex(CalibrationError, pattern):
                    caplux_cal.read_parameters(path)


class FactorOfTwo(unittest.TestCase):
    def ratios(self, settings):
        parameters = caplux_cal.extract(measurements(), settings)
        k = [parameters[pixel].k / truth.k() for pixel, truth in enumerate(COLUMN)]
        idark = [parameters[pixel].idark / truth.idark_seen() for pixel, truth in enumerate(COLUMN)]
        return k, idark

    def assertAll(self, values, expected):
        for value in values:
            self.assertAlmostEqual(value, expected, delta=0.01)

    def test_low_current_doubled(self):
        k, idark = self.ratios(Settings(i_lo=2 * I_LO))
        self.assertAll(k, 0.5)
        self.assertAll(idark, 2.0)

    def test_injection_lengths_doubled(self):
        k, idark = self.ratios(Settings(short_cycles=8, long_cycles=24))
        self.assertAll(k, 0.5)
        self.assertAll(idark, 2.0)

    def test_cycle_doubled(self):
        k, _ = self.ratios(Settings(cycle=2 * CYCLE))
        self.assertAll(k, 0.5)

    def test_integration_doubled(self):
        k, idark = self.ratios(Settings(integration=2 * INTEGRATION))
        self.assertAll(k, 1.0)
        self.assertAll(idark, 0.5)

    def test_ratio_squared_halves_the_log_gain(self):
        parameters = caplux_cal.extract(measurements(), Settings(ratio=RATIO ** 2))
        for pixel, truth in enumerate(COLUMN):
            self.assertAlmostEqual(parameters[pixel].log_gain / truth.log_gain(), 0.5, delta=0.005)

    def test_low_current_doubled_moves_the_log_reads(self):
        parameters = caplux_cal.extract(measurements(), Settings(i_lo=2 * I_LO))
        found = caplux_cal.correct(parameters[0], COLUMN[0].image(1e-8))
        self.assertAlmostEqual(found, -8 + math.log10(2), delta=0.01)


class SwappedPairs(unittest.TestCase):
    def swapped(self, first, second):
        rows = measurements()
        row = rows[7]
        rows[7] = replace(row, **{first: getattr(row, second), second: getattr(row, first)})
        return rows

    def test_linear_pair(self):
        with self.assertRaisesRegex(CalibrationError, "pixel 7: conversion gain"):
            caplux_cal.extract(self.swapped("linear_4", "linear_12"))

    def test_log_pair(self):
        with self.assertRaisesRegex(CalibrationError, "pixel 7: log gain"):
            caplux_cal.extract(self.swapped("log_low", "log_high"))

    def test_equal_pair(self):
        rows = measurements()
        rows[2] = replace(rows[2], log_high=rows[2].log_low)
        with self.assertRaisesRegex(CalibrationError, "pixel 2"):
            caplux_cal.extract(rows)


class WorstDeviation(unittest.TestCase):
    def test_known_worst(self):
        table = {(0, "a"): -8.0, (1, "a"): -8.1, (2, "a"): -7.6, (0, "b"): -6.0, (1, "b"): -6.05, (2, "b"): -6.0}
        deviation, pixel, label = caplux_cal.worst_deviation(table)
        self.assertAlmostEqual(deviation, -7.6 - (-23.7 / 3), places=9)
        self.assertEqual((pixel, label), (2, "a"))

    def test_either_order(self):
        high_first = {(0, "x"): 0.30, (1, "x"): 0.0, (2, "x"): -0.10}
        low_first = {(2, "x"): -0.10, (1, "x"): 0.0, (0, "x"): 0.30}
        self.assertEqual(caplux_cal.worst_deviation(high_first), caplux_cal.worst_deviation(low_first))
        self.assertEqual(caplux_cal.worst_deviation(high_first)[1], 0)

    def test_low_side_wins_when_larger(self):
        deviation, pixel, _ = caplux_cal.worst_deviation({(0, "x"): 0.10, (1, "x"): 0.0, (2, "x"): -0.30})
        self.assertEqual(pixel, 2)
        self.assertLess(deviation, 0)

    def test_sign_through_the_correction(self):
        parameters = caplux_cal.extract(measurements())
        for shift, sign in ((0.02, 1), (-0.02, -1)):
            table = {}
            for pixel, truth in enumerate(COLUMN):
                volts = truth.image(1e-8) + (shift if pixel == 5 else 0.0)
                table[pixel, "10nA"] = caplux_cal.correct(parameters[pixel], volts)
            deviation, pixel, _ = caplux_cal.worst_deviation(table)
            self.assertEqual(pixel, 5)
            expected = sign * 0.02 / parameters[5].log_gain * 15 / 16
            self.assertAlmostEqual(deviation, expected, delta=0.01 * abs(expected))

    def test_empty_table_fails(self):
        with self.assertRaises(CalibrationError):
            caplux_cal.worst_deviation({})


class CommandLine(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="caplux_cal_"))
        self.addCleanup(shutil.rmtree, self.folder)
        self.good = measurement_text(measurements())

    def run_tool(self, *arguments):
        return subprocess.run([sys.executable, "-m", "caplux_cal", *map(str, arguments)], cwd=ROOT,
                              capture_output=True, text=True)

    def assertFails(self, result, output, pattern):
        self.assertEqual(result.returncode, 1, result.stderr)
        lines = result.stderr.splitlines()
        self.assertEqual(len(lines), 1, result.stderr)
        self.assertRegex(lines[0], r"^caplux_cal: error: .*" + pattern)
        self.assertFalse(output.exists())
        self.assertEqual([path.name for path in self.folder.iterdir() if path.name.startswith(".")], [])

    def extract_text(self, text, pattern):
        source = self.folder / "measurements.csv"
        source.write_text(text)
        output = self.folder / "parameters.csv"
        self.assertFails(self.run_tool("extract", source, output), output, pattern)

    def test_round_trip(self):
        source, parameters, reads, output = (self.folder / name for name in
                                             ("m.csv", "p.csv", "reads.csv", "out.csv"))
        source.write_text(self.good)
        result = self.run_tool("extract", source, parameters)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(caplux_cal.read_parameters(parameters), caplux_cal.extract(measurements()))

        lines = ["pixel,label,volts"]
        for decade in (-9, -8, -7):
            lines += [f"{pixel},1e{decade},{truth.image(10 ** decade)!r}" for pixel, truth in enumerate(COLUMN)]
        reads.write_text("\n".join(lines) + "\n")
        result = self.run_tool("correct", parameters, reads, output)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("worst deviation", result.stdout)

        rows = output.read_text().splitlines()
        self.assertEqual(rows[0], "pixel,label,volts,log10_amps")
        self.assertEqual(len(rows), 49)
        for row in rows[1:]:
            pixel, label, volts, found = row.split(",")
            self.assertAlmostEqual(float(found), float(label[2:]), delta=0.01, msg=row)

    def test_leading_comment_lines(self):
        source, parameters = self.folder / "m.csv", self.folder / "p.csv"
        source.write_text("# measured at 27 C\n# second note\n" + self.with_field(4, 2, "0.7x"))
        self.assertFails(self.run_tool("extract", source, parameters), parameters, r"m\.csv:7 linear_4")
        source.write_text("# measured at 27 C\n" + self.good)
        result = self.run_tool("extract", source, parameters)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(caplux_cal.read_parameters(parameters), caplux_cal.extract(measurements()))

    def test_comments_alone(self):
        self.extract_text("# nothing else\n", "no header line")

    def test_missing_file(self):
        output = self.folder / "parameters.csv"
        self.assertFails(self.run_tool("extract", self.folder / "absent.csv", output), output, "absent.csv")

    def test_empty_file(self):
        self.extract_text("", "empty")

    def test_binary_file(self):
        source = self.folder / "measurements.csv"
        source.write_bytes(b"pixel,dark\n\xff\xfe\x00\n")
        output = self.folder / "parameters.csv"
        self.assertFails(self.run_tool("extract", source, output), output, "not a text file")

    def test_truncated_file(self):
        self.extract_text(self.good[:len(self.good) // 2], "truncated")

    def test_truncated_at_a_row(self):
        self.extract_text("".join(self.good.splitlines(keepends=True)[:9]), "pixel 8 missing")

    def test_non_numeric_field(self):
        self.extract_text(self.with_field(4, 2, "0.7x"), "'0.7x' is not a number")

    def test_nan(self):
        self.extract_text(self.with_field(6, 5, "nan"), "'nan' is not a finite number")

    def test_inf(self):
        self.extract_text(self.with_field(6, 1, "inf"), "'inf' is not a finite number")

    def test_missing_column(self):
        lines = [",".join(line.split(",")[:5]) for line in self.good.splitlines()]
        self.extract_text("\n".join(lines) + "\n", "missing log_high")

    def test_extra_column(self):
        lines = [line + ",0" for line in self.good.splitlines()]
        self.extract_text("\n".join(lines) + "\n", "unexpected")

    def test_duplicate_pixel(self):
        self.extract_text(self.with_field(5, 0, "3"), "pixel 3 appears twice")

    def test_swapped_pair(self):
        self.extract_text(self.with_field(10, 2, "3.0"), "pixel 9: conversion gain")

    def test_pixel_without_parameters(self):
        parameters, reads, output = (self.folder / name for name in ("p.csv", "reads.csv", "out.csv"))
        caplux_cal.write_parameters(parameters, caplux_cal.extract(measurements()))
        reads.write_text(f"pixel,label,volts\n3,a,{COLUMN[3].image(1e-8)!r}\n16,a,2.0\n")
        self.assertFails(self.run_tool("correct", parameters, reads, output), output, "pixel 16 has no parameters")

    def test_non_positive_gain(self):
        parameters, reads, output = (self.folder / name for name in ("p.csv", "reads.csv", "out.csv"))
        extracted = caplux_cal.extract(measurements())
        extracted[2] = replace(extracted[2], log_gain=-0.07)
        caplux_cal.write_parameters(parameters, extracted)
        reads.write_text(f"pixel,label,volts\n3,a,{COLUMN[3].image(1e-8)!r}\n")
        self.assertFails(self.run_tool("correct", parameters, reads, output), output, "pixel 2: log gain -70")

    def test_read_outside_the_response(self):
        parameters, reads, output = (self.folder / name for name in ("p.csv", "reads.csv", "out.csv"))
        caplux_cal.write_parameters(parameters, caplux_cal.extract(measurements()))
        reads.write_text(f"pixel,label,volts\n3,a,{COLUMN[3].image(1e-8)!r}\n4,dim,0.5\n")
        self.assertFails(self.run_tool("correct", parameters, reads, output), output, "'dim', pixel 4")

    def test_file_in_millivolts(self):
        lines = self.good.splitlines()
        scaled = [lines[0]] + [",".join([fields[0]] + [repr(1000 * float(value)) for value in fields[1:]])
                               for fields in (line.split(",") for line in lines[1:])]
        self.extract_text("\n".join(scaled) + "\n", r"dark: \d+\.?\d* V lies outside 0 to 3\.6 V")

    def test_reads_in_millivolts(self):
        parameters, reads, output = (self.folder / name for name in ("p.csv", "reads.csv", "out.csv"))
        caplux_cal.write_parameters(parameters, caplux_cal.extract(measurements()))
        reads.write_text(f"pixel,label,volts\n3,a,{1000 * COLUMN[3].image(1e-8)!r}\n")
        self.assertFails(self.run_tool("correct", parameters, reads, output), output, "outside 0 to 3.6 V")

    def test_output_naming_an_input_is_refused(self):
        source = self.folder / "a.csv"
        source.write_text(self.good)
        for output in (source, self.folder / "." / "a.csv"):
            result = self.run_tool("extract", source, output)
            self.assertEqual(result.returncode, 1, result.stderr)
            self.assertRegex(result.stderr, r"^caplux_cal: error: output .*a\.csv names an input")
            self.assertEqual(source.read_text(), self.good)
        self.assertEqual(sorted(path.name for path in self.folder.iterdir()), ["a.csv"])

    def test_output_naming_an_input_through_a_link_is_refused(self):
        source = self.folder / "a.csv"
        source.write_text(self.good)
        link = self.folder / "b.csv"
        link.symlink_to(source)
        result = self.run_tool("extract", source, link)
        self.assertEqual(result.returncode, 1, result.stderr)
        self.assertIn("names an input", result.stderr)
        self.assertEqual(source.read_text(), self.good)

    def test_correct_output_naming_either_input_is_refused(self):
        parameters, reads = self.folder / "p.csv", self.folder / "reads.csv"
        caplux_cal.write_parameters(parameters, caplux_cal.extract(measurements()))
        text = f"pixel,label,volts\n3,a,{COLUMN[3].image(1e-8)!r}\n"
        reads.write_text(text)
        kept = parameters.read_text()
        for output in (parameters, reads):
            result = self.run_tool("correct", parameters, reads, output)
            self.assertEqual(result.returncode, 1, result.stderr)
            self.assertIn("names an input", result.stderr)
        self.assertEqual((parameters.read_text(), reads.read_text()), (kept, text))

    def test_dark_reads_of_a_whole_image(self):
        parameters, reads, output = (self.folder / name for name in ("p.csv", "reads.csv", "out.csv"))
        caplux_cal.write_parameters(parameters, caplux_cal.extract(measurements()))
        lines = ["pixel,label,volts"]
        lines += [f"{pixel},dark,{truth.image(0.0) - 0.0005!r}" for pixel, truth in enumerate(COLUMN)]
        lines += [f"{pixel},bright,{truth.image(1e-8)!r}" for pixel, truth in enumerate(COLUMN)]
        reads.write_text("\n".join(lines) + "\n")
        result = self.run_tool("correct", parameters, reads, output)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("16 at the floor", result.stdout)
        rows = [line.split(",") for line in output.read_text().splitlines()[1:]]
        self.assertEqual(len(rows), 32)
        for pixel, label, _, found in rows:
            expected = -16.0 if label == "dark" else -8.0
            self.assertAlmostEqual(float(found), expected, delta=0.01, msg=f"pixel {pixel} {label}")

    def with_field(self, line, column, text):
        lines = self.good.splitlines()
        fields = lines[line].split(",")
        fields[column] = text
        lines[line] = ",".join(fields)
        return "\n".join(lines) + "\n"


class Frames(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="caplux_cal_frames_"))
        self.addCleanup(shutil.rmtree, self.folder)

    def read(self, text):
        path = self.folder / "m.csv"
        path.write_text(text)
        return caplux_cal.read_measurement_file(path, 16)

    def refused(self, text, pattern):
        with self.assertRaisesRegex(CalibrationError, pattern):
            self.read(text)

    def test_frames_are_averaged(self):
        # Pixel 5's log high reads 3 sigma high in one frame of four, so the mean sits 0.75 sigma
        # high (the median would not move) and the log gain gains 0.75 sigma a decade.
        found = self.read(frame_text(measurements(), 4, offsets={(5, "log_high", 2): 3 * NOISE}))
        self.assertEqual((found.frames, found.read_noise), (4, NOISE))
        self.assertAlmostEqual(found.measurements[5].log_high, measurements()[5].log_high + 0.75 * NOISE, delta=1e-12)
        parameters = caplux_cal.extract(found.measurements)
        truth = caplux_cal.extract(measurements())
        self.assertAlmostEqual(parameters[5].log_gain - truth[5].log_gain, 0.75 * NOISE, delta=1e-12)
        self.assertAlmostEqual(parameters[4].log_gain, truth[4].log_gain, delta=1e-12)

    def test_frames_that_cancel_give_the_one_frame_answer(self):
        offsets = {}
        for pixel in range(16):
            for index, name in enumerate(caplux_cal.MEASUREMENTS):
                step = (pixel + index) % 3 * NOISE
                offsets.update({(pixel, name, 0): step, (pixel, name, 1): -step})
        found = self.read(frame_text(measurements(), 2, offsets=offsets)).measurements
        for pixel, truth in measurements().items():
            for name in caplux_cal.MEASUREMENTS:
                self.assertAlmostEqual(getattr(found[pixel], name), getattr(truth, name), delta=1e-12)

    def test_one_frame_in_either_form(self):
        old = self.read(measurement_text(measurements()))
        self.assertEqual((old.frames, old.read_noise), (1, None))
        self.assertEqual(old.measurements, measurements())
        for noise in (None, NOISE):
            new = self.read(frame_text(measurements(), 1, noise))
            self.assertEqual(new.measurements, measurements())

    def test_a_frame_past_the_read_noise_is_refused(self):
        for count in (3, 8):
            for sign in (1, -1):
                text = frame_text(measurements(), count, offsets={(9, "linear_12", count - 1): sign * 7 * NOISE})
                self.refused(text, rf"pixel 9 linear_12: frame {count - 1} reads {'[+]' if sign > 0 else '-'}2\.8\d* mV "
                                   rf"from the median of the pixel's {count} frames, more than 6 times the read noise")
            self.read(frame_text(measurements(), count, offsets={(9, "linear_12", 0): 5 * NOISE}))

    def test_two_frames_judged_against_their_mean(self):
        self.read(frame_text(measurements(), 2, offsets={(2, "dark", 1): 11 * NOISE}))
        self.refused(frame_text(measurements(), 2, offsets={(2, "dark", 1): 13 * NOISE}), "pixel 2 dark: frame [01] reads")

    def test_the_stated_noise_sets_the_limit(self):
        text = frame_text(measurements(), 4, noise=2 * NOISE, offsets={(1, "log_low", 3): 7 * NOISE})
        self.read(text)
        self.refused(frame_text(measurements(), 4, noise=NOISE / 2, offsets={(1, "log_low", 3): 4 * NOISE}),
                     "pixel 1 log_low: frame 3")

    def test_garbled_frame_counts(self):
        good = frame_text(measurements(), 4)
        for count, pattern in (("x", "frames 'x' is not a whole number"), ("0", "frames '0'"), ("2.5", "frames '2.5'"),
                               ("-4", "frames '-4'"), ("", "frames ''")):
            self.refused(good.replace("frames,4", f"frames,{count}"), pattern)
        self.refused(good.replace("frames,4", "frames,5"), "pixel 0 has 4 of its 5 frames")
        self.refused(good.replace("frames,4", "frames,3"), "pixel 0 frame 3 lies outside 0 to 2")
        self.refused(good.replace("frames,4\n", ""), "must state its frames")
        self.refused(good.replace("frames,4", "frames,4,4"), "setting frames needs one value")
        self.refused(good.replace("frames,4", "frames,4\nframes,4"), "frames appears twice")
        self.refused(good.replace("frames,4", "frame,4"), "unknown setting 'frame'")
        lines = good.splitlines()
        self.refused("\n".join(lines[:3] + [lines[3].replace("0,0,", "0,1,", 1)] + lines[4:]) + "\n",
                     "pixel 0 frame 1 appears twice")
        self.refused("\n".join(lines[:4] + [lines[4].replace("0,1,", "0,one,", 1)] + lines[5:]) + "\n",
                     "frame 'one' is not an integer")
        self.refused("\n".join(lines[:4] + lines[5:]) + "\n", "pixel 0 has 3 of its 4 frames")

    def test_the_read_noise_must_be_stated_in_volts(self):
        good = frame_text(measurements(), 4)
        self.refused(good.replace(f"read_noise,{NOISE!r}\n", ""), "4 frames need the read noise")
        for value in ("0.4", "0", "-0.0004", "nan", "0.4m"):
            self.refused(good.replace(f"read_noise,{NOISE!r}", f"read_noise,{value}"), "read_noise")

    def test_settings_need_the_frame_column(self):
        self.refused("frames,1\n" + measurement_text(measurements()), "need the frame column")

    def test_a_refused_file_writes_nothing(self):
        source, output = self.folder / "m.csv", self.folder / "p.csv"
        for text in (frame_text(measurements(), 4, offsets={(7, "log_high", 1): -10 * NOISE}),
                     frame_text(measurements(), 4).replace("frames,4", "frames,four")):
            source.write_text(text)
            result = subprocess.run([sys.executable, "-m", "caplux_cal", "extract", str(source), str(output)],
                                    cwd=ROOT, capture_output=True, text=True)
            self.assertEqual(result.returncode, 1, result.stderr)
            self.assertRegex(result.stderr, r"^caplux_cal: error: .*(pixel 7 log_high|frames 'four')")
            self.assertEqual(sorted(path.name for path in self.folder.iterdir()), ["m.csv"])

    def test_command_line_averages(self):
        source, output = self.folder / "m.csv", self.folder / "p.csv"
        source.write_text(frame_text(measurements(), 4, offsets={(5, "log_high", 2): 3 * NOISE}))
        result = subprocess.run([sys.executable, "-m", "caplux_cal", "extract", str(source), str(output)],
                                cwd=ROOT, capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("the mean of 4 frames", result.stdout)
        self.assertEqual(caplux_cal.read_parameters(output), caplux_cal.extract(caplux_cal.read_measurements(source)))


class ShippedFiles(unittest.TestCase):
    def test_each_corner_extracts_to_its_parameters(self):
        folder = ROOT / "doc" / "calibration"
        corners = sorted(path.stem.split("_", 1)[1] for path in folder.glob("parameters_*.csv"))
        self.assertIn("tt", corners)
        for corner in corners:
            measured, extracted = folder / f"measurements_{corner}.csv", folder / f"parameters_{corner}.csv"
            for path in (measured, extracted):
                self.assertIn("written by scripts/calibration_files.py", path.read_text().splitlines()[0])
            parameters = caplux_cal.read_parameters(extracted)
            self.assertEqual(parameters, caplux_cal.extract(caplux_cal.read_measurements(measured, 16)), corner)


if __name__ == "__main__":
    unittest.main()
