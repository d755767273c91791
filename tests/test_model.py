"""Known answers of the real-number column model in Icarus."""

import math
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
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
