import argparse
import os
import sys
from pathlib import Path

from . import (CORRECTED_COLUMNS, FLOOR, CalibrationError, Settings, correct, extract, read_measurement_file,
               read_parameters, read_reads, worst_deviation, write_parameters, write_rows)

PROGRAM = "caplux_cal"


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise CalibrationError(message)


def arguments(argv):
    defaults = Settings()
    parser = Parser(prog=PROGRAM, description="caplux per-pixel calibration")
    commands = parser.add_subparsers(dest="command", required=True)

    extract_command = commands.add_parser("extract", help="measurements to per-pixel parameters")
    extract_command.add_argument("measurements")
    extract_command.add_argument("parameters")
    extract_command.add_argument("--integration-us", type=float, default=defaults.integration * 1e6)
    extract_command.add_argument("--cycle-us", type=float, default=defaults.cycle * 1e6)
    extract_command.add_argument("--short-cycles", type=int, default=defaults.short_cycles)
    extract_command.add_argument("--long-cycles", type=int, default=defaults.long_cycles)
    extract_command.add_argument("--i-lo-na", type=float, default=defaults.i_lo * 1e9)
    extract_command.add_argument("--ratio", type=float, default=defaults.ratio)
    extract_command.add_argument("--pixels", type=int, default=16, help="pixels in the column (default 16)")

    correct_command = commands.add_parser("correct", help="reads to log10 photocurrent")
    correct_command.add_argument("parameters")
    correct_command.add_argument("reads")
    correct_command.add_argument("output")

    return parser.parse_args(argv)


def check_output(output, inputs):
    """Refuses an output that names an input, by any spelling or link, before anything is read."""
    target = Path(output)
    for source in inputs:
        same = target.resolve() == Path(source).resolve()
        if not same and target.exists() and Path(source).exists():
            same = os.path.samefile(target, source)
        if same:
            raise CalibrationError(f"output {output} names an input ({source})")


def run_extract(options):
    check_output(options.parameters, [options.measurements])
    settings = Settings(integration=options.integration_us * 1e-6, cycle=options.cycle_us * 1e-6,
                        short_cycles=options.short_cycles, long_cycles=options.long_cycles,
                        i_lo=options.i_lo_na * 1e-9, ratio=options.ratio)
    measured = read_measurement_file(options.measurements, options.pixels)
    parameters = extract(measured.measurements, settings)
    write_parameters(options.parameters, parameters)
    frames = f"the mean of {measured.frames} frames" if measured.frames > 1 else "one frame"
    print(f"{PROGRAM}: {len(parameters)} pixels, {frames} of each measurement, written to {options.parameters}")


def run_correct(options):
    check_output(options.output, [options.parameters, options.reads])
    parameters = read_parameters(options.parameters)
    reads = read_reads(options.reads)

    corrected = {}
    for (pixel, label), volts in reads.items():
        if pixel not in parameters:
            raise CalibrationError(f"{options.reads}: pixel {pixel} has no parameters in {options.parameters}")
        try:
            corrected[pixel, label] = correct(parameters[pixel], volts)
        except CalibrationError as error:
            raise CalibrationError(f"{options.reads}: label '{label}', {error}") from None

    write_rows(options.output, CORRECTED_COLUMNS,
               [[pixel, label, repr(reads[pixel, label]), f"{value:.9f}"]
                for (pixel, label), value in corrected.items()])
    deviation, pixel, label = worst_deviation(corrected)
    floored = sum(value == FLOOR for value in corrected.values())
    print(f"{PROGRAM}: {len(corrected)} reads corrected, {floored} at the floor (1e{FLOOR:.0f} A), worst deviation "
          f"from a label's mean {deviation:+.4f} decade (pixel {pixel}, label '{label}')")


def main(argv=None):
    try:
        options = arguments(argv)
        if options.command == "extract":
            run_extract(options)
        else:
            run_correct(options)
    except (CalibrationError, OSError) as error:
        message = " ".join(str(error).split())
        print(f"{PROGRAM}: error: {message}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
