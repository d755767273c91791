"""Per-pixel calibration of the caplux column from the four calibration measurements."""

import csv
import math
import os
import tempfile
from dataclasses import dataclass
from pathlib import Path

MEASUREMENTS = ["dark", "linear_4", "linear_12", "log_low", "log_high"]
MEASUREMENT_COLUMNS = ["pixel"] + MEASUREMENTS
FRAME_COLUMNS = ["pixel", "frame"] + MEASUREMENTS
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

# Frames of one measurement must agree within FRAME_SPREAD times the read noise (V rms at out) of
# the median of that pixel's frames. A Gaussian read lies outside it about 2 times in 1e9.
READ_NOISE = (1e-6, 0.01)        # V rms, 1 uV to 10 mV
FRAME_SPREAD = 6.0
SETTINGS = ("frames", "read_noise")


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


def _table(path, headers, settings=False):
    """The settings, header and data rows of a CSV file. Comment lines may lead, then (where
    settings is true) lines of a setting's name and value, then a header from headers."""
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

    found = {}
    while settings and lines and lines[0] and lines[0][0].strip() != "pixel":
        fields = [field.strip() for field in lines.pop(0)]
        where = f"{path}:{comments + len(found) + 1}"
        if fields[0] not in SETTINGS:
            raise CalibrationError(f"{where}: unknown setting '{fields[0]}' (the settings are "
                                   f"{' and '.join(SETTINGS)}, and the header begins with pixel)")
        if len(fields) != 2:
            raise CalibrationError(f"{where}: setting {fields[0]} needs one value, got {len(fields) - 1}")
        if fields[0] in found:
            raise CalibrationError(f"{where}: setting {fields[0]} appears twice")
        found[fields[0]] = (where, fields[1])
    if not lines:
        raise CalibrationError(f"{path}: no header line")
    start = comments + len(found)

    header = [name.strip() for name in lines[0]]
    if header not in headers:
        columns = min(headers, key=lambda each: len(set(each) ^ set(header)))
        missing = [name for name in columns if name not in header]
        extra = [name for name in header if name not in columns]
        detail = "; ".join(part for part in (missing and f"missing {', '.join(missing)}",
                                             extra and f"unexpected {', '.join(extra)}") if part)
        raise CalibrationError(f"{path}: header must be " + " or ".join(f"'{','.join(each)}'" for each in headers)
                               + (f" ({detail})" if detail else ""))

    rows = []
    for number, fields in enumerate(lines[1:], start=start + 2):
        where = f"{path}:{number}"
        if not fields:
            raise CalibrationError(f"{where}: blank line")
        if len(fields) != len(header):
            raise CalibrationError(f"{where}: {len(fields)} fields, expected {len(header)}")
        rows.append((where, [field.strip() for field in fields]))
    if not rows:
        raise CalibrationError(f"{path}: no data rows")
    return found, header, rows


def _rows(path, columns):
    return _table(path, [columns])[2]


def _complete(path, pixels, expected):
    count = len(pixels) if expected is None else expected
    missing = sorted(set(range(count)) - set(pixels))
    extra = sorted(set(pixels) - set(range(count)))
    if missing:
        raise CalibrationError(f"{path}: pixel {missing[0]} missing (expected pixels 0 to {count - 1})")
    if extra:
        raise CalibrationError(f"{path}: pixel {extra[0]} outside 0 to {count - 1}")


@dataclass(frozen=True)
class MeasurementFile:
    frames: int
    read_noise: float         # V rms at out, or None for one frame
    measurements: dict        # pixel: Measurement, the mean of its frames


def _frame_count(where, text):
    if not (text.isascii() and text.isdigit()) or int(text) < 1:
        raise CalibrationError(f"{where}: frames '{text}' is not a whole number of 1 or more")
    return int(text)


def _read_noise(where, text):
    value = _number(text, f"{where} read_noise")
    if not READ_NOISE[0] <= value <= READ_NOISE[1]:
        raise CalibrationError(f"{where}: read_noise {value:.4g} V lies outside {READ_NOISE[0] * 1e6:g} uV to "
                               f"{READ_NOISE[1] * 1e3:g} mV (rms at out, in volts)")
    return value


def _median(values):
    ordered = sorted(values)
    middle = len(ordered) // 2
    return ordered[middle] if len(ordered) % 2 else 0.5 * (ordered[middle - 1] + ordered[middle])


def read_measurement_file(path, pixels=None):
    """A measurement file with one frame of each measurement, or frames of each stated in the file,
    every frame checked against the median of its pixel's frames and the frames then averaged."""
    settings, header, rows = _table(path, [MEASUREMENT_COLUMNS, FRAME_COLUMNS], settings=True)
    framed = header == FRAME_COLUMNS
    if not framed and settings:
        raise CalibrationError(f"{path}: settings before the header ({', '.join(settings)}) need the frame column "
                               f"(header '{','.join(FRAME_COLUMNS)}')")
    if framed and "frames" not in settings:
        raise CalibrationError(f"{path}: a file with a frame column must state its frames (a line 'frames,N' "
                               "before the header)")
    count = _frame_count(*settings["frames"]) if framed else 1
    noise = _read_noise(*settings["read_noise"]) if "read_noise" in settings else None
    if count > 1 and noise is None:
        raise CalibrationError(f"{path}: {count} frames need the read noise against which they are judged "
                               "(a line 'read_noise,VOLTS' before the header)")

    frames = {}
    for where, fields in rows:
        pixel = _pixel(fields[0], where)
        frame = 0
        if framed:
            try:
                frame = int(fields[1])
            except ValueError:
                raise CalibrationError(f"{where}: frame '{fields[1]}' is not an integer") from None
            if not 0 <= frame < count:
                raise CalibrationError(f"{where}: pixel {pixel} frame {frame} lies outside 0 to {count - 1} "
                                       f"(the file states frames,{count})")
        entry = frames.setdefault(pixel, {})
        if frame in entry:
            raise CalibrationError(f"{where}: pixel {pixel} " + (f"frame {frame} " if framed else "") + "appears twice")
        entry[frame] = [_volts(field, f"{where} {name}") for name, field in zip(MEASUREMENTS, fields[-5:])]
    _complete(path, frames, pixels)

    measurements = {}
    for pixel in sorted(frames):
        missing = sorted(set(range(count)) - set(frames[pixel]))
        if missing:
            raise CalibrationError(f"{path}: pixel {pixel} has {len(frames[pixel])} of its {count} frames "
                                   f"(frame {missing[0]} missing)")
        means = []
        for index, name in enumerate(MEASUREMENTS):
            values = [frames[pixel][frame][index] for frame in range(count)]
            if count > 1:
                median = _median(values)
                worst = max(range(count), key=lambda frame: abs(values[frame] - median))
                if abs(values[worst] - median) > FRAME_SPREAD * noise:
                    raise CalibrationError(
                        f"{path}: pixel {pixel} {name}: frame {worst} reads {1e3 * (values[worst] - median):+.3f} mV "
                        f"from the median of the pixel's {count} frames, more than {FRAME_SPREAD:g} times the "
                        f"read noise of {1e3 * noise:.3g} mV")
            means.append(math.fsum(values) / count)
        measurements[pixel] = Measurement(pixel, *means)
    return MeasurementFile(count, noise, measurements)


def read_measurements(path, pixels=None):
    return read_measurement_file(path, pixels).measurements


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
