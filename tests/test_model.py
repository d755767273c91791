"""Known answers of the real-number column model in Icarus."""

import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import noise  # noqa: E402

MODEL = [ROOT / "model" / name for name in
         ("caplux_pixel.sv", "caplux_calibration_source.sv", "caplux_readout.sv", "caplux_column.sv")]


def run(top, sources, arguments=(), folder=None):
    with tempfile.TemporaryDirectory() as scratch:
        binary = Path(scratch) / "check.vvp"
        subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(ROOT / "model"), "-s", top, "-o", str(binary)]
                       + [str(source) for source in sources], check=True, capture_output=True)
        return subprocess.run(["vvp", "-n", str(binary)] + list(arguments), capture_output=True, text=True,
                              cwd=folder or scratch)


class Pixel(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        result = run("pixel_check", MODEL + [ROOT / "tests" / "cases" / "model" / "pixel_check.sv"])
        cls.values = {}
        for line in result.stdout.splitlines():
            words = line.split()
            if words and words[0] == "check":
                cls.values[words[1]] = float(words[2])

    def check(self, name, expected, tolerance=1e-4):
        self.assertIn(name, self.values)
        self.assertAlmostEqual(self.values[name], expected, delta=tolerance, msg=name)

    def test_reset_sags_by_ron_times_the_light(self):
        self.check("reset_sag", 3.3 - 1000 * 10e-9, 1e-7)

    def test_linear_discharge_from_the_kicked_level(self):
        self.check("linear", 3.35 - 1e-9 * 5e-6 / 35e-15)

    def test_log_level_and_its_slope(self):
        self.check("log_1n", 2.3)
        self.check("log_10n", 2.3 - 0.04 * math.log(10))

    def test_dark_current_integrates(self):
        self.check("dark_1ms", 3.35 - 1e-12 * 1e-3 / 35e-15)

    def test_injection_reaches_the_log_level_of_each_current(self):
        self.check("injected_low", 2.3 - 0.04 * math.log(3.0))
        self.check("injected_high", 2.3 - 0.04 * math.log(30.0))

    def test_readout_takes_reset_minus_signal(self):
        signal = 2.3 - 0.04 * math.log(10)
        reset = 3.3 - 1000 * 10e-9
        self.check("out", 1.6 + 0.8 * (reset - signal))


def noise_reads(rms, seed, reads):
    result = run("noise_check", [ROOT / "model" / "caplux_readout.sv", ROOT / "tests" / "cases" / "model" / "noise_check.sv"],
                 [f"+noise={rms!r}", f"+seed={seed}", f"+reads={reads}"])
    found = {}
    for line in result.stdout.splitlines():
        words = line.split()
        if words and words[0] == "read":
            found[int(words[1]), int(words[2])] = float(words[3])
    if len(found) != 3 * reads:
        raise AssertionError(f"noise_check gave {len(found)} reads: {result.stdout[-300:]}{result.stderr[-300:]}")
    return found


class ReadNoise(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.reads = noise_reads(0.4e-3, 7, 2000)

    def test_the_model_draws_what_the_bench_draws(self):
        for (row, index), value in self.reads.items():
            if index < 100:
                self.assertAlmostEqual(value, 0.4e-3 * noise.gaussian(7, row, index), delta=1e-15, msg=(row, index))

    def test_rms_over_many_reads_is_the_asked_rms(self):
        for row in (0, 1, 5):
            values = [self.reads[row, index] for index in range(2000)]
            rms = math.sqrt(sum(value * value for value in values) / len(values))
            self.assertLess(abs(rms / 0.4e-3 - 1), 0.05, msg=row)
            self.assertLess(abs(sum(values) / len(values)), 3 * 0.4e-3 / math.sqrt(len(values)), msg=row)

    def test_every_read_and_row_draws_anew(self):
        values = list(self.reads.values())
        self.assertEqual(len(set(values)), len(values))
        for row, other in ((0, 1), (1, 5)):
            first = [self.reads[row, index] for index in range(2000)]
            second = [self.reads[other, index] for index in range(2000)]
            correlation = sum(a * b for a, b in zip(first, second)) / math.sqrt(
                sum(a * a for a in first) * sum(b * b for b in second))
            self.assertLess(abs(correlation), 0.1)

    def test_a_seed_repeats_and_another_seed_differs(self):
        again, other = noise_reads(0.4e-3, 7, 50), noise_reads(0.4e-3, 8, 50)
        self.assertEqual(again, {key: value for key, value in self.reads.items() if key[1] < 50})
        self.assertTrue(all(other[key] != again[key] for key in again))

    def test_zero_rms_gives_silent_reads(self):
        self.assertTrue(all(value == 0.0 for value in noise_reads(0.0, 7, 50).values()))


class Gaussian(unittest.TestCase):
    def test_standard_normal_over_many_draws(self):
        values = [noise.gaussian(11, stream, index) for stream in range(4) for index in range(10000)]
        mean = sum(values) / len(values)
        sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / len(values))
        self.assertLess(abs(mean), 0.02)
        self.assertLess(abs(sigma - 1), 0.02)
        beyond = sum(abs(value) > 2 for value in values) / len(values)
        self.assertAlmostEqual(beyond, 0.0455, delta=0.005)

    def test_neighbouring_keys_are_independent(self):
        for step in ((0, 1), (1, 0)):
            first = [noise.gaussian(3, stream, index) for stream in range(50) for index in range(100)]
            second = [noise.gaussian(3, stream + step[0], index + step[1]) for stream in range(50) for index in range(100)]
            correlation = sum(a * b for a, b in zip(first, second)) / len(first)
            self.assertLess(abs(correlation), 0.05, msg=step)
        self.assertNotEqual(noise.gaussian(3, 0, 0), noise.gaussian(4, 0, 0))

    def test_repeatable(self):
        self.assertEqual(noise.gaussian(5, 2, 9), noise.gaussian(5, 2, 9))

    def test_a_key_past_64_bits_fails(self):
        for key in ((-1, 0, 0), (0, 1 << 64, 0)):
            with self.assertRaises(ValueError):
                noise.gaussian(*key)


class Parameters(unittest.TestCase):
    def parameters(self, text):
        with tempfile.TemporaryDirectory() as folder:
            Path(folder, "parameters.txt").write_text(text)
            Path(folder, "events.txt").write_text("0 rst_n 0 1\n10 sample -1 0\n")
            return run("model_tb", MODEL + [ROOT / "model" / "model_tb.sv"],
                       ["+parameters=parameters.txt", "+events=events.txt"], folder)

    def good(self):
        lines = ["supply 3.3", "source 3e-9 3e-8"]
        lines += [f"pixel {row} 35e-15 1e-15 0.04 2.3 0.04 1000 0.8 1.6" for row in range(16)]
        return lines

    def test_a_complete_file_runs(self):
        result = self.parameters("\n".join(self.good()) + "\n")
        self.assertEqual(result.returncode, 0, result.stdout)
        self.assertIn("sample 0", result.stdout)

    def test_a_missing_pixel_fails(self):
        result = self.parameters("\n".join(self.good()[:-1]) + "\n")
        self.assertNotEqual(result.returncode, 0)

    def test_a_short_line_fails(self):
        lines = self.good()
        lines[5] = "pixel 3 35e-15 1e-15 0.04"
        self.assertNotEqual(self.parameters("\n".join(lines) + "\n").returncode, 0)

    def test_a_word_for_a_number_fails(self):
        lines = self.good()
        lines[7] = "pixel 5 35e-15 abc 0.04 2.3 0.04 1000 0.8 1.6"
        self.assertNotEqual(self.parameters("\n".join(lines) + "\n").returncode, 0)

    def test_a_negative_gain_fails(self):
        lines = self.good()
        lines[9] = "pixel 7 35e-15 1e-15 0.04 2.3 0.04 1000 -0.8 1.6"
        self.assertNotEqual(self.parameters("\n".join(lines) + "\n").returncode, 0)


if __name__ == "__main__":
    unittest.main()
