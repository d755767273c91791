#!/usr/bin/env python3
"""caplux model bench: the column on transistors, the real-number model fitted to it, and the calibration."""

import csv
import math
import os
import subprocess
import sys
import zlib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT))

import make_rig  # noqa: E402
import noise  # noqa: E402
import caplux_cal  # noqa: E402
from measure import MeasureError  # noqa: E402

ROWS = range(16)
CYCLE = make_rig.CYCLE_US
DELAY = make_rig.DELAY_US
EDGE = make_rig.EDGE_US
NANO = 1e-9

# Slots: (sequencer mode, (read start, end of the injection), length in cycles). Every line moves at
# the sequencer's own cycle inside a slot, and a slot ends a cycle after its row is deselected
# rather than at cycle 126. The log slots keep the sequencer's 40 us injection: at ss_cold the cal
# line, which MCAL holds near the edge of saturation, takes longer to settle than pd itself, and
# an injection of 5 us read up to 8 mV low at 31.6 nA.
SLOTS = {
    "read": ("image", (0, 0), 28),
    "linear_4": ("linear_4", (20, 8), 48),
    "linear_12": ("linear_12", (20, 16), 48),
    "log_low": ("log_low", (84, 95), 112),
    "log_high": ("log_high", (84, 95), 112),
}

READ_SLOT = SLOTS["read"][2] * CYCLE
READ_CURRENTS = (1e-9, 3.16e-9, 10e-9, 31.6e-9, 100e-9)
CHARACTERISATION_CURRENTS = (1.78e-9, 56.2e-9)
STEP_CURRENT = 10e-9
CHECK_ROW = 15
LEAST_WAIT = 40.0  # us from a release to the end of the next SHS of the same row, whatever the current
WAIT_MARGIN = 1.2
WAIT_SLACK = 2.0   # us
SIZING_CURRENTS = (STEP_CURRENT, 100e-9)
RATIO_RANGE = (5.0, 20.0)

# The calibration takes FRAMES frames of each measurement; the first N of them are averaged for
# each N of FRAME_COUNTS, and CALIBRATION_FRAMES is the one that the datasheet recommends and the
# rows judge. The reads that the calibration corrects are one frame each, as an image's are.
FRAMES = 16
FRAME_COUNTS = (1, 2, 4, 8, 16)
CALIBRATION_FRAMES = 8
LABELS = caplux_cal.MEASUREMENTS + [f"read_{index}" for index in range(len(READ_CURRENTS))]


@dataclass(frozen=True)
class Waits:
    """The column's own C at pd and log levels, from the sizing run: the largest C, the largest fall
    from the kicked reset level to the log level at 10 nA, and the largest n phi_t of any pixel."""
    capacitance: float  # F
    span: float         # V
    nphit: float        # V

    def settle(self, current):
        """Least time (us) from a release to the end of SHS for a read at the log level: the linear
        discharge to the log level and four time constants C n phi_t / I, with a margin."""
        span = self.span + self.nphit * math.log(current / SIZING_CURRENTS[0])
        return WAIT_MARGIN * self.capacitance * (span + 4 * self.nphit) / current * 1e6 + WAIT_SLACK


@dataclass
class Schedule:
    """Every logic line, light and probe of one transistor run, in us."""
    lines: dict = field(default_factory=dict)
    lights: dict = field(default_factory=dict)
    probes: list = field(default_factory=list)
    slots: list = field(default_factory=list)
    busy_until: float = 0.0
    releases: dict = field(default_factory=dict)

    def __post_init__(self):
        for row in ROWS:
            self.lines[f"rst_n{row}"] = [(0.0, 0)]
            self.lines[f"sel_n{row}"] = [(0.0, 1)]
            self.lines[f"cal_en{row}"] = [(0.0, 0)]
            self.lights[row] = [(0.0, 0.0)]
        for name, level in (("park_n", 0), ("shs", 0), ("shr", 0), ("cal_pre", 1), ("cal_lo", 1), ("cal_hi", 0)):
            self.lines[name] = [(0.0, level)]

    def set(self, name, time, level):
        wave = self.lines[name]
        if time < wave[-1][0]:
            raise ValueError(f"{name}: an edge at {time} us comes before one at {wave[-1][0]} us")
        if level != wave[-1][1]:
            wave.append((time, level))

    def light(self, row, time, amps):
        wave = self.lights[row]
        if time < wave[-1][0]:
            raise ValueError(f"light {row}: a change at {time} us comes before one at {wave[-1][0]} us")
        if amps != wave[-1][1]:
            wave.append((time, amps))

    def probe(self, label, node, time):
        self.probes.append((label, node, time))

    def slot(self, row, kind, start, label):
        """One row's slot from its first clock edge; returns the release of its reset (us)."""
        mode, timing, length = SLOTS[kind]
        if start < self.busy_until - 1e-9:
            raise ValueError(f"{label}: the slot at {start} us overlaps one that ends at {self.busy_until} us")
        for cycle in range(length):
            time = start + cycle * CYCLE + DELAY
            for name, level in make_rig.slot_lines(mode, cycle, timing).items():
                self.set(f"{name}{row}" if name in ("rst_n", "sel_n", "cal_en") else name, time, level)
        end = start + length * CYCLE
        for name, level in make_rig.IDLE.items():
            self.set(f"{name}{row}" if name in ("rst_n", "sel_n", "cal_en") else name, end + DELAY, level)

        read = timing[0]
        self.probe(f"{label}/pd_signal", f"pd{row}", start + (read + 10) * CYCLE + DELAY - 0.01)
        self.probe(f"{label}/pd_reset", f"pd{row}", start + (read + 21) * CYCLE + DELAY - 0.01)
        self.probe(f"{label}/out", "out", end + DELAY - 0.05)
        self.slots.append((row, kind, start, label))
        self.busy_until = end
        release = start + (read + 26) * CYCLE + DELAY
        self.releases[row] = release
        return release

    @property
    def end(self):
        return self.busy_until + 2.0


def sizing_schedule():
    """A short run that gives the waits: every row released in the dark for the kick, then under
    10 nA for C from the linear discharge, held there to its log level, then at 100 nA."""
    plan = Schedule()
    for row in ROWS:
        plan.set(f"rst_n{row}", 10.0, 1)
        plan.probe(f"kick/{row}", f"pd{row}", 12.0)
        plan.set(f"rst_n{row}", 14.0, 0)
        plan.light(row, 14.0, SIZING_CURRENTS[0])
        plan.set(f"rst_n{row}", 20.0, 1)
        plan.probe(f"step_early/{row}", f"pd{row}", 20.5)
        plan.probe(f"step_late/{row}", f"pd{row}", 22.5)
        plan.probe(f"log_early/{row}", f"pd{row}", 50.0)
        plan.probe(f"log_0/{row}", f"pd{row}", 60.0)
        plan.light(row, 60.0, SIZING_CURRENTS[1])
        plan.probe(f"log_1/{row}", f"pd{row}", 66.0)

    # the calibration source through the check row in the dark, as in the characterisation
    plan.light(CHECK_ROW, 67.0, 0.0)
    plan.busy_until = inject_source(plan, 67.0)
    return plan


def inject_source(plan, start):
    """ilo for 20 us, then ihi for 10 us, into the dark check row's released pd, each probed at its
    end; returns the end (us)."""
    plan.set(f"cal_en{CHECK_ROW}", start, 1)
    plan.set("cal_pre", start + 0.5, 0)
    plan.probe("source_low", f"pd{CHECK_ROW}", start + 20.0)
    plan.set("cal_lo", start + 20.0, 0)
    plan.set("cal_hi", start + 20.0, 1)
    plan.probe("source_high", f"pd{CHECK_ROW}", start + 30.0)
    return start + 30.0


def source_ratio(levels):
    """ihi over ilo from the sizing run: the check row's pd under each current, taken back to
    current through its log load, whose slope comes from its levels at 10 nA and 100 nA."""
    first, second = levels[f"log_0/{CHECK_ROW}"], levels[f"log_1/{CHECK_ROW}"]
    nphit = (first - second) / math.log(SIZING_CURRENTS[1] / SIZING_CURRENTS[0])
    if nphit <= 0:
        raise ValueError(f"sizing: pixel {CHECK_ROW}: pd did not fall from {SIZING_CURRENTS[0]:.3g} A "
                         f"to {SIZING_CURRENTS[1]:.3g} A")
    return math.exp((levels["source_low"] - levels["source_high"]) / nphit)


def size_waits(levels, vdd):
    """The waits from the sizing run's probes, for the slowest pixel of the column."""
    capacitance = span = nphit = 0.0
    for row in ROWS:
        drop = levels[f"step_early/{row}"] - levels[f"step_late/{row}"]
        if drop <= 0:
            raise ValueError(f"sizing: pixel {row}: pd did not fall under {SIZING_CURRENTS[0]:.3g} A")
        first, second = levels[f"log_0/{row}"], levels[f"log_1/{row}"]
        if abs(levels[f"log_early/{row}"] - first) > 0.002:
            raise ValueError(f"sizing: pixel {row}: pd moved by more than 2 mV in the last 10 us at "
                             f"{SIZING_CURRENTS[0]:.3g} A, so it had not reached its log level")
        if second >= first:
            raise ValueError(f"sizing: pixel {row}: pd did not fall from {SIZING_CURRENTS[0]:.3g} A "
                             f"to {SIZING_CURRENTS[1]:.3g} A")
        capacitance = max(capacitance, SIZING_CURRENTS[0] * 2e-6 / drop)
        span = max(span, levels[f"kick/{row}"] - first)
        nphit = max(nphit, (first - second) / math.log(SIZING_CURRENTS[1] / SIZING_CURRENTS[0]))
    if not 5e-15 < capacitance < 1e-12:
        raise ValueError(f"sizing: C at pd of {capacitance * 1e15:.4g} fF is not a pixel's")
    if not 0 < span < vdd:
        raise ValueError(f"sizing: a fall of {span:.4g} V to the log level is not a pixel's")
    return Waits(capacitance, span, nphit)


def build_schedule(waits):
    """The whole transistor run: block characterisation, then the four calibration measurements and
    the reads, each row in shortened slots with the sequencer's timing inside the slot, and every
    read's wait from the sizing run."""
    plan = Schedule()
    rows = list(ROWS)

    def least_start(row, current):
        """The earliest slot start whose SHS ends a settling time after the row's last release."""
        return plan.releases[row] - DELAY + max(waits.settle(current), LEAST_WAIT) - 5.0

    # every row reset together, released in the dark: the reset kick
    for row in rows:
        plan.set(f"rst_n{row}", 10.0, 1)
        plan.probe(f"kick/{row}", f"pd{row}", 12.0)

    # reset again under 10 nA and released: C from the linear discharge
    for row in rows:
        plan.set(f"rst_n{row}", 14.0, 0)
        plan.light(row, 14.0, STEP_CURRENT)
        plan.set(f"rst_n{row}", 20.0, 1)
        plan.probe(f"step_early/{row}", f"pd{row}", 20.5)
        plan.probe(f"step_late/{row}", f"pd{row}", 22.5)
        plan.releases[row] = 20.0

    # calibration source through row 0 in the dark: ilo, then ihi, each held into a released pd
    for row in rows:
        plan.light(row, 24.0, 0.0 if row == CHECK_ROW else CHARACTERISATION_CURRENTS[0])
    inject_source(plan, 24.0)
    plan.set(f"cal_en{CHECK_ROW}", 54.0, 0)
    plan.set("cal_pre", 54.0, 1)
    plan.set("cal_hi", 54.0, 0)
    plan.set("cal_lo", 54.0, 1)
    plan.light(CHECK_ROW, 54.0, CHARACTERISATION_CURRENTS[0])
    plan.busy_until = 64.0

    # characterisation reads at two currents between the read currents
    for index, current in enumerate(CHARACTERISATION_CURRENTS):
        following = CHARACTERISATION_CURRENTS[index + 1] if index + 1 < len(CHARACTERISATION_CURRENTS) else 0.0
        for row in rows:
            start = max(plan.busy_until, least_start(row, current))
            release = plan.slot(row, "read", start, f"characterise_{index}/{row}")
            plan.light(row, release + 0.01, following)

    # Log calibration slots, no light. In a frame the current select changes with row 0's slot and
    # the line has the whole 40 us injection to follow it; here MPRE gets 20 us to move the line to
    # the new current's level before row 0's shortened slot.
    for kind, select in (("log_low", ("cal_lo", "cal_hi")), ("log_high", ("cal_hi", "cal_lo"))):
        plan.set(select[0], plan.busy_until + 0.2, 1)
        plan.set(select[1], plan.busy_until + 0.2, 0)
        slot_length = SLOTS[kind][2] * CYCLE
        start = plan.busy_until + 20.0
        for row in rows:
            release = plan.slot(row, kind, start + slot_length * row, f"{kind}/{row}")
            plan.light(row, release + 0.01, READ_CURRENTS[0] if kind == "log_high" else 0.0)
    plan.set("cal_hi", plan.busy_until + 0.2, 0)
    plan.set("cal_lo", plan.busy_until + 0.2, 1)

    # Reads at five currents. The check row, last in the log high slots, is read first at 1 nA after
    # the shortest integration that a read is given, then once more after a full frame at 1 nA.
    others = [row for row in rows if row != CHECK_ROW]
    queue = [(CHECK_ROW, 0)] + [(row, index) for index in range(len(READ_CURRENTS)) for row in others
                                if row != CHECK_ROW]
    queue += [(CHECK_ROW, index) for index in range(1, len(READ_CURRENTS))]
    check_start = None
    checked = False
    start = plan.busy_until + 1.0
    for row, index in queue:
        current = READ_CURRENTS[index]
        start = max(start, least_start(row, current))
        if check_start is not None and not checked and start + READ_SLOT > check_start:
            release = plan.slot(CHECK_ROW, "read", check_start, f"check/{CHECK_ROW}")
            plan.light(CHECK_ROW, release + 0.01, READ_CURRENTS[1])
            checked = True
            start = max(plan.busy_until, least_start(row, current))
        release = plan.slot(row, "read", start, f"read_{index}/{row}")
        if row == CHECK_ROW and index == 0:
            check_start = start + 1008.0
        else:
            following = READ_CURRENTS[index + 1] if index + 1 < len(READ_CURRENTS) else 0.0
            plan.light(row, release + 0.01, following)
        start = plan.busy_until
    if not checked:
        raise ValueError("the full-frame check read found no place in the schedule")

    # linear injections and the dark frame: each linear 4 slot starts a full integration in the
    # dark, read exactly 2000 cycles later, followed at once by the row's linear 12 slot
    pitch = READ_SLOT + SLOTS["linear_12"][2] * CYCLE
    start = plan.busy_until + 1.0
    for row in rows:
        plan.slot(row, "linear_4", start + pitch * row, f"linear_4/{row}")
    for row in rows:
        first = start + pitch * row
        plan.probe(f"droop_early/{row}", f"pd{row}", first + 23.45 + 100.0)
        plan.probe(f"droop_late/{row}", f"pd{row}", first + 23.45 + 900.0)
        dark = first + 1018.0
        plan.slot(row, "read", dark, f"dark/{row}")
        plan.slot(row, "linear_12", dark + READ_SLOT, f"linear_12/{row}")
    return plan


# transistor run

def pwl(points, scale):
    """A PWL source body from (time in us, level) steps with EDGE-long ramps."""
    words = [f"0 {scale(points[0][1])}"]
    for (time, level), (_, before) in zip(points[1:], points):
        words.append(f"{time:.3f}u {scale(before)} {time + EDGE:.3f}u {scale(level)}")
    return words


def deck(plan, header, netlist, title, waves):
    """The ngspice deck of one transistor run."""
    rig = make_rig.column(root=ROOT, netlist=False)

    body = [f"caplux model bench: {title}", "",
            f".include {header}", f".include {netlist}", "", rig, "", "* logic inputs, shortened slots"]
    for name, wave in plan.lines.items():
        body.append(make_rig.wrap(pwl(wave, lambda level: f"{{vddl*{level}}}"), f"vline_{name} line_{name} 0 pwl"))
        body.append(f"rline_{name} line_{name} ls_{name} 1k")
    body += ["", "* light"]
    for row, wave in plan.lights.items():
        ramps = [f"0 {wave[0][1]:.6g}"]
        for (time, amps), (_, before) in zip(wave[1:], wave):
            ramps.append(f"{time:.3f}u {before:.6g} {time + 0.01:.3f}u {amps:.6g}")
        body.append(make_rig.wrap(ramps, f"ipd{row} pd{row} 0 pwl"))
    nodes = " ".join(["v(out)"] + [f"v(pd{row})" for row in ROWS])
    # KLU takes about a quarter off each step of the extracted column. No d_cosim runs here, so
    # the step may grow to 2 us while every pixel integrates.
    body += ["", ".control", "set num_threads=1", "option klu", f"save {nodes}",
             f"tran 10n {plan.end:.3f}u 0 2u",
             "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
             f"wrdata {waves} {nodes}", "rusage time", ".endc", "", ".end", ""]
    return "\n".join(body)


def read_waves(path):
    """Time and node columns of ngspice's wrdata file."""
    with open(path) as handle:
        names = handle.readline().split()
        if not names or names[0] != "time":
            raise ValueError(f"{path}: no header line")
        columns = {name: [] for name in names}
        for number, line in enumerate(handle, 2):
            words = line.split()
            if len(words) != len(names):
                raise ValueError(f"{path}:{number}: {len(words)} fields, {len(names)} expected")
            for name, word in zip(names, words):
                columns[name].append(float(word))
    if len(columns["time"]) < 2:
        raise ValueError(f"{path}: no simulated points")
    return columns


def at(columns, node, time_us):
    """A node's level at a time, linear between the simulated points."""
    times, values = columns["time"], columns[f"v({node})"]
    time = time_us * 1e-6
    if not times[0] <= time <= times[-1]:
        raise ValueError(f"v({node}) at {time_us} us lies outside the run")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= time:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    share = (time - times[low]) / span if span > 0 else 0.0
    return values[low] + share * (values[high] - values[low])


def probe_levels(plan, columns):
    return {label: at(columns, node, time) for label, node, time in plan.probes}


# fit

PARAMETERS = ("capacitance", "dark", "nphit", "vlog", "kick", "ron", "gain", "offset")


def fit(levels, vdd):
    """Per-pixel model parameters from the characterisation probes alone, and the source currents."""
    # The reset level sits a little under vdd whatever the light, and only its fall with the light
    # is MRST's; the rest goes into the readout offset. A pixel's own fall is a difference of two
    # probes a few hundred uV apart, so every pixel takes the column's median.
    falls = sorted((levels[f"characterise_0/{row}/pd_reset"] - levels[f"characterise_1/{row}/pd_reset"])
                   / (CHARACTERISATION_CURRENTS[1] - CHARACTERISATION_CURRENTS[0]) for row in ROWS)
    ron = max(0.0, 0.5 * (falls[7] + falls[8]))

    pixels = {}
    for row in ROWS:
        kick = levels[f"kick/{row}"] - vdd
        drop = levels[f"step_early/{row}"] - levels[f"step_late/{row}"]
        if drop <= 0:
            raise ValueError(f"pixel {row}: pd did not fall in the 10 nA step")
        capacitance = STEP_CURRENT * 2e-6 / drop
        droop = levels[f"droop_early/{row}"] - levels[f"droop_late/{row}"]
        dark = droop * capacitance / 800e-6

        # log load from the two characterisation reads, each with the dark current on pd
        first, second = (CHARACTERISATION_CURRENTS[index] + max(dark, 0.0) for index in (0, 1))
        level_first = levels[f"characterise_0/{row}/pd_signal"]
        level_second = levels[f"characterise_1/{row}/pd_signal"]
        nphit = (level_first - level_second) / math.log(second / first)
        if nphit <= 0:
            raise ValueError(f"pixel {row}: pd did not fall from {first:.3g} A to {second:.3g} A")
        vlog = level_first + nphit * math.log(first / NANO)

        # readout chain from the same two reads, against the model's own reset level
        swing_first = vdd - ron * first - level_first
        swing_second = vdd - ron * second - level_second
        out_first = levels[f"characterise_0/{row}/out"]
        out_second = levels[f"characterise_1/{row}/out"]
        gain = (out_second - out_first) / (swing_second - swing_first)
        offset = out_first - gain * swing_first

        pixels[row] = dict(capacitance=capacitance, dark=dark, nphit=nphit, vlog=vlog, kick=kick,
                           ron=ron, gain=gain, offset=offset)

    # the source through the check row's log load, in the dark
    reference = pixels[CHECK_ROW]
    def through(level):
        return NANO * math.exp((reference["vlog"] - level) / reference["nphit"]) - max(reference["dark"], 0.0)
    source = (through(levels["source_low"]), through(levels["source_high"]))
    return pixels, source


def write_parameters(path, pixels, source, vdd):
    lines = [f"supply {vdd:.9g}", f"source {source[0]:.9e} {source[1]:.9e}"]
    for row, values in pixels.items():
        # the model takes no negative leakage; a droop below the simulator's accuracy reads as none
        model = dict(values, dark=max(values["dark"], 0.0))
        lines.append(f"pixel {row} " + " ".join(f"{model[name]:.9e}" for name in PARAMETERS))
    Path(path).write_text("\n".join(lines) + "\n")


def split_line(name):
    """A logic line's name and row, as the model's stimulus names them (rst_n12 -> rst_n 12)."""
    base = name.rstrip("0123456789")
    return base, int(name[len(base):] or 0)


def write_events(path, plan):
    """The transistor run's stimulus as model events, in time order; samples name their probe."""
    initial, events = [], []
    for name, wave in plan.lines.items():
        base, index = split_line(name)
        initial.append(f"{base} {index} {wave[0][1]}")
        for time, level in wave[1:]:
            events.append((time, 0, f"{base} {index} {level}"))
    for row, wave in plan.lights.items():
        initial.append(f"light {row} {wave[0][1]:.9e}")
        for time, amps in wave[1:]:
            events.append((time, 0, f"light {row} {amps:.9e}"))
    for number, (label, node, time) in enumerate(plan.probes):
        row = -1 if node == "out" else int(node[2:])
        events.append((time, 1, f"sample {row} {number}"))
    events.sort(key=lambda event: (event[0], event[1]))
    lines = [f"0 {entry}" for entry in initial]
    lines += [f"{time * 1000:.3f} {entry}" for time, _, entry in events]
    Path(path).write_text("\n".join(lines) + "\n")


# model runs

def icarus(folder, top, sources, arguments):
    folder = Path(folder).resolve()
    binary = folder / f"{top}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(ROOT / "model"), "-s", top,
                               "-o", str(binary)] + [str(source) for source in sources],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise RuntimeError(f"iverilog {top}: {compiled.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(binary)] + arguments, capture_output=True, text=True, cwd=folder)
    Path(folder, f"{top}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "FATAL" in run.stdout + run.stderr:
        raise RuntimeError(f"vvp {top} failed: {(run.stdout + run.stderr).strip()[-400:]}")
    return run.stdout


MODEL = [ROOT / "model" / name for name in
         ("caplux_pixel.sv", "caplux_calibration_source.sv", "caplux_readout.sv", "caplux_column.sv")]


def model_samples(text, count):
    values = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == "sample":
            if len(words) != 3:
                raise ValueError(f"garbled model sample: {line!r}")
            values[int(words[1])] = float(words[2])
    if sorted(values) != list(range(count)):
        raise ValueError(f"the model gave {len(values)} of {count} samples")
    return values


def calibration_reads(text, frames=FRAMES):
    """The calibration run's reads by (label, frame, row), frames of each measurement and one of each
    read, and each pixel's true slope and transition."""
    reads, slopes, transitions = {}, {}, {}
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "read":
            if len(words) != 5:
                raise ValueError(f"garbled model read: {line!r}")
            key = (words[1], int(words[2]), int(words[3]))
            if key in reads:
                raise ValueError(f"model read {key} twice")
            reads[key] = float(words[4])
        elif words[0] == "pixel":
            if len(words) != 6 or words[2] != "slope" or words[4] != "transition":
                raise ValueError(f"garbled model pixel line: {line!r}")
            slopes[int(words[1])] = float(words[3])
            transitions[int(words[1])] = float(words[5])
    for value in list(reads.values()) + list(slopes.values()) + list(transitions.values()):
        if not math.isfinite(value):
            raise ValueError("the model gave a value that is not finite")
    expected = {(label, frame, row) for label in LABELS for row in ROWS
                for frame in range(frames if label in caplux_cal.MEASUREMENTS else 1)}
    missing, extra = sorted(expected - set(reads)), sorted(set(reads) - expected)
    if missing or extra or sorted(slopes) != list(ROWS) or sorted(transitions) != list(ROWS):
        raise ValueError(f"the model's calibration run lacks {missing[:3]}, has {extra[:3]} too many, "
                         "or lacks a pixel's slope")
    return reads, slopes, transitions


def noisy_frames(reads, read_noise, seed, frames=FRAMES):
    """Frames of the transistors' silent reads, keyed by (label, row): frames of each measurement and one
    of each read, every one with its own draw of read noise (V rms)."""
    found = {}
    for (label, row), volts in reads.items():
        position = LABELS.index(label)
        for frame in range(frames if label in caplux_cal.MEASUREMENTS else 1):
            found[label, frame, row] = volts + read_noise * noise.gaussian(seed, row, position * frames + frame)
    return found


def noise_seeds(corner, sample):
    """Fixed seeds of the read noise, one for the model's reads and one for the transistors'."""
    return {role: zlib.crc32(f"{corner} {sample} {role}".encode()) for role in ("model", "transistors")}


# calibration of the model

def calibrate(reads, slopes, folder, name="calibrated", frames=1, read_noise=None):
    """The library's four-measurement extraction and correction on one set of reads, from the first
    frames frames of each measurement (keyed by label, frame and row). Deviations from the column mean
    are taken back to volts with the column's mean measured log gain and turned into decades with the
    true mean slope, so a calibration gain that is wrong for every pixel alike can't shrink them; such
    a gain is judged on its own against the true slope. The mean, not each pixel's own gain, because a
    pixel whose gain reads low would shrink its own deviation. Returns the worst deviation (inf when
    the library refuses the measurements, with its reason) and the gain error."""
    settings = caplux_cal.Settings()
    averaged = {(label, row): math.fsum(reads[label, frame, row] for frame in range(frames)) / frames
                for label in caplux_cal.MEASUREMENTS for row in ROWS}
    true_slope = sum(slopes.values()) / len(slopes)
    measured_slope = sum(averaged["log_high", row] - averaged["log_low", row] for row in ROWS) / (
        len(ROWS) * math.log10(settings.ratio))
    gain_error = measured_slope / true_slope - 1.0

    table = Path(folder) / f"{name}_measurements.csv"
    with open(table, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["frames", frames])
        if read_noise is not None:
            writer.writerow(["read_noise", f"{read_noise:.4e}"])
        writer.writerow(caplux_cal.FRAME_COLUMNS)
        for row in ROWS:
            for frame in range(frames):
                writer.writerow([row, frame] + [f"{reads[label, frame, row]:.9e}" for label in caplux_cal.MEASUREMENTS])
    try:
        parameters = caplux_cal.extract(caplux_cal.read_measurements(table), settings)
        corrected = {(row, index): caplux_cal.correct(parameters[row], reads[f"read_{index}", 0, row])
                     for index in range(len(READ_CURRENTS)) for row in ROWS}
    except caplux_cal.CalibrationError as error:
        return math.inf, gain_error, f"the calibration refused the measurements: {error}"

    column_gain = math.fsum(parameters[row].log_gain for row in ROWS) / len(ROWS)
    worst = 0.0
    with open(Path(folder) / f"{name}.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["pixel", "current", "log10_amps", "deviation_dec"])
        for index, current in enumerate(READ_CURRENTS):
            mean = sum(corrected[(row, index)] for row in ROWS) / len(ROWS)
            for row in ROWS:
                deviation = (corrected[(row, index)] - mean) * column_gain / true_slope
                worst = max(worst, abs(deviation))
                writer.writerow([row, f"{current:.4g}", f"{corrected[(row, index)]:.6f}", f"{deviation:.6f}"])
    if abs(gain_error) > 0.1:
        return math.inf, gain_error, (f"the mean measured log gain is {100 * gain_error:+.1f}% from the true "
                                      "slope, so no calibrated deviation can be trusted")
    return worst, gain_error, ""


def calibrate_frames(reads, slopes, folder, name, read_noise):
    """The calibration with each count of FRAME_COUNTS, by count: (worst, gain error, reason). The
    count that the rows judge writes name's files, every other count name_frames_N's."""
    found = {}
    for count in FRAME_COUNTS:
        label = name if count == CALIBRATION_FRAMES else f"{name}_frames_{count}"
        found[count] = calibrate(reads, slopes, folder, label, count, read_noise)
    return found


def decades(value):
    return f"{value:.5f}" if math.isfinite(value) else "inf"


def spice_cpu(text):
    for line in text.splitlines():
        if line.strip().startswith("Total analysis time (seconds)"):
            return float(line.split("=")[1])
    raise ValueError("ngspice printed no analysis time")


def transistors(folder, name, plan, header, netlist, title):
    """One ngspice run of a schedule: the probes' levels and the analysis time (s)."""
    waves = f"{name}_waves.txt"
    (folder / f"{name}.sp").write_text(deck(plan, header, netlist, title, waves))
    (folder / waves).unlink(missing_ok=True)
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}_spice.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or not (folder / waves).exists():
        raise RuntimeError(f"ngspice failed on {name}.sp (exit {run.returncode}); see {name}_spice.log")
    return probe_levels(plan, read_waves(folder / waves)), spice_cpu(run.stdout + run.stderr)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    # the waits from the column's own C at pd, then the transistor run
    sizing = sizing_schedule()
    sizing_levels, sizing_cpu = transistors(folder, "sizing", sizing, header, netlist,
                                            "C at pd and log levels of the 16 pixels, for the waits")
    waits = size_waits(sizing_levels, vdd)

    # The four-measurement calibration takes the source's two currents as 1 to 10. A source that
    # is off by more than a factor of 2 cannot be calibrated with, so the bench says so at once.
    ratio = source_ratio(sizing_levels)
    print(f"source_ratio = {ratio:.4f}")
    if not RATIO_RANGE[0] <= ratio <= RATIO_RANGE[1]:
        reason = f"the calibration source gives {ratio:.3g} to 1, not 10 to 1"
        for name in ("model", "transistor"):
            print(f"{name} calibration: {reason}")
        print("cal_error_dec = inf")
        print("transistor_cal_error_dec = inf")
        print(f"spice_cpu_min = {sizing_cpu / 60:.3f}")
        return

    # The read noise at this corner: the noise bench's static states on the same netlist, and the
    # largest of its photocurrents' estimates on every read.
    estimate, celsius, noise_cpu = noise.simulate(folder / "noise", header, netlist)
    read_noise = max(entry["total"] for entry in estimate)
    seeds = noise_seeds(os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_SEED"])

    plan = build_schedule(waits)
    levels, cpu = transistors(folder, "model", plan, header, netlist,
                              "characterisation, calibration slots and reads of the 16 pixels")
    cpu += sizing_cpu + noise_cpu
    with open(folder / "transistors.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["probe", "volts"])
        for label, value in levels.items():
            writer.writerow([label, f"{value:.9e}"])

    # the model, fitted to the characterisation, then driven as the transistors were
    pixels, source = fit(levels, vdd)
    write_parameters(folder / "model_parameters.txt", pixels, source, vdd)
    write_events(folder / "events.txt", plan)
    replay = model_samples(icarus(folder, "model_tb", MODEL + [ROOT / "model" / "model_tb.sv"],
                                  ["+parameters=model_parameters.txt", "+events=events.txt"]), len(plan.probes))
    errors = {}
    for number, (label, node, _) in enumerate(plan.probes):
        if node == "out":
            errors[label.rsplit("/", 1)[0]] = replay[number] - levels[label]
    log_region = [abs(value) for label, value in errors.items()
                  if label.startswith(("read_", "log_low/", "log_high/"))]
    linear_region = [abs(value) for label, value in errors.items()
                     if label.startswith(("dark/", "linear_4/", "linear_12/"))]
    if len(log_region) != 16 * 7 or len(linear_region) != 16 * 3:
        raise ValueError("the comparison lacks reads")
    with open(folder / "agreement.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["read", "transistors", "model", "error_mv"])
        for number, (label, node, _) in enumerate(plan.probes):
            if node == "out":
                writer.writerow([label, f"{levels[label]:.6f}", f"{replay[number]:.6f}",
                                 f"{1000 * (replay[number] - levels[label]):.3f}"])

    # the model through the sequencer's own frames, with read noise, calibrated by the library
    text = icarus(folder, "calibration_tb", MODEL + [ROOT / "rtl" / "sequencer.sv",
                                                     ROOT / "model" / "calibration_tb.sv"],
                  ["+parameters=model_parameters.txt", f"+frames={FRAMES}", f"+noise={read_noise:.6e}",
                   f"+seed={seeds['model']}"])
    reads, slopes, transitions = calibration_reads(text)
    model_table = calibrate_frames(reads, slopes, folder, "calibrated", read_noise)
    worst, gain_error, reason = model_table[CALIBRATION_FRAMES]
    logs = [math.log10(value) for value in transitions.values()]
    mean = sum(logs) / len(logs)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in logs) / (len(logs) - 1))

    # the same calibration on the transistors' own reads, each frame with its own read noise
    measured = {(label.split("/")[0], int(label.split("/")[1])): value for label, value in levels.items()
                if label.endswith("/out") and not label.startswith(("characterise", "check"))}
    fitted = {row: values["gain"] * values["nphit"] * math.log(10) for row, values in pixels.items()}
    transistor_table = calibrate_frames(noisy_frames(measured, read_noise, seeds["transistors"]), fitted,
                                        folder, "transistors_calibrated", read_noise)
    transistor_worst, _, transistor_reason = transistor_table[CALIBRATION_FRAMES]

    check = abs(levels[f"check/{CHECK_ROW}/out"] - levels[f"read_0/{CHECK_ROW}/out"])
    print(f"sizing: C at pd up to {waits.capacitance * 1e15:.2f} fF, fall to the log level at 10 nA up to "
          f"{waits.span:.4f} V, n phi_t up to {1000 * waits.nphit:.2f} mV")
    print(f"waits from a release to the end of SHS: {waits.settle(1e-9):.1f} us at 1 nA, "
          f"{waits.settle(3.16e-9):.1f} us at 3.16 nA (the log injection gives 45 us)")
    print(f"source currents from the characterisation: {source[0]:.4e} A and {source[1]:.4e} A")
    print(f"read noise at out at {celsius:g} C (noise bench's static states, {noise_cpu:.1f} s): " + "; ".join(
        f"{1e6 * entry['total']:.1f} uV at {entry['iph']:.3g} A (signal {1e6 * entry['signal']:.0f}, reset "
        f"{1e6 * entry['reset']:.0f}, holds {1e6 * entry['holds']:.0f}, chain {1e6 * entry['chain']:.0f}, "
        f"hold to out {entry['hold_to_out']:.3f})" for entry in estimate))
    print(f"read_noise_uv = {1e6 * read_noise:.2f}")
    print(f"read noise seeds: model {seeds['model']}, transistors {seeds['transistors']}")
    print("calibrated error against frames averaged of each measurement, model and transistors (decade):")
    for count in FRAME_COUNTS:
        print(f"  {count:2d} frame{'s' if count > 1 else ' '}: {decades(model_table[count][0])}  "
              f"{decades(transistor_table[count][0])}"
              + ("  (judged)" if count == CALIBRATION_FRAMES else ""))
    for count in FRAME_COUNTS:
        print(f"frames_{count}_cal_error_dec = {decades(model_table[count][0])}")
        print(f"frames_{count}_transistor_cal_error_dec = {decades(transistor_table[count][0])}")
    print(f"calibration_frames = {CALIBRATION_FRAMES}")
    print(f"model_error_mv = {1000 * max(log_region):.3f}")
    print(f"linear_error_mv = {1000 * max(linear_region):.3f}")
    print(f"check_error_mv = {1000 * check:.3f}")
    print(f"log_gain_error_pct = {100 * abs(gain_error):.3f}")
    if reason:
        print(f"model calibration: {reason}")
    print(f"cal_error_dec = {worst:.5f}" if math.isfinite(worst) else "cal_error_dec = inf")
    print(f"transition_sigma_dec = {sigma:.5f}")
    if transistor_reason:
        print(f"transistor calibration: {transistor_reason}")
    print(f"transistor_cal_error_dec = {transistor_worst:.5f}" if math.isfinite(transistor_worst)
          else "transistor_cal_error_dec = inf")
    print(f"spice_cpu_min = {cpu / 60:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, RuntimeError, KeyError, MeasureError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
