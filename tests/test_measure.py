"""Known-answer tests of the bench measurements."""

import cmath
import math
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402


def pixel_log(outputs, currents=None, shuffle=False, extra=""):
    currents = currents or [1e-12 * 10 ** (0.4 * row) for row in range(len(outputs))]
    lines = [f"record pixel row={row} iph={current:.6e} out={out} pd=3.0 col=1.5 vs=2.6 vr=2.7"
             for row, (current, out) in enumerate(zip(currents, outputs))]
    if shuffle:
        lines = lines[1::2] + lines[0::2]
    lines.append("record supply v_vdd=3.3 i_vdd=40e-6 v_vddl=1.8 i_vddl=1e-6 v_vref=1.65 i_vref=-2e-6")
    return "ngspice noise\n" + "\n".join(lines) + "\n" + extra


SCRATCH = tempfile.TemporaryDirectory(prefix="caplux_measure_")


def tearDownModule():
    SCRATCH.cleanup()


def folder(text, files=None):
    path = Path(tempfile.mkdtemp(dir=SCRATCH.name))
    (path / "run.log").write_text(text)
    for name, body in (files or {}).items():
        (path / name).write_text(body)
    return path


class Steps(unittest.TestCase):
    def test_known_slopes(self):
        rising, least = measure.steps([1e-9, 1e-8, 1e-7], [1.0, 1.05, 1.12])
        self.assertEqual(rising, 2)
        self.assertAlmostEqual(least, 50.0, places=6)

    def test_least_in_either_order(self):
        _, first = measure.steps([1, 10, 100], [0.0, 0.02, 0.10])
        _, last = measure.steps([1, 10, 100], [0.0, 0.08, 0.10])
        self.assertAlmostEqual(first, 20.0, places=6)
        self.assertAlmostEqual(last, 20.0, places=6)

    def test_half_decade_interval(self):
        _, least = measure.steps([1.0, 10 ** 0.5], [0.0, 0.04])
        self.assertAlmostEqual(least, 80.0, places=6)

    def test_falling_step_counts_and_goes_negative(self):
        rising, least = measure.steps([1, 10, 100], [0.0, 0.05, 0.04])
        self.assertEqual(rising, 1)
        self.assertAlmostEqual(least, -10.0, places=6)

    def test_descending_currents_fail(self):
        with self.assertRaises(MeasureError):
            measure.steps([10, 1], [0.0, 0.1])


class Records(unittest.TestCase):
    def test_frame_sorts_by_current(self):
        outputs = [1.65 + 0.03 * row for row in range(16)]
        figures = measure.frame(folder(pixel_log(outputs, shuffle=True)))
        self.assertEqual(figures["steps_rising"], 15)
        self.assertAlmostEqual(figures["step_min"], 75.0, places=3)
        self.assertAlmostEqual(figures["out_dark_v"], 1.65)

    def test_frame_power(self):
        figures = measure.frame(folder(pixel_log([1.65 + 0.03 * row for row in range(16)])))
        self.assertAlmostEqual(figures["power_uw"], 132 + 1.8 + 3.3, places=6)
        self.assertAlmostEqual(figures["vr_headroom_mv"], 600.0, places=6)

    def test_garbled_record_fails(self):
        with self.assertRaises(MeasureError):
            measure.frame(folder(pixel_log([1.0] * 16, extra="record pixel row=3 out=\n")))

    def test_nan_fails(self):
        with self.assertRaises(MeasureError):
            measure.records("record pixel row=1 out=nan\n", "pixel")

    def test_missing_row_fails(self):
        with self.assertRaises(MeasureError):
            measure.frame(folder(pixel_log([1.0 + 0.01 * row for row in range(15)])))

    def test_twice_recorded_row_fails(self):
        text = pixel_log([1.0 + 0.01 * row for row in range(16)])
        text += "record pixel row=3 iph=1e-6 out=1 pd=1 col=1 vs=1 vr=1\n"
        with self.assertRaises(MeasureError):
            measure.offset(folder(text))

    def test_missing_log_fails(self):
        with self.assertRaises(MeasureError):
            measure.frame(Path(SCRATCH.name) / "absent")

    def test_missing_supply_fails(self):
        text = "\n".join(line for line in pixel_log([1.0 + 0.01 * row for row in range(16)]).splitlines() if "supply" not in line)
        with self.assertRaises(MeasureError):
            measure.frame(folder(text))


class Slope(unittest.TestCase):
    def test_half_decades_and_stage_gains(self):
        currents = [1e-9 * 10 ** (step / 6) for step in range(-1, 15)]
        lines = []
        for row, current in enumerate(currents):
            decades = math.log10(current / 1e-9)
            pd = 2.3 - 0.090 * decades
            col = 1.0 - 0.072 * decades
            vs = 2.0 - 0.070 * decades
            out = 1.65 + 0.068 * decades + (0.004 * decades if decades > 1.4 else 0)
            lines.append(f"record pixel row={row} iph={current:.9e} out={out} pd={pd} col={col} vs={vs} vr=2.7")
        figures = measure.slope(folder("\n".join(lines) + "\n"))
        self.assertEqual(len(figures["log_slope"]), 4)
        self.assertAlmostEqual(figures["log_slope"][0], 68.0, places=3)
        self.assertAlmostEqual(figures["log_slope"][3], 72.0, places=3)
        self.assertAlmostEqual(figures["slope_pd"], -90.0, places=3)
        self.assertAlmostEqual(figures["gain_follower"], 0.8, places=6)
        self.assertAlmostEqual(figures["gain_buffer"], 70.0 / 70.0, places=1)

    def test_missing_mark_fails(self):
        currents = [1e-9 * 10 ** (step / 5) for step in range(16)]
        lines = [f"record pixel row={row} iph={current:.9e} out=1 pd=1 col=1 vs=1 vr=1" for row, current in enumerate(currents)]
        with self.assertRaises(MeasureError):
            measure.slope(folder("\n".join(lines) + "\n"))


class Offset(unittest.TestCase):
    def test_sigma(self):
        outputs = [2.0 + (0.01 if row % 2 else -0.01) for row in range(16)]
        figures = measure.offset(folder(pixel_log(outputs)))
        self.assertAlmostEqual(figures["offset_sigma_mv"], 10.0 * math.sqrt(16 / 15), places=6)


class Settle(unittest.TestCase):
    def waveform(self, tau, start, rising=True):
        times = [index * 1e-8 for index in range(3000)]
        sign = 1 if rising else -1
        values = [1.0 + sign * (1 - math.exp(-(time - start) / tau)) if time > start else 1.0 for time in times]
        return times, values

    def test_exponential(self):
        times, values = self.waveform(1e-6, 2e-6)
        final = values[-1]
        found = measure.settle_time(times, values, 2e-6, 1e-3, final)
        self.assertAlmostEqual(found, 1e-6 * math.log(1000), delta=2e-8)

    def test_falling_signal(self):
        times, values = self.waveform(0.5e-6, 1e-6, rising=False)
        found = measure.settle_time(times, values, 1e-6, 1e-3, values[-1])
        self.assertAlmostEqual(found, 0.5e-6 * math.log(1000), delta=2e-8)

    def test_ringing_takes_the_last_exit(self):
        times = [index * 1e-8 for index in range(1000)]
        values = [0.0 if time < 1e-6 else (0.002 if time < 3e-6 else 0.0) for time in times]
        self.assertAlmostEqual(measure.settle_time(times, values, 1e-6, 1e-3, 0.0), 2e-6, delta=2e-8)

    def test_never_settles_fails(self):
        times = [index * 1e-8 for index in range(100)]
        values = [time * 1e3 for time in times]
        with self.assertRaises(MeasureError):
            measure.settle_time(times, values, 1e-8, 1e-6, 0.0)

    def test_file_with_garbage_fails(self):
        path = folder("record step start=1e-6 final=1.0\n", {"settle.dat": "0 1\n1e-6 1\nx y\n"})
        with self.assertRaises(MeasureError):
            measure.settle(path)

    def test_missing_file_fails(self):
        with self.assertRaises(MeasureError):
            measure.settle(folder("record step start=1e-6 final=1.0\n"))


class Loop(unittest.TestCase):
    def two_poles(self, gain, first, second):
        frequencies = [10 ** (1 + index / 50) for index in range(400)]
        values = [gain / ((1 + 1j * f / first) * (1 + 1j * f / second)) for f in frequencies]
        return frequencies, values

    def exact(self, gain, first, second):
        low, high = 1.0, 1e9
        for _ in range(200):
            middle = math.sqrt(low * high)
            size = abs(gain / ((1 + 1j * middle / first) * (1 + 1j * middle / second)))
            low, high = (middle, high) if size > 1 else (low, middle)
        unity = math.sqrt(low * high)
        return 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second)), unity

    def test_two_pole_margin(self):
        margin, unity, gain = measure.loop_figures(*self.two_poles(1000, 1e3, 2e6))
        expected_margin, expected_unity = self.exact(1000, 1e3, 2e6)
        self.assertAlmostEqual(margin, expected_margin, delta=0.3)
        self.assertAlmostEqual(unity / expected_unity, 1.0, delta=0.01)
        self.assertAlmostEqual(gain, 60.0, delta=0.01)

    def test_second_pole_halved_moves_margin(self):
        wide, _, _ = measure.loop_figures(*self.two_poles(1000, 1e3, 2e6))
        narrow, _, _ = measure.loop_figures(*self.two_poles(1000, 1e3, 1e6))
        self.assertGreater(wide - narrow, 10)

    def test_three_poles_wrap_past_180(self):
        frequencies = [10 ** (1 + index / 50) for index in range(400)]
        values = [1e4 / ((1 + 1j * f / 1e2) * (1 + 1j * f / 1e4) * (1 + 1j * f / 2e4)) for f in frequencies]
        margin, _, _ = measure.loop_figures(frequencies, values)
        self.assertLess(margin, 0)

    def test_inverted_loop_fails(self):
        frequencies, values = self.two_poles(1000, 1e3, 2e6)
        with self.assertRaises(MeasureError):
            measure.loop_figures(frequencies, [-value for value in values])

    def test_from_file(self):
        frequencies, values = self.two_poles(1000, 1e3, 2e6)
        body = "".join(f" {f:.10e} {v.real:.10e} {v.imag:.10e}\n" for f, v in zip(frequencies, values))
        figures = measure.loop(folder("", {"loop.dat": body}))
        self.assertAlmostEqual(figures["phase_margin_deg"], self.exact(1000, 1e3, 2e6)[0], delta=0.3)

    def test_file_of_wrong_width_fails(self):
        with self.assertRaises(MeasureError):
            measure.loop(folder("", {"loop.dat": "1 2 3 4\n2 3 4 5\n3 4 5 6\n"}))

    def test_no_crossing_fails(self):
        frequencies, values = self.two_poles(1000, 1e3, 2e6)
        with self.assertRaises(MeasureError):
            measure.loop_figures(frequencies[:100], values[:100])


class Cal(unittest.TestCase):
    def test_ratio(self):
        text = "record read case=1 out=1.80\nrecord read case=2 out=1.87\nrecord read case=3 out=1.79\nrecord read case=4 out=1.863\n"
        figures = measure.cal(folder(text))
        self.assertAlmostEqual(figures["cal_ratio"], 73 / 70, places=6)

    def test_swapped_injections_go_negative(self):
        text = "record read case=1 out=1.80\nrecord read case=2 out=1.87\nrecord read case=3 out=1.863\nrecord read case=4 out=1.79\n"
        self.assertLess(measure.cal(folder(text))["cal_ratio"], 0)

    def test_missing_read_fails(self):
        with self.assertRaises(MeasureError):
            measure.cal(folder("record read case=1 out=1.80\nrecord read case=2 out=1.87\n"))


class Inject(unittest.TestCase):
    def test_linear_ramp(self):
        text = "record inject start=3.30 two=3.12 four=2.94 cal_before=2.15 cal_during=2.13\n"
        figures = measure.inject(folder(text))
        self.assertAlmostEqual(figures["inject_linearity"], 2.0, places=6)
        self.assertAlmostEqual(figures["inject_rate_v_per_us"], 0.09, places=6)
        self.assertAlmostEqual(figures["cal_line_move_mv"], 20.0, places=6)

    def test_late_start_reads_high(self):
        text = "record inject start=3.30 two=3.25 four=3.07 cal_before=2.15 cal_during=2.13\n"
        self.assertAlmostEqual(measure.inject(folder(text))["inject_linearity"], 4.6, places=6)

    def test_no_injection_fails(self):
        with self.assertRaises(MeasureError):
            measure.inject(folder("record inject start=3.30 two=3.30 four=3.30 cal_before=2.1 cal_during=2.1\n"))


class Dark(unittest.TestCase):
    def test_shift(self):
        text = "record dark temp=27 out=1.650\nrecord dark temp=85 out=1.612\n"
        self.assertAlmostEqual(measure.dark(folder(text))["dark_shift_mv"], 38.0, places=6)

    def test_one_temperature_fails(self):
        with self.assertRaises(MeasureError):
            measure.dark(folder("record dark temp=27 out=1.650\n"))



if __name__ == "__main__":
    unittest.main()
