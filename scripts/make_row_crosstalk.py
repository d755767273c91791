#!/usr/bin/env python3
"""Write benches/rig/row_crosstalk_slots.inc, the row crosstalk bench's slots and light as sources."""

import sys
from pathlib import Path

import make_rig

# Two adjacent test rows, so that every background read falls in the same integration of both.
# Row 7 is read straight after a background row and row 8 a slot later. The brighter point sheds a
# swing's charge faster, so it takes row 7; the point nearer the bend keeps more of it for a slot.
TEST_ROWS = {7: "light_second", 8: "light_first"}
BRIGHT = 1e-6

# Every row is held in reset from the operating point to here, so that the first frame, which only
# primes the rows, reads a defined level.
RELEASE_US = 2.0
START_US = 5.0
SLOT_US = 126 * make_rig.CYCLE_US

# The background's light in each integration of the test rows, at the background rows' reads and at
# their releases from reset: dark twice, for the null row, then bright. A row's light can change
# while it is in reset or once it is deselected, and a row released in light keeps its charge, so
# a bright row can't be dark at its next read.
INTEGRATIONS = (("dark", "dark"), ("dark", "dark"), ("bright", "bright"))
LEVELS = {"dark": 0.0, "bright": BRIGHT}

# The bank's lines that no slot of the image mode moves.
SELECTS = {"cal_lo": 1, "cal_hi": 0}

# A test row's out is taken a microsecond before the next slot starts.
READ_US = 62.0
MARK_US = 0.01


def row_lines():
    """Names of the lines that each row has its own of, as the bank's logic inputs name them."""
    logic = make_rig.bank_lines()[0]
    return [name for name in make_rig.IDLE if f"{name}0" in logic and f"{name}15" in logic]


def schedule():
    """(start in us, row) of every image slot: a frame from the first test row that primes every row,
    then the test rows integrate once for each entry of INTEGRATIONS, and every background row is read
    once in each, up to the second test row's last read."""
    first = min(TEST_ROWS)
    if sorted(TEST_ROWS) != [first, first + 1]:
        raise ValueError("the test rows must be two adjacent rows")
    slots = (len(INTEGRATIONS) + 1) * 16 + len(TEST_ROWS)
    return [(START_US + index * SLOT_US, (first + index) % 16) for index in range(slots)]


def busy(name):
    """Cycles of an image slot in which one of the row's own lines (name) is asserted."""
    return [cycle for cycle in range(126) if make_rig.slot_lines("image", cycle)[name] != make_rig.IDLE[name]]


def reset_middle():
    """Time from a slot's start to the middle of its row's reset, with the sequencer's delay."""
    held = busy("rst_n")
    return (held[0] + held[-1] + 1) / 2 * make_rig.CYCLE_US + make_rig.DELAY_US


def deselected():
    """Time from a slot's start to a cycle after the last of its row's own lines has returned."""
    last = max(max(busy(name)) for name in row_lines() if busy(name))
    return (last + 2) * make_rig.CYCLE_US + make_rig.DELAY_US


def waves():
    """Every logic line of the bank as (time in us, level) points."""
    per_row = row_lines()
    shared = [name for name in make_rig.IDLE if name not in per_row]
    found = {f"{name}{row}": [(0.0, make_rig.IDLE[name])] for name in per_row for row in make_rig.ROWS}
    found.update({name: [(0.0, make_rig.IDLE[name])] for name in shared})
    held = 1 - make_rig.IDLE["rst_n"]
    for row in make_rig.ROWS:
        found[f"rst_n{row}"] = [(0.0, held), (RELEASE_US, make_rig.IDLE["rst_n"])]

    steps = [(start + cycle * make_rig.CYCLE_US, row, make_rig.slot_lines("image", cycle))
             for start, row in schedule() for cycle in range(126)]
    last_start, last_row = schedule()[-1]
    steps.append((last_start + SLOT_US, last_row, make_rig.IDLE))
    for time, row, levels in steps:
        for name, level in levels.items():
            target = f"{name}{row}" if name in per_row else name
            if level != found[target][-1][1]:
                found[target].append((time + make_rig.DELAY_US, level))

    found.update({name: [(0.0, level)] for name, level in SELECTS.items()})
    missing = set(make_rig.bank_lines()[0]) ^ set(found)
    if missing:
        raise ValueError(f"lines the replay does not drive as the bank names them: {sorted(missing)}")
    return found


def reads(row):
    """Start of each slot in which a row is read, in order."""
    return [start for start, other in schedule() if other == row]


def background_light(row):
    """(time in us, photocurrent) of a background row: dark until its priming read, then the light of
    each integration, changed in reset where its read and its release differ and once the row is
    deselected where its release and its next read differ."""
    starts = reads(row)
    if len(starts) != len(INTEGRATIONS) + 1:
        raise ValueError(f"row {row} is read {len(starts)} times, not once to prime it and once in each integration")
    points = [(0.0, 0.0)]
    after = [read for read, _ in INTEGRATIONS[1:]] + [INTEGRATIONS[-1][1]]
    for start, (read, release), following in zip(starts[1:], INTEGRATIONS, after):
        if LEVELS[read] != points[-1][1]:
            raise ValueError(f"row {row}: its light before a read is not {read}")
        if release != read:
            points.append((start + reset_middle(), LEVELS[release]))
        if following != release:
            if release == "bright":
                raise ValueError("a row released in light can't be dark at its next read")
            points.append((start + deselected(), LEVELS[following]))
    return points


def source(name, node, points, unit, scale):
    times = [time for time, _ in points]
    if times != sorted(set(times)):
        raise ValueError(f"{name}: its points are not in time order")
    body = [f"0 {scale(points[0][1])}"]
    for (time, level), (_, before) in zip(points[1:], points):
        body.append(f"{time:.3f}{unit} {scale(before)} {time + make_rig.EDGE_US:.3f}{unit} {scale(level)}")
    return make_rig.wrap(body, f"{name} {node} 0 pwl")


def marks(row):
    """A short pulse at the time at which each integration's out is taken, after each of the test
    row's reads but the two that prime it."""
    points = [(0.0, 0)]
    for start in reads(row)[2:]:
        points += [(start + READ_US, 1), (start + READ_US + MARK_US, 0)]
    return points


def describe(integration):
    read, release = integration
    return read if read == release else f"{read} at its reads and {release} at its releases"


def slots():
    order = sorted(TEST_ROWS)
    lines = ["* caplux row crosstalk bench's slots and light as sources (written by scripts/make_row_crosstalk.py; edit the script, not this file)",
             f"* test rows {order[0]} and {order[1]}; background {'; '.join(map(describe, INTEGRATIONS))}; "
             f"the last out is taken at {marks(order[-1])[-1][0] - MARK_US:.3f} us"]
    for name, points in waves().items():
        lines.append(source(f"vreplay_{name}", f"replay_{name}", points, "u", lambda level: f"{{vddl*{level}}}"))
        lines.append(f"rreplay_{name} replay_{name} ls_{name} 1k")

    lines.append("")
    lines.append("* light: the test rows steady, the background rows dark twice, then bright")
    for row in make_rig.ROWS:
        if row in TEST_ROWS:
            lines.append(f"ipd{row} pd{row} 0 {{{TEST_ROWS[row]}}}")
        else:
            lines.append(source(f"ipd{row}", f"pd{row}", background_light(row), "u", lambda level: f"{level:g}"))

    lines.append("")
    lines.append("* where each integration's out is taken: mark_first and mark_second rise there")
    for row, name in TEST_ROWS.items():
        mark = name.replace("light_", "mark_")
        lines.append(source(f"v{mark}", mark, marks(row), "u", lambda level: f"{level}"))
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "benches/rig")
    (folder / "row_crosstalk_slots.inc").write_text(slots())
