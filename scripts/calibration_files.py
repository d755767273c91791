#!/usr/bin/env python3
"""The shipped calibration files: a corner's four measurements from a model bench run on the extracted
column, and the parameters that caplux_cal extracts from them."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import caplux_cal  # noqa: E402

MEASUREMENTS = "transistors_calibrated_measurements.csv"


def corner_of(run):
    """The corner and sample of a model bench run folder (tt_sample_1)."""
    match = re.fullmatch(r"(\w+?)_sample_(\d+)", Path(run).name)
    if not match:
        raise ValueError(f"{run}: not a model bench run folder (CORNER_sample_N)")
    return match.group(1), int(match.group(2))


def write(folder, run):
    corner, sample = corner_of(run)
    source = Path(run) / MEASUREMENTS
    measurements = caplux_cal.read_measurements(source, 16)
    parameters = caplux_cal.extract(measurements)
    origin = (f"the extracted column at {corner}, model bench mismatch sample {sample}; "
              "written by scripts/calibration_files.py (make calibration-files)")

    text = source.read_text()
    if text.startswith("#"):
        raise ValueError(f"{source}: already carries a comment line")
    (Path(folder) / f"measurements_{corner}.csv").write_text(f"# caplux_cal measurements of {origin}\n" + text)
    caplux_cal.write_parameters(Path(folder) / f"parameters_{corner}.csv", parameters,
                                f"caplux_cal parameters of {origin}")
    return corner


def main(arguments):
    if len(arguments) < 2:
        print("usage: calibration_files.py FOLDER RUN...", file=sys.stderr)
        return 2
    folder = Path(arguments[0])
    folder.mkdir(parents=True, exist_ok=True)
    for run in arguments[1:]:
        print(f"calibration files for {write(folder, run)} from {run}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (OSError, ValueError) as error:
        print(f"calibration_files: {error}", file=sys.stderr)
        sys.exit(1)
