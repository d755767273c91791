"""The read noise estimate from the noise bench's static states, and the seeded read noise that the
model bench puts on its reads."""

import math
import re
import shutil
import subprocess
from pathlib import Path

import measure
from measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "noise.sp"

BOLTZMANN = 1.380649e-23
HOLD_FARAD = 0.5e-12
STATES = ("signal", "reset", "chain")


# one noise run

def read(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error.strerror}") from None


def temperature(text):
    """The one temperature at which ngspice ran every analysis of a log."""
    found = set(re.findall(r"^Doing analysis at TEMP = (\S+)", text, re.M))
    if len(found) != 1:
        raise MeasureError(f"expected one analysis temperature, found {sorted(found) or 'none'}")
    return float(found.pop())


def switch_devices(netlist, hold):
    """MOS instances of the column whose drain and source join col and the hold node, as (name, model)."""
    devices, inside = [], False
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == "column"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Xx" and len(words) > 5 and "fet" in words[5]:
            if {words[1], words[3]} == {"col", hold}:
                devices.append((words[0].lower(), words[5].lower()))
    if not devices:
        raise MeasureError(f"no switch joins col and {hold} in the column's netlist")
    return devices


def noise_summary(text):
    """Integrated output noise (V2) and each MOS's own share, from ngspice's 'print all' of a noise run."""
    totals = re.findall(r"^onoise_total = (\S+)$", text, re.M)
    if len(totals) != 1:
        raise MeasureError(f"expected one onoise_total, found {len(totals)}")
    shares = {}
    for name, value in re.findall(r"^onoise_total\.m\.(\S+?\.m[a-z0-9_]+) = (\S+)$", text, re.M):
        try:
            shares[name] = float(value)
        except ValueError:
            raise MeasureError(f"noise share {name} = {value!r} is no number") from None
    total = float(totals[0])
    if not math.isfinite(total) or total <= 0:
        raise MeasureError(f"onoise_total is {totals[0]}")
    if not shares:
        raise MeasureError("the noise run lists no device's share")
    return total, shares


def resistor_share(text):
    """The resistors' part of a noise run's integral (V2): each resistor's parts, summed."""
    found = [float(value) for name, value in re.findall(r"^onoise_total_r\.(\S+) = (\S+)$", text, re.M)
             if not name.endswith(("_thermal", "_1overf"))]
    if any(not math.isfinite(value) for value in found):
        raise MeasureError("a resistor's noise share is no number")
    return sum(found)


def terminals(netlist, share):
    """Drain, gate and source of the MOS instance that a noise share names (xcolumn.x105.m...).

    Extracted cells number their devices from X0 each, so the instance is looked up in the
    subcircuit of the deck's instance (xcolumn in column, xbias in bias)."""
    top, name = share.lower().split(".")[:2]
    cell, inside = top[1:], False
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and len(words) > 5 and words[0].lower() == name:
            return words[1:4]
    raise MeasureError(f"{name} is not in the netlist of {cell}")


def sampled(total, shares, switches):
    """The noise on a node less the sampling switch's own share, with every other share that the kit's
    models made negative put back to zero, and the count of those."""
    keys = {f"xcolumn.{name}.m{model}" for name, model in switches}
    for key in keys:
        if key not in shares:
            raise MeasureError(f"the noise run lists no share for {key}")
    for key, value in shares.items():
        if not math.isfinite(value):
            raise MeasureError(f"noise share {key} is {value}")
    negative = [value for key, value in shares.items() if value < 0 and key not in keys]
    left = total - sum(shares[key] for key in keys) - sum(negative)
    if left <= 0:
        raise MeasureError("the switch's share is the whole of the noise")
    return left, len(negative)


def noise_runs(folder, netlist=None):
    """Each static state of a noise run by (state, photocurrent): its integrated noise on the node with the
    sampling switch's share taken out, the count of shares put back to zero, and its densities; the signal
    state also holds the gain from its hold node to out."""
    folder = Path(folder)
    text = read(folder / "run.log")
    netlist = read(netlist or folder / "cells.spice")
    switches = {"signal": switch_devices(netlist, "xsample_hold_s"),
                "reset": switch_devices(netlist, "xsample_hold_r"), "chain": []}
    gains = {}
    for entry in measure.records(text, "signal_gain"):
        if "iph" not in entry or "hold_to_out" not in entry:
            raise MeasureError("a signal_gain record lacks iph or hold_to_out")
        if entry["iph"] in gains:
            raise MeasureError(f"two signal_gain records at {entry['iph']:g} A")
        if not 0 < entry["hold_to_out"] < 2:
            raise MeasureError(f"hold_to_out = {entry['hold_to_out']:g} at {entry['iph']:g} A is no follower's gain")
        gains[entry["iph"]] = entry["hold_to_out"]
    states = {}
    for state, devices in switches.items():
        levels = measure.column(measure.records(text, state), "iph", f"{state} record")
        densities = measure.records(text, f"{state}_density")
        files = {}
        for path in folder.glob(f"noise_{state}_*.txt"):
            try:
                files[float(path.stem.rpartition("_")[2])] = path
            except ValueError:
                raise MeasureError(f"{path.name} names no photocurrent") from None
        if sorted(levels) != sorted(files):
            raise MeasureError(f"the {state} records and noise files name different photocurrents")
        for level in levels:
            text_of_level = read(files[level])
            total, shares = noise_summary(text_of_level)
            left, zeroed = sampled(total, shares, devices)
            spots = [(entry["f"], entry["v2_per_hz"]) for entry in densities if entry["iph"] == level]
            if sorted(frequency for frequency, _ in spots) != [1e4, 1e6]:
                raise MeasureError(f"the {state} state at {level:g} A needs one density at 10 kHz and one at 1 MHz")
            largest = max(shares, key=shares.get)
            states[state, level] = {"v2": left, "zeroed": zeroed, "density": dict(spots), "resistors": resistor_share(text_of_level),
                                    "largest": (largest, shares[largest], terminals(netlist, largest))}
            if state == "signal":
                if level not in gains:
                    raise MeasureError(f"no signal_gain record at {level:g} A")
                states[state, level]["hold_to_out"] = gains[level]
    return states, temperature(text)


# the estimate

def kt_over_c(celsius, farad):
    return BOLTZMANN * (celsius + 273.15) / farad


def estimate(states, celsius):
    """Output-referred noise of one read at each photocurrent (V rms), from the static states, the hold
    capacitors' kT/C and the signal state's gain from its hold node to out."""
    hold_kt = kt_over_c(celsius, HOLD_FARAD)
    found = []
    for level in sorted({level for _, level in states}):
        try:
            signal, reset, chain = (states[name, level]["v2"] for name in STATES)
            hold_to_out = states["signal", level]["hold_to_out"]
        except KeyError:
            raise MeasureError(f"a state or the gain at {level:g} A is missing") from None
        total = hold_to_out ** 2 * (signal + reset + 2 * hold_kt) + chain
        found.append({
            "iph": level,
            "hold_to_out": hold_to_out,
            "signal": hold_to_out * math.sqrt(signal),
            "reset": hold_to_out * math.sqrt(reset),
            "holds": hold_to_out * math.sqrt(2 * hold_kt),
            "chain": math.sqrt(chain),
            "total": math.sqrt(total),
        })
    if not found:
        raise MeasureError("the noise run holds no state")
    return found


# the noise bench inside a command bench

def command_deck(text, header, netlist):
    """benches/noise.sp as a command bench runs it: signoff's header and netlist in place of the
    deck's own copies of the cells, and one thread."""
    lines = text.splitlines()
    kept = [lines[0], "", f".include {header}", f".include {netlist}"]
    dropped = 0
    for line in lines[1:]:
        if re.match(r"\.include\s+\$ROOT/cells/", line, re.I):
            dropped += 1
            continue
        kept.append(line)
        if line.strip().lower() == ".control":
            kept.append("set num_threads=1")
    body = "\n".join(kept) + "\n"
    if dropped == 0 or "$ROOT" in body or "set num_threads=1" not in body:
        raise MeasureError("the noise deck no longer includes the cells and holds one control block as expected")
    return body


def simulate(folder, header, netlist):
    """The noise bench's static states on signoff's netlist, in folder: the estimate at each photocurrent,
    the temperature and ngspice's analysis time (s)."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(command_deck(read(DECK), header, netlist))
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / "run.log").write_text(log)
    if run.returncode != 0:
        raise MeasureError(f"ngspice failed on the noise deck (exit {run.returncode}); see {folder / 'run.log'}")
    states, celsius = noise_runs(folder, netlist)
    seconds = re.findall(r"^Total analysis time \(seconds\) = (\S+)", log, re.M)
    if len(seconds) != 1:
        raise MeasureError("the noise run printed no analysis time")
    return estimate(states, celsius), celsius, float(seconds[0])


# seeded read noise

MASK = (1 << 64) - 1


def mix(value):
    """splitmix64's finaliser, in 64-bit unsigned arithmetic as the model's readout does it."""
    value = (value + 0x9E3779B97F4A7C15) & MASK
    value = ((value ^ (value >> 30)) * 0xBF58476D1CE4E5B9) & MASK
    value = ((value ^ (value >> 27)) * 0x94D049BB133111EB) & MASK
    return value ^ (value >> 31)


def gaussian(seed, stream, index):
    """A standard normal draw that depends only on the seed, the stream (a pixel) and the index (its
    read): the three hashed, then Box-Muller on two 53-bit uniforms. model/caplux_readout.sv draws
    the same numbers."""
    for value in (seed, stream, index):
        if not 0 <= value <= MASK:
            raise ValueError(f"a noise key of {value} lies outside 64 bits")
    key = mix(mix(mix(seed) ^ stream) ^ index)
    first = mix(key)
    second = mix(first)
    radius = math.sqrt(-2.0 * math.log(((first >> 11) + 1) / 2.0 ** 53))
    return radius * math.cos(2.0 * math.pi * (second >> 11) / 2.0 ** 53)
