#!/usr/bin/env python3
"""Datasheet tables from the characterisation runs that sim/datasheet.mk keeps under build/characterisation."""

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
import noise  # noqa: E402
from measure import MeasureError  # noqa: E402
from noise import read, temperature  # noqa: E402

PD_FARAD = 62e-15  # C at pd at tt, pixel_diode bench


# run folders

def runs(folder, bench):
    """The run folders of one bench in a signoff sim output folder, by name (tt, tt_temp_85.0, ...)."""
    found = {path.parent.name: path.parent for path in sorted(Path(folder).glob(f"spec/{bench}/*/run.log"))}
    if not found:
        raise MeasureError(f"{folder} holds no run of {bench}")
    return found


def analysis_seconds(text):
    found = re.findall(r"^Total analysis time \(seconds\) = (\S+)", text, re.M)
    if len(found) != 1:
        raise MeasureError(f"expected one analysis time, found {len(found)}")
    return float(found[0])


# transfer curve

def interpolate(currents, values, current):
    """values at current, linear in log10 of the current between the two recorded points around it."""
    if len(currents) != len(values) or len(currents) < 2:
        raise MeasureError("need two or more points of equal count")
    if any(not 0 < low < high for low, high in zip(currents, currents[1:])):
        raise MeasureError("currents must be positive and ascending")
    if not currents[0] <= current <= currents[-1]:
        raise MeasureError(f"{current:g} A lies outside {currents[0]:g} to {currents[-1]:g} A")
    for (low, value_low), (high, value_high) in zip(zip(currents, values), zip(currents[1:], values[1:])):
        if low <= current <= high:
            share = math.log10(current / low) / math.log10(high / low)
            return value_low + share * (value_high - value_low)


def local_slope(currents, values, current, half_width):
    """Slope in V/decade over current times 10**(+-half_width), each end interpolated."""
    low = interpolate(currents, values, current * 10 ** -half_width)
    high = interpolate(currents, values, current * 10 ** half_width)
    return (high - low) / (2 * half_width)


def transfer(text):
    pixels = measure.rows_in_order(measure.records(text, "pixel"), 16)
    return measure.column(pixels, "iph"), measure.column(pixels, "out")


# crosstalk

def background(pixels):
    """The photocurrent that most of the 16 rows share, and the rows that differ from it."""
    pixels = measure.rows_in_order(pixels, 16)
    currents = measure.column(pixels, "iph", "pixel record")
    common = max(set(currents), key=currents.count)
    if currents.count(common) <= len(currents) // 2:
        raise MeasureError("no photocurrent is shared by most rows")
    tests = {int(entry["row"]): entry for entry in pixels if entry["iph"] != common}
    if not tests:
        raise MeasureError("every row has the background's photocurrent")
    return common, tests


def frames(text):
    """A crosstalk run's pixel records by read frame."""
    found = {}
    for entry in measure.records(text, "pixel"):
        if "frame" not in entry:
            raise MeasureError("a pixel record names no frame")
        found.setdefault(int(entry["frame"]), []).append(entry)
    if not found:
        raise MeasureError("the run holds no pixel record")
    return found


def crosstalk(dark_text, bright_text):
    """Each test pixel of every read frame, read among dark rows and among bright rows, ascending by its
    photocurrent."""
    dark_frames, bright_frames = frames(dark_text), frames(bright_text)
    if sorted(dark_frames) != sorted(bright_frames):
        raise MeasureError("the two runs read different frames")
    levels, found = set(), []
    for frame in sorted(dark_frames):
        dark_level, dark = background(dark_frames[frame])
        bright_level, bright = background(bright_frames[frame])
        levels.add((dark_level, bright_level))
        if not dark_level < bright_level:
            raise MeasureError(f"the dark run's rows ({dark_level:g} A) are not darker than the bright run's ({bright_level:g} A)")
        if sorted(dark) != sorted(bright) or any(dark[row]["iph"] != bright[row]["iph"] for row in dark):
            raise MeasureError(f"the two runs test different rows or photocurrents in frame {frame}")
        for row in dark:
            found.append({
                "frame": frame,
                "row": row,
                "iph": dark[row]["iph"],
                "out_dark": dark[row]["out"],
                "difference": bright[row]["out"] - dark[row]["out"],
                "pd_difference": bright[row]["pd"] - dark[row]["pd"],
            })
    if len(levels) != 1:
        raise MeasureError("the background rows change from frame to frame")
    found.sort(key=lambda entry: entry["iph"])
    if any(low["iph"] >= high["iph"] for low, high in zip(found, found[1:])):
        raise MeasureError("two test pixels share a photocurrent")
    return *levels.pop(), found


def sweep_slopes(found):
    """The slope (V/decade) of the reads among dark rows at each test pixel, on the side towards which its read
    among bright rows moved (on the one side there is at an end of the sweep). A read that moved down is read
    back on the segment to the dimmer neighbour, so a pixel just above the bend is not taken at the log range's
    slope when its bright read lands on the linear side."""
    if len(found) < 2:
        raise MeasureError("a slope needs two test pixels or more")
    decades = [math.log10(entry["iph"]) for entry in found]
    outputs = [entry["out_dark"] for entry in found]
    slopes = []
    for index, entry in enumerate(found):
        side = -1 if entry["difference"] < 0 else 1
        neighbour = index + side if 0 <= index + side < len(found) else index - side
        slope = (outputs[neighbour] - outputs[index]) / (decades[neighbour] - decades[index])
        if slope <= 0:
            raise MeasureError(f"the reads among dark rows do not rise with light at {entry['iph']:g} A")
        slopes.append(slope)
    return slopes


# noise

def slope_run_at(folder, celsius):
    """The slope run at one temperature among those of a slope sweep."""
    for path in runs(folder, "slope").values():
        if temperature(read(path / "run.log")) == celsius:
            return path
    raise MeasureError(f"{folder} holds no slope run at {celsius:g} C")


def noise_estimate(states, celsius, slopes):
    """The output-referred estimate of each photocurrent with its local log slope (V/decade), and the
    same input-referred in decades."""
    found = noise.estimate(states, celsius)
    for entry in found:
        level = entry["iph"]
        if level not in slopes or slopes[level] <= 0:
            raise MeasureError(f"no rising log slope at {level:g} A")
        entry["slope"] = slopes[level]
        entry["decades"] = entry["total"] / slopes[level]
    return found


# command line

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def figures(bench, folder):
    """name = number lines for signoff, from one run of one of this file's benches."""
    text = read(Path(folder) / "run.log")
    if bench in ("crosstalk_dark", "crosstalk_bright"):
        tests = [entry for records in frames(text).values() for entry in background(records)[1].values()]
        return {"test_out_v": [entry["out"] for entry in sorted(tests, key=lambda entry: entry["iph"])]}
    if bench == "dark_temperature":
        entry = measure.one(measure.records(text, "dark"), "dark")
        return {"dark_out_v": entry["out"], "dark_pd_v": entry["pd"]}
    if bench == "noise":
        states, _ = noise.noise_runs(folder)
        return {f"{state}_uv": [1e6 * math.sqrt(states[key]["v2"]) for key in sorted(states) if key[0] == state]
                for state in noise.STATES}
    raise MeasureError(f"no figures for bench {bench}")


def crosstalk_corners(folder):
    """The dark and bright run of each corner in a crosstalk folder, tt first and the rest from cold to hot."""
    dark, bright = runs(folder, "crosstalk_dark"), runs(folder, "crosstalk_bright")
    if sorted(dark) != sorted(bright):
        raise MeasureError(f"the dark runs ({', '.join(sorted(dark))}) and the bright runs ({', '.join(sorted(bright))}) differ")
    found = []
    for name in dark:
        dark_text, bright_text = read(dark[name] / "run.log"), read(bright[name] / "run.log")
        celsius = temperature(dark_text)
        if temperature(bright_text) != celsius:
            raise MeasureError(f"the dark and bright runs of {name} ran at different temperatures")
        found.append((name != "tt", celsius, name, dark_text, bright_text))
    return [(name, celsius, dark_text, bright_text) for _, celsius, name, dark_text, bright_text in sorted(found)]


def crosstalk_report(folder):
    header = ["photocurrent (A)", "frame", "row", "out among dark rows (V)", "bright less dark, out (mV)",
              "bright less dark, pd (mV)", "slope towards the bright read (mV/decade)", "bright less dark (decade)"]
    tables = []
    for name, celsius, dark, bright in crosstalk_corners(folder):
        dark_level, bright_level, found = crosstalk(dark, bright)
        rows = []
        for entry, slope in zip(found, sweep_slopes(found)):
            rows.append([f"{entry['iph']:.3g}", f"{entry['frame']}", f"{entry['row']}", f"{entry['out_dark']:.4f}",
                         f"{1e3 * entry['difference']:+.2f}", f"{1e3 * entry['pd_difference']:+.2f}", f"{1e3 * slope:.1f}",
                         f"{entry['difference'] / slope:+.4f}"])
        tables.append(f"{name} ({celsius:g} C), rows around the test pixels: {dark_level:g} A against {bright_level:g} A\n\n"
                      + table(header, rows))
    return "\n\n".join(tables)


def dark_report(folder):
    found = {}
    for path in runs(folder, "dark_temperature").values():
        text = read(path / "run.log")
        celsius = temperature(text)
        if celsius in found:
            raise MeasureError(f"two dark runs at {celsius:g} C")
        found[celsius] = measure.one(measure.records(text, "dark"), "dark")
    if 27.0 not in found:
        raise MeasureError("no dark run at 27 C")
    rows = [[f"{celsius:g}", f"{entry['out']:.4f}", f"{entry['pd']:.4f}", f"{1e3 * (entry['out'] - found[27.0]['out']):+.1f}"]
            for celsius, entry in sorted(found.items())]
    return table(["temperature (C)", "dark out (V)", "pd at the read (V)", "out less out at 27 C (mV)"], rows)


def noise_report(noise_folder, slope_folder):
    found = runs(noise_folder, "noise")
    if len(found) != 1:
        raise MeasureError(f"expected one noise run, found {sorted(found)}")
    states, celsius = noise.noise_runs(*found.values())
    slope_folder = slope_run_at(slope_folder, celsius)
    gains = measure.slope(slope_folder)
    currents, outputs = transfer(read(slope_folder / "run.log"))
    levels = sorted({level for _, level in states})
    slopes = {level: local_slope(currents, outputs, level, 1 / 6) for level in levels}
    found = noise_estimate(states, celsius, slopes)
    header = ["at out"] + [f"{level:.3g} A" for level in levels]
    rows = [["signal sample, pixel side (uV)"] + [f"{1e6 * entry['signal']:.0f}" for entry in found],
            ["reset sample, pixel side (uV)"] + [f"{1e6 * entry['reset']:.0f}" for entry in found],
            ["kT/C of both hold capacitors (uV)"] + [f"{1e6 * entry['holds']:.0f}" for entry in found],
            ["followers and buffer, 1 kHz to 1 GHz (uV)"] + [f"{1e6 * entry['chain']:.0f}" for entry in found],
            ["total (uV)"] + [f"{1e6 * entry['total']:.0f}" for entry in found],
            ["local log slope (mV/decade)"] + [f"{1e3 * entry['slope']:.1f}" for entry in found],
            ["total, input-referred (decade)"] + [f"{entry['decades']:.4f}" for entry in found],
            ["total, input-referred (% of the photocurrent)"] + [f"{100 * (10 ** entry['decades'] - 1):.2f}" for entry in found]]
    # pd's reset kT/C stays on a pixel in its linear range, below the darkest state
    hold_to_out = found[0]["hold_to_out"]
    reset_pd = math.sqrt(noise.kt_over_c(celsius, PD_FARAD)) * gains["gain_follower"] * hold_to_out
    density = [["chain at out, 10 kHz (nV/rtHz)"] + [f"{1e9 * math.sqrt(states['chain', level]['density'][1e4]):.0f}" for level in levels],
               ["chain at out, 1 MHz (nV/rtHz)"] + [f"{1e9 * math.sqrt(states['chain', level]['density'][1e6]):.0f}" for level in levels],
               ["signal state at the hold, 10 kHz (nV/rtHz)"] + [f"{1e9 * math.sqrt(states['signal', level]['density'][1e4]):.0f}" for level in levels]]
    middle = levels[len(levels) // 2]
    largest = []
    for state, node in (("signal", "the hold"), ("reset", "the hold"), ("chain", "out")):
        name, share, nets = states[state, middle]["largest"]
        largest.append([state, name.split(".")[1], " ".join(nets), f"{1e6 * math.sqrt(share):.0f} at {node}"])
    chain = states["chain", middle]
    zeroed = sum(state["zeroed"] for state in states.values())
    return (table(header, rows) + "\n\n" + table(["density"] + header[1:], density)
            + f"\n\nlargest MOS share at {middle:.3g} A\n\n" + table(["state", "device", "drain gate source", "uV"], largest)
            + f"\n\nat {celsius:g} C; hold to out " + ", ".join(f"{entry['hold_to_out']:.3f}" for entry in found)
            + f" (10 kHz, signal state), pd to col {gains['gain_follower']:.3f};"
            f" resistors in the chain {1e6 * math.sqrt(chain['resistors']):.0f} uV of {1e6 * math.sqrt(chain['v2']):.0f} uV;"
            f" pd's reset kT/C at out (linear region only) {1e6 * reset_pd:.0f} uV;"
            f" device shares below zero, put back to zero: {zeroed}")


def cpu_report(folders):
    rows = []
    for folder in folders:
        stamp = read(Path(folder) / "run.txt")
        commit = re.search(r"^commit (\S+)$", stamp, re.M)
        if not commit:
            raise MeasureError(f"{folder}/run.txt names no commit")
        for bench in sorted(path.name for path in Path(folder).glob("spec/*") if path.is_dir()):
            for name, path in runs(folder, bench).items():
                seconds = analysis_seconds(read(path / "run.log"))
                rows.append([bench, name, commit[1], f"{seconds:.1f}", f"{seconds / 60:.2f}"])
    return table(["bench", "run", "commit", "analysis (s)", "analysis (min)"], rows)


USAGE = """usage: characterise.py figures BENCH RUN_FOLDER
       characterise.py crosstalk CROSSTALK_OUT
       characterise.py dark DARK_OUT
       characterise.py noise NOISE_OUT SLOPE_OUT
       characterise.py cpu OUT..."""


def main(argv):
    command, arguments = (argv[0], argv[1:]) if argv else ("", [])
    reports = {"crosstalk": (crosstalk_report, 1), "dark": (dark_report, 1), "noise": (noise_report, 2)}
    try:
        if command == "figures" and len(arguments) == 2:
            for name, value in figures(*arguments).items():
                for each in value if isinstance(value, list) else [value]:
                    print(f"{name} = {each:.6g}")
        elif command in reports and len(arguments) == reports[command][1]:
            print(reports[command][0](*arguments))
        elif command == "cpu" and arguments:
            print(cpu_report(arguments))
        else:
            print(USAGE, file=sys.stderr)
            return 2
    except MeasureError as error:
        print(f"characterise {command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
