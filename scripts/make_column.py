#!/usr/bin/env python3
"""Write cells/column.spice (sixteen pixels, the two dummy rows and the column blocks),
cells/array.spice (the bias cell and three columns) and cells/shifter_bank.spice (a level shifter
on every control line of the column)."""

import sys
from pathlib import Path

import make_rig

ROWS = 16
# the sequencer's row lines, and the column's: the select is active high at the pixel
ROW_LINES = ("rst_n", "sel_n", "cal_en")
COLUMN_ROW_LINES = ("rst_n", "sel", "cal_en")
SHARED_LINES = ("shs", "shr", "cal_lo", "cal_hi", "cal_pre", "park_n")
# gate lines from the bias cell at the array's left edge, in port order
BIAS_LINES = ("bias_sink", "bias_sample", "bias_buffer", "bias_cal")

def control_lines():
    """The column's control inputs at vdd level, in port order."""
    names = [f"{line}{row}" for line in COLUMN_ROW_LINES for row in range(ROWS)]
    return names + ["shs", "shs_n", "shr", "shr_n", "cal_lo", "cal_hi", "cal_pre", "park"]


def column_ports():
    names = ["vdd", "vss", "vlog", "vref"] + list(BIAS_LINES) + ["out"]
    names += [f"pd{row}" for row in range(ROWS)]
    return names + control_lines()


def logic_lines():
    """The bank's inputs from the 1.8 V logic, in port order."""
    return [f"{line}{row}" for line in ROW_LINES for row in range(ROWS)] + list(SHARED_LINES)


def wrap(words, first):
    return make_rig.wrap(words, first).split("\n")


def column():
    lines = ["* caplux column slice (written by scripts/make_column.py; edit the script, not this file)"]
    lines += wrap(column_ports(), ".subckt column")

    lines += ["", "* pixels"]
    for row in range(ROWS):
        lines.append(f"Xpixel{row} vdd vss vlog pd{row} col cal rst_n{row} sel{row} cal_en{row} pixel")

    lines += ["", "* dummy row, held in reset, keeps the column at the reset level while no row is selected"]
    lines.append("Xpark vdd vss vlog park_pd col cal vss park vss pixel")

    lines += ["", "* top dummy row, held in reset and never selected, so both ends of the array are dummies"]
    lines.append("Xtop vdd vss vlog top_pd col cal vss vss vss pixel")

    lines += ["", "* column blocks, each holding only the slaves of its bias line"]
    lines.append("Xsink vdd col bias_sink vss column_sink")
    lines.append("Xsample vdd vss col shs shs_n shr shr_n bias_sample vs vr sampling_pair")
    lines.append("Xbuffer vdd vss vs vr vref bias_buffer out buffer")
    lines.append("Xcal vdd vss cal bias_cal cal_lo cal_hi cal_pre calibration_source")

    lines.append(".ends")
    return "\n".join(lines) + "\n"


def array_ports(columns=3):
    names = ["vdd", "vss", "vlog", "vref"] + list(BIAS_LINES)
    names += [f"out_{index}" for index in range(columns)]
    names += [f"pd{row}_{index}" for index in range(columns) for row in range(ROWS)]
    return names + control_lines()


def array(columns=3):
    """The bias cell and the slices side by side, as the array's drawing places them by abutment."""
    lines = ["* caplux three-column array (written by scripts/make_column.py; edit the script, not this file)"]
    lines += wrap(array_ports(columns), ".subckt array")
    lines += ["", "* bias cell at the left edge"]
    lines.append("Xbias vdd vss " + " ".join(BIAS_LINES) + " bias")
    for index in range(columns):
        ports = ["vdd", "vss", "vlog", "vref"] + list(BIAS_LINES) + [f"out_{index}"]
        ports += [f"pd{row}_{index}" for row in range(ROWS)] + control_lines()
        lines += ["", f"* column {index}"]
        lines += wrap(ports + ["column"], f"Xcolumn{index}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def shifter_bank():
    """One level shifter a control line. In an array these sit in the periphery and serve every column."""
    lines = ["* caplux level shifter bank, 1.8 V logic to vdd (written by scripts/make_column.py; edit the script, not this file)"]
    ports = ["vdd", "vddl", "vss"] + [f"ls_{name}" for name in logic_lines()] + control_lines()
    lines += wrap(ports, ".subckt shifter_bank")
    lines += ["", "* the selects and park are active low in the logic and active high at the pixels, so they take",
              "* the complementary output"]
    for name in logic_lines():
        if name in ("shs", "shr"):
            outputs = f"{name} {name}_n"
        elif name.startswith("sel_n") or name == "park_n":
            high = name.replace("_n", "")
            outputs = f"{name}_unused {high}"
        else:
            outputs = f"{name} {name}_unused"
        lines.append(f"Xshift_{name} vdd vddl vss ls_{name} {outputs} level_shifter")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "cells")
    (folder / "column.spice").write_text(column())
    (folder / "array.spice").write_text(array())
    (folder / "shifter_bank.spice").write_text(shifter_bank())
