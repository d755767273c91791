"""Per-pixel calibration of the caplux column from the four calibration measurements."""

import csv
import math
import os
import tempfile
from dataclasses import dataclass
from pathlib import Path

MEASUREMENT_COLUMNS = ["pixel", "dark", "linear_4", "linear_12", "log_low", "log_high"]
PARAMETER_COLUMNS = ["pixel", "v0", "k", "idark", "log_gain", "log_offset", "integration"]
READ_COLUMNS = ["pixel", "label", "volts"]
CORRECTED_COLUMNS = ["pixel", "label", "volts", "log10_amps"]

SEARCH_LOW = -16.0
SEARCH_HIGH = -3.0
SEARCH_TOLERANCE = 1e-9


class CalibrationError(ValueError):
    pass


@dataclass(frozen=True)
class Settings:
    integration: float = 1e-3
    cycle: float = 0.5e-6
    short_cycles: int = 4
    long_cycles: int = 12
    i_lo: float = 3.16e-9
    ratio: float = 10.0

    def check(self):
        for name in ("integration", "cycle", "i_lo"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise CalibrationError(f"{name} must be positive, got {value}")
        if not 0 <= self.short_cycles < self.long_cycles:
            raise CalibrationError(f"injection lengths {self.short_cycles} and {self.long_cycles} cycles "
                                   "must satisfy 0 <= short < long")
        if not (math.isfinite(self.ratio) and self.ratio > 1):
            raise CalibrationError(f"current ratio must be above 1, got {self.ratio}")


@dataclass(frozen=True)
class Measurement:
    pixel: int
    dark: float
    linear_4: float
    linear_12: float
    log_low: float
    log_high: float


@dataclass(frozen=True)
class PixelParameters:
    pixel: int
    v0: float          # V, output with no charge taken from the pixel
    k: float           # V/C
    idark: float       # A
    log_gain: float    # V/decade
    log_offset: float  # V, output at 1 A on the log branch
    integration: float

    def linear(self, log10_amps):
        return self.v0 + self.k * self.integration * (10 ** log10_amps + self.idark)

    def logarithmic(self, log10_amps):
        return self.log_offset + self.log_gain * log10_amps

    def response(self, log10_amps):
        width = self.log_gain / math.log(10)
        linear = self.linear(log10_amps)
        logarithmic = self.logarithmic(log10_amps)
        return min(linear, logarithmic) - width * math.log1p(math.exp(-abs(linear - logarithmic) / width))


# CSV reading

def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise CalibrationError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise CalibrationError(f"{where}: '{text}' is not a finite number")
    return value


def _pixel(text, where):
    try:
        return int(text)
    except ValueError:
        raise CalibrationError(f"{where}: pixel '{text}' is not an integer") from None


def _rows(path, columns):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CalibrationError(f"{path}: cannot read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise CalibrationError(f"{path}: not a text file") from None
    if not text.strip():
        raise CalibrationError(f"{path}: file is empty")
    # A file cut short usually ends inside its last row, which may still parse as a shorter number.
    if not text.endswith("\n"):
        raise CalibrationError(f"{path}: last line is not terminated, the file looks truncated")

    lines = list(csv.reader(text.rstrip("\r\n").splitlines()))
    header = [name.strip() for name in lines[0]]
    if header != columns:
        missing = [name for name in columns if name not in header]
        extra = [name for name in header if name not in columns]
        detail = "; ".join(part for part in (missing and f"missing {', '.join(missing)}",
                                             extra and f"unexpected {', '.join(extra)}") if part)
        raise CalibrationError(f"{path}: header must be '{','.join(columns)}'"
                               + (f" ({detail})" if detail else ""))

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        where = f"{path}:{number}"
        if not fields:
            raise CalibrationError(f"{where}: blank line")
        if len(fields) != len(columns):
            raise CalibrationError(f"{where}: {len(fields)} fields, expected {len(columns)}")
        rows.append((where, [field.strip() for field in fields]))
    if not rows:
        raise CalibrationError(f"{path}: no data rows")
    return rows


def _complete(path, pixels, expected):
    count = len(pixels) if expected is None else expected
    missing = sorted(set(range(count)) - set(pixels))
    extra = sorted(set(pixels) - set(range(count)))
    if missing:
        raise CalibrationError(f"{path}: pixel {missing[0]} missing (expected pixels 0 to {count - 1})")
    if extra:
        raise CalibrationError(f"{path}: pixel {extra[0]} outside 0 to {count - 1}")


def read_measurements(path, pixels=None):
    measurements = {}
    for where, fields in _rows(path, MEASUREMENT_COLUMNS):
        pixel = _pixel(fields[0], where)
        if pixel in measurements:
            raise CalibrationError(f"{where}: pixel {pixel} appears twice")
        values = [_number(field, f"{where} {name}") for name, field in zip(MEASUREMENT_COLUMNS[1:], fields[1:])]
        measurements[pixel] = Measurement(pixel, *values)
    _complete(path, measurements, pixels)
    return measurements


def read_parameters(path):
    parameters = {}
    for where, fields in _rows(path, PARAMETER_COLUMNS):
        pixel = _pixel(fields[0], where)
        if pixel in parameters:
            raise CalibrationError(f"{where}: pixel {pixel} appears twice")
        values = [_number(field, f"{where} {name}") for name, field in zip(PARAMETER_COLUMNS[1:], fields[1:])]
        entry = PixelParameters(pixel, *values)
        for name in ("k", "log_gain", "integration"):
            if getattr(entry, name) <= 0:
                raise CalibrationError(f"{where}: pixel {pixel} has {name} {getattr(entry, name)}, must be positive")
        parameters[pixel] = entry
    _complete(path, parameters, None)
    return parameters


def read_reads(path):
    reads = {}
    for where, fields in _rows(path, READ_COLUMNS):
        pixel = _pixel(fields[0], where)
        label = fields[1]
        if not label:
            raise CalibrationError(f"{where}: empty label")
        if (pixel, label) in reads:
            raise CalibrationError(f"{where}: pixel {pixel} label '{label}' appears twice")
        reads[pixel, label] = _number(fields[2], f"{where} volts")
    return reads


# CSV writing

def write_rows(path, columns, rows):
    """Writes through a temporary file in the same folder, so a failed run leaves no partial file."""
    path = Path(path)
    try:
        handle = tempfile.NamedTemporaryFile("w", newline="", dir=path.parent,
                                             prefix=f".{path.name}.", suffix=".part", delete=False)
    except OSError as error:
        raise CalibrationError(f"{path}: cannot write ({error.strerror})") from None
    try:
        with handle:
            writer = csv.writer(handle, lineterminator="\n")
            writer.writerow(columns)
            writer.writerows(rows)
        os.replace(handle.name, path)
    except BaseException:
        os.unlink(handle.name)
        raise


def write_parameters(path, parameters):
    write_rows(path, PARAMETER_COLUMNS,
               [[entry.pixel, repr(entry.v0), repr(entry.k), repr(entry.idark), repr(entry.log_gain),
                 repr(entry.log_offset), repr(entry.integration)]
                for entry in sorted(parameters.values(), key=lambda entry: entry.pixel)])


# Four-measurement extraction

def extract_pixel(measurement, settings):
    pixel = measurement.pixel

    charge_step = settings.i_lo * (settings.long_cycles - settings.short_cycles) * settings.cycle
    k = (measurement.linear_12 - measurement.linear_4) / charge_step
    if k <= 0:
        raise CalibrationError(f"pixel {pixel}: conversion gain {k:.4g} V/C is not positive "
                               "(linear_12 must read above linear_4)")
    v0 = measurement.linear_4 - k * settings.i_lo * settings.short_cycles * settings.cycle
    idark = (measurement.dark - v0) / (k * settings.integration)

    log_gain = (measurement.log_high - measurement.log_low) / math.log10(settings.ratio)
    if log_gain <= 0:
        raise CalibrationError(f"pixel {pixel}: log gain {log_gain * 1e3:.4g} mV/decade is not positive "
                               "(log_high must read above log_low)")
    log_offset = measurement.log_low - log_gain * math.log10(settings.i_lo)

    return PixelParameters(pixel, v0, k, idark, log_gain, log_offset, settings.integration)


def extract(measurements, settings=Settings()):
    settings.check()
    return {pixel: extract_pixel(measurement, settings) for pixel, measurement in sorted(measurements.items())}


# Correction

def correct(parameters, volts):
    """Returns log10 of the photocurrent (A) at which the pixel's response equals volts."""
    low, high = SEARCH_LOW, SEARCH_HIGH
    bottom, top = parameters.response(low), parameters.response(high)
    if not bottom <= volts <= top:
        raise CalibrationError(f"pixel {parameters.pixel}: {volts:.6g} V lies outside the response "
                               f"from 1e{low:.0f} to 1e{high:.0f} A ({bottom:.6g} to {top:.6g} V)")
    while high - low > SEARCH_TOLERANCE:
        middle = 0.5 * (low + high)
        if parameters.response(middle) < volts:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def worst_deviation(table):
    """Largest deviation of a pixel from its label's mean, as (deviation, pixel, label)."""
    if not table:
        raise CalibrationError("no values to compare")
    labels = {}
    for (pixel, label), value in table.items():
        labels.setdefault(label, {})[pixel] = value

    worst = None
    for label in sorted(labels):
        column = labels[label]
        mean = math.fsum(column.values()) / len(column)
        for pixel in sorted(column):
            deviation = column[pixel] - mean
            if worst is None or abs(deviation) > abs(worst[0]):
                worst = (deviation, pixel, label)
    return worst
