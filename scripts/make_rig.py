#!/usr/bin/env python3
"""Write the benches' shared parts: benches/rig/column.inc (the column with its supplies and the bias cell),
benches/rig/sequencer.inc (the sequencer in d_cosim, driving the column's logic inputs) and
benches/rig/cal_slots.inc and dark_slots.inc (the cal and dark benches' slots replayed as sources)."""

import sys
from pathlib import Path

ROWS = range(16)
DIGITAL = ([f"d_rst_n{row}" for row in reversed(ROWS)] + [f"d_sel_n{row}" for row in reversed(ROWS)]
           + [f"d_cal_en{row}" for row in reversed(ROWS)]
           + ["d_shs", "d_shr", "d_cal_lo", "d_cal_hi", "d_cal_pre", "d_park_n", "d_valid", "d_row3", "d_row2", "d_row1", "d_row0"])
MONITORS = ("valid", "row3", "row2", "row1", "row0")


def wrap(words, first):
    lines, current = [], first
    for word in words:
        if len(current) + len(word) + 1 > 100:
            lines.append(current)
            current = "+"
        current += " " + word
    lines.append(current)
    return "\n".join(lines)


BIASES = ["bias_sink", "bias_sample", "bias_buffer", "bias_cal"]


def bank_lines():
    """The bank's logic inputs and its outputs at vdd level, in port order."""
    logic = ([f"rst_n{row}" for row in ROWS] + [f"sel_n{row}" for row in ROWS] + [f"cal_en{row}" for row in ROWS]
             + ["shs", "shr", "cal_lo", "cal_hi", "cal_pre", "park_n"])
    lines = ([f"rst_n{row}" for row in ROWS] + [f"sel{row}" for row in ROWS] + [f"cal_en{row}" for row in ROWS]
             + ["shs", "shs_n", "shr", "shr_n", "cal_lo", "cal_hi", "cal_pre", "park"])
    return logic, lines


SUPPLIES = """* supplies, and the bias cell's reference currents; every bias hangs on vdd, so it counts in the
* column's power
* The logic supply follows the corner: 1.8 V at 3.3 V, 1.64 V at ss_cold, 1.96 V at ff_hot.
.param vddl = {1.8 * vdd / 3.3}
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vref vref 0 {vdd / 2}
isink vdd bias_sink 1u
isample bias_sample 0 1u
ibuffer vdd bias_buffer 2u
iref vdd bias_cal 3.16n
"""


def bank(root):
    """The level shifter bank between the logic and the column's control lines."""
    logic, lines = bank_lines()
    ports = ["vdd", "vddl", "0"] + [f"ls_{name}" for name in logic] + [f"hv_{name}" for name in lines]
    return f"""* level shifters, logic inputs named ls_*, outputs at vdd level named hv_*
.include {root}/cells/shifter_bank.spice
{wrap(ports, "xbank")} shifter_bank
"""


def column(root="$ROOT", netlist=True):
    """The column with its supplies. A command bench that includes signoff's netlist itself gives
    netlist=False and the project's absolute root, because only plain decks get $ROOT replaced."""
    ports = (["vdd", "0", "vdd", "vref"] + BIASES + ["out"]
             + [f"pd{row}" for row in ROWS] + [f"hv_{name}" for name in bank_lines()[1]])
    return f"""* caplux column with its supplies and biases (written by scripts/make_rig.py; edit the script, not this file)

{SUPPLIES}cload out 0 2p

* bias cell beside the column, as at the left edge of an array
{f".include {root}/cells/bias.spice" + chr(10) if netlist else ""}{wrap(["vdd", "0"] + BIASES, "xbias")} bias

{bank(root)}
* column under test
{f".include {root}/cells/column.spice" + chr(10) if netlist else ""}{wrap(ports, "xcolumn")} column
"""


def array(columns=3):
    """The three-column array with its supplies, the bias currents into its bias cell and the bank.
    Every pixel's pd is a port named pd{row}_{column}; a deck hangs light only on those it needs."""
    ports = (["vdd", "0", "vdd", "vref"] + BIASES + [f"out_{index}" for index in range(columns)]
             + [f"pd{row}_{index}" for index in range(columns) for row in ROWS]
             + [f"hv_{name}" for name in bank_lines()[1]])
    loads = "\n".join(f"cload_{index} out_{index} 0 2p" for index in range(columns))
    return f"""* caplux three-column array with its supplies and biases (written by scripts/make_rig.py; edit the script, not this file)

{SUPPLIES}{loads}

{bank("$ROOT")}
* the array: bias cell and three slices
{wrap(ports, "xarray")} array
"""


def sequencer():
    analog = [name[2:] for name in DIGITAL]
    driven = [name for name in analog if name not in MONITORS]
    body = f"""* caplux sequencer in d_cosim, driving the column's logic inputs (written by scripts/make_rig.py; edit the script, not this file)

* 2 MHz clock, rising edges at multiples of 500 ns
aclock 0 d_clk clock
.model clock d_osc cntl_array = [-1 1] freq_array = [2Meg 2Meg] duty_cycle = 0.5
+ init_phase = 180 rise_delay = 100p fall_delay = 100p

* reset released in a low phase; the synchroniser takes the edges at 1.5 and 2 us, so that the
* edge at 2.5 us starts frame 1 at row 0
vreset reset 0 pwl 0 {{vddl}} 1.35u {{vddl}} 1.355u 0
astatic [mode2 mode1 mode0 reset] [d_mode2 d_mode1 d_mode0 d_reset] logic_in
.model logic_in adc_bridge in_low = {{0.3 * vddl}} in_high = {{0.7 * vddl}}
+ rise_delay = 100p fall_delay = 100p

* sequencer; signoff replaces $ROOT with the repository root
* d_cosim can't take back an analog step, so its outputs are delayed by 450 ns, more than the longest
* step that a deck allows (440 ns) and less than a clock period. Every control edge then lands
* exactly 450 ns after its clock edge, and no output is ever sent back into a step already taken.
{wrap(DIGITAL, "aseq [d_mode2 d_mode1 d_mode0 d_reset d_clk] [")} ] sequencer
.model sequencer d_cosim simulation = "ivlng" delay = 450n
+ sim_args = ["$ROOT/build/sim/sequencer_cosim.vvp"]

* logic outputs at vddl with 5 ns edges, through the driver's resistance
{wrap(DIGITAL, "adrive [")} ]
{wrap(analog, "+ [")} ] logic_out
.model logic_out dac_bridge out_low = 0 out_high = {{vddl}} out_undef = {{vddl / 2}}
+ t_rise = 5n t_fall = 5n
"""
    return body + "".join(f"rdrive_{name} {name} ls_{name} 1k\n" for name in driven)


# slot replay

# mode: (read start, end of the injection), in cycles of the slot. A log injection ends a cycle
# after SHS falls, and cal_pre returns a cycle after any injection ends.
MODES = {"image": (0, 0), "log_low": (84, 95), "log_high": (84, 95), "linear_4": (20, 8), "linear_12": (20, 16)}
GUARD = 1
CYCLE_US = 0.5
DELAY_US = 0.45
EDGE_US = 0.005


def slot_lines(mode, cycle, timing=None):
    """The levels that the sequencer gives its lines in one cycle of a row's slot (1 = high).
    timing (read start, end of the injection) shortens a slot; the sequencer's own is MODES."""
    read_start, inject_end = timing or MODES[mode]
    precharge_end = inject_end + GUARD if mode != "image" else 0
    reading = cycle >= read_start
    phase = cycle - read_start
    select = reading and phase < 27
    return {
        "rst_n": int(not ((reading and 11 <= phase < 26) or (mode != "image" and cycle < 4))),
        "sel_n": int(not select),
        "park_n": int(select),
        "cal_en": int(cycle < inject_end),
        "shs": int(reading and phase < 10),
        "shr": int(reading and 11 <= phase < 21),
        "cal_pre": int(not (2 <= cycle < precharge_end)),
    }


IDLE = {"rst_n": 1, "sel_n": 1, "park_n": 0, "cal_en": 0, "shs": 0, "shr": 0, "cal_pre": 1}


def replay(row, slots, selects):
    """PWL sources for every logic input: one row's slots (mode, start in us, counted from the clock
    edge) and the current select (time in us, cal_lo, cal_hi), with the sequencer's 450 ns delay."""
    waves = {name: [(0.0, IDLE[name])] for name in IDLE}
    for mode, start in slots:
        for cycle in range(126):
            time = start + cycle * CYCLE_US + DELAY_US
            for name, level in slot_lines(mode, cycle).items():
                if level != waves[name][-1][1]:
                    waves[name].append((time, level))
        time = start + 126 * CYCLE_US + DELAY_US
        for name, level in IDLE.items():
            if level != waves[name][-1][1]:
                waves[name].append((time, level))
    waves["cal_lo"] = [(0.0, selects[0][1])]
    waves["cal_hi"] = [(0.0, selects[0][2])]
    for time, low, high in selects[1:]:
        for name, level in (("cal_lo", low), ("cal_hi", high)):
            if level != waves[name][-1][1]:
                waves[name].append((time + DELAY_US, level))

    lines = []
    for name, wave in waves.items():
        target = name if name in ("shs", "shr", "cal_pre", "park_n", "cal_lo", "cal_hi") else f"{name}{row}"
        points = [f"0 {{vddl*{wave[0][1]}}}"]
        for (time, level), (_, before) in zip(wave[1:], wave):
            points.append(f"{time:.3f}u {{vddl*{before}}} {time + EDGE_US:.3f}u {{vddl*{level}}}")
        lines.append(wrap(points, f"vreplay_{target} replay_{target} 0 pwl"))
        lines.append(f"rreplay_{target} replay_{target} ls_{target} 1k")
    for name in ("rst_n", "sel_n", "cal_en"):
        for other in ROWS:
            if other != row:
                lines.append(f"rhold_{name}{other} hold_{'high' if IDLE[name] else 'low'} ls_{name}{other} 1k")
    lines.append("vhold_high hold_high 0 {vddl}")
    lines.append("vhold_low hold_low 0 0")
    return "\n".join(lines) + "\n"


# The cal bench: row 15 reset, read at 3.16 nA and at 31.6 nA, then its log low and log high
# slots. A log pixel reaches its level within about 16 us of a release at 3.16 nA, so the image
# reads come two slots after the reset rather than a frame.
CAL_SLOTS = (("image", 5.0), ("image", 131.0), ("image", 257.0), ("log_low", 383.0), ("log_high", 509.0))
CAL_SELECTS = ((0.0, 1, 0), (460.0, 0, 1))


# The dark bench: row 0 reset in an image slot, then read in the image slot one frame later, so
# that it integrates exactly 2000 cycles in the dark, as in a frame.
DARK_SLOTS = (("image", 0.0), ("image", 1008.0))


# The array bench: row 8 reset in an image slot and read in the two that follow, the first with
# its neighbours' pixels dark and the second with them at 1 uA.
ARRAY_SLOTS = (("image", 0.0), ("image", 63.0), ("image", 126.0), ("image", 189.0))


def array_slots():
    head = ("* caplux array bench's slots replayed as sources (written by scripts/make_rig.py; edit the script, not this file)\n"
            "* row 8: image slots at 0, 63, 126 and 189 us\n")
    return head + replay(8, ARRAY_SLOTS, ((0.0, 1, 0),))


def dark_slots():
    head = ("* caplux dark bench's slots replayed as sources (written by scripts/make_rig.py; edit the script, not this file)\n"
            "* row 0: image slots at 0 us and 1008 us\n")
    return head + replay(0, DARK_SLOTS, ((0.0, 1, 0),))


def cal_slots():
    head = ("* caplux cal bench's slots replayed as sources (written by scripts/make_rig.py; edit the script, not this file)\n"
            "* row 15: " + ", ".join(f"{mode} at {start:g} us" for mode, start in CAL_SLOTS)
            + "; cal_hi from 460 us\n")
    return head + replay(15, CAL_SLOTS, CAL_SELECTS)


if __name__ == "__main__":
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "benches/rig")
    (folder / "column.inc").write_text(column())
    (folder / "sequencer.inc").write_text(sequencer())
    (folder / "cal_slots.inc").write_text(cal_slots())
    (folder / "dark_slots.inc").write_text(dark_slots())
    (folder / "array.inc").write_text(array())
    (folder / "array_slots.inc").write_text(array_slots())
