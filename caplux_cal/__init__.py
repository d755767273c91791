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

# A read at or below a pixel's dark level (or its response at FLOOR, where that is higher) reads
# as FLOOR (log10 A), far below the 1 pA that the column resolves. A read more than DARK_MARGIN
# below the dark level can't be a read of that pixel.
FLOOR = SEARCH_LOW
DARK_MARGIN = 0.2

# Plausible values for a caplux column. The linear reads carry the charge that the injection
# switch leaves on pd when it opens, and the charge that the follower's source returns to pd
# when a row reset unselected is selected (3 to 7 fC in all), so the dark current that the
# extraction finds is the true one less that charge over the integration, and it sits below zero
# where the true dark current is small.
VOLTS = (0.0, 3.6)
CONVERSION_GAIN = (1e12, 1e14)   # V/C, 1 to 100 mV/fC
LOG_GAIN = (0.02, 0.15)          # V/decade
DARK_CHARGE = (-10e-15, 50e-15)  # C over the integration, -10 to 50 pA at 1 ms
COLUMN_SPREAD = 0.25             # a pixel's gains against the column median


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

    def dark_level(self):
        return self.v0 + self.k * self.integration * self.idark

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


def _volts(text, where):
    value = _number(text, where)
    if not VOLTS[0] <= value <= VOLTS[1]:
        raise CalibrationError(f"{where}: {value:.6g} V lies outside {VOLTS[0]:g} to {VOLTS[1]:g} V "
                               "(the column's output in volts)")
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

    # comment lines may lead, such as the line that names the command that wrote a file
    raw = text.rstrip("\r\n").splitlines()
    comments = 0
    while comments < len(raw) and raw[comments].startswith("#"):
        comments += 1
    if comments == len(raw):
        raise CalibrationError(f"{path}: no header line")
    lines = list(csv.reader(raw[comments:]))
    header = [name.strip() for name in lines[0]]
    if header != columns:
        missing = [name for name in columns if name not in header]
        extra = [name for name in header if name not in columns]
        detail = "; ".join(part for part in (missing and f"missing {', '.join(missing)}",
                                             extra and f"unexpected {', '.join(extra)}") if part)
        raise CalibrationError(f"{path}: header must be '{','.join(columns)}'"
                               + (f" ({detail})" if detail else ""))

    rows = []
    for number, fields in enumerate(lines[1:], start=comments + 2):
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
        values = [_volts(field, f"{where} {name}") for name, field in zip(MEASUREMENT_COLUMNS[1:], fields[1:])]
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
        if entry.integration <= 0:
            raise CalibrationError(f"{where}: pixel {pixel} has integration {entry.integration}, must be positive")
        parameters[pixel] = entry
    _complete(path, parameters, None)
    try:
        check_column(parameters)
    except CalibrationError as error:
        raise CalibrationError(f"{path}: {error}") from None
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
        reads[pixel, label] = _volts(fields[2], f"{where} volts")
    return reads


# CSV writing

def write_rows(path, columns, rows, comment=None):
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
            if comment:
                handle.write(f"# {comment}\n")
            writer.writerow(columns)
            writer.writerows(rows)
        os.replace(handle.name, path)
    except BaseException:
        os.unlink(handle.name)
        raise


def write_parameters(path, parameters, comment=None):
    write_rows(path, PARAMETER_COLUMNS,
               [[entry.pixel, repr(entry.v0), repr(entry.k), repr(entry.idark), repr(entry.log_gain),
                 repr(entry.log_offset), repr(entry.integration)]
                for entry in sorted(parameters.values(), key=lambda entry: entry.pixel)], comment)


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


def check_pixel(entry):
    """Refuses a pixel whose parameters no caplux column could give."""
    pixel = entry.pixel
    if not CONVERSION_GAIN[0] <= entry.k <= CONVERSION_GAIN[1]:
        raise CalibrationError(f"pixel {pixel}: conversion gain {entry.k * 1e-12:.4g} mV/fC lies outside "
                               f"{CONVERSION_GAIN[0] * 1e-12:g} to {CONVERSION_GAIN[1] * 1e-12:g} mV/fC")
    if not LOG_GAIN[0] <= entry.log_gain <= LOG_GAIN[1]:
        raise CalibrationError(f"pixel {pixel}: log gain {entry.log_gain * 1e3:.4g} mV/decade lies outside "
                               f"{LOG_GAIN[0] * 1e3:g} to {LOG_GAIN[1] * 1e3:g} mV/decade")
    charge = entry.idark * entry.integration
    if not DARK_CHARGE[0] <= charge <= DARK_CHARGE[1]:
        low, high = (bound / entry.integration for bound in DARK_CHARGE)
        raise CalibrationError(f"pixel {pixel}: dark current {entry.idark * 1e12:.4g} pA lies outside "
                               f"{low * 1e12:g} to {high * 1e12:g} pA for this integration "
                               "(the dark frame must be taken in the dark)")
    for name in ("v0", "log_offset"):
        if not math.isfinite(getattr(entry, name)):
            raise CalibrationError(f"pixel {pixel}: {name} is not finite")
    dark = entry.dark_level()
    if not VOLTS[0] <= dark <= VOLTS[1]:
        raise CalibrationError(f"pixel {pixel}: dark level {dark:.6g} V lies outside {VOLTS[0]:g} to {VOLTS[1]:g} V")


def check_column(parameters):
    """Every pixel on its own, then its gains against the column median."""
    for entry in parameters.values():
        check_pixel(entry)
    for name, label, scale, unit in (("k", "conversion gain", 1e-12, "mV/fC"),
                                     ("log_gain", "log gain", 1e3, "mV/decade")):
        values = sorted(getattr(entry, name) for entry in parameters.values())
        middle = len(values) // 2
        median = values[middle] if len(values) % 2 else 0.5 * (values[middle - 1] + values[middle])
        for pixel in sorted(parameters):
            value = getattr(parameters[pixel], name)
            if abs(value / median - 1) > COLUMN_SPREAD:
                raise CalibrationError(f"pixel {pixel}: {label} {value * scale:.4g} {unit} is more than "
                                       f"{COLUMN_SPREAD:.0%} from the column median {median * scale:.4g} {unit}")


def extract(measurements, settings=Settings()):
    settings.check()
    parameters = {pixel: extract_pixel(measurement, settings) for pixel, measurement in sorted(measurements.items())}
    check_column(parameters)
    return parameters


# Correction

def correct(parameters, volts):
    """Returns log10 of the photocurrent (A) at which the pixel's response equals volts, or FLOOR
    for a read at or below the pixel's dark level."""
    low, high = SEARCH_LOW, SEARCH_HIGH
    bottom, top = parameters.response(low), parameters.response(high)
    dark = parameters.dark_level()
    if volts < dark - DARK_MARGIN or volts > top:
        raise CalibrationError(f"pixel {parameters.pixel}: {volts:.6g} V lies outside the response, "
                               f"from {DARK_MARGIN:g} V below its dark level ({dark:.6g} V) to {top:.6g} V "
                               f"at 1e{high:.0f} A")
    if volts <= max(bottom, dark):
        return FLOOR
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
