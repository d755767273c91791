"""Device sizes read from the cells' SPICE files, so a changed schematic is drawn as it now stands."""

import functools
import re
from pathlib import Path


ROOT = Path(__file__).resolve().parent.parent


def _value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.lower())
    if not match:
        raise ValueError(f"no number: {text!r}")
    return float(match[1]) * scale.get(match[2] or "", 1.0)


@functools.lru_cache(maxsize=None)
def read_devices(path):
    """Every subcircuit of a SPICE file as {instance: (model, nets, params)}, names in lower case."""
    circuits, current, lines = {}, None, []
    for raw in Path(path).read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = circuits.setdefault(words[1].lower(), {})
        elif head == ".ends":
            current = None
        elif current is not None and head[0] in "xcr":
            params = {key.lower(): _value(value) for key, value in
                      (word.split("=", 1) for word in words[1:] if "=" in word)}
            plain = [word for word in words[1:] if "=" not in word]
            current[head] = (plain[-1].lower(), [net.lower() for net in plain[:-1]], params)
    return circuits


def device(circuit, name):
    """Size of one device of a cell: its params, from cells/CELL.spice or the file that holds it."""
    for path in sorted((ROOT / "cells").glob("*.spice")):
        circuits = read_devices(path)
        if circuit in circuits and name in circuits[circuit]:
            return circuits[circuit][name][2]
    raise KeyError(f"{circuit}.{name} is in no cells/*.spice")


def split_fingers(params, rows=1):
    """Finger width and fingers a row of a device drawn in equal rows."""
    count = int(round(params.get("nf", 1)))
    if count % rows:
        raise ValueError(f"{count} fingers do not split into {rows} rows")
    return params["w"] / count, count // rows


def w_and_l(circuit, name):
    params = device(circuit, name)
    return params["w"], params["l"]
